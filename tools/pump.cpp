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

std::vector<std::size_t> window_rows(const PumpSweep& sweep, double low, double high, const char* name)
{
    constexpr double slack = 1e-6;
    std::vector<std::size_t> rows;
    for (std::size_t row = 0; row < sweep.vctrl.size(); ++row)
        if (sweep.vctrl[row] >= low - slack && sweep.vctrl[row] <= high + slack)
            rows.push_back(row);
    if (rows.size() < 2)
        throw Fault(std::string("fewer than two points in the ") + name + " window");

    const auto [lowest, highest] = std::minmax_element(sweep.vctrl.begin(), sweep.vctrl.end());
    if (*lowest > low + slack || *highest < high - slack) {
        char text[128];
        std::snprintf(text, sizeof text, "the sweep from %.4f to %.4f V does not reach both ends of the %s window",
                      *lowest, *highest, name);
        throw Fault(text);
    }
    return rows;
}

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

    result.control_rows = window_rows(sweep, control_low, control_high, "control");
    for (std::size_t row : result.control_rows) {
        result.up_flat = std::max(result.up_flat, std::abs(sweep.up[row] / result.up_mid - 1));
        result.dn_flat = std::max(result.dn_flat, std::abs(sweep.dn[row] / result.dn_mid - 1));
    }
    result.lock    = worst_match(sweep, window_rows(sweep, lock_low, lock_high, "lock"));
    result.control = worst_match(sweep, result.control_rows);
    return result;
}

// ---------------------------------------------------------------------------
// Load on vctrl
// ---------------------------------------------------------------------------

namespace {

struct Step {
    double vctrl = 0.0;
    double size  = 0.0;
};

std::vector<Step> steps_of(const std::vector<double>& levels, double vdd)
{
    std::vector<Step> steps;
    for (std::size_t k = 1; k < levels.size(); ++k)
        if (levels[k] > 0.1 * vdd)
            steps.push_back({(levels[k - 1] + levels[k]) / 2, levels[k - 1] - levels[k]});
    std::sort(steps.begin(), steps.end(), [](const Step& a, const Step& b) {
        return a.vctrl < b.vctrl || (a.vctrl == b.vctrl && a.size < b.size);
    });
    return steps;
}

bool step_at(const std::vector<Step>& steps, double vctrl, double& size)
{
    for (std::size_t k = 1; k < steps.size(); ++k) {
        const Step& a = steps[k - 1];
        const Step& b = steps[k];
        if (a.vctrl <= vctrl && vctrl <= b.vctrl) {
            size = a.size + (b.size - a.size) * (vctrl - a.vctrl) / (b.vctrl - a.vctrl);
            return true;
        }
    }
    return false;
}

}  // namespace

std::vector<LoadPoint> measure_load(const std::vector<double>& sweep_vctrl, const std::vector<double>& sweep_dn,
                                    const std::vector<double>& narrow, const std::vector<double>& wide,
                                    double extra, double vdd, double cloop)
{
    const auto narrow_steps = steps_of(narrow, vdd);
    const auto wide_steps   = steps_of(wide, vdd);

    auto current = [&](double vctrl) {
        for (std::size_t k = 1; k < sweep_vctrl.size(); ++k) {
            const double a = sweep_vctrl[k - 1], b = sweep_vctrl[k];
            if (a <= vctrl && vctrl <= b)
                return sweep_dn[k - 1] + (sweep_dn[k] - sweep_dn[k - 1]) * (vctrl - a) / (b - a);
        }
        char text[64];
        std::snprintf(text, sizeof text, "the dn sweep does not cover %.4f V", vctrl);
        throw Fault(text);
    };

    std::vector<LoadPoint> points;
    for (int percent = 25; percent < 100; percent += 5) {
        const double vctrl = percent / 100.0 * vdd;
        double short_step = 0.0, long_step = 0.0;
        if (!step_at(narrow_steps, vctrl, short_step) || !step_at(wide_steps, vctrl, long_step))
            continue;
        if (!(long_step > short_step)) {
            char text[96];
            std::snprintf(text, sizeof text, "the wider pulses step %.3f mV, not more than %.3f mV, at %.4f V",
                          long_step * 1e3, short_step * 1e3, vctrl);
            throw Fault(text);
        }
        const double capacitance = current(vctrl) * extra / (long_step - short_step);
        points.push_back({vctrl, capacitance - cloop});
    }
    if (points.size() < 5)
        throw Fault("the dn steps overlap at " + std::to_string(points.size()) + " vctrl points only, need 5");
    return points;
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
