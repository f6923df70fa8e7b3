// ---------------------------------------------------------------------------
// test_trim.cpp        output duty, trim walk and spread cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <vector>

using namespace kptest;

namespace {

constexpr double period     = 312.5 * ps;
constexpr double first_edge = 100 * ps;

// ---------------------------------------------------------------------------
// Synthetic outputs
// ---------------------------------------------------------------------------

// One output whose cycle n rises at first_edge + n T and stays high for
// duty[n] of the period.
Signal output(const std::vector<double>& duty, double cycle_period = period)
{
    std::vector<double> rises, falls;
    for (std::size_t n = 0; n < duty.size(); ++n) {
        rises.push_back(first_edge + n * cycle_period);
        falls.push_back(first_edge + n * cycle_period + duty[n] * cycle_period);
    }
    rises.push_back(first_edge + duty.size() * cycle_period);
    falls.push_back(first_edge + duty.size() * cycle_period + cycle_period / 2);
    return Signal(rises, falls);
}

std::string text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6e", value);
    return buffer;
}

Outcome run_levels(const std::string& path, const std::string& columns, double from, int cycles,
                   double called = period)
{
    return run_kpmeas({"levels", "--waves", path, "--out", columns, "--period", text(called), "--vdd", "0.7",
                       "--from", text(from), "--cycles", std::to_string(cycles)});
}

Outcome run_trim(const std::string& file, const std::string& rows, long lowest = -32, long highest = 31)
{
    const std::string path = scratch(file);
    write_text(path, "code level_a level_b higher\n" + rows);
    return run_kpmeas({"trim", "--runs", path, "--lowest", std::to_string(lowest), "--highest",
                       std::to_string(highest)});
}

Outcome run_spread(const std::string& file, const std::string& rows)
{
    const std::string path = scratch(file);
    write_text(path, "seed pair trim duty_a_pct duty_b_pct\n" + rows);
    return run_kpmeas({"dutymc", "--table", path});
}

// Two seeds whose four samples of output k are mean[k] -+ spread[k] in turn.
std::string spread_rows(const double (&mean)[4], const double (&spread)[4])
{
    std::ostringstream rows;
    const int signs[2][2] = {{-1, 1}, {1, -1}};
    for (int seed = 1; seed <= 2; ++seed)
        for (int pair = 0; pair < 2; ++pair)
            for (int code = 0; code < 2; ++code) {
                const int sign = signs[seed - 1][code];
                rows << seed << " " << pair << " " << -code << " " << 100 * (mean[pair] + sign * spread[pair]) << " "
                     << 100 * (mean[pair + 2] - sign * spread[pair + 2]) << "\n";
            }
    return rows.str();
}

}  // namespace

// ---------------------------------------------------------------------------
// Duty of one output
// ---------------------------------------------------------------------------

// Two cycles at 30 % lie before --from. The judged periods hold 47, 47, 48
// and 47 %, so the duty is 47.25 %, the largest change 0.75 % and the mean
// level 0.7 V times the duty. out2 holds 53.5 % throughout. Periods that
// start inside the high time see the fall before the rise.
TEST_CASE(levels_known)
{
    const std::string path = scratch("known.txt");
    write_table(path, {"v(out0)", "v(out2)"},
                {output({0.30, 0.30, 0.47, 0.47, 0.48, 0.47}), output({0.535, 0.535, 0.535, 0.535, 0.535, 0.535})},
                first_edge + 8 * period);
    const auto result = run_levels(path, "out0,v(out2)", first_edge + 2 * period - 50 * ps, 4);
    check(result.status == 0, "levels failed: " + result.err);
    check_near(result.figure("duty_out0_pct"), 47.25, 2e-4, "duty_out0_pct");
    check_near(result.figure("duty_change_out0_pct"), 0.75, 2e-4, "duty_change_out0_pct");
    check_near(result.figure("level_out0_v"), 0.7 * 0.4725, 2e-6, "level_out0_v");
    check_near(result.figure("duty_out2_pct"), 53.5, 2e-4, "duty_out2_pct");
    check_near(result.figure("duty_change_out2_pct"), 0, 2e-4, "duty_change_out2_pct");
    check_near(result.figure("level_out2_v"), 0.7 * 0.535, 2e-6, "level_out2_v");

    const auto late = run_levels(path, "out0", first_edge + 2 * period + 80 * ps, 3);
    check(late.status == 0, "levels failed: " + late.err);
    check_near(late.figure("duty_out0_pct"), 47.333333, 2e-4, "duty_out0_pct from inside the high time");
    check_near(late.figure("duty_change_out0_pct"), 0.666667, 2e-4, "duty_change_out0_pct from inside the high time");
    check_near(late.figure("level_out0_v"), 0.7 * 0.47333333, 2e-6, "level_out0_v from inside the high time");
}

