`timescale 1ns / 1ps

// Data clock and a PRBS7 input of plus or minus 20 mV for the logic's testbenches
module data_input (
    output logic clk_data,
    output real  vin
);

  logic [6:0] prbs = 7'h7f;

  // The data clock is kept off the 5 ns grid of clk_cal so that the clock select
  // never switches on an edge of both.
  initial begin
    clk_data = 1'b0;
    vin      = 0.0;
    #0.3;
    forever #1.25 clk_data = ~clk_data;
  end

  always @(posedge clk_data) begin
    prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
    vin  = prbs[0] ? 20e-3 : -20e-3;
  end

endmodule
