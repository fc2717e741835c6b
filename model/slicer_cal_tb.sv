`timescale 1ns / 1ps

module slicer_cal_tb;

  // check kinds, each counted at most once a case
  localparam int CHECK_FINAL = 0;
  localparam int CHECK_EXACT = 1;
  localparam int CHECK_CLOCKS = 2;
  localparam int CHECK_ORDER = 3;
  localparam int CHECK_FROZEN = 4;
  localparam int CHECK_STEP = 5;
  localparam int CHECK_VOTES = 6;
  localparam int CHECK_RESET = 7;
  localparam int CHECK_SCRIPT = 8;
  localparam int CHECK_RUNT = 9;
  localparam int CHECK_TIMEOUT = 10;
  localparam int CHECK_CLAMP = 11;
  localparam int CHECK_THR_SEARCH = 12;
  localparam int CHECK_PD_HOLD = 13;
  localparam int CHECK_SEARCH_CLOCK = 14;
  localparam int CHECK_WAKE = 15;
  localparam int CHECK_PD_DONE = 16;
  localparam int CHECK_NO_WAIT = 17;
  localparam int CHECK_WAKE_CASE = 18;
  localparam int CHECK_WAKE_CLOCK = 19;
  localparam int CHECK_CAL_PD = 20;
  localparam int CHECK_CAL_SOON = 21;
  localparam int CHECK_DONE_CODE = 22;
  localparam int CHECK_END = 23;

  localparam int DONE_LIMIT = 64;
  localparam int WAIT_LIMIT = 100;
  localparam int CLOCKS_AFTER_DONE = 12;

  // Rising edges of clk_cal from a release of rst_n, with no wait running, to the one
  // that raises done: cal on the first, the dropped decision, then six steps of eight.
  localparam int SEARCH_CLOCKS = 50;

  // Rising edges of clk_cal with pd low beyond WAKE_CLOCKS, counted from the first after
  // the last fall of pd, up to the one on which the search's clock returns: two to take
  // the release of pd into the wait's clock, and one in which a search that had not
  // finished starts over. cal rises on the next edge.
  localparam int WAKE_EXTRA = 3;

  // clocks, input, reset and power-down; rst_n and pd have no value until the power-up
  logic clk = 1'b0;
  logic clock_running = 1'b1;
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

  // slicer and logic
  logic       q_model;
  logic       q_script = 1'b0;
  logic       scripted = 1'b0;
  logic       q;
  logic [5:0] code;
  logic [5:0] trim;
  logic       cal;
  logic       done;

  assign q = scripted ? q_script : q_model;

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

  // The same logic with no count in its wait, on a slicer of its own with the same
  // parameters: its search raises cal on the fifth clock after pd falls, with the trim
  // current still settling. A power-down case whose search would also end right that way does
  // not test the wait.
  logic       eager_q;
  logic [5:0] eager_code;
  logic [5:0] eager_trim;
  logic       eager_cal;
  logic       eager_done;

  slicer_model eager_slicer (
      .vin     (vin),
      .clk_data(clk_data),
      .clk_cal (clk),
      .pd      (pd),
      .trim    (eager_trim),
      .cal     (eager_cal),
      .q       (eager_q)
  );

  slicer_cal #(
      .WAKE_CLOCKS(0)
  ) eager_logic (
      .clk  (clk),
      .rst_n(rst_n),
      .pd   (pd),
      .q    (eager_q),
      .thr  (thr),
      .code (eager_code),
      .trim (eager_trim),
      .cal  (eager_cal),
      .done (eager_done)
  );

  int wake_clocks;
  initial wake_clocks = dut.WAKE_CLOCKS;

  // case bookkeeping
  string       case_name = "";
  real         case_delay = 0.6;
  bit          claimed = 1'b1;
  bit          tracking = 1'b0;
  bit          mode_case = 1'b0;
  logic [31:0] failed_kinds = '0;
  int          failures = 0;
  int          mode_failures = 0;
  int          mode_runs = 0;
  int          unclaimed_failures = 0;
  int          runs = 0;
  int          scripted_runs = 0;

  function automatic string kind_name(input int kind);
    case (kind)
      CHECK_FINAL:        return "final code";
      CHECK_EXACT:        return "final code without noise";
      CHECK_CLOCKS:       return "calibration clocks";
      CHECK_ORDER:        return "order of cal, clock select and done";
      CHECK_FROZEN:       return "code frozen after done";
      CHECK_STEP:         return "step against reference search";
      CHECK_VOTES:        return "decisions counted";
      CHECK_RESET:        return "reset values";
      CHECK_SCRIPT:       return "directed step";
      CHECK_RUNT:         return "gated clock pulse";
      CHECK_TIMEOUT:      return "done missing";
      CHECK_CLAMP:        return "trim against clamp(code + thr)";
      CHECK_THR_SEARCH:   return "thr during the search";
      CHECK_PD_HOLD:      return "frozen during power-down and the wait";
      CHECK_SEARCH_CLOCK: return "search clock against the reference";
      CHECK_WAKE:         return "clocks from the fall of pd to cal and done";
      CHECK_PD_DONE:      return "kept through power-down after done";
      CHECK_NO_WAIT:      return "reset with no wait running";
      CHECK_WAKE_CASE:    return "search without the wait also right";
      CHECK_WAKE_CLOCK:   return "wake clock against the reference";
      CHECK_CAL_PD:       return "cal high with pd high";
      CHECK_CAL_SOON:     return "cal within WAKE_CLOCKS of the fall of pd";
      CHECK_DONE_CODE:    return "done with a code the reference did not end on";
      CHECK_END:          return "case end";
      default:            return "unknown check";
    endcase
  endfunction

  // one of two texts; a conditional between string literals pads the shorter in Icarus
  function automatic string pick(input bit condition, input string when_true,
                                 input string when_false);
    if (condition) return when_true;
    return when_false;
  endfunction

  // Delays that the logic does not claim to serve still run every check, but their
  // failures are printed as information and left out of the count.
  task automatic fail(input int kind, input string what);
    if (!failed_kinds[kind]) begin
      failed_kinds[kind] = 1'b1;
      if (claimed) begin
        failures++;
        if (mode_case) mode_failures++;
        $display("FAIL %s: %s: %s", kind_name(kind), case_name, what);
      end else begin
        unclaimed_failures++;
        $display("info, not counted (delay not claimed): %s: %s: %s", kind_name(kind), case_name,
                 what);
      end
    end
  endtask

  // slicer parameters of a case
  real nominal_weight[6];
  real weight[6];
  real half_shift;
  real offset;

  // typical weights, for a reach of about 29.6 mV on each side of code 32
  initial for (int bit_index = 0; bit_index < 6; bit_index++)
    nominal_weight[bit_index] = 0.94e-3 * (1 << bit_index);

  // threshold move of a code from code 32
  function automatic real moved(input int at_code);
    real sum;
    sum = 0.0;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      sum += (real'((at_code >> bit_index) & 1) - (bit_index == 5 ? 1.0 : 0.0)) * weight[bit_index];
    return sum;
  endfunction

  function automatic real cal_threshold(input int at_code);
    return offset + moved(at_code) + half_shift;
  endfunction

  // The ideal code is the highest code whose threshold in calibration mode (the
  // data-mode threshold plus half_shift) is below zero, or code 0 if there is none.
  // A search without noise must end there. With half_shift at minus half a step it is
  // also the code whose data-mode threshold is nearest zero.
  function automatic int ideal_code();
    int best;
    best = 0;
    for (int at_code = 0; at_code < 64; at_code++) if (cal_threshold(at_code) < 0.0) best = at_code;
    return best;
  endfunction

  // Weights scaled by the corner's reach, and bit 5 off its binary value by
  // carry_steps steps of bit 0, as a carry error at 31/32.
  task automatic set_weights(input real scale, input real carry_steps);
    for (int bit_index = 0; bit_index < 6; bit_index++)
      weight[bit_index] = scale * nominal_weight[bit_index];
    weight[5] += carry_steps * weight[0];
  endtask

  // offset that puts the calibration-mode threshold of target_code at -fraction of a step
  function automatic real offset_for(input int target_code, input real fraction);
    return -fraction * weight[0] - half_shift - moved(target_code);
  endfunction

  // offset three steps beyond the reach, above (side 1) or below (side -1)
  function automatic real offset_outside(input int side);
    return side > 0 ? 3.0 * weight[0] - half_shift - moved(0) :
        -3.0 * weight[0] - half_shift - moved(63);
  endfunction

  // Every case starts with the trim current settled, whatever the case before did.
  task automatic load_slicer(input real noise, input int seed);
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      slicer.weight[bit_index] = weight[bit_index];
      eager_slicer.weight[bit_index] = weight[bit_index];
    end
    slicer.offset           = offset;
    slicer.half_shift       = half_shift;
    slicer.gain             = 7.0;
    slicer.noise_rms        = noise;
    slicer.seed             = seed;
    slicer.delay_ns         = case_delay;
    slicer.wake_start       = -1.0;
    eager_slicer.offset     = offset;
    eager_slicer.half_shift = half_shift;
    eager_slicer.gain       = 7.0;
    eager_slicer.noise_rms  = noise;
    eager_slicer.seed       = seed;
    eager_slicer.delay_ns   = case_delay;
    eager_slicer.wake_start = -1.0;
  endtask

  // scripted decisions: bit 7 the settling decision, bits 6 to 0 the seven votes in order
  logic [7:0] script_steps[6];
  logic [5:0] script_code;

  // counted by hand: Icarus 13 miscounts $countones of a part-select of an array word
  function automatic int ones_in(input logic [6:0] votes);
    int count;
    count = 0;
    for (int slot = 0; slot < 7; slot++) count += votes[slot] === 1'b1;
    return count;
  endfunction

  function automatic logic script_bit(input int at_edge);
    int step, slot;
    if (at_edge < 3) return 1'b1;
    step = (at_edge - 3) / 8;
    slot = (at_edge - 3) % 8;
    if (step > 5) return at_edge[0];
    return slot == 0 ? script_steps[step][7] : script_steps[step][7-slot];
  endfunction

  // reference search
  int         edge_index = 0;
  int         step_ones = 0;
  logic [6:0] step_votes = '0;
  logic [6:0] last_votes = '0;
  logic [5:0] reference_code = 6'd32;
  logic [5:0] reference_trial = 6'd32;
  logic       reference_cal = 1'b0;
  logic       reference_done = 1'b0;

  // each decision's mode and code, delayed as the slicer delays q
  logic       shown_cal = 1'b0;
  logic [5:0] shown_code = 6'd0;

  always @(negedge slicer.clk_sa) begin
    shown_cal  <= #(slicer.delay_ns) slicer.cal;
    shown_code <= #(slicer.delay_ns) slicer.trim;
  end

  always @(negedge clk)
    if (scripted)
      q_script <= #(case_delay) script_bit(reference_done ? edge_index + 65 : edge_index + 1);

  task automatic reference_start_over();
    edge_index      = 0;
    step_ones       = 0;
    step_votes      = '0;
    last_votes      = '0;
    reference_code  = 6'd32;
    reference_trial = 6'd32;
    reference_cal   = 1'b0;
    reference_done  = 1'b0;
  endtask

  // Reference wake-up wait. pd freezes the search at once, without a reset, and drops
  // cal. The wait counts the rising edges of clk_cal with pd low from the last fall of
  // pd, whatever rst_n does; on edge WAKE_CLOCKS + WAKE_EXTRA the search's clock returns,
  // and a search that had not finished starts over on it, while a finished one is kept
  // and sees no edge at all. A clock edge at the same instant as the rise of pd still
  // reaches the search, as in the logic, whose clock gate takes pd on the low phase.
  bit      reference_waiting = 1'b0;
  realtime waiting_since = 0.0;
  int      edges_after_pd = 1000000;
  realtime last_edge = -1.0;
  bit      search_edge_expected = 1'b0;
  bit      wake_edge_expected = 1'b0;
  bit      last_restart = 1'b0;

  // rising edges after the last fall of pd on which cal and done last rose
  int      cal_rise_after_pd = -1;
  int      done_rise_after_pd = -1;

  always @(posedge pd) begin
    if (!reference_waiting) waiting_since = $realtime;
    reference_waiting  = 1'b1;
    edges_after_pd     = 0;
    reference_cal      = 1'b0;
    cal_rise_after_pd  = -1;
    done_rise_after_pd = -1;
  end

  always @(negedge rst_n) reference_start_over();

  // The schedule on each edge that reaches the search: cal rises on the first edge after
  // release, or after the wake-up wait, the next decision is the first after the mode
  // change and is dropped, then each of six steps drops one settling decision and
  // counts seven.
  always @(posedge clk) begin
    int step, slot;
    logic keep;
    bit held, restart;
    held = reference_waiting && waiting_since < $realtime;
    restart = 1'b0;
    wake_edge_expected = 1'b0;
    if (pd === 1'b1) edges_after_pd = 0;
    else begin
      if (edges_after_pd < 1000000) edges_after_pd++;
      if (reference_waiting) begin
        wake_edge_expected = 1'b1;
        if (edges_after_pd == wake_clocks + WAKE_EXTRA) begin
          restart = 1'b1;
          reference_waiting = 1'b0;
        end
      end
    end
    search_edge_expected = !reference_done && (restart || !held);
    last_restart = restart;
    last_edge = $realtime;
    if (search_edge_expected && rst_n === 1'b1) begin
      if (restart) reference_start_over();
      else begin
        edge_index++;
        if (edge_index == 1) reference_cal = 1'b1;
        else if (edge_index >= 3) begin
          step = (edge_index - 3) / 8;
          slot = (edge_index - 3) % 8;
          if (slot != 0) begin
            step_votes = {step_votes[5:0], q};
            step_ones += (q === 1'b1);
            if (tracking && (shown_cal !== 1'b1 || shown_code !== code))
              fail(CHECK_VOTES, $sformatf({"step %0d vote %0d came from a decision at code %0d with ",
                                           "cal %b, while the logic held code %0d"}, step, slot,
                                          shown_code, shown_cal, code));
          end
          if (slot == 7) begin
            keep = step_ones >= 4;
            if (tracking && scripted && keep !== (ones_in(script_steps[step][6:0]) >= 4))
              fail(CHECK_SCRIPT, $sformatf(
                   "step %0d: the reference saw votes %b against the script's %b", step, step_votes,
                   script_steps[step][6:0]));
            if (!keep) reference_code = reference_code & ~reference_trial;
            if (reference_trial == 6'd1) begin
              reference_cal  = 1'b0;
              reference_done = 1'b1;
            end else begin
              reference_trial = reference_trial >> 1;
              reference_code  = reference_code | reference_trial;
            end
            last_votes = step_votes;
            step_ones  = 0;
            step_votes = '0;
          end
        end
      end
    end
    if (pd === 1'b1) reference_cal = 1'b0;
  end

  // logic against the reference, half a period after each edge
  always @(negedge clk)
    if (tracking && (code !== reference_code || cal !== reference_cal || done !== reference_done))
      fail(CHECK_STEP, $sformatf({"edge %0d of the search, %0d after pd fell: logic code %0d cal %b ",
                                  "done %b, reference code %0d cal %b done %b, votes of the last ",
                                  "step %b"}, edge_index, edges_after_pd, code, cal, done,
                                 reference_code, reference_cal, reference_done, last_votes));

  // Each gated clock against the reference, 1 ps after every rising edge of clk_cal:
  // the search's clock rises exactly on the edges that the reference lets through (none
  // with done high, none while pd or the wait holds the search), and the wake clock
  // exactly on the edges of a wait with pd low.
  realtime search_rise = -1.0;
  realtime search_fall = -1.0;
  realtime wake_rise = -1.0;
  realtime wake_fall = -1.0;

  always @(posedge clk) begin
    #0.001;
    if (tracking && (search_rise == last_edge) != search_edge_expected)
      fail(CHECK_SEARCH_CLOCK, $sformatf({"%s on the edge %0d after pd fell, with pd %b, rst_n %b, ",
                                          "reference done %b and the reference %s"},
                                         pick(search_edge_expected, "no edge", "an edge"),
                                         edges_after_pd, pd, rst_n, reference_done,
                                         pick(reference_waiting, "waiting",
                                              pick(last_restart, "starting over", "not waiting"))));
    if (tracking && (wake_rise == last_edge) != wake_edge_expected)
      fail(CHECK_WAKE_CLOCK, $sformatf("%s on the edge %0d after pd fell, with pd %b",
                                       pick(wake_edge_expected, "no edge", "an edge"), edges_after_pd,
                                       pd));
  end

  // gated clock pulses, high and low, as wide as the phases of clk
  always @(posedge dut.search_clk) begin
    if (tracking && clk !== 1'b1) fail(CHECK_RUNT, "search clock rose with clk_cal not high");
    if (tracking && $realtime - search_fall < 4.999)
      fail(CHECK_RUNT, $sformatf("search clock low for %0.3f ns only", $realtime - search_fall));
    search_rise = $realtime;
  end

  always @(negedge dut.search_clk) begin
    if (tracking && $realtime - search_rise < 4.999)
      fail(CHECK_RUNT, $sformatf("search clock high for %0.3f ns only", $realtime - search_rise));
    search_fall = $realtime;
  end

  always @(posedge dut.wake_clk) begin
    if (tracking && clk !== 1'b1) fail(CHECK_RUNT, "wake clock rose with clk_cal not high");
    if (tracking && $realtime - wake_fall < 4.999)
      fail(CHECK_RUNT, $sformatf("wake clock low for %0.3f ns only", $realtime - wake_fall));
    wake_rise = $realtime;
  end

  always @(negedge dut.wake_clk) begin
    if (tracking && $realtime - wake_rise < 4.999)
      fail(CHECK_RUNT, $sformatf("wake clock high for %0.3f ns only", $realtime - wake_rise));
    wake_fall = $realtime;
  end

  // pd drops cal at once
  always @(pd or cal) begin
    #0.001;
    if (tracking && pd === 1'b1 && cal !== 1'b0)
      fail(CHECK_CAL_PD, $sformatf("cal %b 1 ps after a change of pd or cal, with pd high", cal));
  end

  // no search decides within WAKE_CLOCKS clocks of the last fall of pd
  always @(posedge cal) begin
    cal_rise_after_pd = edges_after_pd;
    if (tracking && edges_after_pd < wake_clocks)
      fail(CHECK_CAL_SOON, $sformatf("cal rose on the edge %0d after pd fell", edges_after_pd));
  end

  // done only with the code of a search that the reference ended on the same decisions
  always @(posedge done) done_rise_after_pd = edges_after_pd;

  always @(code or done) begin
    #0.001;
    if (tracking && done === 1'b1 && (reference_done !== 1'b1 || code !== reference_code))
      fail(CHECK_DONE_CODE, $sformatf("done high with code %0d, the reference %s code %0d", code,
                                      pick(reference_done, "ended on", "has not ended, at"),
                                      reference_code));
  end

  // While pd or the wait holds the search, nothing moves but by a low rst_n; a change at
  // the instant pd rises belongs to an edge that pd did not stop.
  always @(code or trim or cal or done)
    if (tracking && reference_waiting && waiting_since < $realtime && rst_n === 1'b1)
      fail(CHECK_PD_HOLD, $sformatf({"code %0d trim %0d cal %b done %b moved %0d edges after pd ",
                                     "fell, with pd %b"}, code, trim, cal, done, edges_after_pd,
                                    pd));

  // order of cal, clock select and done; pd, like rst_n, may drop cal at any time
  always @(cal)
    if (tracking && rst_n === 1'b1 && pd === 1'b0 && clk !== 1'b1)
      fail(CHECK_ORDER, $sformatf({"cal changed to %b while clk_cal was low, so the clock ",
                                   "select moved next to a sampling edge"}, cal));

  always @(cal or done) begin
    #0.001;
    if (tracking && cal === 1'b1 && done === 1'b1) fail(CHECK_ORDER, "done high while cal is high");
  end

  // frozen after done, with q still toggling in data mode, until a reset or a power-down
  bit frozen_watch = 1'b0;

  always @(negedge rst_n or posedge pd) frozen_watch = 1'b0;

  always @(code or cal or done)
    if (tracking && frozen_watch && rst_n === 1'b1)
      fail(CHECK_FROZEN, $sformatf("outputs moved after done: code %0d cal %b done %b", code, cal,
                                   done));

  always @(posedge dut.search_clk or posedge dut.wake_clk)
    if (tracking && frozen_watch && rst_n === 1'b1)
      fail(CHECK_FROZEN, $sformatf("the %s clock ran after done",
                                   pick(dut.search_clk === 1'b1, "search", "wake")));

  // helpers
  task automatic assert_reset();
    rst_n = 1'b0;
    #0.1;
    if (tracking && (code !== 6'd32 || cal !== 1'b0 || done !== 1'b0))
      fail(CHECK_RESET, $sformatf("0.1 ns after reset: code %0d cal %b done %b", code, cal, done));
  endtask

  // release 3 ns ahead of a rising edge
  task automatic release_reset();
    @(negedge clk);
    #2;
    rst_n = 1'b1;
  endtask

  task automatic stop_clock(input logic level);
    if (level) @(posedge clk);
    else @(negedge clk);
    clock_running = 1'b0;
  endtask

  // clocks from release to done, with a limit by count
  task automatic wait_done(output int clocks, output bit reached);
    clocks  = 0;
    reached = 1'b0;
    while (!reached && clocks < WAIT_LIMIT) begin
      @(posedge clk);
      clocks++;
      #0.001;
      reached = done === 1'b1;
    end
    if (!reached)
      fail(CHECK_TIMEOUT, $sformatf("no done within %0d clocks of the release", WAIT_LIMIT));
    else if (clocks > DONE_LIMIT)
      fail(CHECK_CLOCKS, $sformatf("done came %0d clocks after the release, over %0d", clocks,
                                   DONE_LIMIT));
  endtask

  task automatic check_final(input bit exact);
    int ideal, error;
    ideal = ideal_code();
    error = int'(code) - ideal;
    if (exact && error != 0)
      fail(CHECK_EXACT, $sformatf("code %0d, ideal %0d", code, ideal));
    else if (error > 1 || error < -1)
      fail(CHECK_FINAL, $sformatf("code %0d, ideal %0d", code, ideal));
  endtask

  task automatic hold_after_done();
    @(negedge clk);
    frozen_watch = 1'b1;
    repeat (CLOCKS_AFTER_DONE) @(posedge clk);
  endtask

  // A case starts in reset with no wait running.
  task automatic begin_case(input string name);
    tracking = 1'b0;
    clock_running = 1'b1;
    pd = 1'b0;
    thr = 6'd0;
    if (rst_n) begin
      @(posedge clk);
      #3;
      rst_n = 1'b0;
    end
    repeat (2) @(posedge clk);
    while (reference_waiting) @(posedge clk);
    case_name = name;
    failed_kinds = '0;
    tracking = 1'b1;
  endtask

  // Every case ends with done high and the code that the reference's search ended on.
  task automatic end_case();
    if (tracking && (done !== 1'b1 || reference_done !== 1'b1 || code !== reference_code))
      fail(CHECK_END, $sformatf("done %b code %0d at the end, reference done %b code %0d", done,
                                code, reference_done, reference_code));
    tracking = 1'b0;
    frozen_watch = 1'b0;
    scripted = 1'b0;
    mode_case = 1'b0;
  endtask

  // when a case resets again, and what clk_cal does meanwhile
  localparam int RESET_NONE = 0;
  localparam int RESET_MID_SEARCH = 1;
  localparam int RESET_AFTER_DONE = 2;
  localparam int RESET_TWICE_AFTER_DONE = 3;

  localparam int CLOCK_RUNNING = 0;
  localparam int CLOCK_STOPPED_LOW = 1;
  localparam int CLOCK_STOPPED_HIGH = 2;

  // With clk_cal stopped, reset is asserted and released while it stays stopped.
  task automatic reset_again(input int clock_state);
    if (clock_state == CLOCK_RUNNING) begin
      #3;
      assert_reset();
      repeat (2) @(posedge clk);
      release_reset();
    end else begin
      stop_clock(clock_state == CLOCK_STOPPED_HIGH);
      #3;
      assert_reset();
      #20;
      rst_n = 1'b1;
      #20;
      clock_running = 1'b1;
    end
  endtask

  // A reset with no power-down before it calibrates in 50 clocks.
  task automatic finish_run(input real noise);
    int clocks;
    bit reached;
    wait_done(clocks, reached);
    if (reached && clocks != SEARCH_CLOCKS)
      fail(CHECK_NO_WAIT, $sformatf("done came %0d clocks after the release, not %0d", clocks,
                                    SEARCH_CLOCKS));
    if (reached) check_final(noise == 0.0);
    hold_after_done();
  endtask

  // one calibration from reset, with a second reset in mid-search or after done
  task automatic calibrate(input string name, input int target_code, input real fraction,
                           input real scale, input real carry_steps, input real half_steps,
                           input real noise, input int seed, input int reset_when,
                           input int reset_edge, input int clock_state);
    begin_case(name);
    set_weights(scale, carry_steps);
    half_shift = half_steps * weight[0];
    offset = offset_for(target_code, fraction);
    load_slicer(noise, seed);
    runs++;

    release_reset();
    // stopping high takes one more rising edge
    if (reset_when == RESET_MID_SEARCH) begin
      repeat (clock_state == CLOCK_STOPPED_HIGH ? reset_edge - 1 : reset_edge) @(posedge clk);
      reset_again(clock_state);
    end
    finish_run(noise);

    if (reset_when == RESET_AFTER_DONE || reset_when == RESET_TWICE_AFTER_DONE) begin
      reset_again(clock_state);
      finish_run(noise);
    end
    if (reset_when == RESET_TWICE_AFTER_DONE) begin
      reset_again(clock_state);
      finish_run(noise);
    end
    end_case();
  endtask

  // calibration with the offset beyond the trim reach
  task automatic calibrate_outside(input string name, input int side, input real scale,
                                   input real half_steps, input real noise, input int seed);
    begin_case(name);
    set_weights(scale, 0.0);
    half_shift = half_steps * weight[0];
    offset = offset_outside(side);
    load_slicer(noise, seed);
    runs++;
    release_reset();
    finish_run(noise);
    end_case();
  endtask

  // scripted decisions in place of the slicer
  task automatic directed(input string name, input logic [7:0] step0, input logic [7:0] step1,
                          input logic [7:0] step2, input logic [7:0] step3,
                          input logic [7:0] step4, input logic [7:0] step5);
    int clocks;
    bit reached;
    begin_case(name);
    script_steps[0] = step0;
    script_steps[1] = step1;
    script_steps[2] = step2;
    script_steps[3] = step3;
    script_steps[4] = step4;
    script_steps[5] = step5;
    for (int step = 0; step < 6; step++)
      script_code[5-step] = ones_in(script_steps[step][6:0]) >= 4;
    slicer.delay_ns = case_delay;
    slicer.noise_rms = 0.0;
    scripted = 1'b1;
    runs++;
    scripted_runs++;
    release_reset();
    wait_done(clocks, reached);
    if (reached && code !== script_code)
      fail(CHECK_SCRIPT, $sformatf("code %0d, the script's %0d", code, script_code));
    hold_after_done();
    end_case();
  endtask

  // directed steps of exactly three and exactly four ones in seven
  task automatic directed_set(input string tag);
    directed({tag, " three ones every step, settling decision high"}, 8'b1_1110000,
             8'b1_0000111, 8'b1_1010100, 8'b1_0101010, 8'b1_1000011, 8'b1_0011100);
    directed({tag, " four ones every step, settling decision low"}, 8'b0_1111000, 8'b0_0001111,
             8'b0_1010101, 8'b0_0110110, 8'b0_1100011, 8'b0_1011010);
    directed({tag, " three and four ones in turn"}, 8'b1_0111000, 8'b0_0011110, 8'b1_1001001,
             8'b0_1100110, 8'b1_0010101, 8'b0_1110001);
    directed({tag, " four and three ones in turn"}, 8'b0_1101100, 8'b1_0001101, 8'b0_1000111,
             8'b1_0110100, 8'b0_0101011, 8'b1_1100000);
  endtask

  task automatic directed_extremes(input string tag);
    directed({tag, " no ones after a high settling decision, all ones after a low one"},
             8'b1_0000000, 8'b0_1111111, 8'b1_0000000, 8'b0_1111111, 8'b0_1111111, 8'b1_0000000);
  endtask

  // corner sets: trim reach, noise and clock to q of the transistor runs
  real corner_scale[3];
  real corner_noise[3];
  real corner_delay[3];
  string corner_name[3];

  initial begin
    corner_name[0] = "tt";
    corner_scale[0] = 1.0;
    corner_noise[0] = 190e-6;
    corner_delay[0] = 0.602;
    corner_name[1] = "ss_cold";
    corner_scale[1] = 26.6 / 29.6;
    corner_noise[1] = 172e-6;
    corner_delay[1] = 0.834;
    corner_name[2] = "ff_hot";
    corner_scale[2] = 32.8 / 29.6;
    corner_noise[2] = 219e-6;
    corner_delay[2] = 0.492;
  end

  int carry_codes[8] = '{0, 15, 16, 31, 32, 47, 48, 63};

  // half cells of either sign, up to a whole step; the ideal follows them
  real half_steps_set[4] = '{-0.475, 0.0, 0.5, 1.0};
  real fraction_set[3] = '{0.2, 0.5, 0.8};

  // every check at one decision delay
  task automatic delay_suite(input real delay, input int seed_base);
    string tag;
    int    failed_before;
    case_delay = delay;
    claimed = delay < 5.0;
    failed_before = claimed ? failures : unclaimed_failures;
    tag = $sformatf("delay %0.2f ns", delay);
    for (int index = 0; index < 8; index++)
      calibrate($sformatf("%s code %0d", tag, carry_codes[index]), carry_codes[index], 0.5, 1.0, 0.0,
                -0.475, 190e-6, seed_base + index, RESET_NONE, 0, CLOCK_RUNNING);
    calibrate_outside({tag, " offset above the reach"}, 1, 1.0, -0.475, 190e-6, seed_base + 8);
    calibrate_outside({tag, " offset below the reach"}, -1, 1.0, -0.475, 190e-6, seed_base + 9);
    calibrate({tag, " code 37, reset in mid-search"}, 37, 0.5, 1.0, 0.0, -0.475, 190e-6,
              seed_base + 10, RESET_MID_SEARCH, 27, CLOCK_RUNNING);
    calibrate({tag, " code 26, reset after done"}, 26, 0.5, 1.0, 0.0, -0.475, 190e-6, seed_base + 11,
              RESET_AFTER_DONE, 0, CLOCK_RUNNING);
    calibrate({tag, " code 21 without noise"}, 21, 0.5, 1.0, 0.0, -0.475, 0.0, seed_base + 12,
              RESET_NONE, 0, CLOCK_RUNNING);
    directed({tag, " three ones every step"}, 8'b1_1110000, 8'b1_0000111, 8'b1_1010100,
             8'b1_0101010, 8'b1_1000011, 8'b1_0011100);
    directed({tag, " four ones every step"}, 8'b0_1111000, 8'b0_0001111, 8'b0_1010101,
             8'b0_0110110, 8'b0_1100011, 8'b0_1011010);
    if (!claimed)
      $display({"info: decision delay %0.2f ns is beyond half the clk_cal period, which the logic ",
                "does not claim to serve: %0d checks failed, not counted"}, delay,
               unclaimed_failures - failed_before);
    claimed = 1'b1;
  endtask

  int reset_edges[9] = '{1, 2, 3, 4, 10, 11, 26, 42, 49};

  string clock_state_name[3] = '{"clk_cal running", "clk_cal stopped low", "clk_cal stopped high"};

  // threshold adjust, two's complement, clamped to the code range
  function automatic logic [5:0] clamped(input logic [5:0] at_code, input logic [5:0] at_thr);
    int sum;
    sum = int'(at_code) + (at_thr[5] ? int'(at_thr) - 64 : int'(at_thr));
    return sum < 0 ? 6'd0 : sum > 63 ? 6'd63 : 6'(sum);
  endfunction

  // During the search the trim DAC takes the code, whatever thr does.
  bit thr_watch = 1'b0;

  always @(trim or code or thr or done or negedge clk) begin
    #0.001;
    if (tracking && thr_watch && done === 1'b0 && trim !== code)
      fail(CHECK_THR_SEARCH, $sformatf("trim %0d while the search holds code %0d, thr %0d", trim,
                                       code, $signed(thr)));
  end

  // thr stepped every 2.5 ns, on and between the clock edges
  bit thr_stepping = 1'b0;
  int thr_seed = 7;

  always begin
    #2.5;
    if (thr_stepping) thr = 6'($random(thr_seed));
  end

  // kept through a power-down after done
  bit         keep_watch = 1'b0;
  logic [5:0] kept_code;
  logic [5:0] kept_trim;

  always @(code or trim or cal or done or posedge keep_watch) begin
    #0.001;
    if (tracking && keep_watch &&
        (code !== kept_code || trim !== kept_trim || cal !== 1'b0 || done !== 1'b1))
      fail(CHECK_PD_DONE, $sformatf({"code %0d trim %0d cal %b done %b, kept from before the ",
                                     "power-down code %0d trim %0d"}, code, trim, cal, done,
                                    kept_code, kept_trim));
  end

  task automatic begin_mode_case(input string name, input int target_code, input real noise,
                                 input int seed);
    begin_case(name);
    mode_case = 1'b1;
    set_weights(1.0, 0.0);
    half_shift = -0.475 * weight[0];
    offset = offset_for(target_code, 0.5);
    load_slicer(noise, seed);
    runs++;
    mode_runs++;
  endtask

  // Rising edges of clk from now to the one that raises cal and the one that raises done.
  task automatic count_to_done(input int cal_expected, input int done_expected, input int kind,
                               input string from);
    int clocks, cal_clock, done_clock;
    clocks = 0;
    cal_clock = 0;
    done_clock = 0;
    while (done_clock == 0 && clocks < wake_clocks + WAIT_LIMIT) begin
      @(posedge clk);
      clocks++;
      #0.001;
      if (cal_clock == 0 && cal === 1'b1) cal_clock = clocks;
      if (done === 1'b1) done_clock = clocks;
    end
    if (done_clock == 0)
      fail(CHECK_TIMEOUT, $sformatf("no done within %0d clocks of %s", clocks, from));
    else if (cal_clock != cal_expected || done_clock != done_expected)
      fail(kind, $sformatf("cal rose on clock %0d and done on clock %0d after %s, not on %0d and %0d",
                           cal_clock, done_clock, from, cal_expected, done_expected));
  endtask

  // The first edge on which a search may raise cal after the fall of pd, counted from
  // the first rising edge of clk_cal after it.
  function automatic int wake_cal_edge();
    return wake_clocks + WAKE_EXTRA + 1;
  endfunction

  // Waits for done, then checks the edges after the last fall of pd on which cal and
  // done rose: cal on cal_expected and done a whole search later.
  task automatic done_after_pd(input int cal_expected, input int kind);
    int clocks, done_expected;
    done_expected = cal_expected + SEARCH_CLOCKS - 1;
    clocks = 0;
    while (done !== 1'b1 && clocks < wake_clocks + WAKE_EXTRA + WAIT_LIMIT) begin
      @(posedge clk);
      clocks++;
      #0.001;
    end
    if (done !== 1'b1)
      fail(CHECK_TIMEOUT, $sformatf("no done within %0d clocks", clocks));
    else if (cal_rise_after_pd != cal_expected || done_rise_after_pd != done_expected)
      fail(kind, $sformatf({"cal rose on the edge %0d and done on the edge %0d after pd fell, not on ",
                            "%0d and %0d"}, cal_rise_after_pd, done_rise_after_pd, cal_expected,
                           done_expected));
  endtask

  // pd high for hold_ns, delay ns from now, with clk_cal running or stopped meanwhile;
  // a stopped clock starts again 10 ns after pd falls
  task automatic power_down(input real delay, input real hold_ns, input int clock_state);
    if (clock_state != CLOCK_RUNNING) stop_clock(clock_state == CLOCK_STOPPED_HIGH);
    #(delay);
    pd = 1'b1;
    #(hold_ns);
    pd = 1'b0;
    if (clock_state != CLOCK_RUNNING) begin
      #10;
      clock_running = 1'b1;
    end
  endtask

  // A search that starts soon after pd falls decides with the trim current still settling.
  task automatic check_wake_case();
    int ideal, error;
    ideal = ideal_code();
    error = int'(eager_code) - ideal;
    if (eager_done === 1'b1 && error >= -1 && error <= 1)
      fail(CHECK_WAKE_CASE, $sformatf({"the logic without the count also ended at code %0d, ideal ",
                                       "%0d, so the case does not test the wait"}, eager_code,
                                      ideal));
  endtask

  // every thr on one calibrated code
  task automatic thr_sweep(input int target_code, input int seed);
    int clocks;
    bit reached;
    begin_mode_case($sformatf("thr from -32 to 31 on code %0d", target_code), target_code, 0.0, seed);
    release_reset();
    wait_done(clocks, reached);
    if (reached) begin
      check_final(1'b1);
      if (code !== 6'(target_code))
        fail(CHECK_CLAMP, $sformatf("calibrated to code %0d, so code %0d was not swept", code,
                                    target_code));
      @(negedge clk);
      frozen_watch = 1'b1;
      for (int value = -32; value < 32; value++) begin
        thr = 6'(value);
        #0.5;
        if (trim !== clamped(code, thr))
          fail(CHECK_CLAMP, $sformatf("code %0d thr %0d: trim %0d, not %0d", code, value, trim,
                                      clamped(code, thr)));
      end
      repeat (2) @(posedge clk);
    end
    end_case();
  endtask

  // thr stepped through a whole search, against the same case with thr at 0
  task automatic thr_during_search(input int target_code, input int seed);
    int         clocks, steady_clocks;
    bit         reached;
    logic [5:0] steady_code;

    begin_mode_case($sformatf("code %0d with thr at 0", target_code), target_code, corner_noise[0],
                    seed);
    release_reset();
    wait_done(steady_clocks, reached);
    steady_code = code;
    end_case();

    begin_mode_case($sformatf("code %0d with thr stepped through the search", target_code),
                    target_code, corner_noise[0], seed);
    thr_watch = 1'b1;
    thr_stepping = 1'b1;
    release_reset();
    wait_done(clocks, reached);
    thr_stepping = 1'b0;
    thr_watch = 1'b0;
    if (reached) begin
      if (code !== steady_code || clocks != steady_clocks)
        fail(CHECK_THR_SEARCH, $sformatf({"code %0d after %0d clocks, against code %0d after %0d ",
                                          "clocks with thr at 0 on the same decisions' noise"}, code,
                                         clocks, steady_code, steady_clocks));
      #0.5;
      if (trim !== clamped(code, thr))
        fail(CHECK_CLAMP, $sformatf("code %0d thr %0d after done: trim %0d, not %0d", code,
                                    $signed(thr), trim, clamped(code, thr)));
      hold_after_done();
    end
    end_case();
  endtask

  // pd in mid-search: the search frozen, the wake-up wait, then a whole search
  task automatic pd_mid_search(input int target_code, input int pd_edge, input real delay,
                               input real hold_ns, input int clock_state, input int seed);
    begin_mode_case($sformatf("code %0d, pd for %0.1f ns from %0.1f ns after the edge %0d of the search, %s",
                              target_code, hold_ns, delay, pd_edge, clock_state_name[clock_state]),
                    target_code, corner_noise[0], seed);
    release_reset();
    repeat (clock_state == CLOCK_STOPPED_HIGH ? pd_edge - 1 : pd_edge) @(posedge clk);
    power_down(delay, hold_ns, clock_state);
    done_after_pd(wake_cal_edge(), CHECK_WAKE);
    check_final(1'b0);
    check_wake_case();
    hold_after_done();
    end_case();
  endtask

  // pd after done, with thr applied: code, trim and done kept, no new search; then a
  // plain reset, once the wait is over, calibrates in 50 clocks
  task automatic pd_after_done(input int target_code, input int thr_value, input real hold_ns,
                               input int clock_state, input int seed);
    begin_mode_case($sformatf("code %0d, thr %0d, pd for %0.1f ns after done, %s", target_code,
                              thr_value, hold_ns, clock_state_name[clock_state]), target_code,
                    corner_noise[0], seed);
    release_reset();
    finish_run(corner_noise[0]);
    thr = 6'(thr_value);
    #0.5;
    if (trim !== clamped(code, thr))
      fail(CHECK_CLAMP, $sformatf("code %0d thr %0d: trim %0d, not %0d", code, thr_value, trim,
                                  clamped(code, thr)));
    kept_code = code;
    kept_trim = trim;
    keep_watch = 1'b1;
    power_down(3.0, hold_ns, clock_state);
    repeat (wake_clocks + 60) @(posedge clk);
    keep_watch = 1'b0;

    #3;
    assert_reset();
    repeat (2) @(posedge clk);
    release_reset();
    count_to_done(1, SEARCH_CLOCKS, CHECK_NO_WAIT, "a plain reset after the wait");
    check_final(1'b0);
    hold_after_done();
    end_case();
  endtask

  // A reset inside the wait, from done or from mid-search, asserted assert_edge clocks
  // after pd fell and width_ns long: the search starts only after the wait, or on the
  // first edge after the release if that comes later.
  task automatic reset_in_wait(input int target_code, input bit from_done, input int assert_edge,
                               input real width_ns, input int seed);
    int released_after;
    begin_mode_case($sformatf("code %0d, pd %s, reset of %0.1f ns %0d clocks after pd fell",
                              target_code, pick(from_done, "after done", "in mid-search"), width_ns,
                              assert_edge), target_code, corner_noise[0], seed);
    release_reset();
    if (from_done) finish_run(corner_noise[0]);
    else repeat (27) @(posedge clk);
    power_down(3.0, 200.0, CLOCK_RUNNING);
    repeat (assert_edge) @(posedge clk);
    #3;
    assert_reset();
    #(width_ns - 0.1);
    rst_n = 1'b1;
    released_after = edges_after_pd;
    done_after_pd(released_after + 1 > wake_cal_edge() ? released_after + 1 : wake_cal_edge(),
                  CHECK_WAKE);
    check_final(1'b0);
    hold_after_done();
    end_case();
  endtask

  // rst_n released while pd is high: the search waits after pd falls. From done, rst_n is
  // asserted inside the power-down too.
  task automatic release_during_pd(input int target_code, input bit from_done, input int seed);
    begin_mode_case($sformatf("code %0d, rst_n released while pd is high%s", target_code,
                              pick(from_done, ", reset and pd after done", "")), target_code,
                    corner_noise[0], seed);
    if (from_done) begin
      release_reset();
      finish_run(corner_noise[0]);
      #3;
      pd = 1'b1;
      repeat (3) @(posedge clk);
      #3;
      assert_reset();
      repeat (2) @(posedge clk);
    end else begin
      #3;
      pd = 1'b1;
      repeat (3) @(posedge clk);
    end
    release_reset();
    repeat (20) @(posedge clk);
    @(negedge clk);
    #2;
    pd = 1'b0;
    done_after_pd(wake_cal_edge(), CHECK_WAKE);
    check_final(1'b0);
    check_wake_case();
    hold_after_done();
    end_case();
  endtask

  // A reset held low across the fall of pd, from done or from reset, and released
  // release_edge clocks after pd fell (with release_edge 0, 1 ns after the fall, before
  // the first edge): the wait runs its whole count after the fall of pd whatever rst_n
  // does, so the search starts after the wait, or on the first edge after a later release.
  task automatic reset_across_pd(input int target_code, input bit from_done, input int release_edge,
                                 input int clock_state, input int seed);
    int released_after;
    begin_mode_case($sformatf("code %0d, reset held across the fall of pd%s, released %0d clocks after it, %s",
                              target_code, pick(from_done, " after done", ""), release_edge,
                              clock_state_name[clock_state]), target_code, corner_noise[0], seed);
    if (from_done) begin
      release_reset();
      finish_run(corner_noise[0]);
      #3;
      assert_reset();
    end
    if (clock_state != CLOCK_RUNNING) stop_clock(clock_state == CLOCK_STOPPED_HIGH);
    #3;
    pd = 1'b1;
    #40;
    pd = 1'b0;
    if (release_edge == 0) begin
      #1;
      rst_n = 1'b1;
    end
    if (clock_state != CLOCK_RUNNING) begin
      #10;
      clock_running = 1'b1;
    end
    if (release_edge > 0) begin
      repeat (release_edge) @(posedge clk);
      #3;
      rst_n = 1'b1;
    end
    released_after = edges_after_pd;
    done_after_pd(released_after + 1 > wake_cal_edge() ? released_after + 1 : wake_cal_edge(),
                  CHECK_WAKE);
    check_final(1'b0);
    hold_after_done();
    end_case();
  endtask

  // A second pd inside the wait, from done or from mid-search, rising 3 ns after the
  // edge pd_edge after the first fell and hold_ns long: the wait starts again from its
  // fall, also when it comes on the last edges of the first wait or just after the search
  // started over. From done the code is kept throughout.
  task automatic pd_in_wait(input int target_code, input bit from_done, input int pd_edge,
                            input real hold_ns, input int seed);
    begin_mode_case($sformatf("code %0d, pd %s, a second pd for %0.1f ns 3 ns after the edge %0d after the first fell",
                              target_code, pick(from_done, "after done", "in mid-search"),
                              hold_ns, pd_edge), target_code, corner_noise[0], seed);
    release_reset();
    if (from_done) finish_run(corner_noise[0]);
    else repeat (27) @(posedge clk);
    power_down(3.0, 200.0, CLOCK_RUNNING);
    repeat (pd_edge) @(posedge clk);
    power_down(3.0, hold_ns, CLOCK_RUNNING);
    if (from_done) begin
      repeat (wake_clocks + 20) @(posedge clk);
      if (done !== 1'b1 || cal_rise_after_pd != -1)
        fail(CHECK_PD_DONE, $sformatf("done %b, cal rose on the edge %0d after pd fell", done,
                                      cal_rise_after_pd));
    end else begin
      done_after_pd(wake_cal_edge(), CHECK_WAKE);
      check_final(1'b0);
    end
    hold_after_done();
    end_case();
  endtask

  // clk_cal stopped low or high for 100 ns inside the wait: the wait counts edges, so
  // the search still starts on the same edge after the fall of pd
  task automatic clock_stop_in_wait(input int target_code, input int stop_edge,
                                    input int clock_state, input int seed);
    begin_mode_case($sformatf("code %0d, pd in mid-search, %s for 100 ns from the edge %0d after pd fell",
                              target_code, clock_state_name[clock_state], stop_edge), target_code,
                    corner_noise[0], seed);
    release_reset();
    repeat (27) @(posedge clk);
    power_down(3.0, 200.0, CLOCK_RUNNING);
    repeat (clock_state == CLOCK_STOPPED_HIGH ? stop_edge - 1 : stop_edge) @(posedge clk);
    stop_clock(clock_state == CLOCK_STOPPED_HIGH);
    #100;
    clock_running = 1'b1;
    done_after_pd(wake_cal_edge(), CHECK_WAKE);
    check_final(1'b0);
    hold_after_done();
    end_case();
  endtask

  // pd rising offset ns from the edge that raises done (negative: before it), hold_ns
  // long. Just after the wait the case has either done high with the code that the
  // search ended on, or done low and a new search that raised cal on the edge after the
  // wait; the reference decides which, since a pd before the edge stops it at the gate.
  int done_edge_kept = 0;
  int done_edge_searched = 0;

  task automatic pd_at_done(input int target_code, input real offset, input real hold_ns,
                            input int seed);
    begin_mode_case($sformatf("code %0d, pd for %0.1f ns rising %0.2f ns from the edge that raises done",
                              target_code, hold_ns, offset), target_code, corner_noise[0], seed);
    release_reset();
    repeat (SEARCH_CLOCKS - 1) @(posedge clk);
    #(10.0 + offset);
    pd = 1'b1;
    #(hold_ns);
    pd = 1'b0;
    while (edges_after_pd < wake_cal_edge()) @(posedge clk);
    #0.001;
    if (done === 1'b1 && cal === 1'b0 && reference_done === 1'b1 && code === reference_code) begin
      done_edge_kept++;
      kept_code = code;
      kept_trim = trim;
      keep_watch = 1'b1;
      repeat (20) @(posedge clk);
      keep_watch = 1'b0;
    end else if (done === 1'b0 && cal === 1'b1 && cal_rise_after_pd == wake_cal_edge()) begin
      done_edge_searched++;
      done_after_pd(wake_cal_edge(), CHECK_WAKE);
      check_final(1'b0);
    end else
      fail(CHECK_END, $sformatf({"on the edge after the wait: done %b cal %b code %0d, neither the ",
                                 "search's code (reference done %b code %0d) nor a new search"},
                                done, cal, code, reference_done, reference_code));
    hold_after_done();
    end_case();
  endtask

  int mode_codes[8] = '{44, 19, 56, 8, 60, 3, 50, 13};

  // pd pulses between two rising edges of clk_cal: 1 ns in the high phase, across the
  // falling edge and in the low phase, and 5 ns from early in the high phase, from its
  // middle across the falling edge, and up to 0.1 ns before the next rising edge
  real pulse_delay[8] = '{1.0, 3.5, 4.5, 6.0, 8.5, 0.1, 2.5, 4.9};
  real pulse_width[8] = '{1.0, 1.0, 1.0, 1.0, 1.0, 5.0, 5.0, 5.0};
  int  pulse_edges[6] = '{1, 2, 11, 26, 42, 49};

  // wider rises of pd around the edge that raises done, beyond the sweep of +-1 ns
  real done_wide_offsets[8] = '{-4.9, -3.0, -2.0, -1.5, 1.5, 2.0, 3.0, 4.9};

  task automatic mode_suite();
    int seed;
    int reset_edges_in_wait[4];
    int release_edges[9];
    int pd_edges_in_wait[5];
    seed = 5000;

    // thr on every code, and stepped through searches
    for (int target = 0; target < 64; target++) thr_sweep(target, seed + target);
    seed += 64;
    for (int index = 0; index < 8; index++) thr_during_search(carry_codes[index], seed + index);
    seed += 8;

    // pd in mid-search, on and around step boundaries, 1 us, 10 ns and 0.5 ns long, and
    // 200 ns and 1 ns with clk_cal stopped low and high
    for (int index = 0; index < 9; index++) begin
      pd_mid_search(mode_codes[index%8], reset_edges[index], 3.0, 1000.0, CLOCK_RUNNING, seed);
      pd_mid_search(mode_codes[(index+3)%8], reset_edges[index], 7.0, 10.0, CLOCK_RUNNING,
                    seed + 1);
      seed += 2;
    end
    pd_mid_search(44, 27, 1.0, 0.5, CLOCK_RUNNING, seed);
    pd_mid_search(19, 27, 6.0, 0.5, CLOCK_RUNNING, seed + 1);
    pd_mid_search(56, 12, 4.0, 200.0, CLOCK_STOPPED_LOW, seed + 2);
    pd_mid_search(8, 12, 4.0, 200.0, CLOCK_STOPPED_HIGH, seed + 3);
    pd_mid_search(60, 20, 4.0, 1.0, CLOCK_STOPPED_LOW, seed + 4);
    pd_mid_search(3, 20, 4.0, 1.0, CLOCK_STOPPED_HIGH, seed + 5);
    seed += 6;

    // pd pulses of 1 ns and 5 ns between clock edges, on both phases, in mid-search
    for (int index = 0; index < 6; index++)
      for (int pulse = 0; pulse < 8; pulse++) begin
        pd_mid_search(mode_codes[(index+pulse)%8], pulse_edges[index], pulse_delay[pulse],
                      pulse_width[pulse], CLOCK_RUNNING, seed);
        seed++;
      end

    // pd after done, with thr at 0, inside the range and at both of its ends, with
    // clk_cal running and stopped low and high
    pd_after_done(44, 0, 1000.0, CLOCK_RUNNING, seed);
    pd_after_done(19, 7, 1000.0, CLOCK_RUNNING, seed + 1);
    pd_after_done(60, 31, 10.0, CLOCK_RUNNING, seed + 2);
    pd_after_done(3, -32, 0.5, CLOCK_RUNNING, seed + 3);
    pd_after_done(50, -5, 200.0, CLOCK_STOPPED_LOW, seed + 4);
    pd_after_done(13, 12, 200.0, CLOCK_STOPPED_HIGH, seed + 5);
    pd_after_done(56, -9, 1.0, CLOCK_STOPPED_LOW, seed + 6);
    pd_after_done(8, 20, 1.0, CLOCK_STOPPED_HIGH, seed + 7);
    seed += 8;

    // a reset pulse inside the wait, from done and from mid-search: before the count
    // starts, in it, 5 clocks before its end and on its last edge; 0.5 ns and 20 ns long
    reset_edges_in_wait = '{1, 20, wake_clocks - 5, wake_clocks + 1};
    for (int from_done = 0; from_done < 2; from_done++)
      for (int index = 0; index < 4; index++) begin
        reset_in_wait(mode_codes[index + 4*from_done], from_done[0], reset_edges_in_wait[index],
                      0.5, seed);
        reset_in_wait(mode_codes[(index + 4*from_done + 1)%8], from_done[0],
                      reset_edges_in_wait[index], 20.0, seed + 1);
        seed += 2;
      end

    // a second pd inside the wait: early, in it, on its last edges and just after the
    // search started over; 1 ns and 20 ns long
    pd_edges_in_wait = '{1, 100, wake_clocks + 1, wake_clocks + 2, wake_clocks + 3};
    for (int from_done = 0; from_done < 2; from_done++)
      for (int index = 0; index < 5; index++) begin
        pd_in_wait(mode_codes[(index + 4*from_done)%8], from_done[0], pd_edges_in_wait[index], 1.0,
                   seed);
        pd_in_wait(mode_codes[(index + 4*from_done + 1)%8], from_done[0],
                   pd_edges_in_wait[index], 20.0, seed + 1);
        seed += 2;
      end

    // clk_cal stopped inside the wait, early and on its last edges
    clock_stop_in_wait(44, 1, CLOCK_STOPPED_LOW, seed);
    clock_stop_in_wait(19, 100, CLOCK_STOPPED_HIGH, seed + 1);
    clock_stop_in_wait(56, wake_clocks + 2, CLOCK_STOPPED_LOW, seed + 2);
    clock_stop_in_wait(8, wake_clocks + 2, CLOCK_STOPPED_HIGH, seed + 3);
    clock_stop_in_wait(60, wake_clocks + 3, CLOCK_STOPPED_HIGH, seed + 4);
    seed += 5;

    // rst_n released in power-down
    release_during_pd(44, 1'b0, seed);
    release_during_pd(19, 1'b1, seed + 1);
    seed += 2;

    // a reset held across the fall of pd, released before the wait's count starts, inside
    // it, around its end and after it
    release_edges = '{0, 1, 2, 10, wake_clocks - 10, wake_clocks + 1, wake_clocks + 2,
                      wake_clocks + 3, wake_clocks + 20};
    for (int from_done = 0; from_done < 2; from_done++)
      for (int index = 0; index < 9; index++) begin
        reset_across_pd(mode_codes[(index + from_done)%8], from_done[0], release_edges[index],
                        CLOCK_RUNNING, seed);
        seed++;
      end
    reset_across_pd(50, 1'b0, 0, CLOCK_STOPPED_LOW, seed);
    reset_across_pd(13, 1'b1, 0, CLOCK_STOPPED_HIGH, seed + 1);
    reset_across_pd(56, 1'b0, 10, CLOCK_STOPPED_HIGH, seed + 2);
    reset_across_pd(8, 1'b1, 10, CLOCK_STOPPED_LOW, seed + 3);
    seed += 4;

    // pd rising around the edge that raises done, in 50 ps steps over +-1 ns and a few
    // wider, 22.5 ns and 2.5 ns long so that its fall meets no rising edge
    for (int width = 0; width < 2; width++) begin
      for (int step = -20; step <= 20; step++) begin
        pd_at_done(mode_codes[(step + 20)%8], 0.05 * step, width ? 2.5 : 22.5, seed);
        seed++;
      end
      for (int index = 0; index < 8; index++) begin
        pd_at_done(mode_codes[index], done_wide_offsets[index], width ? 2.5 : 22.5, seed);
        seed++;
      end
    end
    $display({"pd around the edge that raises done: %0d cases kept the search's code, %0d ",
              "searched again after the wait"}, done_edge_kept, done_edge_searched);
  endtask

  // The logic takes q on the rising edge, half a period after the deciding edge, so it
  // claims decision delays below 5 ns only. From 5 ns on, each decision reaches the
  // logic a clock late. The dropped settling decision hides that from the model runs,
  // but the directed steps then shift by one decision.
  real claimed_delays[14] = '{0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.6, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 4.9};
  real unclaimed_delays[8] = '{5.0, 5.1, 6.0, 7.0, 8.0, 9.0, 9.9, 10.0};

  // Power-up by the rule of the logic: pd high, with rst_n low, while clk_cal runs; the
  // first case starts once the wait after the fall of pd is over.
  initial begin
    int  seed;
    real scale;
    #1;
    pd = 1'b1;
    rst_n = 1'b0;
    #100;
    pd = 1'b0;
    seed = 1;

    // whole trim range at tt, every code, with typical weights and with weights of half
    // their size, where the noise is twice as large against a step
    case_delay = corner_delay[0];
    for (int half_size = 0; half_size < 2; half_size++) begin
      scale = half_size ? 0.5 : 1.0;
      for (int target = 0; target < 64; target++) begin
        calibrate($sformatf("tt weights x%0.1f, code %0d, fraction %0.2f, half shift %0.3f steps",
                            scale, target, fraction_set[target%3], half_steps_set[target%4]),
                  target, fraction_set[target%3], scale, 0.0, half_steps_set[target%4],
                  corner_noise[0], seed, RESET_NONE, 0, CLOCK_RUNNING);
        seed++;
      end

      // carries and range ends, near both neighbours
      for (int index = 0; index < 8; index++) begin
        calibrate($sformatf("tt weights x%0.1f, carry code %0d, fraction 0.05", scale,
                            carry_codes[index]), carry_codes[index], 0.05, scale, 0.0, -0.475,
                  corner_noise[0], seed, RESET_NONE, 0, CLOCK_RUNNING);
        calibrate($sformatf("tt weights x%0.1f, carry code %0d, fraction 0.95", scale,
                            carry_codes[index]), carry_codes[index], 0.95, scale, 0.0, -0.475,
                  corner_noise[0], seed + 1, RESET_NONE, 0, CLOCK_RUNNING);
        seed += 2;
      end

      // offsets beyond the reach on both sides
      for (int index = 0; index < 4; index++) begin
        calibrate_outside($sformatf("tt weights x%0.1f, offset above the reach, half shift %0.3f steps",
                                    scale, half_steps_set[index]), 1, scale, half_steps_set[index],
                          corner_noise[0], seed);
        calibrate_outside($sformatf("tt weights x%0.1f, offset below the reach, half shift %0.3f steps",
                                    scale, half_steps_set[index]), -1, scale, half_steps_set[index],
                          corner_noise[0], seed + 1);
        seed += 2;
      end
    end

    // slow and fast corner sets
    for (int corner = 1; corner < 3; corner++) begin
      case_delay = corner_delay[corner];
      for (int index = 0; index < 8; index++) begin
        calibrate($sformatf("%s code %0d", corner_name[corner], carry_codes[index]),
                  carry_codes[index], fraction_set[index%3], corner_scale[corner], 0.0, -0.475,
                  corner_noise[corner], seed, RESET_NONE, 0, CLOCK_RUNNING);
        seed++;
      end
    end

    // carry error at 31/32, a wider and a narrower step
    case_delay = corner_delay[0];
    calibrate("tt carry 31/32 wide by 0.3 step, code 31", 31, 0.5, 1.0, 0.3, -0.475, corner_noise[0],
              seed, RESET_NONE, 0, CLOCK_RUNNING);
    calibrate("tt carry 31/32 wide by 0.3 step, code 32", 32, 0.5, 1.0, 0.3, -0.475, corner_noise[0],
              seed + 1, RESET_NONE, 0, CLOCK_RUNNING);
    calibrate("tt carry 31/32 narrow by 0.3 step, code 31", 31, 0.5, 1.0, -0.3, -0.475,
              corner_noise[0], seed + 2, RESET_NONE, 0, CLOCK_RUNNING);
    calibrate("tt carry 31/32 narrow by 0.3 step, code 32", 32, 0.5, 1.0, -0.3, -0.475,
              corner_noise[0], seed + 3, RESET_NONE, 0, CLOCK_RUNNING);
    seed += 4;

    // without noise the search must end on the ideal
    for (int index = 0; index < 8; index++)
      calibrate($sformatf("tt without noise, code %0d", carry_codes[index]), carry_codes[index], 0.5,
                1.0, 0.0, half_steps_set[index%4], 0.0, seed, RESET_NONE, 0, CLOCK_RUNNING);
    calibrate_outside("tt without noise, offset above the reach", 1, 1.0, -0.475, 0.0, seed);
    calibrate_outside("tt without noise, offset below the reach", -1, 1.0, -0.475, 0.0, seed);

    // resets in mid-search, on and around step boundaries, and after done, each with
    // clk_cal running, stopped low and stopped high
    for (int clock_state = 0; clock_state < 3; clock_state++) begin
      for (int index = 0; index < 9; index++) begin
        calibrate($sformatf("tt code 44, reset %0d clocks after release, %s", reset_edges[index],
                            clock_state_name[clock_state]), 44, 0.5, 1.0, 0.0, -0.475,
                  corner_noise[0], seed, RESET_MID_SEARCH, reset_edges[index], clock_state);
        seed++;
      end
      calibrate($sformatf("tt code 19, reset after done, %s", clock_state_name[clock_state]), 19,
                0.5, 1.0, 0.0, -0.475, corner_noise[0], seed, RESET_AFTER_DONE, 0, clock_state);
      calibrate($sformatf("tt code 50, two resets after done, %s", clock_state_name[clock_state]),
                50, 0.5, 1.0, 0.0, -0.475, corner_noise[0], seed + 1, RESET_TWICE_AFTER_DONE, 0,
                clock_state);
      seed += 2;
    end

    // directed steps at the typical delay
    directed_set("tt scripted,");
    directed_extremes("tt scripted,");

    // decision delay across the clk_cal period
    for (int index = 0; index < 14; index++) delay_suite(claimed_delays[index], 1000 + 100 * index);
    for (int index = 0; index < 8; index++) delay_suite(unclaimed_delays[index], 3000 + 100 * index);

    // threshold adjust and power-down
    case_delay = corner_delay[0];
    mode_suite();

    $display({"%0d calibrations, %0d of them on scripted decisions and %0d in the thr and pd ",
              "cases; %0d failed checks at unclaimed delays, not counted"}, runs, scripted_runs,
             mode_runs, unclaimed_failures);
    $display("failures = %0d", failures);
    $display("mode_failures = %0d", mode_failures);
    $finish;
  end

endmodule