TEST_CASE(fault_levels)
{
    const std::string path = scratch("short.txt");
    write_table(path, {"v(out0)"}, {output({0.5, 0.5})}, first_edge + 3 * period);
    const auto one = run_levels(path, "out0", first_edge + period - 50 * ps, 1);
    check(one.status == 0, "one period must be enough: " + one.err);
    check_near(one.figure("duty_out0_pct"), 50, 2e-4, "duty_out0_pct");
    expect_fault(run_levels(path, "out0", first_edge + 2 * period, 1), 1, "the run does not cover 1 periods");

    const std::string glitch = scratch("glitch.txt");
    write_table(glitch, {"v(out0)"},
                {Signal({first_edge, first_edge + 200 * ps, first_edge + period}, {first_edge + 150 * ps,
                         first_edge + 250 * ps, first_edge + 1.5 * period})},
                first_edge + 2 * period);
    expect_fault(run_levels(glitch, "out0", first_edge - 50 * ps, 1), 1, "period 1 holds 2 rises and 2 falls");

    const std::string slow = scratch("slow.txt");
    write_table(slow, {"v(out0)"}, {output({0.5, 0.5, 0.5}, 1.02 * period)}, first_edge + 4 * period);
    expect_fault(run_levels(slow, "out0", first_edge - 50 * ps, 2), 1, "rises 318.750 ps apart, not within 1 %");

    expect_fault(run_levels(path, "out1", first_edge, 1), 1, "out1");
    expect_fault(run_levels(path, "out0", first_edge, 0), 2, "--cycles must be positive");

    const std::string garbled = scratch("garbled.txt");
    write_text(garbled, " time v(out0)\n 0 0\n 1e-10 0.x7\n");
    expect_fault(run_levels(garbled, "out0", 0, 1), 1, "garbled.txt");
    expect_fault(run_levels(scratch("absent.txt"), "out0", 0, 1), 1, "absent.txt");
}

// ---------------------------------------------------------------------------
// Comparator restart and decision
// ---------------------------------------------------------------------------

// The input holds 45 %, so its mean is 0.315 V. The node carries a 2 mV sine
// about 0.3 V whose peak falls on the end of the window, so the start level
// is 0.317 V. Any offset of the node's own mean must not count, and neither
// must a steady drift of 10 mV a period on the other node.
TEST_CASE(filters_known)
{
    constexpr double pi = 3.14159265358979323846;
    const double to = first_edge + 3 * period + period / 4;
    const Column input = logic("v(out0)", output({0.45, 0.45, 0.45, 0.45, 0.45}));
    const Column node  = {"v(xduty02.plus)", [to](double time) {
                             return 0.3 + 0.002 * std::sin(2 * pi * (time - to) / period + pi / 2);
                         }, {}};
    const Column flat  = {"v(xduty02.minus)", [to](double time) {
                             return 0.2 + 0.01 * (time - to) / period + 0.002 * std::sin(2 * pi * (time - to) / period);
                         }, {}};
    const std::string path = scratch("filters.txt");
    write_columns(path, {input, node, flat}, first_edge + 6 * period);

    const auto result = run_kpmeas({"filters", "--waves", path, "--nodes", "xduty02.plus:out0,v(xduty02.minus):out0",
                                    "--period", text(period), "--from", text(to - 2 * period), "--cycles", "2"});
    check(result.status == 0, "filters failed: " + result.err);
    check_near(result.figure("start_xduty02.plus_v"), 0.317, 2e-5, "start_xduty02.plus_v");
    check_near(result.figure("start_xduty02.minus_v"), 0.315, 2e-5, "start_xduty02.minus_v");
}

