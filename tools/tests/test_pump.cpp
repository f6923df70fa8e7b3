// ---------------------------------------------------------------------------
// test_pump.cpp        pump current, match, drift and preset cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

using namespace kptest;

namespace {

std::string text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.9e", value);
    return buffer;
}

// ---------------------------------------------------------------------------
// Synthetic DC sweeps
// ---------------------------------------------------------------------------

// vctrl from 0.07 to 0.63 V in 7 mV steps. Up and dn carry `base` but where
// the bumps say otherwise, and the dn file holds the source's current, with
// its sign turned.
std::string write_sweep(const std::string& file, double base, const std::map<int, double>& bumps, double sign)
{
    std::ostringstream rows;
    rows << " v-sweep           i(Vctrl)\n";
    for (int step = 0; step <= 80; ++step) {
        const auto bump = bumps.find(step);
        const double current = bump == bumps.end() ? base : bump->second;
        char line[64];
        std::snprintf(line, sizeof line, " %.10e  %.10e\n", 0.07 + 0.007 * step, sign * current);
        rows << line;
    }
    const std::string path = scratch(file);
    write_text(path, rows.str());
    return path;
}

Outcome run_pump(const std::string& up, const std::string& dn, const std::string& table)
{
    return run_kpmeas({"pump", "--up", up, "--dn", dn, "--vdd", "0.7", "--lock", "0.3,0.7", "--control", "0.2,0.8",
                       "--table", table});
}

}  // namespace

// Setting 0 mismatches most at 0.21 V (20.2 against 20 uA) and less at
// 0.49 V, setting 1 the other way round. Step 10 (0.14 V) has the dn
// current 5 % low in both, which only the control window sees.
TEST_CASE(pump_known)
{
    const std::string up0 = write_sweep("up0.txt", 20e-6, {{20, 20.2e-6}, {60, 20.1e-6}}, 1);
    const std::string dn0 = write_sweep("dn0.txt", 20e-6, {{10, 19e-6}}, -1);
    const std::string up1 = write_sweep("up1.txt", 40e-6, {{20, 40.2e-6}, {60, 40.4e-6}}, 1);
    const std::string dn1 = write_sweep("dn1.txt", 40e-6, {{10, 38e-6}}, -1);
    const std::string table = scratch("pump.tsv");
    const auto result = run_pump(up0 + "," + up1, dn0 + "," + dn1, table);
    check(result.status == 0, "pump failed: " + result.err);

    check_near(result.figure("iup_s0_ua"), 20, 1e-3, "iup_s0_ua");
    check_near(result.figure("idn_s1_ua"), 40, 1e-3, "idn_s1_ua");
    check_near(result.figure("iup_flat_s0_pct"), 1.0, 0.005, "iup_flat_s0_pct");
    check_near(result.figure("idn_flat_s0_pct"), 5.0, 0.005, "idn_flat_s0_pct");
    check_near(result.figure("iup_flat_s1_pct"), 1.0, 0.005, "iup_flat_s1_pct");
    check_near(result.figure("match_lock_s0_pct"), 0.2 / 20.1 * 100, 0.005, "match_lock_s0_pct");
    check_near(result.figure("match_lock_s0_at_v"), 0.21, 1e-4, "match_lock_s0_at_v");
    check_near(result.figure("match_lock_s1_pct"), 0.4 / 40.2 * 100, 0.005, "match_lock_s1_pct");
    check_near(result.figure("match_lock_s1_at_v"), 0.49, 1e-4, "match_lock_s1_at_v");
    check_near(result.figure("match_control_s0_pct"), 1.0 / 19.5 * 100, 0.005, "match_control_s0_pct");
    check_near(result.figure("match_control_s0_at_v"), 0.14, 1e-4, "match_control_s0_at_v");

    // control window 0.14 to 0.56 V, 61 points a setting
    std::ifstream file(table);
    std::string line;
    std::getline(file, line);
    check(line == "setting\tvctrl_v\ti_up_a\ti_dn_a", "table header: " + line);
    int rows = 0, setting = 0;
    double vctrl = 0, up = 0, dn = 0;
    while (std::getline(file, line)) {
        check(std::sscanf(line.c_str(), "%d %lf %lf %lf", &setting, &vctrl, &up, &dn) == 4, "table row: " + line);
        if (rows == 0)
            check(setting == 0 && std::abs(vctrl - 0.14) < 1e-6 && std::abs(dn - 19e-6) < 1e-12,
                  "first table row: " + line);
        ++rows;
    }
    check(rows == 122, "table rows: " + std::to_string(rows));
    check(setting == 1 && std::abs(vctrl - 0.56) < 1e-6 && std::abs(up - 40e-6) < 1e-12, "last table row: " + line);
}

