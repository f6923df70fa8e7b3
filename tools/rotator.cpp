// ---------------------------------------------------------------------------
// rotator.cpp          lane phase against code over a stepped sweep
// ---------------------------------------------------------------------------
#include "rotator.hpp"

#include "edges.hpp"
#include "waves.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace kpmeas {

namespace {

constexpr long code_count = 128;

long wrapped(long code)
{
    return ((code % code_count) + code_count) % code_count;
}

std::string where(std::size_t output, long code)
{
    return "out" + std::to_string(output) + " at code " + std::to_string(wrapped(code));
}

}  // namespace

RotatorResult measure_rotator(const std::array<RotatorEdges, 4>& outputs, const RotatorSweep& sweep)
{
    const double period = sweep.period;
    const double code   = period / code_count;
    const std::size_t steps = sweep.codes;
    if (steps < 2)
        throw Fault("at least two codes a segment are needed");
    for (std::size_t k = 0; k < 4; ++k) {
        const long end  = sweep.first[k] + static_cast<long>(steps) - 1;
        const long next = k < 3 ? sweep.first[k + 1] : sweep.first[0] + code_count;
        if (end != next)
            throw Fault("segment " + std::to_string(k) + " ends on code " + std::to_string(end) +
                        " but the next segment starts on " + std::to_string(next));
    }

    // judged edges, one window a step
    RotatorResult result;
    std::array<std::vector<double>, 4> delays;
    std::array<std::vector<double>, 4> judged;
    const double length = period + code;
    for (std::size_t k = 0; k < 4; ++k) {
        const auto& edges = outputs[k];
        for (std::size_t n = 0; n < steps; ++n) {
            const long   number = sweep.first[k] + static_cast<long>(n);
            const double start  = sweep.from + static_cast<double>(sweep.first[k] - sweep.first[0]) * code +
                                  static_cast<double>(n) * length;
            const std::size_t rise_first = count_before(edges.rises, start);
            const std::size_t rise_end   = count_before(edges.rises, start + length);
            const std::size_t fall_first = count_before(edges.falls, start);
            const std::size_t fall_end   = count_before(edges.falls, start + length);
            const std::size_t rises = rise_end - rise_first;
            const std::size_t falls = fall_end - fall_first;
            result.extra_by_output[k] += std::max(rises > 1 ? rises - 1 : 1 - rises, falls > 1 ? falls - 1 : 1 - falls);
            if (rises == 0)
                throw Fault(where(k, number) + " has no rising edge in its window");
            // A window with a glitch holds more than one rise, and the one that
            // starts the widest high pulse is taken as the settled edge.
            double rise = edges.rises[rise_first], widest = -1.0;
            for (std::size_t i = rise_first; i < rise_end; ++i) {
                const std::size_t fall = first_after(edges.falls, edges.rises[i]);
                const double width = fall < edges.falls.size() ? edges.falls[fall] - edges.rises[i] : period;
                if (width > widest) {
                    widest = width;
                    rise   = edges.rises[i];
                }
            }
            judged[k].push_back(rise);
            delays[k].push_back(rise - (sweep.clock + static_cast<double>(n) * period));
        }
        result.extra_edges += result.extra_by_output[k];
    }

    // join the segments at their shared codes
    double shift = 0.0;
    for (std::size_t k = 0; k < 4; ++k) {
        if (k > 0) {
            result.offsets[k] = delays[k - 1].back() - delays[k].front();
            shift += result.offsets[k];
        }
        for (std::size_t n = k > 0 ? 1 : 0; n < steps; ++n)
            result.delays.push_back(delays[k][n] + shift);
    }
    result.offsets[0] = delays[3].back() - period - delays[0].front();
    result.closure    = result.delays.back() - period - result.delays.front();

    // steps, the wrap from 127 to 0 included
    result.min_step = result.delays[1] - result.delays[0];
    result.min_step_code = sweep.first[0];
    for (long i = 0; i < code_count; ++i) {
        const double step = result.delays[i + 1] - result.delays[i];
        if (step < result.min_step) {
            result.min_step      = step;
            result.min_step_code = wrapped(sweep.first[0] + i);
        }
        if (std::abs(step - code) > result.dnl) {
            result.dnl      = std::abs(step - code);
            result.dnl_code = wrapped(sweep.first[0] + i);
        }
    }
    result.code_step = (result.delays.back() - result.delays.front()) / code_count;

    // peak deviation from the ideal line after the best constant offset
    double low = 0.0, high = 0.0;
    for (long i = 0; i < code_count; ++i) {
        const double residual = result.delays[i] - result.delays.front() - static_cast<double>(i) * code;
        if (i == 0 || residual > high) {
            high             = residual;
            result.late_code = wrapped(sweep.first[0] + i);
        }
        if (i == 0 || residual < low) {
            low               = residual;
            result.early_code = wrapped(sweep.first[0] + i);
        }
    }
    result.inl = (high - low) / 2;

    // bus changes inside the shifter's idle window (out k+1 high)
    if (!sweep.has_bus)
        return result;
    bool first_margin = true;
    for (std::size_t k = 0; k < 4; ++k) {
        const auto& next = outputs[(k + 1) % 4];
        for (std::size_t n = 1; n < steps; ++n) {
            const long   number = sweep.first[k] + static_cast<long>(n);
            const double change = sweep.bus + static_cast<double>(sweep.first[k] - sweep.first[0] + n) * code +
                                  static_cast<double>(n) * period;
            const std::size_t load = count_before(next.rises, judged[k][n - 1]);
            if (load == 0)
                throw Fault("out" + std::to_string((k + 1) % 4) + " has no rise before " +
                            where(k, number - 1));
            const double opens  = next.rises[load - 1];
            const std::size_t closing = first_after(next.falls, opens);
            if (closing == next.falls.size())
                throw Fault("out" + std::to_string((k + 1) % 4) + " has no fall after its rise before " +
                            where(k, number - 1));
            const double margin = std::min(change - opens, next.falls[closing] - change);
            if (first_margin || margin < result.bus_margin) {
                result.bus_margin      = margin;
                result.bus_margin_code = wrapped(number);
                first_margin           = false;
            }
        }
    }
    return result;
}

}  // namespace kpmeas
