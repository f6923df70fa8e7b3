// ---------------------------------------------------------------------------
// pump.hpp             pump currents, match, pulsed drift and preset
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace kpmeas {

// One pump setting's steady currents against vctrl, both positive when the
// pump works. The dn sweep's current is read with its sign turned.
struct PumpSweep {
    std::vector<double> vctrl;
    std::vector<double> up;
    std::vector<double> dn;
};

struct MatchResult {
    double mismatch = 0.0;
    double at       = 0.0;
};

struct PumpResult {
    double      up_mid  = 0.0;
    double      dn_mid  = 0.0;
    double      up_flat = 0.0;
    double      dn_flat = 0.0;
    MatchResult lock;
    MatchResult control;
    std::vector<std::size_t> control_rows;
};

// Rows of the sweep inside a window in volts, taking points up to 1 uV
// outside. The sweep must reach both ends, and the window hold two points.
std::vector<std::size_t> window_rows(const PumpSweep& sweep, double low, double high, const char* name);

// Mid currents at the point nearest vdd/2. Flatness is the largest
// |i/i_mid - 1| over the control window, and the match the largest
// |up - dn| over their mean in each window, with the vctrl where it falls.
PumpResult measure_pump(const PumpSweep& sweep, double vdd, double lock_low, double lock_high, double control_low,
                        double control_high);

// ---------------------------------------------------------------------------
// Load on vctrl
// ---------------------------------------------------------------------------

struct LoadPoint {
    double vctrl = 0.0;
    double load  = 0.0;
};

// Two runs of dn pulses alone from vdd, the second's pulses `extra` seconds
// wider, with vctrl read before every pulse. Each pair of readings above
// 0.1 of vdd gives a step at their mean vctrl, and the steps of each run
// are interpolated linearly at every 0.05 of vdd from 0.25 to 0.95 that
// both runs span. The capacitance there is the DC dn current, linear in
// the sweep, times extra over the difference of the steps, and the load is
// that less cloop. At least five points.
std::vector<LoadPoint> measure_load(const std::vector<double>& sweep_vctrl, const std::vector<double>& sweep_dn,
                                    const std::vector<double>& narrow, const std::vector<double>& wide,
                                    double extra, double vdd, double cloop);

// vctrl step a cycle between two times of a pulsed run.
double measure_drift(const std::vector<double>& time, const std::vector<double>& vctrl, double from, double to,
                     std::size_t cycles);

struct PresetResult {
    double rise = 0.0;
    double at   = 0.0;
    double end  = 0.0;
};

// Time from `from` to the first rise of vctrl through `level`, and vctrl
// at `at` and at the end of the run.
PresetResult measure_preset(const std::vector<double>& time, const std::vector<double>& vctrl, double from,
                            double level, double at);

}  // namespace kpmeas
