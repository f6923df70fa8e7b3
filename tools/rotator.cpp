// ---------------------------------------------------------------------------
// rotator.cpp          lane phase against code over a stepped sweep
// ---------------------------------------------------------------------------
#include "rotator.hpp"

#include "edges.hpp"
#include "waves.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace kpmeas {

WindowEdges window_edges(const RotatorEdges& edges, double start, double end, double period)
{
    WindowEdges found;
    const std::size_t rise_first = count_before(edges.rises, start);
    const std::size_t rise_end   = count_before(edges.rises, end);
    const std::size_t falls      = count_before(edges.falls, end) - count_before(edges.falls, start);
    found.rises = rise_end - rise_first;
    found.extra = std::max(found.rises > 1 ? found.rises - 1 : 1 - found.rises, falls > 1 ? falls - 1 : 1 - falls);

    double widest = -1.0;
    for (std::size_t i = rise_first; i < rise_end; ++i) {
        const std::size_t fall = first_after(edges.falls, edges.rises[i]);
        const double width = fall < edges.falls.size() ? edges.falls[fall] - edges.rises[i] : period;
        if (width > widest) {
            widest             = width;
            found.settled_rise = edges.rises[i];
        }
    }
    return found;
}

namespace {

constexpr long code_count = 128;

struct Segment {
    long                first  = 0;
    std::vector<double> delays;
};

long wrapped(long code)
{
    return ((code % code_count) + code_count) % code_count;
}

std::string where(std::size_t output, long code)
{
    return "out" + std::to_string(output) + " at code " + std::to_string(wrapped(code));
}

}  // namespace

