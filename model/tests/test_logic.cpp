// ---------------------------------------------------------------------------
// test_logic.cpp       calibration through the Verilated controller
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include "figures.hpp"

using namespace kptest;
using namespace kpmodel;

// No band of the short tables reaches T/2 = 156 ps, so the search climbs to
// band 3, reads it past its slow end and stops
KP_CASE(calibration_short_span)
{
    auto tables = load_tables(cases_folder() + "/short");
    auto result = lock_from_reset(tables, 3.2e9, 0, 20e-6);
    check(result.cal_fail, "cal_fail did not rise");
    check(!result.locked, "locked rose");
    check(result.band == 3, "the search stopped in band " + std::to_string(result.band) + ", not 3");
}

// Band 0 of the linear tables holds 156.25 ps at (250 - 156.25)/200 V
KP_CASE(lock_linear)
{
    auto tables = load_tables(cases_folder() + "/linear");
    for (int phase : {0, 1}) {
        auto result = lock_from_reset(tables, 3.2e9, phase);
        std::string label = "arming phase " + std::to_string(phase);
        check(result.locked && result.held, label + ": no lock held");
        check(result.band == 0, label + ": locked in band " + std::to_string(result.band));
        check_near(result.vctrl, 0.46875, 0.002, label + ": vctrl at lock");
        check(result.wrong_first_edges == 0, label + ": a detector arming saw in_n first");
    }
}
