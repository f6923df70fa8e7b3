// ---------------------------------------------------------------------------
// pfd.hpp              detector pulses, charge against phase, arming
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <map>
#include <vector>

namespace kpmeas {

struct PulseEdges {
    std::vector<double> rises;
    std::vector<double> falls;
};

struct PulseResult {
    double charge   = 0.0;
    double up_width = 0.0;
    double dn_width = 0.0;
};

// Pulses that rise from `from` up to `to`, each ending on its next fall, one
// of each a cycle. The charge a cycle is the vctrl step over the window
// times cloop.
PulseResult measure_pulses(const PulseEdges& up, const PulseEdges& dn, const std::vector<double>& time,
                           const std::vector<double>& vctrl, double from, double to, std::size_t cycles,
                           double cloop);

struct ChargeResult {
    bool   sign_ok    = false;
    double gain       = 0.0;
    double near_ratio = 0.0;
    double wide_ratio = 0.0;
    double offset     = 0.0;
};

// Charge a cycle against the fb offset in ps, which must include -40, -10,
// -2, 2, 10 and 40. The gain is the slope from -10 to 10 ps, the ratios
// those from -2 to 2 and from -40 to 40 over it, and the offset the first
// rise of the charge through zero, linear between offsets.
ChargeResult measure_charge(const std::map<int, double>& charge);

struct ArmResult {
    std::size_t pulses_before = 0;
    bool        dn_first      = false;
    double      first_delay   = 0.0;
};

// The arming edge is the first ref rise after `after`.
ArmResult measure_arming(const std::vector<double>& ref, const std::vector<double>& up,
                         const std::vector<double>& dn, double after);

}  // namespace kpmeas
