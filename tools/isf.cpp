// ---------------------------------------------------------------------------
// isf.cpp              impulse sensitivity from charge kicks
// ---------------------------------------------------------------------------
#include "isf.hpp"

#include "edges.hpp"
#include "waves.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace kpmeas {

namespace {

std::string kick_name(double time)
{
    char text[48];
    std::snprintf(text, sizeof text, "kick at %.3f ps", time * 1e12);
    return text;
}

double mean_interval(const std::vector<double>& edges)
{
    return (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);
}

}  // namespace

IsfResult measure_isf(const KickRuns& runs, const KickSettings& settings)
{
    const double period = settings.period;
    if (settings.kicks.size() < minimum_kicks)
        throw Fault(std::to_string(settings.kicks.size()) + " kicks, at least " + std::to_string(minimum_kicks) +
                    " are needed");
    for (const auto* edges : {&runs.kicked_reference, &runs.quiet_reference}) {
        if (edges->size() < 2)
            throw Fault("too few reference edges (" + std::to_string(edges->size()) + ", need 2)");
        if (std::abs(mean_interval(*edges) / period - 1) > 0.01)
            throw Fault("reference period is not within 1 % of --period");
    }

    IsfResult result;
    std::vector<std::size_t> claimed;
    for (double kick : settings.kicks) {
        // phase from the latest reference edge
        const std::size_t before = first_after(runs.kicked_reference, kick);
        if (before == 0)
            throw Fault(kick_name(kick) + " comes before the first reference edge");
        const double edge = runs.kicked_reference[before - 1];
        const double quiet_edge = nearest(runs.quiet_reference, edge);
        if (std::abs(quiet_edge - edge) > period / 4)
            throw Fault(kick_name(kick) + ": the run without kicks has no reference edge near " +
                        std::to_string(edge * 1e12) + " ps");

        // first output crossing after the kick and its latency
        const std::size_t crossing = count_before(runs.kicked_output, kick + settings.latency);
        if (crossing == runs.kicked_output.size())
            throw Fault(kick_name(kick) + " has no output crossing after it");
        if (std::find(claimed.begin(), claimed.end(), crossing) != claimed.end())
            throw Fault(kick_name(kick) + " moves the same output crossing as an earlier kick");
        claimed.push_back(crossing);

        // Each crossing is timed from its own run's reference edge, so that
        // the two runs' time points do not enter the shift.
        const double moved = runs.kicked_output[crossing];
        const double quiet = nearest(runs.quiet_output, moved - edge + quiet_edge);
        KickSample sample;
        sample.time        = kick;
        sample.phase       = (kick - edge) / period;
        sample.shift       = (moved - edge) - (quiet - quiet_edge);
        sample.sensitivity = sample.shift / settings.charge;
        if (std::abs(sample.shift) > period / 4)
            throw Fault(kick_name(kick) + " moves the output by more than a quarter period, so the kick is too "
                                          "large or the runs differ");
        if (sample.phase >= 1)
            throw Fault(kick_name(kick) + " lies more than a period after its reference edge");
        result.samples.push_back(sample);
    }

    // periodic trapezoid over the cycle
    std::vector<KickSample> ordered = result.samples;
    std::sort(ordered.begin(), ordered.end(),
              [](const KickSample& a, const KickSample& b) { return a.phase < b.phase; });
    double square = 0.0, sum = 0.0;
    for (std::size_t i = 0; i < ordered.size(); ++i) {
        const KickSample& here = ordered[i];
        const KickSample& next = ordered[(i + 1) % ordered.size()];
        const double width = next.phase - here.phase + (i + 1 == ordered.size() ? 1.0 : 0.0);
        square += width * (here.sensitivity * here.sensitivity + next.sensitivity * next.sensitivity) / 2;
        sum    += width * (here.sensitivity + next.sensitivity) / 2;
        result.gap = std::max(result.gap, width);
        if (std::abs(here.sensitivity) > std::abs(result.peak))
            result.peak = here.sensitivity;
    }
    if (result.gap > largest_gap) {
        char text[96];
        std::snprintf(text, sizeof text, "kicks leave %.4f of the cycle unsampled, at most %.4f is allowed",
                      result.gap, largest_gap);
        throw Fault(text);
    }
    result.rms  = std::sqrt(square);
    result.mean = sum;
    return result;
}

}  // namespace kpmeas
