// ---------------------------------------------------------------------------
// test_noise.cpp       random jitter sum cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

using namespace kptest;

namespace {

constexpr double pi     = 3.14159265358979323846;
constexpr double period = 312.5 * ps;
constexpr double low    = 1e6;
constexpr double high   = 1.6e9;

std::string text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.9e", value);
    return buffer;
}

// ---------------------------------------------------------------------------
// Tables
// ---------------------------------------------------------------------------

// A spectrum file holding value at each frequency, under the given column.
std::string spectrum(const std::string& file, const std::vector<std::pair<double, double>>& points,
                     const std::string& column = "psd")
{
    std::string rows = "frequency " + column + "\n";
    for (const auto& [hertz, value] : points)
        rows += text(hertz) + " " + text(value) + "\n";
    write_text(scratch(file), rows);
    return file;
}

std::string flat(const std::string& file, double psd)
{
    return spectrum(file, {{1e5, psd}, {1e10, psd}});
}

std::string sources(const std::vector<std::string>& rows)
{
    std::string table = "# name  kind  psd  rms  mean  loop\nname kind psd rms mean loop\n";
    for (const auto& row : rows)
        table += row + "\n";
    const std::string path = scratch("sources.txt");
    write_text(path, table);
    return path;
}

Outcome run_noise(const std::string& path, std::vector<std::string> extra = {})
{
    std::vector<std::string> arguments = {"noise", "--sources", path, "--period", text(period)};
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run_kpmeas(arguments);
}

// Integral of f^2/(f^2 + b^2) from f1 to f2.
double highpass_integral(double f1, double f2, double bandwidth)
{
    return (f2 - f1) - bandwidth * (std::atan(f2 / bandwidth) - std::atan(f1 / bandwidth));
}

}  // namespace

// ---------------------------------------------------------------------------
// Known jitter
// ---------------------------------------------------------------------------

// White current noise of 1e-22 A^2/Hz through an ISF of rms 2 ps/fC. Over
// the whole band 0 to f0/2 the time-domain result is T h_rms^2 S / 2.
TEST_CASE(noise_white_known)
{
    const auto result = run_noise(sources({"m1 current " + flat("white.txt", 1e-22) + " 2e3 0 0"}));
    check(result.status == 0, "noise failed: " + result.err);
    const double expected = period * 2e3 * std::sqrt(1e-22 * (high - low));
    check_near(result.figure("rj_rms_ps"), expected / ps, 1e-4, "rj_rms_ps");
    check_near(result.figure("jitter_m1_ps"), expected / ps, 1e-4, "jitter_m1_ps");
    check_near(result.figure("share_m1_pct"), 100, 1e-9, "share_m1_pct");
    check_contains(result.out, "largest_1 = m1\n", "stdout");

    const std::string wide = spectrum("wide.txt", {{0.1, 1e-22}, {1e10, 1e-22}});
    const auto whole = run_noise(sources({"m1 current " + wide + " 2e3 0 0"}), {"--band", "1," + text(high)});
    check(whole.status == 0, "noise over the whole band failed: " + whole.err);
    check_near(whole.figure("rj_rms_ps"), std::sqrt(period * 4e6 * 1e-22 / 2) / ps, 1e-4, "rj_rms_ps, whole band");

    // ngspice's density in A/sqrt(Hz) is squared
    const auto density = run_noise(
        sources({"m1 current " + spectrum("density.txt", {{1e5, 1e-11}, {1e10, 1e-11}}, "density") + " 2e3 0 0"}));
    check(density.status == 0, "noise from a density failed: " + density.err);
    check_near(density.figure("rj_rms_ps"), expected / ps, 1e-4, "rj_rms_ps from a density");
}

// Pure 1/f current noise K/f, exact between two points in log-log. Noise
// near DC passes through the ISF's mean, and the rest of its power folds
// the level at f0 = 1/T.
TEST_CASE(noise_flicker_known)
{
    const double k = 1e-13;
    const std::string psd = spectrum("flicker.txt", {{1e5, k / 1e5}, {1e10, k / 1e10}});
    const auto result = run_noise(sources({"m1 current " + psd + " 2e3 1e3 0", "m2 current " + psd + " 2e3 0 0"}));
    check(result.status == 0, "noise failed: " + result.err);
    const double folded = period * period * (4e6 - 1e6) * k * period * (high - low);
    const double near_dc = period * period * 1e6 * k * std::log(high / low);
    check_near(result.figure("jitter_m1_ps"), std::sqrt(folded + near_dc) / ps, 1e-4, "jitter_m1_ps");
    const double whole_fold = period * period * 4e6 * k * period * (high - low);
    check_near(result.figure("jitter_m2_ps"), std::sqrt(whole_fold) / ps, 1e-4, "jitter_m2_ps");
    check_near(result.figure("rj_rms_ps"), std::sqrt(folded + near_dc + whole_fold) / ps, 1e-4, "rj_rms_ps");
}

