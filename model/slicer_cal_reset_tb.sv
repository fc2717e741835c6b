`timescale 1ns / 1ps

// One power-up followed by every reset and power-down scenario, for one level of
// clk_cal at power-up, and with pd high or low at power-up
module slicer_cal_reset_run #(
    parameter int power_up = 0,
    parameter bit pd_at_power_up = 1'b0
);

  localparam int RUNNING = 0;
  localparam int HELD_LOW = 1;
  localparam int HELD_HIGH = 2;
  localparam int WAIT_LIMIT = 100;

  // clocks, input, reset and modes
  logic clk = power_up == HELD_HIGH;
  logic clock_running = power_up == RUNNING;
  logic rst_n = 1'b1;
  logic pd = pd_at_power_up;
  logic [5:0] thr = 6'd0;

  always begin
    #5;
    if (clock_running) clk = ~clk;
  end

  logic clk_data;
  real  vin;

  data_input input_source (
      .clk_data(clk_data),
      .vin     (vin)
  );

  // q is unknown from time zero to the first release, so the first reset must clear
  // the outputs without help from q
  logic       q_known = 1'b0;
  logic       q_model;
  logic       q;
  logic [5:0] code;
  logic [5:0] trim;
  logic       cal;
  logic       done;

  assign q = q_known ? q_model : 1'bx;

  slicer_model slicer (
      .vin     (vin),
      .clk_data(clk_data),
      .clk_cal (clk),
      .pd      (pd),
      .trim    (trim),
      .cal     (cal),
      .q       (q_model)
  );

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

  int wake_clocks;
  initial wake_clocks = dut.WAKE_CLOCKS;

  function automatic string power_up_name();
    string clock;
    case (power_up)
      RUNNING:   clock = "clk_cal running at power-up";
      HELD_LOW:  clock = "clk_cal held low at power-up";
      default:   clock = "clk_cal held high at power-up";
    endcase
    return pd_at_power_up ? {clock, " with pd high"} : clock;
  endfunction

  // unknown watch, on every change and every 50 ps, from the first assertion of reset
  bit      watching = 1'b0;
  bit      finished = 1'b0;
  int      unknowns = 0;
  string   scenario = "";
  int      scenario_unknowns = 0;
  realtime first_unknown = 0.0;
  realtime last_unknown = 0.0;
  string   first_values = "";

  // The outputs code, trim, cal and done are counted from the first assertion of rst_n
  // on. pd alone is no reset: at power-up done is unknown, so pd cannot tell whether to
  // hold the search or keep the code, and the runs with pd high at power-up leave their
  // outputs unknown until rst_n falls.
  //
  // XOR reduction, since Icarus 13 gives $isunknown of a concatenation as 1 even when
  // every bit is known.
  //
  // The gated clock is watched too but counted apart. The clock gate's latch has no
  // reset and loads only while clk is low, so after a power-up with clk held high it
  // stays unknown until clk first falls, while the flip-flops are held in reset. It is
  // no output of the logic, and the kit's dlclkp cell behaves the same.
  //
  // The wake-up count has no reset value either. A low rst_n clears it on a rising edge
  // of clk_cal, and pd loads it, so every first reset here sees clk_cal rise while
  // rst_n is low. A first reset with clk_cal stopped throughout would leave it
  // unknown, and the search would never start.
  int gated_clock_unknowns = 0;

  task automatic sample();
    if (watching && (^dut.gated_clk) === 1'bx) gated_clock_unknowns++;
    if (watching && (^{code, trim, cal, done}) === 1'bx) begin
      unknowns++;
      if (scenario_unknowns == 0) begin
        first_unknown = $realtime;
        first_values  = $sformatf("code %b trim %b cal %b done %b", code, trim, cal, done);
      end
      last_unknown = $realtime;
      scenario_unknowns++;
    end
  endtask

  // A change is sampled one update region later, once trim has followed code and done
  // within the same time step.
  logic settled = 1'b0;

  always @(code or trim or cal or done or dut.gated_clk) settled <= ~settled;
  always @(settled) sample();

  // The time step is offset by 25 ps, so that no sample falls in the same time step
  // as an assertion of reset, ahead of the flip-flops' own response.
  initial begin
    #0.025;
    forever begin
      sample();
      #0.05;
    end
  end

  task automatic begin_scenario(input string name);
    end_scenario();
    scenario = {power_up_name(), ", ", name};
  endtask

  task automatic end_scenario();
    if (scenario_unknowns > 0)
      $display("FAIL unknown outputs: %s: %0d samples from %0.3f ns to %0.3f ns, first %s", scenario,
               scenario_unknowns, first_unknown, last_unknown, first_values);
    scenario_unknowns = 0;
  endtask

  // helpers
  task automatic stop_clock(input logic level);
    if (level) @(posedge clk);
    else @(negedge clk);
    clock_running = 1'b0;
  endtask

  task automatic release_reset();
    @(negedge clk);
    #2;
    rst_n = 1'b1;
  endtask

  // The sequence cannot go on without done, so a missing done stops the test. The limit
  // covers a wake-up wait.
  task automatic wait_done();
    int clocks;
    clocks = 0;
    while (done !== 1'b1 && clocks < wake_clocks + WAIT_LIMIT) begin
      @(posedge clk);
      clocks++;
      #0.001;
    end
    if (done !== 1'b1)
      $fatal(1, "%s: no done within %0d clocks, the reset test cannot go on", scenario,
             wake_clocks + WAIT_LIMIT);
  endtask

  task automatic power_down_while_stopped(input logic level, input real hold_ns);
    stop_clock(level);
    #4;
    pd = 1'b1;
    #(hold_ns);
    pd = 1'b0;
    #20;
    clock_running = 1'b1;
  endtask

  // thr stepped every 2.5 ns, on and between the clock edges
  bit thr_stepping = 1'b0;
  int thr_seed = 3 + power_up;

  always begin
    #2.5;
    if (thr_stepping) thr = 6'($random(thr_seed));
  end

  task automatic pulse_pd(input real delay_ns, input real width_ns);
    #(delay_ns);
    pd = 1'b1;
    #(width_ns);
    pd = 1'b0;
  endtask

  task automatic reset_while_running();
    #3;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    release_reset();
  endtask

  task automatic reset_while_stopped(input logic level);
    stop_clock(level);
    #4;
    rst_n = 1'b0;
    #20;
    rst_n = 1'b1;
    #20;
    clock_running = 1'b1;
  endtask

  initial begin
    // power-up and the first reset; with pd high at power-up, rst_n is released first
    #2;
    begin_scenario("first reset");
    rst_n = 1'b0;
    watching = 1'b1;
    #28;
    clock_running = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk);
    q_known = 1'b1;
    #2;
    rst_n = 1'b1;
    if (pd_at_power_up) begin
      repeat (5) @(posedge clk);
      #3;
      pd = 1'b0;
      wait_done();
    end

    // mid-search, clk_cal running
    repeat (20) @(posedge clk);
    begin_scenario("reset in mid-search, clk_cal running");
    reset_while_running();

    // mid-search, clk_cal stopped low and stopped high
    repeat (25) @(posedge clk);
    begin_scenario("reset in mid-search, clk_cal stopped low");
    reset_while_stopped(1'b0);
    repeat (33) @(posedge clk);
    begin_scenario("reset in mid-search, clk_cal stopped high");
    reset_while_stopped(1'b1);

    // mid-search, asserted with clk_cal running and released with it stopped high
    repeat (15) @(posedge clk);
    begin_scenario("reset in mid-search, clk_cal stopping high during reset");
    #3;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    clock_running = 1'b0;
    #12;
    rst_n = 1'b1;
    #10;
    clock_running = 1'b1;

    // mid-search, asserted and released on rising edges of clk_cal
    repeat (12) @(posedge clk);
    begin_scenario("reset in mid-search on rising edges of clk_cal");
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // short pulses in mid-search, clk_cal high and low
    repeat (9) @(posedge clk);
    begin_scenario("0.5 ns reset pulses in mid-search");
    #1;
    rst_n = 1'b0;
    #0.5;
    rst_n = 1'b1;
    repeat (17) @(posedge clk);
    #6;
    rst_n = 1'b0;
    #0.5;
    rst_n = 1'b1;

    // after done, clk_cal running
    wait_done();
    repeat (5) @(posedge clk);
    begin_scenario("reset after done, clk_cal running");
    reset_while_running();

    // after done, clk_cal stopped low and stopped high
    wait_done();
    repeat (5) @(posedge clk);
    begin_scenario("reset after done, clk_cal stopped low");
    reset_while_stopped(1'b0);
    wait_done();
    repeat (5) @(posedge clk);
    begin_scenario("reset after done, clk_cal stopped high");
    reset_while_stopped(1'b1);

    // after done, on rising edges of clk_cal
    wait_done();
    repeat (5) @(posedge clk);
    begin_scenario("reset after done on rising edges of clk_cal");
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // pd in mid-search: 1 us, 0.5 ns, and with clk_cal stopped low and high
    repeat (20) @(posedge clk);
    begin_scenario("pd for 1 us in mid-search, clk_cal running");
    pulse_pd(3, 1000);
    repeat (30) @(posedge clk);
    begin_scenario("pd for 0.5 ns in mid-search");
    pulse_pd(6, 0.5);
    repeat (30) @(posedge clk);
    begin_scenario("pd in mid-search, clk_cal stopped low");
    power_down_while_stopped(1'b0, 30.0);
    repeat (30) @(posedge clk);
    begin_scenario("pd in mid-search, clk_cal stopped high");
    power_down_while_stopped(1'b1, 30.0);

    // pd on rising edges of clk_cal, in mid-search
    repeat (30) @(posedge clk);
    begin_scenario("pd in mid-search on rising edges of clk_cal");
    pd = 1'b1;
    repeat (2) @(posedge clk);
    pd = 1'b0;

    // pd after done, with thr applied, clk_cal running and stopped
    wait_done();
    thr = 6'd9;
    repeat (5) @(posedge clk);
    begin_scenario("pd after done, clk_cal running");
    pulse_pd(3, 1000);
    repeat (5) @(posedge clk);
    begin_scenario("pd after done, clk_cal stopped high");
    power_down_while_stopped(1'b1, 30.0);
    repeat (5) @(posedge clk);
    begin_scenario("pd after done, clk_cal stopped low");
    power_down_while_stopped(1'b0, 30.0);

    // rst_n released while pd is high, from done
    repeat (5) @(posedge clk);
    begin_scenario("reset asserted and released while pd is high");
    #3;
    pd = 1'b1;
    repeat (2) @(posedge clk);
    #3;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    release_reset();
    repeat (10) @(posedge clk);
    #3;
    pd = 1'b0;

    // reset held low across the fall of pd, in mid-search
    repeat (wake_clocks + 20) @(posedge clk);
    begin_scenario("reset held low across the fall of pd");
    #3;
    rst_n = 1'b0;
    #10;
    pd = 1'b1;
    #30;
    pd = 1'b0;
    repeat (3) @(posedge clk);
    release_reset();

    // thr stepped through a search and after done
    repeat (2) @(posedge clk);
    begin_scenario("thr stepped through a search and after done");
    thr_stepping = 1'b1;
    wait_done();
    repeat (20) @(posedge clk);
    thr_stepping = 1'b0;
    thr = 6'd0;

    repeat (5) @(posedge clk);
    end_scenario();
    watching = 1'b0;
    finished = 1'b1;
  end

endmodule

module slicer_cal_reset_tb;

  slicer_cal_reset_run #(.power_up(0)) running ();
  slicer_cal_reset_run #(.power_up(1)) held_low ();
  slicer_cal_reset_run #(.power_up(2)) held_high ();
  slicer_cal_reset_run #(.power_up(0), .pd_at_power_up(1'b1)) running_pd ();

  initial begin
    wait (running.finished && held_low.finished && held_high.finished && running_pd.finished);
    $display({"gated clock unknown in %0d, %0d, %0d and %0d samples (clk_cal running, held low, ",
              "held high at power-up, and running with pd high), not outputs and not counted"},
             running.gated_clock_unknowns, held_low.gated_clock_unknowns,
             held_high.gated_clock_unknowns, running_pd.gated_clock_unknowns);
    $display("unknown_outputs = %0d", running.unknowns + held_low.unknowns + held_high.unknowns +
             running_pd.unknowns);
    $finish;
  end

endmodule
