`timescale 1ns / 1ps

// Real-number model of the analog slicer. The preamp amplifies the input less its
// threshold, which is the offset at code 32 moved by each trim bit's own weight and,
// while cal is high, by the half-unit cells. The trim moves scale with the trim
// current, which pd removes and which returns with one time constant after pd falls.
// The StrongARM takes the sign of the preamp output on the falling edge of the
// selected clock, and q follows after the decision delay. Noise is drawn once a
// decision, referred to the input.
module slicer_model (
    input  real        vin,
    input  logic       clk_data,
    input  logic       clk_cal,
    input  logic       pd,
    input  logic [5:0] trim,
    input  logic       cal,
    output logic       q
);

  // parameters from block runs, in volts and nanoseconds
  real gain = 7.0;
  real offset = 0.0;
  real weight[6];
  real half_shift = -0.475e-3;
  real delay_ns = 0.6;
  real noise_rms = 0.0;
  real wake_tau_ns = 300.0;
  integer seed = 1;

  real value;
  initial begin
    weight[0] = 0.95e-3;
    weight[1] = 1.9e-3;
    weight[2] = 3.8e-3;
    weight[3] = 7.6e-3;
    weight[4] = 15.2e-3;
    weight[5] = 30.4e-3;
    void'($value$plusargs("gain=%f", gain));
    void'($value$plusargs("offset=%f", offset));
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if ($value$plusargs($sformatf("w%0d=%%f", bit_index), value)) weight[bit_index] = value;
    void'($value$plusargs("half_shift=%f", half_shift));
    void'($value$plusargs("delay_ns=%f", delay_ns));
    void'($value$plusargs("noise_rms=%f", noise_rms));
    void'($value$plusargs("wake_tau_ns=%f", wake_tau_ns));
    void'($value$plusargs("seed=%d", seed));
  end

  // threshold move of a trim code from code 32, with the half cells while cal is high
  function automatic real trim_move(input logic [5:0] at_trim, input logic at_cal);
    real moved;
    moved = 0.0;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      moved += (real'(at_trim[bit_index]) - (bit_index == 5 ? 1.0 : 0.0)) * weight[bit_index];
    return moved + (at_cal ? half_shift : 0.0);
  endfunction

  // settled threshold at a trim code
  function automatic real threshold(input logic [5:0] at_trim, input logic at_cal);
    return offset + trim_move(at_trim, at_cal);
  endfunction

  // Trim current against its settled value. The fixed unit balances code 32, so with
  // no trim current the threshold is the offset at code 32. Only a fall from high
  // starts the settling, since a testbench that drives pd low at time zero makes an
  // edge from x.
  realtime wake_start = -1.0;
  logic    pd_before = 1'b0;

  always @(pd) begin
    if (pd === 1'b0 && pd_before === 1'b1) wake_start = $realtime;
    pd_before = pd;
  end

  function automatic real trim_level();
    if (pd !== 1'b0) return 0.0;
    if (wake_start < 0.0) return 1.0;
    return 1.0 - $exp(-($realtime - wake_start) / wake_tau_ns);
  endfunction

  // standard normal draw, Box-Muller on the seeded generator
  function automatic real normal();
    real u1, u2;
    u1 = (real'($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = real'($random(seed) & 32'h7fffffff) / 2147483648.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // input switches: while cal is high the preamp sees both inputs at the common mode
  real vin_seen;
  assign vin_seen = cal ? 0.0 : vin;

  // clock select, held high in power-down so that the StrongARM stays in reset
  logic clk_sa;
  assign clk_sa = pd ? 1'b1 : cal ? clk_cal : clk_data;

  // preamp output at the sampling edge, its sign taken by the StrongARM
  real  noise;
  real  vout;
  logic decision;
  initial q = 1'b0;

  always @(negedge clk_sa) begin
    noise    = noise_rms > 0.0 ? noise_rms * normal() : 0.0;
    vout     = gain * (vin_seen + noise - offset - trim_level() * trim_move(trim, cal));
    decision = vout > 0.0;
    q <= #(delay_ns) decision;
  end

endmodule
