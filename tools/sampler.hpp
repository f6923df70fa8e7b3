// ---------------------------------------------------------------------------
// sampler.hpp          tap sampler readings and timing margins
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <utility>
#include <vector>

namespace kpmeas {

using Levels = std::vector<const std::vector<double>*>;

// Outputs read `before` ahead of a rising sampling edge, each as 1 above
// the threshold and 0 below.
std::vector<int> reading_at(const std::vector<double>& time, const Levels& outputs, double threshold, double when);

struct DecisionResult {
    std::vector<int> last;
    std::size_t      wrong    = 0;
    std::size_t      readings = 0;
};

// One reading before every sampling edge after the first `skip`, which
// shows the decision of the edge before it.
DecisionResult measure_decisions(const std::vector<double>& clock, const std::vector<double>& time,
                                 const Levels& outputs, const std::vector<int>& expected, double threshold,
                                 std::size_t skip, double before);

// q2 and q6 of a line whose span is `halves` half periods, an odd number:
// tap 2 is the input delayed by half the span, read on the input's rise.
std::vector<int> span_reading(long halves);

// ---------------------------------------------------------------------------
// Stimulus
// ---------------------------------------------------------------------------

// A clock-like wave that crosses mid-supply rising at first + n period +
// delay + shift(n) and falling half a period later, for every cycle n up to
// `last`, each crossing the middle of a linear ramp of `edge`. shift(n) is
// `shift` up to cycle 0 and grows by `step` each cycle after it.
struct Schedule {
    double      period   = 0;
    double      first    = 0;
    double      edge     = 0;
    double      delay    = 0;
    double      shift    = 0;
    double      step     = 0;
    std::size_t last     = 0;
    bool        inverted = false;
};

// Points (time, fraction of vdd) from time 0, which holds the wave's level
// there.
std::vector<std::pair<double, double>> schedule_points(const Schedule& schedule);

// The decision of edge n is read before edge n + 1 (a period after the
// last edge), and was made with the taps shifted by first + max(n - delay,
// 0) ps. The margin is the shift of the last right reading before the
// first wrong one.
double measure_margin(const std::vector<double>& clock, const std::vector<double>& time, const Levels& outputs,
                      const std::vector<int>& expected, double threshold, double first, std::size_t delay,
                      std::size_t cycles, double period, double before);

}  // namespace kpmeas