TEST_CASE(fault_filters)
{
    const std::string path = scratch("short.txt");
    write_table(path, {"v(out0)", "v(plus)"}, {output({0.5, 0.5}), output({0.5, 0.5})}, first_edge + 3 * period);
    const auto call = [&](const std::string& nodes, double from) {
        return run_kpmeas({"filters", "--waves", path, "--nodes", nodes, "--period", text(period), "--from",
                           text(from), "--cycles", "1"});
    };
    check(call("plus:out0", first_edge).status == 0, "one covered period must pass");
    expect_fault(call("plus:out0", first_edge + 2 * period), 1, "the run does not cover the window");
    expect_fault(call("minus:out0", first_edge), 1, "minus");
    expect_fault(call("plus", first_edge), 2, "--nodes takes NODE:INPUT pairs, not 'plus'");
    expect_fault(call("plus:", first_edge), 2, "--nodes takes NODE:INPUT pairs");
}

// The clock rises at 200 and 2700 ps. dec02 rises 50 ps after the first
// edge and dec13 stays low, then the other way round.
TEST_CASE(decided_known)
{
    const Signal clock({200 * ps, 2700 * ps}, {1450 * ps, 3950 * ps});
    const Signal rising({250 * ps}, {});
    const Signal low;
    for (int order = 0; order < 2; ++order) {
        const std::string path = scratch("decided" + std::to_string(order) + ".txt");
        write_table(path, {"v(clk)", "v(dec02)", "v(dec13)"},
                    {clock, order == 0 ? rising : low, order == 0 ? low : rising}, 3000 * ps);
        const auto result = run_kpmeas({"decided", "--waves", path, "--clock", "clk", "--dec", "dec02,dec13",
                                        "--vdd", "0.7", "--edge", "1", "--delay", text(300 * ps)});
        check(result.status == 0, "decided failed: " + result.err);
        check_near(result.figure("decided_dec02"), order == 0 ? 1 : 0, 0, "decided_dec02");
        check_near(result.figure("decided_dec13"), order == 0 ? 0 : 1, 0, "decided_dec13");
    }
}

TEST_CASE(fault_decided)
{
    const std::string path = scratch("late.txt");
    write_table(path, {"v(clk)", "v(dec02)"}, {Signal({200 * ps}, {1450 * ps}), Signal({500 * ps}, {})},
                2000 * ps);
    const auto call = [&](const std::string& edge, double delay) {
        return run_kpmeas({"decided", "--waves", path, "--clock", "clk", "--dec", "dec02", "--vdd", "0.7",
                           "--edge", edge, "--delay", text(delay)});
    };
    check_near(call("1", 400 * ps).figure("decided_dec02"), 1, 0, "decided_dec02 after the rise");
    expect_fault(call("1", 300 * ps), 1, "dec is 0.350 V at 500.000 ps, between the rails");
    expect_fault(call("2", 300 * ps), 1, "no rising clock edge 2 (1 in the run)");
    expect_fault(call("1", 2000 * ps), 1, "no sample at 2200.000 ps");
    expect_fault(call("0", 300 * ps), 2, "--edge must be positive");
}

// ---------------------------------------------------------------------------
// Trim walk
// ---------------------------------------------------------------------------

// out_k higher twice, then lower: down to -2, dither between -2 and -1. The
// fourth run went on to -3 as a guess and holds no decision yet.
TEST_CASE(trim_down)
{
    const auto result = run_trim("down.txt", "0 0.36 0.34 1\n-1 0.355 0.345 1\n-2 0.35 0.35 0\n-3 0.345 0.355 -1\n");
    check(result.status == 0, "trim failed: " + result.err);
    check_near(result.figure("trim_done"), 1, 0, "trim_done");
    check_near(result.figure("trim_low"), -2, 0, "trim_low");
    check_near(result.figure("trim_high"), -1, 0, "trim_high");
    check_near(result.figure("trim_next"), -1, 0, "trim_next");
    check_near(result.figure("trim_at_limit"), 0, 0, "trim_at_limit");
    check_near(result.figure("trim_visits"), 3, 0, "trim_visits");
}

