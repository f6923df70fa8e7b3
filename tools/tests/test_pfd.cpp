// ---------------------------------------------------------------------------
// test_pfd.cpp         detector charge, pulse width and arming cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <cstdio>
#include <map>

using namespace kptest;

namespace {

constexpr double period     = 312.5 * ps;
constexpr double first_edge = 200 * ps;
constexpr double cloop      = 140e-15;
constexpr int    cycles     = 16;

std::string text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.9e", value);
    return buffer;
}

// ---------------------------------------------------------------------------
// Synthetic detector runs
// ---------------------------------------------------------------------------

// Up is 61 + offset/2 ps wide and dn 59.5 - offset/2, so the width
// difference is 1.5 ps plus the offset. vctrl starts at vdd/2 and moves by
// charge/cloop each cycle. `missing` drops the dn pulse of that cycle.
std::string write_run(const std::string& file, int offset, double charge, int missing = -1)
{
    std::vector<double> up_rises, up_falls, dn_rises, dn_falls;
    for (int n = 0; n < cycles; ++n) {
        const double rise = first_edge + n * period + 10 * ps;
        up_rises.push_back(rise);
        up_falls.push_back(rise + (61 + offset / 2.0) * ps);
        if (n == missing)
            continue;
        dn_rises.push_back(rise);
        dn_falls.push_back(rise + (59.5 - offset / 2.0) * ps);
    }
    const double slope = charge / cloop / period;
    const std::string path = scratch(file);
    write_columns(path,
                  {logic("v(up)", Signal(up_rises, up_falls)), logic("v(dn)", Signal(dn_rises, dn_falls)),
                   {"v(vctrl)", [slope](double time) { return vdd / 2 + slope * time; }, {}}},
                  first_edge + (cycles + 0.5) * period);
    return path;
}

Outcome run_pfd(const std::map<int, double>& charges, int missing_at = 99)
{
    std::string files, offsets;
    for (const auto& [offset, charge] : charges) {
        files += (files.empty() ? "" : ",") +
                 write_run("run" + std::to_string(offset + 100) + ".txt", offset, charge * 1e-15,
                           offset == missing_at ? 9 : -1);
        offsets += (offsets.empty() ? "" : ",") + std::to_string(offset);
    }
    return run_kpmeas({"pfd", "--waves", files, "--offsets", offsets, "--vdd", "0.7", "--from",
                       text(first_edge + 5.5 * period), "--to", text(first_edge + 13.5 * period), "--cycles", "8",
                       "--cloop", text(cloop), "--start-v", "0.35"});
}

const std::map<int, double> charges = {{-40, -0.37}, {-10, -0.106}, {-2, -0.026}, {0, -0.006},
                                       {2, 0.014},   {10, 0.094},   {40, 0.39}};

}  // namespace

// Slope 0.01 fC/ps from -10 to 10, 0.01 from -2 to 2 and 0.0095 from -40 to
// 40, with zero charge at 0.6 ps.
TEST_CASE(pfd_known)
{
    const auto result = run_pfd(charges);
    check(result.status == 0, "pfd failed: " + result.err);
    for (const auto& [offset, charge] : charges) {
        const std::string tag = offset < 0 ? "m" + std::to_string(-offset)
                                           : offset > 0 ? "p" + std::to_string(offset) : "0";
        check_near(result.figure("charge_" + tag + "_fc"), charge, 1e-4, "charge_" + tag + "_fc");
        check_near(result.figure("width_diff_" + tag + "_ps"), 1.5 + offset, 1e-3, "width_diff_" + tag + "_ps");
    }
    check_near(result.figure("sign_ok"), 1, 0, "sign_ok");
    check_near(result.figure("gain_fc_per_ps"), 0.01, 1e-5, "gain_fc_per_ps");
    check_near(result.figure("gain_near_zero_ratio"), 1.0, 1e-3, "gain_near_zero_ratio");
    check_near(result.figure("gain_40_ratio"), 0.95, 1e-3, "gain_40_ratio");
    check_near(result.figure("offset_ps"), 0.6, 1e-3, "offset_ps");
    check_near(result.figure("reset_up_ps"), 61, 0.01, "reset_up_ps");
    check_near(result.figure("reset_dn_ps"), 59.5, 0.01, "reset_dn_ps");
}

// A charge of the wrong sign at 2 ps moves the zero crossing past it.
TEST_CASE(pfd_wrong_sign)
{
    auto bent = charges;
    bent[2] = -0.001;
    const auto result = run_pfd(bent);
    check(result.status == 0, "pfd failed: " + result.err);
    check_near(result.figure("sign_ok"), 0, 0, "sign_ok");
    check_near(result.figure("offset_ps"), 2 + 8 * 0.001 / 0.095, 1e-3, "offset_ps");
}

