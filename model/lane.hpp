// ---------------------------------------------------------------------------
// lane.hpp             tap delays and shifter edges of a lane
// ---------------------------------------------------------------------------
#pragma once

#include "tables.hpp"

#include <array>

namespace kpmodel {

// Tap k's rising edge after the line input's, unwrapped so that the eight
// delays rise with k and tap 0 sits near zero
std::array<double, 8> tap_delays(double span, double period);

// Rising edge of a shifter at code p = 16c + f after the line input's edge
double shifter_edge(const Tables& tables, const std::array<double, 8>& taps, double period, int code);

}  // namespace kpmodel
