// ---------------------------------------------------------------------------
// window.cpp           window comparator trip points and kick
// ---------------------------------------------------------------------------
#include "window.hpp"

#include "edges.hpp"
#include "waves.hpp"

#include <algorithm>
#include <cmath>

namespace kpmeas {

// ---------------------------------------------------------------------------
// Trip points
// ---------------------------------------------------------------------------

TripResult measure_trip(const TripRamp& ramp, const std::vector<double>& clock, const std::vector<double>& time,
                        const std::vector<double>& vctrl)
{
    // flips inside the ramp
    auto inside = [&](const std::vector<double>& edges) {
        std::vector<double> found;
        for (double edge : after(edges, ramp.from))
            if (edge < ramp.to)
                found.push_back(edge);
        return found;
    };
    const auto rises = inside(ramp.output_rises);
    const auto falls = inside(ramp.output_falls);
    if (rises.size() + falls.size() != 1)
        throw Fault(ramp.name + " flipped " + std::to_string(rises.size() + falls.size()) +
                    " times in its ramp, expected once");
    if (rises.empty() == ramp.rises)
        throw Fault(ramp.name + " flipped the wrong way in its ramp");
    const double flip = rises.empty() ? falls.front() : rises.front();

    // clock edge that decided, and the one before it
    const std::size_t decided = count_before(clock, flip);
    if (decided < 2 || clock[decided - 2] <= ramp.from)
        throw Fault(ramp.name + " flipped on the first clock edge of its ramp, so the ramp does not start "
                                "below its threshold");
    const double edge     = clock[decided - 1];
    const double previous = clock[decided - 2];

    TripResult result;
    const double above = sample_at(time, vctrl, edge);
    const double below = sample_at(time, vctrl, previous);
    result.step = above - below;
    if (!(result.step > 0))
        throw Fault(ramp.name + ": vctrl does not rise between the last two clock edges before the flip");
    result.trip     = (above + below) / 2;
    result.error    = result.trip - ramp.level;
    result.decision = flip - edge;
    return result;
}

// ---------------------------------------------------------------------------
// Kick
// ---------------------------------------------------------------------------

KickResult measure_kick(const std::vector<double>& clock, const std::vector<double>& time,
                        const std::vector<const std::vector<double>*>& nodes, double period)
{
    if (clock.size() < 3)
        throw Fault("too few clock edges (" + std::to_string(clock.size()) + ", need 3)");
    if (nodes.empty())
        throw Fault("no node to read");

    KickResult result;
    for (const auto* node : nodes) {
        for (std::size_t k = 1; k + 1 < clock.size(); ++k) {
            const double begin = clock[k] - 0.05 * period;
            const double end   = clock[k] + 0.9 * period;
            const double start = sample_at(time, *node, begin);
            result.net = std::max(result.net, std::abs(sample_at(time, *node, end) - start));
            for (std::size_t i = count_before(time, begin); i < time.size() && time[i] <= end; ++i)
                result.peak = std::max(result.peak, std::abs((*node)[i] - start));
        }
    }
    return result;
}

}  // namespace kpmeas
