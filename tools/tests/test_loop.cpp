// ---------------------------------------------------------------------------
// test_loop.cpp        DLL loop measurement cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <cmath>
#include <numeric>

using namespace kptest;

namespace {

constexpr double period     = 312.5 * ps;
constexpr double first_edge = 100 * ps;
constexpr double arm        = 1.2e-9;
constexpr int    idle       = 4;

// ---------------------------------------------------------------------------
// Synthetic loop
// ---------------------------------------------------------------------------

// in_n rises half a period plus skew after in_p, and line_out rises errors[k]
// after in_n. The four cycles before arm are 60 ps early, and a measurement
// that ignores arm reads a start error of 60 ps. Those four cycles can also
// be given another period, as a start-up transient would.
std::string write_loop(const std::string& file, const std::vector<double>& errors, double skew = 0.0,
                       double idle_period = period)
{
    const int cycles = idle + static_cast<int>(errors.size()) + 1;
    std::vector<double> start_rises, start_falls, ref_rises, ref_falls, line_rises, line_falls;
    for (int n = 0; n < cycles; ++n) {
        const double start = n < idle ? first_edge + idle * period - (idle - n) * idle_period
                                      : first_edge + n * period;
        start_rises.push_back(start);
        start_falls.push_back(start + period / 2);
        ref_rises.push_back(start + period / 2 + skew);
        ref_falls.push_back(start + period + skew);
        if (n + 1 == cycles)
            continue;
        const double error = n < idle ? -60 * ps : errors[n - idle];
        line_rises.push_back(ref_rises.back() + error);
        line_falls.push_back(line_rises.back() + period / 2);
    }
    check(line_rises[idle - 1] < arm && line_rises[idle] > arm, "arm must fall between cycles 3 and 4");

    const std::string path = scratch(file);
    write_table(path, {"v(in_p)", "v(in_n)", "v(xdll.line_out)"},
                {Signal(start_rises, start_falls), Signal(ref_rises, ref_falls), Signal(line_rises, line_falls)},
                first_edge + (cycles + 1) * period);
    return path;
}

Outcome run_loop(const std::string& path, const std::vector<std::string>& extra = {}, double assumed = period)
{
    char period_text[32], arm_text[32];
    std::snprintf(period_text, sizeof period_text, "%.6e", assumed);
    std::snprintf(arm_text, sizeof arm_text, "%.6e", arm);
    std::vector<std::string> arguments = {"loop", "--waves", path, "--ref", "IN_N", "--fb", "xdll.line_out",
                                          "--start", "v(in_p)", "--period", period_text, "--vdd", "0.7",
                                          "--arm", arm_text, "--judged", "32"};
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run_kpmeas(arguments);
}

double mean(const std::vector<double>& values, std::size_t from)
{
    return std::accumulate(values.begin() + static_cast<std::ptrdiff_t>(from), values.end(), 0.0) /
           static_cast<double>(values.size() - from);
}

std::vector<double> alternating(double first, double after_even, double after_odd, std::size_t count)
{
    std::vector<double> errors = {first};
    while (errors.size() < count)
        errors.push_back(errors.back() * (errors.size() % 2 ? after_even : after_odd));
    return errors;
}

// Geometric settling from a start error towards a settled offset
std::vector<double> settling(double start, double offset, double beta, std::size_t count)
{
    std::vector<double> errors;
    for (std::size_t k = 0; k < count; ++k)
        errors.push_back(offset + (start - offset) * std::pow(1 - beta, static_cast<double>(k)));
    return errors;
}

void expect_beta(const std::vector<double>& errors, double beta, std::size_t count, const std::string& file)
{
    const auto result = run_loop(write_loop(file, errors));
    check(result.status == 0, "loop failed: " + result.err);
    check_near(result.figure("beta_count"), static_cast<double>(count), 0, file + " beta_count");
    check_near(result.figure("beta_min"), beta, 0.01, file + " beta_min");
    check_near(result.figure("beta_max"), beta, 0.01, file + " beta_max");
    check_near(result.figure("beta_median"), beta, 0.01, file + " beta_median");
    check_near(result.figure("mean_error_ps"), errors.back() / ps, 0.01, file + " mean_error_ps");
}

// A ramp over the judged window, after eight cycles that fall the other way
Outcome run_ramp(double first, double step, const std::string& file)
{
    std::vector<double> errors;
    for (int k = 0; k < 8; ++k)
        errors.push_back(-20 * ps + step * (8 - k) * 5);
    for (int j = 0; j < 32; ++j)
        errors.push_back(first + step * j);
    const auto result = run_loop(write_loop(file, errors));
    check(result.status == 0, "loop failed: " + result.err);
    return result;
}

void expect_lock(const std::vector<double>& errors, double expected_lock)
{
    const auto result = run_loop(write_loop("lock.txt", errors));
    check(result.status == 0, "loop failed: " + result.err);
    check_near(result.figure("lock_error_ps"), expected_lock / ps, 2e-4, "lock_error_ps");
    check_near(result.figure("mean_error_ps"), mean(errors, errors.size() - 32) / ps, 2e-4, "mean_error_ps");
    check_near(result.figure("start_error_ps"), 20.0, 2e-4, "start_error_ps");
}

}  // namespace

