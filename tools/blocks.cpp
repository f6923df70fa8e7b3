// ---------------------------------------------------------------------------
// blocks.cpp           kpmeas commands of the block benches
// ---------------------------------------------------------------------------
#include "blocks.hpp"

#include "edges.hpp"
#include "measures.hpp"
#include "options.hpp"
#include "sampler.hpp"
#include "waves.hpp"
#include "window.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>

namespace kpmeas {

const char* const block_usage =
    "       kpmeas window --waves FILE --vdd V --start S --segment S\n"
    "                     --thresholds F,F,F,F\n"
    "       kpmeas kick   --waves FILE --clock COLUMN --nodes COLUMN,... --vdd V\n"
    "                     --period S\n"
    "       kpmeas decide --waves FILE --vdd V --clocks COLUMN,... --q2 COLUMN,...\n"
    "                     --q6 COLUMN,... [--early COLUMN,...] --expect BITS,...\n"
    "                     [--skip N]\n"
    "       kpmeas margin --waves FILE --vdd V --clock COLUMN --q2 COLUMN\n"
    "                     --q6 COLUMN --expect BITS --first PS --delay N\n"
    "                     --cycles N --period S --side NAME\n"
    "       kpmeas supply --log FILE --measure NAME --name FIGURE --unit UNIT\n"
    "                     [--vdd V] [--share N]\n";

const char* const block_help =
    "window Trip points of dll_window from columns clk, vctrl, low, lock_low,\n"
    "       lock_high and high. vctrl rises through each threshold (a fraction\n"
    "       of vdd, in that order) in its own ramp, ramp k from --start plus k\n"
    "       --segment to one --segment later. Each output must flip exactly once\n"
    "       in its ramp, low and lock_low falling and the others rising, and not\n"
    "       on the ramp's first clock edge. NAME_trip_v is the mean of vctrl at\n"
    "       the rising clock edge before the flip and at the edge before that,\n"
    "       NAME_trip_error_mv is the trip point less its threshold and\n"
    "       NAME_decision_ps the flip less the clock edge. window_trip_step_mv\n"
    "       is the largest vctrl step between the two edges, and\n"
    "       window_decision_ps the slowest decision.\n"
    "kick   Nodes left floating, read on every rising clock edge but the first\n"
    "       and the last, from 0.05 of --period before it to 0.9 after it.\n"
    "       window_kick_mv is the largest excursion from the first reading and\n"
    "       window_kick_net_mv the largest change between the two ends.\n"
    "decide Sampler readings, one case for each --clocks column, with its own\n"
    "       q2, q6 and early columns and its expected bits (q2 q6 early, or q2\n"
    "       q6 without --early, e.g. 011). The outputs are read 5 ps before\n"
    "       every rising sampling edge after the first --skip (default 2).\n"
    "       caseK_misread counts the wrong readings of case K, sampler_misread\n"
    "       those of every case, and caseK_q2 (q6, early) is the last reading.\n"
    "margin A sweep in which the taps move 1 ps a cycle towards the sampling\n"
    "       edge. Edge n decides with the taps shifted by --first plus\n"
    "       max(n - --delay, 0) ps, and is read 5 ps before edge n + 1. Of\n"
    "       --cycles edges, the first must read --expect and a later one must\n"
    "       not. sampler_NAME_margin_ps is the shift of the last right reading\n"
    "       before the first wrong one.\n"
    "supply A .meas result of an ngspice log, which must appear once with a\n"
    "       number. It is a supply current, printed as FIGURE with its sign\n"
    "       turned, as ua (uA), uw or mw (times --vdd over --share, default 1),\n"
    "       or a charge drawn from a source, printed as ff (over --vdd).\n";

namespace {

// ---------------------------------------------------------------------------
// Window comparator
// ---------------------------------------------------------------------------

void window(const Options& options, std::ostream& out)
{
    const double vdd     = options.positive("vdd");
    const double start   = options.number("start");
    const double segment = options.positive("segment");
    const auto fractions = number_list(options, "thresholds", 4, "four");
    for (double fraction : fractions)
        if (!(fraction > 0 && fraction < 1))
            throw Usage("--thresholds takes fractions of vdd between 0 and 1");

    const Waves waves = read_waves(options.text("waves"));
    const auto clock  = edges_of(waves, "clk", vdd / 2, Slope::rising);
    const auto& vctrl = waves.column("vctrl");
    const std::array<const char*, 4> names = {"low", "lock_low", "lock_high", "high"};

    std::array<TripResult, 4> results;
    for (std::size_t k = 0; k < 4; ++k) {
        TripRamp ramp;
        ramp.name  = names[k];
        ramp.level = fractions[k] * vdd;
        ramp.rises = k >= 2;
        ramp.from  = start + static_cast<double>(k) * segment;
        ramp.to    = ramp.from + segment;
        ramp.output_rises = crossings(waves.time(), waves.column(names[k]), vdd / 2, Slope::rising);
        ramp.output_falls = crossings(waves.time(), waves.column(names[k]), vdd / 2, Slope::falling);
        results[k] = in_file(waves.path, [&] { return measure_trip(ramp, clock, waves.time(), vctrl); });
    }

    double step = 0.0, decision = 0.0;
    for (std::size_t k = 0; k < 4; ++k) {
        const std::string name = names[k];
        figure(out, name + "_trip_v", results[k].trip, 5);
        figure(out, name + "_trip_error_mv", results[k].error * 1e3, 2);
        figure(out, name + "_decision_ps", results[k].decision * 1e12, 1);
        step     = std::max(step, results[k].step);
        decision = std::max(decision, results[k].decision);
    }
    figure(out, "window_trip_step_mv", step * 1e3, 2);
    figure(out, "window_decision_ps", decision * 1e12, 1);
}

void kick(const Options& options, std::ostream& out)
{
    const double vdd    = options.positive("vdd");
    const double period = options.positive("period");
    const auto names    = column_list(options, "nodes", 0, "one or more");

    const Waves waves = read_waves(options.text("waves"));
    const auto clock  = edges_of(waves, options.text("clock"), vdd / 2, Slope::rising);
    std::vector<const std::vector<double>*> nodes;
    for (const auto& name : names)
        nodes.push_back(&waves.column(name));
    const KickResult result = in_file(waves.path, [&] { return measure_kick(clock, waves.time(), nodes, period); });

    figure(out, "window_kick_mv", result.peak * 1e3, 4);
    figure(out, "window_kick_net_mv", result.net * 1e3, 4);
}

// ---------------------------------------------------------------------------
// Tap sampler
// ---------------------------------------------------------------------------

constexpr double read_before = 5e-12;

std::vector<int> bits_of(const std::string& text, std::size_t wanted)
{
    std::vector<int> bits;
    for (char c : text) {
        if (c != '0' && c != '1')
            throw Usage("--expect takes bits 0 and 1, not '" + text + "'");
        bits.push_back(c - '0');
    }
    if (bits.size() != wanted)
        throw Usage("--expect '" + text + "' needs " + std::to_string(wanted) + " bits");
    return bits;
}

void decide(const Options& options, std::ostream& out)
{
    const double threshold = options.positive("vdd") / 2;
    const auto clocks = column_list(options, "clocks", 0, "one or more");
    const std::size_t cases = clocks.size();
    const auto q2     = column_list(options, "q2", cases, "as many as --clocks");
    const auto q6     = column_list(options, "q6", cases, "as many as --clocks");
    const bool early  = options.has("early");
    const auto flags  = early ? column_list(options, "early", cases, "as many as --clocks")
                              : std::vector<std::string>(cases);
    const auto expect = column_list(options, "expect", cases, "as many as --clocks");
    const std::size_t skip = options.has("skip") ? static_cast<std::size_t>(whole(options, "skip")) : 2;

    const Waves waves = read_waves(options.text("waves"));
    std::size_t misread = 0;
    for (std::size_t k = 0; k < cases; ++k) {
        Levels outputs = {&waves.column(q2[k]), &waves.column(q6[k])};
        if (early)
            outputs.push_back(&waves.column(flags[k]));
        const auto expected = bits_of(expect[k], outputs.size());
        const auto edges    = edges_of(waves, clocks[k], threshold, Slope::rising);
        const DecisionResult result = in_file(waves.path, [&] {
            return measure_decisions(edges, waves.time(), outputs, expected, threshold, skip, read_before);
        });

        const std::string name = "case" + std::to_string(k);
        count(out, name + "_q2", static_cast<std::size_t>(result.last[0]));
        count(out, name + "_q6", static_cast<std::size_t>(result.last[1]));
        if (early)
            count(out, name + "_early", static_cast<std::size_t>(result.last[2]));
        count(out, name + "_misread", result.wrong);
        count(out, name + "_readings", result.readings);
        misread += result.wrong;
    }
    count(out, "sampler_misread", misread);
}

void margin(const Options& options, std::ostream& out)
{
    const double threshold = options.positive("vdd") / 2;
    const double period    = options.positive("period");
    const double first     = options.number("first");
    const std::size_t delay  = static_cast<std::size_t>(whole(options, "delay"));
    const std::size_t cycles = positive_whole(options, "cycles");
    const std::string side   = options.text("side");
    if (side.empty())
        throw Usage("--side is empty");

    const Waves waves = read_waves(options.text("waves"));
    const Levels outputs = {&waves.column(options.text("q2")), &waves.column(options.text("q6"))};
    const auto expected  = bits_of(options.text("expect"), 2);
    const auto edges     = edges_of(waves, options.text("clock"), threshold, Slope::rising);
    const double result  = in_file(waves.path, [&] {
        return measure_margin(edges, waves.time(), outputs, expected, threshold, first, delay, cycles, period,
                              read_before);
    });
    figure(out, "sampler_" + side + "_margin_ps", result, 0);
}

// ---------------------------------------------------------------------------
// Logged measures
// ---------------------------------------------------------------------------

void supply(const Options& options, std::ostream& out)
{
    const std::string unit = options.text("unit");
    const std::string name = options.text("name");
    const double share = options.has("share") ? options.positive("share") : 1.0;
    const bool scaled  = unit == "uw" || unit == "mw" || unit == "ff";
    if (!scaled && unit != "ua")
        throw Usage("--unit takes ua, uw, mw or ff, not '" + unit + "'");
    if (scaled != options.has("vdd"))
        throw Usage(scaled ? "--unit " + unit + " needs --vdd" : "--unit ua takes no --vdd");
    if (options.has("share") && (unit == "ua" || unit == "ff"))
        throw Usage("--share goes with --unit uw or mw");
    if (name.empty())
        throw Usage("--name is empty");

    const double value = read_measures(options.text("log")).value(options.text("measure"));
    if (unit == "ua")
        figure(out, name, -value * 1e6, 2);
    else if (unit == "uw")
        figure(out, name, -value * options.positive("vdd") / share * 1e6, 2);
    else if (unit == "mw")
        figure(out, name, -value * options.positive("vdd") / share * 1e3, 3);
    else
        figure(out, name, -value / options.positive("vdd") * 1e15, 3);
}

}  // namespace

// ---------------------------------------------------------------------------
// Dispatch
// ---------------------------------------------------------------------------

bool run_block(const std::vector<std::string>& arguments, std::ostream& out)
{
    const std::string command = arguments.empty() ? "" : arguments.front();
    if (command == "window")
        window(parse(arguments, {"waves", "vdd", "start", "segment", "thresholds"}, {}, false), out);
    else if (command == "kick")
        kick(parse(arguments, {"waves", "clock", "nodes", "vdd", "period"}, {}, false), out);
    else if (command == "decide")
        decide(parse(arguments, {"waves", "vdd", "clocks", "q2", "q6", "expect"}, {"early", "skip"}, false), out);
    else if (command == "margin")
        margin(parse(arguments, {"waves", "vdd", "clock", "q2", "q6", "expect", "first", "delay", "cycles", "period",
                                 "side"},
                     {}, false),
               out);
    else if (command == "supply")
        supply(parse(arguments, {"log", "measure", "name", "unit"}, {"vdd", "share"}, false), out);
    else
        return false;
    return true;
}

}  // namespace kpmeas