// out_k lower twice, then higher: up to 2, dither between 1 and 2.
TEST_CASE(trim_up)
{
    const auto result = run_trim("up.txt", "0 0.34 0.36 0\n1 0.345 0.355 0\n2 0.35 0.35 1\n3 0.355 0.345 -1\n");
    check(result.status == 0, "trim failed: " + result.err);
    check_near(result.figure("trim_done"), 1, 0, "trim_done");
    check_near(result.figure("trim_low"), 1, 0, "trim_low");
    check_near(result.figure("trim_high"), 2, 0, "trim_high");
    check_near(result.figure("trim_next"), 1, 0, "trim_next");
}

// The first guess goes towards the lower level, later ones onwards.
TEST_CASE(trim_guess)
{
    const auto down = run_trim("first_down.txt", "0 0.36 0.34 -1\n");
    check(down.status == 0, "trim failed: " + down.err);
    check_near(down.figure("trim_done"), 0, 0, "trim_done");
    check_near(down.figure("trim_next"), -1, 0, "trim_next");
    check(down.out.find("trim_low") == std::string::npos, "an open walk has no dither codes");

    const auto up = run_trim("first_up.txt", "0 0.34 0.36 -1\n");
    check(up.status == 0, "trim failed: " + up.err);
    check_near(up.figure("trim_next"), 1, 0, "trim_next");

    const auto onwards_down = run_trim("onwards_down.txt", "0 0.34 0.36 1\n-1 0.34 0.36 -1\n");
    check(onwards_down.status == 0, "trim failed: " + onwards_down.err);
    check_near(onwards_down.figure("trim_next"), -2, 0, "trim_next");
    check_near(onwards_down.figure("trim_visits"), 1, 0, "trim_visits");

    const auto onwards_up = run_trim("onwards_up.txt", "0 0.36 0.34 0\n1 0.36 0.34 -1\n");
    check(onwards_up.status == 0, "trim failed: " + onwards_up.err);
    check_near(onwards_up.figure("trim_next"), 2, 0, "trim_next");
}

// The comparator's offset outweighs the levels: run 2 guessed -1, the walk
// goes to 1, and the decision on run 2 does not count.
TEST_CASE(trim_wrong_guess)
{
    const auto back = run_trim("back.txt", "0 0.36 0.34 0\n-1 0.355 0.345 -1\n");
    check(back.status == 0, "trim failed: " + back.err);
    check_near(back.figure("trim_next"), 1, 0, "trim_next");

    const auto on = run_trim("on.txt", "0 0.36 0.34 0\n-1 0.355 0.345 1\n1 0.365 0.335 -1\n");
    check(on.status == 0, "trim failed: " + on.err);
    check_near(on.figure("trim_done"), 0, 0, "trim_done");
    check_near(on.figure("trim_visits"), 1, 0, "trim_visits");
    check_near(on.figure("trim_next"), 2, 0, "trim_next");
}

// The walk holds at the end of the range and ends there.
TEST_CASE(trim_limit)
{
    const auto low = run_trim("low.txt", "0 0.4 0.3 1\n-1 0.4 0.3 1\n-2 0.4 0.3 1\n-2 0.4 0.3 -1\n", -2, 1);
    check(low.status == 0, "trim failed: " + low.err);
    check_near(low.figure("trim_done"), 1, 0, "trim_done");
    check_near(low.figure("trim_at_limit"), 1, 0, "trim_at_limit");
    check_near(low.figure("trim_low"), -2, 0, "trim_low");
    check_near(low.figure("trim_high"), -2, 0, "trim_high");

    const auto high = run_trim("high.txt", "0 0.3 0.4 0\n1 0.3 0.4 0\n1 0.3 0.4 -1\n", -2, 1);
    check(high.status == 0, "trim failed: " + high.err);
    check_near(high.figure("trim_at_limit"), 1, 0, "trim_at_limit");
    check_near(high.figure("trim_high"), 1, 0, "trim_high");
}

