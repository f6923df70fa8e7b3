// ---------------------------------------------------------------------------
// addresses.sv         register addresses as the package gives them
// ---------------------------------------------------------------------------
module addresses;
  import kinphase_pkg::*;

  initial begin
    $display("id %08x", ADDR_ID);
    $display("dll_status %08x", ADDR_DLL_STATUS);
    for (int lane = 0; lane < LANE_COUNT; lane++) begin
      $display("lane%0d_ctrl %08x", lane, ADDR_LANE_BASE + lane * LANE_STRIDE + OFFSET_LANE_CTRL);
      $display("lane%0d_code %08x", lane, ADDR_LANE_BASE + lane * LANE_STRIDE + OFFSET_LANE_CODE);
    end
    $display("id_value %08x", ID_VALUE);
    $display("dll_ctrl_reset %08x", DLL_CTRL_RESET);
    $display("lane_code_reset %08x", LANE_CODE_RESET);
  end
endmodule
