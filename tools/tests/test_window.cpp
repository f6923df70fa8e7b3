// ---------------------------------------------------------------------------
// test_window.cpp      window comparator trip, kick and supply cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>

using namespace kptest;

namespace {

constexpr double period     = 2500 * ps;
constexpr double first_edge = 500 * ps;
constexpr double start      = first_edge + 0.75 * period;
constexpr double segment    = 10 * period;
constexpr int    flip_edge  = 5;

const std::array<double, 4> fractions = {0.2, 0.3, 0.7, 0.8};

// ---------------------------------------------------------------------------
// Synthetic sweep
// ---------------------------------------------------------------------------

// In ramp k vctrl rises by step[k] a clock and lies above[k] over its
// threshold at the clock edge that flips the output, the sixth of the ramp.
struct Sweep {
    std::array<double, 4> step     {2e-3, 2e-3, 2e-3, 2e-3};
    std::array<double, 4> above    {0.3e-3, 1.7e-3, 0.9e-3, 1.1e-3};
    std::array<double, 4> decision {45 * ps, 60 * ps, 38 * ps, 52 * ps};
    std::array<int, 4>    extra    {-1, -1, -1, -1};
    bool                  wrong_way = false;
    int                   early     = -1;
};

double edge_time(int n)
{
    return first_edge + n * period;
}

int first_edge_after(double time)
{
    return static_cast<int>(std::floor((time - first_edge) / period)) + 1;
}

std::string write_sweep(const std::string& file, const Sweep& sweep)
{
    std::array<int, 4> flips {};
    for (int k = 0; k < 4; ++k)
        flips[k] = first_edge_after(start + k * segment) + (k == sweep.early ? 0 : flip_edge);

    // vctrl, linear in each ramp, jumping at the ramp's start
    auto vctrl = [sweep, flips](double time) {
        const int k = std::clamp(static_cast<int>(std::floor((time - start) / segment)), 0, 3);
        const double level = fractions[k] * vdd + sweep.above[k];
        return level + sweep.step[k] * (time - edge_time(flips[k])) / period;
    };
    std::vector<double> jumps;
    for (int k = 1; k < 4; ++k)
        jumps.insert(jumps.end(), {start + k * segment - 1e-15, start + k * segment});

    // clock
    std::vector<double> clock_rises, clock_falls;
    const double stop = start + 4 * segment + period;
    for (int n = 0; edge_time(n) < stop; ++n) {
        clock_rises.push_back(edge_time(n));
        clock_falls.push_back(edge_time(n) + period / 2);
    }

    // outputs, low and lock_low set high before the sweep
    std::vector<Column> columns = {logic("v(clk)", Signal(clock_rises, clock_falls)), {"v(vctrl)", vctrl, jumps}};
    const std::array<const char*, 4> names = {"v(low)", "v(lock_low)", "v(lock_high)", "v(high)"};
    for (int k = 0; k < 4; ++k) {
        const double flip = edge_time(flips[k]) + sweep.decision[k];
        std::vector<double> rises, falls;
        const bool falling = (k < 2) != sweep.wrong_way;
        if (falling) {
            rises = {100 * ps};
            falls = {flip};
        } else {
            rises = {flip};
        }
        if (sweep.extra[k] >= 0) {
            const double again = edge_time(flips[k] + sweep.extra[k]) + sweep.decision[k];
            (falling ? rises : falls).push_back(again);
        }
        columns.push_back(logic(names[k], Signal(rises, falls)));
    }

    const std::string path = scratch(file);
    write_columns(path, columns, stop);
    return path;
}

Outcome run_window(const std::string& path, const std::string& thresholds = "0.2,0.3,0.7,0.8")
{
    char start_text[32], segment_text[32];
    std::snprintf(start_text, sizeof start_text, "%.9e", start);
    std::snprintf(segment_text, sizeof segment_text, "%.9e", segment);
    return run_kpmeas({"window", "--waves", path, "--vdd", "0.7", "--start", start_text, "--segment", segment_text,
                       "--thresholds", thresholds});
}

void expect_window(const Sweep& sweep, double step_mv, double decision_ps)
{
    const Outcome result = run_window(write_sweep("sweep.txt", sweep));
    check(result.status == 0, "window failed: " + result.err);
    const std::array<const char*, 4> names = {"low", "lock_low", "lock_high", "high"};
    for (int k = 0; k < 4; ++k) {
        const std::string name = names[k];
        const double error = sweep.above[k] - sweep.step[k] / 2;
        check_near(result.figure(name + "_trip_v"), fractions[k] * vdd + error, 1e-5, name + "_trip_v");
        check_near(result.figure(name + "_trip_error_mv"), error * 1e3, 0.01, name + "_trip_error_mv");
        check_near(result.figure(name + "_decision_ps"), sweep.decision[k] / ps, 0.1, name + "_decision_ps");
    }
    check_near(result.figure("window_trip_step_mv"), step_mv, 0.01, "window_trip_step_mv");
    check_near(result.figure("window_decision_ps"), decision_ps, 0.1, "window_decision_ps");
}

}  // namespace

