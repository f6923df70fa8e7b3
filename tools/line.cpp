// ---------------------------------------------------------------------------
// line.cpp             delay line span, tap spacing and seed spread
// ---------------------------------------------------------------------------
#include "line.hpp"

#include "edges.hpp"
#include "waves.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace kpmeas {

namespace {

std::string picoseconds(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.3f ps", seconds * 1e12);
    return text;
}

}  // namespace

// ---------------------------------------------------------------------------
// Span
// ---------------------------------------------------------------------------

SpanResult measure_span(const std::vector<double>& input, const std::vector<double>& output, double from,
                        double to)
{
    SpanResult result;
    double sum = 0.0, shortest = 0.0, longest = 0.0;
    for (double edge : after(input, from)) {
        if (edge > to)
            break;
        const std::size_t next = first_after(output, edge);
        if (next == output.size())
            break;
        const double delay = output[next] - edge;
        shortest = result.edges == 0 ? delay : std::min(shortest, delay);
        longest  = result.edges == 0 ? delay : std::max(longest, delay);
        sum += delay;
        ++result.edges;
    }
    if (result.edges < 2)
        throw Fault("too few line edges after the start (" + std::to_string(result.edges) + ", need 2)");

    result.mean   = sum / static_cast<double>(result.edges);
    result.spread = longest - shortest;
    return result;
}

// ---------------------------------------------------------------------------
// Ramped line
// ---------------------------------------------------------------------------

namespace {

double value_at(const std::vector<double>& time, const std::vector<double>& value, double when)
{
    if (time.empty() || when < time.front() || when > time.back())
        throw Fault("vctrl is not sampled at " + picoseconds(when));
    const std::size_t high = static_cast<std::size_t>(std::lower_bound(time.begin(), time.end(), when) -
                                                      time.begin());
    if (time[high] == when || high == 0)
        return value[high];
    const std::size_t low = high - 1;
    return value[low] + (value[high] - value[low]) * (when - time[low]) / (time[high] - time[low]);
}

}  // namespace

std::vector<RampSpan> measure_ramp(const std::vector<double>& input, const std::vector<double>& output,
                                   const std::vector<double>& time, const std::vector<double>& vctrl,
                                   double from, double to, double lag)
{
    std::vector<RampSpan> spans;
    for (std::size_t i = 0; i + 1 < input.size(); ++i) {
        const std::size_t next = first_after(output, input[i]);
        if (next == output.size())
            break;
        RampSpan point;
        point.span   = output[next] - input[i];
        point.middle = input[i] + point.span / 2;
        point.period = input[i + 1] - input[i];
        if (point.middle < from)
            continue;
        if (point.middle > to)
            break;
        point.vctrl = value_at(time, vctrl, point.middle - lag);
        spans.push_back(point);
    }
    if (spans.size() < 2)
        throw Fault("too few ramp spans between the start and the end (" + std::to_string(spans.size()) +
                    ", need 2)");
    return spans;
}

double measure_lag(const std::vector<RampSpan>& spans, const std::vector<double>& time,
                   const std::vector<double>& vctrl, double held_vctrl, double held_span, double from)
{
    double ramped = -1.0;
    for (std::size_t i = 0; i + 1 < spans.size() && ramped < 0; ++i) {
        const RampSpan& a = spans[i];
        const RampSpan& b = spans[i + 1];
        if ((a.span - held_span) * (b.span - held_span) > 0 || a.span == b.span)
            continue;
        ramped = a.middle + (b.middle - a.middle) * (held_span - a.span) / (b.span - a.span);
    }
    if (ramped < 0)
        throw Fault("held span " + picoseconds(held_span) + " is outside the ramp's spans (" +
                    picoseconds(spans.back().span) + " to " + picoseconds(spans.front().span) + ")");

    const auto level = after(crossings(time, vctrl, held_vctrl, Slope::rising), from);
    if (level.empty()) {
        char text[48];
        std::snprintf(text, sizeof text, "vctrl never rises through %g V", held_vctrl);
        throw Fault(text);
    }
    return ramped - level.front();
}

// ---------------------------------------------------------------------------
// Bias behind vctrl
// ---------------------------------------------------------------------------

