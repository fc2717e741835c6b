`timescale 1ns / 1ps

// Start-up offset calibration of the slicer. After reset release we raise cal,
// which shorts the inputs and puts the slicer on the calibration clock, and run a
// successive-approximation search on the trim code, MSB first. Each trial bit gets
// one clock to settle and is then kept or cleared by the majority of seven decisions,
// after which the code is frozen, cal falls, done rises and the logic stops its clock.
module slicer_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       q,
    output logic [5:0] code,
    output logic       cal,
    output logic       done
);

  logic       gated_clk;
  logic       searching;
  logic [5:0] trial;
  logic [2:0] phase;
  logic [2:0] votes;

  logic [3:0] votes_total;
  logic       keep;
  logic [5:0] resolved;

  // clock stops once the code is frozen
  slicer_cal_clock_gate clock_gate (
      .clk      (clk),
      .enable   (!(done && rst_n)),
      .gated_clk(gated_clk)
  );

  // majority of seven
  assign votes_total = {1'b0, votes} + {3'b000, q};
  assign keep        = votes_total >= 4'd4;
  assign resolved    = keep ? code : code & ~trial;

  // q is taken on the rising edge, half a period after the slicer decided on the
  // falling edge, so the latch output is stable on both sides of the sample. From
  // reset only cal changes on the first edge, so a release close to an edge can
  // only delay the start by one clock.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      cal       <= 1'b0;
      done      <= 1'b0;
      searching <= 1'b0;
      trial     <= 6'b100000;
      code      <= 6'd32;
      phase     <= 3'd0;
      votes     <= 3'd0;
    end else if (!cal) begin
      if (!done) cal <= 1'b1;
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

endmodule
