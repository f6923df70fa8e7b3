// ---------------------------------------------------------------------------
// test_divider.cpp     divide-by-eight count, reset and timing cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <algorithm>
#include <array>
#include <cstdio>

using namespace kptest;

namespace {

constexpr double period     = 250 * ps;
constexpr double first_edge = 100 * ps;
constexpr int    cycles     = 26;

double at(double periods)
{
    return first_edge + periods * period;
}

// A counter that steps on every clock rise outside its reset windows, bit k
// moving delay[k] after the edge and falling 20 ps after an assertion
// (clear periods after it, when given). skip_at steps by two at that edge
// and glitch_at pulses bit 1 from 150 to 200 ps after it.
struct Copy {
    std::string                             name;
    std::vector<std::pair<double, double>> resets;
    std::array<double, 3>                   delay     {22 * ps, 25 * ps, 28 * ps};
    int                                     skip_at   = -1;
    int                                     glitch_at = -1;
    double                                  clear     = -1;
};

std::string marks(const Copy& copy)
{
    std::string text;
    for (const auto& [start, end] : copy.resets) {
        char pair[48];
        std::snprintf(pair, sizeof pair, "%s%g:%g", text.empty() ? "" : ":", start, end);
        text += pair;
    }
    return text;
}

Outcome run_divider(const std::vector<Copy>& copies)
{
    std::vector<double> clock_rises, clock_falls;
    for (int n = 0; n < cycles; ++n) {
        clock_rises.push_back(at(n));
        clock_falls.push_back(at(n + 0.5));
    }
    std::vector<std::string> names = {"v(clk)"};
    std::vector<Signal> signals = {Signal(clock_rises, clock_falls)};
    std::string copy_list, reset_list;

    for (const auto& copy : copies) {
        std::array<std::vector<double>, 3> rises, falls;
        int state = 0;
        auto move = [&](int next, double time, const std::array<double, 3>& delay) {
            for (int k = 0; k < 3; ++k) {
                const bool was = (state >> k) & 1, will = (next >> k) & 1;
                if (was != will)
                    (will ? rises : falls)[k].push_back(time + delay[k]);
            }
            state = next;
        };
        // clock edges and assertions in time order, an assertion as edge -1
        std::vector<std::pair<double, int>> events;
        for (int n = 0; n < cycles; ++n)
            events.emplace_back(at(n), n);
        for (const auto& [start, end] : copy.resets)
            if (start > 0)
                events.emplace_back(at(start), -1);
        std::sort(events.begin(), events.end());

        for (const auto& [time, n] : events) {
            if (n < 0) {
                const double fall = copy.clear > 0 ? copy.clear * period : 20 * ps;
                move(0, time, {fall, fall, fall});
                continue;
            }
            const bool held = std::any_of(copy.resets.begin(), copy.resets.end(), [&](const auto& window) {
                return at(window.first) <= time && time < at(window.second);
            });
            if (held)
                continue;
            const int bit1 = (state >> 1) & 1;
            move((state + (n == copy.skip_at ? 2 : 1)) % 8, time, copy.delay);
            if (n == copy.glitch_at && !bit1 && !((state >> 1) & 1)) {
                rises[1].push_back(time + 150 * ps);
                falls[1].push_back(time + 200 * ps);
            }
        }
        for (int k = 0; k < 3; ++k) {
            names.push_back("v(" + copy.name + std::to_string(k) + ")");
            std::sort(rises[k].begin(), rises[k].end());
            std::sort(falls[k].begin(), falls[k].end());
            signals.emplace_back(rises[k], falls[k]);
        }
        copy_list  += (copy_list.empty() ? "" : ",") + copy.name;
        reset_list += (reset_list.empty() ? "" : ",") + marks(copy);
    }

    const std::string path = scratch("divider.txt");
    write_table(path, names, signals, at(cycles));
    char period_text[32], first_text[32];
    std::snprintf(period_text, sizeof period_text, "%.9e", period);
    std::snprintf(first_text, sizeof first_text, "%.9e", first_edge);
    return run_kpmeas({"divider", "--waves", path, "--vdd", "0.7", "--period", period_text, "--clock", "clk",
                       "--first", first_text, "--copies", copy_list, "--resets", reset_list});
}

void expect_clean(const Outcome& result, double clock_to_output)
{
    check(result.status == 0, "divider failed: " + result.err);
    check_near(result.figure("divider_clk_q_ps"), clock_to_output, 0.01, "divider_clk_q_ps");
    check_near(result.figure("divider_count_errors"), 0, 0, "divider_count_errors");
    check_near(result.figure("divider_reset_errors"), 0, 0, "divider_reset_errors");
    check_near(result.figure("divider_extra_edges"), 0, 0, "divider_extra_edges");
}

}  // namespace

