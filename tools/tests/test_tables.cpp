// ---------------------------------------------------------------------------
// test_tables.cpp      band coverage, loop gain and seed spread cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <cstdio>
#include <functional>
#include <utility>

using namespace kptest;

namespace {

std::string text(const char* format, double value)
{
    char buffer[48];
    std::snprintf(buffer, sizeof buffer, format, value);
    return buffer;
}

// ---------------------------------------------------------------------------
// Band tables
// ---------------------------------------------------------------------------

// Spans 0.2 of the band's swing either side of the slow span at 0.14 and
// 0.28 V and of the fast span at 0.42 and 0.56 V, so that linear
// interpolation at 0.21 and 0.49 V lands exactly on them.
std::string write_bands(const std::string& file, const std::vector<std::pair<double, double>>& ranges)
{
    std::string table = "# band  vctrl_v  span_s\nband vctrl_v span_s\n";
    for (std::size_t band = 0; band < ranges.size(); ++band) {
        const double slow  = 1 / (2 * ranges[band].first * 1e9);
        const double fast  = 1 / (2 * ranges[band].second * 1e9);
        const double swing = 0.2 * (slow - fast);
        const std::pair<double, double> points[] = {
            {0.14, slow + swing}, {0.28, slow - swing}, {0.42, fast + swing}, {0.56, fast - swing}};
        for (const auto& [vctrl, span] : points)
            table += std::to_string(band) + " " + text("%.2f", vctrl) + " " + text("%.15e", span) + "\n";
    }
    const std::string path = scratch(file);
    write_text(path, table);
    return path;
}

Outcome run_bands(const std::string& path, const std::string& low = "0.21", const std::string& high = "0.49")
{
    return run_kpmeas({"bands", "--table", path, "--lock-low", low, "--lock-high", high});
}

void expect_bands(const Outcome& result, const std::vector<std::pair<double, double>>& ranges, double f_min,
                  double f_max, double overlap)
{
    check(result.status == 0, "bands failed: " + result.err);
    check_near(result.figure("f_min_ghz"), f_min, 2e-4, "f_min_ghz");
    check_near(result.figure("f_max_ghz"), f_max, 2e-4, "f_max_ghz");
    check_near(result.figure("overlap_pct"), overlap, 2e-4, "overlap_pct");
    for (std::size_t band = 0; band < ranges.size(); ++band) {
        const std::string name = "band_" + std::to_string(band);
        check_near(result.figure(name + "_f_low_ghz"), ranges[band].first, 2e-4, name + "_f_low_ghz");
        check_near(result.figure(name + "_f_high_ghz"), ranges[band].second, 2e-4, name + "_f_high_ghz");
        check_near(result.figure(name + "_ratio"), ranges[band].second / ranges[band].first, 2e-4,
                   name + "_ratio");
    }
}

// ---------------------------------------------------------------------------
// Gain tables
// ---------------------------------------------------------------------------

// Band spans in ps against vctrl in volts, sampled every 70 mV from 0.07 to
// 0.63 V. Central differences are exact for these on an even grid.
double curved(double vctrl) { return 200 - 100 * vctrl - 100 * vctrl * vctrl; }
double straight(double vctrl) { return 300 - 250 * vctrl; }

std::string write_spans(const std::string& file, const std::vector<std::function<double(double)>>& bands)
{
    std::string table = "band vctrl_v span_s\n";
    for (std::size_t band = 0; band < bands.size(); ++band)
        for (int k = 1; k <= 9; ++k) {
            const std::string vctrl = text("%.2f", 0.07 * k);
            table += std::to_string(band) + " " + vctrl + " " +
                     text("%.15e", bands[band](std::stod(vctrl)) * 1e-12) + "  # ps from the curve\n";
        }
    const std::string path = scratch(file);
    write_text(path, table);
    return path;
}

// Icp is 10 uA at 0.35 V and rises 10 uA/V in setting 1, twice that in
// setting 3. Up is 1.2 Icp and down -0.8 Icp, a sign as ngspice gives it.
std::string write_pump(const std::string& file, const std::vector<double>& points = {0.0, 0.35, 0.7})
{
    std::string table = "setting vctrl_v i_up_a i_dn_a\n";
    for (int setting : {1, 3})
        for (double vctrl : points) {
            const double current = (setting == 1 ? 1 : 2) * (10e-6 + 10e-6 * (vctrl - 0.35));
            table += std::to_string(setting) + " " + text("%.2f", vctrl) + " " + text("%.15e", 1.2 * current) +
                     " " + text("%.15e", -0.8 * current) + "\n";
        }
    const std::string path = scratch(file);
    write_text(path, table);
    return path;
}

Outcome run_gain(const std::string& spans, const std::string& pump, bool window = true)
{
    std::vector<std::string> arguments = {"gain", "--table", spans, "--pump", pump, "--cloop", "10e-15"};
    if (window)
        arguments.insert(arguments.end(), {"--lock-low", "0.21", "--lock-high", "0.49"});
    return run_kpmeas(arguments);
}

// ---------------------------------------------------------------------------
// Seed tables
// ---------------------------------------------------------------------------

// Pair values in ps for three seeds. Others get 0.5, -0.5 and 0 ps, which
// give a mean of 0, a sigma of 0.5 ps and 1.5 ps at 3 sigma.
std::string write_seeds(const std::string& file, const std::vector<std::pair<int, std::vector<double>>>& pairs,
                        const std::vector<double>& seeds = {11, 12, 13})
{
    std::string table = "seed e0 e1 e2 e3 e4 e5 e6 e7\n";
    for (std::size_t row = 0; row < seeds.size(); ++row) {
        table += text("%g", seeds[row]);
        for (int k = 0; k < 8; ++k) {
            const double quiet[] = {0.5, -0.5, 0.0};
            double value = quiet[row % 3];
            for (const auto& [pair, values] : pairs)
                if (pair == k)
                    value = values[row];
            table += " " + text("%.6e", value * 1e-12);
        }
        table += "\n";
    }
    const std::string path = scratch(file);
    write_text(path, table);
    return path;
}

void expect_spread(const Outcome& result, double three_sigma, int pair)
{
    check(result.status == 0, "spread failed: " + result.err);
    check_near(result.figure("spacing_3sigma_ps"), three_sigma, 2e-4, "spacing_3sigma_ps");
    check_near(result.figure("spacing_3sigma_pair"), pair, 0, "spacing_3sigma_pair");
    check_near(result.figure("seeds"), 3, 0, "seeds");
    check_near(result.figure("spacing_3_mean_ps"), 0.0, 2e-4, "spacing_3_mean_ps");
    check_near(result.figure("spacing_3_sigma_ps"), 0.5, 2e-4, "spacing_3_sigma_ps");
}

}  // namespace

