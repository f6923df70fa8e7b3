// ---------------------------------------------------------------------------
// lane_tb.sv           directed testbench of the lane controller
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module lane_tb;

  import kinphase_pkg::*;

  logic               clk = 1'b1;
  logic               rst_n;
  logic               enable;
  logic signed [15:0] freq_word;
  logic        [6:0]  phase;
  logic               trim_en;
  logic               dec02, dec13;
  logic               every_in;
  logic        [27:0] code_t, code_f;
  logic        [3:0]  fine_t, fine_f;
  logic               every;
  logic signed [5:0]  trim02, trim13;
  logic               margin_request;
  logic        [3:0]  margin_count;
  logic        [2:0]  margin_delta;
  logic               margin_busy, margin_taken, margin_done, margin_refused;

  always #1250 clk = ~clk;

  lane_ctrl dut (.*);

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
    if (case_failures <= 5) $display("  failure in %s at %0t: %s", case_name, $time, what);
  endtask

  task automatic expect_true(input bit condition, input string what);
    if (!condition) fail(what);
  endtask

  function automatic int code_of(input logic [27:0] codes, input int k);
    return int'(codes[7*k +: 7]);
  endfunction

  // signed distance a - b on the 128-code circle
  function automatic int circle(input int a, input int b);
    int d = (a - b) % 128;
    if (d < 0)    d += 128;
    if (d >= 64)  d -= 128;
    return d;
  endfunction

  // -------------------------------------------------------------------------
  // Update checker
  // -------------------------------------------------------------------------
  // Each falling edge is one update. The final codes of every shifter move
  // together by dP (plus a trim carry on shifters 2 and 3), no shifter moves
  // by more than step_bound (the step limit outside margin bursts), and
  // shifter 0 keeps its code in the transitional load.
  // Shifter k moves by k*dP/4 rounded half up in the transitional load,
  // measured from its last final code, so every interval of the transitional
  // period changes by dP/4 rounded up or down and never against the step.
  // Shifters 2 and 3 sit at 2*code + fine half codes. Their trim moves that
  // position by at most one half code an update, the transitional load keeps
  // the last final fine bit, and the position stays at 128 + trim half codes
  // from shifter 0 or 1. Shifters 0 and 1 never set their fine bit.
  int rotation;
  int trim_steps [SHIFTER_COUNT];
  int trim_halves [SHIFTER_COUNT];
  int updates;
  int previous [SHIFTER_COUNT];
  int previous_fine [SHIFTER_COUNT];
  int last_step;
  int last_move [SHIFTER_COUNT];
  int last_carry [SHIFTER_COUNT];
  int last_fine_before [SHIFTER_COUNT];
  int last_fine_after [SHIFTER_COUNT];
  int step_bound = STEP_LIMIT;

  task automatic start_tracking();
    rotation = 0;
    updates  = 0;
    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      trim_steps[k]    = 0;
      trim_halves[k]   = 0;
      previous[k]      = code_of(code_f, k);
      previous_fine[k] = int'(fine_f[k]);
    end
  endtask

  // half codes from shifter k-2 to shifter k, less the nominal half turn
  function automatic int trim_position(input int k);
    int codes = (code_of(code_f, k) - code_of(code_f, k - 2) + 128) % 128;
    return 2 * (codes - 64) + int'(fine_f[k]);
  endfunction

  task automatic update();
    int step;
    int moved;
    int change;
    int half;
    @(negedge clk);
    #100;
    step = circle(code_of(code_f, 0), previous[0]);
    expect_true(step >= -step_bound && step <= step_bound, $sformatf("0 degree step %0d", step));
    expect_true(code_of(code_t, 0) == previous[0], "shifter 0 moved in the transitional load");
    last_step    = step;
    last_move[0] = 0;
    for (int k = 1; k < SHIFTER_COUNT; k++) begin
      moved = circle(code_of(code_f, k), previous[k]) - step;
      expect_true(step + moved >= -step_bound && step + moved <= step_bound,
                  $sformatf("shifter %0d moved %0d codes in one update", k, step + moved));
      if (k == 1) expect_true(moved == 0, "shifter 1 final differs from dP");
      else        expect_true(moved >= -1 && moved <= 1, $sformatf("shifter %0d trim step %0d", k, moved));
      trim_steps[k] += moved;
      half = 2 * moved + int'(fine_f[k]) - previous_fine[k];
      expect_true(half >= -1 && half <= 1,
                  $sformatf("shifter %0d moved %0d half codes in one trim step", k, half));
      trim_halves[k]      += half;
      last_carry[k]        = moved;
      last_fine_before[k]  = int'(fine_t[k]);
      last_fine_after[k]   = int'(fine_f[k]);
      expect_true(int'(fine_t[k]) == previous_fine[k],
                  $sformatf("shifter %0d transitional fine bit %0d after a final fine bit of %0d",
                            k, fine_t[k], previous_fine[k]));
      last_move[k] = circle(code_of(code_t, k), previous[k]);
      expect_true(4 * last_move[k] - k * step > -2 && 4 * last_move[k] - k * step <= 2,
                  $sformatf("shifter %0d transitional move %0d for dP %0d", k, last_move[k], step));
    end
    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      change = (k == SHIFTER_COUNT - 1) ? step - last_move[k] : last_move[k + 1] - last_move[k];
      expect_true(change * step >= 0 && 4 * change - step > -4 && 4 * change - step < 4,
                  $sformatf("interval %0d changed by %0d for dP %0d", k, change, step));
    end
    expect_true(fine_t[1:0] == 2'b00 && fine_f[1:0] == 2'b00,
                $sformatf("fine bits of shifters 0 and 1 set (%b and %b)", fine_t[1:0], fine_f[1:0]));
    expect_true(fine_f[2] == trim02[0] && fine_f[3] == trim13[0],
                $sformatf("fine bits %b against trims %0d and %0d", fine_f[3:2], trim02, trim13));
    expect_true(trim_position(2) == int'(trim02) && trim_position(3) == int'(trim13),
                $sformatf("shifters 2 and 3 at %0d and %0d half codes, trims %0d and %0d",
                          trim_position(2), trim_position(3), trim02, trim13));
    rotation += step;
    updates++;
    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      previous[k]      = code_of(code_f, k);
      previous_fine[k] = int'(fine_f[k]);
    end
  endtask

  // transitional moves of shifters 0 to 3 for dP from -2 to 2
  int split_move [5][SHIFTER_COUNT] = '{'{0,  0, -1, -1},
                                        '{0,  0,  0, -1},
                                        '{0,  0,  0,  0},
                                        '{0,  0,  1,  1},
                                        '{0,  1,  1,  2}};
  int split_words [6] = '{512, 1536, 2048, -512, -1536, -2048};
  int seen [5];
  int trim_start02;
  int trim_start13;

  // fixed seed, so every run draws the same stimulus
  int seed = 7;

  function automatic int draw(input int count);
    return int'({1'b0, $random(seed)} % count);
  endfunction

  task automatic run(input int count);
    repeat (count) update();
  endtask

  // One trim period from trim_en rising or from the last period's end, so
  // that the trim moves in the last update
  task automatic trim_period();
    run((1 << TRIM_PERIOD_LOG2) - 1);
    update();
  endtask

  task automatic expect_trim_update(input int k, input int trim, input int carry, input int fine_before,
                                    input int fine_after, input string what);
    int now = (k == 2) ? int'(trim02) : int'(trim13);
    expect_true(now == trim && last_carry[k] == carry && last_fine_before[k] == fine_before
                && last_fine_after[k] == fine_after,
                $sformatf("%s: shifter %0d at trim %0d, code carry %0d, fine %0d to %0d; expected %0d, %0d, %0d to %0d",
                          what, k, now, last_carry[k], last_fine_before[k], last_fine_after[k],
                          trim, carry, fine_before, fine_after));
  endtask

  // -------------------------------------------------------------------------
  // Margin bursts
  // -------------------------------------------------------------------------
  // k*dP/4 rounded half up, as the tracking path rounds it
  function automatic int quarter(input int value);
    int shifted = value + 2;
    return shifted >= 0 ? shifted / 4 : -((-shifted + 3) / 4);
  endfunction

  int burst_start [SHIFTER_COUNT];
  int burst_steps [$];
  int burst_trims [$];

  task automatic request_burst(input int count, input int delta);
    margin_count   = 4'(count);
    margin_delta   = 3'(delta);
    margin_request = !margin_request;
  endtask

  // Checks the transitional moves of the last update against the rounding
  // of the tracking path, exactly.
  task automatic expect_quarter_moves(input string what);
    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      expect_true(last_move[k] == quarter(k * last_step),
                  $sformatf("%s: shifter %0d moved %0d in the transitional load of dP %0d, expected %0d",
                            what, k, last_move[k], last_step, quarter(k * last_step)));
    end
  endtask

  // One accepted burst from the request to the update after its stretch:
  // the taking update holds, count updates step by -delta, one update steps
  // by count*delta, and the final codes are then those before the request.
  // The steps seen and the trims at each update are kept for the caller.
  task automatic run_burst(input int count, input int delta, input string what);
    for (int k = 0; k < SHIFTER_COUNT; k++) burst_start[k] = code_of(code_f, k);
    burst_steps.delete();
    burst_trims.delete();
    step_bound = count * delta;
    request_burst(count, delta);

    update();
    expect_true(last_step == 0, $sformatf("%s: dP %0d in the update that took the request", what, last_step));
    expect_true(margin_busy && margin_taken == margin_request && !margin_done && !margin_refused,
                $sformatf("%s: status %b%b%b%b after the request (busy, taken, done, refused)", what,
                          margin_busy, margin_taken, margin_done, margin_refused));

    for (int frame = 0; frame <= count; frame++) begin
      update();
      burst_steps.push_back(last_step);
      burst_trims.push_back(64 * int'(trim02) + int'(trim13));
      expect_quarter_moves(what);
      expect_true(margin_busy, $sformatf("%s: busy cleared in frame %0d", what, frame));
      if (frame < count) begin
        expect_true(last_step == -delta, $sformatf("%s: burst frame %0d stepped %0d, expected %0d",
                                                   what, frame + 1, last_step, -delta));
      end else begin
        expect_true(last_step == count * delta, $sformatf("%s: stretch stepped %0d, expected %0d",
                                                          what, last_step, count * delta));
      end
    end

    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      expect_true(code_of(code_f, k) == burst_start[k],
                  $sformatf("%s: shifter %0d at %0d after the stretch, started at %0d",
                            what, k, code_of(code_f, k), burst_start[k]));
    end

    step_bound = STEP_LIMIT;
    update();
    expect_true(!margin_busy && margin_done && !margin_refused,
                $sformatf("%s: status %b%b%b after the stretch (busy, done, refused)", what,
                          margin_busy, margin_done, margin_refused));
  endtask

  // A refused request is taken, answered with refused, and moves nothing.
  task automatic expect_refused(input int count, input int delta, input string what);
    for (int k = 0; k < SHIFTER_COUNT; k++) burst_start[k] = code_of(code_f, k);
    request_burst(count, delta);
    run(3);
    expect_true(!margin_busy && margin_refused && !margin_done && margin_taken == margin_request,
                $sformatf("%s: status %b%b%b%b (busy, taken, done, refused)", what,
                          margin_busy, margin_taken, margin_done, margin_refused));
    run(2 * count + 4);
    expect_true(!margin_busy, $sformatf("%s: busy after a refused request", what));
    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      expect_true(code_of(code_f, k) == burst_start[k],
                  $sformatf("%s: shifter %0d moved from %0d to %0d", what, k, burst_start[k], code_of(code_f, k)));
    end
  endtask

  // -------------------------------------------------------------------------
  // Cases
  // -------------------------------------------------------------------------
  int burst_pairs [9][2] = '{'{4, 2}, '{1, 1}, '{15, 1}, '{10, 2}, '{7, 3}, '{5, 4}, '{4, 5}, '{3, 6}, '{3, 7}};
  int short_frames;
  int burst_sum;
  int rotation_before;

  initial begin
    rst_n     = 1'b0;
    enable    = 1'b0;
    freq_word = '0;
    phase     = '0;
    trim_en   = 1'b0;
    dec02     = 1'b0;
    dec13     = 1'b0;
    every_in  = 1'b0;
    margin_request = 1'b0;
    margin_count   = '0;
    margin_delta   = '0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    begin_case("reset_codes");
    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      expect_true(code_of(code_f, k) == 32 * k && code_of(code_t, k) == 32 * k, $sformatf("shifter %0d reset code", k));
    end
    expect_true(trim02 == 0 && trim13 == 0, "reset trims");
    expect_true(every, "every held high from reset to the first clock edge");
    end_case();

    begin_case("every_after_reset");
    @(negedge clk);
    #1;
    expect_true(!every, "every still high after the first clock edge with every_in low");
    end_case();

    begin_case("hold_while_disabled");
    phase = 7'd40;
    start_tracking();
    run(8);
    expect_true(rotation == 0, "codes moved while disabled");
    end_case();

    begin_case("phase_walk");
    @(posedge clk);
    enable = 1'b1;
    start_tracking();
    run(30);
    expect_true(rotation == 40, $sformatf("rotation %0d toward phase 40", rotation));
    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      expect_true(code_of(code_f, k) == (40 + 32 * k) % 128, $sformatf("shifter %0d at phase", k));
    end
    end_case();

    begin_case("phase_walk_back");
    phase = 7'd120;
    start_tracking();
    run(40);
    expect_true(rotation == -48, $sformatf("rotation %0d, expected -48 the short way round", rotation));
    end_case();

    begin_case("frequency_positive");
    freq_word = 16'sd524;
    run(2);
    start_tracking();
    run(1024);
    expect_true(rotation >= 523 && rotation <= 525, $sformatf("rotation %0d over 1024 updates at 524", rotation));
    end_case();

    begin_case("frequency_negative");
    freq_word = -16'sd300;
    run(2);
    start_tracking();
    run(1024);
    expect_true(rotation >= -301 && rotation <= -299, $sformatf("rotation %0d over 1024 updates at -300", rotation));
    end_case();

    begin_case("step_limit");
    freq_word = 16'sd5000;
    run(2);
    start_tracking();
    run(64);
    expect_true(rotation == 2 * 64, $sformatf("rotation %0d, expected the limit every update", rotation));
    freq_word = -16'sd5000;
    run(200);
    start_tracking();
    run(64);
    expect_true(rotation == -2 * 64, $sformatf("rotation %0d, expected the limit every update", rotation));
    freq_word = 16'sd0;
    run(2000);
    start_tracking();
    run(16);
    expect_true(rotation == 0, "rotation after the backlog is spent");
    end_case();

    // Steps of one code in a row, or with a still update between, must each
    // split afresh. A remainder carried from the update before would give
    // 1, 0, 1 for a step of 1, whose middle interval shrinks.
    begin_case("transitional_split");
    for (int step = -2; step <= 2; step++) seen[step + 2] = 0;
    foreach (split_words[w]) begin
      freq_word = 16'(split_words[w]);
      run(2);
      start_tracking();
      repeat (16) begin
        update();
        seen[last_step + 2]++;
        for (int k = 0; k < SHIFTER_COUNT; k++) begin
          expect_true(last_move[k] == split_move[last_step + 2][k],
                      $sformatf("shifter %0d moved %0d in the transitional load of a step of %0d",
                                k, last_move[k], last_step));
        end
      end
    end
    for (int step = -2; step <= 2; step++) begin
      expect_true(seen[step + 2] >= 8, $sformatf("only %0d updates with a step of %0d", seen[step + 2], step));
    end
    freq_word = '0;
    run(2);
    end_case();

    begin_case("trim");
    dec02   = 1'b1;
    dec13   = 1'b0;
    trim_en = 1'b1;
    start_tracking();
    run(4 << TRIM_PERIOD_LOG2);
    expect_true(trim02 == -4 && trim13 == 4, $sformatf("trims %0d and %0d after four periods", trim02, trim13));
    expect_true(trim_halves[2] == -4 && trim_halves[3] == 4,
                $sformatf("half-code steps %0d and %0d", trim_halves[2], trim_halves[3]));
    expect_true(trim_steps[2] == -2 && trim_steps[3] == 2, $sformatf("code steps %0d and %0d", trim_steps[2], trim_steps[3]));
    expect_true(fine_f[3:2] == 2'b00, $sformatf("fine bits %b at even trims", fine_f[3:2]));
    expect_true((code_of(code_f, 2) - code_of(code_f, 0) + 128) % 128 == 62, "shifter 2 moved earlier");
    expect_true((code_of(code_f, 3) - code_of(code_f, 1) + 128) % 128 == 66, "shifter 3 moved later");
    end_case();

    // at the register's limit of one code an update, trim moves either way
    begin_case("trim_with_rotation");
    freq_word = 16'(FREQ_LIMIT);
    dec02     = 1'b0;
    dec13     = 1'b1;
    start_tracking();
    run(4 << TRIM_PERIOD_LOG2);
    expect_true(trim02 == 0 && trim13 == 0, $sformatf("trims %0d and %0d after turning back", trim02, trim13));
    freq_word = 16'sd0;
    run(40);
    end_case();

    // A step of two codes leaves no room for a trim carry in its direction,
    // which is held, while the other pair's steps against it go through.
    // Shifter 2 starts at an even trim, so its first step sets or clears the
    // fine bit alone and goes through, and every later one is a held carry.
    begin_case("trim_at_step_limit");
    for (int sense = 1; sense >= -1; sense -= 2) begin
      freq_word = 16'(sense * 2 * FREQ_LIMIT);
      dec02     = sense < 0;
      dec13     = sense > 0;
      run(2);
      start_tracking();
      run(4 << TRIM_PERIOD_LOG2);
      expect_true(rotation == sense * 2 * updates, $sformatf("rotation %0d over %0d updates", rotation, updates));
      expect_true(trim_steps[2] == 0,
                  $sformatf("shifter 2 trimmed %0d codes with the step at the limit", trim_steps[2]));
      expect_true(trim_halves[2] == sense,
                  $sformatf("shifter 2 trimmed %0d half codes with the step at the limit", trim_halves[2]));
      expect_true(trim_steps[3] == -2 * sense,
                  $sformatf("shifter 3 trimmed %0d codes against the step", trim_steps[3]));
      expect_true(trim_halves[3] == -4 * sense,
                  $sformatf("shifter 3 trimmed %0d half codes against the step", trim_halves[3]));
    end
    freq_word = '0;
    run(2);
    end_case();

    // A phase write with the word at the register's limit is paid at one
    // extra code an update. Two writes keep the step at the limit for longer
    // than a trim period, so a held trim step must fall inside.
    begin_case("phase_write_at_limit");
    freq_word = 16'(FREQ_LIMIT);
    dec02     = 1'b0;
    dec13     = 1'b1;
    run(2);
    start_tracking();
    phase = phase + 7'd63;
    run(20);
    phase = phase + 7'd63;
    trim_steps[2] = 0;
    trim_steps[3] = 0;
    run((1 << TRIM_PERIOD_LOG2) + 20);
    expect_true(last_step == STEP_LIMIT, "step left the limit before the phase was paid");
    expect_true(trim_steps[2] == 0,
                $sformatf("shifter 2 trimmed %0d codes while the step was at the limit", trim_steps[2]));
    expect_true(trim_steps[3] < 0, $sformatf("shifter 3 trimmed %0d codes against the step", trim_steps[3]));
    run(200);
    expect_true(rotation == updates + 126,
                $sformatf("rotation %0d over %0d updates with 126 codes written", rotation, updates));
    expect_true(trim_steps[2] > 0, "shifter 2 never trimmed after the phase was paid");
    freq_word = '0;
    run(2);
    end_case();

    begin_case("trim_hold");
    trim_en = 1'b0;
    dec02   = 1'b1;
    trim_start02 = trim02;
    trim_start13 = trim13;
    start_tracking();
    run(2 << TRIM_PERIOD_LOG2);
    expect_true(trim02 == trim_start02 && trim13 == trim_start13 && trim_steps[2] == 0 && trim_steps[3] == 0,
                "trim moved while disabled");
    end_case();

    begin_case("trim_saturate");
    trim_en = 1'b1;
    dec02   = 1'b1;
    dec13   = 1'b0;
    run(40 << TRIM_PERIOD_LOG2);
    expect_true(trim02 == -32 && trim13 == 31, $sformatf("trims %0d and %0d at their limits", trim02, trim13));
    expect_true(fine_f[3:2] == 2'b10, $sformatf("fine bits %b at the limits", fine_f[3:2]));
    expect_true((code_of(code_f, 2) - code_of(code_f, 0) + 128) % 128 == 48, "shifter 2 not 16 codes early");
    expect_true((code_of(code_f, 3) - code_of(code_f, 1) + 128) % 128 == 79, "shifter 3 not 15 codes late");
    trim_en = 1'b0;
    end_case();

    begin_case("random");
    trim_en = 1'b1;
    start_tracking();
    for (int i = 0; i < 8000; i++) begin
      if (i % 500 == 0)  freq_word = 16'(draw(6001) - 3000);
      if (i % 1300 == 0) phase     = 7'(draw(128));
      dec02 = 1'(draw(2));
      dec13 = 1'(draw(3) == 0);
      update();
    end
    trim_en   = 1'b0;
    freq_word = '0;
    end_case();

    begin_case("every");
    every_in = 1'b1;
    run(2);
    expect_true(every, "every follows every_in");
    every_in = 1'b0;
    run(2);
    expect_true(!every, "every falls");
    end_case();

    // a reset with a phase already waiting: the first clock edge releases
    // every and holds the codes, and the codes move from the second on
    begin_case("first_clock_after_reset");
    rst_n  = 1'b0;
    phase  = 7'd8;
    enable = 1'b1;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    #100;
    expect_true(!every, "every high after the first clock edge");
    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      expect_true(code_of(code_f, k) == 32 * k, $sformatf("shifter %0d moved at the first clock edge", k));
    end
    @(negedge clk);
    #100;
    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      expect_true(code_of(code_f, k) == 32 * k + STEP_LIMIT, $sformatf("shifter %0d at the second clock edge", k));
    end
    end_case();

    // -----------------------------------------------------------------------
    // Half-code trim
    // -----------------------------------------------------------------------
    // From trim 0 both pairs step up twice and down twice, one step a period
    // with dP at 0. A step up from an even trim and a step down from an odd
    // one only flip the fine bit, and the other two carry into the code.
    begin_case("fine_step_up");
    trim_en   = 1'b0;
    freq_word = '0;
    start_tracking();
    run(8);
    dec02   = 1'b0;
    dec13   = 1'b0;
    trim_en = 1'b1;
    start_tracking();
    trim_period();
    expect_true(last_step == 0, $sformatf("dP %0d in the trim update", last_step));
    for (int k = 2; k < SHIFTER_COUNT; k++) expect_trim_update(k, 1, 0, 0, 1, "fine step up from trim 0");
    expect_true(trim_steps[2] == 0 && trim_steps[3] == 0, "code moved on a fine step");
    end_case();

    begin_case("carry_step_up");
    trim_period();
    for (int k = 2; k < SHIFTER_COUNT; k++) expect_trim_update(k, 2, 1, 1, 0, "carry up from trim 1");
    expect_true((code_of(code_f, 2) - code_of(code_f, 0) + 128) % 128 == 65, "shifter 2 not one code late");
    expect_true((code_of(code_f, 3) - code_of(code_f, 1) + 128) % 128 == 65, "shifter 3 not one code late");
    end_case();

    begin_case("carry_step_down");
    dec02 = 1'b1;
    dec13 = 1'b1;
    trim_period();
    for (int k = 2; k < SHIFTER_COUNT; k++) expect_trim_update(k, 1, -1, 0, 1, "carry down from trim 2");
    expect_true((code_of(code_f, 2) - code_of(code_f, 0) + 128) % 128 == 64, "shifter 2 not back on its code");
    expect_true((code_of(code_f, 3) - code_of(code_f, 1) + 128) % 128 == 64, "shifter 3 not back on its code");
    end_case();

    begin_case("fine_step_down");
    start_tracking();
    trim_period();
    for (int k = 2; k < SHIFTER_COUNT; k++) expect_trim_update(k, 0, 0, 1, 0, "fine step down from trim 1");
    expect_true(trim_steps[2] == 0 && trim_steps[3] == 0, "code moved on a fine step");
    end_case();

    // dP at the step limit in both directions. Shifter 2 trims with the
    // step: its fine step goes through and the carry after it is dropped.
    // Shifter 3 trims against the step, and both its steps go through.
    begin_case("fine_step_at_step_limit");
    for (int sense = 1; sense >= -1; sense -= 2) begin
      trim_en   = 1'b0;
      freq_word = 16'(sense * 2 * FREQ_LIMIT);
      dec02     = sense < 0;
      dec13     = sense > 0;
      run(4);
      trim_en = 1'b1;
      trim_period();
      expect_true(last_step == sense * STEP_LIMIT, $sformatf("dP %0d in the first trim update", last_step));
      if (sense > 0) begin
        expect_trim_update(2, 1, 0, 0, 1, "fine step with dP at +2");
        expect_trim_update(3, -1, -1, 0, 1, "carry against dP at +2");
      end else begin
        expect_trim_update(2, 0, 0, 1, 0, "fine step with dP at -2");
        expect_trim_update(3, -1, 0, 0, 1, "fine step against dP at -2");
      end
      trim_period();
      expect_true(last_step == sense * STEP_LIMIT, $sformatf("dP %0d in the second trim update", last_step));
      if (sense > 0) begin
        expect_trim_update(2, 1, 0, 1, 1, "carry with dP at +2 held");
        expect_trim_update(3, -2, 0, 1, 0, "fine step against dP at +2");
      end else begin
        expect_trim_update(2, 0, 0, 0, 0, "carry with dP at -2 held");
        expect_trim_update(3, 0, 1, 1, 0, "carry against dP at -2");
      end
    end
    freq_word = '0;
    run(2);
    end_case();

    // Six trim periods with the pairs moving either way under rotation.
    // update checks every update, and the case also counts the updates.
    begin_case("fine_bits_of_shifters_0_and_1");
    freq_word = 16'sd700;
    trim_en   = 1'b0;
    run(2);
    trim_en = 1'b1;
    seen[0] = 0;
    seen[1] = 0;
    for (int period = 0; period < 6; period++) begin
      dec02 = period % 3 == 0;
      dec13 = period % 2 == 0;
      repeat (1 << TRIM_PERIOD_LOG2) begin
        update();
        if (fine_t[1:0] != 2'b00 || fine_f[1:0] != 2'b00) seen[0]++;
        if (fine_t[3:2] != 2'b00 || fine_f[3:2] != 2'b00) seen[1]++;
      end
    end
    expect_true(seen[0] == 0, $sformatf("%0d updates with a fine bit on shifter 0 or 1", seen[0]));
    expect_true(seen[1] > 0, "no fine bit set on shifter 2 or 3");
    trim_en   = 1'b0;
    freq_word = '0;
    run(2);
    end_case();

    // -----------------------------------------------------------------------
    // Margin test
    // -----------------------------------------------------------------------
    begin_case("margin_burst");
    trim_en   = 1'b0;
    freq_word = '0;
    run(4);
    start_tracking();
    run_burst(4, 2, "N 4, dP 2");
    short_frames = 0;
    foreach (burst_steps[i]) if (burst_steps[i] == -2) short_frames++;
    expect_true(short_frames == 4, $sformatf("%0d shortened frames, expected 4", short_frames));
    expect_true(rotation == 0, $sformatf("rotation %0d over the burst and its stretch", rotation));
    run(8);
    expect_true(rotation == 0 && !margin_busy && margin_done, "codes moved after the stretch");
    end_case();

    // every dP with the longest burst whose stretch stays in its budget,
    // and the shortest bursts
    begin_case("margin_length_and_delta");
    foreach (burst_pairs[p]) begin
      start_tracking();
      run_burst(burst_pairs[p][0], burst_pairs[p][1],
                $sformatf("N %0d, dP %0d", burst_pairs[p][0], burst_pairs[p][1]));
      short_frames = 0;
      foreach (burst_steps[i]) if (burst_steps[i] == -burst_pairs[p][1]) short_frames++;
      expect_true(short_frames == burst_pairs[p][0],
                  $sformatf("%0d shortened frames for N %0d", short_frames, burst_pairs[p][0]));
      expect_true(rotation == 0, $sformatf("rotation %0d for N %0d, dP %0d", rotation,
                                           burst_pairs[p][0], burst_pairs[p][1]));
    end
    end_case();

    // A start with the lane disabled, N or dP at 0, a stretch past its
    // budget, or the load-every-cycle test mode on is refused.
    begin_case("margin_refused");
    enable = 1'b0;
    expect_refused(4, 2, "disabled");
    enable = 1'b1;
    run(2);
    expect_refused(0, 2, "N 0");
    expect_refused(4, 0, "dP 0");
    expect_refused(4, 6, "stretch of 24 codes");
    expect_refused(15, 7, "stretch of 105 codes");
    every_in = 1'b1;
    expect_refused(2, 2, "every set");
    every_in = 1'b0;
    run(2);
    start_tracking();
    run_burst(3, 7, "after the refusals");
    expect_true(rotation == 0, $sformatf("rotation %0d", rotation));
    end_case();

    // The trim period would end inside the burst, so the trim must hold
    // through it and move within a few updates after the stretch. Tracking
    // holds too: the burst and its stretch alone set every step.
    begin_case("margin_holds_trim_and_tracking");
    dec02     = 1'b1;
    dec13     = 1'b0;
    freq_word = 16'sd700;
    trim_en   = 1'b1;
    run(2);
    start_tracking();
    run((1 << TRIM_PERIOD_LOG2) - 8);
    trim_start02 = trim02;
    trim_start13 = trim13;
    rotation_before = rotation;
    run_burst(15, 1, "tracking at 700");
    foreach (burst_trims[i]) begin
      expect_true(burst_trims[i] == 64 * trim_start02 + trim_start13,
                  $sformatf("trims moved in update %0d of the burst", i));
    end
    burst_sum = 0;
    foreach (burst_steps[i]) burst_sum += burst_steps[i];
    expect_true(burst_sum == 0, $sformatf("burst and stretch summed to %0d codes", burst_sum));
    expect_true(trim02 == trim_start02, "trim02 moved in the update after the stretch");
    run(8);
    expect_true(trim02 == trim_start02 - 1 && trim13 == trim_start13 + 1,
                $sformatf("trims %0d and %0d after the held period ended, from %0d and %0d",
                          trim02, trim13, trim_start02, trim_start13));
    expect_true(rotation > rotation_before, "tracking did not resume after the stretch");
    trim_en   = 1'b0;
    freq_word = '0;
    run(4);
    end_case();

    // A phase change half walked in when the burst starts, and a second
    // write during the burst, are both paid after the stretch.
    begin_case("margin_with_pending_phase");
    start_tracking();
    for (int k = 0; k < SHIFTER_COUNT; k++) burst_start[k] = code_of(code_f, k);
    phase = phase + 7'd40;
    run(5);
    expect_true(rotation == 10, $sformatf("rotation %0d before the burst", rotation));
    rotation_before = rotation;
    request_burst(3, 4);
    step_bound = 12;
    update();
    expect_true(last_step == 0 && margin_busy, "the taking update moved or was not busy");
    phase = phase + 7'd10;
    for (int frame = 0; frame < 4; frame++) begin
      update();
      expect_quarter_moves("pending phase");
      expect_true(last_step == (frame < 3 ? -4 : 12), $sformatf("frame %0d stepped %0d", frame + 1, last_step));
    end
    expect_true(rotation == rotation_before, "rotation changed over the burst");
    step_bound = STEP_LIMIT;
    run(30);
    expect_true(rotation == 50, $sformatf("rotation %0d, expected the 50 codes written", rotation));
    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      expect_true(code_of(code_f, k) == (burst_start[k] + 50) % 128,
                  $sformatf("shifter %0d at %0d, 50 codes from %0d expected", k, code_of(code_f, k), burst_start[k]));
    end
    end_case();

    // Clearing enable in the middle of a burst must not strand the edges.
    begin_case("margin_enable_dropped");
    start_tracking();
    for (int k = 0; k < SHIFTER_COUNT; k++) burst_start[k] = code_of(code_f, k);
    request_burst(4, 3);
    step_bound = 12;
    run(3);
    enable = 1'b0;
    run(3);
    expect_true(margin_busy, "burst left before its stretch");
    run(2);
    step_bound = STEP_LIMIT;
    expect_true(!margin_busy && margin_done, "no done after the stretch with enable low");
    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      expect_true(code_of(code_f, k) == burst_start[k], $sformatf("shifter %0d did not return", k));
    end
    phase = phase + 7'd6;
    run(6);
    expect_true(rotation == 0, "codes moved with enable low after the burst");
    enable = 1'b1;
    run(8);
    expect_true(rotation == 6, $sformatf("rotation %0d once enabled, expected the 6 codes written", rotation));
    end_case();

    // A second request during a burst waits for the first to end.
    begin_case("margin_request_during_burst");
    run(8);
    start_tracking();
    request_burst(2, 2);
    step_bound = 4;
    run(2);
    request_burst(3, 1);
    run(3);
    expect_true(margin_taken != margin_request, "second request taken during the first burst");
    expect_true(!margin_busy && margin_done, "first burst not done");
    run(1);
    expect_true(margin_busy && margin_taken == margin_request && !margin_done, "second request not taken");
    run(5);
    step_bound = STEP_LIMIT;
    expect_true(!margin_busy && margin_done, "second burst not done");
    expect_true(rotation == 0, $sformatf("rotation %0d over both bursts", rotation));
    end_case();

    // clearing enable right after a step of two codes must leave no
    // transitional code behind for the next frames to load
    begin_case("disable_after_step");
    phase = phase + 7'd9;
    run(2);
    expect_true(last_step == STEP_LIMIT, $sformatf("dP %0d before enable fell", last_step));
    enable = 1'b0;
    run(1);
    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      expect_true(code_of(code_t, k) == code_of(code_f, k),
                  $sformatf("shifter %0d transitional code %0d against final %0d with enable low",
                            k, code_of(code_t, k), code_of(code_f, k)));
    end
    enable = 1'b1;
    run(8);
    end_case();

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish(0);
  end

endmodule