TEST_CASE(divider_worst_first)
{
    Copy a{"a", {{0, 3.2}}};
    a.delay = {22 * ps, 25 * ps, 38 * ps};
    Copy b{"b", {{0, 3.7}, {12.3, 15.7}}};
    b.delay = {24 * ps, 21 * ps, 23 * ps};
    expect_clean(run_divider({a, b}), 38);
}

TEST_CASE(divider_worst_last)
{
    Copy a{"a", {{0, 3.2}, {9.8, 13.2}}};
    a.delay = {20 * ps, 21 * ps, 22 * ps};
    Copy b{"b", {{0, 3.7}}};
    b.delay = {24 * ps, 36 * ps, 23 * ps};
    expect_clean(run_divider({a, b}), 36);
}

// A skipped count, a clear 0.7 of a period after its assertion, which
// leaves one edge sampled nonzero and bit 0 falling late, and a glitch of
// two edges, each more than half a period after its clock edge.
TEST_CASE(divider_errors)
{
    Copy skip{"a", {{0, 3.2}}};
    skip.skip_at = 10;
    const auto skipped = run_divider({skip});
    check(skipped.status == 0, "divider failed: " + skipped.err);
    check_near(skipped.figure("divider_count_errors"), 1, 0, "count errors of a skip");
    check_near(skipped.figure("divider_extra_edges"), 0, 0, "extra edges of a skip");

    Copy late{"b", {{0, 3.2}, {12.3, 15.7}}};
    late.clear = 0.7;
    const auto cleared = run_divider({late});
    check_near(cleared.figure("divider_reset_errors"), 1, 0, "reset errors of a late clear");
    check_near(cleared.figure("divider_extra_edges"), 1, 0, "extra edges of a late clear");
    check_near(cleared.figure("divider_count_errors"), 0, 0, "count errors of a late clear");

    Copy glitch{"c", {{0, 3.2}}};
    glitch.glitch_at = 8;
    const auto glitched = run_divider({glitch});
    check_near(glitched.figure("divider_extra_edges"), 4, 0, "extra edges of a glitch");
    check_near(glitched.figure("divider_clk_q_ps"), 28, 0.01, "clock to output beside a glitch");
}

TEST_CASE(fault_divider)
{
    Copy a{"a", {{0, 3.2}}};
    const auto good = run_divider({a});
    check(good.status == 0, "divider failed: " + good.err);
    const std::string path = scratch("divider.txt");
    const std::vector<std::string> call = {"divider", "--waves", path, "--vdd", "0.7", "--period", "2.5e-10",
                                           "--clock", "clk", "--first", "1e-10"};
    auto with = [&](std::vector<std::string> extra) {
        auto arguments = call;
        arguments.insert(arguments.end(), extra.begin(), extra.end());
        return run_kpmeas(arguments);
    };
    expect_fault(with({"--copies", "a", "--resets", "0:3.2:5"}), 2, "pairs of assertion and release");
    expect_fault(with({"--copies", "a", "--resets", "3.2:0"}), 2, "marks must rise");
    expect_fault(with({"--copies", "a", "--resets", "0:x"}), 2, "marks in periods");
    expect_fault(with({"--copies", "a,b", "--resets", "0:3.2"}), 2, "--resets takes as many as --copies");
    expect_fault(with({"--copies", "z", "--resets", "0:3.2"}), 1, "no column 'z0'");
    expect_fault(run_kpmeas({"divider", "--waves", case_file("kpmeas_garbled.txt"), "--vdd", "0.7", "--period",
                             "2.5e-10", "--clock", "a", "--first", "0", "--copies", "a", "--resets", "0:1"}),
                 1, "kpmeas_garbled.txt:4:");
}
