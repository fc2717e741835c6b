`timescale 1ns / 1ps

// Latch-based clock gate of the calibration logic
module slicer_cal_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SKY130_CLOCK_GATE
  sky130_fd_sc_hd__dlclkp_1 kit_gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clk)
  );
`else
  logic enable_latched;

  // enable passes only while clk is low, so gated_clk never carries a runt
  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk && enable_latched;
`endif

endmodule
