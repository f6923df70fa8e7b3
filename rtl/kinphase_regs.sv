// ---------------------------------------------------------------------------
// kinphase_regs.sv     APB register block and clock crossings
// ---------------------------------------------------------------------------
module kinphase_regs
  import kinphase_pkg::*;
(
  // bus
  input  logic                                     pclk,
  input  logic                                     presetn,
  input  logic                                     psel,
  input  logic                                     penable,
  input  logic                                     pwrite,
  input  logic [ADDR_WIDTH-1:0]                    paddr,
  input  logic [DATA_WIDTH-1:0]                    pwdata,
  output logic [DATA_WIDTH-1:0]                    prdata,
  output logic                                     pready,
  output logic                                     pslverr,

  // DLL domain
  input  logic                                     dll_clk,
  input  logic                                     dll_rst_n,
  output logic                                     dll_enable,
  output logic                                     dll_override_en,
  output logic [BAND_WIDTH-1:0]                    dll_override_band,
  output logic [BAND_COUNT*PUMP_WIDTH-1:0]         dll_pump_by_band,
  output logic [WINDOW_LOG2_WIDTH-1:0]             dll_window_log2,
  output logic [PRESET_WIDTH-1:0]                  dll_preset_cycles,
  output logic [RELEASE_WIDTH-1:0]                 dll_release_cycles,
  input  logic [BAND_WIDTH-1:0]                    dll_band,
  input  logic [PUMP_WIDTH-1:0]                    dll_pump,
  input  logic                                     dll_bias_en,
  input  logic                                     dll_preset,
  input  logic                                     dll_arm,
  input  logic                                     dll_locked,
  input  logic                                     dll_loss,
  input  logic                                     dll_cal_fail,
  input  logic [RESTART_WIDTH-1:0]                 dll_restarts,

  // lane domains, lane L in slice L
  input  logic [LANE_COUNT-1:0]                    lane_clk,
  input  logic [LANE_COUNT-1:0]                    lane_rst_n,
  output logic [LANE_COUNT-1:0]                    lane_enable,
  output logic [LANE_COUNT-1:0]                    lane_trim_en,
  output logic [LANE_COUNT-1:0]                    lane_every,
  output logic [LANE_COUNT*CODE_WIDTH-1:0]         lane_phase,
  output logic [LANE_COUNT*FREQ_WIDTH-1:0]         lane_freq_word,
  output logic [LANE_COUNT-1:0]                    lane_margin_request,
  output logic [LANE_COUNT*MARGIN_COUNT_WIDTH-1:0] lane_margin_count,
  output logic [LANE_COUNT*MARGIN_DELTA_WIDTH-1:0] lane_margin_delta,
  input  logic [LANE_COUNT*TRIM_WIDTH-1:0]         lane_trim02,
  input  logic [LANE_COUNT*TRIM_WIDTH-1:0]         lane_trim13,
  input  logic [LANE_COUNT-1:0]                    lane_margin_busy,
  input  logic [LANE_COUNT-1:0]                    lane_margin_taken,
  input  logic [LANE_COUNT-1:0]                    lane_margin_done,
  input  logic [LANE_COUNT-1:0]                    lane_margin_refused,
  input  logic [LANE_COUNT*LANE_CODES_WIDTH-1:0]   lane_code_f
);

  // -------------------------------------------------------------------------
  // Address decode
  // -------------------------------------------------------------------------
  localparam int LANE_INDEX_WIDTH = $clog2(LANE_COUNT);

  logic                        aligned;
  logic                        lane_hit;
  logic [LANE_INDEX_WIDTH-1:0] lane_index;
  logic [3:0]                  lane_offset;
  logic [5:0]                  lane_address;
  logic                        margin_hit;
  logic [LANE_INDEX_WIDTH-1:0] margin_index;

  assign aligned        = (paddr[1:0] == 2'b00);
  assign lane_address   = 6'(paddr - ADDR_LANE_BASE);
  assign lane_hit       = (paddr >= ADDR_LANE_BASE)
                       && (paddr < ADDR_LANE_BASE + ADDR_WIDTH'(LANE_COUNT) * LANE_STRIDE);
  assign lane_index     = lane_address[4 +: LANE_INDEX_WIDTH];
  assign lane_offset    = lane_address[3:0];
  assign margin_hit     = (paddr >= ADDR_MARGIN_BASE)
                       && (paddr < ADDR_MARGIN_BASE + ADDR_WIDTH'(LANE_COUNT) * MARGIN_STRIDE);
  assign margin_index   = LANE_INDEX_WIDTH'((paddr - ADDR_MARGIN_BASE) >> 2);

  // -------------------------------------------------------------------------
  // Applied values
  // -------------------------------------------------------------------------
  // Each register holds what the logic applies, so that a read shows it. A
  // sequencer length of 0 is stored as 1, and a frequency word past one code
  // an update is stored at that limit, which leaves a phase write and the
  // code carry of a trim step a code of headroom under the step limit.
  localparam logic signed [FREQ_WIDTH-1:0] FREQ_MAX = FREQ_WIDTH'(FREQ_LIMIT);
  localparam logic signed [FREQ_WIDTH-1:0] FREQ_MIN = -FREQ_MAX;

  logic [PRESET_WIDTH-1:0]      preset_written;
  logic [RELEASE_WIDTH-1:0]     release_written;
  logic [DATA_WIDTH-1:0]        dll_ctrl_written;
  logic signed [FREQ_WIDTH-1:0] freq_written;
  logic signed [FREQ_WIDTH-1:0] freq_applied;
  logic [DATA_WIDTH-1:0]        lane_freq_written;

  assign preset_written   = pwdata[DLL_PRESET_LSB +: PRESET_WIDTH];
  assign release_written  = pwdata[DLL_RELEASE_LSB +: RELEASE_WIDTH];
  assign dll_ctrl_written = (pwdata & DLL_CTRL_MASK)
                          | (DATA_WIDTH'(preset_written == '0)  << DLL_PRESET_LSB)
                          | (DATA_WIDTH'(release_written == '0) << DLL_RELEASE_LSB);

  assign freq_written      = $signed(pwdata[LANE_FREQ_LSB +: FREQ_WIDTH]);
  assign freq_applied      = (freq_written > FREQ_MAX) ? FREQ_MAX
                           : (freq_written < FREQ_MIN) ? FREQ_MIN
                           : freq_written;
  assign lane_freq_written = DATA_WIDTH'($unsigned(freq_applied)) << LANE_FREQ_LSB;

  // -------------------------------------------------------------------------
  // Configuration registers
  // -------------------------------------------------------------------------
  logic [DATA_WIDTH-1:0] dll_ctrl_reg;
  logic [DATA_WIDTH-1:0] dll_pump_reg;
  logic [DATA_WIDTH-1:0] lane_ctrl_reg   [LANE_COUNT];
  logic [DATA_WIDTH-1:0] lane_freq_reg   [LANE_COUNT];
  logic [DATA_WIDTH-1:0] lane_margin_reg [LANE_COUNT];
  logic                  write;

  assign write = psel && penable && pwrite && !pslverr;

  // A margin start flips the request bit, which the lane sees as a change
  // after the crossing. Two starts inside one transfer cancel, so software
  // waits for the lane's taken bit to match before it starts again.
  function automatic logic [DATA_WIDTH-1:0] margin_written(input logic [DATA_WIDTH-1:0] data,
                                                           input logic [DATA_WIDTH-1:0] now);
    logic request;
    request = now[MARGIN_REQUEST_BIT] ^ data[MARGIN_START_BIT];
    return (data & LANE_MARGIN_MASK) | (DATA_WIDTH'(request) << MARGIN_REQUEST_BIT);
  endfunction

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      dll_ctrl_reg <= DLL_CTRL_RESET;
      dll_pump_reg <= DLL_PUMP_RESET;
      for (int lane = 0; lane < LANE_COUNT; lane++) begin
        lane_ctrl_reg[lane]   <= LANE_CTRL_RESET;
        lane_freq_reg[lane]   <= LANE_FREQ_RESET;
        lane_margin_reg[lane] <= LANE_MARGIN_RESET;
      end
    end else if (write) begin
      if (paddr == ADDR_DLL_CTRL) dll_ctrl_reg <= dll_ctrl_written;
      if (paddr == ADDR_DLL_PUMP) dll_pump_reg <= pwdata & DLL_PUMP_MASK;
      if (lane_hit && lane_offset == OFFSET_LANE_CTRL) lane_ctrl_reg[lane_index] <= pwdata & LANE_CTRL_MASK;
      if (lane_hit && lane_offset == OFFSET_LANE_FREQ) lane_freq_reg[lane_index] <= lane_freq_written;
      if (margin_hit) lane_margin_reg[margin_index] <= margin_written(pwdata, lane_margin_reg[margin_index]);
    end
  end

  // -------------------------------------------------------------------------
  // DLL crossings
  // -------------------------------------------------------------------------
  // Status words are assembled in register layout in their own domain, so
  // that the transfer's reset is the register's reset.
  localparam int DLL_PUMP_WIDTH   = BAND_COUNT * PUMP_WIDTH;
  localparam int DLL_CONFIG_WIDTH = DLL_PUMP_WIDTH + DLL_CTRL_WIDTH;

  logic [DLL_CONFIG_WIDTH-1:0] dll_config;
  logic [DATA_WIDTH-1:0]       dll_status_source;
  logic [DATA_WIDTH-1:0]       dll_status_word;

  kinphase_xfer #(
    .WIDTH (DLL_CONFIG_WIDTH),
    .RESET ({DLL_PUMP_RESET[DLL_PUMP_WIDTH-1:0], DLL_CTRL_RESET[DLL_CTRL_WIDTH-1:0]})
  ) dll_config_xfer (
    .src_clk   (pclk),
    .src_rst_n (presetn),
    .src_data  ({dll_pump_reg[DLL_PUMP_WIDTH-1:0], dll_ctrl_reg[DLL_CTRL_WIDTH-1:0]}),
    .dst_clk   (dll_clk),
    .dst_rst_n (dll_rst_n),
    .dst_data  (dll_config)
  );

  assign dll_enable         = dll_config[DLL_ENABLE_BIT];
  assign dll_override_en    = dll_config[DLL_OVERRIDE_EN_BIT];
  assign dll_override_band  = dll_config[DLL_OVERRIDE_BAND_LSB +: BAND_WIDTH];
  assign dll_window_log2    = dll_config[DLL_WINDOW_LOG2_LSB +: WINDOW_LOG2_WIDTH];
  assign dll_preset_cycles  = dll_config[DLL_PRESET_LSB +: PRESET_WIDTH];
  assign dll_release_cycles = dll_config[DLL_RELEASE_LSB +: RELEASE_WIDTH];
  assign dll_pump_by_band   = dll_config[DLL_CTRL_WIDTH +: DLL_PUMP_WIDTH];

  assign dll_status_source = (DATA_WIDTH'(dll_locked)   << STATUS_LOCKED_BIT)
                           | (DATA_WIDTH'(dll_loss)     << STATUS_LOSS_BIT)
                           | (DATA_WIDTH'(dll_cal_fail) << STATUS_CAL_FAIL_BIT)
                           | (DATA_WIDTH'(dll_preset)   << STATUS_PRESET_BIT)
                           | (DATA_WIDTH'(dll_arm)      << STATUS_ARM_BIT)
                           | (DATA_WIDTH'(dll_bias_en)  << STATUS_BIAS_EN_BIT)
                           | (DATA_WIDTH'(dll_band)     << STATUS_BAND_LSB)
                           | (DATA_WIDTH'(dll_pump)     << STATUS_PUMP_LSB)
                           | (DATA_WIDTH'(dll_restarts) << STATUS_RESTARTS_LSB);

  kinphase_xfer #(
    .WIDTH (DATA_WIDTH),
    .RESET (DLL_STATUS_RESET)
  ) dll_status_xfer (
    .src_clk   (dll_clk),
    .src_rst_n (dll_rst_n),
    .src_data  (dll_status_source),
    .dst_clk   (pclk),
    .dst_rst_n (presetn),
    .dst_data  (dll_status_word)
  );

  // -------------------------------------------------------------------------
  // Lane crossings
  // -------------------------------------------------------------------------
  // Lane-side flops here use the rising edge of the lane clock, half a cycle
  // away from the lane controller's falling edge, which leaves half a frame
  // cycle for each path between them.
  localparam int MARGIN_CONFIG_WIDTH = 1 + MARGIN_COUNT_WIDTH + MARGIN_DELTA_WIDTH;
  localparam int LANE_CONFIG_WIDTH   = 3 + CODE_WIDTH + FREQ_WIDTH + MARGIN_CONFIG_WIDTH;
  localparam int MARGIN_CONFIG_LSB   = 3 + CODE_WIDTH + FREQ_WIDTH;

  logic [DATA_WIDTH-1:0] lane_status_word [LANE_COUNT];
  logic [DATA_WIDTH-1:0] lane_code_word   [LANE_COUNT];

  for (genvar lane = 0; lane < LANE_COUNT; lane++) begin : lane_domain
    logic [LANE_CONFIG_WIDTH-1:0] config_word;
    logic [LANE_CODES_WIDTH-1:0]  codes;
    logic [DATA_WIDTH-1:0]        status_source;
    logic [DATA_WIDTH-1:0]        code_source;

    // The configuration word lands on the lane controller's own falling
    // edge, so that its paths into the controller have a whole lane cycle.
    kinphase_xfer #(
      .WIDTH (LANE_CONFIG_WIDTH),
      .RESET ({LANE_MARGIN_RESET[MARGIN_REQUEST_BIT],
               LANE_MARGIN_RESET[MARGIN_DELTA_LSB +: MARGIN_DELTA_WIDTH],
               LANE_MARGIN_RESET[MARGIN_COUNT_LSB +: MARGIN_COUNT_WIDTH],
               LANE_FREQ_RESET[LANE_FREQ_LSB +: FREQ_WIDTH],
               LANE_CTRL_RESET[LANE_PHASE_LSB +: CODE_WIDTH],
               LANE_CTRL_RESET[LANE_EVERY_BIT],
               LANE_CTRL_RESET[LANE_TRIM_EN_BIT],
               LANE_CTRL_RESET[LANE_ENABLE_BIT]})
    ) config_xfer (
      .src_clk   (pclk),
      .src_rst_n (presetn),
      .src_data  ({lane_margin_reg[lane][MARGIN_REQUEST_BIT],
                   lane_margin_reg[lane][MARGIN_DELTA_LSB +: MARGIN_DELTA_WIDTH],
                   lane_margin_reg[lane][MARGIN_COUNT_LSB +: MARGIN_COUNT_WIDTH],
                   lane_freq_reg[lane][LANE_FREQ_LSB +: FREQ_WIDTH],
                   lane_ctrl_reg[lane][LANE_PHASE_LSB +: CODE_WIDTH],
                   lane_ctrl_reg[lane][LANE_EVERY_BIT],
                   lane_ctrl_reg[lane][LANE_TRIM_EN_BIT],
                   lane_ctrl_reg[lane][LANE_ENABLE_BIT]}),
      .dst_clk   (~lane_clk[lane]),
      .dst_rst_n (lane_rst_n[lane]),
      .dst_data  (config_word)
    );

    assign lane_enable[lane]                             = config_word[0];
    assign lane_trim_en[lane]                            = config_word[1];
    assign lane_every[lane]                              = config_word[2];
    assign lane_phase[lane*CODE_WIDTH +: CODE_WIDTH]     = config_word[3 +: CODE_WIDTH];
    assign lane_freq_word[lane*FREQ_WIDTH +: FREQ_WIDTH] = config_word[3 + CODE_WIDTH +: FREQ_WIDTH];

    assign lane_margin_count[lane*MARGIN_COUNT_WIDTH +: MARGIN_COUNT_WIDTH] =
      config_word[MARGIN_CONFIG_LSB +: MARGIN_COUNT_WIDTH];
    assign lane_margin_delta[lane*MARGIN_DELTA_WIDTH +: MARGIN_DELTA_WIDTH] =
      config_word[MARGIN_CONFIG_LSB + MARGIN_COUNT_WIDTH +: MARGIN_DELTA_WIDTH];
    assign lane_margin_request[lane] = config_word[LANE_CONFIG_WIDTH - 1];

    assign codes = lane_code_f[lane*LANE_CODES_WIDTH +: LANE_CODES_WIDTH];

    assign status_source = (DATA_WIDTH'(lane_trim02[lane*TRIM_WIDTH +: TRIM_WIDTH]) << LANE_TRIM02_LSB)
                         | (DATA_WIDTH'(lane_trim13[lane*TRIM_WIDTH +: TRIM_WIDTH]) << LANE_TRIM13_LSB)
                         | (DATA_WIDTH'(lane_margin_busy[lane])    << LANE_BUSY_BIT)
                         | (DATA_WIDTH'(lane_margin_taken[lane])   << LANE_TAKEN_BIT)
                         | (DATA_WIDTH'(lane_margin_done[lane])    << LANE_DONE_BIT)
                         | (DATA_WIDTH'(lane_margin_refused[lane]) << LANE_REFUSED_BIT);

    assign code_source = (DATA_WIDTH'(codes[0              +: CODE_WIDTH]) << 0)
                       | (DATA_WIDTH'(codes[CODE_WIDTH     +: CODE_WIDTH]) << LANE_CODE_STRIDE)
                       | (DATA_WIDTH'(codes[2 * CODE_WIDTH +: CODE_WIDTH]) << (2 * LANE_CODE_STRIDE))
                       | (DATA_WIDTH'(codes[3 * CODE_WIDTH +: CODE_WIDTH]) << (3 * LANE_CODE_STRIDE));

    kinphase_xfer #(
      .WIDTH (2 * DATA_WIDTH),
      .RESET ({LANE_CODE_RESET, LANE_STATUS_RESET})
    ) status_xfer (
      .src_clk   (lane_clk[lane]),
      .src_rst_n (lane_rst_n[lane]),
      .src_data  ({code_source, status_source}),
      .dst_clk   (pclk),
      .dst_rst_n (presetn),
      .dst_data  ({lane_code_word[lane], lane_status_word[lane]})
    );
  end

  // -------------------------------------------------------------------------
  // Read data and errors
  // -------------------------------------------------------------------------
  // Unmapped or misaligned addresses, and writes to read-only registers,
  // answer with pslverr and leave every register unchanged.
  always_comb begin
    prdata  = '0;
    pslverr = 1'b0;

    if (!aligned) begin
      pslverr = 1'b1;
    end else if (paddr == ADDR_ID) begin
      prdata  = ID_VALUE;
      pslverr = pwrite;
    end else if (paddr == ADDR_DLL_CTRL) begin
      prdata  = dll_ctrl_reg;
    end else if (paddr == ADDR_DLL_PUMP) begin
      prdata  = dll_pump_reg;
    end else if (paddr == ADDR_DLL_STATUS) begin
      prdata  = dll_status_word;
      pslverr = pwrite;
    end else if (lane_hit) begin
      case (lane_offset)
        OFFSET_LANE_CTRL:   prdata = lane_ctrl_reg[lane_index];
        OFFSET_LANE_FREQ:   prdata = lane_freq_reg[lane_index];
        OFFSET_LANE_STATUS: begin
          prdata  = lane_status_word[lane_index];
          pslverr = pwrite;
        end
        OFFSET_LANE_CODE: begin
          prdata  = lane_code_word[lane_index];
          pslverr = pwrite;
        end
        default: pslverr = 1'b1;
      endcase
    end else if (margin_hit) begin
      prdata = lane_margin_reg[margin_index];
    end else begin
      pslverr = 1'b1;
    end

    if (!psel) pslverr = 1'b0;
  end

  assign pready = 1'b1;

endmodule