// ---------------------------------------------------------------------------
// Settling and beta
// ---------------------------------------------------------------------------

TEST_CASE(loop_settling)
{
    std::vector<double> errors;
    for (int k = 0; k < 70; ++k)
        errors.push_back(-30 * ps * std::pow(0.8, k));
    const auto result = run_loop(write_loop("settling.txt", errors));
    check(result.status == 0, "loop failed: " + result.err);

    const double judged_mean = mean(errors, 38);
    check_near(result.figure("start_error_ps"), 30.0, 2e-4, "start_error_ps");
    check_near(result.figure("compared_edges"), 70, 0, "compared_edges");
    check_near(result.figure("lock_error_ps"), 30.0 * std::pow(0.8, 38), 2e-4, "lock_error_ps");
    check(result.figure("mean_error_ps") < 0, "a line that is early must give a negative mean_error_ps");
    check_near(result.figure("mean_error_ps"), judged_mean / ps, 2e-4, "mean_error_ps");
    check_near(result.figure("span_ps"), (period / 2 + judged_mean) / ps, 2e-4, "span_ps");
    check_near(result.figure("static_error_ps"), -judged_mean / ps, 2e-4, "static_error_ps");

    // |e - e_inf| >= 4 ps up to k = 9, with e_inf near -0.001 ps
    check_near(result.figure("beta_count"), 10, 0, "beta_count");
    check_near(result.figure("beta_min"), 0.2, 1e-3, "beta_min");
    check_near(result.figure("beta_max"), 0.2, 1e-3, "beta_max");
    check_near(result.figure("beta_median"), 0.2, 1e-3, "beta_median");

    // 30 * 0.8^10 = 3.22 ps is still above 3 ps, 30 * 0.8^11 = 2.58 ps is not
    check_near(result.figure("settle_cycles"), 11, 0, "settle_cycles");
}

TEST_CASE(loop_beta_rising)
{
    // beta 0.2, 0.4, 0.2, 0.4, 0.2 while |e| >= 6 ps
    const auto errors = alternating(-30 * ps, 0.8, 0.6, 50);
    const auto result = run_loop(write_loop("beta.txt", errors), {"--beta-floor", "6"});
    check(result.status == 0, "loop failed: " + result.err);
    check_near(result.figure("beta_count"), 5, 0, "beta_count");
    check_near(result.figure("beta_min"), 0.2, 1e-3, "beta_min");
    check_near(result.figure("beta_max"), 0.4, 1e-3, "beta_max");
    check_near(result.figure("beta_median"), 0.2, 1e-3, "beta_median");
}

