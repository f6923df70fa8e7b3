// ---------------------------------------------------------------------------
// blocks.cpp           kpmeas commands of the block benches
// ---------------------------------------------------------------------------
#include "blocks.hpp"

#include "bands.hpp"
#include "divider.hpp"
#include "duty.hpp"
#include "edges.hpp"
#include "measures.hpp"
#include "options.hpp"
#include "pfd.hpp"
#include "pump.hpp"
#include "sampler.hpp"
#include "table.hpp"
#include "waves.hpp"
#include "window.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace kpmeas {

const char* const block_usage =
    "       kpmeas window --waves FILE --vdd V --start S --segment S\n"
    "                     --thresholds F,F,F,F\n"
    "       kpmeas kick   --waves FILE --clock COLUMN --nodes COLUMN,... --vdd V\n"
    "                     --period S\n"
    "       kpmeas decide --waves FILE --vdd V --clocks COLUMN,... --q2 COLUMN,...\n"
    "                     --q6 COLUMN,... [--early COLUMN,...] --expect BITS,...\n"
    "                     [--skip N] [--prefix NAME] [--total NAME]\n"
    "       kpmeas harmonic --waves FILE --vdd V --clocks COLUMN,... --q2 COLUMN,...\n"
    "                     --q6 COLUMN,... --spans N,... [--skip N] [--prefix NAME]\n"
    "                     [--total NAME]\n"
    "       kpmeas margin --waves FILE --vdd V --clock COLUMN --q2 COLUMN\n"
    "                     --q6 COLUMN --expect BITS --first PS --cycles N\n"
    "                     --period S --side setup|hold\n"
    "       kpmeas stimulus --copy NAME --period S --first S --edge S --cycles N\n"
    "                     --span N --resistance OHM --out FILE [--line-offset S]\n"
    "                     [--side setup|hold --sweep PS]\n"
    "       kpmeas pfd    --waves FILE,... --offsets PS,... --vdd V --from S --to S\n"
    "                     --cycles N --cloop F [--start-v V]\n"
    "       kpmeas arming --waves FILE --vdd V --after S [--start-v V]\n"
    "       kpmeas pump   --up FILE,... --dn FILE,... --vdd V --lock F,F\n"
    "                     --control F,F --table FILE [--table-window F,F]\n"
    "       kpmeas load   --sweep FILE --logs FILE,FILE --widths PS,PS --cycles N\n"
    "                     --vdd V --cloop F --table FILE\n"
    "       kpmeas pulsed --waves FILE,... --levels F,... --vdd V --from S --to S\n"
    "                     --cycles N --cloop F --period S --pump FILE --setting N\n"
    "       kpmeas preset --waves FILE --vdd V --from S --level F --at S\n"
    "       kpmeas divider --waves FILE --vdd V --period S --clock COLUMN --first S\n"
    "                     --copies NAME,... --resets MARKS,...\n"
    "       kpmeas supply --log FILE --measure NAME --name FIGURE --unit UNIT\n"
    "                     [--vdd V] [--share N]\n"
    "       kpmeas duty   --waves FILE --vdd V --names NAME,... --clocks COLUMN,...\n"
    "                     --periods S,... --dec COLUMN,... --plus COLUMN,...\n"
    "                     --minus COLUMN,... --expect BIT,... [--skip N]\n"
    "       kpmeas offset --waves FILE --vdd V --clock COLUMN --dec COLUMN\n"
    "                     --plus COLUMN --minus COLUMN\n"
    "       kpmeas offsets --table FILE\n"
    "       kpmeas settle --waves FILE --plus COLUMN --minus COLUMN --at S --step V\n"
    "                     --by S [--within F]\n";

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
    "       --prefix renames case and --total renames sampler_misread.\n"
    "harmonic\n"
    "       Sampler readings as decide reads them, with the expected q2 and q6\n"
    "       taken from each case's line span in half periods (odd): tap 2 is\n"
    "       in_p delayed by half the span, so 1 reads q2 0 and q6 1, and 3\n"
    "       reads 1 and 0. A reading with either bit wrong is one misread.\n"
    "       misread (or --total) counts those of every case.\n"
    "margin A sweep in which the taps move 1 ps a cycle towards the sampling\n"
    "       edge. Edge n decides with the taps shifted by --first plus\n"
    "       max(n - 1, 0) ps on the setup side, where the tap edge of the cycle\n"
    "       before comes up to it, and --first plus n ps on the hold side, and\n"
    "       is read 5 ps before edge n + 1. Of --cycles edges, the first must\n"
    "       read --expect and a later one must not. sampler_SIDE_margin_ps is\n"
    "       the shift of the last right reading before the first wrong one.\n"
    "stimulus\n"
    "       Sources of one sampler copy, written to --out as pwl voltages\n"
    "       through {OHM*rscale} into the nodes in_p_NAME, in_n_NAME,\n"
    "       line_out_NAME, tap2_in_NAME and tap6_in_NAME, with levels 0 and\n"
    "       {vdd}. in_p crosses vdd/2 rising at --first plus n periods for n\n"
    "       = 0 to --cycles, and falls half a period later. in_n is its\n"
    "       complement. tap2_in is in_p delayed by a quarter of --span half\n"
    "       periods and tap6_in its complement, and line_out is in_p delayed\n"
    "       by the span and --line-offset. Every crossing is the middle of a\n"
    "       linear ramp of --edge. With --side the taps are shifted by\n"
    "       --sweep ps up to cycle 0 and 1 ps more each cycle after it, later\n"
    "       for setup and earlier for hold, as margin expects. stop_ps is a\n"
    "       quarter period after the last sampling edge.\n"
    "pfd    Detector and pump runs, one a fb offset in ps (negative is fb\n"
    "       early), with columns up, dn and vctrl. Up and dn pulses that rise\n"
    "       from --from up to --to must number --cycles each, and each ends on\n"
    "       its next fall. charge_TAG_fc is the vctrl step over that window\n"
    "       times --cloop a cycle and width_diff_TAG_ps the mean up width less\n"
    "       the mean dn width (TAG m10 for -10 ps, p10 for 10, 0). The offsets\n"
    "       must include 0, -2, 2, -10, 10, -40 and 40. gain_fc_per_ps is the\n"
    "       charge slope from -10 to 10 ps, gain_near_zero_ratio and\n"
    "       gain_40_ratio the slopes from -2 to 2 and -40 to 40 over it, and\n"
    "       offset_ps the first rise of the charge through zero, linear between\n"
    "       offsets. sign_ok is 1 when every charge has its offset's sign.\n"
    "       reset_up_ps and reset_dn_ps are the mean widths at offset 0. With\n"
    "       --start-v, vctrl must start within 0.02 vdd of it.\n"
    "arming Columns ref, up and dn. The arming edge is the first ref rise after\n"
    "       --after. arm_pulses_before counts up and dn rises before it,\n"
    "       arm_first_dn is 1 when dn rises first after it, and\n"
    "       arm_first_delay_ps is that first rise less the arming edge.\n"
    "pump   DC sweeps of one pump setting a file, settings numbered from 0,\n"
    "       with columns v-sweep and i(vctrl) and the same vctrl points in the\n"
    "       up and dn sweeps. The dn current is read with its sign turned, and\n"
    "       both must be positive at the point nearest vdd/2, which gives\n"
    "       iup_sN_ua and idn_sN_ua. iup_flat_sN_pct is the largest |i/i_mid -\n"
    "       1| over the --control window (fractions of vdd), and\n"
    "       match_W_sN_pct the largest |up - dn| over their mean in window W\n"
    "       (lock, control), found at match_W_sN_at_v. The sweeps must reach\n"
    "       both ends of every window. The points of --table-window (default\n"
    "       the control window) go to --table under setting, vctrl_v, i_up_a\n"
    "       and i_dn_a.\n"
    "load   Two runs of dn pulses alone from vdd, --widths apart, each an\n"
    "       ngspice log with vctrl read before every pulse as measures v_00\n"
    "       up to v_NN for --cycles NN, the first within 0.02 vdd of vdd. Each\n"
    "       pair of readings whose later one lies above 0.1 vdd gives a step\n"
    "       at their mean. At every 0.05 vdd from 0.25 to 0.95 that both runs'\n"
    "       steps span, linearly, the capacitance on vctrl is the dn current\n"
    "       of the --sweep (columns v-sweep and i(vctrl), sign turned, linear)\n"
    "       times the width difference over the difference of the steps. c_f\n"
    "       less --cloop goes to --table under vctrl_v and c_f, at least five\n"
    "       points, the wider steps larger at each. load_mid_ff is the point\n"
    "       at vdd/2, and load_points counts them.\n"
    "pulsed Runs of one pump setting with up and dn pulsing together, each from\n"
    "       its own vctrl level (fractions of vdd, which must include 0.5),\n"
    "       with column vctrl. vctrl must start within 0.02 vdd of its level.\n"
    "       The drift is the vctrl step a cycle from --from to --to, and the\n"
    "       offset is drift times --cloop over Icp, the mean of the --pump\n"
    "       table's up and dn currents at vdd/2. drift_sN_mv,\n"
    "       offset_current_sN_ua (drift times --cloop over --period) and\n"
    "       offset_sN_ps are those of level 0.5, offset_sN_vLL_ps that of each\n"
    "       level in percent of vdd, and offset_worst_sN_ps is the\n"
    "       offset of largest magnitude, with its sign.\n"
    "preset Column vctrl. preset_t95_ns is the time from --from to the first\n"
    "       rise of vctrl through --level of vdd, preset_v5ns_frac vctrl at\n"
    "       --at and preset_vend_frac vctrl at the end, both over vdd.\n"
    "divider\n"
    "       Dividers with outputs NAME0 to NAME2 (bit 0 to 2) on one clock.\n"
    "       Each copy's --resets MARKS are its reset windows as assertion and\n"
    "       release in periods after --first, separated by colons (0:3.2 for\n"
    "       the power-up reset alone). States are read 0.1 of a period before\n"
    "       every rising clock edge. divider_reset_errors counts nonzero\n"
    "       states from half a period after an assertion to the release, and\n"
    "       divider_count_errors every state that does not follow the one\n"
    "       before by one from a period after a release to the next\n"
    "       assertion, and a first state past 2. divider_extra_edges counts\n"
    "       crossings beyond one for each changed bit between states, edges\n"
    "       more than half a period after their clock edge, and edges in a\n"
    "       reset window other than a fall in its first half period, or in the\n"
    "       0.3 period after a release other than a rise of bit 0.\n"
    "       divider_clk_q_ps is the slowest of the remaining edges.\n"
    "supply A .meas result of an ngspice log, which must appear once with a\n"
    "       number. It is a supply current, printed as FIGURE with its sign\n"
    "       turned, as ua (uA), uw or mw (times --vdd over --share, default 1),\n"
    "       or a charge drawn from a source, printed as ff (over --vdd).\n"
    "duty   Decisions of duty comparators, one case for each --names entry with\n"
    "       its own clock, output period, dec, filtered plus and minus columns\n"
    "       and expected decision. Rising clock edge n decides, read 5 ps ahead\n"
    "       of edge n + 1, from edge --skip (default 0) on. NAME_difference_mv\n"
    "       is the mean of plus less minus over the period before each judged\n"
    "       edge, NAME_ripple_mv the largest distance of the difference at the\n"
    "       edge from that mean, and NAME_ripple_peak_mv the largest inside the\n"
    "       period. wrong_decisions and decisions add the cases, and ripple_mv\n"
    "       and ripple_peak_mv are their worst.\n"
    "offset Trip point of a comparator whose plus less minus rises across it.\n"
    "       dec, read as for duty, must read 0 at the first edge, 1 at the last\n"
    "       and change once. offset_mv is the mean of the difference at the\n"
    "       edge that flipped and at the edge before, offset_step_mv their gap.\n"
    "offsets\n"
    "       Columns seed and offset_mv, one seed a row, at least two. Prints\n"
    "       seed_N_offset_mv, offset_mean_mv, offset_sigma_mv (n - 1),\n"
    "       offset_3sigma_mv as |mean| + 3 sigma and offset_worst_seed.\n"
    "settle The difference plus less minus steps by --step (volts) at --at.\n"
    "       settle_ns is the time from --at after which it stays within --within\n"
    "       (default 0.05) of the step from its final value, and\n"
    "       settle_residual_pct the share of the step missing at --at + --by.\n";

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

