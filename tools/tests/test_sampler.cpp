// ---------------------------------------------------------------------------
// test_sampler.cpp     sampler reading and margin cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

using namespace kptest;

namespace {

constexpr double period     = 250 * ps;
constexpr double first_edge = 100 * ps;

double edge_time(int n)
{
    return first_edge + n * period;
}

std::vector<double> clock_rises(int edges)
{
    std::vector<double> rises;
    for (int n = 0; n < edges; ++n)
        rises.push_back(edge_time(n));
    return rises;
}

std::vector<double> clock_falls(int edges)
{
    std::vector<double> falls;
    for (int n = 0; n < edges; ++n)
        falls.push_back(edge_time(n) + period / 2);
    return falls;
}

// A wrong level shown after edge n - 1 and gone 2 ps before edge n, so that
// only the reading before edge n sees it.
void wrong_before(int n, std::vector<double>& rises, std::vector<double>& falls)
{
    rises.push_back(edge_time(n - 1) + 30 * ps);
    falls.push_back(edge_time(n) - 2 * ps);
}

// ---------------------------------------------------------------------------
// Decisions
// ---------------------------------------------------------------------------

// Case 0 expects 011 and misreads q2 before edge 5, and before edge 1,
// which is skipped. Case 1 expects 100 and misreads q6 before edge 7 and
// early before edge 8.
std::string write_decisions(const std::string& file)
{
    std::vector<double> q2_0_rises, q2_0_falls;
    wrong_before(1, q2_0_rises, q2_0_falls);
    wrong_before(5, q2_0_rises, q2_0_falls);
    std::vector<double> q6_1_rises, q6_1_falls, early_1_rises, early_1_falls;
    wrong_before(7, q6_1_rises, q6_1_falls);
    wrong_before(8, early_1_rises, early_1_falls);

    const std::string path = scratch(file);
    write_table(path, {"v(in_p0)", "v(q2_0)", "v(q6_0)", "v(early0)", "v(in_p1)", "v(q2_1)", "v(q6_1)", "v(early1)"},
                {Signal(clock_rises(10), clock_falls(10)), Signal(q2_0_rises, q2_0_falls), Signal({40 * ps}, {}),
                 Signal({40 * ps}, {}), Signal(clock_rises(10), clock_falls(10)), Signal({40 * ps}, {}),
                 Signal(q6_1_rises, q6_1_falls), Signal(early_1_rises, early_1_falls)},
                edge_time(10));
    return path;
}

Outcome run_decide(const std::string& path, const std::string& q2, const std::string& q6,
                   const std::vector<std::string>& extra)
{
    std::vector<std::string> arguments = {"decide", "--waves", path, "--vdd", "0.7", "--clocks", "in_p0,in_p1",
                                          "--q2", q2, "--q6", q6};
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run_kpmeas(arguments);
}

}  // namespace

TEST_CASE(decide_known)
{
    const std::string path = write_decisions("decisions.txt");
    const auto result = run_decide(path, "q2_0,q2_1", "q6_0,q6_1",
                                   {"--early", "early0,early1", "--expect", "011,100"});
    check(result.status == 0, "decide failed: " + result.err);
    check_near(result.figure("case0_misread"), 1, 0, "case0_misread");
    check_near(result.figure("case1_misread"), 2, 0, "case1_misread");
    check_near(result.figure("sampler_misread"), 3, 0, "sampler_misread");
    check_near(result.figure("case0_readings"), 8, 0, "case0_readings");
    check_near(result.figure("case0_q2"), 0, 0, "case0_q2");
    check_near(result.figure("case0_q6"), 1, 0, "case0_q6");
    check_near(result.figure("case0_early"), 1, 0, "case0_early");
    check_near(result.figure("case1_q2"), 1, 0, "case1_q2");
    check_near(result.figure("case1_q6"), 0, 0, "case1_q6");
    check_near(result.figure("case1_early"), 0, 0, "case1_early");

    // the skipped misread counts once no edge is skipped
    const auto all = run_decide(path, "q2_0,q2_1", "q6_0,q6_1",
                                {"--early", "early0,early1", "--expect", "011,100", "--skip", "0"});
    check_near(all.figure("case0_misread"), 2, 0, "case0_misread with no edge skipped");
}

