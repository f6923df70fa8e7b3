// ---------------------------------------------------------------------------
// interp.hpp           interpolator edge against its code
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace kpmeas {

struct InterpResult {
    std::vector<double> delays;
    double              step_min = 0.0;
    double              step_max = 0.0;
    double              inl      = 0.0;
    double              base     = 0.0;
    double              slope    = 0.0;
};

// Code j is held for `hold` tap edges after `from`, the last code for
// `last_hold`, and the last edge of each is measured. Delays are from each
// measured tap edge to the next out edge, less that of code 0 (base). The
// slope is the mean step from the first code to the last. Rising edges only,
// in seconds.
InterpResult measure_interp(const std::vector<double>& tap, const std::vector<double>& out, double from,
                            std::size_t codes, std::size_t hold, std::size_t last_hold);

}  // namespace kpmeas