// ---------------------------------------------------------------------------
// Bands
// ---------------------------------------------------------------------------

// Spans at 0.21 and 0.49 V, worked by hand:
//   band 0  125 ps (4 GHz) at 3/4 of 0 to 0.28 V, 80 ps (6.25 GHz) at 1/4 of 0.42 to 0.7 V
//   band 1  156.25 ps (3.2 GHz) and 100 ps (5 GHz), both at midpoints
//   band 2  200 ps (2.5 GHz) and 125 ps (4 GHz), both on sample points
//   band 3  250 ps (2 GHz) and 156.25 ps (3.2 GHz)
// Overlaps: 1.0/1.8 GHz = 55.56 %, 0.8/1.5 GHz = 53.33 %, 0.7/1.2 GHz = 58.33 %.
TEST_CASE(bands_known)
{
    const std::string path = scratch("bands.txt");
    write_text(path,
               "# line spans at tt\n"
               "band  vctrl_v  span_s\n"
               "2     0.07     230e-12\n"
               "0     0.00     140e-12\n"
               "0     0.28     120e-12   # slow end\n"
               "3     0.14     270e-12\n"
               "3     0.28     230e-12\n"
               "3     0.42     170e-12\n"
               "3     0.56     142.5e-12\n"
               "1     0.14     170e-12\n"
               "1     0.28     142.5e-12\n"
               "\n"
               "1     0.42     110e-12\n"
               "1     0.56     90e-12\n"
               "2     0.21     200e-12\n"
               "2     0.35     160e-12\n"
               "2     0.49     125e-12\n"
               "2     0.63     110e-12\n"
               "0     0.70     50e-12\n"
               "0     0.42     90e-12\n");
    const auto result = run_bands(path);
    expect_bands(result, {{4.0, 6.25}, {3.2, 5.0}, {2.5, 4.0}, {2.0, 3.2}}, 2.0, 6.25, 100 * 0.8 / 1.5);
    check_near(result.figure("band_0_ratio"), 1.5625, 2e-4, "band_0_ratio");
    check_near(result.figure("band_2_ratio"), 1.6, 2e-4, "band_2_ratio");

    // thresholds given the wrong way round are a bad call
    expect_fault(run_bands(path, "0.49", "0.21"), 2, "--lock-low must be below --lock-high");
}

