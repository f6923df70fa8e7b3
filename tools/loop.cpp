// ---------------------------------------------------------------------------
// loop.cpp             DLL phase error, span and settling
// ---------------------------------------------------------------------------
#include "loop.hpp"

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

double median(std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    const std::size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

}  // namespace

LoopResult measure_loop(const std::vector<double>& ref, const std::vector<double>& fb,
                        const std::vector<double>& start, const LoopSettings& settings)
{
    LoopResult result;
    if (settings.judged == 0)
        throw Fault("the judged window is empty");

    // input period, after arming, since the start-up transient precedes it
    const std::vector<double> armed_ref = after(ref, settings.arm);
    if (armed_ref.size() < 2)
        throw Fault("ref has " + std::to_string(armed_ref.size()) + " rising edges after arm, need 2");
    result.ref_period = (armed_ref.back() - armed_ref.front()) / static_cast<double>(armed_ref.size() - 1);
    if (std::abs(result.ref_period - settings.period) > 0.01 * settings.period)
        throw Fault("ref period " + picoseconds(result.ref_period) + " is more than 1 % from " +
                    picoseconds(settings.period));

    // compared edges
    const std::vector<double> compared = after(fb, settings.arm);
    const std::size_t count = compared.size();
    if (count < settings.judged + 1)
        throw Fault("too few fb edges after arm (" + std::to_string(count) + ", need " +
                    std::to_string(settings.judged + 1) + ")");
    for (double edge : compared)
        result.errors.push_back(edge - nearest(ref, edge));
    const auto& errors = result.errors;

    // judged window
    const std::size_t window = count - settings.judged;
    double span_sum  = 0.0;
    double error_sum = 0.0;
    for (std::size_t k = window; k < count; ++k) {
        const std::size_t before = count_before(start, compared[k]);
        if (before == 0)
            throw Fault("no start edge before the fb edge at " + picoseconds(compared[k]));
        span_sum  += compared[k] - start[before - 1];
        error_sum += errors[k];
        result.lock_error = std::max(result.lock_error, std::abs(errors[k]));
    }
    const double judged = static_cast<double>(settings.judged);
    result.span         = span_sum / judged;
    result.mean_error   = error_sum / judged;
    result.static_error = std::abs(result.span - settings.period / 2);
    result.start_error  = std::abs(errors.front());

    // drift over the judged window
    if (settings.judged >= 2) {
        const double middle = (judged - 1) / 2;
        double moment = 0.0;
        for (std::size_t k = window; k < count; ++k)
            moment += (static_cast<double>(k - window) - middle) * (errors[k] - result.mean_error);
        const double spread = judged * (judged * judged - 1) / 12;
        result.drift = moment / spread * (judged - 1);
    }

    // settling ratio about the settled error
    const double settled = result.mean_error;
    for (std::size_t k = 0; k + 1 < window; ++k) {
        const double distance = errors[k] - settled;
        if (distance != 0.0 && std::abs(distance) >= settings.beta_floor)
            result.betas.push_back(1.0 - (errors[k + 1] - settled) / distance);
    }
    if (!result.betas.empty()) {
        const auto [low, high] = std::minmax_element(result.betas.begin(), result.betas.end());
        result.beta_min    = *low;
        result.beta_max    = *high;
        result.beta_median = median(result.betas);
    }

    // settling time
    const double limit = std::max(0.1 * result.start_error, 1e-12);
    result.settle_cycles = count;
    while (result.settle_cycles > 0 && std::abs(errors[result.settle_cycles - 1]) < limit)
        --result.settle_cycles;

    return result;
}

}  // namespace kpmeas