RotatorResult measure_rotator(const std::vector<RotatorRun>& runs, const RotatorSweep& sweep)
{
    const double period = sweep.period;
    const double code   = period / code_count;
    const std::size_t steps = sweep.codes;
    if (steps < 2)
        throw Fault("at least two codes a segment are needed");
    if (sweep.last_hold < 1)
        throw Fault("the last code must be held for at least one cycle");
    if (runs.empty() || sweep.first.size() != runs.size())
        throw Fault("one set of first codes a run is needed");

    // segments in code order, meeting end to start
    std::vector<std::pair<long, std::size_t>> order;
    for (std::size_t r = 0; r < runs.size(); ++r)
        for (std::size_t k = 0; k < 4; ++k)
            order.emplace_back(sweep.first[r][k], r * 4 + k);
    std::sort(order.begin(), order.end());
    for (std::size_t i = 0; i < order.size(); ++i) {
        const long end  = order[i].first + static_cast<long>(steps) - 1;
        const long next = i + 1 < order.size() ? order[i + 1].first : order[0].first + code_count;
        if (end != next)
            throw Fault("the segment from code " + std::to_string(order[i].first) + " ends on " +
                        std::to_string(end) + " but the next starts on " + std::to_string(next));
    }

    // judged edges, one window a step
    RotatorResult result;
    std::vector<Segment> segments(order.size());
    const double length = period + code;
    for (std::size_t r = 0; r < runs.size(); ++r) {
        for (std::size_t k = 0; k < 4; ++k) {
            const auto& edges = runs[r][k];
            Segment& segment = segments[r * 4 + k];
            segment.first = sweep.first[r][k];
            const std::size_t cycles = steps - 1 + sweep.last_hold;
            auto window = [&](std::size_t n) {
                const std::size_t held = std::min(n, steps - 1);
                return sweep.from + static_cast<double>(segment.first + static_cast<long>(held)) * code +
                       static_cast<double>(n) * period;
            };
            double first_edge = 0.0;
            for (std::size_t n = 0; n < cycles; ++n) {
                const long   number = segment.first + static_cast<long>(std::min(n, steps - 1));
                const double start  = window(n);
                const double end    = n + 1 < cycles ? window(n + 1) : start + length;
                const WindowEdges found = window_edges(edges, start, end, period);
                result.extra_by_output[k] += found.extra;
                if (found.rises == 0)
                    throw Fault(where(k, number) + " has no rising edge in its window");
                const double delay = found.settled_rise - (sweep.clock + static_cast<double>(n) * period);
                if (n + 1 < steps)
                    segment.delays.push_back(delay);
                else if (n + 1 == steps) {
                    first_edge = delay;
                    if (sweep.judge_first)
                        segment.delays.push_back(delay);
                }
                if (n + 1 == cycles) {
                    if (!sweep.judge_first)
                        segment.delays.push_back(delay);
                    const double settling = first_edge - delay;
                    if (std::abs(settling) > std::abs(result.last_settling)) {
                        result.last_settling      = settling;
                        result.last_settling_code = wrapped(number);
                    }
                }
            }
        }
    }
    for (std::size_t k = 0; k < 4; ++k)
        result.extra_edges += result.extra_by_output[k];

    // join the segments at their shared codes
    double shift = 0.0;
    for (std::size_t i = 0; i < order.size(); ++i) {
        const Segment& segment = segments[order[i].second];
        if (i > 0) {
            const Segment& before = segments[order[i - 1].second];
            result.boundaries.push_back(wrapped(segment.first));
            result.offsets.push_back(before.delays.back() - segment.delays.front());
            shift += result.offsets.back();
        }
        for (std::size_t n = i > 0 ? 1 : 0; n < steps; ++n)
            result.delays.push_back(segment.delays[n] + shift);
    }
    const Segment& last  = segments[order.back().second];
    const Segment& first = segments[order.front().second];
    result.boundaries.push_back(wrapped(first.first));
    result.offsets.push_back(last.delays.back() - period - first.delays.front());
    result.closure = result.delays.back() - period - result.delays.front();

    // steps, the wrap from 127 to 0 included
    const long origin = order.front().first;
    result.min_step      = result.delays[1] - result.delays[0];
    result.min_step_code = wrapped(origin);
    for (long i = 0; i < code_count; ++i) {
        const double step = result.delays[i + 1] - result.delays[i];
        if (step < result.min_step) {
            result.min_step      = step;
            result.min_step_code = wrapped(origin + i);
        }
        if (std::abs(step - code) > result.dnl) {
            result.dnl      = std::abs(step - code);
            result.dnl_code = wrapped(origin + i);
        }
    }
    result.code_step = (result.delays.back() - result.delays.front()) / code_count;

    // peak deviation from the ideal line after the best constant offset
    double low = 0.0, high = 0.0;
    for (long i = 0; i < code_count; ++i) {
        const double residual = result.delays[i] - result.delays.front() - static_cast<double>(i) * code;
        if (i == 0 || residual > high) {
            high             = residual;
            result.late_code = wrapped(origin + i);
        }
        if (i == 0 || residual < low) {
            low               = residual;
            result.early_code = wrapped(origin + i);
        }
    }
    result.inl = (high - low) / 2;

    // bus changes between the register loads, on out k or on out k+1 rising
    if (!sweep.has_bus)
        return result;
    bool first_margin = true;
    for (std::size_t r = 0; r < runs.size(); ++r) {
        for (std::size_t k = 0; k < 4; ++k) {
            const std::size_t clocked = sweep.own_load ? k : (k + 1) % 4;
            const auto&       loads   = runs[r][clocked].rises;
            const Segment&    segment = segments[r * 4 + k];
            for (std::size_t n = 1; n < steps; ++n) {
                const long   number = segment.first + static_cast<long>(n);
                const double change = sweep.bus + static_cast<double>(segment.first + static_cast<long>(n)) * code +
                                      static_cast<double>(n) * period;

                // Code n loads on the first load edge after step n - 1's
                // rise, which is that rise itself when the output clocks its
                // own register, so the search starts a quarter period early.
                const double previous = sweep.clock + static_cast<double>(n - 1) * period + segment.delays[n - 1] -
                                        (sweep.own_load ? period / 4 : 0.0);
                const std::size_t load = count_before(loads, previous);
                if (load == 0)
                    throw Fault("out" + std::to_string(clocked) + " has no rise before " + where(k, number - 1));
                if (load == loads.size())
                    throw Fault("out" + std::to_string(clocked) + " has no rise after " + where(k, number - 1));
                const double hold  = change - loads[load - 1];
                const double setup = loads[load] - change;
                if (first_margin || hold < result.bus_hold) {
                    result.bus_hold      = hold;
                    result.bus_hold_code = wrapped(number);
                }
                if (first_margin || setup < result.bus_setup)
                    result.bus_setup = setup;
                first_margin = false;
            }
        }
    }
    return result;
}

}  // namespace kpmeas
