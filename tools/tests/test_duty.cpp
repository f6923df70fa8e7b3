// ---------------------------------------------------------------------------
// test_duty.cpp        duty comparator decision, offset and filter cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <cmath>
#include <cstdio>

using namespace kptest;

namespace {

constexpr double pi          = 3.14159265358979323846;
constexpr double out_period  = 312.5 * ps;
constexpr double clock_first = 400 * ps;
constexpr double common      = 0.35;

std::string seconds(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9e", value);
    return text;
}

// ---------------------------------------------------------------------------
// Decisions and ripple
// ---------------------------------------------------------------------------

// One comparator: its clock at an eighth of the output rate, a difference
// of `mean` with a sine ripple of `ripple` in phase `phase` at the clock
// edges, and dec set 50 ps after each edge to `decision` except at the
// edges listed in `wrong`.
struct Comparator {
    std::string      tag;
    double           mean     = 7e-3;
    double           ripple   = 1e-3;
    double           phase    = pi / 6;
    int              decision = 1;
    std::vector<int> wrong;
};

constexpr int    edges_written = 10;
constexpr double clock_period  = 8 * out_period;

double clock_edge(int n)
{
    return clock_first + n * clock_period;
}

std::vector<Column> comparator_columns(const Comparator& comparator)
{
    std::vector<double> clock_rises, clock_falls, dec_rises, dec_falls;
    int level = 0;
    for (int n = 0; n < edges_written; ++n) {
        clock_rises.push_back(clock_edge(n));
        clock_falls.push_back(clock_edge(n) + clock_period / 2);
        bool wrong = false;
        for (int k : comparator.wrong)
            wrong = wrong || k == n;
        const int wanted = wrong ? 1 - comparator.decision : comparator.decision;
        if (wanted != level)
            (wanted ? dec_rises : dec_falls).push_back(clock_edge(n) + 50 * ps);
        level = wanted;
    }

    // the ripple's phase at every clock edge is `phase`
    const double shift = comparator.phase - 2 * pi * clock_first / out_period;
    auto half = [comparator, shift](double time) {
        return (comparator.mean + comparator.ripple * std::sin(2 * pi * time / out_period + shift)) / 2;
    };
    return {logic("v(clk_" + comparator.tag + ")", Signal(clock_rises, clock_falls)),
            logic("v(dec_" + comparator.tag + ")", Signal(dec_rises, dec_falls)),
            {"v(plus_" + comparator.tag + ")", [half](double time) { return common + half(time); }, {}},
            {"v(minus_" + comparator.tag + ")", [half](double time) { return common - half(time); }, {}}};
}

std::string write_pair(const std::string& file, const Comparator& first, const Comparator& second)
{
    auto columns = comparator_columns(first);
    for (auto& column : comparator_columns(second))
        columns.push_back(column);
    const std::string path = scratch(file);
    write_columns(path, columns, clock_edge(edges_written - 1) + clock_period);
    return path;
}

Outcome run_duty(const std::string& path, const std::string& expect, const std::vector<std::string>& extra = {})
{
    const std::string period = seconds(out_period);
    std::vector<std::string> arguments = {"duty", "--waves", path, "--vdd", "0.7", "--names", "high,low",
                                          "--clocks", "clk_high,clk_low", "--periods", period + "," + period,
                                          "--dec", "dec_high,dec_low", "--plus", "plus_high,plus_low",
                                          "--minus", "minus_high,minus_low", "--expect", expect};
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run_kpmeas(arguments);
}

Comparator high_case()
{
    Comparator comparator;
    comparator.tag   = "high";
    comparator.wrong = {4};
    return comparator;
}

Comparator low_case()
{
    Comparator comparator;
    comparator.tag      = "low";
    comparator.mean     = -7e-3;
    comparator.ripple   = 0.4e-3;
    comparator.phase    = -pi / 2;
    comparator.decision = 0;
    comparator.wrong    = {2, 7};
    return comparator;
}

void expect_ripples(const Outcome& result, double high_edge, double high_peak, double low_edge, double low_peak)
{
    check_near(result.figure("high_ripple_mv"), high_edge * 1e3, 0.01, "high_ripple_mv");
    check_near(result.figure("high_ripple_peak_mv"), high_peak * 1e3, 0.01, "high_ripple_peak_mv");
    check_near(result.figure("low_ripple_mv"), low_edge * 1e3, 0.01, "low_ripple_mv");
    check_near(result.figure("low_ripple_peak_mv"), low_peak * 1e3, 0.01, "low_ripple_peak_mv");
    check_near(result.figure("ripple_mv"), std::max(high_edge, low_edge) * 1e3, 0.01, "ripple_mv");
    check_near(result.figure("ripple_peak_mv"), std::max(high_peak, low_peak) * 1e3, 0.01, "ripple_peak_mv");
}

}  // namespace

