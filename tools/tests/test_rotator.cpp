// ---------------------------------------------------------------------------
// test_rotator.cpp     rotator sweep cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>

using namespace kptest;

namespace {

constexpr double period = 312.5 * ps;
constexpr double code   = period / 128;
constexpr double clock  = 100 * ps;
constexpr double base   = 60 * ps;
constexpr int    steps  = 33;
constexpr int    lead   = 3;
constexpr int    trail  = 2;

struct Sweep {
    std::function<double(int)> shape = [](int) { return 0.0; };
    std::array<double, 4>      path  {};
    double                     drift = 0.0;
    int                        pulse_output = -1;
    int                        pulse_step   = 0;
    int                        missing_output = -1;
    int                        missing_step   = 0;
    int                        start = 0;
    int                        count = steps;
    double                     shift = 0.0;
    std::array<double, 4>      last_late {};
};

// ---------------------------------------------------------------------------
// Synthetic sweep
// ---------------------------------------------------------------------------

// Output k holds code 32k + start for the lead cycles, steps one code a
// cycle for count steps and holds its last code after them. Its rise comes
// base + p T/128 + shape(p mod 128) + path[k] + shift + drift per cycle
// after the clock edge, and it falls half a period later.
std::string write_sweep(const Sweep& sweep, const std::string& file)
{
    std::array<std::vector<double>, 4> rises, falls;
    for (int k = 0; k < 4; ++k) {
        for (int cycle = -lead; cycle < sweep.count + trail; ++cycle) {
            const int step   = std::min(std::max(cycle, 0), sweep.count - 1);
            const int number = 32 * k + sweep.start + step;
            if (k == sweep.missing_output && cycle == sweep.missing_step)
                continue;
            const double rise = clock + (cycle + lead) * period + base + number * code + sweep.shape(number % 128) +
                                sweep.path[k] + sweep.shift + sweep.drift * (cycle + lead) +
                                (cycle == sweep.count - 1 ? sweep.last_late[k] : 0.0);
            rises[k].push_back(rise);
            falls[k].push_back(rise + period / 2);
            if (k == sweep.pulse_output && cycle == sweep.pulse_step) {
                rises[k].push_back(rise + 0.6 * period);
                falls[k].push_back(rise + 0.68 * period);
            }
        }
    }
    const std::string path = scratch(file);
    write_table(path, {"v(out0)", "v(out1)", "v(out2)", "v(out3)"},
                {Signal(rises[0], falls[0]), Signal(rises[1], falls[1]), Signal(rises[2], falls[2]),
                 Signal(rises[3], falls[3])},
                clock + (lead + sweep.count + trail + 1) * period);
    return path;
}

std::string seconds(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9e", value);
    return text;
}

// The step 0 clock edge is the one after the lead cycles, and each output's
// rise sits a quarter of the way into its window.
Outcome run_rotator(const std::string& path, const std::vector<std::string>& extra = {},
                    const std::string& first = "0,32,64,96", const std::string& out = "out0,out1,out2,out3",
                    int codes = steps)
{
    const double step0 = clock + lead * period;
    std::vector<std::string> arguments = {"rotator", "--waves", path, "--out", out, "--vdd", "0.7",
                                          "--period", seconds(period), "--clock", seconds(step0),
                                          "--from", seconds(step0 + base - period / 4), "--codes",
                                          std::to_string(codes), "--first", first};
    if (std::find(extra.begin(), extra.end(), "--judge") == extra.end())
        arguments.insert(arguments.end(), {"--judge", "first"});
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run_kpmeas(arguments);
}

void expect_figures(const Outcome& result, const std::map<std::string, double>& expected)
{
    check(result.status == 0, "rotator failed: " + result.err);
    for (const auto& [name, value] : expected)
        check_near(result.figure(name), value, 1e-3, name);
}

double bump(int number, int at, double size)
{
    return number == at ? size * ps : 0.0;
}

}  // namespace

