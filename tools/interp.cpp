// ---------------------------------------------------------------------------
// interp.cpp           interpolator edge against its code
// ---------------------------------------------------------------------------
#include "interp.hpp"

#include "edges.hpp"
#include "waves.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace kpmeas {

InterpResult measure_interp(const std::vector<double>& tap, const std::vector<double>& out, double from,
                            std::size_t codes, std::size_t hold, std::size_t last_hold)
{
    if (codes < 2 || hold < 1 || last_hold < 1)
        throw Fault("at least two codes and one edge a code are needed");
    const std::vector<double> anchors = after(tap, from);
    const std::size_t needed = (codes - 1) * hold + last_hold;
    if (anchors.size() < needed)
        throw Fault("too few tap edges after the start (" + std::to_string(anchors.size()) + ", need " +
                    std::to_string(needed) + ")");

    // An out edge past the next tap edge would pair the code with the wrong cycle.
    std::vector<double> delays;
    for (std::size_t code = 0; code < codes; ++code) {
        const std::size_t at   = code * hold + (code + 1 < codes ? hold : last_hold) - 1;
        const std::size_t next = first_after(out, anchors[at]);
        if (next == out.size())
            throw Fault("no out edge after the tap edge of code " + std::to_string(code));
        if (at + 1 < anchors.size() && out[next] >= anchors[at + 1])
            throw Fault("the out edge of code " + std::to_string(code) + " comes after the next tap edge");
        delays.push_back(out[next] - anchors[at]);
    }

    InterpResult result;
    const double first = delays.front();
    for (double& delay : delays)
        delay -= first;
    const double slope = delays.back() / static_cast<double>(codes - 1);
    result.step_min = result.step_max = delays[1] - delays[0];
    for (std::size_t code = 0; code < codes; ++code) {
        if (code > 0) {
            const double step = delays[code] - delays[code - 1];
            result.step_min = std::min(result.step_min, step);
            result.step_max = std::max(result.step_max, step);
        }
        result.inl = std::max(result.inl, std::abs(delays[code] - slope * static_cast<double>(code)));
    }
    result.delays = delays;
    result.base   = first;
    result.slope  = slope;
    return result;
}

}  // namespace kpmeas
