// ---------------------------------------------------------------------------
// lane.hpp             lane output spacing, duty cycle and order
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstddef>
#include <vector>

namespace kpmeas {

struct LaneEdges {
    std::vector<double> rises;
    std::vector<double> falls;
};

// Spacings run 0-1, 1-2, 2-3 and 3-0. Duty cycles are fractions.
struct LaneResult {
    std::array<double, 4> spacing       {};
    std::array<double, 4> duty          {};
    double                spacing_error = 0.0;
    double                duty_min      = 0.0;
    double                duty_max      = 0.0;
    double                pair02_sum    = 0.0;
    double                pair13_sum    = 0.0;
    std::size_t           order_errors  = 0;
    std::size_t           cycles        = 0;
};

LaneResult measure_lane(const std::array<LaneEdges, 4>& outputs, double period, double from);

}  // namespace kpmeas