// ---------------------------------------------------------------------------
// Known answers
// ---------------------------------------------------------------------------

TEST_CASE(rotator_linear)
{
    const Outcome result = run_rotator(write_sweep({}, "rotator.txt"));
    expect_figures(result, {{"min_step_ps", code / ps}, {"inl_ps", 0}, {"code_step_ps", code / ps}, {"dnl_ps", 0},
                            {"extra_edges", 0}, {"offset_032_ps", 0}, {"offset_064_ps", 0}, {"offset_096_ps", 0},
                            {"offset_000_ps", 0}, {"join_closure_ps", 0}, {"code0_delay_ps", base / ps},
                            {"code_064_ps", base / ps + 64 * code / ps}, {"code_128_ps", base / ps + period / ps}});
}

// A bow of 4 ps at code 64 reads 2 ps after the best offset, late or early
TEST_CASE(rotator_bow_late)
{
    Sweep sweep;
    sweep.shape = [](int p) { return 4 * ps * std::sin(M_PI * p / 128); };
    expect_figures(run_rotator(write_sweep(sweep, "rotator.txt")),
                   {{"inl_ps", 2}, {"code_step_ps", code / ps}, {"join_closure_ps", 0}});
}

TEST_CASE(rotator_bow_early)
{
    Sweep sweep;
    sweep.shape = [](int p) { return -4 * ps * std::sin(M_PI * p / 128); };
    expect_figures(run_rotator(write_sweep(sweep, "rotator.txt")),
                   {{"inl_ps", 2}, {"code_step_ps", code / ps}, {"join_closure_ps", 0}});
}

// 3 ps late at one code and 1 ps early at another, late code first and last
TEST_CASE(rotator_peak_first)
{
    Sweep sweep;
    sweep.shape = [](int p) { return bump(p, 40, 3) + bump(p, 90, -1); };
    expect_figures(run_rotator(write_sweep(sweep, "rotator.txt")),
                   {{"inl_ps", 2}, {"inl_late_code", 40}, {"inl_early_code", 90}});
}

TEST_CASE(rotator_peak_last)
{
    Sweep sweep;
    sweep.shape = [](int p) { return bump(p, 40, -1) + bump(p, 90, 3); };
    expect_figures(run_rotator(write_sweep(sweep, "rotator.txt")),
                   {{"inl_ps", 2}, {"inl_late_code", 90}, {"inl_early_code", 40}});
}

// Code 51 early by 3.5 ps and code 52 late by 1 ps: one backward step, from
// 50, and the widest step from 51
TEST_CASE(rotator_backward_step)
{
    Sweep sweep;
    sweep.shape = [](int p) { return bump(p, 51, -3.5) + bump(p, 52, 1); };
    expect_figures(run_rotator(write_sweep(sweep, "rotator.txt")),
                   {{"min_step_ps", code / ps - 3.5}, {"min_step_code", 50}, {"dnl_ps", 4.5}, {"dnl_code", 51},
                    {"inl_ps", 2.25}, {"inl_early_code", 51}, {"inl_late_code", 52}});
}

// Two backward steps of unequal size, the worse one first and then last
TEST_CASE(rotator_backward_worst_first)
{
    Sweep sweep;
    sweep.shape = [](int p) { return bump(p, 20, -3.5) + bump(p, 100, -2.8); };
    expect_figures(run_rotator(write_sweep(sweep, "rotator.txt")),
                   {{"min_step_ps", code / ps - 3.5}, {"min_step_code", 19}, {"dnl_ps", 3.5}});
}

TEST_CASE(rotator_backward_worst_last)
{
    Sweep sweep;
    sweep.shape = [](int p) { return bump(p, 20, -2.8) + bump(p, 100, -3.5); };
    expect_figures(run_rotator(write_sweep(sweep, "rotator.txt")),
                   {{"min_step_ps", code / ps - 3.5}, {"min_step_code", 99}, {"dnl_ps", 3.5}});
}

