// ---------------------------------------------------------------------------
// test_tables.cpp      table loading, lookup and faults
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include "tables.hpp"

using namespace kptest;
using kpmodel::load_tables;
using kpmodel::Scope;

// ---------------------------------------------------------------------------
// Known tables
// ---------------------------------------------------------------------------

KP_CASE(tables_linear)
{
    auto tables = load_tables(cases_folder() + "/linear");
    check_near(tables.span_at(0, 0.35), 180e-12, 1e-16, "band 0 span at 0.35 V");
    check_near(tables.span_at(2, 0.05), 340e-12, 1e-16, "band 2 span at 0.05 V");
    check_near(tables.span_at(1, 0.9), 160e-12, 1e-16, "band 1 span past the last point");
    check_near(tables.up_at(3, 0.4), 100e-6, 1e-12, "setting 3 up current");
    check_near(tables.down_at(1, 0.4), 50e-6, 1e-12, "setting 1 down current");
    check_near(tables.reset, 20e-12, 1e-18, "reset pulse");
    check_near(tables.window.lock_low, 0.3, 1e-12, "lock window slow threshold");
    check_near(tables.window.high, 0.8, 1e-12, "loss window fast threshold");
    check_near(tables.interp_share(4), 0.25, 1e-9, "interpolator share at code 4");
    check_near(tables.cloop, 100e-15, 1e-20, "loop capacitor");
    check_near(tables.vdd, 0.7, 1e-12, "supply");
    check_near(tables.capacitance_at(0.35), 100e-15, 1e-20, "capacitance on vctrl, no load");
    check_near(load_tables(overlay("load", "load.tsv")).capacitance_at(0.35), 200e-15, 1e-20,
               "capacitance on vctrl with 100 fF of load");
    check_near(tables.bias_lag, 0, 1e-18, "no bias lag");
    check_near(load_tables(overlay("lag", "bias.tsv")).bias_lag, 300e-12, 1e-18, "bias lag of 300 ps");
}

KP_CASE(tables_interp_from_tap)
{
    auto tables = load_tables(overlay("tap_delay", "interp.tsv"));
    check_near(tables.interp_share(0), 0, 1e-12, "interpolator share at code 0");
    check_near(tables.interp_share(4), 0.25, 1e-6, "interpolator share at code 4");
    check_near(tables.interp_share(16), 1, 1e-12, "interpolator share at code 16");
}

KP_CASE(tables_generated)
{
    for (const char* corner : {"tt", "ss", "ff"}) {
        auto tables = load_tables(cases_folder() + "/" + corner);
        std::string name = corner;
        check(tables.span_at(0, 0.8 * tables.vdd) < tables.span_at(0, 0.2 * tables.vdd),
              name + ": band 0 must be slower at the slow end");
        check(tables.span_at(3, 0.5 * tables.vdd) > tables.span_at(0, 0.5 * tables.vdd),
              name + ": band 3 must be slower than band 0");
        check(tables.interp[16] > 35e-12 && tables.interp[16] < 45e-12, name + ": one tap spacing at 3.2 GHz");
        check(tables.bias_lag > 50e-12 && tables.bias_lag < 1e-9, name + ": bias lag of a few hundred ps");
        double capacitance = tables.capacitance_at(0.5 * tables.vdd);
        check(capacitance > tables.cloop && capacitance < 1.3 * tables.cloop,
              name + ": load on vctrl of up to 30 % of the loop capacitor");
        for (int band = 0; band < 4; ++band)
            check(tables.span[band].back().vctrl > 0.999 * tables.vdd,
                  name + ": band " + std::to_string(band) + " must reach vdd, the preset vctrl");
    }
}

// ---------------------------------------------------------------------------
// DLL tables alone
// ---------------------------------------------------------------------------

KP_CASE(tables_dll_alone)
{
    auto tables = load_tables(cases_folder() + "/dll_only", Scope::dll);
    check(tables.scope == Scope::dll, "scope of a DLL load");
    check_near(tables.span_at(0, 0.35), 180e-12, 1e-16, "band 0 span at 0.35 V");
    check_near(tables.up_at(3, 0.4), 100e-6, 1e-12, "setting 3 up current");
    check_near(tables.down_at(1, 0.4), 50e-6, 1e-12, "setting 1 down current");
    check_near(tables.reset, 20e-12, 1e-18, "reset pulse");
    check_near(tables.capacitance_at(0.35), 100e-15, 1e-20, "capacitance on vctrl");
    check_near(tables.vdd, 0.7, 1e-12, "supply");
    check_throws([&] { tables.span_at(1, 0.35); }, "band 1 is not in the span table", "a band left out");
    check_throws([&] { tables.interp_share(4); }, "no interpolator table", "the interpolator of DLL tables");

    // A full folder loads as DLL tables too, with the same values
    auto full = load_tables(cases_folder() + "/linear", Scope::dll);
    check_near(full.span_at(2, 0.05), 340e-12, 1e-16, "band 2 span of full tables read as DLL tables");
}

