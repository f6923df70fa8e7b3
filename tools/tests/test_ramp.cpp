// ---------------------------------------------------------------------------
// test_ramp.cpp        ramped spans, replica lag and held vctrl cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <cstdio>
#include <fstream>

using namespace kptest;

namespace {

constexpr double period = 400 * ps;
constexpr double first  = 100 * ps;

std::string text(const char* format, double value)
{
    char buffer[48];
    std::snprintf(buffer, sizeof buffer, format, value);
    return buffer;
}

// ---------------------------------------------------------------------------
// Synthetic ramped line
// ---------------------------------------------------------------------------

// vctrl rises 0.1 V a ns from 0.2 V at time 0
double ramp_vctrl(double time) { return 0.2 + 0.1e9 * time; }

// Input rise n at 100 + 400 n ps, output rise n at input rise n plus
// 150 - 5 n ps, unless a delay is given. The last input rise has no later
// one, so it gives no span.
std::string write_ramp(const std::string& file, std::vector<double> delays = {})
{
    const int edges = 10;
    for (int n = static_cast<int>(delays.size()); n < edges; ++n)
        delays.push_back((150 - 5 * n) * ps);

    std::vector<double> in_rises, in_falls, out_rises, out_falls;
    for (int n = 0; n < edges; ++n) {
        const double rise = first + n * period;
        in_rises.push_back(rise);
        in_falls.push_back(rise + period / 2);
        out_rises.push_back(rise + delays[n]);
        out_falls.push_back(rise + delays[n] + period / 2);
    }
    const Signal input(in_rises, in_falls), output(out_rises, out_falls);

    const std::string path = scratch(file);
    std::ofstream waves(path);
    waves << " time  v(line_in)  v(line_out)  v(vctrl)\n";
    for (int step = 0; step <= 4400; ++step) {
        const double time = step * ps;
        waves << text(" %.15e", time) << text("  %.15e", input.at(time)) << text("  %.15e", output.at(time))
              << text("  %.15e", ramp_vctrl(time)) << "\n";
    }
    return path;
}

std::vector<std::string> ramp_call(const std::string& command, const std::string& path, double from, double to,
                                   const std::string& in = "line_in", const std::string& out = "line_out")
{
    return {command, "--waves", path, "--in", in, "--out", out, "--vctrl", "vctrl", "--vdd", "0.7",
            "--from", text("%.6e", from), "--to", text("%.6e", to)};
}

Outcome run_ramp(const std::string& path, double lag_ps, const std::vector<std::string>& extra = {},
                 const std::string& in = "line_in", const std::string& out = "line_out")
{
    auto arguments = ramp_call("ramp", path, 500 * ps, 3000 * ps, in, out);
    arguments.insert(arguments.end(), {"--band", "2", "--lag", text("%g", lag_ps)});
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run_kpmeas(arguments);
}

Outcome run_lag(const std::string& path, double held_vctrl, double held_span_ps)
{
    auto arguments = ramp_call("lag", path, 500 * ps, 3000 * ps);
    arguments.insert(arguments.end(),
                     {"--held-vctrl", text("%.9g", held_vctrl), "--held-span", text("%.9g", held_span_ps)});
    return run_kpmeas(arguments);
}

struct Row {
    long   band  = 0;
    double vctrl = 0.0;
    double span  = 0.0;
};

std::vector<Row> rows_of(const Outcome& outcome)
{
    std::vector<Row> rows;
    std::size_t start = outcome.out.find('\n');
    check(outcome.out.compare(0, start, "band\tvctrl_v\tspan_s") == 0, "ramp header: " + outcome.out);
    while (start + 1 < outcome.out.size()) {
        const std::size_t end = outcome.out.find('\n', start + 1);
        Row row;
        check(std::sscanf(outcome.out.c_str() + start + 1, "%ld %lf %lf", &row.band, &row.vctrl, &row.span) == 3,
              "ramp row: " + outcome.out.substr(start + 1, end - start - 1));
        rows.push_back(row);
        start = end;
    }
    return rows;
}

// ---------------------------------------------------------------------------
// Held tables
// ---------------------------------------------------------------------------

std::string write_held(const std::string& file)
{
    const std::string path = scratch(file);
    write_text(path,
               "band vctrl_v span_s\n"
               "0 0.2 200e-12\n0 0.3 170e-12\n0 0.4 150e-12\n0 0.5 140e-12\n"
               "1 0.2 300e-12\n1 0.3 250e-12\n1 0.4 210e-12\n1 0.5 190e-12\n");
    return path;
}

Outcome run_hold(const std::string& path, const std::vector<std::string>& extra)
{
    std::vector<std::string> arguments = {"hold", "--table", path};
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run_kpmeas(arguments);
}

void expect_hold(const Outcome& outcome, long band, double vctrl)
{
    check(outcome.status == 0, "hold failed: " + outcome.err);
    check_near(outcome.figure("hold_band"), static_cast<double>(band), 0, "hold_band");
    check_near(outcome.figure("hold_vctrl_v"), vctrl, 2e-5, "hold_vctrl_v");
}

// cold 170 ps at 0.30 V and 150 ps at 0.34 V, hot 175 ps at 0.33 V and
// 155 ps at 0.37 V
std::pair<std::string, std::string> write_drift()
{
    const std::string cold = scratch("cold.txt"), hot = scratch("hot.txt");
    write_text(cold, "vctrl_v span_ps\n0.34 150\n0.30 170\n");
    write_text(hot, "vctrl_v span_ps\n0.33 175\n0.37 155\n");
    return {cold, hot};
}

Outcome run_drift(const std::string& cold, const std::string& hot, const std::string& span,
                  const std::string& gap = "")
{
    std::vector<std::string> arguments = {"drift", "--cold", cold, "--hot", hot, "--span", span};
    if (!gap.empty())
        arguments.insert(arguments.end(), {"--gap", gap});
    return run_kpmeas(arguments);
}

}  // namespace

