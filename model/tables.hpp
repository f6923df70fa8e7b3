// ---------------------------------------------------------------------------
// tables.hpp           block tables of one corner
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <string>
#include <vector>

namespace kpmodel {

struct Point {
    double vctrl;
    double value;
};

struct PumpPoint {
    double vctrl;
    double up;
    double down;
};

// Fractions of vdd for the four comparator thresholds
struct Window {
    double low;
    double high;
    double lock_low;
    double lock_high;
};

// Full tables serve every command. The DLL tables alone (span in one band or
// more, pump, load, detector, loop and bias) serve the loop from a preset.
enum class Scope { full, dll };

struct Tables {
    Scope                                 scope = Scope::full;
    std::array<std::vector<Point>, 4>     span;
    std::array<std::vector<PumpPoint>, 4> pump;
    std::vector<Point>                    load;
    double                                offset = 0;
    double                                reset  = 0;
    Window                                window{};
    std::array<double, 17>                interp{};
    double                                cloop    = 0;
    double                                vdd      = 0;
    double                                bias_lag = 0;

    double span_at(int band, double vctrl) const;
    double up_at(int setting, double vctrl) const;
    double down_at(int setting, double vctrl) const;

    // Capacitance that the pump's pulses see on vctrl, loop capacitor included
    double capacitance_at(double vctrl) const;

    // Interpolator edge as a share of one tap spacing, 0 at code 0 and 1 at
    // 16, whether the table is timed from code 0 or from the tap
    double interp_share(int code) const;
};

// Throws std::runtime_error naming the file and line of any fault
Tables load_tables(const std::string& folder, Scope scope = Scope::full);

}  // namespace kpmodel
