// ---------------------------------------------------------------------------
// test_sampler.cpp     sampler reading and margin cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <cstdio>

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
// Margin sweep
// ---------------------------------------------------------------------------

namespace {

// q2 turns wrong 20 ps after edge `fails` and stays so. A negative edge
// never fails.
Outcome run_margin(const std::string& file, int fails, const std::string& delay)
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
                       "--expect", "01", "--first", "30", "--delay", delay, "--cycles", "28", "--period",
                       period_text, "--side", "setup"});
}

}  // namespace

// The decision of edge 12 is the first wrong one. The setup schedule trails
// by one edge, so edge 11 had 30 + 10 ps, and the hold schedule 30 + 11.
TEST_CASE(margin_setup_hold)
{
    const auto setup = run_margin("setup.txt", 12, "1");
    check(setup.status == 0, "margin failed: " + setup.err);
    check_near(setup.figure("sampler_setup_margin_ps"), 40, 0, "margin with delay 1");

    const auto hold = run_margin("hold.txt", 12, "0");
    check_near(hold.figure("sampler_setup_margin_ps"), 41, 0, "margin with delay 0");

    const auto late = run_margin("late.txt", 20, "1");
    check_near(late.figure("sampler_setup_margin_ps"), 48, 0, "margin failing at edge 20");

    const auto second = run_margin("second.txt", 1, "1");
    check_near(second.figure("sampler_setup_margin_ps"), 30, 0, "margin failing at edge 1");
}

TEST_CASE(fault_margin)
{
    expect_fault(run_margin("never.txt", -1, "1"), 1, "never read wrong in 28 steps");
    expect_fault(run_margin("first.txt", 0, "1"), 1, "read wrong at its first step");
    expect_fault(run_margin("bad.txt", 12, "x"), 2, "--delay takes a number");
}
