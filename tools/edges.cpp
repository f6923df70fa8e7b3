// ---------------------------------------------------------------------------
// edges.cpp            threshold crossings, edge lookup, sampling
// ---------------------------------------------------------------------------
#include "edges.hpp"

#include "waves.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace kpmeas {

// A point exactly on the threshold counts as high. Rising and falling
// crossings then always alternate.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Slope slope)
{
    std::vector<double> edges;
    const bool rising = slope == Slope::rising;
    for (std::size_t i = 1; i < time.size() && i < value.size(); ++i) {
        const bool was_high = value[i - 1] >= threshold;
        const bool is_high  = value[i] >= threshold;
        if (was_high == is_high || is_high != rising)
            continue;
        const double fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
        edges.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
    }
    return edges;
}

// ---------------------------------------------------------------------------
// Lookup in sorted edge lists
// ---------------------------------------------------------------------------

std::size_t first_after(const std::vector<double>& edges, double time)
{
    return static_cast<std::size_t>(std::upper_bound(edges.begin(), edges.end(), time) - edges.begin());
}

std::size_t count_before(const std::vector<double>& edges, double time)
{
    return static_cast<std::size_t>(std::lower_bound(edges.begin(), edges.end(), time) - edges.begin());
}

std::vector<double> after(const std::vector<double>& edges, double time)
{
    return {edges.begin() + static_cast<std::ptrdiff_t>(first_after(edges, time)), edges.end()};
}

double nearest(const std::vector<double>& edges, double time)
{
    const std::size_t next = count_before(edges, time);
    if (next == edges.size())
        return edges.back();
    if (next == 0)
        return edges.front();
    return time - edges[next - 1] <= edges[next] - time ? edges[next - 1] : edges[next];
}

// ---------------------------------------------------------------------------
// Sampling
// ---------------------------------------------------------------------------

double sample_at(const std::vector<double>& time, const std::vector<double>& value, double when)
{
    if (time.empty() || value.size() != time.size() || when < time.front() || when > time.back()) {
        char text[64];
        std::snprintf(text, sizeof text, "no sample at %.3f ps", when * 1e12);
        throw Fault(text);
    }
    const std::size_t high = count_before(time, when);
    if (time[high] == when || high == 0)
        return value[high];
    const std::size_t low = high - 1;
    return value[low] + (value[high] - value[low]) * (when - time[low]) / (time[high] - time[low]);
}

}  // namespace kpmeas