// Code 0 early by 4 ps: the only backward step is the wrap from 127
TEST_CASE(rotator_wrap)
{
    Sweep sweep;
    sweep.shape = [](int p) { return bump(p, 0, -4); };
    expect_figures(run_rotator(write_sweep(sweep, "rotator.txt")),
                   {{"min_step_ps", code / ps - 4}, {"min_step_code", 127}, {"dnl_ps", 4},
                    {"code_step_ps", code / ps}, {"join_closure_ps", 0}});
}

// Output paths of unequal delay are joined out, with offsets of both signs
TEST_CASE(rotator_offsets)
{
    Sweep sweep;
    sweep.path = {0, 3 * ps, -2 * ps, 1.5 * ps};
    expect_figures(run_rotator(write_sweep(sweep, "rotator.txt")),
                   {{"offset_032_ps", -3}, {"offset_064_ps", 5}, {"offset_096_ps", -3.5}, {"offset_000_ps", 1.5},
                    {"join_closure_ps", 0}, {"inl_ps", 0}, {"min_step_ps", code / ps}});
}

// A drift of 0.05 ps a cycle puts 1.6 ps on each join and 6.4 ps round the turn
TEST_CASE(rotator_drift)
{
    Sweep sweep;
    sweep.drift = 0.05 * ps;
    expect_figures(run_rotator(write_sweep(sweep, "rotator.txt")),
                   {{"offset_032_ps", 1.6}, {"offset_000_ps", 1.6}, {"join_closure_ps", 6.4}});
}

// One runt pulse on out2 counts once, on out2 alone
TEST_CASE(rotator_extra_pulse)
{
    Sweep sweep;
    sweep.pulse_output = 2;
    sweep.pulse_step   = 10;
    expect_figures(run_rotator(write_sweep(sweep, "rotator.txt")),
                   {{"extra_edges", 1}, {"extra_edges_out2", 1}, {"extra_edges_out0", 0}, {"inl_ps", 0}});
    sweep.pulse_output = -1;
    expect_figures(run_rotator(write_sweep(sweep, "rotator.txt")), {{"extra_edges", 0}, {"extra_edges_out2", 0}});
}

// Bus changes a quarter period after the next output's load edge, then
// later and earlier. Shifter 3's loads come on out0, which runs a code
// behind, and so does every load before the first step.
TEST_CASE(rotator_bus_margin)
{
    const std::string path = write_sweep({}, "rotator.txt");
    const double change = clock + lead * period + base - 1.5 * period - 2 * code;
    const double hold = (period / 4 - code) / ps, setup = (0.75 * period + code) / ps;
    expect_figures(run_rotator(path, {"--bus", seconds(change), "--load", "next"}),
                   {{"bus_hold_ps", hold}, {"bus_setup_ps", setup}});
    expect_figures(run_rotator(path, {"--bus", seconds(change + 50 * ps), "--load", "next"}),
                   {{"bus_hold_ps", hold + 50}, {"bus_setup_ps", setup - 50}});
    expect_figures(run_rotator(path, {"--bus", seconds(change - 100 * ps), "--load", "next"}),
                   {{"bus_hold_ps", hold - 100}, {"bus_setup_ps", setup + 100}});
}

// Each output loading its own register: the same bus times sit half a
// period from both loads, and a quarter period earlier they sit as above
TEST_CASE(rotator_bus_margin_own)
{
    const std::string path = write_sweep({}, "rotator.txt");
    const double change = clock + lead * period + base - 1.5 * period - 2 * code;
    expect_figures(run_rotator(path, {"--bus", seconds(change), "--load", "own"}),
                   {{"bus_hold_ps", (period / 2 - code) / ps}, {"bus_setup_ps", (period / 2 + code) / ps}});
    expect_figures(run_rotator(path, {"--bus", seconds(change - period / 4), "--load", "own"}),
                   {{"bus_hold_ps", (period / 4 - code) / ps}, {"bus_setup_ps", (0.75 * period + code) / ps}});
}