// ---------------------------------------------------------------------------
// Trip points
// ---------------------------------------------------------------------------

// Errors of -0.7, +0.7, -0.1 and +0.1 mV, so that a trip read at the wrong
// edge, or a full step off, misses by 1 mV or more.
TEST_CASE(window_known)
{
    expect_window(Sweep(), 2.0, 60.0);
}

TEST_CASE(window_worst_first)
{
    Sweep sweep;
    sweep.step     = {3e-3, 2e-3, 1e-3, 2e-3};
    sweep.above    = {2.5e-3, 0.2e-3, 0.8e-3, 1.9e-3};
    sweep.decision = {70 * ps, 40 * ps, 35 * ps, 50 * ps};
    expect_window(sweep, 3.0, 70.0);
}

TEST_CASE(window_worst_last)
{
    Sweep sweep;
    sweep.step     = {2e-3, 1e-3, 2e-3, 3e-3};
    sweep.above    = {1.9e-3, 0.8e-3, 0.2e-3, 2.5e-3};
    sweep.decision = {50 * ps, 35 * ps, 40 * ps, 70 * ps};
    expect_window(sweep, 3.0, 70.0);
}

TEST_CASE(fault_window)
{
    Sweep twice;
    twice.extra[2] = 2;
    expect_fault(run_window(write_sweep("twice.txt", twice)), 1, "lock_high flipped 2 times in its ramp");

    Sweep wrong;
    wrong.wrong_way = true;
    expect_fault(run_window(write_sweep("wrong.txt", wrong)), 1, "low flipped the wrong way");

    Sweep early;
    early.early = 3;
    expect_fault(run_window(write_sweep("early.txt", early)), 1, "high flipped on the first clock edge of its ramp");

    const std::string path = write_sweep("good.txt", Sweep());
    expect_fault(run_window(path, "0.2,0.3,0.7"), 2, "--thresholds takes four");
    expect_fault(run_window(path, "0.2,0.3,0.7,8"), 2, "between 0 and 1");
    expect_fault(run_window(case_file("kpmeas_flat.txt")), 1, "no column 'clk'");
    expect_fault(run_window(case_file("kpmeas_garbled.txt")), 1, "kpmeas_garbled.txt:4:");
    expect_fault(run_window(scratch("absent.txt")), 1, "cannot open");
}

// ---------------------------------------------------------------------------
// Kick
// ---------------------------------------------------------------------------

namespace {

// A node jumps by bump[k] 20 ps after clock edge k, comes back over 200 ps
// and keeps net[k] of it.
Column kicked(const std::string& name, std::vector<double> bump, std::vector<double> net)
{
    auto value = [bump, net](double time) {
        double v = 0.35;
        for (std::size_t k = 0; k < bump.size(); ++k) {
            const double edge = edge_time(static_cast<int>(k));
            if (time <= edge)
                break;
            if (time >= edge + 220 * ps)
                v += net[k];
            else if (time <= edge + 20 * ps)
                v += bump[k] * (time - edge) / (20 * ps);
            else
                v += bump[k] + (net[k] - bump[k]) * (time - edge - 20 * ps) / (200 * ps);
        }
        return v;
    };
    std::vector<double> breaks;
    for (std::size_t k = 0; k < bump.size(); ++k)
        breaks.insert(breaks.end(), {edge_time(static_cast<int>(k)) + 20 * ps,
                                     edge_time(static_cast<int>(k)) + 220 * ps});
    return {name, value, breaks};
}

Outcome run_kick(const std::vector<double>& first_bump, const std::vector<double>& second_bump,
                 const std::vector<double>& first_net, const std::vector<double>& second_net)
{
    std::vector<double> rises, falls;
    for (int n = 0; n < 5; ++n) {
        rises.push_back(edge_time(n));
        falls.push_back(edge_time(n) + period / 2);
    }
    const std::string path = scratch("kick.txt");
    write_columns(path,
                  {logic("v(clk)", Signal(rises, falls)), kicked("v(vctrl0)", first_bump, first_net),
                   kicked("v(vctrl1)", second_bump, second_net)},
                  edge_time(5));
    char period_text[32];
    std::snprintf(period_text, sizeof period_text, "%.9e", period);
    return run_kpmeas({"kick", "--waves", path, "--clock", "clk", "--nodes", "vctrl0,vctrl1", "--vdd", "0.7",
                       "--period", period_text});
}

}  // namespace

