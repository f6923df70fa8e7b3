// ---------------------------------------------------------------------------
// sampler.cpp          tap sampler readings and timing margins
// ---------------------------------------------------------------------------
#include "sampler.hpp"

#include "edges.hpp"
#include "waves.hpp"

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
