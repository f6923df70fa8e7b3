// ---------------------------------------------------------------------------
// ctrl_tb.sv           directed testbench of the DLL controller
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module ctrl_tb;

  import kinphase_pkg::*;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       enable;
  logic       override_en;
  logic [1:0] override_band;
  logic [7:0] pump_by_band;
  logic [3:0] window_log2;
  logic [3:0] preset_cycles;
  logic [1:0] release_cycles;
  logic       low, high, lock_low, lock_high, q2, q6;
  logic [1:0] band;
  logic [1:0] pump;
  logic       bias_en, preset, arm, locked, loss, cal_fail;
  logic [7:0] restarts;

  always #1250 clk = ~clk;

  dll_ctrl dut (.*);

  // -------------------------------------------------------------------------
  // Bookkeeping
  // -------------------------------------------------------------------------
  int    failures = 0;
  int    cases    = 0;
  int    case_failures;
  string case_name;

  task automatic begin_case(input string name);
    case_name     = name;
    case_failures = 0;
    cases++;
  endtask

  task automatic end_case();
    if (case_failures == 0) $display("case %s: pass", case_name);
    else                    $display("case %s: FAIL", case_name);
    if (case_failures != 0) failures++;
  endtask

  task automatic fail(input string what);
    case_failures++;
    $display("  failure in %s at %0t: %s (band %0d preset %0b arm %0b locked %0b loss %0b cal_fail %0b restarts %0d)",
             case_name, $time, what, band, preset, arm, locked, loss, cal_fail, restarts);
  endtask

  task automatic expect_true(input bit condition, input string what);
    if (!condition) fail(what);
  endtask

  // Waits up to limit cycles for a condition, failing if it never holds.
  `define WAIT_UNTIL(condition, limit, what) \
    begin \
      int waited; \
      waited = 0; \
      while (!(condition) && waited < (limit)) begin \
        @(posedge clk); \
        #100; \
        waited++; \
      end \
      if (!(condition)) fail(what); \
    end

  // Waits exactly n cycles, failing if the condition ever holds.
  `define HOLD_OFF(condition, cycles, what) \
    begin \
      bit seen; \
      seen = 1'b0; \
      repeat (cycles) begin \
        @(posedge clk); \
        #100; \
        if (condition) seen = 1'b1; \
      end \
      if (seen) fail(what); \
    end

  // -------------------------------------------------------------------------
  // Stimulus helpers
  // -------------------------------------------------------------------------
  // Readings change away from the active edge.
  task automatic read_as(input bit l, input bit h, input bit ll, input bit lh, input bit s2, input bit s6);
    @(negedge clk);
    {low, high, lock_low, lock_high, q2, q6} = {l, h, ll, lh, s2, s6};
  endtask

  task automatic read_inside();      read_as(0, 0, 0, 0, 0, 1); endtask
  task automatic read_slow_step();   read_as(0, 0, 1, 0, 0, 1); endtask
  task automatic read_fast_end();    read_as(0, 1, 0, 1, 0, 1); endtask
  task automatic read_fast_lock();   read_as(0, 0, 0, 1, 0, 1); endtask
  task automatic read_harmonic();    read_as(0, 0, 0, 0, 1, 0); endtask

  int window;

  // sequencer lengths applied at the next restart_controller
  int preset_setting  = PRESET_CYCLES;
  int release_setting = RELEASE_CYCLES;

  // a length of 0 acts as 1
  function automatic int length_of(input int setting);
    return setting < 1 ? 1 : setting;
  endfunction

  // fixed seed, so every run draws the same readings
  int seed = 20;

  function automatic int draw(input int count);
    return int'({1'b0, $random(seed)} % count);
  endfunction

  task automatic restart_controller(input int log2, input bit use_override, input logic [1:0] start_band);
    @(negedge clk);
    enable         = 1'b0;
    window_log2    = 4'(log2);
    preset_cycles  = 4'(preset_setting);
    release_cycles = 2'(release_setting);
    window         = 1 << log2;
    override_en    = use_override;
    override_band  = start_band;
    repeat (3) @(posedge clk);
    @(negedge clk);
    enable = 1'b1;
  endtask

  task automatic reset_controller();
    @(negedge clk);
    rst_n = 1'b0;
    enable = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Waits for the detector to be armed with the loop settling.
  task automatic wait_armed(input string what);
    `WAIT_UNTIL(arm, length_of(preset_cycles) + length_of(release_cycles) + 8, what)
  endtask

  // Counts the cycles of one preset, from its first cycle with bias_en, and
  // of the release that follows, up to the cycle in which arm rises.
  int preset_counted;
  int release_counted;

  task automatic count_sequence();
    int waited;
    waited          = 0;
    preset_counted  = 0;
    release_counted = 0;
    while (!(preset && bias_en) && waited < 64) begin
      @(posedge clk);
      #100;
      waited++;
    end
    while (preset && preset_counted < 64) begin
      preset_counted++;
      @(posedge clk);
      #100;
    end
    while (!arm && release_counted < 64) begin
      release_counted++;
      @(posedge clk);
      #100;
    end
  endtask

  // -------------------------------------------------------------------------
  // Output rules, checked on every cycle of every case
  // -------------------------------------------------------------------------
  // The detector is never armed during a preset, every preset and release
  // lasts exactly its length, a band changes only with preset asserted,
  // locked implies armed, and cal_fail holds the search stopped.
  int         rule_breaks     = 0;
  int         released_for    = 0;
  int         preset_for      = 0;
  logic       previous_preset = 1'b1;
  logic       previous_arm    = 1'b0;
  logic       previous_locked = 1'b0;
  logic       previous_fail   = 1'b0;
  logic [1:0] previous_band   = '0;
  int         locks_seen      = 0;
  int         steps_seen      = 0;
  int         fails_seen      = 0;

  task automatic rule(input bit condition, input string what);
    if (!condition) begin
      rule_breaks++;
      if (rule_breaks <= 5) $display("  rule broken at %0t: %s", $time, what);
    end
  endtask

  always @(posedge clk) begin
    #100;
    if (rst_n) begin
      rule(!(preset && arm), "arm with preset");
      rule(!locked || arm, "locked without arm");
      rule(!cal_fail || !enable || (preset && !arm && !locked), "search running with cal_fail");
      rule(band == previous_band || preset, "band changed without preset");
      if (arm && !previous_arm && released_for != length_of(release_cycles)) begin
        rule(1'b0, $sformatf("armed after %0d release cycles, not %0d", released_for, length_of(release_cycles)));
      end
      if (!preset && previous_preset && preset_for != length_of(preset_cycles)) begin
        rule(1'b0, $sformatf("preset for %0d cycles, not %0d", preset_for, length_of(preset_cycles)));
      end
      if (locked && !previous_locked)        locks_seen++;
      if (cal_fail && !previous_fail)        fails_seen++;
      if (band == previous_band + 2'd1)      steps_seen++;
      released_for    = preset ? 0 : released_for + 1;
      preset_for      = (preset && bias_en) ? preset_for + 1 : 0;
      previous_preset = preset;
      previous_arm    = arm;
      previous_locked = locked;
      previous_fail   = cal_fail;
      previous_band   = band;
    end
  end

  // -------------------------------------------------------------------------
  // Cases
  // -------------------------------------------------------------------------
  int     start_restarts;
  int     arm_time;
  int     length_pairs [5][2] = '{'{PRESET_CYCLES, RELEASE_CYCLES}, '{1, 1}, '{1, 2}, '{15, 3}, '{0, 0}};

  initial begin
    rst_n          = 1'b0;
    enable         = 1'b0;
    override_en    = 1'b0;
    override_band  = '0;
    pump_by_band   = 8'b00_01_10_11;
    window_log2    = 4'(WINDOW_LOG2_DEFAULT);
    preset_cycles  = 4'(PRESET_CYCLES);
    release_cycles = 2'(RELEASE_CYCLES);
    {low, high, lock_low, lock_high, q2, q6} = 6'b000001;
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    // idle after reset
    begin_case("idle");
    repeat (4) @(posedge clk);
    #100;
    expect_true(preset && !arm && !bias_en && !locked && !loss && !cal_fail, "idle outputs");
    expect_true(band == 2'd0 && restarts == 8'd0, "idle band and count");
    end_case();

    // start: preset, then release, then arm, then a settling window
    begin_case("start");
    read_inside();
    restart_controller(4, 0, 2'd0);
    `WAIT_UNTIL(bias_en, 3, "bias_en after enable")
    expect_true(preset && !arm, "preset held and detector idle at start");
    expect_true(band == 2'd0 && pump == 2'd3, "band 0 with its pump setting");
    `WAIT_UNTIL(!preset, PRESET_CYCLES + 2, "preset released")
    expect_true(!arm, "arm still low when preset is released");
    `WAIT_UNTIL(arm, RELEASE_CYCLES + 2, "arm after release")
    expect_true(!preset, "preset low while armed");
    end_case();

    // lock inside the lock window, timed from arming
    begin_case("lock");
    arm_time = 0;
    while (!locked && arm_time < 4 * window) begin
      @(posedge clk);
      #100;
      arm_time++;
    end
    expect_true(locked, "locked inside the lock window");
    expect_true(arm_time >= 2 * window - 1 && arm_time <= 2 * window + 3,
                $sformatf("lock %0d cycles after arming, expected settle and one window (%0d)", arm_time, 2 * window));
    expect_true(!loss && !cal_fail && band == 2'd0 && restarts == 8'd0, "flags at lock");
    end_case();

    // loss of lock: one reading below the loss window
    begin_case("loss_low");
    start_restarts = restarts;
    read_as(1, 0, 1, 0, 0, 1);
    read_inside();
    `WAIT_UNTIL(!locked, 4, "locked falls on low")
    expect_true(loss, "loss set");
    expect_true(preset && !arm && band == 2'd0, "search restarts at band 0");
    expect_true(restarts == start_restarts + 1, "restart counted");
    `WAIT_UNTIL(locked, 4 * window + 20, "relock")
    expect_true(loss, "loss sticky through relock");
    end_case();

    // loss of lock: one reading above the loss window
    begin_case("loss_high");
    read_fast_end();
    read_inside();
    `WAIT_UNTIL(!locked, 4, "locked falls on high")
    expect_true(loss && preset, "loss set and preset");
    `WAIT_UNTIL(locked, 4 * window + 20, "relock")
    end_case();

    // loss of lock: sampler wrong for a whole window
    begin_case("loss_sampler");
    read_harmonic();
    `WAIT_UNTIL(!locked, 2 * window + 4, "locked falls after a wrong window")
    expect_true(loss && preset, "loss set and preset");
    read_inside();
    `WAIT_UNTIL(locked, 4 * window + 20, "relock")
    end_case();

    // sampler wrong on all readings but one: no loss
    begin_case("loss_sampler_partial");
    @(posedge clk);
    for (int i = 0; i < 3 * window; i++) begin
      if (i % window == window / 2) read_inside();
      else                          read_harmonic();
    end
    read_inside();
    `HOLD_OFF(!locked, 4, "lock lost on a partly wrong sampler")
    end_case();

    // a new start clears loss
    begin_case("start_clears_loss");
    restart_controller(4, 0, 2'd0);
    `WAIT_UNTIL(!loss, 4, "loss cleared at start")
    end_case();

    // no step on a slow reading while the loop settles
    begin_case("no_step_while_settling");
    restart_controller(4, 0, 2'd0);
    wait_armed("armed");
    read_slow_step();
    repeat (window - 6) read_slow_step();
    read_fast_lock();
    `HOLD_OFF(band != 2'd0 || preset, 6, "stepped inside the settling window")
    end_case();

    // step on the first slow reading of a settled window
    begin_case("step");
    repeat (window) read_fast_lock();
    read_slow_step();
    read_fast_lock();
    `WAIT_UNTIL(band == 2'd1, 4, "band 1 after a slow reading")
    expect_true(preset && !arm, "preset and detector idle at the step");
    expect_true(pump == 2'd2, "pump follows band 1");
    wait_armed("re-armed in band 1");
    end_case();

    // no lock while a reading sits above the lock window
    begin_case("no_lock_fast");
    repeat (3 * window) read_fast_lock();
    expect_true(!locked, "locked with lock_high readings");
    end_case();

    // restart after a whole window past the fast end
    begin_case("restart_fast_end");
    start_restarts = restarts;
    read_fast_end();
    `WAIT_UNTIL(band == 2'd0, 2 * window + 4, "restart to band 0")
    expect_true(preset && restarts == start_restarts + 1, "preset and restart counted");
    expect_true(!cal_fail && !loss, "no failure and no loss on a restart from band 1");
    read_inside();
    end_case();

    // high on all readings but one: no restart
    begin_case("fast_end_partial");
    restart_controller(4, 1, 2'd2);
    wait_armed("armed in band 2");
    read_fast_end();
    repeat (window) read_fast_end();
    for (int i = 0; i < 3 * window; i++) begin
      if (i % window == window / 2) read_fast_lock();
      else                          read_fast_end();
    end
    expect_true(band == 2'd2 && arm, "no restart with one reading inside the loss window");
    read_inside();
    end_case();

    // harmonic restart: sampler wrong for a whole settled window
    begin_case("harmonic");
    restart_controller(4, 1, 2'd1);
    wait_armed("armed in band 1");
    start_restarts = restarts;
    read_harmonic();
    `WAIT_UNTIL(preset, 3 * window + 4, "restart on a wrong sampler")
    expect_true(band == 2'd0 && !locked && restarts == start_restarts + 1, "restart from band 0");
    expect_true(!loss, "no loss on a restart before lock");
    read_inside();
    `WAIT_UNTIL(locked, 4 * window + 20, "lock after the harmonic restart")
    end_case();

    // both wrong sampler words restart, not only the harmonic one
    begin_case("sampler_words");
    for (int word = 0; word < 2; word++) begin
      restart_controller(3, 1, 2'd2);
      wait_armed("armed in band 2");
      start_restarts = restarts;
      if (word == 0) read_as(0, 0, 0, 0, 1, 1);
      else           read_as(0, 0, 0, 0, 0, 0);
      `WAIT_UNTIL(preset, 3 * window + 4, $sformatf("restart on sampler word %0d", word))
      expect_true(restarts == start_restarts + 1 && !locked, "restart counted without lock");
      read_inside();
    end
    end_case();

    // a fast end outside band 0 does not count toward the failure
    begin_case("fast_end_count");
    reset_controller();
    restart_controller(3, 1, 2'd1);
    wait_armed("armed in band 1");
    read_fast_end();
    `WAIT_UNTIL(band == 2'd0, 2 * window + 4, "restart from band 1")
    wait_armed("armed in band 0");
    `WAIT_UNTIL(preset, 3 * window + 4, "first restart from band 0")
    expect_true(!cal_fail && restarts == 8'd2, "band 1 and first band 0 fast ends both restart");
    `WAIT_UNTIL(cal_fail, 3 * window + PRESET_CYCLES + RELEASE_CYCLES + 8, "cal_fail on the second band 0 fast end")
    read_inside();
    end_case();

    // override starts at the chosen band
    begin_case("override");
    restart_controller(4, 1, 2'd3);
    `WAIT_UNTIL(bias_en, 3, "started")
    expect_true(band == 2'd3 && pump == 2'd0, "override band and its pump setting");
    end_case();

    // band 3 past its slow end: calibration fails and the search stops
    begin_case("fail_band3");
    wait_armed("armed in band 3");
    repeat (window + 4) read_fast_lock();
    read_slow_step();
    `WAIT_UNTIL(cal_fail, 4, "cal_fail in band 3")
    expect_true(preset && !arm && !locked && band == 2'd3, "search stopped");
    read_inside();
    `HOLD_OFF(!cal_fail || arm || locked, 4 * window, "search resumed after cal_fail")
    end_case();

    // band search from band 0 to band 3 and lock there
    begin_case("search");
    start_restarts = restarts;
    restart_controller(4, 0, 2'd0);
    for (int step = 0; step < 3; step++) begin
      wait_armed($sformatf("armed in band %0d", step));
      repeat (window + 4) read_fast_lock();
      read_slow_step();
      read_fast_lock();
      `WAIT_UNTIL(band == 2'(step + 1), 4, $sformatf("step to band %0d", step + 1))
    end
    read_inside();
    `WAIT_UNTIL(locked, 4 * window + 20, "lock in band 3")
    expect_true(band == 2'd3 && !cal_fail && restarts == start_restarts, "band 3 lock without restarts");
    end_case();

    // past the fast end in band 0 twice: calibration fails
    begin_case("fail_band0_twice");
    reset_controller();
    restart_controller(3, 0, 2'd0);
    wait_armed("armed");
    read_fast_end();
    `WAIT_UNTIL(preset, 2 * window + 4, "first restart from band 0")
    expect_true(!cal_fail && restarts == 8'd1, "first fast end restarts");
    `WAIT_UNTIL(cal_fail, 3 * window + PRESET_CYCLES + RELEASE_CYCLES + 8, "cal_fail on the second")
    expect_true(restarts == 8'd1 && preset && !arm, "second fast end stops the search");
    read_inside();
    end_case();

    // undecided windows stop the search
    begin_case("fail_stall");
    restart_controller(2, 0, 2'd0);
    wait_armed("armed");
    read_fast_lock();
    arm_time = 0;
    while (!cal_fail && arm_time < (STALL_WINDOW_LIMIT + 4) * window) begin
      @(posedge clk);
      #100;
      arm_time++;
    end
    expect_true(cal_fail, "cal_fail after undecided windows");
    expect_true(arm_time >= (STALL_WINDOW_LIMIT + 1) * window - 1 && arm_time <= (STALL_WINDOW_LIMIT + 1) * window + 3,
                $sformatf("cal_fail %0d cycles after arming, expected settle and %0d windows", arm_time, STALL_WINDOW_LIMIT));
    read_inside();
    end_case();

    // restart count saturates
    begin_case("restarts_saturate");
    restart_controller(0, 1, 2'd1);
    read_harmonic();
    `WAIT_UNTIL(restarts == 8'hFF, 300 * (PRESET_CYCLES + RELEASE_CYCLES + 4), "restarts reach 255")
    repeat (4 * (PRESET_CYCLES + RELEASE_CYCLES + 4)) @(posedge clk);
    expect_true(restarts == 8'hFF, "restarts hold at 255");
    read_inside();
    end_case();

    // preset and release lengths from the configuration, at the start and
    // at a band step, the product's lengths first
    begin_case("sequence_lengths");
    foreach (length_pairs[pair]) begin
      preset_setting  = length_pairs[pair][0];
      release_setting = length_pairs[pair][1];
      read_inside();
      restart_controller(2, 0, 2'd0);
      count_sequence();
      expect_true(preset_counted == length_of(preset_setting) && release_counted == length_of(release_setting),
                  $sformatf("start with lengths %0d and %0d: preset %0d cycles, release %0d",
                            preset_setting, release_setting, preset_counted, release_counted));
      repeat (window + 4) read_fast_lock();
      read_slow_step();
      read_fast_lock();
      `WAIT_UNTIL(band == 2'd1, 4, "step to band 1")
      count_sequence();
      expect_true(preset_counted == length_of(preset_setting) && release_counted == length_of(release_setting),
                  $sformatf("step with lengths %0d and %0d: preset %0d cycles, release %0d",
                            preset_setting, release_setting, preset_counted, release_counted));
    end
    preset_setting  = PRESET_CYCLES;
    release_setting = RELEASE_CYCLES;
    read_inside();
    end_case();

    // dropping enable returns to idle
    begin_case("disable");
    restart_controller(4, 0, 2'd0);
    `WAIT_UNTIL(locked, 4 * window + 30, "locked before disable")
    @(negedge clk);
    enable = 1'b0;
    `WAIT_UNTIL(!bias_en, 3, "idle after disable")
    expect_true(preset && !arm && !locked && !loss, "idle outputs after disable");
    end_case();

    // random readings, judged by the output rules below
    begin_case("random_readings");
    reset_controller();
    restart_controller(2, 0, 2'd0);
    locks_seen     = 0;
    steps_seen     = 0;
    fails_seen     = 0;
    start_restarts = restarts;
    for (int i = 0; i < 20000; i++) begin
      int pick;
      pick = draw(100);
      if (i % 997 == 0) begin
        preset_setting  = draw(16);
        release_setting = draw(4);
        restart_controller(draw(4), 1'(draw(2)), 2'(draw(4)));
      end
      if      (pick < 55) read_inside();
      else if (pick < 65) read_fast_lock();
      else if (pick < 72) read_fast_end();
      else if (pick < 78) read_slow_step();
      else if (pick < 86) read_harmonic();
      else                read_as(1'(draw(2)), 1'(draw(2)), 1'(draw(2)), 1'(draw(2)), 1'(draw(2)), 1'(draw(2)));
    end
    preset_setting  = PRESET_CYCLES;
    release_setting = RELEASE_CYCLES;
    expect_true(rule_breaks == 0, $sformatf("%0d output rule breaks", rule_breaks));
    $display("  random run: %0d locks, %0d steps, %0d cal_fail, %0d restarts",
             locks_seen, steps_seen, fails_seen, restarts - start_restarts);
    expect_true(locks_seen > 0 && steps_seen > 0 && fails_seen > 0 && restarts != start_restarts,
                "random run reached every kind of decision");
    end_case();

    begin_case("output_rules");
    expect_true(rule_breaks == 0, $sformatf("%0d output rule breaks over the whole run", rule_breaks));
    end_case();

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish(0);
  end

  // Every case finishes well inside this bound.
  initial begin
    #2_000_000_000;
    $display("ctrl_tb: timed out");
    $display("failures = %0d", failures + 1);
    $finish(0);
  end

endmodule