KP_CASE(tables_dll_refused_in_full)
{
    check_throws([] { load_tables(cases_folder() + "/dll_only"); },
                 "window.tsv, interp.tsv and bands 1, 2 and 3 of span.tsv are missing, and tables without them "
                 "serve kpmodel step alone",
                 "DLL tables loaded as full tables");
    check_throws([] { load_tables(overlay("faults/band_absent", "span.tsv")); },
                 "band 2 of span.tsv is missing, and tables without it serve kpmodel step alone",
                 "full tables without band 2");
    check_throws([] { load_tables(overlay("faults/absent", "window.tsv")); },
                 "window.tsv is missing", "full tables without the window");
}

KP_CASE(tables_dll_faults)
{
    check_throws([] { load_tables(overlay("faults/absent", "bias.tsv"), Scope::dll); }, "bias.tsv: cannot be read",
                 "DLL tables without the bias table");
    check_throws([] { load_tables(overlay("faults/garbled_number", "pump.tsv"), Scope::dll); },
                 "pump.tsv:3: '2.5e-0x' is not a number", "DLL tables with a garbled current");
    check_throws([] { load_tables(overlay("faults/vctrl_order", "span.tsv"), Scope::dll); },
                 "band 0 vctrl does not rise", "DLL tables with points out of order");
}

// ---------------------------------------------------------------------------
// Faults
// ---------------------------------------------------------------------------

KP_CASE(tables_missing_folder)
{
    check_throws([] { load_tables(cases_folder() + "/nokit"); }, "cannot be read", "a missing folder");
}

KP_CASE(tables_missing_file)
{
    auto folder = overlay("faults/absent", "detector.tsv");
    check_throws([&] { load_tables(folder); }, "detector.tsv: cannot be read", "a missing detector table");
}

KP_CASE(tables_missing_lag)
{
    auto folder = overlay("faults/absent", "bias.tsv");
    check_throws([&] { load_tables(folder); }, "bias.tsv: cannot be read", "a missing bias table");
}

KP_CASE(tables_missing_load)
{
    auto folder = overlay("faults/absent", "load.tsv");
    check_throws([&] { load_tables(folder); }, "load.tsv: cannot be read", "a missing load table");
}

KP_CASE(tables_load_negative)
{
    auto folder = overlay("faults/load_negative", "load.tsv");
    check_throws([&] { load_tables(folder); }, "load.tsv:2: the load leaves no capacitance", "a load that cancels cloop");
}

KP_CASE(tables_lag_range)
{
    auto folder = overlay("faults/lag_range", "bias.tsv");
    check_throws([&] { load_tables(folder); }, "bias.tsv:2: lag must lie from 0 to 10 ns", "a negative lag");
}

KP_CASE(tables_garbled_number)
{
    auto folder = overlay("faults/garbled_number", "pump.tsv");
    check_throws([&] { load_tables(folder); }, "pump.tsv:3: '2.5e-0x' is not a number", "a garbled current");
}

KP_CASE(tables_bad_header)
{
    auto folder = overlay("faults/bad_header", "span.tsv");
    check_throws([&] { load_tables(folder); }, "span.tsv:1: header must be", "a wrong column name");
}

KP_CASE(tables_short_row)
{
    auto folder = overlay("faults/short_row", "window.tsv");
    check_throws([&] { load_tables(folder); }, "window.tsv:2: holds 3 fields", "a short row");
}

KP_CASE(tables_band_range)
{
    auto folder = overlay("faults/band_range", "span.tsv");
    check_throws([&] { load_tables(folder); }, "out of 0 to 3", "band 4");
}

KP_CASE(tables_interp_codes)
{
    auto folder = overlay("faults/interp_codes", "interp.tsv");
    check_throws([&] { load_tables(folder); }, "codes 0 to 16 expected", "an interpolator table without code 16");
}

KP_CASE(tables_vctrl_order)
{
    auto folder = overlay("faults/vctrl_order", "span.tsv");
    check_throws([&] { load_tables(folder); }, "band 0 vctrl does not rise", "points out of order");
}

KP_CASE(tables_empty)
{
    auto folder = overlay("faults/empty", "loop.tsv");
    check_throws([&] { load_tables(folder); }, "loop.tsv:2: no rows", "a table with its header alone");
}