TEST_CASE(fault_pump)
{
    const std::string up = write_sweep("up.txt", 20e-6, {}, 1);
    const std::string table = scratch("pump.tsv");
    expect_fault(run_pump(up, write_sweep("wrong.txt", 20e-6, {}, 1), table), 1, "pump current has the wrong sign");

    std::string shifted = "v-sweep i(Vctrl)\n";
    for (int step = 0; step <= 80; ++step)
        shifted += text(0.0701 + 0.007 * step) + " -2e-5\n";
    write_text(scratch("shifted.txt"), shifted);
    expect_fault(run_pump(up, scratch("shifted.txt"), table), 1, "vctrl point differs");

    write_text(scratch("short.txt"), "v-sweep i(Vctrl)\n0.07 -2e-5\n0.077\n");
    expect_fault(run_pump(up, scratch("short.txt"), table), 1, "short.txt:3:");
    expect_fault(run_pump(up, scratch("absent.txt"), table), 1, "cannot open");
    expect_fault(run_pump(up + "," + up, write_sweep("dn.txt", 20e-6, {}, -1), table), 2, "--dn takes as many");
}

// ---------------------------------------------------------------------------
// Pulsed drift
// ---------------------------------------------------------------------------

namespace {

constexpr double period = 312.5 * ps;
constexpr double cloop  = 140e-15;

// Icp 40 uA at setting 1.
std::string write_pump_table()
{
    const std::string path = scratch("pump.tsv");
    write_text(path,
               "setting vctrl_v i_up_a i_dn_a\n"
               "0 0.30 2.0e-5 2.0e-5\n0 0.40 2.0e-5 2.0e-5\n"
               "1 0.30 4.1e-5 3.9e-5\n1 0.40 4.1e-5 3.9e-5\n");
    return path;
}

// vctrl starts at its level and moves by drift every period.
std::string write_level(const std::string& file, double start, double drift)
{
    const std::string path = scratch(file);
    write_columns(path, {{"v(vctrl)", [start, drift](double time) { return start + drift * time / period; }, {}}},
                  20 * period);
    return path;
}

Outcome run_pulsed(const std::vector<double>& drifts, double start_30 = 0.21)
{
    const std::string files = write_level("v30.txt", start_30, drifts[0]) + "," +
                              write_level("v50.txt", 0.35, drifts[1]) + "," + write_level("v70.txt", 0.49, drifts[2]);
    return run_kpmeas({"pulsed", "--waves", files, "--levels", "0.3,0.5,0.7", "--vdd", "0.7", "--from",
                       text(4 * period), "--to", text(16 * period), "--cycles", "12", "--cloop", text(cloop),
                       "--period", text(period), "--pump", write_pump_table(), "--setting", "1"});
}

}  // namespace

// 0.2 mV a cycle on 140 fF is 28 aC, or 0.7 ps of 40 uA.
TEST_CASE(pulsed_worst_first)
{
    const auto result = run_pulsed({-0.3e-3, 0.2e-3, 0.1e-3});
    check(result.status == 0, "pulsed failed: " + result.err);
    check_near(result.figure("drift_s1_mv"), 0.2, 1e-4, "drift_s1_mv");
    check_near(result.figure("offset_current_s1_ua"), 0.2e-3 * cloop / period * 1e6, 1e-4, "offset_current_s1_ua");
    check_near(result.figure("offset_s1_ps"), 0.7, 1e-3, "offset_s1_ps");
    check_near(result.figure("offset_worst_s1_ps"), -1.05, 1e-3, "offset_worst_s1_ps");
    check_near(result.figure("offset_s1_v30_ps"), -1.05, 1e-3, "offset_s1_v30_ps");
    check_near(result.figure("offset_s1_v70_ps"), 0.35, 1e-3, "offset_s1_v70_ps");
}

