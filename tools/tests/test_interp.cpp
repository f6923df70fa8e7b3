// ---------------------------------------------------------------------------
// test_interp.cpp      interpolator sweep cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <cstdio>
#include <fstream>

using namespace kptest;

namespace {

constexpr double period     = 312.5 * ps;
constexpr double first_edge = 100 * ps;
constexpr double base       = 40 * ps;
constexpr int    lead       = 3;
constexpr int    hold       = 2;

// ---------------------------------------------------------------------------
// Synthetic sweep
// ---------------------------------------------------------------------------

// tap rises every period and s rises 40 ps plus the code's delay after it.
// The first edge of each held code, and the lead cycles, carry 3 ps more
// than the code before, so a measurement of the wrong edge shows. The
// skipped cycle has no s pulse.
std::string write_sweep(const std::string& file, const std::vector<double>& delays, int skipped = -1,
                        int code_hold = hold, int last_hold = hold)
{
    std::vector<double> schedule(lead, 3 * ps);
    for (std::size_t code = 0; code < delays.size(); ++code) {
        const int held = code + 1 < delays.size() ? code_hold : last_hold;
        for (int edge = 0; edge + 1 < held; ++edge)
            schedule.push_back((code > 0 ? delays[code - 1] : 0) + 3 * ps);
        schedule.push_back(delays[code]);
    }
    schedule.push_back(3 * ps);

    std::vector<double> tap_rises, tap_falls, out_rises, out_falls;
    for (std::size_t n = 0; n < schedule.size(); ++n) {
        tap_rises.push_back(first_edge + n * period);
        tap_falls.push_back(tap_rises.back() + period / 2);
        if (static_cast<int>(n) == skipped)
            continue;
        out_rises.push_back(tap_rises.back() + base + schedule[n]);
        out_falls.push_back(out_rises.back() + period / 2);
    }
    const std::string path = scratch(file);
    write_table(path, {"v(tap0)", "v(s)"}, {Signal(tap_rises, tap_falls), Signal(out_rises, out_falls)},
                first_edge + (schedule.size() + 1) * period);
    return path;
}

Outcome run_interp(const std::string& path, std::size_t codes, const std::string& hold_text = "2",
                   const std::vector<std::string>& extra = {})
{
    char from[32];
    std::snprintf(from, sizeof from, "%.6e", first_edge + (lead - 0.5) * period);
    std::vector<std::string> arguments = {"interp", "--waves", path, "--tap", "tap0", "--out", "s", "--vdd", "0.7",
                                          "--from", from, "--codes", std::to_string(codes), "--hold", hold_text};
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run_kpmeas(arguments);
}

void expect_sweep(const std::vector<double>& delays_ps, double inl, double step_min, double step_max)
{
    std::vector<double> delays;
    for (double delay : delays_ps)
        delays.push_back(delay * ps);
    const Outcome result = run_interp(write_sweep("sweep.txt", delays), delays.size());
    check(result.status == 0, "interp failed: " + result.err);
    for (std::size_t code = 0; code < delays.size(); ++code) {
        char name[32];
        std::snprintf(name, sizeof name, "code_%02zu_ps", code);
        check_near(result.figure(name), delays_ps[code] - delays_ps[0], 1e-3, name);
    }
    check_near(result.figure("inl_ps"), inl, 1e-3, "inl_ps");
    check_near(result.figure("step_min_ps"), step_min, 1e-3, "step_min_ps");
    check_near(result.figure("step_max_ps"), step_max, 1e-3, "step_max_ps");
    check_near(result.figure("step_mean_ps"), (delays_ps.back() - delays_ps.front()) / (delays_ps.size() - 1), 1e-3,
               "step_mean_ps");
    check_near(result.figure("codes"), static_cast<double>(delays.size()), 0, "codes");
}

}  // namespace

// ---------------------------------------------------------------------------
// Known answers
// ---------------------------------------------------------------------------

TEST_CASE(interp_known)
{
    expect_sweep({0, 2.5, 5, 7.5, 10}, 0, 2.5, 2.5);
}

// Steps of 1 then 3 ps, and 3 then 1 ps: INL 1.5 ps either way
TEST_CASE(interp_step_low_first)
{
    expect_sweep({0, 1, 4, 7, 10}, 1.5, 1, 3);
}

