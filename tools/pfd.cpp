// ---------------------------------------------------------------------------
// pfd.cpp              detector pulses, charge against phase, arming
// ---------------------------------------------------------------------------
#include "pfd.hpp"

#include "edges.hpp"
#include "waves.hpp"

#include <algorithm>
#include <cmath>
#include <iterator>
#include <string>

namespace kpmeas {

namespace {

double mean_width(const PulseEdges& pulse, double from, double to, std::size_t cycles, const char* name)
{
    double sum = 0.0;
    std::size_t count = 0;
    for (std::size_t k = count_before(pulse.rises, from); k < pulse.rises.size() && pulse.rises[k] < to; ++k) {
        const std::size_t fall = first_after(pulse.falls, pulse.rises[k]);
        if (fall == pulse.falls.size())
            throw Fault(std::string(name) + " pulse without a falling edge");
        sum += pulse.falls[fall] - pulse.rises[k];
        ++count;
    }
    if (count != cycles)
        throw Fault(std::to_string(count) + " " + name + " pulses in " + std::to_string(cycles) + " judged cycles");
    return sum / static_cast<double>(count);
}

}  // namespace

// ---------------------------------------------------------------------------
// Pulses and charge
// ---------------------------------------------------------------------------

PulseResult measure_pulses(const PulseEdges& up, const PulseEdges& dn, const std::vector<double>& time,
                           const std::vector<double>& vctrl, double from, double to, std::size_t cycles,
                           double cloop)
{
    if (cycles == 0 || !(to > from))
        throw Fault("the judged window is empty");
    PulseResult result;
    result.up_width = mean_width(up, from, to, cycles, "up");
    result.dn_width = mean_width(dn, from, to, cycles, "dn");
    result.charge   = (sample_at(time, vctrl, to) - sample_at(time, vctrl, from)) * cloop / static_cast<double>(cycles);
    return result;
}

ChargeResult measure_charge(const std::map<int, double>& charge)
{
    for (int offset : {-40, -10, -2, 2, 10, 40})
        if (!charge.count(offset))
            throw Fault("offset " + std::to_string(offset) + " ps was not run");

    ChargeResult result;
    result.sign_ok = true;
    for (const auto& [offset, value] : charge)
        if (offset != 0 && (value < 0) != (offset < 0))
            result.sign_ok = false;

    result.gain = (charge.at(10) - charge.at(-10)) / 20e-12;
    if (result.gain == 0)
        throw Fault("no charge difference between -10 and 10 ps");
    result.near_ratio = (charge.at(2) - charge.at(-2)) / 4e-12 / result.gain;
    result.wide_ratio = (charge.at(40) - charge.at(-40)) / 80e-12 / result.gain;

    for (auto low = charge.begin(), high = std::next(low); high != charge.end(); ++low, ++high) {
        if (low->second <= 0 && 0 <= high->second && high->second != low->second) {
            result.offset = low->first + (high->first - low->first) * (0 - low->second) / (high->second - low->second);
            return result;
        }
    }
    throw Fault("net charge does not rise through zero between the offsets run");
}

// ---------------------------------------------------------------------------
// Arming
// ---------------------------------------------------------------------------

ArmResult measure_arming(const std::vector<double>& ref, const std::vector<double>& up,
                         const std::vector<double>& dn, double after)
{
    const std::size_t index = first_after(ref, after);
    if (index == ref.size())
        throw Fault("no ref edge after arm");
    const double arming = ref[index];

    ArmResult result;
    result.pulses_before = count_before(up, arming) + count_before(dn, arming);
    const std::size_t first_up = count_before(up, arming), first_dn = count_before(dn, arming);
    if (first_up == up.size() || first_dn == dn.size())
        throw Fault("detector gave no up or no dn pulse after arming");
    result.dn_first    = dn[first_dn] < up[first_up];
    result.first_delay = std::min(up[first_up], dn[first_dn]) - arming;
    return result;
}

}  // namespace kpmeas