// ---------------------------------------------------------------------------
// Ramp
// ---------------------------------------------------------------------------

// Middles from 0.5 to 3.0 ns belong to rises 1 to 7. Rise 1 has its middle
// at 572.5 ps and a span of 145 ps, so with a 50 ps lag vctrl is read at
// 522.5 ps, 0.25225 V.
TEST_CASE(ramp_known)
{
    const std::string path = write_ramp("ramp.txt");
    const auto result = run_ramp(path, 50);
    check(result.status == 0, "ramp failed: " + result.err);
    const auto rows = rows_of(result);
    check(rows.size() == 7, "ramp gave " + std::to_string(rows.size()) + " rows, expected 7");
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const int n = static_cast<int>(i) + 1;
        const double span   = (150 - 5 * n) * ps;
        const double middle = first + n * period + span / 2;
        check_near(rows[i].band, 2, 0, "band");
        check_near(rows[i].span / ps, span / ps, 1e-4, "span of rise " + std::to_string(n));
        check_near(rows[i].vctrl, ramp_vctrl(middle - 50 * ps), 2e-6, "vctrl of rise " + std::to_string(n));
    }
    check_near(rows.front().vctrl, 0.25225, 2e-6, "first vctrl");

    // no lag reads 5 mV higher
    const auto plain = rows_of(run_ramp(path, 0));
    check_near(plain.front().vctrl, 0.25725, 2e-6, "first vctrl without lag");

    // span from the swapped columns runs the rest of the period
    const auto swapped = run_ramp(path, 0, {"--share", "0.75"}, "line_out", "line_in");
    check(swapped.status == 0, "swapped ramp failed: " + swapped.err);
    check_near(rows_of(swapped).front().span / ps, 400 - 145, 1e-4, "swapped span");
}