TEST_CASE(pulsed_worst_last)
{
    const auto result = run_pulsed({0.1e-3, -0.2e-3, 0.3e-3});
    check(result.status == 0, "pulsed failed: " + result.err);
    check_near(result.figure("offset_s1_ps"), -0.7, 1e-3, "offset_s1_ps");
    check_near(result.figure("offset_worst_s1_ps"), 1.05, 1e-3, "offset_worst_s1_ps");
}

TEST_CASE(fault_pulsed)
{
    expect_fault(run_pulsed({0.1e-3, 0.2e-3, 0.3e-3}, 0.35), 1, "vctrl started at 0.3500 V, not 0.3 of vdd");
    expect_fault(run_kpmeas({"pulsed", "--waves", "a,b", "--levels", "0.3,0.7", "--vdd", "0.7", "--from", "0", "--to",
                             "1", "--cycles", "1", "--cloop", "1", "--period", "1", "--pump", "p", "--setting", "1"}),
                 2, "--levels must include 0.5");
    expect_fault(run_kpmeas({"pulsed", "--waves", write_level("v.txt", 0.35, 0), "--levels", "0.5", "--vdd", "0.7",
                             "--from", "0", "--to", "1e-9", "--cycles", "1", "--cloop", "1e-13", "--period", "1e-9",
                             "--pump", write_pump_table(), "--setting", "2"}),
                 1, "no setting 2");
}

// ---------------------------------------------------------------------------
// Preset
// ---------------------------------------------------------------------------

namespace {

// vctrl rises from 0 at 200 ps to 0.69 V at 1.5 ns, and to 0.6999 V at 8 ns.
Outcome run_preset(double level)
{
    auto vctrl = [](double time) {
        if (time <= 200 * ps)
            return 0.0;
        if (time <= 1500 * ps)
            return 0.69 * (time - 200 * ps) / (1300 * ps);
        return 0.69 + 0.0099 * (time - 1500 * ps) / (6500 * ps);
    };
    const std::string path = scratch("preset.txt");
    write_columns(path, {{"v(vctrl)", vctrl, {200 * ps, 1500 * ps, 8000 * ps}}}, 8000 * ps + 1e-15);
    return run_kpmeas({"preset", "--waves", path, "--vdd", "0.7", "--from", text(200 * ps), "--level", text(level),
                       "--at", text(5200 * ps)});
}

}  // namespace

TEST_CASE(preset_known)
{
    const auto result = run_preset(0.95);
    check(result.status == 0, "preset failed: " + result.err);
    check_near(result.figure("preset_t95_ns"), 1.3 * 0.665 / 0.69, 1e-3, "preset_t95_ns");
    check_near(result.figure("preset_v5ns_frac"), (0.69 + 0.0099 * 3.7 / 6.5) / 0.7, 1e-4, "preset_v5ns_frac");
    check_near(result.figure("preset_vend_frac"), 0.6999 / 0.7, 1e-4, "preset_vend_frac");
}

TEST_CASE(fault_preset)
{
    expect_fault(run_preset(0.9999), 1, "preset never took vctrl to 0.6999 V");
}

// ---------------------------------------------------------------------------
// Table window
// ---------------------------------------------------------------------------

