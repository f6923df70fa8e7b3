// ---------------------------------------------------------------------------
// trim.hpp             output duty, trim walk and spread over seeds
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstddef>
#include <vector>

namespace kpmeas {

// ---------------------------------------------------------------------------
// One output
// ---------------------------------------------------------------------------

// Duty and change are fractions, level is in volts.
struct OutputDuty {
    double duty   = 0.0;
    double level  = 0.0;
    double change = 0.0;
};

// Periods of exactly `period` from `from`, each with one rise and one fall.
OutputDuty measure_output_duty(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                               double period, double from, std::size_t cycles);

// ---------------------------------------------------------------------------
// Comparator restart and decision
// ---------------------------------------------------------------------------

// Level for a filter node at `to`: the mean of its input over the window,
// plus the node's own distance at `to` from its mean over the window, less
// half its drift over the window (taken from its last period).
double filter_start(const std::vector<double>& time, const std::vector<double>& node,
                    const std::vector<double>& input, double period, double from, double to);

// dec read `delay` after rising clock edge `edge` (from 1), 0 or 1.
int read_decision(const std::vector<double>& time, const std::vector<double>& clock, const std::vector<double>& dec,
                  double vdd, std::size_t edge, double delay);

// ---------------------------------------------------------------------------
// Trim walk
// ---------------------------------------------------------------------------

// One run of a seed as one pair saw it: its code, its output levels and the
// decision that the next run's first comparator edge took on those levels
// (1 when out_k's duty is higher, 0 when lower, -1 while undecided).
struct TrimRun {
    long   code    = 0;
    double level_a = 0.0;
    double level_b = 0.0;
    int    higher  = -1;
};

struct TrimResult {
    bool        done     = false;
    long        low      = 0;
    long        high     = 0;
    bool        at_limit = false;
    long        next     = 0;
    std::size_t visits   = 0;
};

TrimResult walk_trim(const std::vector<TrimRun>& runs, long lowest, long highest);

// ---------------------------------------------------------------------------
// Spread over seeds
// ---------------------------------------------------------------------------

// Pair 0 is out0 (a) with out2 (b), pair 1 is out1 with out3. Duties are
// fractions, each inside 25 to 75 %.
struct TrimmedRow {
    long   seed   = 0;
    int    pair   = 0;
    long   trim   = 0;
    double duty_a = 0.0;
    double duty_b = 0.0;
};

struct TrimmedSpread {
    std::array<double, 4> mean       {};
    std::array<double, 4> sigma      {};
    double                duty_min   = 0.0;
    std::size_t           min_output = 0;
    double                duty_max   = 0.0;
    std::size_t           max_output = 0;
    std::array<double, 2> sum_mean   {};
    std::array<double, 2> sum_sigma  {};
    std::array<double, 2> trim_mean  {};
    std::array<long, 2>   trim_min   {};
    std::array<long, 2>   trim_max   {};
    std::size_t           seeds      = 0;
};

TrimmedSpread measure_trimmed_spread(const std::vector<TrimmedRow>& rows);

}  // namespace kpmeas