// out1 20 ps late at code 42 shortens the hold of shifter 0's code 12 when
// out1 loads it, and of shifter 1's code 43 when each output loads its own
TEST_CASE(rotator_bus_margin_code)
{
    Sweep sweep;
    sweep.shape = [](int p) { return bump(p, 42, 20); };
    const std::string path = write_sweep(sweep, "rotator.txt");
    const double change = clock + lead * period + base - 1.5 * period - 2 * code;
    expect_figures(run_rotator(path, {"--bus", seconds(change), "--load", "next"}),
                   {{"bus_hold_ps", period / 4 / ps - 20}, {"bus_hold_code", 12}});
    expect_figures(run_rotator(path, {"--bus", seconds(change - period / 4), "--load", "own"}),
                   {{"bus_hold_ps", period / 4 / ps - 20}, {"bus_hold_code", 44}});
}

// Two runs of 17 codes, the second 2 ps later throughout, with a 3 ps bow
TEST_CASE(rotator_two_runs)
{
    Sweep early, late;
    early.count = late.count = 17;
    late.start  = 16;
    late.shift  = 2 * ps;
    early.shape = late.shape = [](int p) { return 3 * ps * std::sin(M_PI * p / 128); };
    const std::string paths = write_sweep(early, "rotator_a.txt") + "," + write_sweep(late, "rotator_b.txt");
    const Outcome result = run_rotator(paths, {}, "0,32,64,96,16,48,80,112", "out0,out1,out2,out3", 17);
    expect_figures(result, {{"offset_016_ps", -2}, {"offset_032_ps", 2}, {"offset_112_ps", -2},
                            {"offset_000_ps", 2}, {"join_closure_ps", 0}, {"inl_ps", 1.5},
                            {"code_064_ps", base / ps + 64 * code / ps + 3}, {"extra_edges", 0}});
    expect_fault(run_rotator(paths, {}, "0,32,64,96", "out0,out1,out2,out3", 17), 2,
                 "--first takes four codes for each --waves file");
    expect_fault(run_rotator(paths, {}, "0,32,64,96,16,48,80,100", "out0,out1,out2,out3", 17), 1,
                 "the segment from code 96 ends on 112 but the next starts on 100");
}

// The second run's bus changes follow its own first codes, 16 codes on
TEST_CASE(rotator_two_runs_bus)
{
    Sweep early, late;
    early.count = late.count = 17;
    late.start  = 16;
    const std::string paths = write_sweep(early, "rotator_a.txt") + "," + write_sweep(late, "rotator_b.txt");
    const double change = clock + lead * period + base - 1.5 * period - 2 * code;
    expect_figures(run_rotator(paths, {"--bus", seconds(change), "--load", "next"}, "0,32,64,96,16,48,80,112",
                               "out0,out1,out2,out3", 17),
                   {{"bus_hold_ps", (period / 4 - code) / ps}, {"inl_ps", 0}});
}

// The first edge of each last code 6 to 9 ps late: read as the segment's
// end it moves the joins, judged on a second held cycle it is set aside,
// and judged on the first edge of two it moves them again
TEST_CASE(rotator_last_code_late)
{
    Sweep sweep;
    sweep.last_late = {6 * ps, 7 * ps, 8 * ps, 9 * ps};
    const std::string path = write_sweep(sweep, "rotator.txt");
    expect_figures(run_rotator(path), {{"offset_032_ps", 6}, {"offset_064_ps", 7}, {"offset_096_ps", 8},
                                       {"offset_000_ps", 9}, {"join_closure_ps", 30}});
    expect_figures(run_rotator(path, {"--last-hold", "2", "--judge", "held"}),
                   {{"offset_032_ps", 0}, {"offset_000_ps", 0}, {"join_closure_ps", 0}, {"inl_ps", 0},
                    {"last_code_settling_ps", 9}, {"last_code_settling_code", 0}, {"extra_edges", 0},
                    {"code_128_ps", base / ps + period / ps}});
    expect_figures(run_rotator(path, {"--last-hold", "2", "--judge", "first"}),
                   {{"offset_032_ps", 6}, {"offset_064_ps", 7}, {"offset_096_ps", 8}, {"offset_000_ps", 9},
                    {"join_closure_ps", 30}, {"last_code_settling_ps", 9}, {"last_code_settling_code", 0},
                    {"extra_edges", 0}});
    expect_fault(run_rotator(path, {"--last-hold", "4"}), 1, "has no rising edge in its window");
}