// Overlaps 0.2/1.1 GHz = 18.18 % first and 0.4/1.1 GHz = 36.36 % second
TEST_CASE(bands_least_first)
{
    const std::vector<std::pair<double, double>> ranges = {{4.4, 6.0}, {3.5, 4.6}, {2.5, 3.9}};
    expect_bands(run_bands(write_bands("first.txt", ranges)), ranges, 2.5, 6.0, 100 * 0.2 / 1.1);
}

// Band 0 is the slowest here, so f_min comes from the first band and f_max
// from the last, and the 18.18 % overlap is the second.
TEST_CASE(bands_least_last)
{
    const std::vector<std::pair<double, double>> ranges = {{2.5, 3.9}, {3.5, 4.6}, {4.4, 6.0}};
    expect_bands(run_bands(write_bands("last.txt", ranges)), ranges, 2.5, 6.0, 100 * 0.2 / 1.1);
}

// A 0.2 GHz gap under a band 0.5 GHz wide reads -40 %.
TEST_CASE(bands_gap)
{
    const std::vector<std::pair<double, double>> ranges = {{4.2, 6.0}, {3.5, 4.0}, {2.5, 3.6}};
    expect_bands(run_bands(write_bands("gap.txt", ranges)), ranges, 2.5, 6.0, -40.0);
}

TEST_CASE(fault_bands)
{
    const std::vector<std::pair<double, double>> ranges = {{4.4, 6.0}, {3.5, 4.6}};
    const std::string path = write_bands("window.txt", ranges);
    check(run_bands(path, "0.14", "0.56").status == 0, "thresholds on the end points must pass");
    expect_fault(run_bands(path, "0.13", "0.49"), 1, "band 0: lock-low 0.13 V is outside the sampled vctrl");
    expect_fault(run_bands(path, "0.21", "0.57"), 1, "lock-high 0.57 V is outside");

    expect_fault(run_bands(case_file("kpmeas_bands_rising.txt")), 1,
                 "band 1 span does not fall as vctrl rises from 0.28 V to 0.42 V");
    expect_fault(run_bands(write_bands("one.txt", {{4.4, 6.0}})), 1, "overlap needs at least two bands, found 1");

    const std::string gap = scratch("numbering.txt");
    write_text(gap, "band vctrl_v span_s\n0 0.1 2e-10\n0 0.6 1e-10\n2 0.1 3e-10\n2 0.6 2e-10\n");
    expect_fault(run_bands(gap), 1, "band 1 is missing");

    const std::string repeated = scratch("repeated.txt");
    write_text(repeated, "band vctrl_v span_s\n0 0.1 2e-10\n0 0.6 1e-10\n1 0.1 3e-10\n1 0.1 2e-10\n");
    expect_fault(run_bands(repeated), 1, "repeated.txt:5: band 1 repeats vctrl 0.1 V");

    const std::string fraction = scratch("fraction.txt");
    write_text(fraction, "band vctrl_v span_s\n0 0.1 2e-10\n0.5 0.6 1e-10\n");
    expect_fault(run_bands(fraction), 1, "fraction.txt:3: band 0.5 is not a whole number");

    const std::string lone = scratch("lone.txt");
    write_text(lone, "band vctrl_v span_s\n0 0.1 2e-10\n0 0.6 1e-10\n1 0.3 3e-10\n");
    expect_fault(run_bands(lone), 1, "lone.txt:4: band 1 has only one vctrl point");

    expect_fault(run_kpmeas({"bands", "--table", path, "--lock-low", "0.21"}), 2, "--lock-high is missing");
}

// ---------------------------------------------------------------------------
// Loop gain
// ---------------------------------------------------------------------------