TEST_CASE(interp_step_low_last)
{
    expect_sweep({0, 3, 6, 9, 10}, 1.5, 1, 3);
}

// The larger bow late by 2 ps, then early by 2 ps, beside 1 ps the other way
TEST_CASE(interp_bow_early)
{
    expect_sweep({0, 4.5, 5, 6.5, 10}, 2, 0.5, 4.5);
}

TEST_CASE(interp_bow_late)
{
    expect_sweep({0, 3.5, 5, 5.5, 10}, 2, 0.5, 4.5);
}

// One edge a code and two for the last, whose first edge reads 10.5 ps
TEST_CASE(interp_last_hold)
{
    const std::string path = write_sweep("sweep.txt", {0, 2.5 * ps, 5 * ps, 7.5 * ps, 10 * ps}, -1, 1, 2);
    const Outcome result = run_interp(path, 5, "1", {"--last-hold", "2"});
    check(result.status == 0, "interp failed: " + result.err);
    check_near(result.figure("code_01_ps"), 2.5, 1e-3, "code_01_ps");
    check_near(result.figure("code_04_ps"), 10, 1e-3, "code_04_ps");
    check_near(result.figure("inl_ps"), 0, 1e-3, "inl_ps");
    expect_fault(run_interp(path, 5, "1", {"--last-hold", "4"}), 1, "too few tap edges after the start (7, need 8)");
}

// Delays of 2, 3.5 and 9 ps on the 40 ps base
TEST_CASE(interp_table)
{
    const std::string path = write_sweep("sweep.txt", {2 * ps, 3.5 * ps, 9 * ps});
    const std::string table = scratch("interp.tsv");
    const Outcome result = run_interp(path, 3, "2", {"--table", table});
    check(result.status == 0, "interp failed: " + result.err);
    check_near(result.figure("step_mean_ps"), 3.5, 1e-3, "step_mean_ps");

    std::ifstream file(table);
    std::string line;
    std::getline(file, line);
    check(line == "code\tdelay_s", "table header: " + line);
    const double expected[] = {42, 43.5, 49};
    for (int code = 0; code < 3; ++code) {
        int number = -1;
        double delay = 0;
        check(std::getline(file, line) && std::sscanf(line.c_str(), "%d %lf", &number, &delay) == 2,
              "table row " + std::to_string(code) + ": " + line);
        check(number == code, "table code: " + line);
        check_near(delay / ps, expected[code], 1e-3, "table delay of code " + std::to_string(code));
    }
    check(!std::getline(file, line), "table has more rows than codes: " + line);
}

// ---------------------------------------------------------------------------
// Faults
// ---------------------------------------------------------------------------

TEST_CASE(fault_interp_edges)
{
    const std::string path = write_sweep("sweep.txt", {0, 2.5 * ps, 5 * ps});
    expect_fault(run_interp(path, 5), 1, "too few tap edges after the start (7, need 10)");
    expect_fault(run_kpmeas({"interp", "--waves", path, "--tap", "tap0", "--out", "tap0_late", "--vdd", "0.7",
                             "--from", "0", "--codes", "2", "--hold", "1"}),
                 1, "no column 'tap0_late'");
}

// s misses the measured cycle of code 1, and then of code 2
TEST_CASE(fault_interp_late_out)
{
    expect_fault(run_interp(write_sweep("sweep.txt", {0, 2.5 * ps, 5 * ps}, lead + 3), 3), 1,
                 "the out edge of code 1 comes after the next tap edge");
    expect_fault(run_interp(write_sweep("sweep.txt", {0, 2.5 * ps, 5 * ps}, lead + 5), 3), 1,
                 "the out edge of code 2 comes after the next tap edge");
}

TEST_CASE(fault_interp_call)
{
    const std::string path = write_sweep("sweep.txt", {0, 2.5 * ps, 5 * ps});
    expect_fault(run_interp(path, 1), 2, "--codes must be at least 2");
    expect_fault(run_interp(path, 3, "1.5"), 2, "--hold takes a whole number");
    expect_fault(run_interp(path, 3, "0"), 2, "--hold must be positive");
}
