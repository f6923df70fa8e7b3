// ---------------------------------------------------------------------------
// compare.cpp          model against transistor phase error
// ---------------------------------------------------------------------------
#include "compare.hpp"

#include "waves.hpp"

#include <cmath>
#include <cstdio>
#include <string>

namespace kpmeas {

namespace {

constexpr double least_start = 1e-12;

}  // namespace

CompareResult compare_errors(const std::vector<double>& transistor, const std::vector<double>& model)
{
    if (transistor.size() < 2)
        throw Fault("the transistor run has " + std::to_string(transistor.size()) + " compared edges, need 2");
    if (model.size() < transistor.size())
        throw Fault("the model gives " + std::to_string(model.size()) + " compared edges, the transistor run " +
                    std::to_string(transistor.size()));
    for (std::size_t k = 0; k < transistor.size(); ++k)
        if (!std::isfinite(transistor[k]) || !std::isfinite(model[k]))
            throw Fault("edge " + std::to_string(k) + " has an error that is not a number");

    // A share of a start error near zero would be noise, so it is refused.
    CompareResult result;
    result.start_error = std::abs(transistor.front());
    if (result.start_error < least_start) {
        char text[64];
        std::snprintf(text, sizeof text, "%.3f ps", result.start_error * 1e12);
        throw Fault(std::string("the start error is ") + text + ", under 1 ps");
    }

    result.edges = transistor.size();
    for (std::size_t k = 0; k < transistor.size(); ++k) {
        const double gap = std::abs(model[k] - transistor[k]);
        if (gap > result.gap) {
            result.gap      = gap;
            result.gap_edge = k;
        }
    }
    result.gap_pct = 100.0 * result.gap / result.start_error;
    return result;
}

}  // namespace kpmeas