// beta = Icp |dspan/dvctrl| / 10 fF, both rising with vctrl:
//   curved band    8.6 uA x 142 ps/V = 0.12212 at 0.21 V, 11.4 uA x 198 ps/V = 0.22572 at 0.49 V
//   straight band  8.6 uA x 250 ps/V = 0.215, 11.4 uA x 250 ps/V = 0.285
// and setting 3 doubles each.
TEST_CASE(gain_known)
{
    const auto result = run_gain(write_spans("spans.txt", {curved, straight}), write_pump("pump.txt"));
    check(result.status == 0, "gain failed: " + result.err);
    check_near(result.figure("beta_min"), 0.12212, 1e-4, "beta_min");
    check_near(result.figure("beta_max"), 0.57, 1e-4, "beta_max");
    check_near(result.figure("beta_band_0_setting_1_min"), 0.12212, 1e-4, "beta_band_0_setting_1_min");
    check_near(result.figure("beta_band_0_setting_1_max"), 0.22572, 1e-4, "beta_band_0_setting_1_max");
    check_near(result.figure("beta_band_0_setting_3_min"), 0.24424, 1e-4, "beta_band_0_setting_3_min");
    check_near(result.figure("beta_band_0_setting_3_max"), 0.45144, 1e-4, "beta_band_0_setting_3_max");
    check_near(result.figure("beta_band_1_setting_1_min"), 0.215, 1e-4, "beta_band_1_setting_1_min");
    check_near(result.figure("beta_band_1_setting_1_max"), 0.285, 1e-4, "beta_band_1_setting_1_max");
    check_near(result.figure("beta_band_1_setting_3_min"), 0.43, 1e-4, "beta_band_1_setting_3_min");
    check_near(result.figure("beta_band_1_setting_3_max"), 0.57, 1e-4, "beta_band_1_setting_3_max");
    check(!result.figures.count("beta_band_0_setting_0_min"), "setting 0 is not in the pump table");
}

// With the bands swapped the least beta comes from the last band and the
// greatest from the first.
TEST_CASE(gain_swapped_bands)
{
    const auto result = run_gain(write_spans("spans.txt", {straight, curved}), write_pump("pump.txt"));
    check(result.status == 0, "gain failed: " + result.err);
    check_near(result.figure("beta_min"), 0.12212, 1e-4, "beta_min");
    check_near(result.figure("beta_max"), 0.57, 1e-4, "beta_max");
    check_near(result.figure("beta_band_1_setting_1_min"), 0.12212, 1e-4, "beta_band_1_setting_1_min");
    check_near(result.figure("beta_band_0_setting_3_max"), 0.57, 1e-4, "beta_band_0_setting_3_max");
}

// Without a window the ends count, with one-sided slopes: 7.2 uA x 121 ps/V
// = 0.08712 at 0.07 V and 25.6 uA x 250 ps/V = 0.64 at 0.63 V. The curved
// band reads 25.6 uA x 219 ps/V = 0.56064 at 0.63 V.
TEST_CASE(gain_whole_curve)
{
    const auto result = run_gain(write_spans("spans.txt", {curved, straight}), write_pump("pump.txt"), false);
    check(result.status == 0, "gain failed: " + result.err);
    check_near(result.figure("beta_min"), 0.08712, 1e-4, "beta_min");
    check_near(result.figure("beta_max"), 0.64, 1e-4, "beta_max");
    check_near(result.figure("beta_band_0_setting_3_max"), 25.6 * 219e-4, 1e-4, "beta_band_0_setting_3_max");
}

