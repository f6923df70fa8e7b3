// ---------------------------------------------------------------------------
// test_edges.cpp       crossing and column lookup cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include "edges.hpp"
#include "waves.hpp"

using namespace kptest;
using kpmeas::Slope;

// ---------------------------------------------------------------------------
// Crossings on a ramp
// ---------------------------------------------------------------------------

TEST_CASE(edges_rising)
{
    // 0 to 0.7 V from 10 to 30 ps, then down to 0.1 V from 60 to 70 ps
    const std::vector<double> time  = {0, 10 * ps, 17 * ps, 26 * ps, 30 * ps, 60 * ps, 70 * ps};
    const std::vector<double> value = {0, 0, 0.245, 0.56, 0.7, 0.7, 0.1};

    const auto middle = kpmeas::crossings(time, value, 0.35, Slope::rising);
    check(middle.size() == 1, "one rising crossing expected");
    check_near(middle[0] / ps, 20.0, 1e-9, "rise at 0.35 V (ps)");

    const auto low = kpmeas::crossings(time, value, 0.21, Slope::rising);
    check(low.size() == 1, "one rising crossing at 0.21 V expected");
    check_near(low[0] / ps, 16.0, 1e-9, "rise at 0.21 V (ps)");

    const auto falls = kpmeas::crossings(time, value, 0.35, Slope::falling);
    check(falls.size() == 1, "one falling crossing expected");
    check_near(falls[0] / ps, 60.0 + 10.0 * 0.35 / 0.6, 1e-9, "fall at 0.35 V (ps)");
}

TEST_CASE(edges_falling)
{
    // 0.7 to 0 V from 40 to 48 ps, with one point exactly on the threshold
    const std::vector<double> time  = {0, 40 * ps, 43 * ps, 48 * ps, 60 * ps};
    const std::vector<double> value = {0.7, 0.7, 0.4375, 0.0, 0.0};

    const auto falls = kpmeas::crossings(time, value, 0.35, Slope::falling);
    check(falls.size() == 1, "one falling crossing expected");
    check_near(falls[0] / ps, 44.0, 1e-9, "fall at 0.35 V (ps)");
    check(kpmeas::crossings(time, value, 0.35, Slope::rising).empty(), "no rising crossing expected");

    const std::vector<double> touching = {0.7, 0.7, 0.35, 0.0, 0.0};
    const auto on_threshold = kpmeas::crossings(time, touching, 0.35, Slope::falling);
    check(on_threshold.size() == 1, "one fall through a point on the threshold");
    check_near(on_threshold[0] / ps, 43.0, 1e-9, "fall through a point on the threshold (ps)");
}

// ---------------------------------------------------------------------------
// Front end and column names
// ---------------------------------------------------------------------------

TEST_CASE(edges_command)
{
    const std::vector<double> rises = {100 * ps, 412.5 * ps, 725 * ps};
    const std::vector<double> falls = {256.25 * ps, 568.75 * ps};
    const std::string path = scratch("edges.txt");
    write_table(path, {"v(a)"}, {Signal(rises, falls)}, 900 * ps);

    const auto rising = run_kpmeas({"edges", "--waves", path, "--signal", "a", "--vdd", "0.7"});
    check(rising.status == 0, "edges failed: " + rising.err);
    check_near(rising.figure("count"), 3, 0, "rising count");
    check(rising.edges.size() == 3, "three rising edge lines expected");
    for (std::size_t i = 0; i < rises.size(); ++i)
        check_near(rising.edges[i] / ps, rises[i] / ps, 1e-6, "rising edge " + std::to_string(i));

    const auto falling = run_kpmeas({"edges", "--waves", path, "--signal", "A", "--vdd", "0.7", "--fall"});
    check(falling.status == 0, "edges --fall failed: " + falling.err);
    check_near(falling.figure("count"), 2, 0, "falling count");
    for (std::size_t i = 0; i < falls.size(); ++i)
        check_near(falling.edges[i] / ps, falls[i] / ps, 1e-6, "falling edge " + std::to_string(i));

    // vdd/2 = 0.25 V sits 2.857 ps before the middle of a 20 ps ramp
    const auto low = run_kpmeas({"edges", "--waves", path, "--signal", "v(a)", "--vdd", "0.5"});
    check(low.status == 0 && low.edges.size() == 3, "edges at 0.5 V failed: " + low.err);
    check_near(low.edges[0] / ps, 100.0 - 10.0 + 20.0 * 0.25 / 0.7, 1e-6, "rise at 0.25 V (ps)");
}

TEST_CASE(columns_by_name)
{
    kpmeas::Waves waves;
    waves.path    = "table.txt";
    waves.names   = {"time", "v(in_n)", "xdll.line_out", "V(Out0)", "i(vdd)"};
    waves.columns = {{0.0}, {1.0}, {2.0}, {3.0}, {4.0}};

    check(&waves.column("in_n") == &waves.columns[1], "in_n must match v(in_n)");
    check(&waves.column("V(IN_N)") == &waves.columns[1], "V(IN_N) must match v(in_n)");
    check(&waves.column("v(xdll.line_out)") == &waves.columns[2], "v(xdll.line_out) must match xdll.line_out");
    check(&waves.column("out0") == &waves.columns[3], "out0 must match V(Out0)");
    check(&waves.column("i(vdd)") == &waves.columns[4], "i(vdd) must match itself");

    bool refused = false;
    try {
        waves.column("line_out");
    } catch (const kpmeas::Fault& fault) {
        refused = true;
        check_contains(fault.what(), "table.txt:1:", "absent column message");
    }
    check(refused, "line_out must not match xdll.line_out");
}
