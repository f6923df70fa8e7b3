// ---------------------------------------------------------------------------
// dll_ctrl_cosim.sv    DLL controller packed into two vectors for d_cosim
// ---------------------------------------------------------------------------
// The vectors ascend, so that bit k of d_cosim's input or output list is
// element k here. The Icarus shim maps each port big-endian, and Verilator's
// generated wrapper would reorder separate ports.
module dll_ctrl_cosim
  import kinphase_pkg::*;
#(
  parameter logic       ENABLE         = 1'b1,
  parameter logic       OVERRIDE_EN    = 1'b1,
  parameter logic [1:0] OVERRIDE_BAND  = 2'd0,
  parameter logic [7:0] PUMP_BY_BAND   = DLL_PUMP_RESET[7:0],
  parameter logic [3:0] WINDOW_LOG2    = WINDOW_LOG2_WIDTH'(WINDOW_LOG2_DEFAULT),
  parameter logic [3:0] PRESET_LENGTH  = PRESET_WIDTH'(PRESET_CYCLES),
  parameter logic [1:0] RELEASE_LENGTH = RELEASE_WIDTH'(RELEASE_CYCLES)
) (
  input  logic [0:7]  in,
  output logic [0:17] out
);

  // -------------------------------------------------------------------------
  // Input bits
  // -------------------------------------------------------------------------
  logic clk;
  logic rst_n;
  logic low;
  logic high;
  logic lock_low;
  logic lock_high;
  logic q2;
  logic q6;

  assign {clk, rst_n, low, high, lock_low, lock_high, q2, q6} = in;

  // -------------------------------------------------------------------------
  // Controller
  // -------------------------------------------------------------------------
  logic [1:0] band;
  logic [1:0] pump;
  logic       bias_en;
  logic       preset;
  logic       arm;
  logic       locked;
  logic       loss;
  logic       cal_fail;
  logic [7:0] restarts;

  dll_ctrl controller (
    .clk            (clk),
    .rst_n          (rst_n),
    .enable         (ENABLE),
    .override_en    (OVERRIDE_EN),
    .override_band  (OVERRIDE_BAND),
    .pump_by_band   (PUMP_BY_BAND),
    .window_log2    (WINDOW_LOG2),
    .preset_cycles  (PRESET_LENGTH),
    .release_cycles (RELEASE_LENGTH),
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
  // Output bits
  // -------------------------------------------------------------------------
  // band and pump go out least significant bit first, as b0 b1 and ip0 ip1
  // of the dll level; restarts goes out most significant bit first.
  assign out = {band[0], band[1], pump[0], pump[1], bias_en, preset, arm,
                locked, loss, cal_fail, restarts};

endmodule
