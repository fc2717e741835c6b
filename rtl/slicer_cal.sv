`timescale 1ns / 1ps

// Start-up offset calibration of the slicer. After reset release we raise cal,
// which shorts the inputs and puts the slicer on the calibration clock, and run a
// successive-approximation search on the trim code, MSB first. Each trial bit gets
// one clock to settle and is then kept or cleared by the majority of seven decisions,
// after which the code is frozen, cal falls, done rises and the search's clock stops.
// Once done, the trim DAC takes the frozen code plus the threshold adjust thr, clamped
// to the code range. A power-down at any time freezes the search and starts a wait of
// WAKE_CLOCKS clocks with pd low, so that the bias is back before the slicer decides
// again; after the wait a search that had not finished starts over, and a frozen code
// is kept.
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

  logic                 wake_clk;
  logic                 search_clk;
  logic                 calibrating;
  logic                 calibrating_next;
  logic                 cal_rst_n;

  logic                 pd_meta;
  logic                 pd_held;
  logic [WAKE_BITS-1:0] wake_count;
  logic                 waiting;
  logic                 wait_over;

  logic       searching;
  logic [5:0] trial;
  logic [2:0] phase;
  logic [2:0] votes;

  logic [3:0] votes_total;
  logic       keep;
  logic [5:0] resolved;
  logic [7:0] adjusted;

  // Clock gates
  // Only the two gates see clk_cal once done is high or while pd is high. pd reaches
  // the gates' enables at once, and a pd that meets a clock edge either lets the whole
  // edge through or none of it, so every flip-flop behind a gate agrees.
  slicer_cal_clock_gate wake_gate (
      .clk      (clk),
      .enable   ((waiting || wait_over) && !pd),
      .gated_clk(wake_clk)
  );

  slicer_cal_clock_gate search_gate (
      .clk      (clk),
      .enable   (!done && !waiting),
      .gated_clk(search_clk)
  );

  // Wake-up wait
  // pd sets these flip-flops at once, so a pulse of any width is seen and the search
  // stops before its next edge. pd_meta takes the release of pd and pd_held passes it
  // on a clock later, so the count starts from a clean edge. The count runs only with pd
  // low, and nothing else gives it a value: rst_n is deliberately left out.
  always_ff @(posedge wake_clk or posedge pd) begin
    if (pd) begin
      pd_meta    <= 1'b1;
      pd_held    <= 1'b1;
      wake_count <= WAKE_LOAD;
      waiting    <= 1'b1;
    end else begin
      pd_meta <= 1'b0;
      pd_held <= pd_meta;
      if (pd_held) wake_count <= WAKE_LOAD;
      else if (wake_count != '0) wake_count <= wake_count - 1'b1;
      waiting <= pd_held || wake_count > WAKE_BITS'(1);
    end
  end

  // High for the one clock after the wait, in which the search either starts over or,
  // with done high, is not clocked at all. It has no asynchronous control, so the
  // search never sees pd except through its clock gate.
  always_ff @(posedge wake_clk) begin
    wait_over <= waiting && !pd_held && wake_count <= WAKE_BITS'(1);
  end

  // Majority of seven. q goes on slicing data after done, so it is gated here to keep
  // the adder still.
  assign votes_total = {1'b0, votes} + {3'b000, q && calibrating};
  assign keep        = votes_total >= 4'd4;
  assign resolved    = keep ? code : code & ~trial;

  // The search runs on calibrating, which only rst_n resets. cal is its copy for the
  // slicer, and pd also clears it at once, so the input switches open and the clock
  // select's cal side stops. No flip-flop of the search reads cal, because a pd at a
  // clock edge would otherwise reach their inputs unevenly.
  assign calibrating_next = !wait_over &&
                            (!calibrating || !(searching && phase == 3'd7 && trial[0]));
  assign cal_rst_n = rst_n && !pd;

  always_ff @(posedge search_clk or negedge rst_n) begin
    if (!rst_n) calibrating <= 1'b0;
    else calibrating <= calibrating_next;
  end

  always_ff @(posedge search_clk or negedge cal_rst_n) begin
    if (!cal_rst_n) cal <= 1'b0;
    else cal <= calibrating_next;
  end

  // q is taken on the rising edge, half a period after the slicer decided on the
  // falling edge, so the latch output is stable on both sides of the sample. From
  // reset only cal changes on the first edge, so a release close to an edge can
  // only delay the start by one clock.
  always_ff @(posedge search_clk or negedge rst_n) begin
    if (!rst_n) begin
      done      <= 1'b0;
      searching <= 1'b0;
      trial     <= 6'b100000;
      code      <= 6'd32;
      phase     <= 3'd0;
      votes     <= 3'd0;
    end else if (wait_over) begin
      // a search cut by pd starts over; done is low here, or this clock would be off
      searching <= 1'b0;
      trial     <= 6'b100000;
      code      <= 6'd32;
      phase     <= 3'd0;
      votes     <= 3'd0;
    end else if (calibrating && !searching) begin
      // first decision after the mode change is dropped
      searching <= 1'b1;
    end else if (calibrating && phase != 3'd7) begin
      // phase 0 drops the decision taken while the new code settled
      phase <= phase + 3'd1;
      if (phase != 3'd0) votes <= votes_total[2:0];
    end else if (calibrating) begin
      phase <= 3'd0;
      votes <= 3'd0;
      if (trial[0]) begin
        code      <= resolved;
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