// The sweep runs from 0.1 to 0.9 of vdd, all of it in a table window of
// that size, 81 points a setting.
TEST_CASE(pump_table_window)
{
    const std::string up = write_sweep("up.txt", 20e-6, {{80, 20.3e-6}}, 1);
    const std::string dn = write_sweep("dn.txt", 20e-6, {}, -1);
    const std::string table = scratch("pump.tsv");
    const auto result = run_kpmeas({"pump", "--up", up, "--dn", dn, "--vdd", "0.7", "--lock", "0.3,0.7",
                                    "--control", "0.2,0.8", "--table", table, "--table-window", "0.1,0.9"});
    check(result.status == 0, "pump failed: " + result.err);
    check_near(result.figure("iup_flat_s0_pct"), 0.0, 1e-3, "iup_flat_s0_pct");

    std::ifstream file(table);
    std::string line, last;
    std::getline(file, line);
    int rows = 0;
    while (std::getline(file, line)) {
        last = line;
        ++rows;
    }
    check(rows == 81, "table rows: " + std::to_string(rows));
    check(last == "0\t0.63000\t2.030000e-05\t2.000000e-05", "last table row: " + last);
}

TEST_CASE(fault_pump_window)
{
    const std::string up = write_sweep("up.txt", 20e-6, {}, 1);
    const std::string dn = write_sweep("dn.txt", 20e-6, {}, -1);
    const std::string table = scratch("pump.tsv");
    auto run = [&](const std::string& window) {
        return run_kpmeas({"pump", "--up", up, "--dn", dn, "--vdd", "0.7", "--lock", "0.3,0.7", "--control",
                           "0.2,0.8", "--table", table, "--table-window", window});
    };
    expect_fault(run("0.2,0.99"), 1, "the sweep from 0.0700 to 0.6300 V does not reach both ends of the table window");
    expect_fault(run("0.05,0.8"), 1, "does not reach both ends of the table window");
    expect_fault(run("0.8,0.2"), 2, "--table-window takes a low and a high fraction of vdd");
    expect_fault(run_kpmeas({"pump", "--up", up, "--dn", dn, "--vdd", "0.9", "--lock", "0.3,0.7", "--control",
                             "0.2,0.8", "--table", table}),
                 1, "does not reach both ends of the control window");
}

// ---------------------------------------------------------------------------
// Load on vctrl
// ---------------------------------------------------------------------------

namespace {

// The dn current is 10 uA + 40 uA/V times vctrl, and the pulses see 20 fF.
constexpr double load_total = 20e-15;

std::string write_dn_sweep(const std::string& file, double low = 0.07)
{
    std::string rows = " v-sweep           i(Vctrl)\n";
    for (int step = 0; low + 0.007 * step < 0.7 + 1e-9; ++step) {
        const double vctrl = low + 0.007 * step;
        rows += " " + text(vctrl) + "  " + text(-(10e-6 + 40e-6 * vctrl)) + "\n";
    }
    const std::string path = scratch(file);
    write_text(path, rows);
    return path;
}

// vctrl read before each of 17 pulses, each removing the dn current at the
// step's middle for `width`: s = k (a + b (v - s/2)) with k = width/C. The
// steps of each run are then exactly linear in their middles, so the
// capacitance comes out as 20 fF wherever both runs reach.
std::string write_load_log(const std::string& file, double width, double start = 0.7, int failed = -1)
{
    const double k = width / load_total, a = 10e-6, b = 40e-6;
    std::string log = "Circuit: * dn pulses alone\n\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n";
    double vctrl = start;
    for (int n = 0; n <= 16; ++n) {
        char line[96];
        std::snprintf(line, sizeof line, "v_%02d                =  %.9e at=  %.6e\n", n, vctrl,
                      100e-12 + n * period - 5e-12);
        log += n == failed ? "v_" + std::to_string(n / 10) + std::to_string(n % 10) + " = failed\n" : line;
        vctrl -= k * (a + b * vctrl) / (1 + k * b / 2);
    }
    const std::string path = scratch(file);
    write_text(path, log);
    return path;
}

Outcome run_load(const std::string& sweep, const std::string& narrow, const std::string& wide,
                 const std::string& cycles = "16")
{
    return run_kpmeas({"load", "--sweep", sweep, "--logs", narrow + "," + wide, "--widths", "20,50", "--cycles",
                       cycles, "--vdd", "0.7", "--cloop", "12e-15", "--table", scratch("load.tsv")});
}

}  // namespace

