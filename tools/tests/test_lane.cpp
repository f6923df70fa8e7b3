// ---------------------------------------------------------------------------
// test_lane.cpp        lane spacing, duty and order cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <array>
#include <set>

using namespace kptest;

namespace {

constexpr double period     = 312.5 * ps;
constexpr double first_edge = 100 * ps;

struct Lane {
    std::array<double, 4> spacing     {78.125 * ps, 78.125 * ps, 78.125 * ps, 78.125 * ps};
    std::array<double, 4> duty        {0.5, 0.5, 0.5, 0.5};
    int                   cycles      = 12;
    int                   skipped     = 0;
    std::set<int>         swapped;
};

// ---------------------------------------------------------------------------
// Synthetic lane
// ---------------------------------------------------------------------------

// Cycles in the swapped set exchange the rises of out1 and out2. The first
// skipped cycles are swapped too and lie before --from.
Outcome run_lane(const Lane& lane, const std::string& file, double called_period = period)
{
    check_near((lane.spacing[0] + lane.spacing[1] + lane.spacing[2] + lane.spacing[3]) / ps, period / ps,
               1e-9, "sum of the synthetic spacings");
    const std::array<double, 4> offset = {0.0, lane.spacing[0], lane.spacing[0] + lane.spacing[1],
                                          lane.spacing[0] + lane.spacing[1] + lane.spacing[2]};

    std::array<std::vector<double>, 4> rises, falls;
    const int total = lane.skipped + lane.cycles;
    for (int cycle = 0; cycle < total; ++cycle) {
        const bool swap = cycle < lane.skipped || lane.swapped.count(cycle - lane.skipped);
        for (int k = 0; k < 4; ++k) {
            const int slot = swap && (k == 1 || k == 2) ? 3 - k : k;
            const double rise = first_edge + cycle * period + offset[slot];
            rises[k].push_back(rise);
            falls[k].push_back(rise + lane.duty[k] * period);
        }
    }

    const std::string path = scratch(file);
    write_table(path, {"v(out0)", "v(out1)", "v(out2)", "v(out3)"},
                {Signal(rises[0], falls[0]), Signal(rises[1], falls[1]), Signal(rises[2], falls[2]),
                 Signal(rises[3], falls[3])},
                first_edge + (total + 1) * period);

    char period_text[32], from_text[32];
    std::snprintf(period_text, sizeof period_text, "%.6e", called_period);
    std::snprintf(from_text, sizeof from_text, "%.6e", first_edge + lane.skipped * period - 20 * ps);
    return run_kpmeas({"lane", "--waves", path, "--out", "out0,out1,out2,out3", "--period", period_text,
                   "--vdd", "0.7", "--from", from_text});
}

void expect_lane(const Outcome& result, const Lane& lane, double spacing_error)
{
    check(result.status == 0, "lane failed: " + result.err);
    const char* const spacing_names[] = {"spacing01_ps", "spacing12_ps", "spacing23_ps", "spacing30_ps"};
    const char* const duty_names[]    = {"duty0_pct", "duty1_pct", "duty2_pct", "duty3_pct"};
    for (int k = 0; k < 4; ++k) {
        check_near(result.figure(spacing_names[k]), lane.spacing[k] / ps, 2e-4, spacing_names[k]);
        check_near(result.figure(duty_names[k]), lane.duty[k] * 100, 2e-4, duty_names[k]);
    }
    check_near(result.figure("spacing_error_ps"), spacing_error / ps, 2e-4, "spacing_error_ps");
    check_near(result.figure("pair02_sum_pct"), (lane.duty[0] + lane.duty[2]) * 100, 2e-4, "pair02_sum_pct");
    check_near(result.figure("pair13_sum_pct"), (lane.duty[1] + lane.duty[3]) * 100, 2e-4, "pair13_sum_pct");
    check_near(result.figure("cycles"), lane.cycles - 1, 0, "cycles");
}

}  // namespace

// ---------------------------------------------------------------------------
// Known spacing and duty
// ---------------------------------------------------------------------------

// Three swapped cycles before --from must not count.
TEST_CASE(lane_known)
{
    Lane lane;
    lane.spacing = {80 * ps, 76 * ps, 78.5 * ps, 78 * ps};
    lane.duty    = {0.51, 0.49, 0.506, 0.494};
    lane.skipped = 3;
    const auto result = run_lane(lane, "known.txt");
    expect_lane(result, lane, 2.125 * ps);
    check_near(result.figure("duty_min_pct"), 49.0, 2e-4, "duty_min_pct");
    check_near(result.figure("duty_max_pct"), 51.0, 2e-4, "duty_max_pct");
    check_near(result.figure("order_errors"), 0, 0, "order_errors");
}

TEST_CASE(lane_worst_first)
{
    Lane lane;
    lane.spacing = {74 * ps, 79 * ps, 80 * ps, 79.5 * ps};
    lane.duty    = {0.485, 0.505, 0.499, 0.515};
    const auto result = run_lane(lane, "first.txt");
    expect_lane(result, lane, 4.125 * ps);
    check_near(result.figure("duty_min_pct"), 48.5, 2e-4, "duty_min_pct");
    check_near(result.figure("duty_max_pct"), 51.5, 2e-4, "duty_max_pct");
}

TEST_CASE(lane_worst_last)
{
    Lane lane;
    lane.spacing = {76 * ps, 78.5 * ps, 76.5 * ps, 81.5 * ps};
    lane.duty    = {0.515, 0.499, 0.505, 0.485};
    const auto result = run_lane(lane, "last.txt");
    expect_lane(result, lane, 3.375 * ps);
    check_near(result.figure("duty_min_pct"), 48.5, 2e-4, "duty_min_pct");
    check_near(result.figure("duty_max_pct"), 51.5, 2e-4, "duty_max_pct");
}

// ---------------------------------------------------------------------------
// Order errors
// ---------------------------------------------------------------------------

TEST_CASE(lane_order_errors)
{
    Lane lane;
    lane.swapped = {2, 5, 6};
    const auto result = run_lane(lane, "swapped.txt");
    check(result.status == 0, "lane failed: " + result.err);
    check_near(result.figure("order_errors"), 3, 0, "order_errors");
    check_near(result.figure("cycles"), 11, 0, "cycles");
}

TEST_CASE(fault_lane_cycles)
{
    Lane lane;
    lane.cycles = 3;
    const auto two = run_lane(lane, "two.txt");
    check(two.status == 0, "two whole cycles must be enough: " + two.err);
    check_near(two.figure("cycles"), 2, 0, "cycles");

    lane.cycles = 2;
    expect_fault(run_lane(lane, "one.txt"), 1, "too few whole lane cycles after the start (1, need 2)");
}

// The outputs run at 312.5 ps, 6 % from the period of the call.
TEST_CASE(fault_lane_period)
{
    const Lane lane;
    const auto near = run_lane(lane, "near.txt", 1.04 * period);
    check(near.status == 0, "4 % off the period must pass: " + near.err);
    expect_fault(run_lane(lane, "far.txt", 1.06 * period), 1,
                 "out0 runs at a period of 312.500 ps, not within 5 % of 331.250 ps");
}
