// ---------------------------------------------------------------------------
// top_tb.sv            register and crossing testbench of kinphase_logic
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module top_tb;

  import kinphase_pkg::*;

  // -------------------------------------------------------------------------
  // Clocks and ports
  // -------------------------------------------------------------------------
  logic                                   dll_clk = 1'b0;
  logic                                   dll_rst_n;
  logic [LANE_COUNT-1:0]                  lane_clk = '0;
  logic [LANE_COUNT-1:0]                  lane_rst_n;
  logic                                   pclk = 1'b0;
  logic                                   presetn;
  logic                                   psel, penable, pwrite;
  logic [ADDR_WIDTH-1:0]                  paddr;
  logic [DATA_WIDTH-1:0]                  pwdata;
  logic [DATA_WIDTH-1:0]                  prdata;
  logic                                   pready, pslverr;
  logic                                   low, high, lock_low, lock_high, q2, q6;
  logic [BAND_WIDTH-1:0]                  band;
  logic [PUMP_WIDTH-1:0]                  pump;
  logic                                   bias_en, preset, arm, locked, loss, cal_fail;
  logic [LANE_COUNT-1:0]                  dec02, dec13;
  logic [LANE_COUNT*LANE_CODES_WIDTH-1:0] code_t, code_f;
  logic [LANE_COUNT*SHIFTER_COUNT-1:0]    fine_t, fine_f;
  logic [LANE_COUNT-1:0]                  every;

  // lanes at slightly different rates, bus slower than the logic clocks
  always #1250 dll_clk = ~dll_clk;
  always #1250 lane_clk[0] = ~lane_clk[0];
  always #1230 lane_clk[1] = ~lane_clk[1];
  always #1270 lane_clk[2] = ~lane_clk[2];
  always #1210 lane_clk[3] = ~lane_clk[3];
  always #3700 pclk = ~pclk;

  kinphase_logic dut (.*);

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

  task automatic expect_true(input bit condition, input string what);
    if (!condition) begin
      case_failures++;
      $display("  failure in %s at %0t: %s", case_name, $time, what);
    end
  endtask

  // -------------------------------------------------------------------------
  // Bus
  // -------------------------------------------------------------------------
  logic [DATA_WIDTH-1:0] read_data;
  logic                  bus_error;

  task automatic bus(input bit write, input int address, input logic [DATA_WIDTH-1:0] data);
    @(negedge pclk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = ADDR_WIDTH'(address);
    pwdata  = data;
    @(negedge pclk);
    penable = 1'b1;
    @(posedge pclk);
    #1;
    read_data = prdata;
    bus_error = pslverr;
    @(negedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic write_reg(input int address, input logic [DATA_WIDTH-1:0] data);
    bus(1'b1, address, data);
    expect_true(!bus_error, $sformatf("error on write to 0x%02x", address));
  endtask

  task automatic read_reg(input int address);
    bus(1'b0, address, '0);
    expect_true(!bus_error, $sformatf("error on read of 0x%02x", address));
  endtask

  task automatic expect_read(input int address, input logic [DATA_WIDTH-1:0] value, input string what);
    read_reg(address);
    expect_true(read_data === value, $sformatf("%s: 0x%08x, expected 0x%08x", what, read_data, value));
  endtask

  function automatic int lane_address(input int lane, input logic [3:0] offset);
    return int'(ADDR_LANE_BASE) + lane * int'(LANE_STRIDE) + int'(offset);
  endfunction

  function automatic int code_of(input int lane, input int k);
    return int'(code_f[LANE_CODES_WIDTH*lane + CODE_WIDTH*k +: CODE_WIDTH]);
  endfunction

  task automatic wait_pclk(input int count);
    repeat (count) @(posedge pclk);
  endtask

  // DLL_CTRL with enable set
  function automatic logic [DATA_WIDTH-1:0] dll_control(input int log2, input int preset_length,
                                                         input int release_length);
    return (DATA_WIDTH'(log2) << DLL_WINDOW_LOG2_LSB) | (DATA_WIDTH'(preset_length) << DLL_PRESET_LSB)
         | (DATA_WIDTH'(release_length) << DLL_RELEASE_LSB) | (DATA_WIDTH'(1) << DLL_ENABLE_BIT);
  endfunction

  function automatic logic [DATA_WIDTH-1:0] freq_field(input int word);
    return {{(DATA_WIDTH - FREQ_WIDTH){1'b0}}, FREQ_WIDTH'(word)};
  endfunction

  // -------------------------------------------------------------------------
  // Cases
  // -------------------------------------------------------------------------
  logic [DATA_WIDTH-1:0] status;
  int                    code_start;
  int                    code_before;
  int                    margin_steps [$];
  int                    short_frames;
  int                    preset_count;
  int                    release_count;
  int                    freq_written [8] = '{3 * FREQ_LIMIT, -3 * FREQ_LIMIT, FREQ_LIMIT, -FREQ_LIMIT,
                                              FREQ_LIMIT - 1, 1 - FREQ_LIMIT, 32767, -32768};
  int                    freq_read    [8] = '{FREQ_LIMIT, -FREQ_LIMIT, FREQ_LIMIT, -FREQ_LIMIT,
                                              FREQ_LIMIT - 1, 1 - FREQ_LIMIT, FREQ_LIMIT, -FREQ_LIMIT};

  initial begin
    {psel, penable, pwrite} = '0;
    paddr     = '0;
    pwdata    = '0;
    {low, high, lock_low, lock_high} = '0;
    q2        = 1'b0;
    q6        = 1'b1;
    dec02     = '0;
    dec13     = '0;
    dll_rst_n = 1'b0;
    lane_rst_n = '0;
    presetn   = 1'b0;
    #30000;
    presetn    = 1'b1;
    dll_rst_n  = 1'b1;
    lane_rst_n = '1;
    wait_pclk(4);

    begin_case("reset_values");
    expect_read(ADDR_ID,         ID_VALUE,       "ID");
    expect_read(ADDR_DLL_CTRL,   DLL_CTRL_RESET, "DLL_CTRL");
    expect_read(ADDR_DLL_PUMP,   DLL_PUMP_RESET, "DLL_PUMP");
    expect_read(ADDR_DLL_STATUS, 32'h0000_3008,  "DLL_STATUS");
    for (int lane = 0; lane < LANE_COUNT; lane++) begin
      expect_read(lane_address(lane, OFFSET_LANE_CTRL),   LANE_CTRL_RESET,       "LANE_CTRL");
      expect_read(lane_address(lane, OFFSET_LANE_FREQ),   LANE_FREQ_RESET,       "LANE_FREQ");
      expect_read(lane_address(lane, OFFSET_LANE_STATUS), 32'h0000_0000,         "LANE_STATUS");
      expect_read(lane_address(lane, OFFSET_LANE_CODE),   32'h6040_2000,         "LANE_CODE");
    end
    expect_true(pready, "pready");
    end_case();

    begin_case("read_back");
    write_reg(ADDR_DLL_PUMP, 32'hFFFF_FF4E);
    expect_read(ADDR_DLL_PUMP, 32'h0000_004E, "DLL_PUMP masked");
    write_reg(lane_address(2, OFFSET_LANE_FREQ), 32'hABCD_FDF4);
    expect_read(lane_address(2, OFFSET_LANE_FREQ), 32'h0000_FDF4, "LANE_FREQ masked");
    write_reg(lane_address(2, OFFSET_LANE_FREQ), 32'h0);
    write_reg(lane_address(1, OFFSET_LANE_CTRL), 32'hFFFF_FFFA);
    expect_read(lane_address(1, OFFSET_LANE_CTRL), 32'h0000_7F02, "LANE_CTRL masked");
    write_reg(lane_address(1, OFFSET_LANE_CTRL), 32'h0);
    end_case();

    begin_case("bus_errors");
    bus(1'b1, ADDR_ID, 32'h0);
    expect_true(bus_error, "write to ID");
    bus(1'b1, ADDR_DLL_STATUS, 32'hFFFF_FFFF);
    expect_true(bus_error, "write to DLL_STATUS");
    bus(1'b1, lane_address(3, OFFSET_LANE_CODE), 32'h0);
    expect_true(bus_error, "write to LANE_CODE");
    bus(1'b0, 'h60, 32'h0);
    expect_true(bus_error, "read past the margin registers");
    bus(1'b1, ADDR_DLL_CTRL + 1, 32'hFF);
    expect_true(bus_error, "unaligned write");
    expect_read(ADDR_DLL_CTRL, DLL_CTRL_RESET, "DLL_CTRL after the unaligned write");
    end_case();

    begin_case("dll_start");
    write_reg(ADDR_DLL_PUMP, 32'h0000_00E4);
    write_reg(ADDR_DLL_CTRL, dll_control(4, PRESET_CYCLES, RELEASE_CYCLES) | (32'd2 << DLL_OVERRIDE_BAND_LSB)
                             | (32'd1 << DLL_OVERRIDE_EN_BIT));
    wait_pclk(6);
    expect_true(bias_en && band == 2'd2 && pump == 2'd2, "started at the override band with its pump setting");
    read_reg(ADDR_DLL_STATUS);
    expect_true(read_data[STATUS_BIAS_EN_BIT] && read_data[STATUS_BAND_LSB +: 2] == 2'd2
                && read_data[STATUS_PUMP_LSB +: 2] == 2'd2, $sformatf("status 0x%08x", read_data));
    end_case();

    begin_case("dll_lock");
    wait (locked);
    wait_pclk(8);
    read_reg(ADDR_DLL_STATUS);
    expect_true(read_data[STATUS_LOCKED_BIT] && read_data[STATUS_ARM_BIT] && !read_data[STATUS_PRESET_BIT],
                $sformatf("status at lock 0x%08x", read_data));
    @(negedge dll_clk);
    low = 1'b1;
    @(negedge dll_clk);
    low = 1'b0;
    wait_pclk(8);
    read_reg(ADDR_DLL_STATUS);
    expect_true(read_data[STATUS_LOSS_BIT] && read_data[STATUS_RESTARTS_LSB +: 8] == 8'd1
                && read_data[STATUS_BAND_LSB +: 2] == 2'd0, $sformatf("status after loss 0x%08x", read_data));
    write_reg(ADDR_DLL_CTRL, DLL_CTRL_RESET);
    wait_pclk(6);
    expect_true(!bias_en && preset && !locked, "idle after enable is cleared");
    end_case();

    begin_case("lane_phase");
    write_reg(lane_address(2, OFFSET_LANE_CTRL), (32'd40 << LANE_PHASE_LSB) | 32'd1);
    wait_pclk(40);
    for (int lane = 0; lane < LANE_COUNT; lane++) begin
      for (int k = 0; k < SHIFTER_COUNT; k++) begin
        expect_true(code_of(lane, k) == ((lane == 2 ? 40 : 0) + 32 * k) % 128,
                    $sformatf("lane %0d shifter %0d code %0d", lane, k, code_of(lane, k)));
      end
    end
    expect_read(lane_address(2, OFFSET_LANE_CODE), 32'h0868_4828, "LANE_CODE of lane 2");
    expect_read(lane_address(0, OFFSET_LANE_CODE), 32'h6040_2000, "LANE_CODE of lane 0");
    end_case();

    begin_case("lane_trim");
    dec02[3] = 1'b1;
    write_reg(lane_address(3, OFFSET_LANE_CTRL), 32'h0000_0003);
    wait_pclk(30);
    expect_read(lane_address(3, OFFSET_LANE_STATUS), 32'h0000_013F, "one trim step on each pair of lane 3");
    expect_true(fine_f == 16'hC000, $sformatf("fine_f 0x%04x after half-code steps of -1 and +1 on lane 3", fine_f));
    expect_true(code_of(3, 2) == 63 && code_of(3, 3) == 96,
                $sformatf("lane 3 shifters 2 and 3 at codes %0d and %0d", code_of(3, 2), code_of(3, 3)));
    expect_read(lane_address(3, OFFSET_LANE_CODE), 32'h603F_2000, "LANE_CODE of lane 3");
    end_case();

    // words past one code an update are stored at that limit, and the lane
    // steps at what is read back
    begin_case("lane_freq_limit");
    foreach (freq_written[w]) begin
      write_reg(lane_address(1, OFFSET_LANE_FREQ), freq_field(freq_written[w]));
      expect_read(lane_address(1, OFFSET_LANE_FREQ), freq_field(freq_read[w]),
                  $sformatf("LANE_FREQ after writing %0d", freq_written[w]));
    end
    write_reg(lane_address(1, OFFSET_LANE_FREQ), freq_field(3 * FREQ_LIMIT));
    write_reg(lane_address(1, OFFSET_LANE_CTRL), 32'h0000_0001);
    wait_pclk(20);
    @(negedge lane_clk[1]);
    #100;
    code_start = code_of(1, 0);
    repeat (40) @(negedge lane_clk[1]);
    #100;
    expect_true(code_of(1, 0) == (code_start + 40) % 128,
                $sformatf("lane 1 moved from code %0d to %0d in 40 updates", code_start, code_of(1, 0)));
    write_reg(lane_address(1, OFFSET_LANE_FREQ), 32'h0);
    wait_pclk(20);
    code_start = code_of(1, 0);
    wait_pclk(20);
    expect_true(code_of(1, 0) == code_start, "lane 1 still stepping after its word returned to zero");
    write_reg(lane_address(1, OFFSET_LANE_CTRL), 32'h0);
    end_case();

    begin_case("lane_every");
    write_reg(lane_address(1, OFFSET_LANE_CTRL), 32'h0000_0004);
    wait_pclk(4);
    expect_true(every == 4'b0010, $sformatf("every %b", every));
    end_case();

    // sequencer lengths of 0 are stored as 1, and a preset and release of
    // one cycle each reach the controller
    begin_case("dll_lengths");
    write_reg(ADDR_DLL_CTRL, dll_control(4, 0, 0) & ~32'd1);
    expect_read(ADDR_DLL_CTRL, dll_control(4, 1, 1) & ~32'd1, "DLL_CTRL with lengths of 0");
    write_reg(ADDR_DLL_CTRL, dll_control(4, 15, 3) & ~32'd1);
    expect_read(ADDR_DLL_CTRL, dll_control(4, 15, 3) & ~32'd1, "DLL_CTRL with the longest lengths");
    write_reg(ADDR_DLL_CTRL, dll_control(4, 1, 1));
    wait (bias_en);
    preset_count  = 0;
    release_count = 0;
    while (preset && preset_count < 64) begin
      @(posedge dll_clk);
      #100;
      preset_count++;
    end
    while (!arm && release_count < 64) begin
      @(posedge dll_clk);
      #100;
      release_count++;
    end
    expect_true(preset_count == 1 && release_count == 1,
                $sformatf("preset for %0d cycles and release for %0d, expected 1 and 1",
                          preset_count, release_count));
    write_reg(ADDR_DLL_CTRL, DLL_CTRL_RESET);
    wait_pclk(6);
    expect_true(!bias_en && preset, "idle after enable is cleared");
    end_case();

    // a bus reset alone must still reach the DLL, after an odd and an even
    // number of transfers
    begin_case("bus_reset_alone");
    for (int transfers = 1; transfers <= 2; transfers++) begin
      write_reg(ADDR_DLL_CTRL, DLL_CTRL_RESET | 32'd1);
      wait_pclk(6);
      if (transfers == 2) begin
        write_reg(ADDR_DLL_PUMP, 32'h0000_00FF);
        wait_pclk(6);
      end
      expect_true(bias_en, "DLL started");
      @(negedge pclk);
      presetn = 1'b0;
      @(negedge pclk);
      presetn = 1'b1;
      wait_pclk(10);
      expect_true(!bias_en && preset, $sformatf("DLL idle after a bus reset (%0d transfers)", transfers));
      expect_read(ADDR_DLL_CTRL, DLL_CTRL_RESET, "DLL_CTRL after a bus reset");
    end
    end_case();

    // a DLL reset alone must refresh the status
    begin_case("dll_reset_alone");
    write_reg(ADDR_DLL_CTRL, DLL_CTRL_RESET | 32'd1);
    wait_pclk(6);
    read_reg(ADDR_DLL_STATUS);
    expect_true(read_data[STATUS_BIAS_EN_BIT], "status shows the DLL running");
    write_reg(ADDR_DLL_CTRL, DLL_CTRL_RESET);
    @(negedge dll_clk);
    dll_rst_n = 1'b0;
    wait_pclk(3);
    @(posedge dll_clk);
    #100;
    dll_rst_n = 1'b1;
    wait_pclk(10);
    expect_read(ADDR_DLL_STATUS, 32'h0000_3008, "DLL_STATUS after a DLL reset");
    end_case();

    // A burst of four frames two codes short on lane 0, then a start on the
    // disabled lane 1, which is refused. The burst is too short for a read to
    // catch busy, so taken and done are read after it.
    begin_case("lane_margin");
    write_reg(lane_address(0, OFFSET_LANE_CTRL), 32'h0000_0001);
    wait_pclk(20);
    code_start = code_of(0, 0);
    margin_steps.delete();
    fork
      repeat (40) begin
        code_before = code_of(0, 0);
        @(negedge lane_clk[0]);
        #100;
        if (code_of(0, 0) != code_before) margin_steps.push_back(((code_of(0, 0) - code_before + 192) % 128) - 64);
      end
    join_none
    write_reg(ADDR_MARGIN_BASE, (32'd1 << MARGIN_START_BIT) | (32'd2 << MARGIN_DELTA_LSB) | 32'd4);
    expect_read(ADDR_MARGIN_BASE, (32'd1 << MARGIN_REQUEST_BIT) | (32'd2 << MARGIN_DELTA_LSB) | 32'd4,
                "LANE_MARGIN of lane 0 after the start");
    wait fork;
    short_frames = 0;
    foreach (margin_steps[i]) if (margin_steps[i] == -2) short_frames++;
    expect_true(margin_steps.size() == 5 && short_frames == 4 && margin_steps[4] == 8,
                $sformatf("lane 0 took %0d steps, %0d of them -2, expected four of -2 and one of +8",
                          margin_steps.size(), short_frames));
    expect_true(code_of(0, 0) == code_start, $sformatf("lane 0 at %0d after the burst, from %0d",
                                                      code_of(0, 0), code_start));
    wait_pclk(8);
    expect_read(lane_address(0, OFFSET_LANE_STATUS), (32'd1 << LANE_TAKEN_BIT) | (32'd1 << LANE_DONE_BIT),
                "LANE_STATUS of lane 0 after the burst");
    write_reg(ADDR_MARGIN_BASE + MARGIN_STRIDE, (32'd1 << MARGIN_START_BIT) | (32'd2 << MARGIN_DELTA_LSB) | 32'd4);
    wait_pclk(12);
    expect_read(lane_address(1, OFFSET_LANE_STATUS), (32'd1 << LANE_TAKEN_BIT) | (32'd1 << LANE_REFUSED_BIT),
                "LANE_STATUS of the disabled lane 1 after a start");
    write_reg(ADDR_MARGIN_BASE + 3 * MARGIN_STRIDE, 32'hFFFF_FFFF);
    expect_read(ADDR_MARGIN_BASE + 3 * MARGIN_STRIDE, 32'h0002_070F, "LANE_MARGIN of lane 3 masked");
    write_reg(ADDR_MARGIN_BASE + 3 * MARGIN_STRIDE, 32'h0000_0000);
    expect_read(ADDR_MARGIN_BASE + 3 * MARGIN_STRIDE, 32'h0002_0000, "LANE_MARGIN of lane 3 without a start");
    end_case();

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish(0);
  end

endmodule
