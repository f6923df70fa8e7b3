// ---------------------------------------------------------------------------
// loop.hpp             DLL phase error, span and settling
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace kpmeas {

struct LoopSettings {
    double      period     = 0.0;
    double      arm        = 0.0;
    std::size_t judged     = 32;
    double      beta_floor = 4e-12;
};

struct LoopResult {
    std::vector<double> errors;
    std::vector<double> betas;
    double              ref_period    = 0.0;
    double              start_error   = 0.0;
    double              lock_error    = 0.0;
    double              static_error  = 0.0;
    double              mean_error    = 0.0;
    double              span          = 0.0;
    double              drift         = 0.0;
    double              beta_min      = 0.0;
    double              beta_max      = 0.0;
    double              beta_median   = 0.0;
    std::size_t         settle_cycles = 0;
};

// Rising edges only, in seconds.
LoopResult measure_loop(const std::vector<double>& ref, const std::vector<double>& fb,
                        const std::vector<double>& start, const LoopSettings& settings);

}  // namespace kpmeas
