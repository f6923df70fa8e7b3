// ---------------------------------------------------------------------------
// test_model_tables.cpp  model table copy, window, detector, bias and loop
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <cstdio>
#include <sstream>

using namespace kptest;

namespace {

const std::string note = "written at tt from a test";

// Numbers of the table's one data row, after its header line.
std::vector<double> data_row(const Outcome& result, const std::string& header)
{
    std::istringstream lines(result.out);
    std::string line;
    std::getline(lines, line);
    check(line == header + " # " + note, "header line: " + line);
    std::getline(lines, line);
    std::vector<double> values;
    std::istringstream fields(line);
    for (double value; fields >> value;)
        values.push_back(value);
    check(!std::getline(lines, line), "more than one data row: " + result.out);
    return values;
}

// ---------------------------------------------------------------------------
// Copies
// ---------------------------------------------------------------------------

Outcome run_retable(const std::string& path, const std::string& header = "band,vctrl_v,span_s")
{
    return run_kpmeas({"retable", "--table", path, "--header", header, "--note", note});
}

}  // namespace

TEST_CASE(retable_known)
{
    const std::string path = scratch("span.tsv");
    write_text(path,
               "band\tvctrl_v\t span_s   # from the ramp\n"
               "0\t0.175000\t1.823400e-10\n"
               "\n"
               "  1   0.490000\t1.1e-10  \n");
    const auto result = run_retable(path);
    check(result.status == 0, "retable failed: " + result.err);
    check(result.out == "band vctrl_v span_s # " + note + "\n0 0.175000 1.823400e-10\n1 0.490000 1.1e-10\n",
          "copied table:\n" + result.out);
}

TEST_CASE(fault_retable)
{
    expect_fault(run_retable(case_file("kpmeas_bands_garbled.txt")), 1,
                 "kpmeas_bands_garbled.txt:4: '8O.0e-12' is not a number");
    expect_fault(run_retable(case_file("kpmeas_bands_short_row.txt")), 1,
                 "kpmeas_bands_short_row.txt:3: 2 values, header has 3 columns");
    expect_fault(run_retable(case_file("kpmeas_bands_short_row.txt"), "vctrl_v,band,span_s"), 1,
                 "header \"band vctrl_v span_s\", not \"vctrl_v band span_s\"");
    expect_fault(run_retable(case_file("kpmeas_table_empty.txt")), 1, "header \"\", not");
    expect_fault(run_retable(case_file("kpmeas_absent.txt")), 1, "kpmeas_absent.txt: cannot open");

    const std::string header_only = scratch("header_only.tsv");
    write_text(header_only, "band vctrl_v span_s\n\n");
    expect_fault(run_retable(header_only), 1, "header_only.tsv: no data rows");
    write_text(scratch("empty.tsv"), "");
    expect_fault(run_retable(scratch("empty.tsv")), 1, "empty.tsv: empty table");
    expect_fault(run_kpmeas({"retable", "--table", header_only, "--header", "band", "--note", ""}), 2,
                 "--note takes one line of text");
}

// ---------------------------------------------------------------------------
// Window, bias and loop
// ---------------------------------------------------------------------------

// Four different fractions, so that a swapped column shows.
TEST_CASE(windowtable_known)
{
    const auto result = run_kpmeas({"windowtable", "--vdd", "0.7", "--low", "0.147", "--high", "0.5355",
                                    "--lock-low", "0.217", "--lock-high", "0.476", "--note", note});
    check(result.status == 0, "windowtable failed: " + result.err);
    check(result.out == "low high lock_low lock_high # " + note + "\n0.2100  0.7650  0.3100  0.6800\n",
          "window table:\n" + result.out);
}

TEST_CASE(biastable_known)
{
    const auto result = run_kpmeas({"biastable", "--lag", "312.46", "--note", note});
    check(result.status == 0, "biastable failed: " + result.err);
    check(result.out == "lag_s # " + note + "\n3.1246e-10\n", "bias table:\n" + result.out);

    expect_fault(run_kpmeas({"biastable", "--lag", "-12.5", "--note", note}), 1, "no positive bias lag (-12.5 ps)");
    expect_fault(run_kpmeas({"biastable", "--lag", "0", "--note", note}), 1, "no positive bias lag");
    expect_fault(run_kpmeas({"biastable", "--lag", "1O", "--note", note}), 2, "--lag takes a number");
}

