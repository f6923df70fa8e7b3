// ---------------------------------------------------------------------------
// blocks.cpp           kpmeas commands of the block benches
// ---------------------------------------------------------------------------
#include "blocks.hpp"

#include "edges.hpp"
#include "measures.hpp"
#include "options.hpp"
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
    else if (command == "supply")
        supply(parse(arguments, {"log", "measure", "name", "unit"}, {"vdd", "share"}, false), out);
    else
        return false;
    return true;
}

}  // namespace kpmeas
