// ---------------------------------------------------------------------------
// lane_ctrl_cosim.sv   lane controller packed into two vectors for d_cosim
// ---------------------------------------------------------------------------
// The vectors ascend, as in dll_ctrl_cosim, so that bit k of d_cosim's input
// or output list is element k here.
module lane_ctrl_cosim
  import kinphase_pkg::*;
#(
  parameter logic [15:0] FREQ_WORD = 16'd0,
  parameter logic [6:0]  PHASE     = 7'd0
) (
  input  logic [0:1]  in,
  output logic [0:55] out
);

  // -------------------------------------------------------------------------
  // Controller
  // -------------------------------------------------------------------------
  logic                          clk;
  logic                          rst_n;
  logic [LANE_CODES_WIDTH-1:0]   code_t;
  logic [LANE_CODES_WIDTH-1:0]   code_f;
  logic                          every;
  logic signed [TRIM_WIDTH-1:0]  trim02;
  logic signed [TRIM_WIDTH-1:0]  trim13;

  assign {clk, rst_n} = in;

  lane_ctrl controller (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (1'b1),
    .freq_word (FREQ_WORD),
    .phase     (PHASE),
    .trim_en   (1'b0),
    .dec02     (1'b0),
    .dec13     (1'b0),
    .every_in  (1'b0),
    .code_t    (code_t),
    .code_f    (code_f),
    .every     (every),
    .trim02    (trim02),
    .trim13    (trim13)
  );

  // -------------------------------------------------------------------------
  // Output bits
  // -------------------------------------------------------------------------
  // Shifter by shifter, least significant bit first: c0t0 to c3t6, then
  // c0f0 to c3f6, as the lane's code ports.
  always_comb begin
    for (int bit_index = 0; bit_index < LANE_CODES_WIDTH; bit_index++) begin
      out[bit_index]                    = code_t[bit_index];
      out[LANE_CODES_WIDTH + bit_index] = code_f[bit_index];
    end
  end

endmodule
