// ---------------------------------------------------------------------------
// isf.hpp              impulse sensitivity from charge kicks
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace kpmeas {

constexpr std::size_t minimum_kicks = 16;
constexpr double      largest_gap   = 1.0 / 8;

// Crossings of the kicked run and of the same deck run without kicks. The
// reference edges are rising edges of the signal that sets phase 0.
struct KickRuns {
    std::vector<double> kicked_reference;
    std::vector<double> kicked_output;
    std::vector<double> quiet_reference;
    std::vector<double> quiet_output;
};

struct KickSettings {
    std::vector<double> kicks;
    double              period  = 0.0;
    double              charge  = 0.0;
    double              latency = 0.0;
};

struct KickSample {
    double time        = 0.0;
    double phase       = 0.0;
    double shift       = 0.0;
    double sensitivity = 0.0;
};

// Sensitivities in s/C, phases in fractions of the period.
struct IsfResult {
    std::vector<KickSample> samples;
    double                  rms  = 0.0;
    double                  mean = 0.0;
    double                  peak = 0.0;
    double                  gap  = 0.0;
};

IsfResult measure_isf(const KickRuns& runs, const KickSettings& settings);

}  // namespace kpmeas