TEST_CASE(fault_trim)
{
    expect_fault(run_trim("start.txt", "1 0.35 0.35 1\n0 0.35 0.35 -1\n"), 1, "the first run holds code 1, not 0");
    expect_fault(run_trim("open.txt", "0 0.35 0.35 -1\n-1 0.35 0.35 -1\n"), 1, "run 1 has no decision");
    expect_fault(run_trim("closed.txt", "0 0.35 0.35 1\n-1 0.35 0.35 0\n"), 1, "run 2 must be undecided");
    expect_fault(run_trim("vote.txt", "0 0.35 0.35 2\n"), 1, "higher is not -1, 0 or 1");
    expect_fault(run_trim("half.txt", "0.5 0.35 0.35 -1\n"), 1, "code is not a whole number");
    expect_fault(run_trim("level.txt", "0 0 0.35 -1\n"), 1, "run 1 has a level that is not positive");
    expect_fault(run_trim("empty.txt", ""), 1, "no data rows");
    expect_fault(run_trim("garbled.txt", "0 0.35 0.35 1\n-1 0.35 x -1\n"), 1, "garbled.txt");
    expect_fault(run_trim("range.txt", "0 0.35 0.35 -1\n", 1, 4), 1, "the trim range must contain 0");

    const std::string path = scratch("columns.txt");
    write_text(path, "code level_a higher\n0 0.35 -1\n");
    expect_fault(run_kpmeas({"trim", "--runs", path, "--lowest", "-32", "--highest", "31"}), 1, "level_b");
}

// ---------------------------------------------------------------------------
// Spread over seeds
// ---------------------------------------------------------------------------

// Three seeds, both dither codes of each. Mean and sigma (n - 1) of the six
// samples of each output, worked out by hand.
TEST_CASE(dutymc_known)
{
    const auto result = run_spread("known.txt",
                                   "1 0 -1 50.5 49.7\n1 0 0 49.7 50.5\n"
                                   "2 0 0 50.2 49.9\n2 0 1 49.4 50.7\n"
                                   "3 0 -2 50 50.1\n3 0 -1 49.2 50.9\n"
                                   "1 1 2 50.3 49.9\n1 1 3 49.6 50.6\n"
                                   "2 1 -1 50.1 50\n2 1 0 49.3 50.8\n"
                                   "3 1 0 49.9 49.8\n3 1 1 49.1 50.6\n");
    check(result.status == 0, "dutymc failed: " + result.err);
    check_near(result.figure("duty_out0_mean_pct"), 49.833333, 2e-4, "duty_out0_mean_pct");
    check_near(result.figure("duty_out0_sigma_pct"), 0.492612, 2e-4, "duty_out0_sigma_pct");
    check_near(result.figure("duty_out1_mean_pct"), 49.716667, 2e-4, "duty_out1_mean_pct");
    check_near(result.figure("duty_out1_sigma_pct"), 0.466548, 2e-4, "duty_out1_sigma_pct");
    check_near(result.figure("duty_out2_mean_pct"), 50.3, 2e-4, "duty_out2_mean_pct");
    check_near(result.figure("duty_out2_sigma_pct"), 0.473286, 2e-4, "duty_out2_sigma_pct");
    check_near(result.figure("duty_out3_mean_pct"), 50.283333, 2e-4, "duty_out3_mean_pct");
    check_near(result.figure("duty_out3_sigma_pct"), 0.430891, 2e-4, "duty_out3_sigma_pct");
    check_near(result.figure("duty_min_pct"), 48.317024, 2e-4, "duty_min_pct");
    check_near(result.figure("duty_min_output"), 1, 0, "duty_min_output");
    check_near(result.figure("duty_max_pct"), 51.719859, 2e-4, "duty_max_pct");
    check_near(result.figure("duty_max_output"), 2, 0, "duty_max_output");
    check_near(result.figure("pair02_sum_mean_pct"), 100.133333, 2e-4, "pair02_sum_mean_pct");
    check_near(result.figure("pair02_sum_sigma_pct"), 0.051640, 2e-4, "pair02_sum_sigma_pct");
    check_near(result.figure("pair13_sum_mean_pct"), 100.0, 2e-4, "pair13_sum_mean_pct");
    check_near(result.figure("pair13_sum_sigma_pct"), 0.236643, 2e-4, "pair13_sum_sigma_pct");
    check_near(result.figure("trim02_mean"), -0.5, 2e-3, "trim02_mean");
    check_near(result.figure("trim02_min"), -2, 0, "trim02_min");
    check_near(result.figure("trim02_max"), 1, 0, "trim02_max");
    check_near(result.figure("trim13_mean"), 0.833, 2e-3, "trim13_mean");
    check_near(result.figure("trim13_min"), -1, 0, "trim13_min");
    check_near(result.figure("trim13_max"), 3, 0, "trim13_max");
    check_near(result.figure("seeds"), 3, 0, "seeds");
}

