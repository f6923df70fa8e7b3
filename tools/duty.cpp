// ---------------------------------------------------------------------------
// duty.cpp             duty comparator decisions, offset and filters
// ---------------------------------------------------------------------------
#include "duty.hpp"

#include "edges.hpp"
#include "waves.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace kpmeas {

// ---------------------------------------------------------------------------
// Filtered difference
// ---------------------------------------------------------------------------

double Difference::at(double when) const
{
    return sample_at(*time, *plus, when) - sample_at(*time, *minus, when);
}

// Trapezoidal over the time points, with both ends interpolated.
double Difference::mean(double from, double to) const
{
    if (!(to > from))
        throw Fault("an empty averaging window");
    const auto& t = *time;
    double area = 0.0, last_time = from, last_value = at(from);
    for (std::size_t i = count_before(t, from); i < t.size() && t[i] < to; ++i) {
        if (t[i] <= from)
            continue;
        const double value = (*plus)[i] - (*minus)[i];
        area += (value + last_value) / 2 * (t[i] - last_time);
        last_time  = t[i];
        last_value = value;
    }
    area += (at(to) + last_value) / 2 * (to - last_time);
    return area / (to - from);
}

namespace {

int reading(const std::vector<double>& time, const std::vector<double>& dec, double threshold, double when)
{
    return sample_at(time, dec, when) > threshold ? 1 : 0;
}

}  // namespace

// ---------------------------------------------------------------------------
// Decisions and ripple
// ---------------------------------------------------------------------------

DutyResult measure_duty(const std::vector<double>& clock, const std::vector<double>& dec, const Difference& difference,
                        int expected, double threshold, std::size_t skip, double before, double period)
{
    if (clock.size() < skip + 2)
        throw Fault("too few sampling edges (" + std::to_string(clock.size()) + ", need " +
                    std::to_string(skip + 2) + ")");
    const auto& time = *difference.time;

    DutyResult result;
    double sum = 0.0;
    for (std::size_t n = skip; n + 1 < clock.size(); ++n) {
        const double edge = clock[n];
        if (edge - period < time.front())
            throw Fault("sampling edge " + std::to_string(n) + " comes less than a period after the start");

        result.last = reading(time, dec, threshold, clock[n + 1] - before);
        result.wrong += result.last != expected ? 1 : 0;
        ++result.decisions;

        const double mean = difference.mean(edge - period, edge);
        sum += mean;
        result.ripple = std::max(result.ripple, std::abs(difference.at(edge) - mean));
        for (std::size_t i = count_before(time, edge - period); i < time.size() && time[i] <= edge; ++i)
            result.ripple_peak = std::max(result.ripple_peak, std::abs((*difference.plus)[i] -
                                                                       (*difference.minus)[i] - mean));
    }
    result.difference = sum / static_cast<double>(result.decisions);
    return result;
}

// ---------------------------------------------------------------------------
// Offset from a rising ramp
// ---------------------------------------------------------------------------

OffsetResult measure_offset(const std::vector<double>& clock, const std::vector<double>& dec,
                            const Difference& difference, double threshold, double before)
{
    if (clock.size() < 3)
        throw Fault("too few sampling edges (" + std::to_string(clock.size()) + ", need 3)");
    const auto& time = *difference.time;

    std::vector<int> decisions;
    for (std::size_t n = 0; n + 1 < clock.size(); ++n)
        decisions.push_back(reading(time, dec, threshold, clock[n + 1] - before));
    if (decisions.front() != 0)
        throw Fault("dec reads 1 at the first edge, so the ramp does not start below the trip point");
    if (decisions.back() != 1)
        throw Fault("dec reads 0 at the last edge, so the ramp does not reach the trip point");

    std::size_t flips = 0, flip = 0;
    for (std::size_t n = 1; n < decisions.size(); ++n)
        if (decisions[n] != decisions[n - 1]) {
            ++flips;
            flip = n;
        }
    if (flips != 1)
        throw Fault("dec changed " + std::to_string(flips) + " times in the ramp, expected once");

    OffsetResult result;
    const double above = difference.at(clock[flip]);
    const double below = difference.at(clock[flip - 1]);
    result.step = above - below;
    if (!(result.step > 0))
        throw Fault("the difference does not rise between the two edges around the flip");
    result.offset = (above + below) / 2;
    result.edge   = flip;
    return result;
}

OffsetSpread measure_offset_spread(const std::vector<double>& offsets)
{
    if (offsets.size() < 2)
        throw Fault("too few seeds (" + std::to_string(offsets.size()) + ", need 2)");

    OffsetSpread result;
    const double count = static_cast<double>(offsets.size());
    for (double offset : offsets)
        result.mean += offset / count;
    double squares = 0.0;
    for (std::size_t k = 0; k < offsets.size(); ++k) {
        squares += (offsets[k] - result.mean) * (offsets[k] - result.mean);
        if (std::abs(offsets[k]) > std::abs(offsets[result.worst]))
            result.worst = k;
    }
    result.sigma       = std::sqrt(squares / (count - 1));
    result.three_sigma = std::abs(result.mean) + 3 * result.sigma;
    return result;
}

// ---------------------------------------------------------------------------
// Filter step
// ---------------------------------------------------------------------------

SettleResult measure_settle(const Difference& difference, double at, double step, double within, double by)
{
    if (step == 0)
        throw Fault("the step is zero");
    const auto& time = *difference.time;
    const double final = difference.at(at) + step;
    const double band  = within * std::abs(step);

    std::size_t outside = count_before(time, at);
    bool        settled = false;
    for (std::size_t i = outside; i < time.size(); ++i) {
        if (time[i] <= at)
            continue;
        if (std::abs((*difference.plus)[i] - (*difference.minus)[i] - final) > band) {
            outside = i;
            settled = false;
        } else {
            settled = true;
        }
    }
    if (!settled)
        throw Fault("the difference does not settle within " + std::to_string(within * 100) +
                    " % of its step before the end of the run");

    // crossing of the band between the last point outside and the next
    SettleResult result;
    if (time[outside] > at) {
        const double first  = std::abs((*difference.plus)[outside] - (*difference.minus)[outside] - final);
        const double second = std::abs((*difference.plus)[outside + 1] - (*difference.minus)[outside + 1] - final);
        const double share  = (first - band) / (first - second);
        result.settle = time[outside] + share * (time[outside + 1] - time[outside]) - at;
    }
    result.residual = (final - difference.at(at + by)) / step;
    return result;
}

}  // namespace kpmeas