// The last codes' first edges early by 5 ps and late by 2 ps: the larger
// magnitude is reported with its sign, in either order
TEST_CASE(rotator_last_code_settling_sign)
{
    Sweep sweep;
    sweep.last_late = {-5 * ps, 2 * ps, 0, 0};
    expect_figures(run_rotator(write_sweep(sweep, "rotator.txt"), {"--last-hold", "2", "--judge", "first"}),
                   {{"last_code_settling_ps", -5}, {"last_code_settling_code", 32}});
    sweep.last_late = {0, 2 * ps, 0, -5 * ps};
    expect_figures(run_rotator(write_sweep(sweep, "rotator.txt"), {"--last-hold", "2", "--judge", "first"}),
                   {{"last_code_settling_ps", -5}, {"last_code_settling_code", 0}});
}

// ---------------------------------------------------------------------------
// Faults
// ---------------------------------------------------------------------------

TEST_CASE(fault_rotator_missing_rise)
{
    Sweep sweep;
    sweep.missing_output = 1;
    sweep.missing_step   = 8;
    expect_fault(run_rotator(write_sweep(sweep, "rotator.txt")), 1, "out1 at code 40 has no rising edge in its window");
}

TEST_CASE(fault_rotator_segments)
{
    const std::string path = write_sweep({}, "rotator.txt");
    expect_fault(run_rotator(path, {}, "0,32,64,90"), 1, "the segment from code 64 ends on 96 but the next starts on 90");
    expect_fault(run_rotator(path, {}, "0,32,64"), 2, "--first takes four codes for each --waves file");
    expect_fault(run_rotator(path, {}, "0,32,64,96.5"), 2, "--first takes whole codes from 0 to 127");
}

TEST_CASE(fault_rotator_options)
{
    const std::string path = write_sweep({}, "rotator.txt");
    const double change = clock + lead * period + base - 1.5 * period - 2 * code;
    expect_fault(run_rotator(path, {"--bus", seconds(change)}), 2, "--bus and --load go together");
    expect_fault(run_rotator(path, {"--load", "own"}), 2, "--bus and --load go together");
    expect_fault(run_rotator(path, {"--bus", seconds(change), "--load", "out1"}), 2, "--load takes own or next");
    expect_fault(run_rotator(path, {"--judge", "settled"}), 2, "--judge takes first or held");
    expect_fault(run_kpmeas({"rotator", "--waves", path, "--out", "out0,out1,out2,out3", "--vdd", "0.7", "--period",
                             seconds(period), "--clock", seconds(clock), "--from", seconds(clock), "--codes", "33",
                             "--first", "0,32,64,96"}),
                 2, "--judge");
}

TEST_CASE(fault_rotator_columns)
{
    const std::string path = write_sweep({}, "rotator.txt");
    expect_fault(run_rotator(path, {}, "0,32,64,96", "out0,out1,out2,out4"), 1, "no column 'out4'");
    expect_fault(run_rotator(case_file("kpmeas_rotator_garbled.txt")), 1, "kpmeas_rotator_garbled.txt");
    expect_fault(run_rotator(scratch("absent.txt")), 1, "absent.txt");
}
