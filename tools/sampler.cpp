// ---------------------------------------------------------------------------
// sampler.cpp          tap sampler readings and timing margins
// ---------------------------------------------------------------------------
#include "sampler.hpp"

#include "edges.hpp"
#include "waves.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace kpmeas {

std::vector<int> reading_at(const std::vector<double>& time, const Levels& outputs, double threshold, double when)
{
    std::vector<int> reading;
    for (const auto* output : outputs)
        reading.push_back(sample_at(time, *output, when) > threshold ? 1 : 0);
    return reading;
}

// ---------------------------------------------------------------------------
// Decisions
// ---------------------------------------------------------------------------

DecisionResult measure_decisions(const std::vector<double>& clock, const std::vector<double>& time,
                                 const Levels& outputs, const std::vector<int>& expected, double threshold,
                                 std::size_t skip, double before)
{
    if (expected.size() != outputs.size())
        throw Fault("the expected reading has " + std::to_string(expected.size()) + " bits for " +
                    std::to_string(outputs.size()) + " outputs");
    if (clock.size() <= skip)
        throw Fault("no sampling edge after the first " + std::to_string(skip) + " (" +
                    std::to_string(clock.size()) + " in all)");

    DecisionResult result;
    for (std::size_t n = skip; n < clock.size(); ++n) {
        result.last = reading_at(time, outputs, threshold, clock[n] - before);
        result.wrong += result.last != expected ? 1 : 0;
        ++result.readings;
    }
    return result;
}

std::vector<int> span_reading(long halves)
{
    if (halves <= 0 || halves % 2 == 0)
        throw Fault("a span of " + std::to_string(halves) + " half periods is not odd");

    // phase of tap 2 at the sampling edge, in periods, and in_p high over
    // the first half of its period
    const double phase = std::fmod(-static_cast<double>(halves) / 4, 1.0) + 1.0;
    const int q2 = std::fmod(phase, 1.0) < 0.5 ? 1 : 0;
    return {q2, 1 - q2};
}

// ---------------------------------------------------------------------------
// Stimulus
// ---------------------------------------------------------------------------

std::vector<std::pair<double, double>> schedule_points(const Schedule& schedule)
{
    const double period = schedule.period;
    const double half_edge = schedule.edge / 2;
    if (!(schedule.edge > 0) || !(schedule.edge < period / 2 - std::abs(schedule.step)))
        throw Fault("an edge must be shorter than half a period less the step");

    // cycles early enough that the first one has ended by time 0
    const double reach = std::abs(schedule.delay) + std::abs(schedule.shift) + schedule.first + period;
    const long earliest = -static_cast<long>(std::ceil(reach / period)) - 1;
    const long last = static_cast<long>(schedule.last);
    const double high = schedule.inverted ? 0.0 : 1.0;
    const double low  = 1.0 - high;

    std::vector<std::pair<double, double>> all;
    for (long n = earliest; n <= last; ++n) {
        const double shift = schedule.shift + schedule.step * static_cast<double>(std::max(n, 0L));
        const double rise  = schedule.first + static_cast<double>(n) * period + schedule.delay + shift;
        const double fall  = rise + period / 2;
        for (const auto& point : {std::make_pair(rise - half_edge, low), std::make_pair(rise + half_edge, high),
                                  std::make_pair(fall - half_edge, high), std::make_pair(fall + half_edge, low)}) {
            if (!all.empty() && !(point.first > all.back().first))
                throw Fault("the wave's edges overlap");
            all.push_back(point);
        }
    }
    if (!(all.front().first < 0))
        throw Fault("the wave's first cycle starts after time 0");

    std::vector<std::pair<double, double>> points;
    for (std::size_t k = 1; k < all.size(); ++k) {
        const auto& [before_time, before_level] = all[k - 1];
        const auto& [time, level] = all[k];
        if (time <= 0)
            continue;
        if (points.empty()) {
            const double fraction = -before_time / (time - before_time);
            points.emplace_back(0.0, before_level + fraction * (level - before_level));
        }
        points.push_back(all[k]);
    }
    return points;
}

// ---------------------------------------------------------------------------
// Margin sweep
// ---------------------------------------------------------------------------

double measure_margin(const std::vector<double>& clock, const std::vector<double>& time, const Levels& outputs,
                      const std::vector<int>& expected, double threshold, double first, std::size_t delay,
                      std::size_t cycles, double period, double before)
{
    if (clock.size() < cycles)
        throw Fault("the sweep has " + std::to_string(clock.size()) + " sampling edges, need " +
                    std::to_string(cycles));

    for (std::size_t n = 0; n < cycles; ++n) {
        const double when = n + 1 < clock.size() ? clock[n + 1] - before : clock[n] + period - before;
        if (reading_at(time, outputs, threshold, when) == expected)
            continue;
        if (n == 0)
            throw Fault("the sweep read wrong at its first step");
        const std::size_t steps = n - 1 > delay ? n - 1 - delay : 0;
        return first + static_cast<double>(steps);
    }
    throw Fault("the sweep never read wrong in " + std::to_string(cycles) + " steps");
}

}  // namespace kpmeas