struct Readings {
    std::vector<std::string>      clocks, q2, q6, flags;
    std::vector<std::vector<int>> expected;
};

Readings reading_columns(const Options& options)
{
    Readings readings;
    readings.clocks = column_list(options, "clocks", 0, "one or more");
    const std::size_t cases = readings.clocks.size();
    readings.q2 = column_list(options, "q2", cases, "as many as --clocks");
    readings.q6 = column_list(options, "q6", cases, "as many as --clocks");
    return readings;
}

// One case a clock column. The cases' misreads add up under --total.
void judge(const Options& options, const Readings& readings, const std::string& total_name, std::ostream& out)
{
    const double threshold = options.positive("vdd") / 2;
    const std::size_t skip = options.has("skip") ? static_cast<std::size_t>(whole(options, "skip")) : 2;
    const std::string prefix = options.has("prefix") ? options.text("prefix") : "case";
    const std::string total  = options.has("total") ? options.text("total") : total_name;
    if (prefix.empty() || total.empty())
        throw Usage("--prefix and --total take a name");

    const Waves waves = read_waves(options.text("waves"));
    std::ostringstream figures;
    std::size_t misread = 0;
    for (std::size_t k = 0; k < readings.clocks.size(); ++k) {
        Levels outputs = {&waves.column(readings.q2[k]), &waves.column(readings.q6[k])};
        if (!readings.flags.empty())
            outputs.push_back(&waves.column(readings.flags[k]));
        const auto edges = edges_of(waves, readings.clocks[k], threshold, Slope::rising);
        const DecisionResult result = in_file(waves.path, [&] {
            return measure_decisions(edges, waves.time(), outputs, readings.expected[k], threshold, skip,
                                     read_before);
        });

        const std::string name = prefix + std::to_string(k);
        count(figures, name + "_q2", static_cast<std::size_t>(result.last[0]));
        count(figures, name + "_q6", static_cast<std::size_t>(result.last[1]));
        if (!readings.flags.empty())
            count(figures, name + "_early", static_cast<std::size_t>(result.last[2]));
        count(figures, name + "_misread", result.wrong);
        count(figures, name + "_readings", result.readings);
        misread += result.wrong;
    }
    count(figures, total, misread);
    out << figures.str();
}