TEST_CASE(loop_beta_falling)
{
    // beta 0.4, 0.2, 0.4, 0.2 while |e| >= 7 ps
    const auto errors = alternating(-30 * ps, 0.6, 0.8, 50);
    const auto result = run_loop(write_loop("beta.txt", errors), {"--beta-floor", "7"});
    check(result.status == 0, "loop failed: " + result.err);
    check_near(result.figure("beta_count"), 4, 0, "beta_count");
    check_near(result.figure("beta_min"), 0.2, 1e-3, "beta_min");
    check_near(result.figure("beta_max"), 0.4, 1e-3, "beta_max");
    check_near(result.figure("beta_median"), 0.3, 1e-3, "beta_median");
}

// About the settled error, 0.3 towards a 2 ps offset reads 0.3, where a ratio
// of raw errors reads about 0.24. The beta floor applies to e - e_inf, so the
// counts differ from those of a floor on e.
TEST_CASE(loop_beta_offset_late)
{
    expect_beta(settling(-20 * ps, 2 * ps, 0.3, 60), 0.3, 5, "late_fast.txt");
    expect_beta(settling(-20 * ps, 2 * ps, 0.1, 100), 0.1, 17, "late_slow.txt");
}

TEST_CASE(loop_beta_offset_early)
{
    expect_beta(settling(-20 * ps, -2 * ps, 0.3, 60), 0.3, 5, "early_fast.txt");
    expect_beta(settling(-20 * ps, -2 * ps, 0.1, 100), 0.1, 15, "early_slow.txt");

    const auto help = run_kpmeas({"help"});
    check_contains(help.out, "beta = 1 - (e(k+1) - e_inf)/(e(k) - e_inf)", "help text");
    check_contains(help.out, "the settled error e_inf", "help text");
}

// ---------------------------------------------------------------------------
// Drift over the judged window
// ---------------------------------------------------------------------------

// 0.1 ps a cycle over 32 judged cycles moves the error by 3.1 ps.
TEST_CASE(loop_drift_rising)
{
    const auto result = run_ramp(-3 * ps, 0.1 * ps, "rising.txt");
    check_near(result.figure("drift_ps"), 3.1, 2e-4, "drift_ps");
    check_near(result.figure("mean_error_ps"), -3 + 0.1 * 15.5, 2e-4, "mean_error_ps");
}

TEST_CASE(loop_drift_falling)
{
    const auto result = run_ramp(2 * ps, -0.05 * ps, "falling.txt");
    check_near(result.figure("drift_ps"), -1.55, 2e-4, "drift_ps");
}

// A 5 ps start puts the settling limit on its 1 ps floor. Edge 7 is above the
// beta floor, but its successor lies in the judged window.
TEST_CASE(loop_settle_floor)
{
    std::vector<double> errors(40, 0.3 * ps);
    errors[0] = -5 * ps;
    errors[1] = -2 * ps;
    errors[7] = 4.5 * ps;
    errors[8] = 0.6 * ps;
    const auto result = run_loop(write_loop("floor.txt", errors));
    check(result.status == 0, "loop failed: " + result.err);
    check_near(result.figure("settle_cycles"), 8, 0, "settle_cycles");
    check_near(result.figure("beta_count"), 1, 0, "beta_count");
    check_near(result.figure("start_error_ps"), 5.0, 2e-4, "start_error_ps");
}

// ---------------------------------------------------------------------------
// Static error and span
// ---------------------------------------------------------------------------

// in_n lags by 0.6 ps, and the span differs from the phase error by as much.
TEST_CASE(loop_static_late)
{
    std::vector<double> errors(40, 1.1 * ps);
    errors[0] = -20 * ps;
    const auto result = run_loop(write_loop("late.txt", errors, 0.6 * ps));
    check(result.status == 0, "loop failed: " + result.err);
    check_near(result.figure("span_ps"), 156.25 + 1.7, 2e-4, "span_ps");
    check_near(result.figure("static_error_ps"), 1.7, 2e-4, "static_error_ps");
    check_near(result.figure("mean_error_ps"), 1.1, 2e-4, "mean_error_ps");
    check_near(result.figure("lock_error_ps"), 1.1, 2e-4, "lock_error_ps");
    check_near(result.figure("start_error_ps"), 20.0, 2e-4, "start_error_ps");
    check_near(result.figure("beta_count"), 1, 0, "beta_count");
    check(!result.figures.count("beta_min"), "beta_min must not be printed for one cycle");
    check_near(result.figure("drift_ps"), 0.0, 2e-4, "drift_ps of a flat error");
    check_near(result.figure("settle_cycles"), 1, 0, "settle_cycles");
}