BiasStep measure_bias_step(const std::vector<double>& input, const std::vector<double>& output, double period,
                           double step, double end)
{
    std::vector<double> before, middles, spans;
    for (double rise : input) {
        const std::size_t next = first_after(output, rise);
        if (next == output.size())
            break;
        const double span   = output[next] - rise;
        const double middle = rise + span / 2;
        if (step - 3 * period <= middle && middle < step)
            before.push_back(span);
        if (step <= middle && middle < end) {
            middles.push_back(middle);
            spans.push_back(span);
        }
    }
    if (before.size() < 3 || spans.size() < 4)
        throw Fault("too few line edges around the step at " + picoseconds(step) + " (" +
                    std::to_string(before.size()) + " before, need 3, " + std::to_string(spans.size()) +
                    " after, need 4)");

    const std::size_t last = before.size();
    const double start   = (before[last - 3] + before[last - 2] + before[last - 1]) / 3;
    const double settled = (spans[spans.size() - 2] + spans.back()) / 2;
    if (std::abs(start - settled) < 2e-12)
        throw Fault("the step at " + picoseconds(step) + " moved the span by " +
                    picoseconds(std::abs(start - settled)) + " only, less than 2 ps");

    double sum = 0.0;
    std::size_t count = 0;
    for (std::size_t i = 0; i + 2 < spans.size(); ++i) {
        const double share = (spans[i] - settled) / (start - settled);
        if (share > 0.1 && share < 0.9) {
            sum += -(middles[i] - step) / std::log(share);
            ++count;
        }
    }
    if (count == 0)
        throw Fault("no edge after the step at " + picoseconds(step) +
                    " lies between a tenth and nine tenths of its move");

    BiasStep result;
    result.lag  = sum / static_cast<double>(count);
    result.move = settled - start;
    return result;
}

// ---------------------------------------------------------------------------
// Tap spacing
// ---------------------------------------------------------------------------

TapsResult measure_taps(const std::array<std::vector<double>, 8>& rises, double period, double from)
{
    const std::vector<double> anchors = after(rises[0], from);

    // whole cycles, each anchored on a rise of tap 0
    TapsResult result;
    std::array<double, 8> spacing_sum {};
    double period_sum = 0.0;
    for (std::size_t cycle = 0; cycle + 1 < anchors.size(); ++cycle) {
        std::array<double, 9> rise {};
        rise[0] = anchors[cycle];
        rise[8] = anchors[cycle + 1];
        bool whole = true;
        for (std::size_t k = 1; k < 8 && whole; ++k) {
            const std::size_t index = first_after(rises[k], rise[0]);
            whole = index < rises[k].size();
            if (whole)
                rise[k] = rises[k][index];
        }
        if (!whole)
            continue;

        for (std::size_t k = 0; k < 8; ++k)
            spacing_sum[k] += rise[k + 1] - rise[k];
        period_sum += rise[8] - rise[0];
        ++result.cycles;
    }
    if (result.cycles < 2)
        throw Fault("too few whole tap cycles after the start (" + std::to_string(result.cycles) +
                    ", need 2)");

    // figures
    const double cycles = static_cast<double>(result.cycles);
    result.period = period_sum / cycles;
    if (std::abs(result.period - period) > 0.01 * period)
        throw Fault("tap 0 period " + picoseconds(result.period) + " is more than 1 % from " +
                    picoseconds(period));
    for (std::size_t k = 0; k < 8; ++k) {
        result.spacing_error[k] = spacing_sum[k] / cycles - period / 8;
        result.worst = std::max(result.worst, std::abs(result.spacing_error[k]));
    }
    return result;
}

// ---------------------------------------------------------------------------
// Spread over seeds
// ---------------------------------------------------------------------------

SpreadResult measure_spread(const std::vector<std::array<double, 8>>& errors)
{
    SpreadResult result;
    result.seeds = errors.size();
    if (result.seeds < 2)
        throw Fault("too few seeds (" + std::to_string(result.seeds) + ", need 2)");

    const double seeds = static_cast<double>(result.seeds);
    for (std::size_t k = 0; k < 8; ++k) {
        double sum = 0.0;
        for (const auto& row : errors)
            sum += row[k];
        result.mean[k] = sum / seeds;

        double squares = 0.0;
        for (const auto& row : errors)
            squares += (row[k] - result.mean[k]) * (row[k] - result.mean[k]);
        result.sigma[k] = std::sqrt(squares / (seeds - 1));

        const double bound = std::abs(result.mean[k]) + 3 * result.sigma[k];
        if (k == 0 || bound > result.three_sigma) {
            result.three_sigma = bound;
            result.worst_pair  = k;
        }
    }
    return result;
}

}  // namespace kpmeas
