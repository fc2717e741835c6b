`timescale 1ns / 1ps

// One power-up followed by every reset and power-down scenario. The power-up rule of the
// logic is that pd is high while the supply and clk_cal come up, with rst_n low, and
// rst_n is released either while pd is still high or after pd falls. A run follows that
// rule with clk_cal running, held low or held high at power-up, and rst_n released in
// power-down or held low across the fall of pd. A run with pd low at power-up is outside
// the rule and only printed.
module slicer_cal_reset_run #(
    parameter int power_up = 0,
    parameter bit pd_at_power_up = 1'b1,
    parameter bit release_in_pd = 1'b1
);

  localparam int RUNNING = 0;
  localparam int HELD_LOW = 1;
  localparam int HELD_HIGH = 2;
  localparam int WAIT_LIMIT = 100;

  // clocks, input, reset and modes; rst_n and pd have no value until the supply is up
  logic clk = power_up == HELD_HIGH;
  logic clock_running = power_up == RUNNING;
  logic rst_n;
  logic pd;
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

  // q is unknown from time zero to the first release, so the power-up must set the
  // outputs without help from q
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
    if (!pd_at_power_up) return {clock, " with pd low"};
    if (release_in_pd) return {clock, " with pd high, rst_n released in power-down"};
    return {clock, " with pd high, rst_n held low across the fall of pd"};
  endfunction

  // unknown watch, on every change and every 50 ps, from the power-up on
  bit      watching = 1'b0;
  bit      finished = 1'b0;
  int      unknowns = 0;
  string   scenario = "";
  int      scenario_unknowns = 0;
  realtime first_unknown = 0.0;
  realtime last_unknown = 0.0;
  string   first_values = "";

  // The outputs code, trim, cal and done are counted from the power-up on, that is from
  // the instant the supply is up with pd high and rst_n low. rst_n sets code, trim, cal
  // and done; pd sets the wake-up wait, which nothing else gives a value, and whose first
  // edge after pd falls gives the end of the wait its value.
  //
  // XOR reduction, since Icarus 13 gives $isunknown of a concatenation as 1 even when
  // every bit is known.
  //
  // The gated clocks are watched too but counted apart. A clock gate's latch has no
  // reset and loads only while clk is low, so after a power-up with clk held high it
  // stays unknown until clk first falls, while the flip-flops behind it are held by rst_n
  // and pd. It is no output of the logic, and the kit's dlclkp cell behaves the same.
  int gated_clock_unknowns = 0;

  task automatic sample();
    if (watching && (^{dut.search_clk, dut.wake_clk}) === 1'bx) gated_clock_unknowns++;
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

  always @(code or trim or cal or done or dut.search_clk or dut.wake_clk) settled <= ~settled;
  always @(settled) sample();

  // The time step is offset by 25 ps, so that no sample falls in the same time step
  // as a change of rst_n or pd, ahead of the flip-flops' own response.
  initial begin
    #0.025;
    forever begin
      sample();
      #0.05;
    end
  end

  // A run outside the power-up rule prints its unknowns as information only.
  task automatic begin_scenario(input string name);
    end_scenario();
    scenario = {power_up_name(), ", ", name};
  endtask

  task automatic end_scenario();
    if (scenario_unknowns > 0 && pd_at_power_up)
      $display("FAIL unknown outputs: %s: %0d samples from %0.3f ns to %0.3f ns, first %s",
               scenario, scenario_unknowns, first_unknown, last_unknown, first_values);
    else if (scenario_unknowns > 0)
      $display({"info, not counted (outside the power-up rule): unknown outputs: %s: %0d samples ",
                "from %0.3f ns to %0.3f ns, first %s"}, scenario, scenario_unknowns, first_unknown,
               last_unknown, first_values);
    scenario_unknowns = 0;
  endtask

  // A run outside the power-up rule that cannot go on ends there, and the others go on.
  task automatic cannot_go_on(input string what);
    if (pd_at_power_up)
      $fatal(1, "%s: %s, the reset test cannot go on", scenario, what);
    $display("info, not counted (outside the power-up rule): %s: %s, the run ends here", scenario,
             what);
    end_scenario();
    watching = 1'b0;
    finished = 1'b1;
    disable scenarios;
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
    if (done !== 1'b1) cannot_go_on($sformatf("no done within %0d clocks", wake_clocks + WAIT_LIMIT));
  endtask

  // After a power-down the search starts only after the wait; a scenario meant for
  // mid-search waits for it.
  task automatic wait_search();
    int clocks;
    clocks = 0;
    while (cal !== 1'b1 && clocks < wake_clocks + WAIT_LIMIT) begin
      @(posedge clk);
      clocks++;
      #0.001;
    end
    if (cal !== 1'b1)
      cannot_go_on($sformatf("no search within %0d clocks", wake_clocks + WAIT_LIMIT));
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

  initial begin : scenarios
    // power-up: the supply comes up 1 ns in, with pd high (or low, outside the rule) and
    // rst_n low; a held clk_cal starts 28 ns later
    #1;
    begin_scenario("power-up");
    pd = pd_at_power_up;
    rst_n = 1'b0;
    watching = 1'b1;
    #28;
    clock_running = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk);
    q_known = 1'b1;
    if (!pd_at_power_up) begin
      #2;
      rst_n = 1'b1;
    end else if (release_in_pd) begin
      #2;
      rst_n = 1'b1;
      repeat (5) @(posedge clk);
      #3;
      pd = 1'b0;
    end else begin
      #2;
      pd = 1'b0;
      repeat (10) @(posedge clk);
      release_reset();
    end
    wait_search();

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

    // pd in mid-search: 1 us, 0.5 ns, and with clk_cal stopped low and high; each
    // search after it starts only after the wait
    repeat (20) @(posedge clk);
    begin_scenario("pd for 1 us in mid-search, clk_cal running");
    pulse_pd(3, 1000);
    wait_search();
    repeat (30) @(posedge clk);
    begin_scenario("pd for 0.5 ns in mid-search");
    pulse_pd(6, 0.5);
    wait_search();
    repeat (30) @(posedge clk);
    begin_scenario("pd in mid-search, clk_cal stopped low");
    power_down_while_stopped(1'b0, 30.0);
    wait_search();
    repeat (30) @(posedge clk);
    begin_scenario("pd in mid-search, clk_cal stopped high");
    power_down_while_stopped(1'b1, 30.0);
    wait_search();

    // pd pulses of 1 ns and 5 ns between clock edges, in the high and the low phase
    repeat (20) @(posedge clk);
    begin_scenario("1 ns pd pulse in the high phase of clk_cal, in mid-search");
    pulse_pd(1, 1);
    wait_search();
    repeat (20) @(posedge clk);
    begin_scenario("1 ns pd pulse in the low phase of clk_cal, in mid-search");
    pulse_pd(6, 1);
    wait_search();
    repeat (20) @(posedge clk);
    begin_scenario("5 ns pd pulse across the falling edge of clk_cal, in mid-search");
    pulse_pd(2.5, 5);
    wait_search();
    repeat (20) @(posedge clk);
    begin_scenario("5 ns pd pulse ending 0.1 ns before a rising edge of clk_cal, in mid-search");
    pulse_pd(4.9, 5);
    wait_search();

    // pd on rising edges of clk_cal, in mid-search
    repeat (30) @(posedge clk);
    begin_scenario("pd in mid-search on rising edges of clk_cal");
    pd = 1'b1;
    repeat (2) @(posedge clk);
    pd = 1'b0;
    wait_search();

    // a reset pulse inside the wait, in mid-search
    repeat (30) @(posedge clk);
    begin_scenario("reset pulse inside the wait after a pd in mid-search");
    pulse_pd(3, 20);
    repeat (50) @(posedge clk);
    reset_while_running();
    wait_search();

    // pd rising 50 ps before, on, and 50 ps after the edge that raises done, the 50th
    // after a release
    for (int shift = -1; shift <= 1; shift++) begin
      wait_done();
      repeat (5) @(posedge clk);
      begin_scenario("reset before a power-down at done");
      reset_while_running();
      repeat (49) @(posedge clk);
      begin_scenario($sformatf("pd rising %0d ps from the edge that raises done", 50 * shift));
      @(negedge clk);
      pulse_pd(5.0 + 0.05 * shift, 20);
      wait_done();
      repeat (wake_clocks + 10) @(posedge clk);
    end

    // pd after done, with thr applied, clk_cal running and stopped
    wait_done();
    thr = 6'd9;
    repeat (5) @(posedge clk);
    begin_scenario("pd after done, clk_cal running");
    pulse_pd(3, 1000);
    repeat (wake_clocks + 10) @(posedge clk);
    begin_scenario("pd after done, clk_cal stopped high");
    power_down_while_stopped(1'b1, 30.0);
    repeat (wake_clocks + 10) @(posedge clk);
    begin_scenario("pd after done, clk_cal stopped low");
    power_down_while_stopped(1'b0, 30.0);
    repeat (wake_clocks + 10) @(posedge clk);

    // rst_n released while pd is high, from done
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
    wait_done();

    // reset held low across the fall of pd, from done, released inside the wait
    repeat (5) @(posedge clk);
    begin_scenario("reset held low across the fall of pd, released inside the wait");
    #3;
    rst_n = 1'b0;
    #10;
    pd = 1'b1;
    #30;
    pd = 1'b0;
    repeat (3) @(posedge clk);
    release_reset();
    wait_search();

    // reset held low across the fall of pd, from mid-search, released after the wait
    repeat (20) @(posedge clk);
    begin_scenario("reset held low across the fall of pd, released after the wait");
    #3;
    rst_n = 1'b0;
    #10;
    pd = 1'b1;
    #30;
    pd = 1'b0;
    repeat (wake_clocks + 20) @(posedge clk);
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

  // by the power-up rule
  slicer_cal_reset_run #(.power_up(0), .release_in_pd(1'b1)) running_release_in_pd ();
  slicer_cal_reset_run #(.power_up(1), .release_in_pd(1'b1)) held_low_release_in_pd ();
  slicer_cal_reset_run #(.power_up(2), .release_in_pd(1'b1)) held_high_release_in_pd ();
  slicer_cal_reset_run #(.power_up(0), .release_in_pd(1'b0)) running_reset_across_pd ();
  slicer_cal_reset_run #(.power_up(1), .release_in_pd(1'b0)) held_low_reset_across_pd ();
  slicer_cal_reset_run #(.power_up(2), .release_in_pd(1'b0)) held_high_reset_across_pd ();

  // outside it: pd low at power-up
  slicer_cal_reset_run #(.power_up(0), .pd_at_power_up(1'b0)) running_pd_low ();
  slicer_cal_reset_run #(.power_up(1), .pd_at_power_up(1'b0)) held_low_pd_low ();
  slicer_cal_reset_run #(.power_up(2), .pd_at_power_up(1'b0)) held_high_pd_low ();

  initial begin
    wait (running_release_in_pd.finished && held_low_release_in_pd.finished &&
          held_high_release_in_pd.finished && running_reset_across_pd.finished &&
          held_low_reset_across_pd.finished && held_high_reset_across_pd.finished &&
          running_pd_low.finished && held_low_pd_low.finished && held_high_pd_low.finished);
    $display({"gated clocks unknown in %0d, %0d and %0d samples (clk_cal running, held low, held ",
              "high at power-up, rst_n released in power-down) and %0d, %0d and %0d (rst_n held ",
              "across the fall of pd), not outputs and not counted"},
             running_release_in_pd.gated_clock_unknowns, held_low_release_in_pd.gated_clock_unknowns,
             held_high_release_in_pd.gated_clock_unknowns,
             running_reset_across_pd.gated_clock_unknowns,
             held_low_reset_across_pd.gated_clock_unknowns,
             held_high_reset_across_pd.gated_clock_unknowns);
    $display({"info, not counted (outside the power-up rule): with pd low at power-up, %0d, %0d and ",
              "%0d samples of unknown outputs and %0d, %0d and %0d of unknown gated clocks (clk_cal ",
              "running, held low, held high). Nothing but pd gives the wait's flip-flops a value, so ",
              "until the first pd the search's clock gate has an unknown enable; the outputs look ",
              "known only because Icarus takes a gated clock's change to or from x as an edge"},
             running_pd_low.unknowns, held_low_pd_low.unknowns, held_high_pd_low.unknowns,
             running_pd_low.gated_clock_unknowns, held_low_pd_low.gated_clock_unknowns,
             held_high_pd_low.gated_clock_unknowns);
    $display("unknown_outputs = %0d", running_release_in_pd.unknowns +
             held_low_release_in_pd.unknowns + held_high_release_in_pd.unknowns +
             running_reset_across_pd.unknowns + held_low_reset_across_pd.unknowns +
             held_high_reset_across_pd.unknowns);
    $finish;
  end

endmodule
