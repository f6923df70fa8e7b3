// ---------------------------------------------------------------------------
// figures.hpp          lock, sweep, jitter and step figures
// ---------------------------------------------------------------------------
#pragma once

#include "system.hpp"
#include "tables.hpp"

#include <array>
#include <cstdint>
#include <string>
#include <vector>

namespace kpmodel {

// Arming phases: arm reaches the detector's flop before in_n, or after it
double arm_share(int phase);

void enable_dll(System& system);

struct LockResult {
    bool   locked   = false;
    bool   held     = false;
    bool   inside   = false;
    bool   harmonic = false;
    bool   cal_fail = false;
    double time     = 0;
    int    band     = 0;
    double vctrl    = 0;
    double error    = 0;
    long   restarts = 0;
    long   armings  = 0;
    long   wrong_first_edges = 0;

    bool failed() const { return !locked || !held || !inside || harmonic; }
    std::string reason() const;
};

LockResult lock_from_reset(const Tables& tables, double frequency, int phase, double limit = 10e-6);

// The loop alone from a preset band, pump setting and vctrl, with arm rising
// in cycle arm_cycle at the arming phase. The first compared edge is the
// first line edge after the ref edge that arms the detector.
struct Preset {
    double period    = 312.5e-12;
    int    band      = 0;
    int    pump      = 0;
    double vctrl     = 0;
    int    arm_cycle = 5;
    int    phase     = 0;
};

struct StepRun {
    std::vector<double> errors;
    std::vector<double> edges;
    double              armed_at       = -1;
    long                first_compared = -1;
    double              vctrl_end      = 0;

    std::vector<double> compared() const;
};

StepRun step_from_preset(const Tables& tables, const Preset& preset, int cycles);

// Inputs of the sweep: both ends, every band edge inside the range, and an
// even grid of at least sixteen
std::vector<double> sweep_inputs(const Tables& tables, double low, double high, int grid);

// Deterministic jitter of lane 0's out_0 while tracking a frequency offset
struct Tracking {
    double dj_pp           = 0;
    double advance         = 0;    // codes an update, measured
    int    largest_step    = 0;
    long   updates         = 0;
    long   interval_misses = 0;
};

Tracking track_offset(const Tables& tables, double frequency, double ppm, long cycles);

long freq_word(double ppm);

double spread_about_line(const std::vector<double>& times);

// Unwrapped code intervals of one period, shifter k to k+1, from four
// consecutive edges and the next shifter-0 edge
struct PeriodCheck {
    long updates = 0;
    long misses  = 0;
    int  largest = 0;
};

PeriodCheck check_intervals(const std::vector<ShifterEdge>& edges);

// A margin-test burst on lane 0 after lock: one row for each period of
// out_0, from a frame before the burst to a frame after its stretch.
// margin_table gives the rows as lines of text, under a header line.
struct MarginPeriod {
    long                  index = 0;      // out_0 period from the first recorded
    double                period = 0;     // s
    long                  moved = 0;      // codes against the input period
    std::array<double, 4> quarters{};     // out_k to out_k+1, s
    std::array<long, 4>   quarter_codes{};
};

struct MarginRun {
    double                    input_period = 0;
    int                       count = 0;
    int                       delta = 0;
    std::vector<MarginPeriod> periods;
    long                      short_periods   = 0;   // periods moved by -delta
    long                      stretch_periods = 0;   // periods moved by count*delta
    long                      other_periods   = 0;   // any other moved period
    bool                      in_order        = false;
    long                      interval_misses = 0;
    double                    worst_interval  = 0;   // s, against a quarter of the period
    double                    return_error    = 0;   // s, largest edge offset after the stretch
    long                      return_codes    = 0;   // largest code offset after the stretch
    uint32_t                  status          = 0;   // LANE_STATUS after the stretch
};

MarginRun margin_burst(const Tables& tables, double frequency, int count, int delta);

std::vector<std::string> margin_table(const MarginRun& run);

}  // namespace kpmodel