// The high case reads wrong once and the low case twice, of nine decisions
// each. The ripple at the high edges is half its peak (sin 30 degrees).
TEST_CASE(duty_known)
{
    const auto result = run_duty(write_pair("duty.txt", high_case(), low_case()), "1,0");
    check(result.status == 0, "duty failed: " + result.err);
    check_near(result.figure("high_wrong_decisions"), 1, 0, "high_wrong_decisions");
    check_near(result.figure("low_wrong_decisions"), 2, 0, "low_wrong_decisions");
    check_near(result.figure("high_decisions"), 9, 0, "high_decisions");
    check_near(result.figure("wrong_decisions"), 3, 0, "wrong_decisions");
    check_near(result.figure("decisions"), 18, 0, "decisions");
    check_near(result.figure("high_last_decision"), 1, 0, "high_last_decision");
    check_near(result.figure("low_last_decision"), 0, 0, "low_last_decision");
    check_near(result.figure("high_difference_mv"), 7.0, 0.01, "high_difference_mv");
    check_near(result.figure("low_difference_mv"), -7.0, 0.01, "low_difference_mv");
    expect_ripples(result, 0.5e-3, 1e-3, 0.4e-3, 0.4e-3);

    // skipping the first five edges leaves the wrong high decision out
    const auto skipped = run_duty(write_pair("duty.txt", high_case(), low_case()), "1,0", {"--skip", "5"});
    check_near(skipped.figure("high_wrong_decisions"), 0, 0, "high_wrong_decisions from edge 5");
    check_near(skipped.figure("low_wrong_decisions"), 1, 0, "low_wrong_decisions from edge 5");
    check_near(skipped.figure("decisions"), 8, 0, "decisions from edge 5");
}

// The worst ripple comes from the second case here and from the first in
// duty_known.
TEST_CASE(duty_worst_last)
{
    Comparator high = high_case();
    high.ripple = 0.2e-3;
    Comparator low = low_case();
    low.ripple = 1.6e-3;
    low.phase  = pi / 2;
    const auto result = run_duty(write_pair("duty_last.txt", high, low), "1,0");
    check(result.status == 0, "duty failed: " + result.err);
    expect_ripples(result, 0.1e-3, 0.2e-3, 1.6e-3, 1.6e-3);
}

// Expecting the opposite decisions turns every right reading wrong, and
// the differences keep their signs.
TEST_CASE(duty_swapped)
{
    const auto result = run_duty(write_pair("duty.txt", high_case(), low_case()), "0,1");
    check(result.status == 0, "duty failed: " + result.err);
    check_near(result.figure("high_wrong_decisions"), 8, 0, "high_wrong_decisions expecting 0");
    check_near(result.figure("low_wrong_decisions"), 7, 0, "low_wrong_decisions expecting 1");
    check_near(result.figure("high_difference_mv"), 7.0, 0.01, "high_difference_mv expecting 0");
}

