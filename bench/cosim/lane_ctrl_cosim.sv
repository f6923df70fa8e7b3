// ---------------------------------------------------------------------------
// lane_ctrl_cosim.sv   lane controller in port vectors for d_cosim
// ---------------------------------------------------------------------------
// The vectors ascend, as in dll_ctrl_cosim, so that bit k of d_cosim's input
// or output list is element k here. The codes are two ports of 28 bits,
// because ngspice's Icarus bridge stalls at the first time step when one
// port is wider than 32 bits (design note "Framed update run stopped at the
// CPU limit"). d_cosim lists the outputs in port order: code_t, code_f,
// the fine bits and every. A margin-test burst is set by parameters alone,
// so that the ports stay those of the framed runs: MARGIN_START is the
// update (falling clock edge after reset, from 1) at which the request
// rises, and 0 never starts one.
module lane_ctrl_cosim
  import kinphase_pkg::*;
#(
  parameter logic [15:0] FREQ_WORD    = 16'd0,
  parameter logic [6:0]  PHASE        = 7'd0,
  parameter logic [3:0]  MARGIN_COUNT = 4'd0,
  parameter logic [2:0]  MARGIN_DELTA = 3'd0,
  parameter logic [7:0]  MARGIN_START = 8'd0
) (
  input  logic [0:1]  in,
  output logic [0:27] out_t,
  output logic [0:27] out_f,
  output logic [0:7]  out_fine,
  output logic        out_every
);

  // -------------------------------------------------------------------------
  // Controller
  // -------------------------------------------------------------------------
  logic                          clk;
  logic                          rst_n;
  logic [LANE_CODES_WIDTH-1:0]   code_t;
  logic [LANE_CODES_WIDTH-1:0]   code_f;
  logic [SHIFTER_COUNT-1:0]      fine_t;
  logic [SHIFTER_COUNT-1:0]      fine_f;
  logic signed [TRIM_WIDTH-1:0]  trim02;
  logic signed [TRIM_WIDTH-1:0]  trim13;
  logic [7:0]                    updates;
  logic                          margin_request;
  logic                          margin_busy;
  logic                          margin_taken;
  logic                          margin_done;
  logic                          margin_refused;

  assign {clk, rst_n} = in;

  // -------------------------------------------------------------------------
  // Margin request
  // -------------------------------------------------------------------------
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      updates        <= '0;
      margin_request <= 1'b0;
    end else begin
      if (updates != '1) updates <= updates + 1'b1;
      if (MARGIN_START != '0 && updates == MARGIN_START - 1'b1) margin_request <= 1'b1;
    end
  end

  lane_ctrl controller (
    .clk            (clk),
    .rst_n          (rst_n),
    .enable         (1'b1),
    .freq_word      (FREQ_WORD),
    .phase          (PHASE),
    .trim_en        (1'b0),
    .dec02          (1'b0),
    .dec13          (1'b0),
    .every_in       (1'b0),
    .margin_request (margin_request),
    .margin_count   (MARGIN_COUNT),
    .margin_delta   (MARGIN_DELTA),
    .code_t         (code_t),
    .code_f         (code_f),
    .fine_t         (fine_t),
    .fine_f         (fine_f),
    .every          (out_every),
    .trim02         (trim02),
    .trim13         (trim13),
    .margin_busy    (margin_busy),
    .margin_taken   (margin_taken),
    .margin_done    (margin_done),
    .margin_refused (margin_refused)
  );

  // -------------------------------------------------------------------------
  // Output bits
  // -------------------------------------------------------------------------
  // Shifter by shifter, least significant bit first: c0t0 to c3t6, then
  // c0f0 to c3f6, as the lane's code ports. The fine bits follow as c0t7 to
  // c3t7, then c0f7 to c3f7.
  always_comb begin
    for (int bit_index = 0; bit_index < LANE_CODES_WIDTH; bit_index++) begin
      out_t[bit_index] = code_t[bit_index];
      out_f[bit_index] = code_f[bit_index];
    end
    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      out_fine[k]                 = fine_t[k];
      out_fine[SHIFTER_COUNT + k] = fine_f[k];
    end
  end

endmodule