// Without early only the q2 and q6 misreads count, and with q2 and q6
// swapped every reading is wrong.
TEST_CASE(decide_swapped)
{
    const std::string path = write_decisions("decisions.txt");
    const auto plain = run_decide(path, "q2_0,q2_1", "q6_0,q6_1",
                                  {"--expect", "01,10", "--prefix", "harmonic", "--total", "harmonic_misread"});
    check(plain.status == 0, "decide failed: " + plain.err);
    check_near(plain.figure("harmonic_misread"), 2, 0, "harmonic_misread without early");
    check_near(plain.figure("harmonic1_misread"), 1, 0, "harmonic1_misread without early");
    check(plain.figures.count("harmonic0_early") == 0, "early printed without --early");
    check(plain.figures.count("sampler_misread") == 0, "sampler_misread printed under --total");

    const auto swapped = run_decide(path, "q6_0,q6_1", "q2_0,q2_1", {"--expect", "01,10"});
    check_near(swapped.figure("case0_misread"), 8, 0, "case0_misread with q2 and q6 swapped");
    check_near(swapped.figure("case1_misread"), 8, 0, "case1_misread with q2 and q6 swapped");
}

TEST_CASE(fault_decide)
{
    const std::string path = write_decisions("decisions.txt");
    expect_fault(run_decide(path, "q2_0", "q6_0,q6_1", {"--expect", "01,10"}), 2, "--q2 takes as many as");
    expect_fault(run_decide(path, "q2_0,q2_1", "q6_0,q6_1", {"--expect", "01,1"}), 2, "needs 2 bits");
    expect_fault(run_decide(path, "q2_0,q2_1", "q6_0,q6_1", {"--expect", "01,1x"}), 2, "bits 0 and 1");
    expect_fault(run_decide(path, "q2_0,q2_1", "q6_0,q6_1", {"--expect", "01,10", "--skip", "10"}), 1,
                 "no sampling edge after the first 10");
    expect_fault(run_decide(path, "q2_0,q2_9", "q6_0,q6_1", {"--expect", "01,10"}), 1, "no column 'q2_9'");
    expect_fault(run_decide(case_file("kpmeas_short_row.txt"), "a,a", "b,b", {"--expect", "01,10"}), 1,
                 "kpmeas_short_row.txt:3:");
}

// ---------------------------------------------------------------------------
// Harmonic readings
// ---------------------------------------------------------------------------

namespace {

// A level held from 40 ps, or low, with wrong levels shown only to the
// readings before the listed edges.
Signal level_with_misreads(bool high, const std::vector<int>& misread_edges)
{
    std::vector<double> rises, falls;
    if (high)
        rises.push_back(40 * ps);
    for (int n : misread_edges) {
        auto& away = high ? falls : rises;
        auto& back = high ? rises : falls;
        away.push_back(edge_time(n - 1) + 30 * ps);
        back.push_back(edge_time(n) - 2 * ps);
    }
    return Signal(rises, falls);
}

struct Misreads {
    std::vector<int> q2_half, q6_half, q2_three, q6_three;
};

// Case 0 runs at a span of T/2 (q2 low, q6 high) and case 1 at 3T/2 (q2
// high, q6 low).
std::string write_harmonic(const std::string& file, const Misreads& misreads)
{
    const std::string path = scratch(file);
    write_table(path, {"v(in_p_half)", "v(q2_half)", "v(q6_half)", "v(in_p_three)", "v(q2_three)", "v(q6_three)"},
                {Signal(clock_rises(10), clock_falls(10)), level_with_misreads(false, misreads.q2_half),
                 level_with_misreads(true, misreads.q6_half), Signal(clock_rises(10), clock_falls(10)),
                 level_with_misreads(true, misreads.q2_three), level_with_misreads(false, misreads.q6_three)},
                edge_time(10));
    return path;
}

Outcome run_harmonic(const std::string& path, const std::string& spans, const std::vector<std::string>& extra = {})
{
    std::vector<std::string> arguments = {"harmonic", "--waves", path, "--vdd", "0.7", "--clocks",
                                          "in_p_half,in_p_three", "--q2", "q2_half,q2_three", "--q6",
                                          "q6_half,q6_three", "--spans", spans};
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run_kpmeas(arguments);
}

void check_misreads(const Outcome& result, double half, double three, const std::string& label)
{
    check(result.status == 0, label + ": harmonic failed: " + result.err);
    check_near(result.figure("case0_misread"), half, 0, label + " case0_misread");
    check_near(result.figure("case1_misread"), three, 0, label + " case1_misread");
    check_near(result.figure("misread"), half + three, 0, label + " misread");
    check_near(result.figure("case0_readings"), 8, 0, label + " case0_readings");
    check_near(result.figure("case1_readings"), 8, 0, label + " case1_readings");
}

}  // namespace

