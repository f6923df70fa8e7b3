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
  logic               every;
  logic signed [5:0]  trim02, trim13;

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
  // together by dP (plus a trim step on shifters 2 and 3), |dP| is at most
  // the step limit, shifter 0 keeps its code in the transitional load, and
  // the transitional moves of shifter k add up to k/4 of the rotation to
  // within one code.
  int rotation;
  int transitional_sum [SHIFTER_COUNT];
  int trim_steps [SHIFTER_COUNT];
  int updates;
  int previous [SHIFTER_COUNT];

  task automatic start_tracking();
    rotation = 0;
    updates  = 0;
    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      transitional_sum[k] = 0;
      trim_steps[k]       = 0;
      previous[k]         = code_of(code_f, k);
    end
  endtask

  task automatic update();
    int step;
    int moved;
    @(negedge clk);
    #100;
    step = circle(code_of(code_f, 0), previous[0]);
    expect_true(step >= -STEP_LIMIT && step <= STEP_LIMIT, $sformatf("0 degree step %0d", step));
    expect_true(code_of(code_t, 0) == previous[0], "shifter 0 moved in the transitional load");
    for (int k = 1; k < SHIFTER_COUNT; k++) begin
      moved = circle(code_of(code_f, k), previous[k]) - step;
      if (k == 1) expect_true(moved == 0, "shifter 1 final differs from dP");
      else        expect_true(moved >= -1 && moved <= 1, $sformatf("shifter %0d trim step %0d", k, moved));
      trim_steps[k] += moved;
      transitional_sum[k] += circle(code_of(code_t, k), previous[k]);
    end
    rotation += step;
    updates++;
    for (int k = 0; k < SHIFTER_COUNT; k++) previous[k] = code_of(code_f, k);
    for (int k = 1; k < SHIFTER_COUNT; k++) begin
      expect_true(4 * transitional_sum[k] - k * rotation >= -4 && 4 * transitional_sum[k] - k * rotation <= 4,
                  $sformatf("shifter %0d transitional sum %0d for rotation %0d", k, transitional_sum[k], rotation));
    end
  endtask

  // fixed seed, so every run draws the same stimulus
  int seed = 7;

  function automatic int draw(input int count);
    return int'({1'b0, $random(seed)} % count);
  endfunction

  task automatic run(input int count);
    repeat (count) update();
  endtask

  // -------------------------------------------------------------------------
  // Cases
  // -------------------------------------------------------------------------
  initial begin
    rst_n     = 1'b0;
    enable    = 1'b0;
    freq_word = '0;
    phase     = '0;
    trim_en   = 1'b0;
    dec02     = 1'b0;
    dec13     = 1'b0;
    every_in  = 1'b0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    begin_case("reset_codes");
    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      expect_true(code_of(code_f, k) == 32 * k && code_of(code_t, k) == 32 * k, $sformatf("shifter %0d reset code", k));
    end
    expect_true(trim02 == 0 && trim13 == 0 && !every, "reset trims");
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

    begin_case("trim");
    dec02   = 1'b1;
    dec13   = 1'b0;
    trim_en = 1'b1;
    start_tracking();
    run(4 << TRIM_PERIOD_LOG2);
    expect_true(trim02 == -4 && trim13 == 4, $sformatf("trims %0d and %0d after four periods", trim02, trim13));
    expect_true(trim_steps[2] == -4 && trim_steps[3] == 4, $sformatf("code steps %0d and %0d", trim_steps[2], trim_steps[3]));
    expect_true((code_of(code_f, 2) - code_of(code_f, 0) + 128) % 128 == 60, "shifter 2 moved earlier");
    expect_true((code_of(code_f, 3) - code_of(code_f, 1) + 128) % 128 == 68, "shifter 3 moved later");
    end_case();

    begin_case("trim_with_rotation");
    freq_word = 16'sd2047;
    dec02     = 1'b0;
    dec13     = 1'b1;
    start_tracking();
    run(4 << TRIM_PERIOD_LOG2);
    expect_true(trim02 == 0 && trim13 == 0, $sformatf("trims %0d and %0d after turning back", trim02, trim13));
    freq_word = 16'sd0;
    run(40);
    end_case();

    begin_case("trim_hold");
    trim_en = 1'b0;
    dec02   = 1'b1;
    start_tracking();
    run(2 << TRIM_PERIOD_LOG2);
    expect_true(trim02 == 0 && trim13 == 0 && trim_steps[2] == 0 && trim_steps[3] == 0, "trim moved while disabled");
    end_case();

    begin_case("trim_saturate");
    trim_en = 1'b1;
    dec02   = 1'b1;
    dec13   = 1'b0;
    run(40 << TRIM_PERIOD_LOG2);
    expect_true(trim02 == -32 && trim13 == 31, $sformatf("trims %0d and %0d at their limits", trim02, trim13));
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

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish(0);
  end

endmodule