TEST_CASE(loop_static_early)
{
    std::vector<double> errors(40, -2.3 * ps);
    errors[0] = 20 * ps;
    const auto result = run_loop(write_loop("early.txt", errors, 0.6 * ps));
    check(result.status == 0, "loop failed: " + result.err);
    check_near(result.figure("span_ps"), 156.25 - 1.7, 2e-4, "span_ps");
    check_near(result.figure("static_error_ps"), 1.7, 2e-4, "static_error_ps");
    check_near(result.figure("mean_error_ps"), -2.3, 2e-4, "mean_error_ps");
    check_near(result.figure("lock_error_ps"), 2.3, 2e-4, "lock_error_ps");

    // 2.3 ps stays above 10 % of 20 ps
    check_near(result.figure("settle_cycles"), 40, 0, "settle_cycles");
}

// ---------------------------------------------------------------------------
// Lock error picks the worst of the judged window
// ---------------------------------------------------------------------------

// The judged window of 40 compared edges starts at k = 8. Edge 7 carries a
// larger error to catch a window that starts one edge early.
TEST_CASE(loop_lock_late_worst)
{
    std::vector<double> errors(40, 0.3 * ps);
    errors[0]  = -20 * ps;
    errors[7]  = 6 * ps;
    errors[8]  = 2.5 * ps;
    errors[39] = -1.9 * ps;
    expect_lock(errors, 2.5 * ps);
}

TEST_CASE(loop_lock_early_worst)
{
    std::vector<double> errors(40, 0.3 * ps);
    errors[0]  = -20 * ps;
    errors[7]  = -6 * ps;
    errors[8]  = 1.9 * ps;
    errors[39] = -2.5 * ps;
    expect_lock(errors, 2.5 * ps);
}

// ---------------------------------------------------------------------------
// Loop faults
// ---------------------------------------------------------------------------

TEST_CASE(fault_few_compared)
{
    const auto enough = run_loop(write_loop("enough.txt", std::vector<double>(33, 1 * ps)));
    check(enough.status == 0, "33 compared edges must be enough for 32 judged: " + enough.err);

    const auto result = run_loop(write_loop("few.txt", std::vector<double>(32, 1 * ps)));
    expect_fault(result, 1, "too few fb edges after arm (32, need 33)");
    check_contains(result.err, "few.txt", "stderr");
}

TEST_CASE(fault_ref_period)
{
    const std::string path = write_loop("period.txt", std::vector<double>(40, 1 * ps));
    const auto near = run_loop(path, {}, 315 * ps);
    check(near.status == 0, "a period 0.8 % off must pass: " + near.err);

    expect_fault(run_loop(path, {}, 320 * ps), 1, "more than 1 %");
    expect_fault(run_loop(path, {}, 156.25 * ps), 1, "more than 1 %");
}

TEST_CASE(loop_period_after_arm)
{
    // Four idle cycles of 250 ps put the mean over every ref edge 1.8 % short,
    // and only the edges after arm hold the input period.
    const auto result = run_loop(write_loop("idle.txt", std::vector<double>(40, 1 * ps), 0.0, 250 * ps));
    check(result.status == 0, "edges before arm must not set the period: " + result.err);
    check_near(result.figure("start_error_ps"), 1.0, 2e-4, "start_error_ps");
}

TEST_CASE(fault_absent_column)
{
    const std::string path = write_loop("absent.txt", std::vector<double>(40, 1 * ps));
    auto arguments = std::vector<std::string>{"loop", "--waves", path, "--ref", "in_n", "--fb", "line_out",
                                              "--start", "in_p", "--period", "312.5e-12", "--vdd", "0.7",
                                              "--arm", "1.2e-9", "--judged", "32"};
    expect_fault(run_kpmeas(arguments), 1, "absent.txt:1: no column 'line_out'");
}
