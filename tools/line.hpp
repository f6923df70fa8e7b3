// ---------------------------------------------------------------------------
// line.hpp             delay line span, tap spacing and seed spread
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstddef>
#include <vector>

namespace kpmeas {

struct SpanResult {
    double      mean   = 0.0;
    double      spread = 0.0;
    std::size_t edges  = 0;
};

// Rising edges only, in seconds. Input edges from --from up to --to count.
SpanResult measure_span(const std::vector<double>& input, const std::vector<double>& output, double from,
                        double to);

// ---------------------------------------------------------------------------
// Ramped line
// ---------------------------------------------------------------------------

struct RampSpan {
    double middle = 0.0;
    double vctrl  = 0.0;
    double span   = 0.0;
    double period = 0.0;
};

// One span for each input rise with a later input rise and an output rise
// after it, kept when its middle lies from `from` to `to`. vctrl is read at
// the middle less the lag, because the replica trails the ramp.
std::vector<RampSpan> measure_ramp(const std::vector<double>& input, const std::vector<double>& output,
                                   const std::vector<double>& time, const std::vector<double>& vctrl,
                                   double from, double to, double lag);

// Time by which the line trails the ramp: when the ramped span equals the
// held span, less when vctrl rises through the held level.
double measure_lag(const std::vector<RampSpan>& spans, const std::vector<double>& time,
                   const std::vector<double>& vctrl, double held_vctrl, double held_span, double from);

// ---------------------------------------------------------------------------
// Bias behind vctrl
// ---------------------------------------------------------------------------

struct BiasStep {
    double lag  = 0.0;
    double move = 0.0;
};

// One vctrl step at `step`, judged on the spans whose middles lie from it
// up to `end`. Each edge takes the bias at its middle, so an edge whose
// span has covered between a tenth and nine tenths of the move gives
// lag = -(middle - step) / ln(share left). The span before the step is the
// mean of the last three with middles in the three periods before it, the
// settled span that of the last two before `end`, and the lag the mean
// over the edges. The move is settled less before.
BiasStep measure_bias_step(const std::vector<double>& input, const std::vector<double>& output, double period,
                           double step, double end);

// Pair k runs from tap k to tap k+1, and pair 7 ends on the next tap 0 rise.
struct TapsResult {
    std::array<double, 8> spacing_error {};
    double                worst         = 0.0;
    double                period        = 0.0;
    std::size_t           cycles        = 0;
};

TapsResult measure_taps(const std::array<std::vector<double>, 8>& rises, double period, double from);

struct SpreadResult {
    std::array<double, 8> mean       {};
    std::array<double, 8> sigma      {};
    double                three_sigma = 0.0;
    std::size_t           worst_pair  = 0;
    std::size_t           seeds       = 0;
};

// One row of eight spacing errors for each seed.
SpreadResult measure_spread(const std::vector<std::array<double, 8>>& errors);

}  // namespace kpmeas
