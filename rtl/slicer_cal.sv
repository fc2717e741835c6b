`timescale 1ns / 1ps

// Start-up offset calibration of the slicer. After reset release we raise cal,
// which shorts the inputs and puts the slicer on the calibration clock, and run a
// successive-approximation search on the trim code, MSB first. Each trial bit gets
// one clock to settle and is then kept or cleared by the majority of seven decisions,
// after which the code is frozen, cal falls, done rises and the logic stops its clock.
// Once done, the trim DAC takes the frozen code plus the threshold adjust thr, clamped
// to the code range. A power-down during the search holds the logic as a reset does,
// and the search restarts only after the bias has had WAKE_CLOCKS clocks to return.
module slicer_cal #(
    parameter int WAKE_CLOCKS = 200
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       q,
    input  logic [5:0] thr,
    output logic [5:0] code,
    output logic [5:0] trim,
    output logic       cal,
    output logic       done
);

  localparam int WAKE_BITS = $clog2(WAKE_CLOCKS + 2);
  localparam logic [WAKE_BITS-1:0] WAKE_LOAD = WAKE_CLOCKS;

  logic                 gated_clk;
  logic                 search_rst_n;
  logic [WAKE_BITS-1:0] wake_count;
  logic       searching;
  logic [5:0] trial;
  logic [2:0] phase;
  logic [2:0] votes;

  logic [3:0] votes_total;
  logic       keep;
  logic [5:0] resolved;
  logic [7:0] adjusted;

  // A power-down before done holds the search in reset. Once done is high the code
  // and done are kept through a power-down. done feeds its own reset here, so a pd that
  // rises within the clock-to-output time of the edge that raises done can give a runt
  // reset that clears code but not done. The next reset calibrates again.
  assign search_rst_n = rst_n && !(pd && !done);

  // clock stops once the code is frozen, and during power-down
  slicer_cal_clock_gate clock_gate (
      .clk      (clk),
      .enable   (!(done && rst_n) && !pd),
      .gated_clk(gated_clk)
  );

  // Wake-up wait, on the free-running clock. pd loads the count at once, and it runs
  // down after pd falls. A low rst_n clears it on a clock edge, so a plain reset starts
  // the search on the first clock and a reset held across the fall of pd does not
  // wait. The count has no value at power-up until clk rises once with rst_n low, since
  // a second asynchronous control on the same register does not synthesise here.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) wake_count <= WAKE_LOAD;
    else if (!rst_n) wake_count <= '0;
    else if (wake_count != '0) wake_count <= wake_count - 1'b1;
  end

  // majority of seven
  assign votes_total = {1'b0, votes} + {3'b000, q};
  assign keep        = votes_total >= 4'd4;
  assign resolved    = keep ? code : code & ~trial;

  // q is taken on the rising edge, half a period after the slicer decided on the
  // falling edge, so the latch output is stable on both sides of the sample. From
  // reset only cal changes on the first edge, so a release close to an edge can
  // only delay the start by one clock.
  always_ff @(posedge gated_clk or negedge search_rst_n) begin
    if (!search_rst_n) begin
      cal       <= 1'b0;
      done      <= 1'b0;
      searching <= 1'b0;
      trial     <= 6'b100000;
      code      <= 6'd32;
      phase     <= 3'd0;
      votes     <= 3'd0;
    end else if (!cal) begin
      if (!done && wake_count == '0) cal <= 1'b1;
    end else if (!searching) begin
      // first decision after the mode change is dropped
      searching <= 1'b1;
    end else if (phase != 3'd7) begin
      // phase 0 drops the decision taken while the new code settled
      phase <= phase + 3'd1;
      if (phase != 3'd0) votes <= votes_total[2:0];
    end else begin
      phase <= 3'd0;
      votes <= 3'd0;
      if (trial[0]) begin
        code      <= resolved;
        cal       <= 1'b0;
        done      <= 1'b1;
        searching <= 1'b0;
      end else begin
        code  <= resolved | (trial >> 1);
        trial <= trial >> 1;
      end
    end
  end

  // threshold adjust, two's complement, clamped to 0..63 and never wrapped
  assign adjusted = {2'b00, code} + {{2{thr[5]}}, thr};

  assign trim = !done       ? code :
                adjusted[7] ? 6'd0 :
                adjusted[6] ? 6'd63 : adjusted[5:0];

endmodule
