// ---------------------------------------------------------------------------
// pump.cpp             pump currents, match, pulsed drift and preset
// ---------------------------------------------------------------------------
#include "pump.hpp"

#include "edges.hpp"
#include "waves.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace kpmeas {

namespace {

constexpr double window_slack = 1e-6;

std::vector<std::size_t> inside(const PumpSweep& sweep, double low, double high, const char* name)
{
    std::vector<std::size_t> rows;
    for (std::size_t row = 0; row < sweep.vctrl.size(); ++row)
        if (sweep.vctrl[row] >= low - window_slack && sweep.vctrl[row] <= high + window_slack)
            rows.push_back(row);
    if (rows.size() < 2)
        throw Fault(std::string("fewer than two points in the ") + name + " window");
    return rows;
}

MatchResult worst_match(const PumpSweep& sweep, const std::vector<std::size_t>& rows)
{
    MatchResult result;
    double worst = -1.0;
    for (std::size_t row : rows) {
        const double share = std::abs(sweep.up[row] - sweep.dn[row]) / (sweep.up[row] + sweep.dn[row]);
        if (share > worst) {
            worst           = share;
            result.mismatch = 2 * share;
            result.at       = sweep.vctrl[row];
        }
    }
    return result;
}

}  // namespace

// ---------------------------------------------------------------------------
// Steady currents
// ---------------------------------------------------------------------------

PumpResult measure_pump(const PumpSweep& sweep, double vdd, double lock_low, double lock_high, double control_low,
                        double control_high)
{
    if (sweep.vctrl.size() != sweep.up.size() || sweep.vctrl.size() != sweep.dn.size() || sweep.vctrl.empty())
        throw Fault("up and dn sweeps differ in length");

    PumpResult result;
    std::size_t middle = 0;
    for (std::size_t row = 1; row < sweep.vctrl.size(); ++row)
        if (std::abs(sweep.vctrl[row] - vdd / 2) < std::abs(sweep.vctrl[middle] - vdd / 2))
            middle = row;
    result.up_mid = sweep.up[middle];
    result.dn_mid = sweep.dn[middle];
    if (!(result.up_mid > 0 && result.dn_mid > 0)) {
        char text[96];
        std::snprintf(text, sizeof text, "pump current has the wrong sign (up %.3e, dn %.3e)", result.up_mid,
                      result.dn_mid);
        throw Fault(text);
    }

    result.control_rows = inside(sweep, control_low, control_high, "control");
    for (std::size_t row : result.control_rows) {
        result.up_flat = std::max(result.up_flat, std::abs(sweep.up[row] / result.up_mid - 1));
        result.dn_flat = std::max(result.dn_flat, std::abs(sweep.dn[row] / result.dn_mid - 1));
    }
    result.lock    = worst_match(sweep, inside(sweep, lock_low, lock_high, "lock"));
    result.control = worst_match(sweep, result.control_rows);
    return result;
}

// ---------------------------------------------------------------------------
// Pulsed drift and preset
// ---------------------------------------------------------------------------

double measure_drift(const std::vector<double>& time, const std::vector<double>& vctrl, double from, double to,
                     std::size_t cycles)
{
    if (cycles == 0 || !(to > from))
        throw Fault("the judged window is empty");
    return (sample_at(time, vctrl, to) - sample_at(time, vctrl, from)) / static_cast<double>(cycles);
}

PresetResult measure_preset(const std::vector<double>& time, const std::vector<double>& vctrl, double from,
                            double level, double at)
{
    const auto rises = after(crossings(time, vctrl, level, Slope::rising), from);
    if (rises.empty()) {
        char text[64];
        std::snprintf(text, sizeof text, "preset never took vctrl to %.4f V", level);
        throw Fault(text);
    }
    PresetResult result;
    result.rise = rises.front() - from;
    result.at   = sample_at(time, vctrl, at);
    result.end  = vctrl.back();
    return result;
}

}  // namespace kpmeas