TEST_CASE(fault_pfd)
{
    auto short_list = charges;
    short_list.erase(40);
    expect_fault(run_pfd(short_list), 1, "offset 40 ps was not run");
    auto no_zero = charges;
    no_zero.erase(0);
    expect_fault(run_pfd(no_zero), 1, "offset 0 ps was not run");
    expect_fault(run_pfd(charges, 10), 1, "7 dn pulses in 8 judged cycles");

    auto negative = charges;
    for (auto& entry : negative)
        entry.second = -1 - entry.first * 1e-3;
    expect_fault(run_pfd(negative), 1, "does not rise through zero");

    const std::string path = write_run("start.txt", 0, 0.0);
    expect_fault(run_kpmeas({"pfd", "--waves", path, "--offsets", "0", "--vdd", "0.7", "--from", "1e-9", "--to",
                             "3e-9", "--cycles", "7", "--cloop", "1e-13", "--start-v", "0.2"}),
                 1, "vctrl started at 0.3500 V, not 0.2000 V");
    expect_fault(run_kpmeas({"pfd", "--waves", path + "," + path, "--offsets", "0", "--vdd", "0.7", "--from", "0",
                             "--to", "1e-9", "--cycles", "3", "--cloop", "1e-13"}),
                 2, "--offsets takes as many as --waves");
}

// ---------------------------------------------------------------------------
// Arming
// ---------------------------------------------------------------------------

namespace {

// ref rises every period. One up pulse comes before the arming edge, then
// the pulses `first` and `second` ps after it, dn first when dn_first.
Outcome run_arming(const std::string& file, bool dn_first, double first, double second)
{
    std::vector<double> ref_rises, ref_falls;
    for (int n = 0; n < 8; ++n) {
        ref_rises.push_back(first_edge + n * period);
        ref_falls.push_back(first_edge + (n + 0.5) * period);
    }
    const double arming = first_edge + 3 * period;
    const std::vector<double> early = {first_edge + 1.2 * period}, early_fall = {first_edge + 1.4 * period};
    const std::vector<double> a = {arming + first * ps}, a_fall = {arming + (first + 40) * ps};
    const std::vector<double> b = {arming + second * ps}, b_fall = {arming + (second + 40) * ps};

    std::vector<double> up_rises = early, up_falls = early_fall;
    up_rises.insert(up_rises.end(), (dn_first ? b : a).begin(), (dn_first ? b : a).end());
    up_falls.insert(up_falls.end(), (dn_first ? b_fall : a_fall).begin(), (dn_first ? b_fall : a_fall).end());
    const Signal dn = dn_first ? Signal(a, a_fall) : Signal(b, b_fall);

    const std::string path = scratch(file);
    write_table(path, {"v(ref)", "v(up)", "v(dn)"}, {Signal(ref_rises, ref_falls), Signal(up_rises, up_falls), dn},
                first_edge + 8 * period);
    return run_kpmeas({"arming", "--waves", path, "--vdd", "0.7", "--after", text(first_edge + 2.6 * period)});
}

}  // namespace

TEST_CASE(arming_dn_first)
{
    const auto result = run_arming("dn.txt", true, 14, 37);
    check(result.status == 0, "arming failed: " + result.err);
    check_near(result.figure("arm_pulses_before"), 1, 0, "arm_pulses_before");
    check_near(result.figure("arm_first_dn"), 1, 0, "arm_first_dn");
    check_near(result.figure("arm_first_delay_ps"), 14, 0.05, "arm_first_delay_ps");
}

TEST_CASE(arming_up_first)
{
    const auto result = run_arming("up.txt", false, 23, 52);
    check(result.status == 0, "arming failed: " + result.err);
    check_near(result.figure("arm_first_dn"), 0, 0, "arm_first_dn");
    check_near(result.figure("arm_first_delay_ps"), 23, 0.05, "arm_first_delay_ps");
}

TEST_CASE(fault_arming)
{
    run_arming("late.txt", true, 14, 37);
    const std::string path = scratch("late.txt");
    expect_fault(run_kpmeas({"arming", "--waves", path, "--vdd", "0.7", "--after", text(first_edge + 7.5 * period)}),
                 1, "no ref edge after arm");
    expect_fault(run_kpmeas({"arming", "--waves", path, "--vdd", "0.7", "--after", text(first_edge + 5.5 * period)}),
                 1, "no up or no dn pulse after arming");
}