// A 185 ps span is 0.4625 of its 400 ps period.
TEST_CASE(ramp_long_span)
{
    const std::string path = write_ramp("long.txt", {150 * ps, 145 * ps, 140 * ps, 185 * ps});
    expect_fault(run_ramp(path, 0), 3, "span 185.000 ps at 0.33925");
    expect_fault(run_ramp(path, 0), 3, "passes 0.45 of its clock period 400.000 ps");
    check(run_ramp(path, 0, {"--share", "0.5"}).status == 0, "a share of 0.5 must pass");
    expect_fault(run_ramp(write_ramp("swapped.txt"), 0, {}, "line_out", "line_in"), 3, "passes 0.45");
}

TEST_CASE(fault_ramp)
{
    const std::string path = write_ramp("ramp.txt");
    auto narrow = ramp_call("ramp", path, 500 * ps, 900 * ps);
    narrow.insert(narrow.end(), {"--band", "0"});
    expect_fault(run_kpmeas(narrow), 1, "too few ramp spans between the start and the end (1, need 2)");

    auto reversed = ramp_call("ramp", path, 3000 * ps, 500 * ps);
    reversed.insert(reversed.end(), {"--band", "0"});
    expect_fault(run_kpmeas(reversed), 2, "--to must be after --from");

    auto fraction = ramp_call("ramp", path, 500 * ps, 3000 * ps);
    fraction.insert(fraction.end(), {"--band", "1.5"});
    expect_fault(run_kpmeas(fraction), 2, "--band takes a whole number");

    // a lag reaching before the first time point
    expect_fault(run_ramp(path, 1000), 1, "vctrl is not sampled at");

    auto missing = ramp_call("ramp", path, 500 * ps, 3000 * ps);
    missing[8] = "vbias";
    missing.insert(missing.end(), {"--band", "0"});
    expect_fault(run_kpmeas(missing), 1, "no column 'vbias'");

    auto absent = ramp_call("ramp", case_file("no-such-file.txt"), 500 * ps, 3000 * ps);
    absent.insert(absent.end(), {"--band", "0"});
    expect_fault(run_kpmeas(absent), 1, "cannot open");
}

// ---------------------------------------------------------------------------
// Span window
// ---------------------------------------------------------------------------

// Rises at 500, 900 and 1300 ps carry 145, 140 and 135 ps.
TEST_CASE(span_window)
{
    const std::string path = write_ramp("ramp.txt");
    const auto result = run_kpmeas({"span", "--waves", path, "--in", "line_in", "--out", "line_out", "--vdd", "0.7",
                                    "--from", "4.5e-10", "--to", "1.5e-9"});
    check(result.status == 0, "span failed: " + result.err);
    check_near(result.figure("span_ps"), 140, 2e-4, "span_ps");
    check_near(result.figure("span_spread_ps"), 10, 2e-4, "span_spread_ps");
    check_near(result.figure("edges"), 3, 0, "edges");

    expect_fault(run_kpmeas({"span", "--waves", path, "--in", "line_in", "--out", "line_out", "--vdd", "0.7",
                             "--from", "4.5e-10", "--to", "4e-10"}),
                 2, "--to must be after --from");
}

// ---------------------------------------------------------------------------
// Lag
// ---------------------------------------------------------------------------

// 132.5 ps lies halfway between rise 3 (135 ps, middle 1367.5 ps) and rise 4
// (130 ps, middle 1765 ps), so the ramp reaches it at 1566.25 ps. vctrl
// passes 0.350625 V at 1506.25 ps, 60 ps earlier.
TEST_CASE(lag_known)
{
    const auto result = run_lag(write_ramp("ramp.txt"), 0.350625, 132.5);
    check(result.status == 0, "lag failed: " + result.err);
    check_near(result.figure("lag_ps"), 60, 2e-3, "lag_ps");
}

// A held level the ramp passes 40 ps after the span gives a negative lag.
TEST_CASE(lag_early)
{
    const auto result = run_lag(write_ramp("ramp.txt"), 0.360625, 132.5);
    check(result.status == 0, "lag failed: " + result.err);
    check_near(result.figure("lag_ps"), -40, 2e-3, "lag_ps");
}

