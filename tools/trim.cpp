// ---------------------------------------------------------------------------
// trim.cpp             output duty, trim walk and spread over seeds
// ---------------------------------------------------------------------------
#include "trim.hpp"

#include "edges.hpp"
#include "waves.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <string>
#include <tuple>
#include <utility>

namespace kpmeas {

namespace {

// Mean of a piecewise-linear wave from start to stop.
double mean_between(const std::vector<double>& time, const std::vector<double>& value, double start, double stop)
{
    double area = 0.0;
    double last_time = start, last_value = sample_at(time, value, start);
    for (std::size_t i = first_after(time, start); i < time.size() && time[i] < stop; ++i) {
        area += (time[i] - last_time) * (value[i] + last_value) / 2;
        last_time  = time[i];
        last_value = value[i];
    }
    area += (stop - last_time) * (sample_at(time, value, stop) + last_value) / 2;
    return area / (stop - start);
}

std::string code_text(long code)
{
    return std::to_string(code);
}

}  // namespace

// ---------------------------------------------------------------------------
// One output
// ---------------------------------------------------------------------------

OutputDuty measure_output_duty(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                               double period, double from, std::size_t cycles)
{
    if (cycles == 0)
        throw Fault("no whole period to judge");
    const double to = from + static_cast<double>(cycles) * period;
    if (time.empty() || from < time.front() || to > time.back() + 1e-15)
        throw Fault("the run does not cover " + std::to_string(cycles) + " periods from " +
                    std::to_string(from * 1e12) + " ps");

    const auto rises = crossings(time, value, threshold, Slope::rising);
    const auto falls = crossings(time, value, threshold, Slope::falling);

    // one rise and one fall in every period
    OutputDuty result;
    std::vector<double> duties, window_rises;
    for (std::size_t n = 0; n < cycles; ++n) {
        const double start = from + static_cast<double>(n) * period, stop = start + period;
        const std::size_t rise = first_after(rises, start), fall = first_after(falls, start);
        const std::size_t rise_count = first_after(rises, stop) - rise, fall_count = first_after(falls, stop) - fall;
        if (rise_count != 1 || fall_count != 1)
            throw Fault("period " + std::to_string(n + 1) + " holds " + std::to_string(rise_count) + " rises and " +
                        std::to_string(fall_count) + " falls, not one of each");
        const double high = rises[rise] < falls[fall] ? falls[fall] - rises[rise]
                                                      : period - (rises[rise] - falls[fall]);
        duties.push_back(high / period);
        window_rises.push_back(rises[rise]);
    }
    for (std::size_t n = 1; n < cycles; ++n) {
        const double spacing = window_rises[n] - window_rises[n - 1];
        if (std::abs(spacing - period) > 0.01 * period) {
            char text[96];
            std::snprintf(text, sizeof text, "rises %.3f ps apart, not within 1 %% of %.3f ps", spacing * 1e12,
                          period * 1e12);
            throw Fault(text);
        }
    }

    double sum = 0.0;
    for (double duty : duties)
        sum += duty;
    result.duty = sum / static_cast<double>(cycles);
    for (double duty : duties)
        result.change = std::max(result.change, std::abs(duty - result.duty));
    result.level = mean_between(time, value, from, to);
    return result;
}

// ---------------------------------------------------------------------------
// Comparator restart and decision
// ---------------------------------------------------------------------------
// A filter started at its input's mean would carry its ripple at that
// instant as an offset for the rest of the run, because its time constant is
// many periods. The ripple is taken from the node's own last periods, less
// the node's drift over them, which a start one code away leaves.

double filter_start(const std::vector<double>& time, const std::vector<double>& node,
                    const std::vector<double>& input, double period, double from, double to)
{
    if (time.empty() || from < time.front() || to > time.back() + 1e-15 || !(to >= from + period))
        throw Fault("the run does not cover the window from " + std::to_string(from * 1e12) + " to " +
                    std::to_string(to * 1e12) + " ps");
    const double end   = sample_at(time, node, to);
    const double drift = (end - sample_at(time, node, to - period)) / period;
    return mean_between(time, input, from, to) + end - mean_between(time, node, from, to) - drift * (to - from) / 2;
}

int read_decision(const std::vector<double>& time, const std::vector<double>& clock, const std::vector<double>& dec,
                  double vdd, std::size_t edge, double delay)
{
    const auto edges = crossings(time, clock, vdd / 2, Slope::rising);
    if (edge == 0 || edges.size() < edge)
        throw Fault("no rising clock edge " + std::to_string(edge) + " (" + std::to_string(edges.size()) +
                    " in the run)");
    const double when  = edges[edge - 1] + delay;
    const double level = sample_at(time, dec, when);
    if (level > 0.1 * vdd && level < 0.9 * vdd) {
        char text[96];
        std::snprintf(text, sizeof text, "dec is %.3f V at %.3f ps, between the rails", level, when * 1e12);
        throw Fault(text);
    }
    return level >= 0.9 * vdd ? 1 : 0;
}

// ---------------------------------------------------------------------------
// Trim walk
// ---------------------------------------------------------------------------
// The controller starts at code 0 and moves one code a decision towards the
// decision, holding at the ends of its range. The walk ends at the first
// decision that reverses the one before it, or at an end of the range, and
// then dithers between its last two codes. A run whose code is off the walk
// (a wrong guess) gives a decision that does not count.
//
// The next run decides on the last run's code while it runs its own, so its
// code is a guess when the last run is on the walk: onwards in the last
// decision's direction, or at the start towards the lower output level.
// Otherwise the next run takes the walk's next code.

TrimResult walk_trim(const std::vector<TrimRun>& runs, long lowest, long highest)
{
    if (!(lowest <= 0 && 0 <= highest && lowest < highest))
        throw Fault("the trim range must contain 0");
    if (runs.empty())
        throw Fault("no runs");
    if (runs.front().code != 0)
        throw Fault("the first run holds code " + code_text(runs.front().code) + ", not 0");
    for (std::size_t i = 0; i < runs.size(); ++i) {
        const bool last = i + 1 == runs.size();
        if (last ? runs[i].higher != -1 : runs[i].higher != 0 && runs[i].higher != 1)
            throw Fault("run " + std::to_string(i + 1) + (last ? " must be undecided" : " has no decision"));
        if (!(runs[i].level_a > 0 && runs[i].level_b > 0))
            throw Fault("run " + std::to_string(i + 1) + " has a level that is not positive");
    }

    const auto step = [&](long code, bool higher) { return std::clamp(code + (higher ? -1L : 1L), lowest, highest); };

    TrimResult result;
    long expected = 0;
    bool previous = false;
    for (std::size_t i = 0; i + 1 < runs.size() && !result.done; ++i) {
        const TrimRun& run = runs[i];
        if (run.code != expected)
            continue;
        const bool higher = run.higher == 1;
        ++result.visits;
        expected = step(run.code, higher);

        const bool reversed = result.visits > 1 && higher != previous;
        const bool held     = expected == run.code;
        if (reversed || held) {
            result.done     = true;
            result.at_limit = !reversed;
            result.low      = reversed ? std::min(run.code, expected) : run.code;
            result.high     = reversed ? std::max(run.code, expected) : run.code;
        }
        previous = higher;
    }

    const TrimRun& last = runs.back();
    if (result.done)
        result.next = expected;
    else if (last.code != expected)
        result.next = expected;
    else if (result.visits > 0)
        result.next = step(expected, previous);
    else
        result.next = step(expected, last.level_a > last.level_b);
    return result;
}

// ---------------------------------------------------------------------------
// Spread over seeds
// ---------------------------------------------------------------------------

TrimmedSpread measure_trimmed_spread(const std::vector<TrimmedRow>& rows)
{
    // two rows for every seed and pair
    std::map<long, std::array<std::vector<const TrimmedRow*>, 2>> seeds;
    for (const auto& row : rows) {
        if (row.pair != 0 && row.pair != 1)
            throw Fault("pair " + std::to_string(row.pair) + " is neither 0 (out0 and out2) nor 1 (out1 and out3)");
        if (!(row.duty_a > 0.25 && row.duty_a < 0.75 && row.duty_b > 0.25 && row.duty_b < 0.75))
            throw Fault("seed " + std::to_string(row.seed) + " has a duty outside 25 to 75 %");
        seeds[row.seed][row.pair].push_back(&row);
    }
    for (const auto& [seed, pairs] : seeds)
        for (int pair = 0; pair < 2; ++pair) {
            const auto& found = pairs[pair];
            if (found.size() != 2)
                throw Fault("seed " + std::to_string(seed) + " has " + std::to_string(found.size()) +
                            " rows for pair " + std::to_string(pair) + ", need 2");
            if (std::abs(found[0]->trim - found[1]->trim) > 1)
                throw Fault("seed " + std::to_string(seed) + " pair " + std::to_string(pair) + " dithers between " +
                            code_text(found[0]->trim) + " and " + code_text(found[1]->trim));
        }

    TrimmedSpread result;
    result.seeds = seeds.size();
    if (result.seeds < 2)
        throw Fault("too few seeds (" + std::to_string(result.seeds) + ", need 2)");

    // samples of each output and pair sum, both dither codes counted
    std::array<std::vector<double>, 4> duties;
    std::array<std::vector<double>, 2> sums;
    std::array<std::vector<long>, 2>   trims;
    for (const auto& row : rows) {
        duties[row.pair].push_back(row.duty_a);
        duties[row.pair + 2].push_back(row.duty_b);
        sums[row.pair].push_back(row.duty_a + row.duty_b);
        trims[row.pair].push_back(row.trim);
    }

    const auto mean_sigma = [](const std::vector<double>& samples) {
        const double count = static_cast<double>(samples.size());
        double sum = 0.0;
        for (double sample : samples)
            sum += sample;
        const double mean = sum / count;
        double squares = 0.0;
        for (double sample : samples)
            squares += (sample - mean) * (sample - mean);
        return std::make_pair(mean, std::sqrt(squares / (count - 1)));
    };

    for (std::size_t k = 0; k < 4; ++k) {
        std::tie(result.mean[k], result.sigma[k]) = mean_sigma(duties[k]);
        const double low  = result.mean[k] - 3 * result.sigma[k];
        const double high = result.mean[k] + 3 * result.sigma[k];
        if (k == 0 || low < result.duty_min) {
            result.duty_min   = low;
            result.min_output = k;
        }
        if (k == 0 || high > result.duty_max) {
            result.duty_max   = high;
            result.max_output = k;
        }
    }
    for (std::size_t pair = 0; pair < 2; ++pair) {
        std::tie(result.sum_mean[pair], result.sum_sigma[pair]) = mean_sigma(sums[pair]);
        double sum = 0.0;
        for (long trim : trims[pair])
            sum += static_cast<double>(trim);
        result.trim_mean[pair] = sum / static_cast<double>(trims[pair].size());
        result.trim_min[pair]  = *std::min_element(trims[pair].begin(), trims[pair].end());
        result.trim_max[pair]  = *std::max_element(trims[pair].begin(), trims[pair].end());
    }
    return result;
}

}  // namespace kpmeas