TEST_CASE(fault_duty)
{
    const std::string path = write_pair("duty.txt", high_case(), low_case());
    expect_fault(run_duty(path, "1"), 2, "--expect takes as many as --names");
    expect_fault(run_duty(path, "1,x"), 2, "--expect takes one bit a case");
    expect_fault(run_duty(path, "1,0", {"--skip", "9"}), 1, "too few sampling edges");
    expect_fault(run_duty(case_file("kpmeas_flat.txt"), "1,0"), 1, "no column");
    expect_fault(run_duty(case_file("kpmeas_garbled.txt"), "1,0"), 1, "kpmeas_garbled.txt:4:");
    expect_fault(run_duty(scratch("absent.txt"), "1,0"), 1, "cannot open");
}

// ---------------------------------------------------------------------------
// Offset
// ---------------------------------------------------------------------------

namespace {

constexpr double ramp_clock = 1000 * ps;
constexpr double ramp_first = 500 * ps;
constexpr int    ramp_edges = 30;

double ramp_edge(int n)
{
    return ramp_first + n * ramp_clock;
}

// The difference rises 0.5 mV a clock from -7 mV at edge 0, and dec rises
// 40 ps after edge `flip`, and falls again after edge `back` if that is set.
std::string write_ramp(const std::string& file, int flip, int back = -1, double slope = 0.5e-3, bool high = false)
{
    std::vector<double> clock_rises, clock_falls;
    for (int n = 0; n < ramp_edges; ++n) {
        clock_rises.push_back(ramp_edge(n));
        clock_falls.push_back(ramp_edge(n) + ramp_clock / 2);
    }
    std::vector<double> dec_rises, dec_falls;
    if (high)
        dec_rises.push_back(100 * ps);
    else
        dec_rises.push_back(ramp_edge(flip) + 40 * ps);
    if (back >= 0)
        dec_falls.push_back(ramp_edge(back) + 40 * ps);

    auto difference = [slope](double time) { return -7e-3 + slope * (time - ramp_first) / ramp_clock; };
    const std::string path = scratch(file);
    write_columns(path,
                  {logic("v(clk)", Signal(clock_rises, clock_falls)), logic("v(dec)", Signal(dec_rises, dec_falls)),
                   {"v(a_filt)", [difference](double time) { return common + difference(time) / 2; }, {}},
                   {"v(b_filt)", [difference](double time) { return common - difference(time) / 2; }, {}}},
                  ramp_edge(ramp_edges - 1) + ramp_clock);
    return path;
}

Outcome run_offset(const std::string& path, const std::string& plus = "a_filt", const std::string& minus = "b_filt")
{
    return run_kpmeas({"offset", "--waves", path, "--vdd", "0.7", "--clock", "clk", "--dec", "dec", "--plus", plus,
                       "--minus", minus});
}

}  // namespace

// A flip at edge 16 lies between +0.5 and +1.0 mV, and one at edge 5 of a
// ramp of 1 mV a clock between -3.0 and -2.0 mV.
TEST_CASE(offset_known)
{
    const auto positive = run_offset(write_ramp("ramp_positive.txt", 16));
    check(positive.status == 0, "offset failed: " + positive.err);
    check_near(positive.figure("offset_mv"), 0.75, 0.005, "offset_mv above zero");
    check_near(positive.figure("offset_step_mv"), 0.5, 0.005, "offset_step_mv");
    check_near(positive.figure("offset_edge"), 16, 0, "offset_edge");

    const auto negative = run_offset(write_ramp("ramp_negative.txt", 5, -1, 1e-3));
    check(negative.status == 0, "offset failed: " + negative.err);
    check_near(negative.figure("offset_mv"), -2.5, 0.005, "offset_mv below zero");
    check_near(negative.figure("offset_step_mv"), 1.0, 0.005, "offset_step_mv at 1 mV a clock");
}

TEST_CASE(fault_offset)
{
    expect_fault(run_offset(write_ramp("ramp_swapped.txt", 16), "b_filt", "a_filt"), 1,
                 "does not rise between the two edges around the flip");
    expect_fault(run_offset(write_ramp("ramp_back.txt", 12, 20)), 1, "dec reads 0 at the last edge");
    expect_fault(run_offset(write_ramp("ramp_twice.txt", 12, 20, 0.5e-3, true)), 1, "reads 1 at the first edge");
    expect_fault(run_offset(write_ramp("ramp_never.txt", ramp_edges + 5)), 1, "dec reads 0 at the last edge");
    expect_fault(run_offset(case_file("kpmeas_garbled.txt")), 1, "kpmeas_garbled.txt:4:");
    expect_fault(run_offset(scratch("absent.txt")), 1, "cannot open");
}

