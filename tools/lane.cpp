// ---------------------------------------------------------------------------
// lane.cpp             lane output spacing, duty cycle and order
// ---------------------------------------------------------------------------
#include "lane.hpp"

#include "edges.hpp"
#include "waves.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace kpmeas {

LaneResult measure_lane(const std::array<LaneEdges, 4>& outputs, double period, double from)
{
    // edges after the start
    std::array<LaneEdges, 4> lane;
    for (std::size_t k = 0; k < 4; ++k) {
        lane[k].rises = after(outputs[k].rises, from);
        lane[k].falls = after(outputs[k].falls, from);
        if (lane[k].rises.empty() || lane[k].falls.empty())
            throw Fault("out" + std::to_string(k) + " has no rising or no falling edge after the start");
    }

    // whole cycles, each anchored on a rise of out0
    LaneResult result;
    std::array<double, 4> spacing_sum {};
    std::array<double, 4> high_sum    {};
    std::array<double, 4> period_sum  {};
    for (std::size_t cycle = 0; cycle < lane[0].rises.size(); ++cycle) {
        const double anchor = lane[0].rises[cycle];
        std::array<double, 4> rise {}, fall {}, next_rise {}, next_output {};
        bool whole = true;
        for (std::size_t k = 0; k < 4; ++k) {
            const auto& edges = lane[k];
            const std::size_t index = k == 0 ? cycle : first_after(edges.rises, anchor);
            const std::size_t falling = index < edges.rises.size()
                                            ? first_after(edges.falls, edges.rises[index])
                                            : edges.falls.size();
            whole = index + 1 < edges.rises.size() && falling < edges.falls.size();
            if (!whole)
                break;
            rise[k]      = edges.rises[index];
            fall[k]      = edges.falls[falling];
            next_rise[k] = edges.rises[index + 1];
        }
        for (std::size_t k = 0; k < 4 && whole; ++k) {
            const auto& following = lane[(k + 1) % 4].rises;
            const std::size_t index = first_after(following, rise[k]);
            whole = index < following.size();
            if (whole)
                next_output[k] = following[index];
        }
        if (!whole)
            continue;

        for (std::size_t k = 0; k < 4; ++k) {
            spacing_sum[k] += next_output[k] - rise[k];
            high_sum[k]    += fall[k] - rise[k];
            period_sum[k]  += next_rise[k] - rise[k];
        }
        if (!(rise[1] < rise[2] && rise[2] < rise[3] && rise[3] < next_rise[0]))
            ++result.order_errors;
        ++result.cycles;
    }
    if (result.cycles < 2)
        throw Fault("too few whole lane cycles after the start (" + std::to_string(result.cycles) +
                    ", need 2)");

    // figures
    const double cycles = static_cast<double>(result.cycles);
    for (std::size_t k = 0; k < 4; ++k) {
        const double mean_period = period_sum[k] / cycles;
        if (std::abs(mean_period - period) > 0.05 * period) {
            char text[96];
            std::snprintf(text, sizeof text, "out%zu runs at a period of %.3f ps, not within 5 %% of %.3f ps", k,
                          mean_period * 1e12, period * 1e12);
            throw Fault(text);
        }
    }
    for (std::size_t k = 0; k < 4; ++k) {
        result.spacing[k]    = spacing_sum[k] / cycles;
        result.duty[k]       = high_sum[k] / period_sum[k];
        result.spacing_error = std::max(result.spacing_error, std::abs(result.spacing[k] - period / 4));
    }
    const auto [low, high] = std::minmax_element(result.duty.begin(), result.duty.end());
    result.duty_min   = *low;
    result.duty_max   = *high;
    result.pair02_sum = result.duty[0] + result.duty[2];
    result.pair13_sum = result.duty[1] + result.duty[3];

    return result;
}

}  // namespace kpmeas
