// ---------------------------------------------------------------------------
// test_kick.cpp        charge-kick sensitivity cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <vector>

using namespace kptest;

namespace {

constexpr double pi         = 3.14159265358979323846;
constexpr double period     = 312.5 * ps;
constexpr double first_edge = 100 * ps;
constexpr double fc         = 1e-15;

using Shift = std::function<double(double)>;

// ---------------------------------------------------------------------------
// Synthetic runs
// ---------------------------------------------------------------------------

// ref rises at first_edge + n T and out follows it by delay. In the kicked
// run, kick n moves out's first crossing at or after kick + latency by
// rise_shift (fall_shift for falling crossings) of the kick's phase.
struct Deck {
    double delay        = 150 * ps;
    double latency      = 0.0;
    double first        = first_edge + 5 * ps;
    double step         = period / 20;
    int    count        = 20;
    double quiet_offset = 0.0;
    Shift  rise_shift   = [](double) { return 0.0; };
    Shift  fall_shift   = [](double) { return 0.0; };
};

std::string text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.9e", value);
    return buffer;
}

double kick_time(const Deck& deck, int n)
{
    return deck.first + n * (period + deck.step);
}

void write_runs(const Deck& deck, const std::string& kicked, const std::string& quiet)
{
    const int cycles = deck.count + 4;
    std::vector<double> ref_rises, ref_falls, rises, falls;
    for (int n = 0; n < cycles; ++n) {
        ref_rises.push_back(first_edge + n * period);
        ref_falls.push_back(first_edge + n * period + period / 2);
        rises.push_back(first_edge + n * period + deck.delay);
        falls.push_back(first_edge + n * period + deck.delay + period / 2);
    }

    auto shifted = [&](std::vector<double> edges, const Shift& shift) {
        const std::vector<double> plain = edges;
        for (int n = 0; n < deck.count; ++n) {
            const double kick  = kick_time(deck, n);
            const double phase = std::fmod(kick - first_edge, period) / period;
            for (std::size_t i = 0; i < plain.size(); ++i)
                if (plain[i] >= kick + deck.latency) {
                    edges[i] += shift(phase);
                    break;
                }
        }
        return edges;
    };
    write_table(kicked, {"v(ck)", "v(out)"},
                {Signal(ref_rises, ref_falls), Signal(shifted(rises, deck.rise_shift), shifted(falls, deck.fall_shift))},
                first_edge + cycles * period);

    for (auto* edges : {&ref_rises, &ref_falls, &rises, &falls})
        for (double& edge : *edges)
            edge += deck.quiet_offset;
    write_table(quiet, {"v(ck)", "v(out)"}, {Signal(ref_rises, ref_falls), Signal(rises, falls)},
                first_edge + cycles * period + deck.quiet_offset);
}

Outcome run_isf(const Deck& deck, double charge, std::vector<std::string> extra = {}, bool stepped = true)
{
    const std::string kicked = scratch("kicked.txt"), quiet = scratch("quiet.txt");
    write_runs(deck, kicked, quiet);
    std::vector<std::string> arguments = {"isf",   "--waves",    kicked, "--quiet", quiet,          "--ref",
                                          "ck",    "--out",      "out",  "--vdd",   "0.7",          "--period",
                                          text(period), "--charge", text(charge)};
    if (stepped) {
        arguments.insert(arguments.end(), {"--first", text(deck.first), "--step", text(deck.step), "--count",
                                           std::to_string(deck.count)});
    } else {
        std::string list;
        for (int n = 0; n < deck.count; ++n)
            list += (n ? "," : "") + text(kick_time(deck, n));
        arguments.insert(arguments.end(), {"--kicks", list});
    }
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run_kpmeas(arguments);
}

// 0.3 ps + 0.8 ps sin(2 pi phase) for a 1 fC kick, sampled at 20 even
// phases: mean 300 s/C and rms sqrt(0.3^2 + 0.8^2/2) ps/fC = 640.3 s/C.
const Shift sine = [](double phase) { return 0.3 * ps + 0.8 * ps * std::sin(2 * pi * phase); };

double largest_shift()
{
    double largest = 0.0;
    for (int n = 0; n < 20; ++n)
        largest = std::max(largest, sine((5 * ps + n * period / 20) / period));
    return largest;
}

void expect_sine(const Outcome& result, double charge)
{
    check(result.status == 0, "isf failed: " + result.err);
    const double scale = fc / charge;
    check_near(result.figure("kicks"), 20, 0, "kicks");
    check_near(result.figure("isf_mean_s_per_c"), 300 * scale, 0.05, "isf_mean_s_per_c");
    check_near(result.figure("isf_rms_s_per_c"), std::sqrt(0.09 + 0.32) * 1e3, 0.05, "isf_rms_s_per_c");
    check_near(result.figure("largest_gap"), 0.05, 1e-4, "largest_gap");
    for (int n : {0, 4, 13}) {
        char name[16];
        std::snprintf(name, sizeof name, "kick_%02d", n);
        const double phase = (5 * ps + n * period / 20) / period;
        check_near(result.figure(std::string(name) + "_phase"), phase, 1e-4, std::string(name) + "_phase");
        check_near(result.figure(std::string(name) + "_shift_ps"), sine(phase) / ps, 1e-5,
                   std::string(name) + "_shift_ps");
        check_near(result.figure(std::string(name) + "_s_per_c"), sine(phase) / charge, 0.01,
                   std::string(name) + "_s_per_c");
    }
}

}  // namespace

// ---------------------------------------------------------------------------
// Known sensitivity
// ---------------------------------------------------------------------------

