// ---------------------------------------------------------------------------
// test_frame.cpp       framed update cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <array>
#include <cstdio>
#include <functional>
#include <map>

using namespace kptest;

namespace {

constexpr double period = 312.5 * ps;
constexpr double code   = period / 128;
constexpr double base   = 100 * ps;
constexpr int    cycles = 24;

// moves(k, n) is shifter k's code offset in cycle n, in codes
using Moves = std::function<double(int, int)>;

// Updates in cycles 6 and 14. The transitional load moves shifters 1 to 3
// by 1, 1 and 2 codes and the final load puts all four 2 codes on.
double rounded(int k, int n)
{
    double offset = 0;
    for (int update : {6, 14}) {
        if (n == update)
            offset += (k == 0) ? 0 : (k == 3 ? 2 : 1);
        else if (n > update)
            offset += 2;
    }
    return offset;
}

double exact(int k, int n)
{
    double offset = 0;
    for (int update : {6, 14}) {
        if (n == update)
            offset += 0.5 * k;
        else if (n > update)
            offset += 2;
    }
    return offset;
}

// every shifter takes the final code alone, as with one load a frame
double final_only(int, int n)
{
    return (n > 6 ? 2 : 0) + (n > 14 ? 2 : 0);
}

std::string seconds(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9e", value);
    return text;
}

// Outputs as moved, plus the divider's count (q0 to q2 move 40, 55 and 50 ps
// after out0 rises), q2 as the controller clock and one bus bit that moves
// 150 ps after each falling q2. pulse puts a runt on out2 in cycle 10, and
// gap takes out2's pulse of cycle 9 away.
std::string write_frame(const Moves& moves, bool pulse = false, bool gap = false)
{
    std::array<std::vector<double>, 4> rises, falls;
    std::vector<double> q0_rises, q0_falls, q1_rises, q1_falls, q2_rises, q2_falls, bus_rises, bus_falls;
    for (int n = 0; n < cycles + 2; ++n) {
        for (int k = 0; k < 4; ++k) {
            const double rise = base + n * period + k * period / 4 + moves(k, n) * code;
            if (gap && k == 2 && n == 9)
                continue;
            rises[k].push_back(rise);
            falls[k].push_back(rise + period / 2);
            if (pulse && k == 2 && n == 10) {
                rises[k].push_back(rise + 0.6 * period);
                falls[k].push_back(rise + 0.68 * period);
            }
        }
        const double out0 = rises[0][n];
        const int count = (n + 1) % 8;
        ((count & 1) ? q0_rises : q0_falls).push_back(out0 + 40 * ps);
        if ((count & 1) == 0)
            ((count & 2) ? q1_rises : q1_falls).push_back(out0 + 55 * ps);
        if ((count & 3) == 0) {
            ((count & 4) ? q2_rises : q2_falls).push_back(out0 + 50 * ps);
            if (count == 0)
                (bus_falls.size() < bus_rises.size() ? bus_falls : bus_rises).push_back(out0 + 200 * ps);
        }
    }
    const std::string path = scratch("frame.txt");
    write_table(path, {"v(out0)", "v(out1)", "v(out2)", "v(out3)", "v(q0)", "v(q1)", "v(q2)", "v(bus)"},
                {Signal(rises[0], falls[0]), Signal(rises[1], falls[1]), Signal(rises[2], falls[2]),
                 Signal(rises[3], falls[3]), Signal(q0_rises, q0_falls), Signal(q1_rises, q1_falls),
                 Signal(q2_rises, q2_falls), Signal(bus_rises, bus_falls)},
                base + (cycles + 3) * period);
    return path;
}

Outcome run_frame(const std::string& path, const std::vector<std::string>& extra = {})
{
    std::vector<std::string> arguments = {"frame", "--waves", path, "--out", "out0,out1,out2,out3", "--vdd", "0.7",
                                          "--period", seconds(period), "--from", seconds(base - period / 4),
                                          "--cycles", std::to_string(cycles)};
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run_kpmeas(arguments);
}

void expect_figures(const Outcome& result, const std::map<std::string, double>& expected)
{
    check(result.status == 0, "frame failed: " + result.err);
    for (const auto& [name, value] : expected)
        check_near(result.figure(name), value, 1e-3, name);
}

}  // namespace

