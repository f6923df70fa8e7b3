// ---------------------------------------------------------------------------
// sampler.hpp          tap sampler readings and timing margins
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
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

// The decision of edge n is read before edge n + 1 (a period after the
// last edge), and was made with the taps shifted by first + max(n - delay,
// 0) ps. The margin is the shift of the last right reading before the
// first wrong one.
double measure_margin(const std::vector<double>& clock, const std::vector<double>& time, const Levels& outputs,
                      const std::vector<int>& expected, double threshold, double first, std::size_t delay,
                      std::size_t cycles, double period, double before);

}  // namespace kpmeas