TEST_CASE(harmonic_none)
{
    const auto result = run_harmonic(write_harmonic("clean.txt", {}), "1,3");
    check_misreads(result, 0, 0, "clean");
    check_near(result.figure("case0_q2"), 0, 0, "case0_q2");
    check_near(result.figure("case0_q6"), 1, 0, "case0_q6");
    check_near(result.figure("case1_q2"), 1, 0, "case1_q2");
    check_near(result.figure("case1_q6"), 0, 0, "case1_q6");
}

TEST_CASE(harmonic_one_wrong)
{
    Misreads misreads;
    misreads.q2_half = {5};
    check_misreads(run_harmonic(write_harmonic("one.txt", misreads), "1,3"), 1, 0, "one wrong");
}

TEST_CASE(harmonic_q6_only)
{
    Misreads misreads;
    misreads.q6_three = {4, 9};
    check_misreads(run_harmonic(write_harmonic("q6.txt", misreads), "1,3"), 0, 2, "q6 only");
}

TEST_CASE(harmonic_q2_only)
{
    Misreads misreads;
    misreads.q2_three = {3};
    misreads.q2_half  = {6, 7, 8};
    check_misreads(run_harmonic(write_harmonic("q2.txt", misreads), "1,3"), 3, 1, "q2 only");
}

// A reading with both bits wrong is one misread, and readings before the
// third edge are not judged unless --skip says so.
TEST_CASE(harmonic_both_bits)
{
    Misreads misreads;
    misreads.q2_half  = {1, 6};
    misreads.q6_half  = {6};
    check_misreads(run_harmonic(write_harmonic("both.txt", misreads), "1,3"), 1, 0, "both bits");
    const auto all = run_harmonic(write_harmonic("both.txt", misreads), "1,3", {"--skip", "0"});
    check_near(all.figure("case0_misread"), 2, 0, "case0_misread with no edge skipped");
    check_near(all.figure("case0_readings"), 10, 0, "case0_readings with no edge skipped");
}

// The sense follows the span: swapped spans read wrong at every edge, and
// spans of 5T/2 and 7T/2 read as T/2 and 3T/2 do.
TEST_CASE(harmonic_span_sense)
{
    const std::string path = write_harmonic("sense.txt", {});
    check_misreads(run_harmonic(path, "3,1"), 8, 8, "swapped spans");
    check_misreads(run_harmonic(path, "5,7"), 0, 0, "spans 5 and 7");
    check_misreads(run_harmonic(path, "1,1"), 0, 8, "both spans T/2");

    const auto renamed = run_harmonic(path, "3,3", {"--prefix", "harmonic", "--total", "harmonic_misread"});
    check_near(renamed.figure("harmonic0_misread"), 8, 0, "harmonic0_misread");
    check_near(renamed.figure("harmonic_misread"), 8, 0, "harmonic_misread");
    check(renamed.figures.count("misread") == 0, "misread printed under --total");
}