void decide(const Options& options, std::ostream& out)
{
    Readings readings = reading_columns(options);
    const std::size_t cases = readings.clocks.size();
    if (options.has("early"))
        readings.flags = column_list(options, "early", cases, "as many as --clocks");
    for (const auto& bits : column_list(options, "expect", cases, "as many as --clocks"))
        readings.expected.push_back(bits_of(bits, readings.flags.empty() ? 2 : 3));
    judge(options, readings, "sampler_misread", out);
}

long odd_halves(const std::string& text, const std::string& key)
{
    char* end = nullptr;
    const long halves = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0' || halves <= 0 || halves % 2 == 0)
        throw Usage("--" + key + " takes spans in half periods, odd and positive, not '" + text + "'");
    return halves;
}

void harmonic(const Options& options, std::ostream& out)
{
    Readings readings = reading_columns(options);
    for (const auto& span : column_list(options, "spans", readings.clocks.size(), "as many as --clocks"))
        readings.expected.push_back(span_reading(odd_halves(span, "spans")));
    judge(options, readings, "misread", out);
}

// ---------------------------------------------------------------------------
// Sampler stimulus
// ---------------------------------------------------------------------------

std::string level_text(double fraction)
{
    if (fraction == 0.0)
        return "0";
    if (fraction == 1.0)
        return "{vdd}";
    char text[32];
    std::snprintf(text, sizeof text, "{%.6f*vdd}", fraction);
    return text;
}

