// ---------------------------------------------------------------------------
// bands.cpp            band coverage, overlap and loop gain
// ---------------------------------------------------------------------------
#include "bands.hpp"

#include "table.hpp"
#include "waves.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>

namespace kpmeas {

namespace {

std::string plain(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

std::string volts(double value)
{
    return plain(value) + " V";
}

std::string range_of(const Curve& curve)
{
    return volts(curve.vctrl.front()) + " to " + volts(curve.vctrl.back());
}

// Central difference inside the curve, one-sided at its ends.
double slope_at(const Curve& curve, std::size_t i)
{
    const std::size_t low  = i == 0 ? 0 : i - 1;
    const std::size_t high = i + 1 == curve.vctrl.size() ? i : i + 1;
    return (curve.value[high] - curve.value[low]) / (curve.vctrl[high] - curve.vctrl[low]);
}

}  // namespace

// ---------------------------------------------------------------------------
// Curves
// ---------------------------------------------------------------------------

Curves group_curves(const Table& table, const std::string& key, const std::vector<double>& values)
{
    const auto& keys  = table.column(key);
    const auto& vctrl = table.column("vctrl_v");

    std::map<long, std::vector<std::pair<double, std::size_t>>> rows;
    for (std::size_t row = 0; row < table.rows(); ++row) {
        if (keys[row] != std::floor(keys[row]) || keys[row] < 0 || keys[row] > 1e6)
            throw Fault(table.where(row) + key + " " + plain(keys[row]) + " is not a whole number from 0");
        rows[static_cast<long>(keys[row])].emplace_back(vctrl[row], row);
    }

    Curves curves;
    for (auto& [name, points] : rows) {
        std::sort(points.begin(), points.end());
        if (points.size() < 2)
            throw Fault(table.where(points.front().second) + key + " " + std::to_string(name) +
                        " has only one vctrl point");
        Curve& curve = curves[name];
        for (std::size_t i = 0; i < points.size(); ++i) {
            if (i > 0 && points[i].first == points[i - 1].first)
                throw Fault(table.where(points[i].second) + key + " " + std::to_string(name) +
                            " repeats vctrl " + volts(points[i].first));
            curve.vctrl.push_back(points[i].first);
            curve.value.push_back(values[points[i].second]);
        }
    }
    return curves;
}

void check_spans(const Curves& spans, const std::string& path, bool from_zero)
{
    long expected = from_zero ? 0 : spans.empty() ? 0 : spans.begin()->first;
    for (const auto& [band, curve] : spans) {
        if (band != expected)
            throw Fault(path + ": bands must be numbered from 0 without a gap, band " +
                        std::to_string(expected) + " is missing");
        ++expected;
        for (std::size_t i = 0; i < curve.vctrl.size(); ++i) {
            if (!(curve.value[i] > 0))
                throw Fault(path + ": band " + std::to_string(band) + " has a span that is not positive at " +
                            volts(curve.vctrl[i]));
            if (i > 0 && !(curve.value[i] < curve.value[i - 1]))
                throw Fault(path + ": band " + std::to_string(band) + " span does not fall as vctrl rises from " +
                            volts(curve.vctrl[i - 1]) + " to " + volts(curve.vctrl[i]));
        }
    }
}

double interpolate(const Curve& curve, double vctrl)
{
    const auto& x = curve.vctrl;
    if (vctrl < x.front() || vctrl > x.back())
        throw Fault(volts(vctrl) + " is outside the sampled vctrl (" + range_of(curve) + ")");
    std::size_t high = static_cast<std::size_t>(std::lower_bound(x.begin(), x.end(), vctrl) - x.begin());
    if (x[high] == vctrl)
        return curve.value[high];
    const std::size_t low = high - 1;
    const double fraction = (vctrl - x[low]) / (x[high] - x[low]);
    return curve.value[low] + fraction * (curve.value[high] - curve.value[low]);
}

// ---------------------------------------------------------------------------
// Bands
// ---------------------------------------------------------------------------

BandsResult measure_bands(const Curves& spans, double lock_low, double lock_high)
{
    if (spans.size() < 2)
        throw Fault("overlap needs at least two bands, found " + std::to_string(spans.size()));

    BandsResult result;
    for (const auto& [band, curve] : spans) {
        auto at = [&](double vctrl, const char* threshold) {
            try {
                return interpolate(curve, vctrl);
            } catch (const Fault& fault) {
                throw Fault("band " + std::to_string(band) + ": " + threshold + " " + fault.what());
            }
        };
        BandRange range;
        range.span_fast = at(lock_high, "lock-high");
        range.span_slow = at(lock_low, "lock-low");
        range.f_high    = 1 / (2 * range.span_fast);
        range.f_low     = 1 / (2 * range.span_slow);
        range.ratio     = range.span_slow / range.span_fast;
        result.bands[band] = range;
    }

    // coverage and the least overlap of neighbours
    result.f_min   = std::numeric_limits<double>::infinity();
    result.f_max   = 0.0;
    result.overlap = std::numeric_limits<double>::infinity();
    for (auto band = result.bands.begin(); band != result.bands.end(); ++band) {
        const BandRange& range = band->second;
        result.f_min = std::min(result.f_min, range.f_low);
        result.f_max = std::max(result.f_max, range.f_high);
        const auto next = std::next(band);
        if (next == result.bands.end())
            continue;
        const BandRange& other = next->second;
        const double shared   = std::min(range.f_high, other.f_high) - std::max(range.f_low, other.f_low);
        const double narrower = std::min(range.f_high - range.f_low, other.f_high - other.f_low);
        result.overlap = std::min(result.overlap, 100 * shared / narrower);
    }
    return result;
}

// ---------------------------------------------------------------------------
// Loop gain
// ---------------------------------------------------------------------------

GainResult measure_gain(const Curves& spans, const Curves& currents, double cloop, double lock_low,
                        double lock_high)
{
    GainResult result;
    for (const auto& [band, curve] : spans) {
        for (const auto& [setting, pump] : currents) {
            GainRange range;
            for (std::size_t i = 0; i < curve.vctrl.size(); ++i) {
                const double vctrl = curve.vctrl[i];
                if (vctrl < lock_low || vctrl > lock_high)
                    continue;
                double current = 0.0;
                try {
                    current = interpolate(pump, vctrl);
                } catch (const Fault& fault) {
                    throw Fault("pump setting " + std::to_string(setting) + ": band " + std::to_string(band) +
                                " point " + fault.what());
                }
                const double beta = current * std::abs(slope_at(curve, i)) / cloop;
                range.min = range.points == 0 ? beta : std::min(range.min, beta);
                range.max = range.points == 0 ? beta : std::max(range.max, beta);
                ++range.points;
            }
            if (range.points == 0)
                throw Fault("band " + std::to_string(band) + " has no vctrl point inside the lock window (" +
                            volts(lock_low) + " to " + volts(lock_high) + ")");
            result.ranges[{band, setting}] = range;
        }
    }

    auto first = result.ranges.begin()->second;
    result.beta_min = first.min;
    result.beta_max = first.max;
    for (const auto& entry : result.ranges) {
        result.beta_min = std::min(result.beta_min, entry.second.min);
        result.beta_max = std::max(result.beta_max, entry.second.max);
    }
    return result;
}

// ---------------------------------------------------------------------------
// Held vctrl
// ---------------------------------------------------------------------------

double vctrl_for(const Curve& curve, double span, bool extend)
{
    const auto& x = curve.vctrl;
    const auto& y = curve.value;
    const std::size_t last = x.size() - 1;
    for (std::size_t i = 0; i < last; ++i) {
        const double low  = extend && i == 0 ? 2 * x[0] - x[1] : x[i];
        const double high = extend && i + 1 == last ? 2 * x[last] - x[last - 1] : x[i + 1];
        if (y[i] == y[i + 1])
            continue;
        const double vctrl = x[i] + (span - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]);
        if (vctrl >= low && vctrl <= high)
            return vctrl;
    }
    char text[96];
    std::snprintf(text, sizeof text, "span %.3f ps is not reached from %g V to %g V", span * 1e12,
                  extend ? 2 * x[0] - x[1] : x[0], extend ? 2 * x[last] - x[last - 1] : x[last]);
    throw Fault(text);
}

HoldResult measure_hold(const Curves& spans, double span, long band, double mid)
{
    HoldResult result;
    if (band >= 0) {
        if (!spans.count(band))
            throw Fault("no band " + std::to_string(band));
        result.band = band;
    } else {
        double nearest = std::numeric_limits<double>::infinity();
        for (const auto& [name, curve] : spans) {
            if (mid < curve.vctrl.front() || mid > curve.vctrl.back())
                continue;
            const double distance = std::abs(interpolate(curve, mid) - span);
            if (distance < nearest) {
                nearest     = distance;
                result.band = name;
            }
        }
        if (!std::isfinite(nearest))
            throw Fault("no band is sampled at " + volts(mid));
    }

    try {
        result.vctrl = vctrl_for(spans.at(result.band), span, false);
    } catch (const Fault& fault) {
        throw Fault("band " + std::to_string(result.band) + ": " + fault.what());
    }
    return result;
}

}  // namespace kpmeas