// Between 0.05 and 0.5 both settings hold the curved band and only setting 1
// the straight one, whose setting 3 reaches 0.57.
TEST_CASE(gain_inside)
{
    const std::string spans = write_spans("spans.txt", {curved, straight}), pump = write_pump("pump.txt");
    auto inside = [&](const std::string& spans_path, const char* low, const char* high) {
        const auto result = run_kpmeas({"gain", "--table", spans_path, "--pump", pump, "--cloop", "10e-15",
                                        "--lock-low", "0.21", "--lock-high", "0.49", "--beta-low", low,
                                        "--beta-high", high});
        check(result.status == 0, "gain failed: " + result.err);
        return result;
    };

    const auto wide = inside(spans, "0.05", "0.5");
    check_near(wide.figure("beta_band_0_setting_1_inside"), 1, 0, "band 0 setting 1");
    check_near(wide.figure("beta_band_0_setting_3_inside"), 1, 0, "band 0 setting 3");
    check_near(wide.figure("beta_band_1_setting_1_inside"), 1, 0, "band 1 setting 1");
    check_near(wide.figure("beta_band_1_setting_3_inside"), 0, 0, "band 1 setting 3");
    check_near(wide.figure("beta_band_0_settings_inside"), 2, 0, "band 0 settings");
    check_near(wide.figure("beta_band_1_settings_inside"), 1, 0, "band 1 settings");
    check_near(wide.figure("beta_bands_without_setting"), 0, 0, "bands without a setting");

    const auto swapped = inside(write_spans("swapped.txt", {straight, curved}), "0.05", "0.5");
    check_near(swapped.figure("beta_band_0_setting_3_inside"), 0, 0, "swapped band 0 setting 3");
    check_near(swapped.figure("beta_band_1_settings_inside"), 2, 0, "swapped band 1 settings");

    // a floor of 0.2 drops the curved band's setting 1 (0.122)
    const auto floor = inside(spans, "0.2", "0.5");
    check_near(floor.figure("beta_band_0_setting_1_inside"), 0, 0, "floor band 0 setting 1");
    check_near(floor.figure("beta_band_0_settings_inside"), 1, 0, "floor band 0 settings");

    // at 0.25 no setting holds either band
    const auto none = inside(spans, "0.25", "0.5");
    check_near(none.figure("beta_band_0_settings_inside"), 0, 0, "band 0 settings");
    check_near(none.figure("beta_band_1_settings_inside"), 0, 0, "band 1 settings");
    check_near(none.figure("beta_bands_without_setting"), 2, 0, "bands without a setting");

    expect_fault(run_kpmeas({"gain", "--table", spans, "--pump", pump, "--cloop", "10e-15", "--beta-low", "0.05"}),
                 2, "--beta-low and --beta-high go together");
    expect_fault(run_kpmeas({"gain", "--table", spans, "--pump", pump, "--cloop", "10e-15", "--beta-low", "0.5",
                             "--beta-high", "0.05"}),
                 2, "--beta-low must be below --beta-high");
    check(!wide.figures.empty() && !run_gain(spans, pump).figures.count("beta_bands_without_setting"),
          "without --beta-low no setting is judged");
}

TEST_CASE(fault_gain)
{
    const std::string spans = write_spans("spans.txt", {curved, straight});
    expect_fault(run_gain(spans, write_pump("narrow.txt", {0.3, 0.7})), 1,
                 "pump setting 1: band 0 point 0.21 V is outside the sampled vctrl (0.3 V to 0.7 V)");

    expect_fault(run_kpmeas({"gain", "--table", spans, "--pump", write_pump("pump.txt"), "--cloop", "10e-15",
                             "--lock-low", "0.22", "--lock-high", "0.27"}),
                 1, "band 0 has no vctrl point inside the lock window (0.22 V to 0.27 V)");
    expect_fault(run_kpmeas({"gain", "--table", spans, "--pump", write_pump("pump.txt"), "--cloop", "10e-15",
                             "--lock-low", "0.22"}),
                 2, "--lock-low and --lock-high go together");
    expect_fault(run_kpmeas({"gain", "--table", spans, "--pump", write_pump("pump.txt"), "--cloop", "0"}), 2,
                 "--cloop must be positive");
    expect_fault(run_gain(spans, spans), 1, "no column 'i_up_a'");
    expect_fault(run_gain(case_file("kpmeas_bands_rising.txt"), write_pump("pump.txt")), 1, "does not fall");
}

// ---------------------------------------------------------------------------
// Spread over seeds
// ---------------------------------------------------------------------------