void stimulus(const Options& options, std::ostream& out)
{
    const std::string copy = options.text("copy");
    const double period     = options.positive("period");
    const double first      = options.number("first");
    const double edge       = options.positive("edge");
    const double resistance = options.positive("resistance");
    const std::size_t cycles = positive_whole(options, "cycles");
    const long halves = odd_halves(options.text("span"), "span");
    const double offset = options.has("line-offset") ? options.number("line-offset") : 0.0;
    if (copy.empty() || copy.find_first_of(" \t(){}") != std::string::npos)
        throw Usage("--copy takes a plain name");
    if (!(edge < period / 2 - 1e-12))
        throw Usage("--edge must be shorter than half a period less 1 ps");

    Schedule base;
    base.period = period;
    base.first  = first;
    base.edge   = edge;
    base.last   = cycles;
    Schedule taps = base;
    taps.delay = static_cast<double>(halves) * period / 4;
    if (options.has("side") != options.has("sweep"))
        throw Usage("--side and --sweep go together");
    if (options.has("side")) {
        const std::string side = options.text("side");
        if (side != "setup" && side != "hold")
            throw Usage("--side takes setup or hold, not '" + side + "'");
        const double sweep = options.number("sweep");
        if (!(sweep >= 0))
            throw Usage("--sweep takes a shift of 0 ps or more");
        const double sign = side == "setup" ? 1.0 : -1.0;
        taps.shift = sign * sweep * 1e-12;
        taps.step  = sign * 1e-12;
    }

    struct Source {
        const char* signal;
        Schedule    schedule;
    };
    Schedule in_n = base, line_out = base, tap6 = taps;
    in_n.inverted = true;
    tap6.inverted = true;
    line_out.delay = static_cast<double>(halves) * period / 2 + offset;
    const Source sources[] = {{"in_p", base}, {"in_n", in_n}, {"line_out", line_out}, {"tap2_in", taps},
                              {"tap6_in", tap6}};

    std::ostringstream text;
    text << "* sampler copy " << copy << ", span " << halves << "/2 of a period";
    if (options.has("side"))
        text << ", " << options.text("side") << " sweep from " << options.text("sweep") << " ps";
    text << "\n";
    char number[64];
    for (const auto& source : sources) {
        const std::string node = std::string(source.signal) + "_" + copy;
        const auto points = schedule_points(source.schedule);
        text << "V" << node << " " << node << "_src 0 pwl(";
        for (std::size_t k = 0; k < points.size(); ++k) {
            std::snprintf(number, sizeof number, "%.6e", points[k].first);
            text << (k == 0 ? "" : k % 4 == 0 ? "\n+ " : " ") << number << " " << level_text(points[k].second);
        }
        std::snprintf(number, sizeof number, "%g", resistance);
        text << ")\nR" << node << " " << node << "_src " << node << " {" << number << "*rscale}\n";
    }

    const std::string path = options.text("out");
    std::ofstream file(path);
    file << text.str();
    if (!file)
        throw Fault(path + ": cannot write stimulus");
    figure(out, "stop_ps", (first + (static_cast<double>(cycles) + 0.25) * period) * 1e12, 3);
}

