// ---------------------------------------------------------------------------
// lane.cpp             tap delays and shifter edges of a lane
// ---------------------------------------------------------------------------
#include "lane.hpp"

namespace kpmodel {

// Taps 1 to 4 are the true outputs of stages 1 to 4, taps 5 to 7 and 0 the
// complement outputs, half a period later. Tap 0 comes from the last stage,
// so it is taken one period early.
std::array<double, 8> tap_delays(double span, double period)
{
    std::array<double, 8> taps{};
    for (int stage = 1; stage <= 4; ++stage) {
        taps[stage] = stage * span / 4;
        taps[(stage + 4) % 8] = stage * span / 4 + period / 2;
    }
    taps[0] -= period;
    return taps;
}

double shifter_edge(const Tables& tables, const std::array<double, 8>& taps, double period, int code)
{
    int    coarse = (code >> 4) & 7;
    int    fine   = code & 15;
    double a      = taps[coarse];
    double b      = coarse == 7 ? taps[0] + period : taps[coarse + 1];
    return a + (b - a) * tables.interp_share(fine);
}

}  // namespace kpmodel
