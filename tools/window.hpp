// ---------------------------------------------------------------------------
// window.hpp           window comparator trip points and kick
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace kpmeas {

// One comparator's ramp, from `from` to `to`, with vctrl rising through
// `level`. The output rises across it (lock_high, high) or falls (low,
// lock_low).
struct TripRamp {
    std::string         name;
    double              level   = 0.0;
    bool                rises   = true;
    double              from    = 0.0;
    double              to      = 0.0;
    std::vector<double> output_rises;
    std::vector<double> output_falls;
};

struct TripResult {
    double trip     = 0.0;
    double error    = 0.0;
    double decision = 0.0;
    double step     = 0.0;
};

// The output flips once, on the first clock edge past its threshold. The
// trip point lies between vctrl at that edge and at the edge before, and
// is taken as their mean.
TripResult measure_trip(const TripRamp& ramp, const std::vector<double>& clock, const std::vector<double>& time,
                        const std::vector<double>& vctrl);

struct KickResult {
    double peak = 0.0;
    double net  = 0.0;
};

// Floating nodes read from 0.05 of a period before each clock edge to 0.9
// after it, on every edge but the first and the last.
KickResult measure_kick(const std::vector<double>& clock, const std::vector<double>& time,
                        const std::vector<const std::vector<double>*>& nodes, double period);

}  // namespace kpmeas
