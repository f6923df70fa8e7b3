// ---------------------------------------------------------------------------
// test_faults.cpp      faulty tables and bad calls
// ---------------------------------------------------------------------------
#include "harness.hpp"

using namespace kptest;

namespace {

Outcome edges_of(const std::string& path, const std::string& signal = "a")
{
    return run_kpmeas({"edges", "--waves", path, "--signal", signal, "--vdd", "0.7"});
}

}  // namespace

// ---------------------------------------------------------------------------
// Table faults
// ---------------------------------------------------------------------------

TEST_CASE(fault_missing_file)
{
    const std::string path = scratch("absent.txt");
    expect_fault(edges_of(path), 1, path + ": cannot open");
}

TEST_CASE(fault_empty_file)
{
    expect_fault(edges_of(case_file("kpmeas_empty.txt")), 1, "kpmeas_empty.txt: empty file");
}

TEST_CASE(fault_no_time)
{
    expect_fault(edges_of(case_file("kpmeas_no_time.txt")), 1, "kpmeas_no_time.txt:1:");
}

TEST_CASE(fault_garbled_number)
{
    expect_fault(edges_of(case_file("kpmeas_garbled.txt")), 1, "kpmeas_garbled.txt:4:");
}

TEST_CASE(fault_short_row)
{
    expect_fault(edges_of(case_file("kpmeas_short_row.txt")), 1, "kpmeas_short_row.txt:3:");
}

TEST_CASE(fault_time_repeats)
{
    expect_fault(edges_of(case_file("kpmeas_time_repeats.txt")), 1, "kpmeas_time_repeats.txt:5:");
}

// Column a rises through 0.35 V, column b sits at vdd.
TEST_CASE(fault_no_edges)
{
    const std::string path = case_file("kpmeas_flat.txt");
    check(edges_of(path, "a").status == 0, "column a must have a rising edge");
    expect_fault(edges_of(path, "b"), 1, "'b' never rises");
    expect_fault(run_kpmeas({"loop", "--waves", path, "--ref", "a", "--fb", "b", "--start", "a", "--period",
                         "20e-12", "--vdd", "0.7", "--arm", "0", "--judged", "1"}),
                 1, "'b' never rises");
    expect_fault(run_kpmeas({"lane", "--waves", path, "--out", "a,a,b,a", "--period", "20e-12", "--vdd", "0.7",
                         "--from", "0"}),
                 1, "'a' never falls");
}

// ---------------------------------------------------------------------------
// Bad calls
// ---------------------------------------------------------------------------

TEST_CASE(fault_bad_call)
{
    const std::string path = case_file("kpmeas_flat.txt");
    const std::vector<std::string> loop = {"loop", "--waves", path, "--ref", "a", "--fb", "a", "--start", "a",
                                           "--period", "20e-12", "--vdd", "0.7", "--arm", "0"};
    auto with = [&](std::vector<std::string> extra) {
        auto arguments = loop;
        arguments.insert(arguments.end(), extra.begin(), extra.end());
        return run_kpmeas(arguments);
    };

    expect_fault(run_kpmeas({}), 2, "no command");
    expect_fault(run_kpmeas({"skew", "--waves", path}), 2, "unknown command 'skew'");
    expect_fault(with({}), 2, "--judged is missing");
    expect_fault(with({"--judged", "0"}), 2, "--judged must be positive");
    expect_fault(with({"--judged", "2.5"}), 2, "--judged takes a whole number");
    expect_fault(with({"--judged", "32", "--fall"}), 2, "unknown option '--fall'");
    expect_fault(with({"--judged", "32", "--vdd", "0.7"}), 2, "--vdd is given twice");
    expect_fault(with({"--judged", "32x"}), 2, "--judged takes a number");
    expect_fault(run_kpmeas({"lane", "--waves", path, "--out", "a,b,a", "--period", "20e-12", "--vdd", "0.7",
                         "--from", "0"}),
                 2, "--out takes four columns");
    expect_fault(run_kpmeas({"edges", "--waves", path, "--signal"}), 2, "--signal needs a value");

    const auto help = run_kpmeas({"help"});
    check(help.status == 0, "help must succeed");
    check_contains(help.out, "usage: kpmeas loop", "help text");
}
