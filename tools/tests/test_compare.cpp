// ---------------------------------------------------------------------------
// test_compare.cpp     model against transistor comparison cases
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <cstdio>

using namespace kptest;

namespace {

constexpr double period     = 312.5 * ps;
constexpr double first_edge = 100 * ps;
constexpr double from       = 1.3e-9;
constexpr int    idle       = 4;

// ---------------------------------------------------------------------------
// Synthetic runs
// ---------------------------------------------------------------------------

// line_out rises errors[k] after in_n from cycle 4 on. The four cycles before
// --from are 60 ps early, so a comparison that starts too soon reads them.
std::string write_run(const std::string& file, const std::vector<double>& errors)
{
    const int cycles = idle + static_cast<int>(errors.size()) + 1;
    std::vector<double> ref_rises, ref_falls, line_rises, line_falls;
    for (int n = 0; n < cycles; ++n) {
        ref_rises.push_back(first_edge + n * period + period / 2);
        ref_falls.push_back(ref_rises.back() + period / 2);
        if (n + 1 == cycles)
            continue;
        const double error = n < idle ? -60 * ps : errors[n - idle];
        line_rises.push_back(ref_rises.back() + error);
        line_falls.push_back(line_rises.back() + period / 2);
    }
    check(line_rises[idle - 1] < from && line_rises[idle] > from, "--from must fall between cycles 3 and 4");

    const std::string path = scratch(file);
    write_table(path, {"v(in_n)", "v(xdll.line_out)"}, {Signal(ref_rises, ref_falls), Signal(line_rises, line_falls)},
                first_edge + (cycles + 1) * period);
    return path;
}

std::string write_model(const std::string& file, const std::vector<double>& errors)
{
    std::string table = "edge error_s # model errors\n";
    for (std::size_t k = 0; k < errors.size(); ++k) {
        char row[64];
        std::snprintf(row, sizeof row, "%zu %.12e\n", k, errors[k]);
        table += row;
    }
    const std::string path = scratch(file);
    write_text(path, table);
    return path;
}

Outcome run_compare(const std::string& waves, const std::string& model)
{
    char from_text[32];
    std::snprintf(from_text, sizeof from_text, "%.6e", from);
    return run_kpmeas({"compare", "--waves", waves, "--ref", "in_n", "--fb", "xdll.line_out", "--vdd", "0.7",
                       "--from", from_text, "--model", model});
}

std::vector<double> in_ps(std::vector<double> values)
{
    for (auto& value : values)
        value *= ps;
    return values;
}

void expect_gap(const std::vector<double>& transistor, const std::vector<double>& model, double gap,
                double edge, double start)
{
    const Outcome result = run_compare(write_run("run.txt", in_ps(transistor)), write_model("model.tsv", in_ps(model)));
    check(result.status == 0, "compare failed: " + result.err);
    check_near(result.figure("gap_ps"), gap, 1e-3, "gap_ps");
    check_near(result.figure("gap_edge"), edge, 0, "gap_edge");
    check_near(result.figure("start_error_ps"), start, 1e-3, "start_error_ps");
    check_near(result.figure("model_error_pct"), 100 * gap / start, 2e-3, "model_error_pct");
    check_near(result.figure("compared_edges"), static_cast<double>(transistor.size()), 0, "compared_edges");
}

}  // namespace

// ---------------------------------------------------------------------------
// Known answers
// ---------------------------------------------------------------------------

// Gaps 0, 2, 0.5, 0.5, 0.2 and 0 ps against a 40 ps start: 5 %
TEST_CASE(compare_known)
{
    expect_gap({-40, -30, -22.5, -16, -12, -9}, {-40, -32, -22, -15.5, -12.2, -9}, 2, 1, 40);
}

// A late start counts by its magnitude. Gaps of 3 and 2 ps, then 2 and 3 ps.
TEST_CASE(compare_worst_first)
{
    expect_gap({30, 24, 19, 15, 12, 10}, {30, 27, 19, 15, 14, 10}, 3, 1, 30);
}

TEST_CASE(compare_worst_last)
{
    expect_gap({30, 24, 19, 15, 12, 10}, {30, 26, 19, 15, 15, 10}, 3, 4, 30);
}

// The model above the transistors, then below, by the larger gap
TEST_CASE(compare_model_late)
{
    expect_gap({-40, -30, -22, -16, -12, -9}, {-40, -27, -22, -18, -12, -9}, 3, 1, 40);
}

TEST_CASE(compare_model_early)
{
    expect_gap({-40, -30, -22, -16, -12, -9}, {-40, -28, -22, -19, -12, -9}, 3, 3, 40);
}

// Model edges past the end of the transistor run are not compared
TEST_CASE(compare_longer_model)
{
    expect_gap({-40, -30, -22, -16}, {-40, -31, -22, -16, 50, 50}, 1, 1, 40);
}

// ---------------------------------------------------------------------------
// Faults
// ---------------------------------------------------------------------------

TEST_CASE(fault_compare_few_edges)
{
    expect_fault(run_compare(write_run("run.txt", in_ps({-40})), write_model("model.tsv", in_ps({-40, -30}))), 1,
                 "the transistor run has 1 compared edges, need 2");
}

TEST_CASE(fault_compare_short_model)
{
    expect_fault(run_compare(write_run("run.txt", in_ps({-40, -30, -22, -16})),
                             write_model("model.tsv", in_ps({-40, -30, -22}))),
                 1, "the model gives 3 compared edges, the transistor run 4");
}

TEST_CASE(fault_compare_small_start)
{
    expect_fault(run_compare(write_run("run.txt", in_ps({-0.5, -0.4, -0.3})),
                             write_model("model.tsv", in_ps({-0.5, -0.4, -0.3}))),
                 1, "the start error is 0.500 ps, under 1 ps");
}

TEST_CASE(fault_compare_model_table)
{
    const std::string run = write_run("run.txt", in_ps({-40, -30, -22}));
    const std::string absent = scratch("absent.tsv");
    expect_fault(run_compare(run, absent), 1, absent + ": cannot open");
    expect_fault(run_compare(run, case_file("kpmeas_compare_garbled.tsv")), 1, "kpmeas_compare_garbled.tsv:3:");
    expect_fault(run_compare(run, case_file("kpmeas_compare_skipped.tsv")), 1,
                 "kpmeas_compare_skipped.tsv:4: edge 2 expected");
    expect_fault(run_compare(run, case_file("kpmeas_compare_no_error.tsv")), 1, "no column 'error_s'");
    expect_fault(run_compare(run, case_file("kpmeas_compare_header_only.tsv")), 1, "no data rows");
}