// Four samples of -+d have sigma 2d/sqrt(3). out0 is lowest and out3
// highest, then the other way round.
TEST_CASE(dutymc_worst_first)
{
    const double spread[4] = {0.002, 0.002, 0.002, 0.002};
    const auto result = run_spread("first.txt", spread_rows({0.495, 0.5, 0.5, 0.505}, spread));
    check(result.status == 0, "dutymc failed: " + result.err);
    const double three_sigma = 3 * 0.2 * 2 / std::sqrt(3.0);
    check_near(result.figure("duty_min_pct"), 49.5 - three_sigma, 2e-4, "duty_min_pct");
    check_near(result.figure("duty_min_output"), 0, 0, "duty_min_output");
    check_near(result.figure("duty_max_pct"), 50.5 + three_sigma, 2e-4, "duty_max_pct");
    check_near(result.figure("duty_max_output"), 3, 0, "duty_max_output");
}

TEST_CASE(dutymc_worst_last)
{
    const double spread[4] = {0.002, 0.002, 0.002, 0.004};
    const auto result = run_spread("last.txt", spread_rows({0.505, 0.5, 0.5, 0.495}, spread));
    check(result.status == 0, "dutymc failed: " + result.err);
    check_near(result.figure("duty_min_pct"), 49.5 - 3 * 0.4 * 2 / std::sqrt(3.0), 2e-4, "duty_min_pct");
    check_near(result.figure("duty_min_output"), 3, 0, "duty_min_output");
    check_near(result.figure("duty_max_pct"), 50.5 + 3 * 0.2 * 2 / std::sqrt(3.0), 2e-4, "duty_max_pct");
    check_near(result.figure("duty_max_output"), 0, 0, "duty_max_output");
    check_near(result.figure("duty_out3_sigma_pct"), 0.4 * 2 / std::sqrt(3.0), 2e-4, "duty_out3_sigma_pct");
}

TEST_CASE(fault_dutymc)
{
    const std::string seed_one = "1 0 0 50 50\n1 0 -1 49 51\n1 1 0 50 50\n1 1 1 51 49\n";
    const std::string seed_two = "2 0 0 50 50\n2 0 1 51 49\n2 1 0 50 50\n2 1 -1 49 51\n";
    const auto both = run_spread("both.txt", seed_one + seed_two);
    check(both.status == 0, "two seeds must be enough: " + both.err);

    expect_fault(run_spread("one.txt", seed_one), 1, "too few seeds (1, need 2)");
    expect_fault(run_spread("lone.txt", seed_one + "2 0 0 50 50\n2 0 1 51 49\n"), 1,
                 "seed 2 has 0 rows for pair 1, need 2");
    expect_fault(run_spread("three.txt", seed_one + seed_two + "2 1 0 50 50\n"), 1,
                 "seed 2 has 3 rows for pair 1, need 2");
    expect_fault(run_spread("apart.txt", seed_one + "2 0 0 50 50\n2 0 2 51 49\n2 1 0 50 50\n2 1 -1 49 51\n"),
                 1, "seed 2 pair 0 dithers between 0 and 2");
    expect_fault(run_spread("fractions.txt", seed_one + "2 0 0 0.5 0.5\n2 0 1 0.51 0.49\n2 1 0 0.5 0.5\n2 1 -1 0.49 0.51\n"),
                 1, "seed 2 has a duty outside 25 to 75 %");
    expect_fault(run_spread("pair.txt", seed_one + seed_two + "3 2 0 50 50\n"), 1,
                 "pair 2 is neither 0 (out0 and out2) nor 1 (out1 and out3)");
    expect_fault(run_spread("garbled.txt", seed_one + "2 0 0 50 50\n2 0 1 51,0 49\n"), 1, "garbled.txt");

    const std::string path = scratch("columns.txt");
    write_text(path, "seed pair trim duty_a_pct\n1 0 0 50\n");
    expect_fault(run_kpmeas({"dutymc", "--table", path}), 1, "duty_b_pct");
}