TEST_CASE(fault_harmonic)
{
    const std::string path = write_harmonic("faults.txt", {});
    expect_fault(run_harmonic(path, "2,3"), 2, "odd");
    expect_fault(run_harmonic(path, "-1,3"), 2, "odd");
    expect_fault(run_harmonic(path, "1.5,3"), 2, "odd");
    expect_fault(run_harmonic(path, "1"), 2, "--spans takes as many as --clocks");
    expect_fault(run_kpmeas({"harmonic", "--waves", path, "--vdd", "0.7", "--clocks", "in_p_half,in_p_three",
                             "--q2", "q2_half,q2_three", "--q6", "q6_half,q6_none", "--spans", "1,3"}),
                 1, "no column 'q6_none'");

    const std::string no_q6 = scratch("no_q6.txt");
    write_table(no_q6, {"v(in_p_half)", "v(q2_half)"}, {Signal(clock_rises(10), clock_falls(10)), Signal()},
                edge_time(10));
    expect_fault(run_kpmeas({"harmonic", "--waves", no_q6, "--vdd", "0.7", "--clocks", "in_p_half", "--q2",
                             "q2_half", "--q6", "q6_half", "--spans", "1"}),
                 1, "no column 'q6_half'");

    expect_fault(run_kpmeas({"harmonic", "--waves", case_file("kpmeas_harmonic_garbled.txt"), "--vdd", "0.7",
                             "--clocks", "in_p_half", "--q2", "q2_half", "--q6", "q6_half", "--spans", "1"}),
                 1, "kpmeas_harmonic_garbled.txt:6:");
    expect_fault(run_kpmeas({"harmonic", "--waves", scratch("absent.txt"), "--vdd", "0.7", "--clocks", "in_p_half",
                             "--q2", "q2_half", "--q6", "q6_half", "--spans", "1"}),
                 1, "absent.txt");
}

// ---------------------------------------------------------------------------
// Stimulus
// ---------------------------------------------------------------------------

namespace {

struct Crossings {
    std::vector<double> rises, falls;
    double              start = 0;
};

// Mid-supply crossings of one source's pwl in a written stimulus, with the
// levels read as fractions of vdd.
Crossings crossings_of(const std::string& path, const std::string& source)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    const std::string all = text.str();
    const std::size_t at = all.find("\n" + source + " ");
    check(at != std::string::npos, "no source " + source + " in " + path);
    const std::size_t open  = all.find("pwl(", at);
    const std::size_t close = all.find(')', open);
    check(open != std::string::npos && close != std::string::npos, source + " has no pwl");

    std::istringstream items(all.substr(open + 4, close - open - 4));
    std::vector<std::pair<double, double>> points;
    for (std::string time, level; items >> time;) {
        if (time == "+")
            continue;
        check(static_cast<bool>(items >> level), source + ": odd pwl");
        double fraction = 0;
        if (level == "{vdd}")
            fraction = 1;
        else if (level != "0") {
            check(level.size() > 6 && level.front() == '{' && level.substr(level.size() - 5) == "*vdd}",
                  source + ": level " + level);
            fraction = std::strtod(level.c_str() + 1, nullptr);
        }
        points.emplace_back(std::strtod(time.c_str(), nullptr), fraction);
    }
    check(points.size() > 2 && points.front().first == 0, source + " does not start at 0");

    Crossings result;
    result.start = points.front().second;
    for (std::size_t k = 1; k < points.size(); ++k) {
        const auto& [t0, v0] = points[k - 1];
        const auto& [t1, v1] = points[k];
        check(t1 > t0, source + ": pwl times do not rise");
        if ((v0 < 0.5) == (v1 < 0.5))
            continue;
        const double when = t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0);
        (v1 > v0 ? result.rises : result.falls).push_back(when);
    }
    return result;
}

void check_times(const std::vector<double>& actual, const std::vector<double>& expected, const std::string& label)
{
    check(actual.size() == expected.size(), label + ": " + std::to_string(actual.size()) + " crossings, expected " +
                                                std::to_string(expected.size()));
    for (std::size_t k = 0; k < actual.size(); ++k)
        check_near(actual[k] / ps, expected[k], 0.01, label + " " + std::to_string(k));
}

std::vector<double> series(double first, std::size_t count, double step = 250)
{
    std::vector<double> times;
    for (std::size_t k = 0; k < count; ++k)
        times.push_back(first + static_cast<double>(k) * step);
    return times;
}

