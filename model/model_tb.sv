`timescale 1ns / 1ps

// Calibration of the real-number model by the logic, once with the block parameters
// and then over draws of offset, trim weights and noise for the yield.
module model_tb;

  logic       clk_cal = 1'b1;
  logic       clk_data = 1'b1;
  logic       rst_n = 1'b0;
  real        vin = 0.0;
  logic       q;
  logic [5:0] code;
  logic       cal;
  logic       done;

  always #5 clk_cal = ~clk_cal;
  always #1.25 clk_data = ~clk_data;

  slicer_model slicer (
      .vin     (vin),
      .clk_data(clk_data),
      .clk_cal (clk_cal),
      .code    (code),
      .cal     (cal),
      .q       (q)
  );

  slicer_cal calibration (
      .clk  (clk_cal),
      .rst_n(rst_n),
      .q    (q),
      .code (code),
      .cal  (cal),
      .done (done)
  );

  integer draws = 0;
  integer seed = 1;
  real    unit_sigma = 0.0;
  real    offset_span = 25e-3;
  real    limit = 1.5e-3;

  // reset, release between clock edges, count clocks until done
  task automatic calibrate(output integer clocks);
    rst_n = 1'b0;
    repeat (2) @(posedge clk_cal);
    #2.5 rst_n = 1'b1;
    clocks = 0;
    while (!done && clocks < 200) begin
      @(posedge clk_cal);
      clocks++;
    end
    if (!done) $fatal(1, "calibration did not finish within 200 clocks");
  endtask

  function automatic real uniform();
    return real'($random(seed) & 32'h7fffffff) / 2147483648.0;
  endfunction

  function automatic real normal();
    real u1;
    u1 = uniform() + 1.0 / 2147483648.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * uniform());
  endfunction

  integer clocks;
  integer passed;
  real    unit;
  real    half_nominal;
  real    residual;
  real    worst;

  initial begin
    void'($value$plusargs("draws=%d", draws));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("unit_sigma=%f", unit_sigma));
    void'($value$plusargs("offset_span=%f", offset_span));
    void'($value$plusargs("limit=%f", limit));
    #1;

    // block parameters as measured
    calibrate(clocks);
    $display("model_code = %0d", code);
    $display("model_cal_clocks = %0d", clocks);
    $display("model_residual_mv = %.4f", 1e3 * slicer.threshold(code, 1'b0));

    // Each draw keeps the measured unit weight and half shift as its mean and gives
    // every bit the spread of its own number of units.
    if (draws > 0) begin
      unit = 0.0;
      for (int bit_index = 0; bit_index < 6; bit_index++) unit += slicer.weight[bit_index];
      unit = unit / 63.0;
      half_nominal = slicer.half_shift;
      passed = 0;
      worst = 0.0;
      for (int draw = 0; draw < draws; draw++) begin
        slicer.offset = offset_span * (2.0 * uniform() - 1.0);
        for (int bit_index = 0; bit_index < 6; bit_index++)
          slicer.weight[bit_index] = (2.0 ** bit_index) * unit
              * (1.0 + unit_sigma * normal() / $sqrt(2.0 ** bit_index));
        slicer.half_shift = half_nominal * (1.0 + unit_sigma * normal() / $sqrt(2.0));
        calibrate(clocks);
        residual = slicer.threshold(code, 1'b0);
        if (residual < 0.0) residual = -residual;
        if (residual <= limit) passed++;
        if (residual > worst) worst = residual;
        if (clocks > 64) $display("draw %0d: %0d clocks", draw, clocks);
      end
      $display("draws = %0d", draws);
      $display("yield_pct = %.4f", 100.0 * passed / draws);
      $display("worst_residual_mv = %.4f", 1e3 * worst);
    end
    $finish;
  end

endmodule