void margin(const Options& options, std::ostream& out)
{
    const double threshold = options.positive("vdd") / 2;
    const double period    = options.positive("period");
    const double first     = options.number("first");
    const std::size_t cycles = positive_whole(options, "cycles");
    const std::string side   = options.text("side");
    if (side != "setup" && side != "hold")
        throw Usage("--side takes setup or hold, not '" + side + "'");

    // A setup sweep moves the tap edge ahead of the sampling edge, which it
    // reaches in the cycle before.
    const std::size_t delay = side == "setup" ? 1 : 0;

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
// Detector and pump
// ---------------------------------------------------------------------------

void check_start(const Options& options, const Waves& waves, const std::string& name, double vdd)
{
    if (!options.has(name))
        return;
    const double wanted = options.number(name);
    const double start  = waves.column("vctrl").front();
    if (std::abs(start - wanted) > 0.02 * vdd) {
        char text[96];
        std::snprintf(text, sizeof text, ": vctrl started at %.4f V, not %.4f V", start, wanted);
        throw Fault(waves.path + text);
    }
}

std::string offset_tag(int offset)
{
    return offset < 0 ? "m" + std::to_string(-offset) : offset > 0 ? "p" + std::to_string(offset) : "0";
}

PulseEdges pulse_edges(const Waves& waves, const std::string& name, double threshold)
{
    return {edges_of(waves, name, threshold, Slope::rising), edges_of(waves, name, threshold, Slope::falling)};
}

void pfd(const Options& options, std::ostream& out)
{
    const double vdd   = options.positive("vdd");
    const double from  = options.number("from");
    const double to    = options.number("to");
    const double cloop = options.positive("cloop");
    const std::size_t cycles = positive_whole(options, "cycles");
    const auto files   = column_list(options, "waves", 0, "one or more");
    const auto offsets = number_list(options, "offsets", files.size(), "as many as --waves");
    if (!(to > from))
        throw Usage("--to must be after --from");

    std::map<int, double> charge;
    std::map<int, PulseResult> pulses;
    for (std::size_t k = 0; k < files.size(); ++k) {
        const int offset = static_cast<int>(offsets[k]);
        if (offset != offsets[k] || pulses.count(offset))
            throw Usage("--offsets takes whole, distinct picoseconds");
        const Waves waves = read_waves(files[k]);
        check_start(options, waves, "start-v", vdd);
        const auto up = pulse_edges(waves, "up", vdd / 2);
        const auto dn = pulse_edges(waves, "dn", vdd / 2);
        pulses[offset] = in_file(waves.path, [&] {
            return measure_pulses(up, dn, waves.time(), waves.column("vctrl"), from, to, cycles, cloop);
        });
        charge[offset] = pulses[offset].charge;
        figure(out, "charge_" + offset_tag(offset) + "_fc", charge[offset] * 1e15, 4);
        figure(out, "width_diff_" + offset_tag(offset) + "_ps",
               (pulses[offset].up_width - pulses[offset].dn_width) * 1e12, 3);
    }
    if (!pulses.count(0))
        throw Fault("offset 0 ps was not run");
    const ChargeResult result = measure_charge(charge);

    count(out, "sign_ok", result.sign_ok ? 1 : 0);
    figure(out, "gain_fc_per_ps", result.gain * 1e3, 5);
    figure(out, "gain_near_zero_ratio", result.near_ratio, 3);
    figure(out, "gain_40_ratio", result.wide_ratio, 3);
    figure(out, "offset_ps", result.offset, 3);
    figure(out, "reset_up_ps", pulses[0].up_width * 1e12, 2);
    figure(out, "reset_dn_ps", pulses[0].dn_width * 1e12, 2);
}

void arming(const Options& options, std::ostream& out)
{
    const double vdd = options.positive("vdd");
    const Waves waves = read_waves(options.text("waves"));
    check_start(options, waves, "start-v", vdd);
    const auto ref = edges_of(waves, "ref", vdd / 2, Slope::rising);
    const auto up  = edges_of(waves, "up", vdd / 2, Slope::rising);
    const auto dn  = edges_of(waves, "dn", vdd / 2, Slope::rising);
    const ArmResult result = in_file(waves.path, [&] { return measure_arming(ref, up, dn, options.number("after")); });

    count(out, "arm_pulses_before", result.pulses_before);
    count(out, "arm_first_dn", result.dn_first ? 1 : 0);
    figure(out, "arm_first_delay_ps", result.first_delay * 1e12, 1);
}

std::pair<double, double> window_of(const Options& options, const std::string& key, double vdd)
{
    const auto bounds = number_list(options, key, 2, "two");
    if (!(bounds[0] < bounds[1]))
        throw Usage("--" + key + " takes a low and a high fraction of vdd");
    return {bounds[0] * vdd, bounds[1] * vdd};
}

void pump(const Options& options, std::ostream& out)
{
    const double vdd = options.positive("vdd");
    const auto ups   = column_list(options, "up", 0, "one or more");
    const auto dns   = column_list(options, "dn", ups.size(), "as many as --up");
    const auto lock    = window_of(options, "lock", vdd);
    const auto control = window_of(options, "control", vdd);
    const auto rows_in = options.has("table-window") ? window_of(options, "table-window", vdd) : control;

    std::ostringstream rows;
    for (std::size_t setting = 0; setting < ups.size(); ++setting) {
        const Table up = read_table(ups[setting]);
        const Table dn = read_table(dns[setting]);
        if (up.rows() != dn.rows())
            throw Fault(up.path + " and " + dn.path + " differ in length");
        PumpSweep sweep;
        sweep.vctrl = up.column("v-sweep");
        sweep.up    = up.column("i(vctrl)");
        for (std::size_t row = 0; row < dn.rows(); ++row) {
            if (std::abs(dn.column("v-sweep")[row] - sweep.vctrl[row]) > 1e-9)
                throw Fault(dn.where(row) + "vctrl point differs from the up sweep's");
            sweep.dn.push_back(-dn.column("i(vctrl)")[row]);
        }
        const PumpResult result = in_file(up.path + " and " + dn.path, [&] {
            return measure_pump(sweep, vdd, lock.first, lock.second, control.first, control.second);
        });

        const std::string tag = "_s" + std::to_string(setting);
        figure(out, "iup" + tag + "_ua", result.up_mid * 1e6, 3);
        figure(out, "idn" + tag + "_ua", result.dn_mid * 1e6, 3);
        figure(out, "iup_flat" + tag + "_pct", result.up_flat * 100, 2);
        figure(out, "idn_flat" + tag + "_pct", result.dn_flat * 100, 2);
        figure(out, "match_lock" + tag + "_pct", result.lock.mismatch * 100, 2);
        figure(out, "match_lock" + tag + "_at_v", result.lock.at, 4);
        figure(out, "match_control" + tag + "_pct", result.control.mismatch * 100, 2);
        figure(out, "match_control" + tag + "_at_v", result.control.at, 4);
        const auto table_rows =
            in_file(up.path, [&] { return window_rows(sweep, rows_in.first, rows_in.second, "table"); });
        for (std::size_t row : table_rows) {
            char text[96];
            std::snprintf(text, sizeof text, "%zu\t%.5f\t%.6e\t%.6e\n", setting, sweep.vctrl[row], sweep.up[row],
                          sweep.dn[row]);
            rows << text;
        }
    }

    const std::string path = options.text("table");
    std::ofstream table(path);
    table << "setting\tvctrl_v\ti_up_a\ti_dn_a\n" << rows.str();
    if (!table)
        throw Fault(path + ": cannot write table");
}

void load(const Options& options, std::ostream& out)
{
    const double vdd   = options.positive("vdd");
    const double cloop = options.positive("cloop");
    const std::size_t cycles = positive_whole(options, "cycles");
    const auto logs   = column_list(options, "logs", 2, "two");
    const auto widths = number_list(options, "widths", 2, "two");
    if (!(widths[0] > 0 && widths[0] < widths[1]))
        throw Usage("--widths takes two pulse widths in ps, the narrower first");

    const Table sweep = read_table(options.text("sweep"));
    std::vector<double> dn = sweep.column("i(vctrl)");
    for (double& current : dn)
        current = -current;

    std::vector<double> levels[2];
    for (std::size_t run = 0; run < 2; ++run) {
        const Measures measures = read_measures(logs[run]);
        for (std::size_t n = 0; n <= cycles; ++n) {
            char name[32];
            std::snprintf(name, sizeof name, "v_%02zu", n);
            levels[run].push_back(measures.value(name));
        }
        if (std::abs(levels[run].front() - vdd) > 0.02 * vdd) {
            char text[64];
            std::snprintf(text, sizeof text, ": vctrl started at %.4f V, not vdd", levels[run].front());
            throw Fault(logs[run] + text);
        }
    }
    const auto points = in_file(sweep.path + ", " + logs[0] + " and " + logs[1], [&] {
        return measure_load(sweep.column("v-sweep"), dn, levels[0], levels[1], (widths[1] - widths[0]) * 1e-12, vdd,
                            cloop);
    });

    std::ostringstream rows;
    for (const auto& point : points) {
        char text[64];
        std::snprintf(text, sizeof text, "%.5f\t%.4e\n", point.vctrl, point.load);
        rows << text;
        if (std::abs(point.vctrl - vdd / 2) < 0.026 * vdd)
            figure(out, "load_mid_ff", point.load * 1e15, 2);
    }
    count(out, "load_points", points.size());

    const std::string path = options.text("table");
    std::ofstream table(path);
    table << "vctrl_v\tc_f\n" << rows.str();
    if (!table)
        throw Fault(path + ": cannot write table");
}

double pump_current(const std::string& path, long setting, double vctrl)
{
    const Table table = read_table(path);
    const auto& up = table.column("i_up_a");
    const auto& dn = table.column("i_dn_a");
    std::vector<double> current(table.rows());
    for (std::size_t row = 0; row < table.rows(); ++row)
        current[row] = (std::abs(up[row]) + std::abs(dn[row])) / 2;
    const Curves curves = group_curves(table, "setting", current);
    if (!curves.count(setting))
        throw Fault(path + ": no setting " + std::to_string(setting));
    return in_file(path, [&] { return interpolate(curves.at(setting), vctrl); });
}

void pulsed(const Options& options, std::ostream& out)
{
    const double vdd    = options.positive("vdd");
    const double from   = options.number("from");
    const double to     = options.number("to");
    const double cloop  = options.positive("cloop");
    const double period = options.positive("period");
    const std::size_t cycles = positive_whole(options, "cycles");
    const long setting  = whole(options, "setting");
    const auto files    = column_list(options, "waves", 0, "one or more");
    const auto levels   = number_list(options, "levels", files.size(), "as many as --waves");
    if (std::find(levels.begin(), levels.end(), 0.5) == levels.end())
        throw Usage("--levels must include 0.5");

    const double current = pump_current(options.text("pump"), setting, vdd / 2);
    double worst = 0.0;
    const std::string tag = "_s" + std::to_string(setting);
    for (std::size_t k = 0; k < files.size(); ++k) {
        const Waves waves = read_waves(files[k]);
        const double start = waves.column("vctrl").front();
        if (std::abs(start - levels[k] * vdd) > 0.02 * vdd) {
            char text[96];
            std::snprintf(text, sizeof text, ": vctrl started at %.4f V, not %g of vdd", start, levels[k]);
            throw Fault(waves.path + text);
        }
        const double drift  = in_file(waves.path, [&] {
            return measure_drift(waves.time(), waves.column("vctrl"), from, to, cycles);
        });
        const double offset = drift * cloop / current;
        if (k == 0 || std::abs(offset) > std::abs(worst))
            worst = offset;
        figure(out, "offset" + tag + "_v" + std::to_string(std::lround(levels[k] * 100)) + "_ps", offset * 1e12, 3);
        if (levels[k] != 0.5)
            continue;
        figure(out, "drift" + tag + "_mv", drift * 1e3, 4);
        figure(out, "offset_current" + tag + "_ua", drift * cloop / period * 1e6, 4);
        figure(out, "offset" + tag + "_ps", offset * 1e12, 3);
    }
    figure(out, "offset_worst" + tag + "_ps", worst * 1e12, 3);
}

void preset(const Options& options, std::ostream& out)
{
    const double vdd  = options.positive("vdd");
    const double from = options.number("from");
    const double at   = options.number("at");
    const double level = options.positive("level");
    const Waves waves = read_waves(options.text("waves"));
    const PresetResult result = in_file(waves.path, [&] {
        return measure_preset(waves.time(), waves.column("vctrl"), from, level * vdd, at);
    });

    figure(out, "preset_t95_ns", result.rise * 1e9, 3);
    figure(out, "preset_v5ns_frac", result.at / vdd, 4);
    figure(out, "preset_vend_frac", result.end / vdd, 4);
}

// ---------------------------------------------------------------------------
// Divider
// ---------------------------------------------------------------------------

std::vector<std::pair<double, double>> reset_windows(const std::string& marks, double first, double period)
{
    std::vector<double> times;
    std::stringstream list(marks);
    for (std::string mark; std::getline(list, mark, ':');) {
        char* end = nullptr;
        const double value = std::strtod(mark.c_str(), &end);
        if (mark.empty() || *end != '\0' || !std::isfinite(value))
            throw Usage("--resets takes marks in periods, not '" + marks + "'");
        times.push_back(first + value * period);
    }
    if (times.empty() || times.size() % 2 != 0 || marks.back() == ':')
        throw Usage("--resets takes pairs of assertion and release, not '" + marks + "'");
    std::vector<std::pair<double, double>> windows;
    for (std::size_t k = 0; k < times.size(); k += 2) {
        if (!(times[k + 1] > times[k]) || (!windows.empty() && !(times[k] > windows.back().second)))
            throw Usage("--resets marks must rise, not '" + marks + "'");
        windows.emplace_back(times[k], times[k + 1]);
    }
    return windows;
}

void divider(const Options& options, std::ostream& out)
{
    const double vdd    = options.positive("vdd");
    const double period = options.positive("period");
    const double first  = options.number("first");
    const auto copies   = column_list(options, "copies", 0, "one or more");
    const auto marks    = column_list(options, "resets", copies.size(), "as many as --copies");

    const Waves waves = read_waves(options.text("waves"));
    const auto clock  = edges_of(waves, options.text("clock"), vdd / 2, Slope::rising);
    DividerResult result;
    for (std::size_t c = 0; c < copies.size(); ++c) {
        DividerRun run;
        run.resets = reset_windows(marks[c], first, period);
        run.states.assign(clock.size(), 0);
        for (std::size_t k = 0; k < 3; ++k) {
            const auto& bit = waves.column(copies[c] + std::to_string(k));
            run.bits[k].rises = crossings(waves.time(), bit, vdd / 2, Slope::rising);
            run.bits[k].falls = crossings(waves.time(), bit, vdd / 2, Slope::falling);
            for (std::size_t n = 0; n < clock.size(); ++n) {
                const double when = clock[n] - 0.1 * period;
                const double level = in_file(waves.path, [&] { return sample_at(waves.time(), bit, when); });
                run.states[n] |= (level > vdd / 2 ? 1 : 0) << k;
            }
        }
        in_file(waves.path, [&] { measure_divider(run, clock, period, waves.time().back(), result); return 0; });
    }

    figure(out, "divider_clk_q_ps", result.clock_to_output * 1e12, 2);
    count(out, "divider_count_errors", result.count_errors);
    count(out, "divider_reset_errors", result.reset_errors);
    count(out, "divider_extra_edges", result.extra_edges);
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

// ---------------------------------------------------------------------------
// Duty comparator
// ---------------------------------------------------------------------------

constexpr double dec_read_before = 5e-12;

Difference difference_of(const Waves& waves, const std::string& plus, const std::string& minus)
{
    return {&waves.time(), &waves.column(plus), &waves.column(minus)};
}

void duty(const Options& options, std::ostream& out)
{
    const double threshold = options.positive("vdd") / 2;
    const auto names   = column_list(options, "names", 0, "one or more");
    const std::size_t cases = names.size();
    const auto clocks  = column_list(options, "clocks", cases, "as many as --names");
    const auto periods = number_list(options, "periods", cases, "as many as --names");
    const auto dec     = column_list(options, "dec", cases, "as many as --names");
    const auto plus    = column_list(options, "plus", cases, "as many as --names");
    const auto minus   = column_list(options, "minus", cases, "as many as --names");
    const auto expect  = column_list(options, "expect", cases, "as many as --names");
    const std::size_t skip = options.has("skip") ? static_cast<std::size_t>(whole(options, "skip")) : 0;
    for (const auto& bit : expect)
        if (bit != "0" && bit != "1")
            throw Usage("--expect takes one bit a case, 0 or 1, not '" + bit + "'");
    for (double period : periods)
        if (!(period > 0))
            throw Usage("--periods takes positive periods in seconds");

    const Waves waves = read_waves(options.text("waves"));
    std::size_t wrong = 0, decisions = 0;
    double ripple = 0.0, peak = 0.0;
    for (std::size_t k = 0; k < cases; ++k) {
        const auto edges = edges_of(waves, clocks[k], threshold, Slope::rising);
        const Difference difference = difference_of(waves, plus[k], minus[k]);
        const auto& levels = waves.column(dec[k]);
        const DutyResult result = in_file(waves.path, [&] {
            return measure_duty(edges, levels, difference, expect[k] == "1" ? 1 : 0, threshold, skip,
                                dec_read_before, periods[k]);
        });

        count(out, names[k] + "_wrong_decisions", result.wrong);
        count(out, names[k] + "_decisions", result.decisions);
        count(out, names[k] + "_last_decision", static_cast<std::size_t>(result.last));
        figure(out, names[k] + "_difference_mv", result.difference * 1e3, 3);
        figure(out, names[k] + "_ripple_mv", result.ripple * 1e3, 3);
        figure(out, names[k] + "_ripple_peak_mv", result.ripple_peak * 1e3, 3);
        wrong     += result.wrong;
        decisions += result.decisions;
        ripple = std::max(ripple, result.ripple);
        peak   = std::max(peak, result.ripple_peak);
    }
    count(out, "wrong_decisions", wrong);
    count(out, "decisions", decisions);
    figure(out, "ripple_mv", ripple * 1e3, 3);
    figure(out, "ripple_peak_mv", peak * 1e3, 3);
}

void offset(const Options& options, std::ostream& out)
{
    const double threshold = options.positive("vdd") / 2;
    const Waves waves = read_waves(options.text("waves"));
    const auto edges  = edges_of(waves, options.text("clock"), threshold, Slope::rising);
    const Difference difference = difference_of(waves, options.text("plus"), options.text("minus"));
    const auto& levels = waves.column(options.text("dec"));
    const OffsetResult result = in_file(waves.path, [&] {
        return measure_offset(edges, levels, difference, threshold, dec_read_before);
    });

    figure(out, "offset_mv", result.offset * 1e3, 4);
    figure(out, "offset_step_mv", result.step * 1e3, 4);
    count(out, "offset_edge", result.edge);
}

void offsets(const Options& options, std::ostream& out)
{
    const Table table = read_table(options.text("table"));
    const auto& seeds  = table.column("seed");
    const auto& values = table.column("offset_mv");

    std::set<double> seen;
    std::vector<double> list;
    for (std::size_t row = 0; row < table.rows(); ++row) {
        if (!(seeds[row] >= 0) || seeds[row] != std::floor(seeds[row]))
            throw Fault(table.where(row) + "seed is not a whole number");
        if (!seen.insert(seeds[row]).second)
            throw Fault(table.where(row) + "seed " + std::to_string(static_cast<long long>(seeds[row])) +
                        " appears twice");
        list.push_back(values[row] * 1e-3);
    }
    const OffsetSpread result = in_file(table.path, [&] { return measure_offset_spread(list); });

    for (std::size_t row = 0; row < table.rows(); ++row)
        figure(out, "seed_" + std::to_string(static_cast<long long>(seeds[row])) + "_offset_mv", values[row], 4);
    figure(out, "offset_mean_mv", result.mean * 1e3, 4);
    figure(out, "offset_sigma_mv", result.sigma * 1e3, 4);
    figure(out, "offset_3sigma_mv", result.three_sigma * 1e3, 4);
    count(out, "offset_worst_seed", static_cast<std::size_t>(seeds[result.worst]));
    count(out, "seeds", list.size());
}

void settle(const Options& options, std::ostream& out)
{
    const double at     = options.number("at");
    const double step   = options.number("step");
    const double by     = options.positive("by");
    const double within = options.has("within") ? options.positive("within") : 0.05;
    if (step == 0)
        throw Usage("--step must not be zero");
    if (!(within < 1))
        throw Usage("--within takes a share of the step below 1");

    const Waves waves = read_waves(options.text("waves"));
    const Difference difference = difference_of(waves, options.text("plus"), options.text("minus"));
    const SettleResult result = in_file(waves.path, [&] { return measure_settle(difference, at, step, within, by); });

    figure(out, "settle_ns", result.settle * 1e9, 3);
    figure(out, "settle_residual_pct", result.residual * 100, 3);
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
        decide(parse(arguments, {"waves", "vdd", "clocks", "q2", "q6", "expect"}, {"early", "skip", "prefix", "total"}, false),
               out);
    else if (command == "margin")
        margin(parse(arguments, {"waves", "vdd", "clock", "q2", "q6", "expect", "first", "cycles", "period", "side"},
                     {}, false),
               out);
    else if (command == "harmonic")
        harmonic(parse(arguments, {"waves", "vdd", "clocks", "q2", "q6", "spans"}, {"skip", "prefix", "total"}, false),
                 out);
    else if (command == "stimulus")
        stimulus(parse(arguments, {"copy", "period", "first", "edge", "cycles", "span", "resistance", "out"},
                       {"line-offset", "side", "sweep"}, false),
                 out);
    else if (command == "pfd")
        pfd(parse(arguments, {"waves", "offsets", "vdd", "from", "to", "cycles", "cloop"}, {"start-v"}, false), out);
    else if (command == "arming")
        arming(parse(arguments, {"waves", "vdd", "after"}, {"start-v"}, false), out);
    else if (command == "pump")
        pump(parse(arguments, {"up", "dn", "vdd", "lock", "control", "table"}, {"table-window"}, false), out);
    else if (command == "load")
        load(parse(arguments, {"sweep", "logs", "widths", "cycles", "vdd", "cloop", "table"}, {}, false), out);
    else if (command == "pulsed")
        pulsed(parse(arguments, {"waves", "levels", "vdd", "from", "to", "cycles", "cloop", "period", "pump",
                                 "setting"},
                     {}, false),
               out);
    else if (command == "preset")
        preset(parse(arguments, {"waves", "vdd", "from", "level", "at"}, {}, false), out);
    else if (command == "divider")
        divider(parse(arguments, {"waves", "vdd", "period", "clock", "first", "copies", "resets"}, {}, false), out);
    else if (command == "supply")
        supply(parse(arguments, {"log", "measure", "name", "unit"}, {"vdd", "share"}, false), out);
    else if (command == "duty")
        duty(parse(arguments, {"waves", "vdd", "names", "clocks", "periods", "dec", "plus", "minus", "expect"},
                   {"skip"}, false),
             out);
    else if (command == "offset")
        offset(parse(arguments, {"waves", "vdd", "clock", "dec", "plus", "minus"}, {}, false), out);
    else if (command == "offsets")
        offsets(parse(arguments, {"table"}, {}, false), out);
    else if (command == "settle")
        settle(parse(arguments, {"waves", "plus", "minus", "at", "step", "by"}, {"within"}, false), out);
    else
        return false;
    return true;
}

}  // namespace kpmeas
