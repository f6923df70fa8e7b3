// ---------------------------------------------------------------------------
// divider.cpp          divide-by-eight count, reset and clock-to-output
// ---------------------------------------------------------------------------
#include "divider.hpp"

#include "edges.hpp"
#include "waves.hpp"

#include <algorithm>
#include <cstdlib>
#include <string>

namespace kpmeas {

namespace {

struct Crossing {
    double time;
    bool   rising;
};

std::vector<Crossing> crossings_of(const BitEdges& bit)
{
    std::vector<Crossing> list;
    for (double time : bit.rises)
        list.push_back({time, true});
    for (double time : bit.falls)
        list.push_back({time, false});
    std::sort(list.begin(), list.end(), [](const Crossing& a, const Crossing& b) { return a.time < b.time; });
    return list;
}

}  // namespace

void measure_divider(const DividerRun& run, const std::vector<double>& clock, double period, double stop,
                     DividerResult& result)
{
    if (run.states.size() != clock.size())
        throw Fault("one state is needed for every clock edge");
    if (run.resets.empty())
        throw Fault("a divider needs at least its power-up reset");

    // held at 0 from half a period after each assertion to its release
    for (const auto& [start, end] : run.resets)
        for (std::size_t n = 0; n < clock.size(); ++n)
            if (clock[n] > start + 0.5 * period && clock[n] < end && run.states[n] != 0)
                ++result.reset_errors;

    // counts by one from each release to the next assertion, with one
    // crossing for each change of a bit between samples
    std::array<std::vector<Crossing>, 3> crossings;
    for (std::size_t k = 0; k < 3; ++k)
        crossings[k] = crossings_of(run.bits[k]);
    for (std::size_t index = 0; index < run.resets.size(); ++index) {
        const double release = run.resets[index].second;
        const double next    = index + 1 < run.resets.size() ? run.resets[index + 1].first : stop;
        std::vector<std::size_t> samples;
        for (std::size_t n = 0; n < clock.size(); ++n)
            if (clock[n] > release + period && clock[n] < next)
                samples.push_back(n);

        if (samples.empty() || run.states[samples.front()] > 2)
            ++result.count_errors;
        for (std::size_t i = 1; i < samples.size(); ++i) {
            const int before = run.states[samples[i - 1]], now = run.states[samples[i]];
            if (now != (before + 1) % 8)
                ++result.count_errors;
            const double from = clock[samples[i - 1]] - 0.1 * period, to = clock[samples[i]] - 0.1 * period;
            for (std::size_t k = 0; k < 3; ++k) {
                const long seen = std::count_if(crossings[k].begin(), crossings[k].end(),
                                                [&](const Crossing& c) { return c.time > from && c.time < to; });
                result.extra_edges += static_cast<std::size_t>(std::labs(seen - (((before ^ now) >> k) & 1)));
            }
        }
    }

    // Every output edge follows a rising clock edge, except the falls at an
    // assertion and a rise of bit 0 at a release in the high phase, whose
    // slave is transparent then.
    for (std::size_t k = 0; k < 3; ++k) {
        for (const Crossing& crossing : crossings[k]) {
            const auto reset = std::find_if(run.resets.begin(), run.resets.end(), [&](const auto& window) {
                return window.first <= crossing.time && crossing.time < window.second;
            });
            if (reset != run.resets.end()) {
                if (crossing.time > reset->first + 0.5 * period || crossing.rising)
                    ++result.extra_edges;
                continue;
            }
            const bool released = std::any_of(run.resets.begin(), run.resets.end(), [&](const auto& window) {
                return window.second <= crossing.time && crossing.time < window.second + 0.3 * period;
            });
            if (released) {
                if (k != 0 || !crossing.rising)
                    ++result.extra_edges;
                continue;
            }
            const std::size_t earlier = first_after(clock, crossing.time);
            const double delay = earlier > 0 ? crossing.time - clock[earlier - 1] : period;
            if (delay > period / 2) {
                ++result.extra_edges;
                continue;
            }
            result.clock_to_output = std::max(result.clock_to_output, delay);
        }
    }
}

}  // namespace kpmeas