// A voltage with a static sensitivity of 1 ps/mV.
TEST_CASE(noise_voltage_known)
{
    const auto result = run_noise(sources({"vbn voltage " + flat("bias.txt", 1e-16) + " - 1e-9 0"}));
    check(result.status == 0, "noise failed: " + result.err);
    check_near(result.figure("rj_rms_ps"), 1e-9 * std::sqrt(1e-16 * (high - low)) / ps, 1e-4, "rj_rms_ps");
}

// The loop removes all of a line source's slow error, half of another's,
// and none of a third's, over 1 to 100 MHz with a 50 MHz loop.
TEST_CASE(noise_loop_highpass)
{
    const std::string psd = flat("bias.txt", 1e-12);
    const auto result = run_noise(sources({"full voltage " + psd + " - 1e-9 1", "half voltage " + psd + " - 1e-9 0.5",
                                           "none voltage " + psd + " - 1e-9 0"}),
                                  {"--band", "1e6,1e8", "--loop-bw", "5e7"});
    check(result.status == 0, "noise failed: " + result.err);
    const double open = 1e-18 * 1e-12 * (1e8 - 1e6);
    const double full = 1e-18 * 1e-12 * highpass_integral(1e6, 1e8, 5e7);
    const double half = 1e-18 * 1e-12 * ((1e8 - 1e6) - 0.75 * 5e7 * (std::atan(2.0) - std::atan(0.02)));
    check_near(result.figure("jitter_none_ps"), std::sqrt(open) / ps, 1e-4, "jitter_none_ps");
    check_near(result.figure("jitter_full_ps"), std::sqrt(full) / ps, 1e-4, "jitter_full_ps");
    check_near(result.figure("jitter_half_ps"), std::sqrt(half) / ps, 1e-4, "jitter_half_ps");
    check(full < 0.5 * open, "the loop must remove more than half of a slow source's variance");
}

// ---------------------------------------------------------------------------
// Contributors
// ---------------------------------------------------------------------------

namespace {

// Six voltage sources of 0.30, 0.50, 0.10, 0.40, 0.20 and 0.05 ps.
const std::vector<std::string> unequal = {"a voltage bias.txt - 0.75e-9 0", "b voltage bias.txt - 1.25e-9 0",
                                          "c voltage bias.txt - 0.25e-9 0", "d voltage bias.txt - -1.0e-9 0",
                                          "e voltage bias.txt - 0.5e-9 0",  "f voltage bias.txt - 0.125e-9 0"};

void expect_sorted(const std::vector<std::string>& rows)
{
    flat("bias.txt", 1e-16 / (1 - low / high));
    const auto result = run_noise(sources(rows));
    check(result.status == 0, "noise failed: " + result.err);
    const double total = 0.09 + 0.25 + 0.01 + 0.16 + 0.04 + 0.0025;
    check_near(result.figure("rj_rms_ps"), std::sqrt(total), 1e-4, "rj_rms_ps");
    check_near(result.figure("sources"), 6, 0, "sources");
    const char* const order[] = {"b", "d", "a", "e", "c"};
    for (int k = 0; k < 5; ++k)
        check_contains(result.out, "largest_" + std::to_string(k + 1) + " = " + order[k] + "\n", "stdout");
    check(result.out.find("largest_6") == std::string::npos, "only five sources are named");
    check(result.out.find("jitter_b_ps") < result.out.find("jitter_d_ps") &&
              result.out.find("jitter_e_ps") < result.out.find("jitter_c_ps") &&
              result.out.find("jitter_c_ps") < result.out.find("jitter_f_ps"),
          "sources are not printed largest first:\n" + result.out);
    check_near(result.figure("jitter_d_ps"), 0.4, 1e-4, "jitter_d_ps");
    check_near(result.figure("share_b_pct"), 25 / total, 0.01, "share_b_pct");
    check_near(result.figure("share_f_pct"), 0.25 / total, 0.01, "share_f_pct");
}

}  // namespace

TEST_CASE(noise_largest_first)
{
    expect_sorted(unequal);
}

TEST_CASE(noise_largest_last)
{
    expect_sorted({unequal.rbegin(), unequal.rend()});
}

// ---------------------------------------------------------------------------
// Faults
// ---------------------------------------------------------------------------

