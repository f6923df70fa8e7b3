// ---------------------------------------------------------------------------
// kinphase_pkg.sv      constants and register map of the logic
// ---------------------------------------------------------------------------
package kinphase_pkg;

  // -------------------------------------------------------------------------
  // DLL controller
  // -------------------------------------------------------------------------
  localparam int BAND_COUNT          = 4;
  localparam int BAND_WIDTH          = 2;
  localparam int PUMP_WIDTH          = 2;
  localparam int WINDOW_LOG2_WIDTH   = 4;
  localparam int WINDOW_LOG2_DEFAULT = 6;
  localparam int WINDOW_COUNT_WIDTH  = 16;
  localparam int RESTART_WIDTH       = 8;
  localparam int PRESET_WIDTH        = 4;
  localparam int PRESET_CYCLES       = 4;
  localparam int RELEASE_WIDTH       = 2;
  localparam int RELEASE_CYCLES      = 2;
  localparam int FAST_END_LIMIT      = 2;
  localparam int STALL_WINDOW_LIMIT  = 16;

  // -------------------------------------------------------------------------
  // Lane controller
  // -------------------------------------------------------------------------
  localparam int LANE_COUNT          = 4;
  localparam int SHIFTER_COUNT       = 4;
  localparam int CODE_WIDTH          = 7;
  localparam int CODE_COUNT          = 128;
  localparam int QUARTER_CODES       = CODE_COUNT / SHIFTER_COUNT;
  localparam int STEP_LIMIT          = 2;
  localparam int FREQ_WIDTH          = 16;
  localparam int FRACTION_BITS       = 10;
  localparam int FREQ_LIMIT          = 1 << FRACTION_BITS;
  localparam int PENDING_WIDTH       = 20;
  localparam int TRIM_WIDTH          = 6;
  localparam int TRIM_PERIOD_LOG2    = 6;

  // margin test
  localparam int MARGIN_COUNT_WIDTH  = 4;
  localparam int MARGIN_DELTA_WIDTH  = 3;

  // The stretch's latest loads (shifter 3's transitional and shifter 0's
  // final) land 32 - 3S/4 codes after the new code's edge. A stretch S of at
  // most 21 codes keeps that at 16 codes or more, so that both taps of the
  // new pair are already high when the register loads.
  localparam int MARGIN_STRETCH_MAX  = 21;

  localparam int LANE_CODES_WIDTH    = SHIFTER_COUNT * CODE_WIDTH;

  // shifter k nominally at 32k codes
  localparam logic [LANE_CODES_WIDTH-1:0] LANE_NOMINAL_CODES = {
    CODE_WIDTH'(3 * QUARTER_CODES),
    CODE_WIDTH'(2 * QUARTER_CODES),
    CODE_WIDTH'(QUARTER_CODES),
    CODE_WIDTH'(0)
  };

  // -------------------------------------------------------------------------
  // Register map (byte addresses, 32-bit registers)
  // -------------------------------------------------------------------------
  localparam int          ADDR_WIDTH      = 8;
  localparam int          DATA_WIDTH      = 32;

  localparam logic [7:0]  ADDR_ID          = 8'h00;
  localparam logic [7:0]  ADDR_DLL_CTRL    = 8'h04;
  localparam logic [7:0]  ADDR_DLL_PUMP    = 8'h08;
  localparam logic [7:0]  ADDR_DLL_STATUS  = 8'h0C;
  localparam logic [7:0]  ADDR_LANE_BASE   = 8'h10;
  localparam logic [7:0]  LANE_STRIDE      = 8'h10;
  localparam logic [7:0]  ADDR_MARGIN_BASE = 8'h50;
  localparam logic [7:0]  MARGIN_STRIDE    = 8'h04;

  // offsets inside each lane's block
  localparam logic [3:0]  OFFSET_LANE_CTRL   = 4'h0;
  localparam logic [3:0]  OFFSET_LANE_FREQ   = 4'h4;
  localparam logic [3:0]  OFFSET_LANE_STATUS = 4'h8;
  localparam logic [3:0]  OFFSET_LANE_CODE   = 4'hC;

  localparam logic [31:0] ID_VALUE        = 32'h4B50_0001;

  // DLL_CTRL fields
  localparam int          DLL_ENABLE_BIT        = 0;
  localparam int          DLL_OVERRIDE_EN_BIT   = 1;
  localparam int          DLL_OVERRIDE_BAND_LSB = 2;
  localparam int          DLL_WINDOW_LOG2_LSB   = 4;
  localparam int          DLL_PRESET_LSB        = 8;
  localparam int          DLL_RELEASE_LSB       = 12;
  localparam int          DLL_CTRL_WIDTH        = DLL_RELEASE_LSB + RELEASE_WIDTH;
  localparam logic [31:0] DLL_CTRL_MASK         = 32'h0000_3FFF;
  localparam logic [31:0] DLL_CTRL_RESET        = (32'(WINDOW_LOG2_DEFAULT) << DLL_WINDOW_LOG2_LSB)
                                                | (32'(PRESET_CYCLES)       << DLL_PRESET_LSB)
                                                | (32'(RELEASE_CYCLES)      << DLL_RELEASE_LSB);

  // DLL_PUMP fields: band b's setting in bits [2b+1:2b]
  localparam logic [31:0] DLL_PUMP_MASK         = 32'h0000_00FF;
  localparam logic [31:0] DLL_PUMP_RESET        = 32'h0000_001B;

  // DLL_STATUS fields
  localparam int          STATUS_LOCKED_BIT     = 0;
  localparam int          STATUS_LOSS_BIT       = 1;
  localparam int          STATUS_CAL_FAIL_BIT   = 2;
  localparam int          STATUS_PRESET_BIT     = 3;
  localparam int          STATUS_ARM_BIT        = 4;
  localparam int          STATUS_BIAS_EN_BIT    = 5;
  localparam int          STATUS_BAND_LSB       = 8;
  localparam int          STATUS_PUMP_LSB       = 12;
  localparam int          STATUS_RESTARTS_LSB   = 16;
  localparam logic [31:0] DLL_STATUS_RESET      = (32'(DLL_PUMP_RESET[1:0]) << STATUS_PUMP_LSB)
                                                | (32'd1 << STATUS_PRESET_BIT);

  // LANE_CTRL fields
  localparam int          LANE_ENABLE_BIT       = 0;
  localparam int          LANE_TRIM_EN_BIT      = 1;
  localparam int          LANE_EVERY_BIT        = 2;
  localparam int          LANE_PHASE_LSB        = 8;
  localparam logic [31:0] LANE_CTRL_MASK        = 32'h0000_7F07;
  localparam logic [31:0] LANE_CTRL_RESET       = 32'h0000_0000;

  // LANE_FREQ fields
  localparam int          LANE_FREQ_LSB         = 0;
  localparam logic [31:0] LANE_FREQ_RESET       = 32'h0000_0000;

  // LANE_STATUS fields: signed trims in half codes, margin test status
  localparam int          LANE_TRIM02_LSB       = 0;
  localparam int          LANE_TRIM13_LSB       = 8;
  localparam int          LANE_BUSY_BIT         = 16;
  localparam int          LANE_TAKEN_BIT        = 17;
  localparam int          LANE_DONE_BIT         = 18;
  localparam int          LANE_REFUSED_BIT      = 19;
  localparam logic [31:0] LANE_STATUS_RESET     = 32'h0000_0000;

  // LANE_CODE fields: shifter k's final code in bits [8k+6:8k]
  localparam int          LANE_CODE_STRIDE      = 8;
  localparam logic [31:0] LANE_CODE_RESET       = {1'b0, LANE_NOMINAL_CODES[27:21], 1'b0, LANE_NOMINAL_CODES[20:14],
                                                   1'b0, LANE_NOMINAL_CODES[13:7],  1'b0, LANE_NOMINAL_CODES[6:0]};

  // LANE_MARGIN fields: start writes 1 and reads 0, request is read-only
  localparam int          MARGIN_COUNT_LSB      = 0;
  localparam int          MARGIN_DELTA_LSB      = 8;
  localparam int          MARGIN_START_BIT      = 16;
  localparam int          MARGIN_REQUEST_BIT    = 17;
  localparam logic [31:0] LANE_MARGIN_MASK      = 32'h0000_070F;
  localparam logic [31:0] LANE_MARGIN_RESET     = 32'h0000_0000;

endpackage
