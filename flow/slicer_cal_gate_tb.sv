`timescale 1ns / 1ps

// Routed slicer_cal on the kit's functional cell models: the pd sweep and the power modes
module slicer_cal_gate_tb;

  localparam realtime PERIOD = 10.0;
  localparam logic [5:0] TARGET = 6'd22;
  localparam int PD_CLOCKS = 20;
  localparam int SEARCH_LIMIT = 80;
  localparam int POWER_CLOCKS = 200;
  localparam int STEP_PS = 50;
  localparam int SPAN_PS = 10000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic [5:0] thr = 6'd0;
  logic       q = 1'b0;
  logic [5:0] code;
  logic [5:0] trim;
  logic       cal;
  logic       done;

  slicer_cal dut (
      .clk  (clk),
      .rst_n(rst_n),
      .pd   (pd),
      .q    (q),
      .thr  (thr),
      .code (code),
      .trim (trim),
      .cal  (cal),
      .done (done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // data clock and PRBS7, off the 5 ns grid of clk_cal
  logic       clk_data = 1'b0;
  logic [6:0] prbs = 7'h7f;

  initial begin
    #0.3;
    forever #1.25 clk_data = ~clk_data;
  end

  always @(posedge clk_data) prbs <= {prbs[5:0], prbs[6] ^ prbs[5]};

  // q source
  // The slicer decides on the falling edge of the selected clock, as the clock select
  // does: held in power-down, clk_cal while cal is high, clk_data otherwise. During the
  // calibration it compares trim with TARGET, so the search ends on exactly that code,
  // and otherwise it slices the PRBS7 data.
  logic slicer_clk;
  assign slicer_clk = pd ? 1'b1 : cal ? clk : clk_data;

  always @(negedge slicer_clk) q <= #0.6 cal ? trim <= TARGET : prbs[0];

  // settings
  int    wake_clocks;
  string mode;
  string vcd_file;

  initial begin
    if (!$value$plusargs("wake_clocks=%d", wake_clocks) || wake_clocks < 1)
      $fatal(1, "give the routed netlist's wait as +wake_clocks=N");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "give +mode=sweep, done or pd");
    if (mode != "sweep" && !$value$plusargs("vcd=%s", vcd_file))
      $fatal(1, "give the VCD file as +vcd=FILE");
  end

  // checks of one case
  bit      checking = 1'b0;
  bit      done_seen = 1'b0;
  bit      pd_seen = 1'b0;
  int      clocks_since_pd = 0;
  string   problems = "";
  int      restarts = 0;

  task automatic problem(input string text);
    if (problems == "") problems = text;
    else if (problems.len() < 400) problems = {problems, "; ", text};
  endtask

  // A change is checked 10 ps later, once code, trim and done have all moved in the
  // step. The models change their outputs only on whole nanoseconds after a clock edge
  // or after pd, and pd moves in 50 ps steps, so no real output change is missed.
  always @(done or code or trim or cal) begin
    #0.01;
    if (checking) begin
      if (done !== 1'b0 && done !== 1'b1)
        problem($sformatf("done unknown at %0.3f ns", $realtime));
      else if (done === 1'b1 && (code !== TARGET || trim !== TARGET))
        problem($sformatf("done high with code %0d trim %0d at %0.3f ns", code, trim, $realtime));
      if (done === 1'b1) done_seen = 1'b1;
      else if (done_seen) problem($sformatf("done fell at %0.3f ns", $realtime));
    end
  end

  realtime last_edge;

  always @(posedge clk) begin
    last_edge = $realtime;
    if (pd_seen && !pd) clocks_since_pd++;
  end

  always @(posedge cal) begin
    #0.01;
    if (checking && pd_seen) begin
      if (pd) problem($sformatf("cal rose in power-down at %0.3f ns", $realtime));
      else if (clocks_since_pd < wake_clocks)
        problem($sformatf("search restarted %0d clocks after pd fell", clocks_since_pd));
      else if (done_seen) problem($sformatf("search restarted after done at %0.3f ns", $realtime));
      else restarts++;
    end
  end

  // Arm the wait with pd and reset the search, as at power-up, and release rst_n 2 ns
  // after a rising edge once the wait is over. Every case starts this way, so its done
  // edge lies the same time after the release as in the run without pd.
  task automatic power_up(output realtime released);
    @(posedge clk);
    #2;
    pd = 1'b1;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #2;
    pd = 1'b0;
    repeat (wake_clocks + 4) @(posedge clk);
    #2;
    rst_n = 1'b1;
    released = $realtime;
  endtask

  task automatic wait_done(input int limit);
    int clocks;
    clocks = 0;
    while (done !== 1'b1 && clocks < limit) begin
      @(posedge clk);
      clocks++;
      #0.01;
    end
    if (done !== 1'b1) $fatal(1, "no done within %0d clocks", limit);
  endtask

  // sweep of pd around the done edge
  realtime released;
  realtime done_edge;
  realtime done_after_release;
  realtime pd_at;
  int      failures = 0;
  int      cases = 0;
  int      kept = 0;
  int      searched_again = 0;
  logic [5:0] reference_code;

  task automatic run_sweep();
    // run without pd, and the edge that raised done
    power_up(released);
    checking = 1'b1;
    done_seen = 1'b0;
    fork
      begin
        @(posedge done);
        done_edge = last_edge;
      end
      wait_done(SEARCH_LIMIT);
    join
    checking = 1'b0;
    reference_code = code;
    if (problems != "") $fatal(1, "run without pd: %s", problems);
    if (reference_code !== TARGET || trim !== TARGET)
      $fatal(1, "run without pd ended on code %0d, trim %0d, not %0d", code, trim, TARGET);
    done_after_release = done_edge - released;
    $display("run without pd: done rises on the edge at %0.3f ns, %0d clocks after the release, code %0d",
             done_edge, $rtoi((done_after_release + 2.0) / PERIOD), reference_code);

    for (int offset_ps = -SPAN_PS; offset_ps <= SPAN_PS; offset_ps += STEP_PS) begin
      problems = "";
      restarts = 0;
      done_seen = 1'b0;
      pd_seen = 1'b0;
      clocks_since_pd = 0;

      power_up(released);
      checking = 1'b1;
      pd_at = released + done_after_release + offset_ps / 1000.0;
      #(pd_at - $realtime);
      pd = 1'b1;
      pd_seen = 1'b1;
      #(PD_CLOCKS * PERIOD);
      pd = 1'b0;
      repeat (wake_clocks + SEARCH_LIMIT) @(posedge clk);
      #0.02;
      checking = 1'b0;

      if (done !== 1'b1 || code !== TARGET || trim !== TARGET)
        problem($sformatf("ended with done %b code %0d trim %0d", done, code, trim));
      if (restarts > 1) problem($sformatf("%0d searches after the wait", restarts));

      cases++;
      if (problems != "") begin
        failures++;
        $display("gate failure: pd rising %0d ps from the done edge: %s", offset_ps, problems);
      end else if (restarts == 0) kept++;
      else searched_again++;
    end

    $display("sweep: %0d cases, %0d kept the code, %0d searched again, %0d failed", cases, kept,
             searched_again, failures);
    $display("gate_failures = %0d", failures);
  endtask

  // power modes, each dumped alone
  task automatic run_power();
    power_up(released);
    wait_done(SEARCH_LIMIT);
    if (code !== TARGET) $fatal(1, "calibration ended on code %0d, not %0d", code, TARGET);
    if (mode == "pd") begin
      @(posedge clk);
      #2;
      pd = 1'b1;
    end else if (mode != "done") $fatal(1, "unknown mode %s", mode);
    repeat (10) @(posedge clk);
    #1;
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    repeat (POWER_CLOCKS) @(posedge clk);
    #1;
    $dumpflush;
    if (done !== 1'b1 || code !== TARGET || cal !== 1'b0)
      $fatal(1, "%s mode left done %b code %0d cal %b", mode, done, code, cal);
    $display("power mode %s: %0d clocks dumped to %s", mode, POWER_CLOCKS, vcd_file);
  endtask

  initial begin
    #0.001;
    if (mode == "sweep") run_sweep();
    else run_power();
    $finish;
  end

endmodule
