// ---------------------------------------------------------------------------
// figures.cpp          lock, sweep, jitter and step figures
// ---------------------------------------------------------------------------
#include "figures.hpp"

#include "Vkinphase_logic_kinphase_pkg.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <set>
#include <stdexcept>

namespace kpmodel {

using Map = Vkinphase_logic_kinphase_pkg;

double arm_share(int phase)
{
    if (phase != 0 && phase != 1)
        throw std::runtime_error("arming phase must be 0 or 1");
    return phase == 0 ? 0.1 : 0.7;
}

void enable_dll(System& system)
{
    uint32_t control = Map::DLL_CTRL_RESET | (1u << Map::DLL_ENABLE_BIT);
    if (!system.write(Map::ADDR_DLL_CTRL, control))
        throw std::runtime_error("the DLL control register refused a write");
}

// DLL from reset to lock, within 10 us, ahead of a lane run
void lock_dll(System& system, double frequency, const std::string& before)
{
    enable_dll(system);
    if (!system.run_until([&] { return system.locked() || system.cal_fail(); }, static_cast<long>(10e-6 * frequency)) ||
        !system.locked())
        throw std::runtime_error("the DLL did not lock before " + before);
}

std::string LockResult::reason() const
{
    if (cal_fail)
        return "calibration failed";
    if (!locked)
        return "no lock";
    if (harmonic)
        return "harmonic lock";
    if (!inside)
        return "lock outside the lock window";
    if (!held)
        return "lock not held";
    return "locked";
}

// ---------------------------------------------------------------------------
// Lock from reset
// ---------------------------------------------------------------------------
// Lock must hold for two more decision windows to count.

LockResult lock_from_reset(const Tables& tables, double frequency, int phase, double limit)
{
    Options options;
    options.period    = 1 / frequency;
    options.arm_phase = arm_share(phase);
    System system(tables, options);
    enable_dll(system);

    LockResult result;
    long cycles = static_cast<long>(limit * frequency);
    system.run_until([&] { return system.locked() || system.cal_fail(); }, cycles);
    result.cal_fail = system.cal_fail();
    result.locked   = system.locked();
    result.time     = system.time() - system.reset_release();
    result.band     = system.band();
    result.vctrl    = system.dll().vctrl();
    result.error    = system.dll().error();

    const Window& window = tables.window;
    result.inside   = result.vctrl >= window.lock_low * tables.vdd && result.vctrl <= window.lock_high * tables.vdd;
    result.harmonic = std::abs(result.error) > options.period / 4;

    if (result.locked) {
        long window_cycles = 8L << Map::WINDOW_LOG2_DEFAULT;
        bool dropped = false;
        for (long i = 0; i < 2 * window_cycles && !dropped; ++i) {
            system.run(1);
            dropped = !system.locked();
        }
        result.held = !dropped;
    }
    result.restarts          = (system.read(Map::ADDR_DLL_STATUS) >> Map::STATUS_RESTARTS_LSB) & 0xFF;
    result.armings           = system.armings();
    result.wrong_first_edges = system.wrong_first_edges();
    return result;
}

// ---------------------------------------------------------------------------
// Step from a preset state
// ---------------------------------------------------------------------------

StepRun step_from_preset(const Tables& tables, const Preset& preset, int cycles)
{
    if (preset.band < 0 || preset.band > 3 || preset.pump < 0 || preset.pump > 3)
        throw std::runtime_error("band and pump setting must be 0 to 3");
    if (preset.arm_cycle < 0 || preset.arm_cycle >= cycles)
        throw std::runtime_error("the arming cycle must lie inside the run");

    if (preset.vctrl < -0.05 * tables.vdd || preset.vctrl > 1.05 * tables.vdd)
        throw std::runtime_error("the start vctrl must lie inside 0 to vdd, give or take 5 % of vdd");

    // A vctrl measured at the preset can sit a few millivolts past vdd, which
    // the pump never reaches, so the start is clamped to the rails.
    Dll      dll(tables, preset.period, std::clamp(preset.vctrl, 0.0, tables.vdd));
    Controls controls;
    controls.band   = preset.band;
    controls.pump   = preset.pump;
    controls.arm_at = arm_share(preset.phase);

    StepRun run;
    for (int k = 0; k < cycles; ++k) {
        controls.arm = k >= preset.arm_cycle;
        dll.cycle(controls);
        run.errors.push_back(dll.error());
        run.edges.push_back(dll.line_edge());
    }
    run.vctrl_end = dll.vctrl();
    if (!dll.detector().armed())
        return run;

    run.armed_at = dll.detector().armed_at();
    for (int k = 0; k < cycles && run.first_compared < 0; ++k)
        if (run.edges[k] > run.armed_at)
            run.first_compared = k;
    return run;
}

std::vector<double> StepRun::compared() const
{
    if (first_compared < 0)
        throw std::runtime_error("the detector compared no edge in the run");
    return {errors.begin() + first_compared, errors.end()};
}

// ---------------------------------------------------------------------------
// Sweep inputs
// ---------------------------------------------------------------------------

std::vector<double> sweep_inputs(const Tables& tables, double low, double high, int grid)
{
    std::set<double> inputs;
    for (int i = 0; i < grid; ++i)
        inputs.insert(low + (high - low) * i / (grid - 1));

    const Window& window = tables.window;
    for (int band = 0; band < 4; ++band)
        for (double share : {window.low, window.lock_low, window.lock_high, window.high}) {
            double edge = 1 / (2 * tables.span_at(band, share * tables.vdd));
            for (double factor : {0.997, 1.0, 1.003}) {
                double input = edge * factor;
                if (input >= low && input <= high)
                    inputs.insert(input);
            }
        }
    return {inputs.begin(), inputs.end()};
}

// ---------------------------------------------------------------------------
// Interval check
// ---------------------------------------------------------------------------
// A period that ends at a moved shifter-0 edge must change every interval by
// dP/4 against the last still period, within the rounding to whole codes
// (under one code). Shifter k must also sit within half a code of k*dP/4 from
// its still place, because the rounding remainder is carried from shifter to
// shifter. The interval test alone passes 1, 1, 0, 0 for a step of 2, which
// leaves shifter 2 a whole code early. A still period must repeat the last
// still period. A period off the rule counts as one miss.

PeriodCheck check_intervals(const std::vector<ShifterEdge>& edges)
{
    PeriodCheck check;
    size_t first = 0;
    while (first < edges.size() && edges[first].shifter != 0)
        ++first;

    std::array<long, 4> still{};
    bool                have_still = false;
    for (size_t at = first; at + 4 < edges.size(); at += 4) {
        for (int k = 0; k < 4; ++k)
            if (edges[at + k].shifter != k)
                throw std::runtime_error("shifter edges out of order");
        std::array<long, 4> intervals{};
        for (int k = 0; k < 3; ++k)
            intervals[k] = edges[at + k + 1].unwrapped - edges[at + k].unwrapped;
        intervals[3] = edges[at + 4].unwrapped + 128 - edges[at + 3].unwrapped;
        long moved = edges[at + 4].unwrapped - edges[at].unwrapped;

        if (moved == 0) {
            if (have_still && intervals != still)
                ++check.misses;
            still      = intervals;
            have_still = true;
            continue;
        }
        ++check.updates;
        check.largest = std::max(check.largest, static_cast<int>(std::abs(moved)));
        if (!have_still)
            continue;
        bool missed = false;
        long offset = 0;
        for (int k = 0; k < 4; ++k) {
            long change = intervals[k] - still[k];
            missed = missed || std::abs(change - moved / 4.0) >= 1;
            offset += change;
            if (k < 3)
                missed = missed || std::abs(offset - (k + 1) * moved / 4.0) > 0.5;
        }
        if (missed)
            ++check.misses;
    }
    return check;
}

// ---------------------------------------------------------------------------
// Margin-test burst
// ---------------------------------------------------------------------------
// The lane runs with its word at zero and trim off, so every period that
// moves belongs to the burst or its stretch. Edges are recorded from a
// frame before the request to the end of the run, and the edges of the last
// recorded frame are compared with those of the frame before the request,
// whole periods apart.

MarginRun margin_burst(const Tables& tables, double frequency, int count, int delta)
{
    if (count < 1 || count > 15 || delta < 1 || delta > 7)
        throw std::runtime_error("a burst needs a count of 1 to 15 and a delta of 1 to 7 codes");

    Options options;
    options.period = 1 / frequency;
    System system(tables, options);
    lock_dll(system, frequency, "the burst");

    uint32_t lane_base = Map::ADDR_LANE_BASE;
    system.start_lane(0);
    system.write(lane_base + Map::OFFSET_LANE_CTRL, 1u << Map::LANE_ENABLE_BIT);
    system.run(2048);

    LaneState& lane = system.lane(0);
    lane.record = true;
    system.run(16);
    uint32_t start = (1u << Map::MARGIN_START_BIT) | (static_cast<uint32_t>(delta) << Map::MARGIN_DELTA_LSB) |
                     (static_cast<uint32_t>(count) << Map::MARGIN_COUNT_LSB);
    system.write(Map::ADDR_MARGIN_BASE, start);
    system.run(8L * (count + 12));
    lane.record = false;

    MarginRun run;
    run.input_period = options.period;
    run.count        = count;
    run.delta        = delta;

    // The status crosses to pclk after the stretch, so it is read until the
    // lane has answered and left busy.
    uint32_t taken_busy = (1u << Map::LANE_TAKEN_BIT) | (1u << Map::LANE_BUSY_BIT);
    for (int reads = 0; reads < 64; ++reads) {
        run.status = system.read(lane_base + Map::OFFSET_LANE_STATUS);
        if ((run.status & taken_busy) == (1u << Map::LANE_TAKEN_BIT))
            break;
    }

    const auto& edges = lane.edges;
    auto check = check_intervals(edges);
    run.interval_misses = check.misses;

    // periods, each from a shifter-0 edge to the next
    size_t first = 0;
    while (first < edges.size() && edges[first].shifter != 0)
        ++first;
    std::vector<MarginPeriod> all;
    for (size_t at = first; at + 4 < edges.size(); at += 4) {
        MarginPeriod row;
        row.index  = static_cast<long>(all.size());
        row.period = edges[at + 4].time - edges[at].time;
        row.moved  = edges[at + 4].unwrapped - edges[at].unwrapped;
        for (int k = 0; k < 4; ++k) {
            row.quarters[k]      = edges[at + k + 1].time - edges[at + k].time;
            row.quarter_codes[k] = edges[at + k + 1].unwrapped - edges[at + k].unwrapped + (k == 3 ? 128 : 0);
        }
        all.push_back(row);
    }

    // the burst's periods in order, a frame apart, then the stretch
    std::vector<long> moved_at;
    for (const auto& row : all) {
        if (row.moved == 0)
            continue;
        moved_at.push_back(row.index);
        if (row.moved == -delta && run.stretch_periods == 0)
            ++run.short_periods;
        else if (row.moved == static_cast<long>(count) * delta)
            ++run.stretch_periods;
        else
            ++run.other_periods;
        double expected = (run.input_period + row.moved * run.input_period / 128) / 4;
        for (double quarter : row.quarters)
            run.worst_interval = std::max(run.worst_interval, std::abs(quarter - expected));
    }
    run.in_order = !moved_at.empty() && moved_at.front() >= 8 && moved_at.back() + 16 <= static_cast<long>(all.size());
    for (size_t i = 1; i < moved_at.size(); ++i)
        run.in_order = run.in_order && moved_at[i] - moved_at[i - 1] == 8;
    if (moved_at.empty())
        return run;

    long from = moved_at.front() - 8;
    long to   = moved_at.back() + 8;
    run.periods.assign(all.begin() + from, all.begin() + to + 1);

    // every shifter's edges in the last recorded frame against the frame
    // before the burst, whole periods apart
    size_t before = first + 4 * static_cast<size_t>(from);
    size_t after  = first + 4 * (all.size() - 8);
    for (size_t i = 0; i < 32; ++i) {
        const auto& old_edge = edges[before + i];
        const auto& new_edge = edges[after + i];
        double periods = std::round((new_edge.time - old_edge.time) / run.input_period);
        run.return_error = std::max(run.return_error,
                                    std::abs(new_edge.time - old_edge.time - periods * run.input_period));
        run.return_codes = std::max(run.return_codes, std::abs(new_edge.unwrapped - old_edge.unwrapped));
    }
    return run;
}

std::vector<std::string> margin_table(const MarginRun& run)
{
    std::vector<std::string> lines;
    char text[160];
    std::snprintf(text, sizeof text, "%6s %10s %6s %8s %8s %8s %8s  %s", "period", "out0_ps", "codes", "q0_ps",
                  "q1_ps", "q2_ps", "q3_ps", "quarter_codes");
    lines.push_back(text);
    for (const auto& row : run.periods) {
        std::snprintf(text, sizeof text, "%6ld %10.2f %+6ld %8.2f %8.2f %8.2f %8.2f  %ld %ld %ld %ld", row.index,
                      row.period * 1e12, row.moved, row.quarters[0] * 1e12, row.quarters[1] * 1e12,
                      row.quarters[2] * 1e12, row.quarters[3] * 1e12, row.quarter_codes[0], row.quarter_codes[1],
                      row.quarter_codes[2], row.quarter_codes[3]);
        lines.push_back(text);
    }
    return lines;
}

// ---------------------------------------------------------------------------
// Edge spread
// ---------------------------------------------------------------------------
// Peak-to-peak residual of edge times about their least-squares line

double spread_about_line(const std::vector<double>& times)
{
    if (times.size() < 64)
        throw std::runtime_error("too few edges for a jitter figure (" + std::to_string(times.size()) + ")");
    double count = static_cast<double>(times.size());
    double sum_x = 0, sum_y = 0, sum_xx = 0, sum_xy = 0;
    for (size_t i = 0; i < times.size(); ++i) {
        double x = static_cast<double>(i);
        sum_x += x;
        sum_y += times[i];
        sum_xx += x * x;
        sum_xy += x * times[i];
    }
    double slope     = (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x * sum_x);
    double intercept = (sum_y - slope * sum_x) / count;
    double lowest = std::numeric_limits<double>::infinity();
    double highest = -lowest;
    for (size_t i = 0; i < times.size(); ++i) {
        if (!std::isfinite(times[i]))
            throw std::runtime_error("an edge time is not a number");
        double residual = times[i] - (intercept + slope * static_cast<double>(i));
        lowest  = std::min(lowest, residual);
        highest = std::max(highest, residual);
    }
    return highest - lowest;
}

// ---------------------------------------------------------------------------
// Frequency tracking
// ---------------------------------------------------------------------------
// 500 ppm at any input is 500e-6 of 128 codes a period, eight periods an
// update, in 1/1024 code.

long freq_word(double ppm)
{
    return std::lround(ppm * 1e-6 * 128 * 8 * 1024);
}

Tracking track_offset(const Tables& tables, double frequency, double ppm, long cycles)
{
    Options options;
    options.period = 1 / frequency;
    System system(tables, options);
    lock_dll(system, frequency, "tracking");

    uint32_t lane_base = Map::ADDR_LANE_BASE;
    system.start_lane(0);
    system.write(lane_base + Map::OFFSET_LANE_FREQ, static_cast<uint32_t>(freq_word(ppm)) & 0xFFFF);
    system.write(lane_base + Map::OFFSET_LANE_CTRL, 1u << Map::LANE_ENABLE_BIT);
    system.run(4096);

    LaneState& lane = system.lane(0);
    lane.record = true;
    system.run(cycles);
    lane.record = false;

    std::vector<double> times;
    std::vector<long>   codes;
    for (const auto& edge : lane.edges)
        if (edge.shifter == 0) {
            times.push_back(edge.time);
            codes.push_back(edge.unwrapped);
        }

    Tracking tracking;
    tracking.dj_pp = spread_about_line(times);
    auto check = check_intervals(lane.edges);
    tracking.updates         = check.updates;
    tracking.largest_step    = check.largest;
    tracking.interval_misses = check.misses;
    tracking.advance         = static_cast<double>(codes.back() - codes.front()) / (times.size() / 8.0);
    return tracking;
}

}  // namespace kpmodel