Outcome run_stimulus(const std::string& path, const std::string& span, const std::vector<std::string>& extra = {})
{
    std::vector<std::string> arguments = {"stimulus", "--copy", "a", "--period", "250e-12", "--first", "100e-12",
                                          "--edge", "60e-12", "--cycles", "4", "--span", span, "--resistance",
                                          "100", "--out", path};
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run_kpmeas(arguments);
}

}  // namespace

// Period 250 ps, first sampling edge at 100 ps, edges 0 to 4, and a run end
// a quarter period after edge 4.
TEST_CASE(stimulus_half)
{
    const std::string path = scratch("half.inc");
    const auto result = run_stimulus(path, "1");
    check(result.status == 0, "stimulus failed: " + result.err);
    check_near(result.figure("stop_ps"), 1162.5, 1e-6, "stop_ps");

    const auto in_p = crossings_of(path, "Vin_p_a");
    check_times(in_p.rises, series(100, 5), "in_p rises");
    check_times(in_p.falls, series(225, 5), "in_p falls");
    const auto in_n = crossings_of(path, "Vin_n_a");
    check_times(in_n.rises, series(225, 5), "in_n rises");
    check_times(in_n.falls, series(100, 5), "in_n falls");
    const auto tap2 = crossings_of(path, "Vtap2_in_a");
    check_times(tap2.rises, series(162.5, 5), "tap2 rises");
    check_times(tap2.falls, series(37.5, 6), "tap2 falls");
    check(tap2.start > 0.5, "tap 2 starts low");
    const auto tap6 = crossings_of(path, "Vtap6_in_a");
    check_times(tap6.rises, series(37.5, 6), "tap6 rises");
    check_times(tap6.falls, series(162.5, 5), "tap6 falls");
    const auto line_out = crossings_of(path, "Vline_out_a");
    check_times(line_out.rises, series(225, 5), "line_out rises");

    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    check_contains(text.str(), "Rtap2_in_a tap2_in_a_src tap2_in_a {100*rscale}", "source resistance");
}

// Tap 2 of a 3T/2 span sits 3T/4 after in_p, where tap 6 of a T/2 span is,
// and line_out keeps its place modulo a period.
TEST_CASE(stimulus_three_halves)
{
    const std::string path = scratch("three.inc");
    const auto result = run_stimulus(path, "3", {"--line-offset", "10e-12"});
    check(result.status == 0, "stimulus failed: " + result.err);
    const auto tap2 = crossings_of(path, "Vtap2_in_a");
    check_times(tap2.rises, series(37.5, 6), "tap2 rises");
    check_times(tap2.falls, series(162.5, 6), "tap2 falls");
    const auto tap6 = crossings_of(path, "Vtap6_in_a");
    check_times(tap6.rises, series(162.5, 6), "tap6 rises");
    const auto line_out = crossings_of(path, "Vline_out_a");
    check_times(line_out.rises, series(235, 6), "line_out rises");
    const auto in_p = crossings_of(path, "Vin_p_a");
    check_times(in_p.rises, series(100, 5), "in_p rises");
}

// Setup: the taps lag by 30 ps up to cycle 0 and 1 ps more each cycle
// after. Hold: they lead by as much. The clocks do not move.
TEST_CASE(stimulus_sweep)
{
    const std::string setup = scratch("setup.inc");
    check(run_stimulus(setup, "1", {"--side", "setup", "--sweep", "30"}).status == 0, "setup stimulus failed");
    const auto late = crossings_of(setup, "Vtap2_in_a");
    check_times(late.rises, {192.5, 443.5, 694.5, 945.5, 1196.5}, "setup tap2 rises");
    check_times(late.falls, {67.5, 317.5, 568.5, 819.5, 1070.5, 1321.5}, "setup tap2 falls");
    check_times(crossings_of(setup, "Vtap6_in_a").rises, {67.5, 317.5, 568.5, 819.5, 1070.5, 1321.5},
                "setup tap6 rises");
    check_times(crossings_of(setup, "Vin_p_a").rises, series(100, 5), "setup in_p rises");

    const std::string hold = scratch("hold.inc");
    check(run_stimulus(hold, "1", {"--side", "hold", "--sweep", "30"}).status == 0, "hold stimulus failed");
    const auto early = crossings_of(hold, "Vtap2_in_a");
    check_times(early.rises, {132.5, 381.5, 630.5, 879.5, 1128.5}, "hold tap2 rises");
    check_times(early.falls, {7.5, 257.5, 506.5, 755.5, 1004.5, 1253.5}, "hold tap2 falls");
    check_times(crossings_of(hold, "Vline_out_a").rises, series(225, 5), "hold line_out rises");
}

