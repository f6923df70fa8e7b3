// ---------------------------------------------------------------------------
// frame.cpp            lane intervals and load timing over framed updates
// ---------------------------------------------------------------------------
#include "frame.hpp"

#include "edges.hpp"
#include "waves.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace kpmeas {

FrameResult measure_frame(const RotatorRun& outputs, const FrameSettings& settings)
{
    const double period = settings.period;
    const std::size_t cycles = settings.cycles;
    if (cycles < 3)
        throw Fault("at least three cycles are needed");

    // one rise of each output a window; a window without one is a lost edge,
    // which window_edges counts among the extra ones, and no interval is
    // judged across it
    FrameResult result;
    std::array<std::vector<double>, 4> rises;
    std::array<std::vector<bool>, 4> found_rise;
    for (std::size_t k = 0; k < 4; ++k) {
        const auto& edges = outputs[k];
        for (std::size_t n = 0; n < cycles; ++n) {
            const double start = settings.from + static_cast<double>(k) * period / 4 + static_cast<double>(n) * period;
            const WindowEdges found = window_edges(edges, start, start + period, period);
            result.extra_edges += found.extra;
            if (found.rises == 0)
                ++result.missing_edges;
            rises[k].push_back(found.settled_rise);
            found_rise[k].push_back(found.rises > 0);
        }
        if (std::none_of(found_rise[k].begin(), found_rise[k].end(), [](bool found) { return found; }))
            throw Fault("out" + std::to_string(k) + " has no rising edge in any of the " + std::to_string(cycles) +
                        " cycles");
    }

    // intervals and periods, each against the period before
    std::vector<std::array<double, 4>> intervals(cycles - 1);
    std::vector<double> periods(cycles - 1);
    std::vector<bool> judged(cycles - 1, true);
    for (std::size_t n = 0; n + 1 < cycles; ++n) {
        for (std::size_t k = 0; k < 4; ++k)
            judged[n] = judged[n] && found_rise[k][n];
        judged[n] = judged[n] && found_rise[0][n + 1];
        if (!judged[n])
            continue;
        for (std::size_t i = 0; i < 3; ++i)
            intervals[n][i] = rises[i + 1][n] - rises[i][n];
        intervals[n][3] = rises[0][n + 1] - rises[3][n];
        periods[n] = rises[0][n + 1] - rises[0][n];
        if (std::abs(periods[n] - period) > period / 256)
            ++result.moved_periods;
        result.largest_move = std::max(result.largest_move, std::abs(periods[n] - period));
    }
    for (std::size_t n = 1; n < periods.size(); ++n) {
        if (!judged[n] || !judged[n - 1])
            continue;
        const double quarter = (periods[n] - periods[n - 1]) / 4;
        for (std::size_t i = 0; i < 4; ++i) {
            const double error = std::abs(intervals[n][i] - intervals[n - 1][i] - quarter);
            result.interval_error[i] = std::max(result.interval_error[i], error);
        }
    }
    return result;
}

LoadResult measure_loads(const RotatorRun& outputs, const std::vector<double>& controller_falls,
                         const std::vector<std::vector<double>>& bus_edges,
                         const std::vector<std::vector<double>>& frame_edges, double from, double to)
{
    const auto& out0 = outputs[0].rises;
    const auto& out1 = outputs[1].rises;
    LoadResult result;

    // code buses against the frame's first load
    bool first = true;
    for (double clock : controller_falls) {
        if (clock < from || clock > to)
            continue;
        const std::size_t fourth = first_after(out0, clock) + 3;
        if (fourth >= out0.size())
            continue;
        const std::size_t load_index = first_after(out1, out0[fourth]);
        if (load_index == out1.size())
            continue;
        const double load = out1[load_index];
        double settled = clock;
        for (const auto& edges : bus_edges) {
            const std::size_t last = count_before(edges, load);
            if (last > 0 && edges[last - 1] > clock)
                settled = std::max(settled, edges[last - 1]);
        }
        const double margin = load - settled;
        if (first || margin < result.code_margin)
            result.code_margin = margin;
        first = false;
        ++result.frames;
    }
    if (result.frames == 0)
        throw Fault("no whole frame between the controller's clock edges and the end of the run");

    // frame count after each out0 rise
    bool first_setup = true, first_hold = true;
    for (std::size_t n = 0; n + 1 < out0.size(); ++n) {
        const double rise = out0[n];
        if (rise < from || out0[n + 1] > to)
            continue;
        const std::size_t next_out1 = first_after(out1, rise);
        if (next_out1 == out1.size())
            continue;
        double moved = -1.0, settled = -1.0;
        for (const auto& edges : frame_edges) {
            const std::size_t after_rise = first_after(edges, rise);
            if (after_rise < edges.size() && edges[after_rise] < out0[n + 1]) {
                moved   = moved < 0 ? edges[after_rise] : std::min(moved, edges[after_rise]);
                const std::size_t last = count_before(edges, out0[n + 1]);
                settled = std::max(settled, edges[last - 1]);
            }
        }
        if (moved < 0)
            continue;
        const double setup = out1[next_out1] - settled;
        const double hold  = moved - rise;
        if (first_setup || setup < result.frame_setup)
            result.frame_setup = setup;
        if (first_hold || hold < result.frame_hold)
            result.frame_hold = hold;
        first_setup = first_hold = false;
    }
    if (first_setup)
        throw Fault("the frame count never moved between out0 rises");
    return result;
}

}  // namespace kpmeas
