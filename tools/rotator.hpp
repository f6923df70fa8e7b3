// ---------------------------------------------------------------------------
// rotator.hpp          lane phase against code over a stepped sweep
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstddef>
#include <vector>

namespace kpmeas {

struct RotatorEdges {
    std::vector<double> rises;
    std::vector<double> falls;
};

using RotatorRun = std::array<RotatorEdges, 4>;

// One output's edges in the window [start, end): its rises, the edges beyond
// one rise and one fall, and the rise that starts the widest high pulse, which
// is taken as the settled edge when a glitch puts more than one rise in it.
struct WindowEdges {
    std::size_t rises        = 0;
    std::size_t extra        = 0;
    double      settled_rise = 0.0;
};

WindowEdges window_edges(const RotatorEdges& edges, double start, double end, double period);

// In every run, output k steps one code a cycle from its first code p for
// `codes` steps. Sorted by first code, the segments of all runs meet end to
// start around the 128 codes. Step n of output k is judged in a window
// (1 + 1/128) periods long that starts at from + (p + n) T/128 + n T, and its
// delay is counted from the input clock edge at clock + n T. Every run
// shares the timing, and the bus change of step n comes at
// bus + (p + n) T/128 + n T. Codes past 127 are unwrapped. The last code is
// held for last_hold cycles, each judged, and measured on its first edge
// (judge_first) or on the last held one. The register of output k loads on
// output k's own rises (own_load) or on output k+1's. Times in seconds.
struct RotatorSweep {
    double                           period      = 0.0;
    double                           clock       = 0.0;
    double                           from        = 0.0;
    std::size_t                      codes       = 0;
    std::size_t                      last_hold   = 1;
    bool                             judge_first = false;
    std::vector<std::array<long, 4>> first;
    bool                             has_bus     = false;
    bool                             own_load    = false;
    double                           bus         = 0.0;
};

// delays holds the joined curve over 129 codes, the last one a period on.
// offsets[i] is the segment ending on boundaries[i] less the one starting
// there, and closure is their sum, the joined curve's error over one turn.
// last_settling is the largest first edge less last held edge of a last code.
struct RotatorResult {
    std::vector<double>        delays;
    std::vector<long>          boundaries;
    std::vector<double>        offsets;
    double                     closure            = 0.0;
    double                     min_step           = 0.0;
    long                       min_step_code      = 0;
    double                     code_step          = 0.0;
    double                     dnl                = 0.0;
    long                       dnl_code           = 0;
    double                     inl                = 0.0;
    long                       late_code          = 0;
    long                       early_code         = 0;
    std::size_t                extra_edges        = 0;
    std::array<std::size_t, 4> extra_by_output    {};
    double                     bus_hold           = 0.0;
    long                       bus_hold_code      = 0;
    double                     bus_setup          = 0.0;
    double                     last_settling      = 0.0;
    long                       last_settling_code = 0;
};

RotatorResult measure_rotator(const std::vector<RotatorRun>& runs, const RotatorSweep& sweep);

}  // namespace kpmeas