// dec falls after edge 20 and rises again after edge 24.
TEST_CASE(fault_offset_chatter)
{
    std::vector<double> clock_rises, clock_falls;
    for (int n = 0; n < ramp_edges; ++n) {
        clock_rises.push_back(ramp_edge(n));
        clock_falls.push_back(ramp_edge(n) + ramp_clock / 2);
    }
    const std::string path = scratch("ramp_chatter.txt");
    auto difference = [](double time) { return -7e-3 + 0.5e-3 * (time - ramp_first) / ramp_clock; };
    write_columns(path,
                  {logic("v(clk)", Signal(clock_rises, clock_falls)),
                   logic("v(dec)", Signal({ramp_edge(12) + 40 * ps, ramp_edge(24) + 40 * ps},
                                          {ramp_edge(20) + 40 * ps})),
                   {"v(a_filt)", [difference](double time) { return common + difference(time) / 2; }, {}},
                   {"v(b_filt)", [difference](double time) { return common - difference(time) / 2; }, {}}},
                  ramp_edge(ramp_edges - 1) + ramp_clock);
    expect_fault(run_offset(path), 1, "dec changed 3 times in the ramp");
}

// ---------------------------------------------------------------------------
// Offset spread
// ---------------------------------------------------------------------------

namespace {

Outcome run_offsets(const std::string& file, const std::string& text)
{
    const std::string path = scratch(file);
    write_text(path, text);
    return run_kpmeas({"offsets", "--table", path});
}

}  // namespace

// Mean 0.25 mV, sigma sqrt(7.25/3) = 1.5546 mV, and seed 2 the farthest.
TEST_CASE(offsets_worst_first)
{
    const auto result = run_offsets("offsets_first.txt", "seed offset_mv\n2 -2.0\n1 1.0\n3 0.5\n4 1.5\n");
    check(result.status == 0, "offsets failed: " + result.err);
    check_near(result.figure("offset_mean_mv"), 0.25, 1e-4, "offset_mean_mv");
    check_near(result.figure("offset_sigma_mv"), 1.5546, 1e-3, "offset_sigma_mv");
    check_near(result.figure("offset_3sigma_mv"), 4.9137, 1e-3, "offset_3sigma_mv");
    check_near(result.figure("offset_worst_seed"), 2, 0, "offset_worst_seed");
    check_near(result.figure("seed_2_offset_mv"), -2.0, 1e-4, "seed_2_offset_mv");
    check_near(result.figure("seeds"), 4, 0, "seeds");
}

TEST_CASE(offsets_worst_last)
{
    const auto result = run_offsets("offsets_last.txt", "seed offset_mv\n1 1.0\n3 0.5\n4 1.5\n2 -2.0\n");
    check(result.status == 0, "offsets failed: " + result.err);
    check_near(result.figure("offset_3sigma_mv"), 4.9137, 1e-3, "offset_3sigma_mv");
    check_near(result.figure("offset_worst_seed"), 2, 0, "offset_worst_seed");
}

// A negative mean counts by its size.
TEST_CASE(offsets_negative_mean)
{
    const auto result = run_offsets("offsets_negative.txt", "seed offset_mv\n1 -1.0\n2 -2.0\n3 -0.5\n");
    check(result.status == 0, "offsets failed: " + result.err);
    check_near(result.figure("offset_mean_mv"), -1.1667, 1e-3, "offset_mean_mv");
    check_near(result.figure("offset_3sigma_mv"), 3.4580, 1e-3, "offset_3sigma_mv");
}

