`timescale 1ns / 1ps

// Calibration of the real-number model by the logic, once with the block parameters
// and then over draws of offset, trim weights and noise for the yield.
//
// The logic's wake-up wait has no value until a pd, so the logic powers up by its rule,
// with pd high and rst_n low. The model starts with its bias settled, as the whole-slicer
// benches start from a settled operating point, so it stands for a slicer after its
// power-up wait: the logic is built with a one-clock wait, its pd is a 1 ns pulse at the
// logic's input alone, and the first reset is released once that wait is over. Every
// calibration after it is a plain reset, counted from the release as before.
module model_tb;

  logic       clk_cal = 1'b1;
  logic       clk_data = 1'b1;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       pd_logic;
  logic [5:0] thr = 6'd0;
  real        vin = 0.0;
  logic       q;
  logic [5:0] code;
  logic [5:0] trim;
  logic       cal;
  logic       done;

  always #5 clk_cal = ~clk_cal;
  always #1.25 clk_data = ~clk_data;

  slicer_model slicer (
      .vin     (vin),
      .clk_data(clk_data),
      .clk_cal (clk_cal),
      .pd      (pd),
      .trim    (trim),
      .cal     (cal),
      .q       (q)
  );

  slicer_cal #(
      .WAKE_CLOCKS(1)
  ) calibration (
      .clk  (clk_cal),
      .rst_n(rst_n),
      .pd   (pd_logic),
      .q    (q),
      .thr  (thr),
      .code (code),
      .trim (trim),
      .cal  (cal),
      .done (done)
  );

  integer draws = 0;
  integer seed = 1;
  real    unit_sigma = 0.0;
  real    offset_span = 25e-3;
  real    limit = 1.5e-3;

  // Reset, release between clock edges, and count the rising edges of clk_cal from the
  // release up to and including the one that raises done, as the calibrate bench counts
  // them. done is read 1 ps after each edge, once the logic has updated it.
  task automatic calibrate(output integer clocks);
    rst_n = 1'b0;
    repeat (2) @(posedge clk_cal);
    #2.5 rst_n = 1'b1;
    clocks = 0;
    while (!done && clocks < 200) begin
      @(posedge clk_cal);
      clocks++;
      #0.001;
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
  real    measured_weight[6];
  real    half_nominal;
  real    residual;
  real    worst;

  initial begin
    void'($value$plusargs("draws=%d", draws));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("unit_sigma=%f", unit_sigma));
    void'($value$plusargs("offset_span=%f", offset_span));
    void'($value$plusargs("limit=%f", limit));

    // power-up of the logic: pd high with rst_n low, then the wait after its fall
    #0.5;
    pd_logic = 1'b1;
    #1;
    pd_logic = 1'b0;
    repeat (calibration.WAKE_CLOCKS + 3) @(posedge clk_cal);

    // block parameters as measured
    calibrate(clocks);
    $display("model_code = %0d", code);
    $display("model_cal_clocks = %0d", clocks);
    $display("model_residual_mv = %.4f", 1e3 * slicer.threshold(trim, 1'b0));

    // Each draw keeps every bit's measured weight and the half shift as their means, and
    // spreads each by the unit spread over that bit's 2^k units (two for the half cell).
    if (draws > 0) begin
      for (int bit_index = 0; bit_index < 6; bit_index++)
        measured_weight[bit_index] = slicer.weight[bit_index];
      half_nominal = slicer.half_shift;
      passed = 0;
      worst = 0.0;
      for (int draw = 0; draw < draws; draw++) begin
        slicer.offset = offset_span * (2.0 * uniform() - 1.0);
        for (int bit_index = 0; bit_index < 6; bit_index++)
          slicer.weight[bit_index] = measured_weight[bit_index]
              * (1.0 + unit_sigma * normal() / $sqrt(2.0 ** bit_index));
        slicer.half_shift = half_nominal * (1.0 + unit_sigma * normal() / $sqrt(2.0));
        calibrate(clocks);
        residual = slicer.threshold(trim, 1'b0);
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