TEST_CASE(looptable_known)
{
    const auto result = run_kpmeas({"looptable", "--cloop", "100e-15", "--cscale", "1.2", "--vdd", "0.665",
                                    "--note", note});
    check(result.status == 0, "looptable failed: " + result.err);
    check(result.out == "cloop_f vdd_v # " + note + "\n1.2000e-13  0.6650\n", "loop table:\n" + result.out);
    expect_fault(run_kpmeas({"looptable", "--cloop", "100e-15", "--vdd", "0.7", "--note", note}), 2,
                 "--cscale is missing");
}

// ---------------------------------------------------------------------------
// Detector offset
// ---------------------------------------------------------------------------

namespace {

// Setting 1 runs 40 to 41 uA up and 42 to 44 uA down over 0.3 to 0.4 V, so
// at 0.35 V up is 40.5 uA and dn 43 uA. Setting 0 is there to be ignored.
std::string write_pump(const std::string& file, double up_sign = 1)
{
    char text[512];
    std::snprintf(text, sizeof text,
                  "setting vctrl_v i_up_a i_dn_a # pump table\n"
                  "0 0.30 2.0e-5 1.0e-5\n0 0.40 2.0e-5 1.0e-5\n"
                  "1 0.20 %g 4.0e-5\n1 0.30 %g 4.2e-5\n1 0.40 %g 4.4e-5\n1 0.50 %g 4.4e-5\n",
                  up_sign * 3.9e-5, up_sign * 4.0e-5, up_sign * 4.1e-5, up_sign * 4.1e-5);
    const std::string path = scratch(file);
    write_text(path, text);
    return path;
}

Outcome run_detector(const std::string& pump, const std::string& vdd = "0.7", const std::string& setting = "1")
{
    return run_kpmeas({"detectortable", "--pump", pump, "--setting", setting, "--vdd", vdd, "--zero", "1.5",
                       "--reset-up", "20", "--reset-dn", "24", "--note", note});
}

}  // namespace

// reset 22 ps, offset 1.5 ps - 22 ps x 2.5/40.5 = 0.141975 ps
TEST_CASE(detectortable_known)
{
    const auto result = run_detector(write_pump("pump.tsv"));
    check(result.status == 0, "detectortable failed: " + result.err);
    const auto row = data_row(result, "offset_s reset_s");
    check(row.size() == 2, "detector row: " + result.out);
    check_near(row[0], 1.5e-12 - 22e-12 * 2.5 / 40.5, 0.0001e-12, "offset_s");
    check_near(row[1], 22e-12, 0.0001e-12, "reset_s");
}

// vdd/2 on the shared point 0.4 V, where setting 1 reads 41 and 44 uA:
// 1.5 ps - 22 ps x 3/41 = -0.109756 ps
TEST_CASE(detectortable_on_point)
{
    const auto result = run_detector(write_pump("pump.tsv"), "0.8");
    check(result.status == 0, "detectortable failed: " + result.err);
    check_near(data_row(result, "offset_s reset_s")[0], 1.5e-12 - 22e-12 * 3 / 41, 0.0001e-12, "offset_s");
}

TEST_CASE(fault_detectortable)
{
    const std::string pump = write_pump("pump.tsv");
    expect_fault(run_detector(pump, "1.2"), 1, "pump.tsv: setting 1: the pump setting does not cover 0.60000 V");
    expect_fault(run_detector(pump, "0.7", "2"), 1, "setting 2: the pump setting has fewer than two rows");
    expect_fault(run_detector(write_pump("negative.tsv", -1)), 1, "the up current at 0.35000 V is not positive");
    expect_fault(run_detector(case_file("kpmeas_bands_short_row.txt")), 1, "kpmeas_bands_short_row.txt:3: 2 values");
    expect_fault(run_detector(case_file("kpmeas_absent.txt")), 1, "cannot open");

    const std::string garbled = scratch("garbled.tsv");
    write_text(garbled, "setting vctrl_v i_up_a i_dn_a\n1 0.30 4.0e-5 4.2e-5\n1 0.40 4.1e-S 4.4e-5\n");
    expect_fault(run_detector(garbled), 1, "garbled.tsv:3: '4.1e-S' is not a number");
    const std::string renamed = scratch("renamed.tsv");
    write_text(renamed, "setting vctrl_v i_up_a i_down_a\n1 0.30 4.0e-5 4.2e-5\n1 0.40 4.1e-5 4.4e-5\n");
    expect_fault(run_detector(renamed), 1, "no column 'i_dn_a'");
}
