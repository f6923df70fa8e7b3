// ---------------------------------------------------------------------------
// addresses.cpp        register addresses as the header gives them
// ---------------------------------------------------------------------------
#include "kinphase_regs.hpp"

#include <cstdio>

int main()
{
    using namespace kinphase::regs;

    std::printf("id %08x\n", ADDR_ID);
    std::printf("dll_status %08x\n", ADDR_DLL_STATUS);
    for (unsigned lane = 0; lane < 4; ++lane) {
        std::printf("lane%u_ctrl %08x\n", lane, lane_address(lane, OFFSET_LANE_CTRL));
        std::printf("lane%u_code %08x\n", lane, lane_address(lane, OFFSET_LANE_CODE));
    }
    std::printf("id_value %08x\n", ID_VALUE);
    std::printf("dll_ctrl_reset %08x\n", DLL_CTRL_RESET);
    std::printf("lane_code_reset %08x\n", LANE_CODE_RESET);
    return 0;
}
