// ---------------------------------------------------------------------------
// divider.hpp          divide-by-eight count, reset and clock-to-output
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstddef>
#include <utility>
#include <vector>

namespace kpmeas {

struct BitEdges {
    std::vector<double> rises;
    std::vector<double> falls;
};

// One divider: its three outputs, their levels 0.1 of a period before each
// rising clock edge, and its reset windows, from assertion to release.
struct DividerRun {
    std::array<BitEdges, 3>                 bits;
    std::vector<int>                        states;
    std::vector<std::pair<double, double>> resets;
};

struct DividerResult {
    double      clock_to_output = 0.0;
    std::size_t count_errors    = 0;
    std::size_t reset_errors    = 0;
    std::size_t extra_edges     = 0;
};

// Adds one divider's errors and slowest edge to the result. `stop` is the
// end of the run.
void measure_divider(const DividerRun& run, const std::vector<double>& clock, double period, double stop,
                     DividerResult& result);

}  // namespace kpmeas
