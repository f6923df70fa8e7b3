// ---------------------------------------------------------------------------
// test_line.cpp        line span and tap spacing cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <array>
#include <cmath>
#include <cstdio>

using namespace kptest;

namespace {

constexpr double period     = 312.5 * ps;
constexpr double first_edge = 100 * ps;

std::string seconds(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6e", value);
    return text;
}

// ---------------------------------------------------------------------------
// Synthetic line
// ---------------------------------------------------------------------------

// The input has one more rise than the output, so its last edge has no
// output edge to pair with. The skipped cycles lie before --from.
std::string write_span(const std::string& file, const std::vector<double>& delays, int skipped,
                       double skipped_delay)
{
    std::vector<double> in_rises, in_falls, out_rises, out_falls;
    const int cycles = skipped + static_cast<int>(delays.size());
    for (int n = 0; n <= cycles; ++n) {
        const double rise = first_edge + n * period;
        in_rises.push_back(rise);
        in_falls.push_back(rise + period / 2);
        if (n == cycles)
            continue;
        const double delay = n < skipped ? skipped_delay : delays[n - skipped];
        out_rises.push_back(rise + delay);
        out_falls.push_back(rise + delay + period / 2);
    }
    const std::string path = scratch(file);
    write_table(path, {"v(in_p)", "v(line4_p)"}, {Signal(in_rises, in_falls), Signal(out_rises, out_falls)},
                first_edge + (cycles + 2) * period);
    return path;
}

Outcome run_span(const std::string& path, int skipped, const std::string& in = "in_p",
                 const std::string& out = "line4_p")
{
    return run_kpmeas({"span", "--waves", path, "--in", in, "--out", out, "--vdd", "0.7", "--from",
                       seconds(first_edge + skipped * period - 20 * ps)});
}

// Tap k rises k T/8 plus offset[k] after tap 0. The skipped cycles carry
// 6 ps more on taps 1 to 7 and lie before --from.
std::string write_taps(const std::string& file, const std::array<double, 8>& offset, int cycles, int skipped)
{
    std::array<std::vector<double>, 8> rises, falls;
    for (int n = 0; n < skipped + cycles; ++n) {
        for (int k = 0; k < 8; ++k) {
            const double extra = n < skipped && k > 0 ? 6 * ps : 0.0;
            const double rise  = first_edge + n * period + k * period / 8 + offset[k] + extra;
            rises[k].push_back(rise);
            falls[k].push_back(rise + period / 2);
        }
    }
    std::vector<Signal> signals;
    std::vector<std::string> names;
    for (int k = 0; k < 8; ++k) {
        signals.emplace_back(rises[k], falls[k]);
        names.push_back("v(tap" + std::to_string(k) + ")");
    }
    const std::string path = scratch(file);
    write_table(path, names, signals, first_edge + (skipped + cycles + 1) * period);
    return path;
}

Outcome run_taps(const std::string& path, int skipped, double assumed = period,
                 const std::string& taps = "tap0,tap1,tap2,tap3,tap4,tap5,tap6,tap7")
{
    return run_kpmeas({"taps", "--waves", path, "--taps", taps, "--period", seconds(assumed), "--vdd", "0.7",
                       "--from", seconds(first_edge + skipped * period - 20 * ps)});
}

void expect_taps(const std::array<double, 8>& offset, const std::array<double, 8>& errors, double worst,
                 const std::string& file)
{
    const auto result = run_taps(write_taps(file, offset, 10, 3), 3);
    check(result.status == 0, "taps failed: " + result.err);
    for (int k = 0; k < 8; ++k) {
        const std::string name = "spacing_error_" + std::to_string(k) + "_ps";
        check_near(result.figure(name), errors[k] / ps, 2e-4, name);
    }
    check_near(result.figure("spacing_worst_ps"), worst / ps, 2e-4, "spacing_worst_ps");
    check_near(result.figure("period_ps"), 312.5, 2e-4, "period_ps");
    check_near(result.figure("cycles"), 9, 0, "cycles");
}

}  // namespace

// ---------------------------------------------------------------------------
// Span
// ---------------------------------------------------------------------------

// Mean of 150, 153.5, 149 and 151.5 ps is 151 ps, spread 4.5 ps. Three cycles
// of 200 ps before --from must not count.
TEST_CASE(span_known)
{
    const std::vector<double> delays = {150 * ps, 153.5 * ps, 149 * ps, 151.5 * ps,
                                        150 * ps, 153.5 * ps, 149 * ps, 151.5 * ps};
    const std::string path = write_span("span.txt", delays, 3, 200 * ps);
    const auto result = run_span(path, 3);
    check(result.status == 0, "span failed: " + result.err);
    check_near(result.figure("span_ps"), 151.0, 2e-4, "span_ps");
    check_near(result.figure("span_spread_ps"), 4.5, 2e-4, "span_spread_ps");
    check_near(result.figure("edges"), 8, 0, "edges");

    // output to input runs the rest of the period
    const auto swapped = run_span(path, 3, "line4_p", "in_p");
    check(swapped.status == 0, "swapped span failed: " + swapped.err);
    check_near(swapped.figure("span_ps"), 312.5 - 151.0, 2e-4, "swapped span_ps");
}

