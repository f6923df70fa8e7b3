// ---------------------------------------------------------------------------
// bands.hpp            band coverage, overlap and loop gain
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace kpmeas {

struct Table;

// Samples of one band or pump setting, in rising vctrl.
struct Curve {
    std::vector<double> vctrl;
    std::vector<double> value;
};

using Curves = std::map<long, Curve>;

// Groups a table by a whole-number key column. A key that repeats a vctrl
// point, or has fewer than two points, is a fault.
Curves group_curves(const Table& table, const std::string& key, const std::vector<double>& values);

// Spans must be positive and fall as vctrl rises, and bands run without a
// gap, from band 0 unless from_zero is false.
void check_spans(const Curves& spans, const std::string& path, bool from_zero = true);

double interpolate(const Curve& curve, double vctrl);

struct BandRange {
    double span_fast = 0.0;
    double span_slow = 0.0;
    double f_low     = 0.0;
    double f_high    = 0.0;
    double ratio     = 0.0;
};

struct BandsResult {
    std::map<long, BandRange> bands;
    double                    f_min   = 0.0;
    double                    f_max   = 0.0;
    double                    overlap = 0.0;
};

BandsResult measure_bands(const Curves& spans, double lock_low, double lock_high);

struct GainRange {
    double      min    = 0.0;
    double      max    = 0.0;
    std::size_t points = 0;
};

struct GainResult {
    std::map<std::pair<long, long>, GainRange> ranges;
    double                                     beta_min = 0.0;
    double                                     beta_max = 0.0;
};

// Currents are the pump's Icp for each setting. Without a window every
// vctrl point counts.
GainResult measure_gain(const Curves& spans, const Curves& currents, double cloop, double lock_low,
                        double lock_high);

// The vctrl at which a curve reaches a span, linear between its two
// neighbouring points. With extend, the end segments also reach one segment
// length past the sampled range.
double vctrl_for(const Curve& curve, double span, bool extend);

struct HoldResult {
    long   band  = 0;
    double vctrl = 0.0;
};

// A band below 0 picks the band whose span at mid is nearest the target.
HoldResult measure_hold(const Curves& spans, double span, long band, double mid);

}  // namespace kpmeas
