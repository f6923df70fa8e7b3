// ---------------------------------------------------------------------------
// compare.hpp          model against transistor phase error
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace kpmeas {

struct CompareResult {
    double      start_error = 0.0;
    double      gap         = 0.0;
    std::size_t gap_edge    = 0;
    double      gap_pct     = 0.0;
    std::size_t edges       = 0;
};

// Both lists hold one error a compared edge, from the first compared edge.
CompareResult compare_errors(const std::vector<double>& transistor, const std::vector<double>& model);

}  // namespace kpmeas
