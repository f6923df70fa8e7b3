// ---------------------------------------------------------------------------
// test_figures.cpp     interval check, edge spread and sweep inputs
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include "figures.hpp"

#include <cmath>

using namespace kptest;
using namespace kpmodel;

namespace {

// Periods of four shifter edges at 0, 32, 64, 96 codes from base, then a
// period with the given transitional offsets, then the moved base
std::vector<ShifterEdge> stream(int step, std::array<int, 3> offsets)
{
    std::vector<ShifterEdge> edges;
    auto period = [&](long base, std::array<int, 3> moves) {
        edges.push_back({0, base, 0});
        for (int k = 1; k < 4; ++k)
            edges.push_back({k, base + 32 * k + moves[k - 1], 0});
    };
    for (int j = 0; j < 3; ++j)
        period(10, {0, 0, 0});
    period(10, offsets);
    for (int j = 0; j < 3; ++j)
        period(10 + step, {0, 0, 0});
    edges.push_back({0, 10 + step, 0});
    return edges;
}

}  // namespace

// ---------------------------------------------------------------------------
// Interval check
// ---------------------------------------------------------------------------

KP_CASE(intervals_quarter_split)
{
    auto result = check_intervals(stream(2, {1, 1, 2}));
    check(result.updates == 1, "one update expected, found " + std::to_string(result.updates));
    check(result.largest == 2, "largest step " + std::to_string(result.largest));
    check(result.misses == 0, "a quarter split of 2 codes was counted as a miss");
}

// All of a 2-code step in the final load leaves the last interval 2 codes
// long, 1.5 codes away from dP/4
KP_CASE(intervals_final_only)
{
    auto result = check_intervals(stream(2, {0, 0, 0}));
    check(result.misses == 1, "misses " + std::to_string(result.misses) + ", expected 1");
}

// A 1-code step whose middle interval shrinks is off by 1.25 codes
KP_CASE(intervals_reversed)
{
    auto result = check_intervals(stream(1, {1, 0, 1}));
    check(result.misses == 1, "misses " + std::to_string(result.misses) + ", expected 1");
    auto falling = check_intervals(stream(-1, {0, 0, -1}));
    check(falling.misses == 0 && falling.updates == 1, "a clean step of -1 was judged wrong");
}

KP_CASE(intervals_out_of_order)
{
    auto edges = stream(1, {0, 1, 1});
    std::swap(edges[5], edges[6]);
    check_throws([&] { check_intervals(edges); }, "out of order", "swapped shifter edges");
}

// ---------------------------------------------------------------------------
// Edge spread
// ---------------------------------------------------------------------------
// A 500 ppm ramp with one edge 3 ps late and another 2 ps early reads 5 ps,
// with the late edge first or last

KP_CASE(spread_known)
{
    for (bool late_first : {true, false}) {
        std::vector<double> times;
        for (int i = 0; i < 200; ++i)
            times.push_back(i * 312.5e-12 * (1 + 500e-6));
        times[late_first ? 40 : 160] += 3e-12;
        times[late_first ? 160 : 40] -= 2e-12;
        check_near(spread_about_line(times), 5e-12, 0.1e-12, late_first ? "late edge first" : "early edge first");
    }
}

KP_CASE(spread_faults)
{
    check_throws([] { spread_about_line(std::vector<double>(10, 0.0)); }, "too few edges", "ten edges");
    std::vector<double> times(100);
    for (int i = 0; i < 100; ++i)
        times[i] = i * 1e-10;
    times[50] = std::nan("");
    check_throws([&] { spread_about_line(times); }, "not a number", "a garbled edge time");
}

// ---------------------------------------------------------------------------
// Sweep inputs
// ---------------------------------------------------------------------------
// Band 1 of the linear tables spans T/2 at the lock window's slow threshold
// (0.21 V, 258 ps) for 1.938 GHz and at its fast threshold (0.49 V, 202 ps)
// for 2.475 GHz; band 0 at 0.49 V (152 ps) for 3.289 GHz

KP_CASE(sweep_band_edges)
{
    auto tables = load_tables(cases_folder() + "/linear");
    auto inputs = sweep_inputs(tables, 2.5e9, 4.0e9, 16);
    check(inputs.size() >= 16, "fewer than sixteen inputs");
    check_near(inputs.front(), 2.5e9, 1, "lowest input");
    check_near(inputs.back(), 4.0e9, 1, "highest input");

    bool found = false, outside = false;
    for (double input : inputs) {
        found = found || std::abs(input - 1 / (2 * 152e-12)) < 1e3;
        outside = outside || input < 2.5e9 || input > 4.0e9;
    }
    check(found, "the band 0 edge at 3.289 GHz is missing");
    check(!outside, "an input lies outside the range");
}