TEST_CASE(fault_span_edges)
{
    const auto two = run_span(write_span("two.txt", {150 * ps, 152 * ps}, 1, 150 * ps), 1);
    check(two.status == 0, "two edges must be enough: " + two.err);
    check_near(two.figure("span_ps"), 151.0, 2e-4, "span_ps");
    check_near(two.figure("span_spread_ps"), 2.0, 2e-4, "span_spread_ps");

    expect_fault(run_span(write_span("one.txt", {150 * ps}, 1, 150 * ps), 1), 1,
                 "too few line edges after the start (1, need 2)");
}

// ---------------------------------------------------------------------------
// Tap spacing
// ---------------------------------------------------------------------------

TEST_CASE(taps_known)
{
    // offsets 0, 1.5, -0.5, 2, 0, -1, 0.5, -3 ps
    const std::array<double, 8> offset = {0, 1.5 * ps, -0.5 * ps, 2 * ps, 0, -1 * ps, 0.5 * ps, -3 * ps};
    const std::array<double, 8> errors = {1.5 * ps, -2 * ps, 2.5 * ps, -2 * ps,
                                          -1 * ps,  1.5 * ps, -3.5 * ps, 3 * ps};
    expect_taps(offset, errors, 3.5 * ps, "known.txt");
}

TEST_CASE(taps_worst_first)
{
    const std::array<double, 8> offset = {0, -4 * ps, -3.5 * ps, -3 * ps, -2.5 * ps, -2 * ps, -1.5 * ps, -1 * ps};
    const std::array<double, 8> errors = {-4 * ps, 0.5 * ps, 0.5 * ps, 0.5 * ps, 0.5 * ps, 0.5 * ps, 0.5 * ps, 1 * ps};
    expect_taps(offset, errors, 4 * ps, "first.txt");
}

// Pair 7 ends on the next cycle's tap 0.
TEST_CASE(taps_worst_last)
{
    const std::array<double, 8> offset = {0, 0.5 * ps, 1 * ps, 1.5 * ps, 2 * ps, 2.5 * ps, 3 * ps, 4.5 * ps};
    const std::array<double, 8> errors = {0.5 * ps, 0.5 * ps, 0.5 * ps, 0.5 * ps, 0.5 * ps, 0.5 * ps, 1.5 * ps, -4.5 * ps};
    expect_taps(offset, errors, 4.5 * ps, "last.txt");
}

// Naming tap 1 as tap 0 gives pair 0 six spacings too many, pair 1 seven too
// few and pair 7 one too many.
TEST_CASE(taps_swapped_columns)
{
    const std::array<double, 8> offset {};
    const auto result = run_taps(write_taps("swapped.txt", offset, 10, 0), 0, period,
                                 "tap1,tap0,tap2,tap3,tap4,tap5,tap6,tap7");
    check(result.status == 0, "taps failed: " + result.err);
    check_near(result.figure("spacing_error_0_ps"), 234.375, 2e-4, "spacing_error_0_ps");
    check_near(result.figure("spacing_error_1_ps"), -273.4375, 2e-4, "spacing_error_1_ps");
    check_near(result.figure("spacing_error_4_ps"), 0.0, 2e-4, "spacing_error_4_ps");
    check_near(result.figure("spacing_error_7_ps"), 39.0625, 2e-4, "spacing_error_7_ps");
    check_near(result.figure("spacing_worst_ps"), 273.4375, 2e-4, "spacing_worst_ps");
}

TEST_CASE(fault_taps)
{
    const std::array<double, 8> offset {};
    const std::string path = write_taps("period.txt", offset, 10, 0);
    const auto near = run_taps(path, 0, 315 * ps);
    check(near.status == 0, "a period 0.8 % off must pass: " + near.err);
    check_near(near.figure("spacing_error_3_ps"), 39.0625 - 315.0 / 8, 2e-4, "spacing_error_3_ps");
    expect_fault(run_taps(path, 0, 320 * ps), 1, "more than 1 %");

    const auto two = run_taps(write_taps("three.txt", offset, 3, 0), 0);
    check(two.status == 0, "two whole cycles must be enough: " + two.err);
    check_near(two.figure("cycles"), 2, 0, "cycles");
    expect_fault(run_taps(write_taps("two.txt", offset, 2, 0), 0), 1,
                 "too few whole tap cycles after the start (1, need 2)");

    expect_fault(run_taps(path, 0, period, "tap0,tap1,tap2,tap3,tap4,tap5,tap6"), 2,
                 "--taps takes eight columns");
    expect_fault(run_taps(path, 0, period, "tap0,tap1,tap2,tap3,tap4,tap5,tap6,tap8"), 1, "no column 'tap8'");
}

// ---------------------------------------------------------------------------
// Bias behind vctrl
// ---------------------------------------------------------------------------