// ---------------------------------------------------------------------------
// Known answers
// ---------------------------------------------------------------------------

// Whole-code quarter moves miss by half a code in every interval
TEST_CASE(frame_rounded)
{
    const double half = code / 2 / ps;
    expect_figures(run_frame(write_frame(rounded)),
                   {{"error_0_90_ps", half}, {"error_90_180_ps", half}, {"error_180_270_ps", half},
                    {"error_270_360_ps", half}, {"moved_periods", 2},
                    {"largest_move_ps", 2 * code / ps}, {"extra_edges", 0}});
}

TEST_CASE(frame_exact)
{
    expect_figures(run_frame(write_frame(exact)),
                   {{"error_0_90_ps", 0}, {"error_90_180_ps", 0}, {"error_180_270_ps", 0}, {"error_270_360_ps", 0},
                    {"moved_periods", 2}});
}

// With no transitional load the 270 to 360 interval takes the whole move
TEST_CASE(frame_final_only)
{
    expect_figures(run_frame(write_frame(final_only)),
                   {{"error_0_90_ps", code / 2 / ps}, {"error_270_360_ps", 1.5 * code / ps}});
}

TEST_CASE(frame_extra_pulse)
{
    expect_figures(run_frame(write_frame(rounded, true)), {{"extra_edges", 1}, {"error_0_90_ps", code / 2 / ps}});
}

TEST_CASE(frame_loads)
{
    const Outcome result = run_frame(write_frame(rounded), {"--ctrl", "q2", "--bus", "bus", "--count", "q0,q1,q2",
                                                            "--to", seconds(base + cycles * period)});
    expect_figures(result, {{"code_margin_ps", 4 * period / ps + period / 4 / ps - 200},
                            {"frame_setup_ps", period / 4 / ps - 55}, {"frame_hold_ps", 40}, {"frames", 2}});
}

// ---------------------------------------------------------------------------
// Faults
// ---------------------------------------------------------------------------

TEST_CASE(fault_frame)
{
    const std::string path = write_frame(rounded);
    expect_fault(run_frame(path, {"--ctrl", "q2"}), 2, "--ctrl needs --bus, --count and --to");
    expect_fault(run_kpmeas({"frame", "--waves", path, "--out", "out0,out1,out2,out3", "--vdd", "0.7", "--period",
                             seconds(period), "--from", seconds(base - period / 4), "--cycles", "2"}),
                 1, "at least three cycles are needed");
    expect_fault(run_frame(path, {"--ctrl", "q3", "--bus", "bus", "--count", "q0", "--to", "1e-8"}), 1,
                 "no column 'q3'");
    expect_fault(run_frame(case_file("kpmeas_rotator_garbled.txt")), 1, "kpmeas_rotator_garbled.txt");
}

// out2's pulse of cycle 9 is lost: one wrong window, and the intervals that
// need that rise are left out, so the others still read half a code
TEST_CASE(frame_lost_pulse)
{
    const double half = code / 2 / ps;
    expect_figures(run_frame(write_frame(rounded, false, true)),
                   {{"extra_edges", 1}, {"missing_edges", 1}, {"error_0_90_ps", half}, {"error_90_180_ps", half},
                    {"error_180_270_ps", half}, {"error_270_360_ps", half}, {"moved_periods", 2}});
}

TEST_CASE(fault_frame_dead_output)
{
    const std::string path = scratch("frame_dead.txt");
    // out3 pulses once, before the first window, and then stays low
    std::array<std::vector<double>, 4> rises, falls;
    rises[3] = {12 * ps};
    falls[3] = {40 * ps};
    for (int n = 0; n < cycles + 2; ++n) {
        for (int k = 0; k < 4; ++k) {
            if (k == 3)
                continue;
            rises[k].push_back(base + n * period + k * period / 4);
            falls[k].push_back(base + n * period + k * period / 4 + period / 2);
        }
    }
    write_table(path, {"v(out0)", "v(out1)", "v(out2)", "v(out3)"},
                {Signal(rises[0], falls[0]), Signal(rises[1], falls[1]), Signal(rises[2], falls[2]),
                 Signal(rises[3], falls[3])},
                base + (cycles + 3) * period);
    expect_fault(run_frame(path), 1, "out3 has no rising edge in any of the 24 cycles");
}
