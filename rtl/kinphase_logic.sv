// ---------------------------------------------------------------------------
// kinphase_logic.sv    logic top: DLL controller, lanes, registers
// ---------------------------------------------------------------------------
module kinphase_logic
  import kinphase_pkg::*;
(
  // clocks and resets
  input  logic                                   dll_clk,
  input  logic                                   dll_rst_n,
  input  logic [LANE_COUNT-1:0]                  lane_clk,
  input  logic [LANE_COUNT-1:0]                  lane_rst_n,
  input  logic                                   pclk,
  input  logic                                   presetn,

  // register bus
  input  logic                                   psel,
  input  logic                                   penable,
  input  logic                                   pwrite,
  input  logic [ADDR_WIDTH-1:0]                  paddr,
  input  logic [DATA_WIDTH-1:0]                  pwdata,
  output logic [DATA_WIDTH-1:0]                  prdata,
  output logic                                   pready,
  output logic                                   pslverr,

  // window comparators and tap sampler
  input  logic                                   low,
  input  logic                                   high,
  input  logic                                   lock_low,
  input  logic                                   lock_high,
  input  logic                                   q2,
  input  logic                                   q6,

  // DLL controls and flags
  output logic [BAND_WIDTH-1:0]                  band,
  output logic [PUMP_WIDTH-1:0]                  pump,
  output logic                                   bias_en,
  output logic                                   preset,
  output logic                                   arm,
  output logic                                   locked,
  output logic                                   loss,
  output logic                                   cal_fail,

  // lanes, lane L in slice L
  input  logic [LANE_COUNT-1:0]                  dec02,
  input  logic [LANE_COUNT-1:0]                  dec13,
  output logic [LANE_COUNT*LANE_CODES_WIDTH-1:0] code_t,
  output logic [LANE_COUNT*LANE_CODES_WIDTH-1:0] code_f,
  output logic [LANE_COUNT*SHIFTER_COUNT-1:0]    fine_t,
  output logic [LANE_COUNT*SHIFTER_COUNT-1:0]    fine_f,
  output logic [LANE_COUNT-1:0]                  every
);

  // -------------------------------------------------------------------------
  // Register block
  // -------------------------------------------------------------------------
  logic                                     dll_enable;
  logic                                     dll_override_en;
  logic [BAND_WIDTH-1:0]                    dll_override_band;
  logic [BAND_COUNT*PUMP_WIDTH-1:0]         dll_pump_by_band;
  logic [WINDOW_LOG2_WIDTH-1:0]             dll_window_log2;
  logic [PRESET_WIDTH-1:0]                  dll_preset_cycles;
  logic [RELEASE_WIDTH-1:0]                 dll_release_cycles;
  logic [RESTART_WIDTH-1:0]                 restarts;

  logic [LANE_COUNT-1:0]                    lane_enable;
  logic [LANE_COUNT-1:0]                    lane_trim_en;
  logic [LANE_COUNT-1:0]                    lane_every;
  logic [LANE_COUNT*CODE_WIDTH-1:0]         lane_phase;
  logic [LANE_COUNT*FREQ_WIDTH-1:0]         lane_freq_word;
  logic [LANE_COUNT*TRIM_WIDTH-1:0]         lane_trim02;
  logic [LANE_COUNT*TRIM_WIDTH-1:0]         lane_trim13;
  logic [LANE_COUNT-1:0]                    lane_margin_request;
  logic [LANE_COUNT*MARGIN_COUNT_WIDTH-1:0] lane_margin_count;
  logic [LANE_COUNT*MARGIN_DELTA_WIDTH-1:0] lane_margin_delta;
  logic [LANE_COUNT-1:0]                    lane_margin_busy;
  logic [LANE_COUNT-1:0]                    lane_margin_taken;
  logic [LANE_COUNT-1:0]                    lane_margin_done;
  logic [LANE_COUNT-1:0]                    lane_margin_refused;

  kinphase_regs registers (
    .pclk                (pclk),
    .presetn             (presetn),
    .psel                (psel),
    .penable             (penable),
    .pwrite              (pwrite),
    .paddr               (paddr),
    .pwdata              (pwdata),
    .prdata              (prdata),
    .pready              (pready),
    .pslverr             (pslverr),
    .dll_clk             (dll_clk),
    .dll_rst_n           (dll_rst_n),
    .dll_enable          (dll_enable),
    .dll_override_en     (dll_override_en),
    .dll_override_band   (dll_override_band),
    .dll_pump_by_band    (dll_pump_by_band),
    .dll_window_log2     (dll_window_log2),
    .dll_preset_cycles   (dll_preset_cycles),
    .dll_release_cycles  (dll_release_cycles),
    .dll_band            (band),
    .dll_pump            (pump),
    .dll_bias_en         (bias_en),
    .dll_preset          (preset),
    .dll_arm             (arm),
    .dll_locked          (locked),
    .dll_loss            (loss),
    .dll_cal_fail        (cal_fail),
    .dll_restarts        (restarts),
    .lane_clk            (lane_clk),
    .lane_rst_n          (lane_rst_n),
    .lane_enable         (lane_enable),
    .lane_trim_en        (lane_trim_en),
    .lane_every          (lane_every),
    .lane_phase          (lane_phase),
    .lane_freq_word      (lane_freq_word),
    .lane_margin_request (lane_margin_request),
    .lane_margin_count   (lane_margin_count),
    .lane_margin_delta   (lane_margin_delta),
    .lane_trim02         (lane_trim02),
    .lane_trim13         (lane_trim13),
    .lane_margin_busy    (lane_margin_busy),
    .lane_margin_taken   (lane_margin_taken),
    .lane_margin_done    (lane_margin_done),
    .lane_margin_refused (lane_margin_refused),
    .lane_code_f         (code_f)
  );

  // -------------------------------------------------------------------------
  // DLL controller
  // -------------------------------------------------------------------------
  dll_ctrl dll (
    .clk            (dll_clk),
    .rst_n          (dll_rst_n),
    .enable         (dll_enable),
    .override_en    (dll_override_en),
    .override_band  (dll_override_band),
    .pump_by_band   (dll_pump_by_band),
    .window_log2    (dll_window_log2),
    .preset_cycles  (dll_preset_cycles),
    .release_cycles (dll_release_cycles),
    .low            (low),
    .high           (high),
    .lock_low       (lock_low),
    .lock_high      (lock_high),
    .q2             (q2),
    .q6             (q6),
    .band           (band),
    .pump           (pump),
    .bias_en        (bias_en),
    .preset         (preset),
    .arm            (arm),
    .locked         (locked),
    .loss           (loss),
    .cal_fail       (cal_fail),
    .restarts       (restarts)
  );

  // -------------------------------------------------------------------------
  // Lane controllers
  // -------------------------------------------------------------------------
  for (genvar lane = 0; lane < LANE_COUNT; lane++) begin : lanes
    lane_ctrl controller (
      .clk            (lane_clk[lane]),
      .rst_n          (lane_rst_n[lane]),
      .enable         (lane_enable[lane]),
      .freq_word      (lane_freq_word[lane*FREQ_WIDTH +: FREQ_WIDTH]),
      .phase          (lane_phase[lane*CODE_WIDTH +: CODE_WIDTH]),
      .trim_en        (lane_trim_en[lane]),
      .dec02          (dec02[lane]),
      .dec13          (dec13[lane]),
      .every_in       (lane_every[lane]),
      .margin_request (lane_margin_request[lane]),
      .margin_count   (lane_margin_count[lane*MARGIN_COUNT_WIDTH +: MARGIN_COUNT_WIDTH]),
      .margin_delta   (lane_margin_delta[lane*MARGIN_DELTA_WIDTH +: MARGIN_DELTA_WIDTH]),
      .code_t         (code_t[lane*LANE_CODES_WIDTH +: LANE_CODES_WIDTH]),
      .code_f         (code_f[lane*LANE_CODES_WIDTH +: LANE_CODES_WIDTH]),
      .fine_t         (fine_t[lane*SHIFTER_COUNT +: SHIFTER_COUNT]),
      .fine_f         (fine_f[lane*SHIFTER_COUNT +: SHIFTER_COUNT]),
      .every          (every[lane]),
      .trim02         (lane_trim02[lane*TRIM_WIDTH +: TRIM_WIDTH]),
      .trim13         (lane_trim13[lane*TRIM_WIDTH +: TRIM_WIDTH]),
      .margin_busy    (lane_margin_busy[lane]),
      .margin_taken   (lane_margin_taken[lane]),
      .margin_done    (lane_margin_done[lane]),
      .margin_refused (lane_margin_refused[lane])
    );
  end

endmodule