TEST_CASE(fault_noise)
{
    const std::string good = "m1 current " + flat("white.txt", 1e-22) + " 2e3 0 0";
    check(run_noise(sources({good})).status == 0, "the good table failed");

    // files
    expect_fault(run_noise(scratch("absent.txt")), 1, "absent.txt: cannot open");
    expect_fault(run_noise(sources({"m1 current absent.txt 2e3 0 0"})), 1, "absent.txt: cannot open");
    write_text(scratch("empty.txt"), "# nothing\n\n");
    expect_fault(run_noise(scratch("empty.txt")), 1, "empty.txt: empty table");
    expect_fault(run_noise(sources({})), 1, "sources.txt: no sources");
    write_text(scratch("short.txt"), "name kind psd rms mean\nm1 current white.txt 2e3 0\n");
    expect_fault(run_noise(scratch("short.txt")), 1, "short.txt:1: no column 'loop'");

    // garbled rows
    expect_fault(run_noise(sources({"m1 current white.txt 2e3x 0 0"})), 1, "sources.txt:3: rms '2e3x' is not a number");
    expect_fault(run_noise(sources({"m1 current white.txt 2e3 0"})), 1, "sources.txt:3: 5 values, header has 6");
    expect_fault(run_noise(sources({good, "m1 current white.txt 1e3 0 0"})), 1, "source 'm1' appears twice");
    expect_fault(run_noise(sources({"m-1 current white.txt 2e3 0 0"})), 1, "name 'm-1' must be letters");
    expect_fault(run_noise(sources({"m1 charge white.txt 2e3 0 0"})), 1, "kind 'charge' is not current or voltage");
    expect_fault(run_noise(sources({"m1 current white.txt 1e3 -2e3 0"})), 1, "rms must be at least the magnitude");
    expect_fault(run_noise(sources({"m1 voltage white.txt 1e3 1e-9 0"})), 1, "with rms '-'");
    expect_fault(run_noise(sources({"m1 current white.txt 2e3 0 1.5"})), 1, "loop must lie from 0 to 1");

    // spectra
    expect_fault(run_noise(sources({"m1 current " + spectrum("negative.txt", {{1e5, 1e-22}, {1e10, -1e-22}}) +
                                    " 2e3 0 0"})),
                 1, "negative.txt:3: negative psd");
    expect_fault(run_noise(sources({"m1 current " +
                                    spectrum("negative.txt", {{1e5, 1e-11}, {1e10, -1e-11}}, "density") + " 2e3 0 0"})),
                 1, "negative.txt:3: negative density");
    write_text(scratch("garbled.txt"), "frequency psd\n1e5 1e-22\n1e1O 1e-22\n");
    expect_fault(run_noise(sources({"m1 current garbled.txt 2e3 0 0"})), 1, "garbled.txt:3: '1e1O' is not a number");
    write_text(scratch("header.txt"), "frequency psd\n");
    expect_fault(run_noise(sources({"m1 current header.txt 2e3 0 0"})), 1, "header.txt: no data rows");
    write_text(scratch("falling.txt"), "frequency psd\n1e10 1e-22\n1e5 1e-22\n");
    expect_fault(run_noise(sources({"m1 current falling.txt 2e3 0 0"})), 1, "falling.txt:3: frequency does not rise");
    write_text(scratch("both.txt"), "frequency psd density\n1e5 1e-22 1e-11\n1e10 1e-22 1e-11\n");
    expect_fault(run_noise(sources({"m1 current both.txt 2e3 0 0"})), 1, "needs one column psd");
    const std::string narrow = spectrum("narrow.txt", {{1e7, 1e-22}, {1e10, 1e-22}});
    expect_fault(run_noise(sources({"m1 current " + narrow + " 2e3 0 0"})), 1, "not 1e+06 Hz");
    const std::string below = spectrum("below.txt", {{1e5, 1e-22}, {2e9, 1e-22}});
    expect_fault(run_noise(sources({"m1 current " + below + " 2e3 0 0"})), 1, "not 3.2e+09 Hz");
    check(run_noise(sources({"v1 voltage " + below + " - 1e-9 0"})).status == 0,
          "a voltage needs no spectrum at the carrier");

    // band and loop
    const std::string path = sources({good});
    expect_fault(run_noise(path, {"--band", "1e9,1e9"}), 2, "--band must rise");
    expect_fault(run_noise(path, {"--band", "1e9,1e6"}), 2, "--band must rise");
    expect_fault(run_noise(path, {"--band", "0,1e9"}), 2, "--band must start above 0 Hz");
    expect_fault(run_noise(path, {"--band", "1e6,2e9"}), 2, "at or below half the clock frequency");
    expect_fault(run_noise(path, {"--band", "1e6"}), 2, "--band takes two");
    expect_fault(run_noise(sources({"m1 current white.txt 2e3 0 1"})), 2, "--loop-bw is needed");
    expect_fault(run_noise(sources({"m1 current white.txt 0 0 0"})), 1, "every source gives zero jitter");
}