TEST_CASE(fault_offsets)
{
    expect_fault(run_offsets("offsets_one.txt", "seed offset_mv\n1 0.5\n"), 1, "too few seeds");
    expect_fault(run_offsets("offsets_twice.txt", "seed offset_mv\n1 0.5\n1 0.7\n"), 1, "seed 1 appears twice");
    expect_fault(run_offsets("offsets_half.txt", "seed offset_mv\n1.5 0.5\n2 0.7\n"), 1, "not a whole number");
    expect_fault(run_offsets("offsets_garbled.txt", "seed offset_mv\n1 0.5\n2 0.7x\n"), 1, "offsets_garbled.txt:3");
    expect_fault(run_offsets("offsets_column.txt", "seed offset_v\n1 0.5\n2 0.7\n"), 1, "offset_mv");
    expect_fault(run_offsets("offsets_empty.txt", ""), 1, "offsets_empty.txt");
}

// ---------------------------------------------------------------------------
// Filter step
// ---------------------------------------------------------------------------

namespace {

constexpr double step_at  = 5e-9;
constexpr double step_tau = 10e-9;

// plus (or minus) follows a one-pole step of `step` at 5 ns with a 10 ns
// time constant, over a run of `stop`.
std::string write_step(const std::string& file, double step, bool on_minus, double stop = 80e-9)
{
    auto move = [step](double time) {
        return time <= step_at ? 0.0 : step * (1 - std::exp(-(time - step_at) / step_tau));
    };
    const std::string path = scratch(file);
    write_columns(path,
                  {{"v(a_filt)", [move, on_minus](double time) { return common + (on_minus ? 0.0 : move(time)); },
                    {step_at}},
                   {"v(b_filt)", [move, on_minus](double time) { return common - (on_minus ? move(time) : 0.0); },
                    {step_at}}},
                  stop);
    return path;
}

Outcome run_settle(const std::string& path, const std::string& step, const std::vector<std::string>& extra = {})
{
    std::vector<std::string> arguments = {"settle", "--waves", path, "--plus", "a_filt", "--minus", "b_filt",
                                          "--at", seconds(step_at), "--step", step, "--by", "20e-9"};
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run_kpmeas(arguments);
}

}  // namespace

// Within 5 % after ln(20) tau = 29.96 ns, and exp(-2) = 13.53 % left at
// 20 ns, for a rise on plus and a fall on minus alike.
TEST_CASE(settle_known)
{
    const auto rising = run_settle(write_step("step_plus.txt", 10.9e-3, false), "10.9e-3");
    check(rising.status == 0, "settle failed: " + rising.err);
    check_near(rising.figure("settle_ns"), 29.96, 0.05, "settle_ns");
    check_near(rising.figure("settle_residual_pct"), 13.53, 0.05, "settle_residual_pct");

    const auto tight = run_settle(write_step("step_plus.txt", 10.9e-3, false), "10.9e-3", {"--within", "0.01"});
    check_near(tight.figure("settle_ns"), 46.05, 0.05, "settle_ns within 1 %");

    const auto falling = run_settle(write_step("step_minus.txt", -10.9e-3, true), "-10.9e-3");
    check(falling.status == 0, "settle failed: " + falling.err);
    check_near(falling.figure("settle_ns"), 29.96, 0.05, "settle_ns of a falling step");
    check_near(falling.figure("settle_residual_pct"), 13.53, 0.05, "settle_residual_pct of a falling step");
}

TEST_CASE(fault_settle)
{
    const std::string path = write_step("step_plus.txt", 10.9e-3, false);
    expect_fault(run_settle(path, "-10.9e-3"), 1, "does not settle");
    expect_fault(run_settle(path, "5.45e-3"), 1, "does not settle");
    expect_fault(run_settle(write_step("step_short.txt", 10.9e-3, false, 25e-9), "10.9e-3"), 1, "does not settle");
    expect_fault(run_settle(path, "0"), 2, "--step must not be zero");
    expect_fault(run_settle(path, "10.9e-3", {"--within", "1.5"}), 2, "--within");
    expect_fault(run_settle(case_file("kpmeas_garbled.txt"), "10.9e-3"), 1, "kpmeas_garbled.txt:4:");
}