// Pulses 25 and 55 ps wide in effect, 30 ps apart as the widths say. Both
// runs' steps span 0.21 to 0.63 V (0.30 to 0.90 of vdd), 13 points of 8 fF.
TEST_CASE(load_known)
{
    const auto result = run_load(write_dn_sweep("dn.txt"), write_load_log("w20.log", 25e-12),
                                 write_load_log("w50.log", 55e-12));
    check(result.status == 0, "load failed: " + result.err);
    check_near(result.figure("load_mid_ff"), 8.0, 0.005, "load_mid_ff");
    check_near(result.figure("load_points"), 13, 0, "load_points");

    std::ifstream file(scratch("load.tsv"));
    std::string line, first, last;
    std::getline(file, line);
    check(line == "vctrl_v\tc_f", "load header: " + line);
    int rows = 0;
    while (std::getline(file, line)) {
        double vctrl = 0, load = 0;
        check(std::sscanf(line.c_str(), "%lf %lf", &vctrl, &load) == 2, "load row: " + line);
        check_near(load, 8e-15, 0.001e-15, "load at " + line);
        (rows == 0 ? first : last) = line;
        ++rows;
    }
    check(rows == 13, "load rows: " + std::to_string(rows));
    check(first.rfind("0.21000\t", 0) == 0 && last.rfind("0.63000\t", 0) == 0, "load ends: " + first + ", " + last);
}

// Pulses 80 and 110 ps wide in effect. The wide run's fifth pulse takes
// vctrl from 0.143 to 0.065 V, below 0.1 of vdd, so that step does not count
// and 0.175 V (0.25 of vdd) has no wide step below it: 12 points from 0.21
// to 0.595 V.
TEST_CASE(load_floor)
{
    const auto result = run_load(write_dn_sweep("dn.txt"), write_load_log("w20.log", 80e-12),
                                 write_load_log("w50.log", 110e-12));
    check(result.status == 0, "load failed: " + result.err);
    check_near(result.figure("load_points"), 12, 0, "load_points");
    check_near(result.figure("load_mid_ff"), 8.0, 0.005, "load_mid_ff");

    std::ifstream file(scratch("load.tsv"));
    std::string line, first, last;
    std::getline(file, line);
    while (std::getline(file, line))
        (first.empty() ? first : last) = line;
    check(first.rfind("0.21000\t", 0) == 0 && last.rfind("0.59500\t", 0) == 0, "load ends: " + first + ", " + last);
}

TEST_CASE(fault_load)
{
    const std::string sweep = write_dn_sweep("dn.txt");
    const std::string narrow = write_load_log("w20.log", 25e-12), wide = write_load_log("w50.log", 55e-12);
    expect_fault(run_load(sweep, wide, narrow), 1, "the wider pulses step");
    expect_fault(run_load(sweep, narrow, wide, "3"), 1, "the dn steps overlap at 2 vctrl points only, need 5");
    expect_fault(run_load(sweep, narrow, wide, "17"), 1, "w20.log: measure v_17 is missing");
    expect_fault(run_load(sweep, narrow, write_load_log("low.log", 55e-12, 0.6)), 1,
                 "low.log: vctrl started at 0.6000 V, not vdd");
    expect_fault(run_load(sweep, write_load_log("failed.log", 25e-12, 0.7, 5), wide), 1,
                 "failed.log: measure v_05 has no single numeric value");
    expect_fault(run_load(write_dn_sweep("short.txt", 0.35), narrow, wide), 1,
                 "the dn sweep does not cover 0.2100 V");
    expect_fault(run_load(case_file("kpmeas_garbled.txt"), narrow, wide), 1, "kpmeas_garbled.txt");
    expect_fault(run_load(scratch("absent.txt"), narrow, wide), 1, "absent.txt: cannot open");
    expect_fault(run_kpmeas({"load", "--sweep", sweep, "--logs", narrow + "," + wide, "--widths", "50,20",
                             "--cycles", "16", "--vdd", "0.7", "--cloop", "12e-15", "--table", scratch("load.tsv")}),
                 2, "--widths takes two pulse widths in ps, the narrower first");
}