// -2, -4 and -6 ps give |mean| + 3 sigma = 4 + 6 = 10 ps, and 3, 4 and 5 ps
// give 4 + 3 = 7 ps.
TEST_CASE(spread_worst_first)
{
    const auto result = run_kpmeas({"spread", "--table", write_seeds("first.txt", {{0, {-2, -4, -6}}, {7, {3, 4, 5}}})});
    expect_spread(result, 10.0, 0);
    check_near(result.figure("spacing_0_mean_ps"), -4.0, 2e-4, "spacing_0_mean_ps");
    check_near(result.figure("spacing_0_sigma_ps"), 2.0, 2e-4, "spacing_0_sigma_ps");
    check_near(result.figure("spacing_7_mean_ps"), 4.0, 2e-4, "spacing_7_mean_ps");
    check_near(result.figure("spacing_7_sigma_ps"), 1.0, 2e-4, "spacing_7_sigma_ps");
}

TEST_CASE(spread_worst_last)
{
    const auto result = run_kpmeas({"spread", "--table", write_seeds("last.txt", {{0, {3, 4, 5}}, {7, {-2, -4, -6}}})});
    expect_spread(result, 10.0, 7);
    check_near(result.figure("spacing_7_mean_ps"), -4.0, 2e-4, "spacing_7_mean_ps");
}

// Equal figures name the lower pair.
TEST_CASE(spread_tie)
{
    const auto result = run_kpmeas({"spread", "--table", write_seeds("tie.txt", {{2, {3, 4, 5}}, {5, {-3, -4, -5}}})});
    expect_spread(result, 7.0, 2);
}

TEST_CASE(fault_spread)
{
    auto spread = [](const std::string& path) { return run_kpmeas({"spread", "--table", path}); };
    const auto two = spread(write_seeds("two.txt", {{4, {1, 3, 0}}}, {1, 2}));
    check(two.status == 0, "two seeds must be enough: " + two.err);
    check_near(two.figure("spacing_4_mean_ps"), 2.0, 2e-4, "spacing_4_mean_ps");
    check_near(two.figure("spacing_4_sigma_ps"), 1.4142136, 2e-4, "spacing_4_sigma_ps");

    expect_fault(spread(write_seeds("one.txt", {}, {1})), 1, "too few seeds (1, need 2)");
    expect_fault(spread(write_seeds("repeat.txt", {}, {4, 5, 4})), 1, "repeat.txt:4: seed 4 appears twice");
    expect_fault(spread(write_seeds("fraction.txt", {}, {4, 4.5, 6})), 1, "fraction.txt:3: seed is not a whole number");
    expect_fault(spread(case_file("kpmeas_spread_no_e7.txt")), 1, "no column 'e7'");
}

// ---------------------------------------------------------------------------
// Table faults
// ---------------------------------------------------------------------------

TEST_CASE(fault_tables)
{
    auto bands = [](const std::string& file) { return run_bands(case_file(file)); };
    expect_fault(bands("kpmeas_table_empty.txt"), 1, "kpmeas_table_empty.txt: empty table");
    expect_fault(bands("kpmeas_table_header_only.txt"), 1, "kpmeas_table_header_only.txt: no data rows");
    expect_fault(bands("kpmeas_bands_no_span.txt"), 1, "kpmeas_bands_no_span.txt: no column 'span_s'");
    expect_fault(bands("kpmeas_bands_short_row.txt"), 1, "kpmeas_bands_short_row.txt:3: 2 values, header has 3");
    expect_fault(bands("kpmeas_bands_garbled.txt"), 1, "kpmeas_bands_garbled.txt:4: '8O.0e-12' is not a number");
    expect_fault(bands("kpmeas_absent.txt"), 1, "kpmeas_absent.txt: cannot open");

    const std::string pump = write_pump("pump.txt");
    const std::string spans = write_spans("spans.txt", {curved, straight});
    expect_fault(run_gain(case_file("kpmeas_bands_short_row.txt"), pump), 1, "kpmeas_bands_short_row.txt:3:");
    expect_fault(run_gain(spans, case_file("kpmeas_table_empty.txt")), 1, "empty table");
    expect_fault(run_gain(spans, case_file("kpmeas_bands_garbled.txt")), 1, "kpmeas_bands_garbled.txt:4:");
    expect_fault(run_kpmeas({"spread", "--table", case_file("kpmeas_table_header_only.txt")}), 1, "no data rows");
    expect_fault(run_kpmeas({"spread", "--table", case_file("kpmeas_bands_short_row.txt")}), 1,
                 "kpmeas_bands_short_row.txt:3:");
}