TEST_CASE(isf_known)
{
    Deck deck;
    deck.rise_shift = sine;
    deck.fall_shift = [](double) { return -0.5 * ps; };
    const auto result = run_isf(deck, fc, {"--qmax", text(2 * fc)});
    expect_sine(result, fc);
    check_near(result.figure("isf_peak_s_per_c"), largest_shift() / fc, 0.05, "isf_peak_s_per_c");
    const double gamma = 2 * pi / period * 2 * fc;
    check_near(result.figure("gamma_rms"), gamma * std::sqrt(0.41) * 1e3, 1e-5, "gamma_rms");
    check_near(result.figure("gamma_mean"), gamma * 300, 1e-5, "gamma_mean");
}

TEST_CASE(isf_kick_list)
{
    Deck deck;
    deck.rise_shift = sine;
    expect_sine(run_isf(deck, fc, {}, false), fc);
}

// Charge drawn out of the node turns the sensitivity's sign.
TEST_CASE(isf_negative_charge)
{
    Deck deck;
    deck.rise_shift = sine;
    const auto result = run_isf(deck, -2 * fc);
    check(result.status == 0, "isf failed: " + result.err);
    check_near(result.figure("isf_mean_s_per_c"), -150, 0.05, "isf_mean_s_per_c");
    check_near(result.figure("isf_rms_s_per_c"), std::sqrt(0.41) * 500, 0.05, "isf_rms_s_per_c");
    check_near(result.figure("isf_peak_s_per_c"), -largest_shift() / (2 * fc), 0.05, "isf_peak_s_per_c");
}

// Falling crossings carry their own shift, so reading the wrong edge fails.
TEST_CASE(isf_falling)
{
    Deck deck;
    deck.rise_shift = sine;
    deck.fall_shift = [](double phase) { return phase < 0.5 ? -0.5 * ps : -1.5 * ps; };
    const auto result = run_isf(deck, fc, {"--fall"});
    check(result.status == 0, "isf failed: " + result.err);
    check_near(result.figure("isf_mean_s_per_c"), -1000, 0.05, "isf_mean_s_per_c");
    check_near(result.figure("isf_rms_s_per_c"), std::sqrt((0.25 + 2.25) / 2) * 1e3, 0.05, "isf_rms_s_per_c");
}

// The output lags the kicked node by more than a period, and --latency
// picks the crossing that the kick moved.
TEST_CASE(isf_latency)
{
    Deck deck;
    deck.delay      = 450 * ps;
    deck.latency    = 200 * ps;
    deck.rise_shift = sine;
    expect_sine(run_isf(deck, fc, {"--latency", text(deck.latency)}), fc);

    // Without it, kicks 0 and 1 both read the first crossing.
    expect_fault(run_isf(deck, fc), 1, "kick at 433.125 ps moves the same output crossing");
}

// The quiet run's edges all lie 3 ps later, as with another time origin.
TEST_CASE(isf_quiet_offset)
{
    Deck deck;
    deck.rise_shift   = sine;
    deck.quiet_offset = 3 * ps;
    expect_sine(run_isf(deck, fc), fc);
}

// ---------------------------------------------------------------------------
// Faults
// ---------------------------------------------------------------------------

TEST_CASE(fault_isf)
{
    Deck deck;
    deck.rise_shift = sine;

    Deck few = deck;
    few.count = 15;
    expect_fault(run_isf(few, fc), 2, "15 kicks, at least 16");

    Deck narrow = deck;
    narrow.count = 16;
    narrow.step  = period / 64;
    expect_fault(run_isf(narrow, fc), 1, "of the cycle unsampled");

    Deck late = deck;
    late.first = first_edge + 5 * period + 5 * ps;
    expect_fault(run_isf(late, fc), 1, "has no output crossing after it");

    Deck before = deck;
    before.first = first_edge - 50 * ps;
    expect_fault(run_isf(before, fc), 1, "comes before the first reference edge");

    Deck twice = deck;
    twice.step = -period + 10 * ps;
    expect_fault(run_isf(twice, fc), 1, "moves the same output crossing");

    Deck large = deck;
    large.rise_shift = [](double) { return 90 * ps; };
    expect_fault(run_isf(large, fc), 1, "more than a quarter period");

    expect_fault(run_isf(deck, 0.0), 2, "--charge must not be zero");
    expect_fault(run_isf(deck, fc, {"--kicks", text(deck.first)}), 2, "either --kicks or --first");
    expect_fault(run_isf(deck, fc, {"--period", text(2 * period)}), 2, "--period is given twice");

    // wrong period, missing and garbled files, absent column
    const std::string kicked = scratch("kicked.txt"), quiet = scratch("quiet.txt");
    write_runs(deck, kicked, quiet);
    auto call = [&](const std::string& waves, const std::string& quiet_waves, const std::string& out,
                    double called) {
        return run_kpmeas({"isf", "--waves", waves, "--quiet", quiet_waves, "--ref", "ck", "--out", out, "--vdd",
                           "0.7", "--period", text(called), "--charge", text(fc), "--first", text(deck.first),
                           "--step", text(deck.step), "--count", "20"});
    };
    check(call(kicked, quiet, "out", period).status == 0, "the good call failed");
    expect_fault(call(kicked, quiet, "out", 1.05 * period), 1, "not within 1 % of --period");
    expect_fault(call(scratch("absent.txt"), quiet, "out", period), 1, "absent.txt: cannot open");
    expect_fault(call(kicked, scratch("absent.txt"), "out", period), 1, "absent.txt: cannot open");
    expect_fault(call(kicked, quiet, "missing", period), 1, "no column 'missing'");
    expect_fault(call(case_file("kpmeas_garbled.txt"), quiet, "out", period), 1, "kpmeas_garbled.txt:4:");
    expect_fault(call(kicked, case_file("kpmeas_short_row.txt"), "out", period), 1, "kpmeas_short_row.txt:3:");
}