TEST_CASE(fault_lag)
{
    const std::string path = write_ramp("ramp.txt");
    expect_fault(run_lag(path, 0.35, 200), 1, "held span 200.000 ps is outside the ramp's spans");
    expect_fault(run_lag(path, 0.9, 132.5), 1, "vctrl never rises through 0.9 V");
    expect_fault(run_lag(path, 0.35, -1), 2, "--held-span must be positive");
}

// ---------------------------------------------------------------------------
// Held vctrl
// ---------------------------------------------------------------------------

// Band 1 reaches 230 ps halfway from 0.3 V (250 ps) to 0.4 V (210 ps).
TEST_CASE(hold_known)
{
    const std::string path = write_held("held.txt");
    expect_hold(run_hold(path, {"--band", "1", "--span", "230"}), 1, 0.35);
    expect_hold(run_hold(path, {"--band", "0", "--span", "170"}), 0, 0.3);

    // the detector error moves the target: 160 ps less 2 ps is 158 ps
    expect_hold(run_hold(path, {"--band", "0", "--span", "162", "--error", "2"}), 0, 0.35);
    expect_hold(run_hold(path, {"--band", "0", "--span", "160", "--error", "2"}), 0, 0.36);
    expect_hold(run_hold(path, {"--band", "0", "--span", "160", "--error", "-2"}), 0, 0.34);
}

// At 0.35 V band 0 holds 160 ps and band 1 230 ps.
TEST_CASE(hold_nearest_first)
{
    expect_hold(run_hold(write_held("held.txt"), {"--mid", "0.35", "--span", "165"}), 0, 0.325);
}

TEST_CASE(hold_nearest_last)
{
    expect_hold(run_hold(write_held("held.txt"), {"--mid", "0.35", "--span", "220"}), 1, 0.375);
}

// Bands 2 and 3 alone, as the loop bench's characterisation writes them.
// Band 2 reaches 230 ps halfway from 0.3 V (250 ps) to 0.4 V (210 ps), and
// at 0.35 V band 2 holds 230 ps and band 3 330 ps.
TEST_CASE(hold_single_band)
{
    const std::string path = scratch("held_band2.txt");
    write_text(path, "band vctrl_v span_s\n2 0.2 300e-12\n2 0.3 250e-12\n2 0.4 210e-12\n2 0.5 190e-12\n"
                     "3 0.2 400e-12\n3 0.3 350e-12\n3 0.4 310e-12\n3 0.5 290e-12\n");
    expect_hold(run_hold(path, {"--band", "2", "--span", "230"}), 2, 0.35);
    expect_hold(run_hold(path, {"--band", "2", "--span", "200"}), 2, 0.45);
    expect_hold(run_hold(path, {"--band", "3", "--span", "330"}), 3, 0.35);
    expect_hold(run_hold(path, {"--mid", "0.35", "--span", "270"}), 2, 0.26);
    expect_hold(run_hold(path, {"--mid", "0.35", "--span", "300"}), 3, 0.45);
    expect_fault(run_hold(path, {"--band", "1", "--span", "230"}), 1, "no band 1");

    const std::string gap = scratch("held_gap.txt");
    write_text(gap, "band vctrl_v span_s\n1 0.2 300e-12\n1 0.3 250e-12\n3 0.2 400e-12\n3 0.3 350e-12\n");
    expect_fault(run_hold(gap, {"--band", "1", "--span", "260"}), 1, "band 2 is missing");
}

TEST_CASE(fault_hold)
{
    const std::string path = write_held("held.txt");
    expect_fault(run_hold(path, {"--band", "2", "--span", "160"}), 1, "no band 2");
    expect_fault(run_hold(path, {"--band", "0", "--span", "120"}), 1,
                 "band 0: span 120.000 ps is not reached from 0.2 V to 0.5 V");
    expect_fault(run_hold(path, {"--mid", "0.6", "--span", "160"}), 1, "no band is sampled at 0.6 V");
    expect_fault(run_hold(path, {"--span", "160"}), 2, "either --band or --mid");
    expect_fault(run_hold(path, {"--band", "0", "--mid", "0.35", "--span", "160"}), 2, "either --band or --mid");
    expect_fault(run_hold(path, {"--band", "0", "--span", "2", "--error", "3"}), 2, "must be positive");
    expect_fault(run_hold(case_file("kpmeas_bands_rising.txt"), {"--band", "0", "--span", "160"}), 1,
                 "does not fall");
}