// The first and last edges carry the largest kicks, and must not count.
TEST_CASE(kick_worst_first)
{
    const auto result = run_kick({9e-3, 0.4e-3, 0.2e-3, 0.3e-3, 9e-3}, {9e-3, 0.1e-3, 0.3e-3, 0.2e-3, 9e-3},
                                 {5e-3, 0.02e-3, -0.05e-3, 0.01e-3, 5e-3}, {5e-3, 0.01e-3, 0.03e-3, 0.01e-3, 5e-3});
    check(result.status == 0, "kick failed: " + result.err);
    check_near(result.figure("window_kick_mv"), 0.4, 1e-4, "window_kick_mv");
    check_near(result.figure("window_kick_net_mv"), 0.05, 1e-4, "window_kick_net_mv");
}

TEST_CASE(kick_worst_last)
{
    const auto result = run_kick({9e-3, 0.1e-3, 0.3e-3, 0.2e-3, 9e-3}, {9e-3, 0.4e-3, 0.2e-3, 0.3e-3, 9e-3},
                                 {5e-3, 0.01e-3, 0.03e-3, 0.01e-3, 5e-3}, {5e-3, 0.02e-3, 0.01e-3, -0.06e-3, 5e-3});
    check(result.status == 0, "kick failed: " + result.err);
    check_near(result.figure("window_kick_mv"), 0.4, 1e-4, "window_kick_mv");
    check_near(result.figure("window_kick_net_mv"), 0.06, 1e-4, "window_kick_net_mv");
}

TEST_CASE(fault_kick)
{
    const std::string path = case_file("kpmeas_flat.txt");
    expect_fault(run_kpmeas({"kick", "--waves", path, "--clock", "a", "--nodes", "b", "--vdd", "0.7", "--period",
                             "2.5e-9"}),
                 1, "too few clock edges (1, need 3)");
    expect_fault(run_kpmeas({"kick", "--waves", path, "--clock", "a", "--nodes", "b,", "--vdd", "0.7", "--period",
                             "2.5e-9"}),
                 2, "--nodes takes one or more");
    expect_fault(run_kpmeas({"kick", "--waves", path, "--clock", "a", "--nodes", "c", "--vdd", "0.7", "--period",
                             "2.5e-9"}),
                 1, "no column 'c'");
}

// ---------------------------------------------------------------------------
// Logged measures
// ---------------------------------------------------------------------------

namespace {

std::string write_log(const std::string& file)
{
    const std::string path = scratch(file);
    write_text(path,
               "Doing analysis at TEMP = 25.000000 and TNOM = 25.000000\n"
               "supply              =  -1.250000e-05 from=  5.000000e-10 to=  1.550000e-08\n"
               "q_on                =  -2.100000e-15 from=  9.000000e-11 to=  2.900000e-10\n"
               "lane                =  -2.500000e-03 from=  2.000000e-09 to=  9.000000e-09\n"
               "t_95                =  failed\n"
               "twice               =  1.0e-3\n"
               "twice               =  2.0e-3\n");
    return path;
}

Outcome run_supply(const std::string& path, const std::vector<std::string>& extra)
{
    std::vector<std::string> arguments = {"supply", "--log", path, "--name", "power"};
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run_kpmeas(arguments);
}

}  // namespace

TEST_CASE(supply_known)
{
    const std::string path = write_log("run.log");
    const auto current = run_supply(path, {"--measure", "supply", "--unit", "ua"});
    check(current.status == 0, "supply failed: " + current.err);
    check_near(current.figure("power"), 12.5, 1e-9, "current in uA");

    const auto shared = run_supply(path, {"--measure", "supply", "--unit", "uw", "--vdd", "0.7", "--share", "5"});
    check_near(shared.figure("power"), 1.75, 1e-9, "power in uW over five");

    const auto whole = run_supply(path, {"--measure", "LANE", "--unit", "mw", "--vdd", "0.7"});
    check_near(whole.figure("power"), 1.75, 1e-9, "power in mW");

    const auto charge = run_supply(path, {"--measure", "q_on", "--unit", "ff", "--vdd", "0.7"});
    check_near(charge.figure("power"), 3.0, 1e-9, "capacitance in fF");
}

TEST_CASE(fault_supply)
{
    const std::string path = write_log("run.log");
    expect_fault(run_supply(path, {"--measure", "t_95", "--unit", "ua"}), 1, "measure t_95 has no single numeric");
    expect_fault(run_supply(path, {"--measure", "twice", "--unit", "ua"}), 1, "measure twice has no single numeric");
    expect_fault(run_supply(path, {"--measure", "absent", "--unit", "ua"}), 1, "measure absent is missing");
    expect_fault(run_supply(path, {"--measure", "supply", "--unit", "uw"}), 2, "--unit uw needs --vdd");
    expect_fault(run_supply(path, {"--measure", "supply", "--unit", "a"}), 2, "--unit takes ua");
    expect_fault(run_supply(scratch("absent.log"), {"--measure", "supply", "--unit", "ua"}), 1, "cannot open");
}