namespace {

// Each step's 20 ps ramp starts 30 ps after an input rise and is taken at
// its middle. Five cycles lead up to the down step, sixteen follow each step.
constexpr double down_ramp = first_edge + 5 * period + 30 * ps;
constexpr double up_ramp   = down_ramp + 16 * period;
constexpr double run_end   = up_ramp + 16 * period;
constexpr int    cycles    = 39;

struct BiasWave {
    double tau_down = 300 * ps;
    double tau_up   = 450 * ps;
    double before   = 150 * ps;
    double after    = 170 * ps;
};

// The span is that of the bias at its edge's middle: `before`, then moving
// to `after` behind the down step and back behind the up step. Each output
// rise solves span = f(rise + span/2) by iteration.
std::string write_bias(const std::string& file, const BiasWave& wave)
{
    const double step_down = down_ramp + 10 * ps, step_up = up_ramp + 10 * ps;
    const double held = wave.after + (wave.before - wave.after) * std::exp(-(step_up - step_down) / wave.tau_down);
    auto span_at = [&](double middle) {
        if (middle < step_down)
            return wave.before;
        if (middle < step_up)
            return wave.after + (wave.before - wave.after) * std::exp(-(middle - step_down) / wave.tau_down);
        return wave.before + (held - wave.before) * std::exp(-(middle - step_up) / wave.tau_up);
    };

    std::vector<double> in_rises, in_falls, out_rises, out_falls;
    for (int n = 0; n < cycles; ++n) {
        const double rise = first_edge + n * period;
        double span = wave.before;
        for (int k = 0; k < 60; ++k)
            span = span_at(rise + span / 2);
        in_rises.push_back(rise);
        in_falls.push_back(rise + period / 2);
        out_rises.push_back(rise + span);
        out_falls.push_back(rise + span + period / 2);
    }
    const std::string path = scratch(file);
    write_table(path, {"v(line_in)", "v(line_out)"}, {Signal(in_rises, in_falls), Signal(out_rises, out_falls)},
                first_edge + (cycles + 1) * period);
    return path;
}

Outcome run_bias(const std::string& path, double to = run_end, const std::string& out = "line_out")
{
    return run_kpmeas({"bias", "--waves", path, "--in", "line_in", "--out", out, "--vdd", "0.7", "--period",
                       seconds(period), "--down", seconds(down_ramp), "--up", seconds(up_ramp), "--to", seconds(to),
                       "--ramp", seconds(20 * ps)});
}

// The settled spans miss the final ones by under 2e-5 of the move, which
// moves the lags by well under 0.5 ps.
void expect_bias(const BiasWave& wave, const std::string& file)
{
    const auto result = run_bias(write_bias(file, wave));
    check(result.status == 0, "bias failed: " + result.err);
    check_near(result.figure("bias_lag_down_ps"), wave.tau_down / ps, 0.5, "bias_lag_down_ps");
    check_near(result.figure("bias_lag_up_ps"), wave.tau_up / ps, 0.5, "bias_lag_up_ps");
    check_near(result.figure("bias_lag_ps"), (wave.tau_down + wave.tau_up) / 2 / ps, 0.5, "bias_lag_ps");
    check_near(result.figure("bias_step_down_span_ps"), (wave.after - wave.before) / ps, 0.01,
               "bias_step_down_span_ps");
    check_near(result.figure("bias_step_up_span_ps"), (wave.before - wave.after) / ps, 0.01,
               "bias_step_up_span_ps");
}

}  // namespace

TEST_CASE(bias_slow_up)
{
    expect_bias({}, "slow_up.txt");
}

TEST_CASE(bias_slow_down)
{
    BiasWave wave;
    wave.tau_down = 450 * ps;
    wave.tau_up   = 300 * ps;
    wave.after    = 135 * ps;
    expect_bias(wave, "slow_down.txt");
}

TEST_CASE(fault_bias)
{
    const std::string path = write_bias("bias.txt", {});
    expect_fault(run_bias(path, up_ramp + 2 * period), 1,
                 "up step: too few line edges around the step at ");
    expect_fault(run_bias(path, run_end, "line_fb"), 1, "no column 'line_fb'");
    expect_fault(run_kpmeas({"bias", "--waves", path, "--in", "line_in", "--out", "line_out", "--vdd", "0.7",
                             "--period", seconds(period), "--down", seconds(up_ramp), "--up", seconds(down_ramp),
                             "--to", seconds(run_end), "--ramp", seconds(20 * ps)}),
                 2, "--down, --up and --to must come in that order");

    BiasWave small;
    small.after = 151 * ps;
    expect_fault(run_bias(write_bias("small.txt", small)), 1, "down step: the step at ");
    expect_fault(run_bias(write_bias("small.txt", small)), 1, "moved the span by 1.000 ps only");

    BiasWave fast;
    fast.tau_down = 12 * ps;
    expect_fault(run_bias(write_bias("fast.txt", fast)), 1,
                 "down step: no edge after the step at 1702.500 ps lies between a tenth and nine tenths");
}