// ---------------------------------------------------------------------------
// Drift
// ---------------------------------------------------------------------------

// 160 ps lies at 0.32 V cold and 0.36 V hot.
TEST_CASE(drift_known)
{
    const auto [cold, hot] = write_drift();
    const auto result = run_drift(cold, hot, "160");
    check(result.status == 0, "drift failed: " + result.err);
    check_near(result.figure("vctrl_cold_v"), 0.32, 2e-5, "vctrl_cold_v");
    check_near(result.figure("vctrl_hot_v"), 0.36, 2e-5, "vctrl_hot_v");
    check_near(result.figure("vctrl_drift_mv"), 40, 0.01, "vctrl_drift_mv");

    check(!result.figures.count("window_gap_mv"), "no gap without --gap");

    // a 70 mV gap leaves 30 mV in either order
    const auto swapped = run_drift(hot, cold, "160", "0.07");
    check(swapped.status == 0, "swapped drift failed: " + swapped.err);
    check_near(swapped.figure("vctrl_drift_mv"), -40, 0.01, "swapped vctrl_drift_mv");
    check_near(swapped.figure("window_gap_mv"), 70, 0.01, "window_gap_mv");
    check_near(swapped.figure("gap_margin_mv"), 30, 0.01, "gap_margin_mv");
    check_near(run_drift(cold, hot, "160", "0.07").figure("gap_margin_mv"), 30, 0.01, "gap_margin_mv");
    check_near(run_drift(cold, hot, "160", "0.03").figure("gap_margin_mv"), -10, 0.01, "short gap_margin_mv");
}

// 140 ps lies 20 mV past the cold points and 180 ps 10 mV before the hot
// ones, both inside one segment's length.
TEST_CASE(drift_extended)
{
    const auto [cold, hot] = write_drift();
    const auto fast = run_drift(cold, hot, "140");
    check(fast.status == 0, "extended drift failed: " + fast.err);
    check_near(fast.figure("vctrl_cold_v"), 0.36, 2e-5, "vctrl_cold_v");
    check_near(fast.figure("vctrl_hot_v"), 0.40, 2e-5, "vctrl_hot_v");
    const auto slow = run_drift(cold, hot, "180");
    check(slow.status == 0, "extended drift failed: " + slow.err);
    check_near(slow.figure("vctrl_cold_v"), 0.28, 2e-5, "vctrl_cold_v");
    check_near(slow.figure("vctrl_hot_v"), 0.32, 2e-5, "vctrl_hot_v");
}

TEST_CASE(fault_drift)
{
    const auto [cold, hot] = write_drift();
    expect_fault(run_drift(cold, hot, "125"), 1, "cold.txt: span 125.000 ps is not reached from 0.26 V to 0.38 V");

    const std::string rising = scratch("rising.txt");
    write_text(rising, "vctrl_v span_ps\n0.30 150\n0.34 170\n");
    expect_fault(run_drift(cold, rising, "160"), 1, "does not fall");

    const std::string lone = scratch("lone.txt");
    write_text(lone, "vctrl_v span_ps\n0.30 150\n");
    expect_fault(run_drift(lone, hot, "160"), 1, "has only one vctrl point");

    const std::string garbled = scratch("garbled.txt");
    write_text(garbled, "vctrl_v span_ps\n0.30 15O\n0.34 140\n");
    expect_fault(run_drift(cold, garbled, "160"), 1, "is not a number");

    expect_fault(run_drift(cold, case_file("no-such-file.txt"), "160"), 1, "cannot open");
    expect_fault(run_drift(cold, write_held("seconds.txt"), "160"), 1, "no column 'span_ps'");
    expect_fault(run_drift(cold, hot, "160", "0"), 2, "--gap must be positive");
    expect_fault(run_kpmeas({"drift", "--cold", cold, "--span", "160"}), 2, "--hot is missing");
}