TEST_CASE(fault_stimulus)
{
    const std::string path = scratch("fault.inc");
    expect_fault(run_stimulus(path, "2"), 2, "odd");
    expect_fault(run_stimulus(path, "0"), 2, "odd");
    expect_fault(run_stimulus(path, "1", {"--edge", "130e-12"}), 2, "--edge");
    expect_fault(run_stimulus(path, "1", {"--side", "setup"}), 2, "--side and --sweep go together");
    expect_fault(run_stimulus(path, "1", {"--sweep", "30"}), 2, "--side and --sweep go together");
    expect_fault(run_stimulus(path, "1", {"--side", "both", "--sweep", "30"}), 2, "--side takes setup or hold");
    expect_fault(run_stimulus(path, "1", {"--sweep", "-5", "--side", "hold"}), 2, "--sweep");
    expect_fault(run_stimulus(scratch("absent/fault.inc"), "1"), 1, "cannot write");
    expect_fault(run_kpmeas({"stimulus", "--copy", "a", "--period", "250e-12", "--first", "100e-12", "--edge",
                             "60e-12", "--cycles", "0", "--span", "1", "--resistance", "100", "--out", path}),
                 2, "--cycles");
}

// ---------------------------------------------------------------------------
// Margin sweep
// ---------------------------------------------------------------------------

namespace {

// q2 turns wrong 20 ps after edge `fails` and stays so. A negative edge
// never fails.
Outcome run_margin(const std::string& file, int fails, const std::string& side)
{
    std::vector<double> q2_rises;
    if (fails >= 0)
        q2_rises.push_back(edge_time(fails) + 20 * ps);
    const std::string path = scratch(file);
    write_table(path, {"v(in_p)", "v(q2)", "v(q6)"},
                {Signal(clock_rises(30), clock_falls(30)), Signal(q2_rises, {}), Signal({40 * ps}, {})},
                edge_time(31));
    char period_text[32];
    std::snprintf(period_text, sizeof period_text, "%.9e", period);
    return run_kpmeas({"margin", "--waves", path, "--vdd", "0.7", "--clock", "in_p", "--q2", "q2", "--q6", "q6",
                       "--expect", "01", "--first", "30", "--cycles", "28", "--period", period_text, "--side",
                       side});
}

}  // namespace

// The decision of edge 12 is the first wrong one. A setup sweep moves the
// tap edge before the sampling edge, so edge 11 decided with the shift of
// cycle 10 (30 + 10 ps). A hold sweep moves the edge after it, so edge 11
// had 30 + 11 ps.
TEST_CASE(margin_setup_hold)
{
    const auto setup = run_margin("setup.txt", 12, "setup");
    check(setup.status == 0, "margin failed: " + setup.err);
    check_near(setup.figure("sampler_setup_margin_ps"), 40, 0, "setup margin");

    const auto hold = run_margin("hold.txt", 12, "hold");
    check(hold.status == 0, "margin failed: " + hold.err);
    check_near(hold.figure("sampler_hold_margin_ps"), 41, 0, "hold margin");

    const auto late = run_margin("late.txt", 20, "setup");
    check_near(late.figure("sampler_setup_margin_ps"), 48, 0, "margin failing at edge 20");

    const auto second = run_margin("second.txt", 1, "setup");
    check_near(second.figure("sampler_setup_margin_ps"), 30, 0, "margin failing at edge 1");
}

TEST_CASE(fault_margin)
{
    expect_fault(run_margin("never.txt", -1, "setup"), 1, "never read wrong in 28 steps");
    expect_fault(run_margin("first.txt", 0, "hold"), 1, "read wrong at its first step");
    expect_fault(run_margin("bad.txt", 12, "both"), 2, "--side takes setup or hold");
}
