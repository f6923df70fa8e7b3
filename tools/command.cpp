// ---------------------------------------------------------------------------
// command.cpp          kpmeas command line
// ---------------------------------------------------------------------------
#include "command.hpp"

#include "bands.hpp"
#include "blocks.hpp"
#include "compare.hpp"
#include "edges.hpp"
#include "frame.hpp"
#include "interp.hpp"
#include "jitter.hpp"
#include "lane.hpp"
#include "line.hpp"
#include "loop.hpp"
#include "model_tables.hpp"
#include "options.hpp"
#include "rotator.hpp"
#include "table.hpp"
#include "trim.hpp"
#include "waves.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>

namespace kpmeas {

namespace {

const char* const usage_head =
    "usage: kpmeas loop   --waves FILE --ref COLUMN --fb COLUMN --start COLUMN\n"
    "                     --period S --vdd V --arm S --judged N [--beta-floor PS]\n"
    "       kpmeas lane   --waves FILE --out COLUMN,COLUMN,COLUMN,COLUMN\n"
    "                     --period S --vdd V --from S\n"
    "       kpmeas span   --waves FILE --in COLUMN --out COLUMN --vdd V --from S\n"
    "                     [--to S]\n"
    "       kpmeas ramp   --waves FILE --in COLUMN --out COLUMN --vctrl COLUMN\n"
    "                     --vdd V --from S --to S --band N [--lag PS] [--share X]\n"
    "       kpmeas lag    --waves FILE --in COLUMN --out COLUMN --vctrl COLUMN\n"
    "                     --vdd V --from S --to S --held-vctrl V --held-span PS\n"
    "       kpmeas hold   --table FILE --span PS [--error PS] (--band N | --mid V)\n"
    "       kpmeas drift  --cold FILE --hot FILE --span PS [--gap V]\n"
    "       kpmeas bias   --waves FILE --in COLUMN --out COLUMN --vdd V --period S\n"
    "                     --down S --up S --to S --ramp S\n"
    "       kpmeas taps   --waves FILE --taps COLUMN,...,COLUMN --period S --vdd V\n"
    "                     --from S\n"
    "       kpmeas bands  --table FILE --lock-low V --lock-high V\n"
    "       kpmeas gain   --table FILE --pump FILE --cloop F\n"
    "                     [--lock-low V --lock-high V] [--beta-low X --beta-high X]\n"
    "       kpmeas spread --table FILE\n"
    "       kpmeas edges  --waves FILE --signal COLUMN --vdd V [--fall]\n"
    "       kpmeas compare --waves FILE --ref COLUMN --fb COLUMN --vdd V --from S\n"
    "                     --model FILE\n"
    "       kpmeas interp --waves FILE --tap COLUMN --out COLUMN --vdd V --from S\n"
    "                     --codes N --hold N [--last-hold N] [--table FILE]\n"
    "       kpmeas levels --waves FILE --out COLUMN,... --period S --vdd V --from S\n"
    "                     --cycles N\n"
    "       kpmeas filters --waves FILE --nodes NODE:INPUT,... --period S --from S\n"
    "                     --cycles N\n"
    "       kpmeas decided --waves FILE --clock COLUMN --dec COLUMN,... --vdd V\n"
    "                     --edge N --delay S\n"
    "       kpmeas trim   --runs FILE --lowest N --highest N\n"
    "       kpmeas dutymc --table FILE\n"
    "       kpmeas rotator --waves FILE[,FILE...] --out COLUMN,COLUMN,COLUMN,COLUMN\n"
    "                     --vdd V --period S --clock S --from S --codes N\n"
    "                     --first P,P,P,P[,P,P,P,P...] --judge first|held\n"
    "                     [--bus S --load own|next] [--last-hold N]\n"
    "       kpmeas frame  --waves FILE --out COLUMN,COLUMN,COLUMN,COLUMN --vdd V\n"
    "                     --period S --from S --cycles N\n"
    "                     [--ctrl COLUMN --bus COLUMN,... --count COLUMN,... --to S]\n";

const char* const usage_body =
    "\n"
    "A --waves FILE is an ngspice wrdata table written with wr_singlescale and\n"
    "wr_vecnames. A COLUMN is named with or without its v( ), in any case. Edges\n"
    "are the crossings of vdd/2, interpolated linearly between time points. A\n"
    "--table or --pump FILE is a whitespace table under a header line of column\n"
    "names, and '#' starts a comment. Times and the period are in seconds, vctrl\n"
    "in volts, currents in amperes and --cloop in farads. Printed figures are in\n"
    "ps unless named otherwise.\n"
    "\n"
    "loop   Rising fb edges after --arm are compared with the nearest rising ref\n"
    "       edge (e = fb - ref, negative when the line is early). A span runs from\n"
    "       the latest rising start edge to the fb edge. The last --judged compared\n"
    "       edges are judged, and at least one more is needed. Their mean error is\n"
    "       the settled error e_inf, and beta is measured about it. Earlier cycles\n"
    "       with |e(k) - e_inf| of at least --beta-floor (default 4 ps) give\n"
    "       beta = 1 - (e(k+1) - e_inf)/(e(k) - e_inf), printed from two cycles up.\n"
    "       drift_ps is the least-squares slope of e over the judged edges, per\n"
    "       edge, times their count less one, printed from two judged edges up.\n"
    "       settle_cycles counts compared edges until |e| stays below 10 % of the\n"
    "       start error or 1 ps, whichever is larger, and equals compared_edges\n"
    "       when it never does. The ref period must be within 1 % of --period.\n"
    "lane   Four outputs that rise in order a quarter period apart. Only whole\n"
    "       cycles after --from are used, each anchored on a rise of the first\n"
    "       output, and at least two are needed. Each output's mean period\n"
    "       must be within 5 % of --period.\n"
    "span   The delay from each rising in edge after --from (and up to --to) to\n"
    "       the next rising out edge, as its mean (span_ps), its spread from least\n"
    "       to most (span_spread_ps) and the count of edges used, at least two.\n"
    "ramp   Prints the table band, vctrl_v, span_s of a line whose vctrl is\n"
    "       ramped. Each rising in edge that has a later one gives the delay to\n"
    "       the next rising out edge, kept when its middle lies from --from to\n"
    "       --to, with vctrl read at that middle less --lag (default 0). A span\n"
    "       above --share (default 0.45) of its in period ends with status 3.\n"
    "       At least two spans.\n"
    "lag    The ramp's spans with no lag, interpolated linearly in time to the\n"
    "       span that a run held at --held-vctrl gave. lag_ps is that time less\n"
    "       the first rise of vctrl through --held-vctrl after --from.\n"
    "hold   The vctrl at which a band of a span table reaches --span less\n"
    "       --error (default 0), linear between its neighbouring points. With\n"
    "       --mid the band is the one whose span at that vctrl is nearest the\n"
    "       target. The table may start at any band, so that it can hold a\n"
    "       few bands alone. Prints hold_band and hold_vctrl_v.\n"
    "drift  Two tables with columns vctrl_v and span_ps, taken at a cold and a\n"
    "       hot temperature, span falling as vctrl rises. The vctrl that gives\n"
    "       --span in each is found linearly, and may lie up to one segment\n"
    "       past either end. vctrl_drift_mv is hot less cold. With --gap, the\n"
    "       gap between the lock and loss windows, window_gap_mv repeats it\n"
    "       and gap_margin_mv is the gap less the drift's magnitude.\n"
    "bias   Time constant of the line's bias behind vctrl. vctrl steps down on a\n"
    "       ramp from --down and back up on one from --up, each --ramp long and\n"
    "       taken at its middle. A span runs from each rising in edge to the\n"
    "       next rising out edge and is placed halfway. Before a step the span\n"
    "       is the mean of the last three placed in the three periods ahead of\n"
    "       it, and after it the settled span is the mean of the last two\n"
    "       before --up (or --to), of at least four. Every earlier span after\n"
    "       the step that has covered between a tenth and nine tenths of the\n"
    "       move gives lag = -(t - step) / ln(share left). bias_lag_down_ps and\n"
    "       bias_lag_up_ps are their means, bias_lag_ps the mean of the two,\n"
    "       and bias_step_down_span_ps (up) the settled span less the one\n"
    "       before, which must differ by 2 ps.\n"
    "taps   Eight taps, tap k lagging tap 0 by k/8 of the period. A cycle runs\n"
    "       from a rise of tap 0 after --from to its next rise, and only whole\n"
    "       cycles count, at least two. spacing_error_K_ps is the mean time from\n"
    "       tap K to tap K+1 less T/8, where pair 7 ends on the next rise of\n"
    "       tap 0. The period of tap 0 must be within 1 % of --period.\n"
    "bands  Columns band, vctrl_v and span_s, bands numbered from 0, with each\n"
    "       band's span falling as vctrl rises. The span at each threshold is\n"
    "       interpolated linearly, and must lie in the sampled range. A band\n"
    "       covers f = 1/(2 span) from its span at --lock-low to its span at\n"
    "       --lock-high. overlap_pct is the least overlap of neighbouring bands'\n"
    "       ranges, as a share of the narrower one, and negative for a gap.\n"
    "gain   beta = Icp |dspan/dvctrl| / Cloop for every band and pump setting, at\n"
    "       each vctrl point of the span table inside the lock window (every\n"
    "       point without one). The pump table has columns setting, vctrl_v,\n"
    "       i_up_a and i_dn_a. Icp is the mean of the up and down magnitudes,\n"
    "       interpolated linearly, and the span slope runs between the point's\n"
    "       neighbours, or to its one neighbour at the end of a curve. With\n"
    "       --beta-low and --beta-high, a setting whose beta stays inside them\n"
    "       across a band prints 1 under beta_band_N_setting_S_inside, else 0,\n"
    "       each band counts its own (beta_band_N_settings_inside), and\n"
    "       beta_bands_without_setting counts the bands with none.\n"
    "spread Columns seed and e0 to e7, the eight spacing errors of one seed a row\n"
    "       in seconds. spacing_3sigma_ps is the largest |mean| + 3 sigma of the\n"
    "       eight (sigma with n - 1), and spacing_3sigma_pair names its pair. At\n"
    "       least two seeds, each in one row.\n"
    "edges  Lists the rising crossings of one column, or the falling ones.\n"
    "compare\n"
    "       Rising fb edges after --from are the transistor's compared edges,\n"
    "       each with e = fb - nearest rising ref edge, at least two. The --model\n"
    "       FILE has columns edge and error_s, edges numbered 0, 1, 2 and so on\n"
    "       from the model's first compared edge, and at least as many as the\n"
    "       transistor's. model_error_pct is the largest |e_model - e| over the\n"
    "       transistor's edges, as a share of |e| at its first edge, which must\n"
    "       be at least 1 ps. gap_edge numbers the edge of that gap.\n"
    "interp Code j is held for --hold rising tap edges after --from, the last\n"
    "       code for --last-hold (default --hold), and the last of them is\n"
    "       measured to the next rising out edge, which must come before the\n"
    "       following tap edge. code_JJ_ps is that delay less code 0's.\n"
    "       inl_ps is the largest distance from the line through the first and\n"
    "       last codes, step_min_ps and step_max_ps the adjacent steps and\n"
    "       step_mean_ps the mean step from the first code to the last. --table\n"
    "       writes code and delay_s, each code's delay with code 0's kept.\n"
    "levels Each --out column over --cycles periods of --period from --from,\n"
    "       each period holding one rise and one fall, and the rises of\n"
    "       neighbouring periods --period apart within 1 %. duty_NAME_pct is the\n"
    "       mean of the periods' high times over the period,\n"
    "       duty_change_NAME_pct the largest distance of one period's duty from\n"
    "       it and level_NAME_v the mean of the wave over all the periods.\n"
    "filters\n"
    "       Start levels for filter nodes, each fed from its INPUT column, at the\n"
    "       end of --cycles periods from --from: the input's mean over them plus\n"
    "       the node's value at the end less its own mean, less half the node's\n"
    "       drift over the periods, taken as its change over the last period.\n"
    "       Prints start_NODE_v.\n"
    "decided\n"
    "       Each --dec column read --delay after rising --clock edge --edge\n"
    "       (from 1) of the run, as decided_NAME 0 or 1. A reading between 0.1\n"
    "       and 0.9 of --vdd is a fault.\n"
    "trim   One pair's runs of a seed in order, columns code, level_a, level_b\n"
    "       (volts) and higher, the decision that the next run took on that\n"
    "       run's levels: 1 when the pair's first output has the higher duty, 0\n"
    "       when lower, and -1 in the last row alone. The walk starts at code 0\n"
    "       and each decision moves it one code, down after 1 and up after 0,\n"
    "       held inside --lowest and --highest. Runs off the walk do not count.\n"
    "       It ends at the first decision that reverses the one before, or at\n"
    "       an end of the range. trim_done is 1 when it has ended, with its two\n"
    "       dither codes trim_low and trim_high (equal at an end, with\n"
    "       trim_at_limit 1), and trim_visits counts its decisions. trim_next\n"
    "       is the code for the next run: the walk's next code, or a guess when\n"
    "       the last run is on the walk, onwards in the last decision's\n"
    "       direction, or at the start down when level_a is the higher.\n"
    "dutymc Columns seed, pair, trim, duty_a_pct and duty_b_pct, each duty\n"
    "       inside 25 to 75 %, pair 0 for out0 (a) and out2 (b), pair 1 for\n"
    "       out1 and out3. Every seed has two rows for each pair, its dither\n"
    "       codes, at most one code apart, and every row counts as a sample.\n"
    "       duty_outK_mean_pct and duty_outK_sigma_pct (n - 1) are over those\n"
    "       samples. duty_min_pct is the lowest mean - 3 sigma of the four\n"
    "       outputs and duty_max_pct the highest mean + 3 sigma, at outputs\n"
    "       duty_min_output and duty_max_output. pairPP_sum_mean_pct and\n"
    "       pairPP_sum_sigma_pct are those of the pair sum, and trimPP_mean,\n"
    "       trimPP_min and trimPP_max those of the dither codes. At least two\n"
    "       seeds.\n"
    "rotator\n"
    "       In each --waves file (one run), output k steps one code a cycle\n"
    "       from code P_k for N steps, four --first codes a file. Sorted by\n"
    "       first code, the segments of every run meet end to start, the last\n"
    "       on the first's code plus 128. Step n of output k is judged in a\n"
    "       window T + T/128 long from --from + (P_k + n) T/128 + n T (P_k\n"
    "       unwrapped past 127 within a run), which must hold its rise, and the\n"
    "       rise that starts the widest high pulse there is measured from the\n"
    "       input clock edge at --clock + n T.\n"
    "       Every run shares that timing. The segments are joined at their\n"
    "       shared codes, offset_CCC_ps is the segment ending on code CCC less\n"
    "       the one starting there, and join_closure_ps is their sum.\n"
    "       min_step_ps is the least step between adjacent codes (127 to 0\n"
    "       included) and min_step_code its lower code, code_step_ps the mean\n"
    "       step, dnl_ps the worst |step - T/128|, and inl_ps the peak distance\n"
    "       of the 128 codes from code x T/128 after the offset that makes it\n"
    "       least, between inl_late_code and inl_early_code. Each window adds\n"
    "       the larger of its surplus (or missing) rises and falls to\n"
    "       extra_edges, so a runt pulse counts once. Step n's bus change comes\n"
    "       at --bus + (P_k + n) T/128 + n T. The load edges around it are the\n"
    "       rises of the clocking output (--load own: output k, next: output\n"
    "       k+1) that load codes n - 1 and n, the latter the first at or after\n"
    "       the shifter's rise at step n - 1, and bus_hold_ps and bus_setup_ps\n"
    "       are the least times from the first to the change and from the change\n"
    "       to the second. The last code of a segment is held for --last-hold\n"
    "       cycles (default 1), each judged, and measured on its first edge\n"
    "       after the load (--judge first) or on the last held one (held).\n"
    "       last_code_settling_ps is the largest first edge less last held edge\n"
    "       of a last code, with its code.\n";

const char* const usage_frame =
    "frame  Output k's rise of cycle n is judged in a window one period long from\n"
    "       --from + k T/4 + n T, n below --cycles, and extra_edges counts as in\n"
    "       rotator, so a window without a rise counts there, and also in\n"
    "       missing_edges. Intervals run 0-90, 90-180, 180-270 and 270-360 (to\n"
    "       out0's next rise), and none that needs a missing rise is judged.\n"
    "       From the second period on, an interval's change from the\n"
    "       period before less a quarter of the period's change is its error,\n"
    "       and error_0_90_ps to error_270_360_ps are the largest magnitudes.\n"
    "       moved_periods counts periods more than T/256 from T, and\n"
    "       largest_move_ps is the largest distance. With --ctrl, each falling\n"
    "       edge of that column in --from to --to starts a frame, and\n"
    "       code_margin_ps is the least time from the last --bus crossing\n"
    "       after it to out1's rise after the fourth out0 rise. After every\n"
    "       out0 rise whose next rise lies before --to, the --count columns'\n"
    "       last crossing comes frame_setup_ps before out1's next rise, and\n"
    "       their first crossing frame_hold_ps after the out0 rise (least of\n"
    "       each).\n";

const char* const usage_tail =
    "\n"
    "Exit status is 0 when the figures are printed, 1 on a fault in the table or\n"
    "the measurement, 2 on a bad call and 3 on a long ramp span. No figure is\n"
    "printed after a fault.\n";

std::string usage_text()
{
    return std::string(usage_head) + block_usage + model_table_usage + jitter_usage + usage_body + block_help +
           usage_frame + model_table_help + jitter_help + usage_tail;
}

// ---------------------------------------------------------------------------
// Commands
// ---------------------------------------------------------------------------

void loop(const Options& options, std::ostream& out)
{
    LoopSettings settings;
    settings.period = options.positive("period");
    settings.arm    = options.number("arm");
    const double judged = options.positive("judged");
    if (judged != std::floor(judged))
        throw Usage("--judged takes a whole number");
    settings.judged = static_cast<std::size_t>(judged);
    if (options.values.count("beta-floor"))
        settings.beta_floor = options.positive("beta-floor") * 1e-12;
    const double threshold = options.positive("vdd") / 2;

    const Waves waves = read_waves(options.text("waves"));
    const auto ref   = edges_of(waves, options.text("ref"), threshold, Slope::rising);
    const auto fb    = edges_of(waves, options.text("fb"), threshold, Slope::rising);
    const auto start = edges_of(waves, options.text("start"), threshold, Slope::rising);
    const LoopResult result = in_file(waves.path, [&] { return measure_loop(ref, fb, start, settings); });

    figure(out, "start_error_ps", result.start_error * 1e12);
    figure(out, "lock_error_ps", result.lock_error * 1e12);
    figure(out, "static_error_ps", result.static_error * 1e12);
    figure(out, "mean_error_ps", result.mean_error * 1e12);
    figure(out, "span_ps", result.span * 1e12);
    if (settings.judged >= 2)
        figure(out, "drift_ps", result.drift * 1e12);
    count(out, "compared_edges", result.errors.size());
    count(out, "beta_count", result.betas.size());
    if (result.betas.size() >= 2) {
        figure(out, "beta_min", result.beta_min);
        figure(out, "beta_max", result.beta_max);
        figure(out, "beta_median", result.beta_median);
    }
    count(out, "settle_cycles", result.settle_cycles);
}

void lane(const Options& options, std::ostream& out)
{
    const auto names = column_list(options, "out", 4, "four");
    const double period    = options.positive("period");
    const double from      = options.number("from");
    const double threshold = options.positive("vdd") / 2;

    const Waves waves = read_waves(options.text("waves"));
    std::array<LaneEdges, 4> outputs;
    for (std::size_t k = 0; k < 4; ++k) {
        outputs[k].rises = edges_of(waves, names[k], threshold, Slope::rising);
        outputs[k].falls = edges_of(waves, names[k], threshold, Slope::falling);
    }
    const LaneResult result = in_file(waves.path, [&] { return measure_lane(outputs, period, from); });

    const char* const spacing_names[] = {"spacing01_ps", "spacing12_ps", "spacing23_ps", "spacing30_ps"};
    const char* const duty_names[]    = {"duty0_pct", "duty1_pct", "duty2_pct", "duty3_pct"};
    for (std::size_t k = 0; k < 4; ++k)
        figure(out, spacing_names[k], result.spacing[k] * 1e12);
    figure(out, "spacing_error_ps", result.spacing_error * 1e12);
    for (std::size_t k = 0; k < 4; ++k)
        figure(out, duty_names[k], result.duty[k] * 100);
    figure(out, "duty_min_pct", result.duty_min * 100);
    figure(out, "duty_max_pct", result.duty_max * 100);
    figure(out, "pair02_sum_pct", result.pair02_sum * 100);
    figure(out, "pair13_sum_pct", result.pair13_sum * 100);
    count(out, "order_errors", result.order_errors);
    count(out, "cycles", result.cycles);
}

void span(const Options& options, std::ostream& out)
{
    const double from      = options.number("from");
    const double to        = options.values.count("to") ? options.number("to") : std::numeric_limits<double>::infinity();
    const double threshold = options.positive("vdd") / 2;
    if (!(to > from))
        throw Usage("--to must be after --from");

    const Waves waves = read_waves(options.text("waves"));
    const auto input  = edges_of(waves, options.text("in"), threshold, Slope::rising);
    const auto output = edges_of(waves, options.text("out"), threshold, Slope::rising);
    const SpanResult result = in_file(waves.path, [&] { return measure_span(input, output, from, to); });

    figure(out, "span_ps", result.mean * 1e12);
    figure(out, "span_spread_ps", result.spread * 1e12);
    count(out, "edges", result.edges);
}

void taps(const Options& options, std::ostream& out)
{
    const auto names       = column_list(options, "taps", 8, "eight");
    const double period    = options.positive("period");
    const double from      = options.number("from");
    const double threshold = options.positive("vdd") / 2;

    const Waves waves = read_waves(options.text("waves"));
    std::array<std::vector<double>, 8> rises;
    for (std::size_t k = 0; k < 8; ++k)
        rises[k] = edges_of(waves, names[k], threshold, Slope::rising);
    const TapsResult result = in_file(waves.path, [&] { return measure_taps(rises, period, from); });

    for (std::size_t k = 0; k < 8; ++k)
        figure(out, "spacing_error_" + std::to_string(k) + "_ps", result.spacing_error[k] * 1e12);
    figure(out, "spacing_worst_ps", result.worst * 1e12);
    figure(out, "period_ps", result.period * 1e12);
    count(out, "cycles", result.cycles);
}

// ---------------------------------------------------------------------------
// Table commands
// ---------------------------------------------------------------------------

struct Window {
    double low  = -std::numeric_limits<double>::infinity();
    double high = std::numeric_limits<double>::infinity();
};

Window lock_window(const Options& options, bool required)
{
    const bool low = options.values.count("lock-low"), high = options.values.count("lock-high");
    if (!required && !low && !high)
        return {};
    if (!low || !high)
        throw Usage("--lock-low and --lock-high go together");
    Window window{options.number("lock-low"), options.number("lock-high")};
    if (!(window.low < window.high))
        throw Usage("--lock-low must be below --lock-high");
    return window;
}

Curves span_curves(const std::string& path, bool from_zero = true)
{
    const Table table = read_table(path);
    Curves spans = group_curves(table, "band", table.column("span_s"));
    check_spans(spans, path, from_zero);
    return spans;
}

void bands(const Options& options, std::ostream& out)
{
    const Window window = lock_window(options, true);
    const std::string path = options.text("table");
    const Curves spans = span_curves(path);
    const BandsResult result = in_file(path, [&] { return measure_bands(spans, window.low, window.high); });

    figure(out, "f_min_ghz", result.f_min * 1e-9);
    figure(out, "f_max_ghz", result.f_max * 1e-9);
    figure(out, "overlap_pct", result.overlap);
    for (const auto& [band, range] : result.bands) {
        const std::string name = "band_" + std::to_string(band);
        figure(out, name + "_f_low_ghz", range.f_low * 1e-9);
        figure(out, name + "_f_high_ghz", range.f_high * 1e-9);
        figure(out, name + "_ratio", range.ratio);
    }
}

void gain(const Options& options, std::ostream& out)
{
    const Window window = lock_window(options, false);
    const double cloop  = options.positive("cloop");
    const std::string path = options.text("table");
    const Curves spans = span_curves(path);

    const Table pump = read_table(options.text("pump"));
    const auto& up   = pump.column("i_up_a");
    const auto& down = pump.column("i_dn_a");
    std::vector<double> current(pump.rows());
    for (std::size_t row = 0; row < pump.rows(); ++row)
        current[row] = (std::abs(up[row]) + std::abs(down[row])) / 2;
    const Curves currents = group_curves(pump, "setting", current);

    const bool low = options.values.count("beta-low"), high = options.values.count("beta-high");
    if (low != high)
        throw Usage("--beta-low and --beta-high go together");
    const double beta_low  = low ? options.positive("beta-low") : 0.0;
    const double beta_high = high ? options.positive("beta-high") : 0.0;
    if (low && !(beta_low < beta_high))
        throw Usage("--beta-low must be below --beta-high");

    const GainResult result = in_file(path + " and " + pump.path,
                                      [&] { return measure_gain(spans, currents, cloop, window.low, window.high); });

    figure(out, "beta_min", result.beta_min);
    figure(out, "beta_max", result.beta_max);
    std::map<long, std::size_t> inside;
    for (const auto& [key, range] : result.ranges) {
        const std::string name = "beta_band_" + std::to_string(key.first) + "_setting_" + std::to_string(key.second);
        figure(out, name + "_min", range.min);
        figure(out, name + "_max", range.max);
        if (!low)
            continue;
        const bool held = range.min >= beta_low && range.max <= beta_high;
        count(out, name + "_inside", held ? 1 : 0);
        inside[key.first] += held ? 1 : 0;
    }
    if (low) {
        std::size_t without = 0;
        for (const auto& [band, settings] : inside) {
            count(out, "beta_band_" + std::to_string(band) + "_settings_inside", settings);
            without += settings == 0 ? 1 : 0;
        }
        count(out, "beta_bands_without_setting", without);
    }
}

// ---------------------------------------------------------------------------
// Ramp, lag and held vctrl
// ---------------------------------------------------------------------------

class LongSpan : public Fault {
public:
    using Fault::Fault;
};

std::vector<RampSpan> ramp_spans(const Options& options, const Waves& waves, double lag)
{
    const double from      = options.number("from");
    const double to        = options.number("to");
    const double threshold = options.positive("vdd") / 2;
    if (!(to > from))
        throw Usage("--to must be after --from");

    const auto input  = edges_of(waves, options.text("in"), threshold, Slope::rising);
    const auto output = edges_of(waves, options.text("out"), threshold, Slope::rising);
    const auto& vctrl = waves.column(options.text("vctrl"));
    return in_file(waves.path, [&] { return measure_ramp(input, output, waves.time(), vctrl, from, to, lag); });
}

void ramp(const Options& options, std::ostream& out)
{
    const long band    = whole(options, "band");
    const double lag   = options.values.count("lag") ? options.number("lag") * 1e-12 : 0.0;
    const double share = options.values.count("share") ? options.positive("share") : 0.45;

    const Waves waves = read_waves(options.text("waves"));
    const auto spans = ramp_spans(options, waves, lag);

    out << "band\tvctrl_v\tspan_s\n";
    for (const auto& point : spans) {
        if (point.span > share * point.period) {
            char text[160];
            std::snprintf(text, sizeof text, ": span %.3f ps at %.5f V passes %g of its clock period %.3f ps",
                          point.span * 1e12, point.vctrl, share, point.period * 1e12);
            throw LongSpan(waves.path + text);
        }
        char text[64];
        std::snprintf(text, sizeof text, "%ld\t%.6f\t%.6e\n", band, point.vctrl, point.span);
        out << text;
    }
}

void lag(const Options& options, std::ostream& out)
{
    const double held_vctrl = options.number("held-vctrl");
    const double held_span  = options.positive("held-span") * 1e-12;

    const Waves waves = read_waves(options.text("waves"));
    const auto spans = ramp_spans(options, waves, 0.0);
    const auto& vctrl = waves.column(options.text("vctrl"));
    const double result = in_file(waves.path, [&] {
        return measure_lag(spans, waves.time(), vctrl, held_vctrl, held_span, options.number("from"));
    });
    figure(out, "lag_ps", result * 1e12, 3);
}

void hold(const Options& options, std::ostream& out)
{
    const bool banded = options.values.count("band"), mid = options.values.count("mid");
    if (banded == mid)
        throw Usage("hold takes either --band or --mid");
    const long band    = banded ? whole(options, "band") : -1;
    const double error = options.values.count("error") ? options.number("error") : 0.0;
    const double span  = (options.positive("span") - error) * 1e-12;
    if (!(span > 0))
        throw Usage("--span less --error must be positive");

    const std::string path = options.text("table");
    const Curves spans = span_curves(path, false);
    const HoldResult result =
        in_file(path, [&] { return measure_hold(spans, span, band, mid ? options.number("mid") : 0.0); });

    count(out, "hold_band", static_cast<std::size_t>(result.band));
    figure(out, "hold_vctrl_v", result.vctrl, 5);
}

void bias(const Options& options, std::ostream& out)
{
    const double period    = options.positive("period");
    const double ramp      = options.positive("ramp");
    const double down      = options.number("down");
    const double up        = options.number("up");
    const double to        = options.number("to");
    const double threshold = options.positive("vdd") / 2;
    if (!(down + ramp < up && up + ramp < to))
        throw Usage("--down, --up and --to must come in that order, each step's ramp before the next");

    const Waves waves = read_waves(options.text("waves"));
    const auto input  = edges_of(waves, options.text("in"), threshold, Slope::rising);
    const auto output = edges_of(waves, options.text("out"), threshold, Slope::rising);
    const BiasStep falling = in_file(waves.path + ": down step", [&] {
        return measure_bias_step(input, output, period, down + ramp / 2, up);
    });
    const BiasStep rising = in_file(waves.path + ": up step", [&] {
        return measure_bias_step(input, output, period, up + ramp / 2, to);
    });

    figure(out, "bias_lag_down_ps", falling.lag * 1e12, 2);
    figure(out, "bias_step_down_span_ps", falling.move * 1e12, 3);
    figure(out, "bias_lag_up_ps", rising.lag * 1e12, 2);
    figure(out, "bias_step_up_span_ps", rising.move * 1e12, 3);
    figure(out, "bias_lag_ps", (falling.lag + rising.lag) / 2 * 1e12, 2);
}

Curve held_curve(const std::string& path)
{
    const Table table = read_table(path);
    const std::vector<double> key(table.rows(), 0.0);
    Table keyed = table;
    keyed.names.push_back("held");
    keyed.columns.push_back(key);
    std::vector<double> spans = table.column("span_ps");
    for (double& span : spans)
        span *= 1e-12;
    Curves curves = group_curves(keyed, "held", spans);
    check_spans(curves, path);
    return curves.at(0);
}

void drift(const Options& options, std::ostream& out)
{
    const double span = options.positive("span") * 1e-12;
    const std::string cold_path = options.text("cold"), hot_path = options.text("hot");
    const Curve cold_curve = held_curve(cold_path);
    const Curve hot_curve  = held_curve(hot_path);
    const double cold = in_file(cold_path, [&] { return vctrl_for(cold_curve, span, true); });
    const double hot  = in_file(hot_path, [&] { return vctrl_for(hot_curve, span, true); });

    figure(out, "vctrl_cold_v", cold, 5);
    figure(out, "vctrl_hot_v", hot, 5);
    figure(out, "vctrl_drift_mv", (hot - cold) * 1e3, 2);
    if (options.values.count("gap")) {
        const double gap = options.positive("gap");
        figure(out, "window_gap_mv", gap * 1e3, 2);
        figure(out, "gap_margin_mv", (gap - std::abs(hot - cold)) * 1e3, 2);
    }
}

void spread(const Options& options, std::ostream& out)
{
    const Table table = read_table(options.text("table"));
    const auto& seeds = table.column("seed");
    std::array<const std::vector<double>*, 8> columns;
    for (std::size_t k = 0; k < 8; ++k)
        columns[k] = &table.column("e" + std::to_string(k));

    std::set<double> seen;
    std::vector<std::array<double, 8>> errors(table.rows());
    for (std::size_t row = 0; row < table.rows(); ++row) {
        if (seeds[row] != std::floor(seeds[row]))
            throw Fault(table.where(row) + "seed is not a whole number");
        if (!seen.insert(seeds[row]).second)
            throw Fault(table.where(row) + "seed " + std::to_string(static_cast<long long>(seeds[row])) +
                        " appears twice");
        for (std::size_t k = 0; k < 8; ++k)
            errors[row][k] = (*columns[k])[row];
    }
    const SpreadResult result = in_file(table.path, [&] { return measure_spread(errors); });

    for (std::size_t k = 0; k < 8; ++k) {
        const std::string name = "spacing_" + std::to_string(k);
        figure(out, name + "_mean_ps", result.mean[k] * 1e12);
        figure(out, name + "_sigma_ps", result.sigma[k] * 1e12);
    }
    figure(out, "spacing_3sigma_ps", result.three_sigma * 1e12);
    count(out, "spacing_3sigma_pair", result.worst_pair);
    count(out, "seeds", result.seeds);
}

void edges(const Options& options, std::ostream& out)
{
    const double threshold = options.positive("vdd") / 2;
    const Waves waves = read_waves(options.text("waves"));
    const auto list = edges_of(waves, options.text("signal"), threshold,
                               options.fall ? Slope::falling : Slope::rising);

    count(out, "count", list.size());
    for (double edge : list) {
        char text[48];
        std::snprintf(text, sizeof text, "edge = %.9e\n", edge);
        out << text;
    }
}

void compare(const Options& options, std::ostream& out)
{
    const double from      = options.number("from");
    const double threshold = options.positive("vdd") / 2;

    const Waves waves = read_waves(options.text("waves"));
    const auto ref = edges_of(waves, options.text("ref"), threshold, Slope::rising);
    const auto fb  = edges_of(waves, options.text("fb"), threshold, Slope::rising);
    std::vector<double> transistor;
    for (double edge : after(fb, from))
        transistor.push_back(edge - nearest(ref, edge));

    const Table table = read_table(options.text("model"));
    const auto& numbers = table.column("edge");
    const auto& errors  = table.column("error_s");
    for (std::size_t row = 0; row < table.rows(); ++row)
        if (numbers[row] != static_cast<double>(row))
            throw Fault(table.where(row) + "edge " + std::to_string(row) + " expected");

    const CompareResult result = compare_errors(transistor, errors);
    figure(out, "model_error_pct", result.gap_pct, 3);
    figure(out, "gap_ps", result.gap * 1e12);
    count(out, "gap_edge", result.gap_edge);
    figure(out, "start_error_ps", result.start_error * 1e12);
    count(out, "compared_edges", result.edges);
}

void interp(const Options& options, std::ostream& out)
{
    const double from      = options.number("from");
    const double threshold = options.positive("vdd") / 2;
    const std::size_t codes = positive_whole(options, "codes");
    const std::size_t hold  = positive_whole(options, "hold");
    const std::size_t last  = options.values.count("last-hold") ? positive_whole(options, "last-hold") : hold;
    if (codes < 2)
        throw Usage("--codes must be at least 2");

    const Waves waves = read_waves(options.text("waves"));
    const auto tap    = edges_of(waves, options.text("tap"), threshold, Slope::rising);
    const auto output = edges_of(waves, options.text("out"), threshold, Slope::rising);
    const InterpResult result = in_file(waves.path, [&] { return measure_interp(tap, output, from, codes, hold, last); });

    for (std::size_t code = 0; code < codes; ++code) {
        char name[32];
        std::snprintf(name, sizeof name, "code_%02zu_ps", code);
        figure(out, name, result.delays[code] * 1e12);
    }
    figure(out, "inl_ps", result.inl * 1e12);
    figure(out, "step_min_ps", result.step_min * 1e12);
    figure(out, "step_max_ps", result.step_max * 1e12);
    figure(out, "step_mean_ps", result.slope * 1e12);
    count(out, "codes", codes);

    if (!options.has("table"))
        return;
    const std::string path = options.text("table");
    std::ofstream table(path);
    table << "code\tdelay_s\n";
    for (std::size_t code = 0; code < codes; ++code) {
        char row[48];
        std::snprintf(row, sizeof row, "%zu\t%.6e\n", code, result.base + result.delays[code]);
        table << row;
    }
    if (!table)
        throw Fault(path + ": cannot write table");
}


void levels(const Options& options, std::ostream& out)
{
    const auto names = column_list(options, "out", 0, "one or more");
    const double period    = options.positive("period");
    const double from      = options.number("from");
    const double threshold = options.positive("vdd") / 2;
    const std::size_t cycles = positive_whole(options, "cycles");

    const Waves waves = read_waves(options.text("waves"));
    for (const auto& name : names) {
        const auto& values = waves.column(name);
        const OutputDuty result = in_file(waves.path + ": " + plain_name(name), [&] {
            return measure_output_duty(waves.time(), values, threshold, period, from, cycles);
        });
        const std::string label = plain_name(name);
        figure(out, "duty_" + label + "_pct", result.duty * 100);
        figure(out, "duty_change_" + label + "_pct", result.change * 100);
        figure(out, "level_" + label + "_v", result.level, 6);
    }
}

void filters(const Options& options, std::ostream& out)
{
    const double period = options.positive("period");
    const double from   = options.number("from");
    const double to     = from + static_cast<double>(positive_whole(options, "cycles")) * period;

    const Waves waves = read_waves(options.text("waves"));
    for (const auto& pair : column_list(options, "nodes", 0, "NODE:INPUT pairs of")) {
        const std::size_t colon = pair.find(':');
        if (colon == std::string::npos || colon == 0 || colon + 1 == pair.size())
            throw Usage("--nodes takes NODE:INPUT pairs, not '" + pair + "'");
        const std::string node = pair.substr(0, colon), input = pair.substr(colon + 1);
        const auto& node_values  = waves.column(node);
        const auto& input_values = waves.column(input);
        const double start = in_file(waves.path, [&] {
            return filter_start(waves.time(), node_values, input_values, period, from, to);
        });
        figure(out, "start_" + plain_name(node) + "_v", start, 6);
    }
}

void decided(const Options& options, std::ostream& out)
{
    const double vdd   = options.positive("vdd");
    const double delay = options.positive("delay");
    const std::size_t edge = positive_whole(options, "edge");

    const Waves waves = read_waves(options.text("waves"));
    const auto& clock = waves.column(options.text("clock"));
    for (const auto& name : column_list(options, "dec", 0, "one or more")) {
        const auto& dec = waves.column(name);
        const int decision = in_file(waves.path + ": " + plain_name(name), [&] {
            return read_decision(waves.time(), clock, dec, vdd, edge, delay);
        });
        count(out, "decided_" + plain_name(name), static_cast<std::size_t>(decision));
    }
}

void trim(const Options& options, std::ostream& out)
{
    const auto code_option = [&](const char* key) {
        const double value = options.number(key);
        if (value != std::floor(value) || std::abs(value) > 1e6)
            throw Usage(std::string("--") + key + " takes a whole number");
        return static_cast<long>(value);
    };
    const long lowest  = code_option("lowest");
    const long highest = code_option("highest");

    const Table table = read_table(options.text("runs"));
    const auto& codes   = table.column("code");
    const auto& level_a = table.column("level_a");
    const auto& level_b = table.column("level_b");
    const auto& higher  = table.column("higher");
    std::vector<TrimRun> runs;
    for (std::size_t row = 0; row < table.rows(); ++row) {
        if (codes[row] != std::floor(codes[row]))
            throw Fault(table.where(row) + "code is not a whole number");
        if (higher[row] != -1 && higher[row] != 0 && higher[row] != 1)
            throw Fault(table.where(row) + "higher is not -1, 0 or 1");
        runs.push_back({static_cast<long>(codes[row]), level_a[row], level_b[row], static_cast<int>(higher[row])});
    }
    const TrimResult result = in_file(table.path, [&] { return walk_trim(runs, lowest, highest); });

    count(out, "trim_done", result.done ? 1 : 0);
    figure(out, "trim_next", static_cast<double>(result.next), 0);
    count(out, "trim_visits", result.visits);
    if (!result.done)
        return;
    figure(out, "trim_low", static_cast<double>(result.low), 0);
    figure(out, "trim_high", static_cast<double>(result.high), 0);
    count(out, "trim_at_limit", result.at_limit ? 1 : 0);
}

void dutymc(const Options& options, std::ostream& out)
{
    const Table table = read_table(options.text("table"));
    const auto& seeds  = table.column("seed");
    const auto& pairs  = table.column("pair");
    const auto& trims  = table.column("trim");
    const auto& duty_a = table.column("duty_a_pct");
    const auto& duty_b = table.column("duty_b_pct");

    std::vector<TrimmedRow> rows;
    for (std::size_t row = 0; row < table.rows(); ++row) {
        if (seeds[row] != std::floor(seeds[row]) || pairs[row] != std::floor(pairs[row]) ||
            trims[row] != std::floor(trims[row]))
            throw Fault(table.where(row) + "seed, pair and trim must be whole numbers");
        rows.push_back({static_cast<long>(seeds[row]), static_cast<int>(pairs[row]), static_cast<long>(trims[row]),
                        duty_a[row] / 100, duty_b[row] / 100});
    }
    const TrimmedSpread result = in_file(table.path, [&] { return measure_trimmed_spread(rows); });

    for (std::size_t k = 0; k < 4; ++k) {
        const std::string name = "duty_out" + std::to_string(k);
        figure(out, name + "_mean_pct", result.mean[k] * 100);
        figure(out, name + "_sigma_pct", result.sigma[k] * 100);
    }
    figure(out, "duty_min_pct", result.duty_min * 100);
    count(out, "duty_min_output", result.min_output);
    figure(out, "duty_max_pct", result.duty_max * 100);
    count(out, "duty_max_output", result.max_output);
    const char* const pair_names[] = {"02", "13"};
    for (std::size_t pair = 0; pair < 2; ++pair) {
        const std::string name = pair_names[pair];
        figure(out, "pair" + name + "_sum_mean_pct", result.sum_mean[pair] * 100);
        figure(out, "pair" + name + "_sum_sigma_pct", result.sum_sigma[pair] * 100);
        figure(out, "trim" + name + "_mean", result.trim_mean[pair], 3);
        figure(out, "trim" + name + "_min", static_cast<double>(result.trim_min[pair]), 0);
        figure(out, "trim" + name + "_max", static_cast<double>(result.trim_max[pair]), 0);
    }
    count(out, "seeds", result.seeds);
}

void rotator(const Options& options, std::ostream& out)
{
    const auto names = column_list(options, "out", 4, "four");
    const auto files = column_list(options, "waves", 0, "one or more");
    const auto first = number_list(options, "first", 0, "code");
    if (first.size() != 4 * files.size())
        throw Usage("--first takes four codes for each --waves file");
    RotatorSweep sweep;
    sweep.period = options.positive("period");
    sweep.clock  = options.number("clock");
    sweep.from   = options.number("from");
    sweep.codes  = positive_whole(options, "codes");
    if (options.has("last-hold"))
        sweep.last_hold = positive_whole(options, "last-hold");
    for (double number : first)
        if (number != std::floor(number) || number < 0 || number > 127)
            throw Usage("--first takes whole codes from 0 to 127");
    const std::string& judge = options.text("judge");
    if (judge != "first" && judge != "held")
        throw Usage("--judge takes first or held");
    sweep.judge_first = judge == "first";
    if (options.has("bus") != options.has("load"))
        throw Usage("--bus and --load go together");
    if (options.has("bus")) {
        const std::string& load = options.text("load");
        if (load != "own" && load != "next")
            throw Usage("--load takes own or next");
        sweep.has_bus  = true;
        sweep.own_load = load == "own";
        sweep.bus      = options.number("bus");
    }
    const double threshold = options.positive("vdd") / 2;

    // A run's outputs carry ascending codes, unwrapped past 127.
    std::vector<RotatorRun> runs(files.size());
    sweep.first.resize(files.size());
    for (std::size_t r = 0; r < files.size(); ++r) {
        const Waves waves = read_waves(files[r]);
        for (std::size_t k = 0; k < 4; ++k) {
            runs[r][k].rises = edges_of(waves, names[k], threshold, Slope::rising);
            runs[r][k].falls = edges_of(waves, names[k], threshold, Slope::falling);
            sweep.first[r][k] = static_cast<long>(first[4 * r + k]);
            while (k > 0 && sweep.first[r][k] < sweep.first[r][k - 1])
                sweep.first[r][k] += 128;
        }
    }
    std::string label = files.front();
    for (std::size_t r = 1; r < files.size(); ++r)
        label += "," + files[r];
    const RotatorResult result = in_file(label, [&] { return measure_rotator(runs, sweep); });

    figure(out, "min_step_ps", result.min_step * 1e12);
    count(out, "min_step_code", static_cast<std::size_t>(result.min_step_code));
    figure(out, "inl_ps", result.inl * 1e12);
    count(out, "inl_late_code", static_cast<std::size_t>(result.late_code));
    count(out, "inl_early_code", static_cast<std::size_t>(result.early_code));
    figure(out, "code_step_ps", result.code_step * 1e12);
    figure(out, "dnl_ps", result.dnl * 1e12);
    count(out, "dnl_code", static_cast<std::size_t>(result.dnl_code));
    count(out, "extra_edges", result.extra_edges);
    for (std::size_t k = 0; k < 4; ++k)
        count(out, "extra_edges_out" + std::to_string(k), result.extra_by_output[k]);
    for (std::size_t i = 0; i < result.offsets.size(); ++i) {
        char name[32];
        std::snprintf(name, sizeof name, "offset_%03ld_ps", result.boundaries[i]);
        figure(out, name, result.offsets[i] * 1e12);
    }
    figure(out, "join_closure_ps", result.closure * 1e12);
    figure(out, "code0_delay_ps", result.delays.front() * 1e12);
    if (sweep.has_bus) {
        figure(out, "bus_hold_ps", result.bus_hold * 1e12);
        count(out, "bus_hold_code", static_cast<std::size_t>(result.bus_hold_code));
        figure(out, "bus_setup_ps", result.bus_setup * 1e12);
    }
    if (sweep.last_hold > 1) {
        figure(out, "last_code_settling_ps", result.last_settling * 1e12);
        count(out, "last_code_settling_code", static_cast<std::size_t>(result.last_settling_code));
    }
    for (std::size_t i = 0; i < result.delays.size(); ++i) {
        char name[32];
        std::snprintf(name, sizeof name, "code_%03zu_ps", i);
        figure(out, name, result.delays[i] * 1e12);
    }
}

void frame(const Options& options, std::ostream& out)
{
    const auto names = column_list(options, "out", 4, "four");
    FrameSettings settings;
    settings.period = options.positive("period");
    settings.from   = options.number("from");
    settings.cycles = positive_whole(options, "cycles");
    const bool loads = options.has("ctrl");
    if (loads && !(options.has("bus") && options.has("count") && options.has("to")))
        throw Usage("--ctrl needs --bus, --count and --to");
    const double threshold = options.positive("vdd") / 2;

    const Waves waves = read_waves(options.text("waves"));
    RotatorRun outputs;
    for (std::size_t k = 0; k < 4; ++k) {
        outputs[k].rises = edges_of(waves, names[k], threshold, Slope::rising);
        outputs[k].falls = edges_of(waves, names[k], threshold, Slope::falling);
    }
    const FrameResult result = in_file(waves.path, [&] { return measure_frame(outputs, settings); });

    const char* const interval_names[] = {"0_90", "90_180", "180_270", "270_360"};
    count(out, "extra_edges", result.extra_edges);
    count(out, "missing_edges", result.missing_edges);
    for (std::size_t i = 0; i < 4; ++i) {
        figure(out, std::string("error_") + interval_names[i] + "_ps", result.interval_error[i] * 1e12);
    }
    count(out, "moved_periods", result.moved_periods);
    figure(out, "largest_move_ps", result.largest_move * 1e12);
    if (!loads)
        return;

    // edges of either direction on the buses and the frame count
    auto both = [&](const std::string& name) {
        std::vector<double> edges = crossings(waves.time(), waves.column(name), threshold, Slope::rising);
        const auto falls = crossings(waves.time(), waves.column(name), threshold, Slope::falling);
        edges.insert(edges.end(), falls.begin(), falls.end());
        std::sort(edges.begin(), edges.end());
        return edges;
    };
    std::vector<std::vector<double>> bus, counter;
    for (const auto& name : column_list(options, "bus", 0, "one or more"))
        bus.push_back(both(name));
    for (const auto& name : column_list(options, "count", 0, "one or more"))
        counter.push_back(both(name));
    const auto controller = edges_of(waves, options.text("ctrl"), threshold, Slope::falling);
    const LoadResult load = in_file(waves.path, [&] {
        return measure_loads(outputs, controller, bus, counter, settings.from, options.number("to"));
    });
    figure(out, "code_margin_ps", load.code_margin * 1e12);
    figure(out, "frame_setup_ps", load.frame_setup * 1e12);
    figure(out, "frame_hold_ps", load.frame_hold * 1e12);
    count(out, "frames", load.frames);
}

}  // namespace

// ---------------------------------------------------------------------------
// Dispatch
// ---------------------------------------------------------------------------

int run(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    const std::string command = arguments.empty() ? "" : arguments.front();
    if (command == "help" || command == "--help" || command == "-h") {
        out << usage_text();
        return status_ok;
    }

    // Figures are held back until the whole command has run, because a fault
    // must not leave a partial set on stdout.
    std::ostringstream figures;
    try {
        if (command == "loop")
            loop(parse(arguments, {"waves", "ref", "fb", "start", "period", "vdd", "arm", "judged"},
                       {"beta-floor"}, false), figures);
        else if (command == "lane")
            lane(parse(arguments, {"waves", "out", "period", "vdd", "from"}, {}, false), figures);
        else if (command == "span")
            span(parse(arguments, {"waves", "in", "out", "vdd", "from"}, {"to"}, false), figures);
        else if (command == "ramp")
            ramp(parse(arguments, {"waves", "in", "out", "vctrl", "vdd", "from", "to", "band"}, {"lag", "share"},
                       false), figures);
        else if (command == "lag")
            lag(parse(arguments, {"waves", "in", "out", "vctrl", "vdd", "from", "to", "held-vctrl", "held-span"}, {},
                      false), figures);
        else if (command == "hold")
            hold(parse(arguments, {"table", "span"}, {"error", "band", "mid"}, false), figures);
        else if (command == "bias")
            bias(parse(arguments, {"waves", "in", "out", "vdd", "period", "down", "up", "to", "ramp"}, {}, false),
                 figures);
        else if (command == "drift")
            drift(parse(arguments, {"cold", "hot", "span"}, {"gap"}, false), figures);
        else if (command == "taps")
            taps(parse(arguments, {"waves", "taps", "period", "vdd", "from"}, {}, false), figures);
        else if (command == "bands")
            bands(parse(arguments, {"table", "lock-low", "lock-high"}, {}, false), figures);
        else if (command == "gain")
            gain(parse(arguments, {"table", "pump", "cloop"}, {"lock-low", "lock-high", "beta-low", "beta-high"}, false),
                 figures);
        else if (command == "spread")
            spread(parse(arguments, {"table"}, {}, false), figures);
        else if (command == "compare")
            compare(parse(arguments, {"waves", "ref", "fb", "vdd", "from", "model"}, {}, false), figures);
        else if (command == "interp")
            interp(parse(arguments, {"waves", "tap", "out", "vdd", "from", "codes", "hold"}, {"last-hold", "table"}, false),
                   figures);
        else if (command == "levels")
            levels(parse(arguments, {"waves", "out", "period", "vdd", "from", "cycles"}, {}, false), figures);
        else if (command == "filters")
            filters(parse(arguments, {"waves", "nodes", "period", "from", "cycles"}, {}, false), figures);
        else if (command == "decided")
            decided(parse(arguments, {"waves", "clock", "dec", "vdd", "edge", "delay"}, {}, false), figures);
        else if (command == "trim")
            trim(parse(arguments, {"runs", "lowest", "highest"}, {}, false), figures);
        else if (command == "dutymc")
            dutymc(parse(arguments, {"table"}, {}, false), figures);
        else if (command == "rotator")
            rotator(parse(arguments, {"waves", "out", "vdd", "period", "clock", "from", "codes", "first", "judge"},
                          {"bus", "load", "last-hold"}, false),
                    figures);
        else if (command == "frame")
            frame(parse(arguments, {"waves", "out", "vdd", "period", "from", "cycles"}, {"ctrl", "bus", "count", "to"},
                        false),
                  figures);
        else if (command == "edges")
            edges(parse(arguments, {"waves", "signal", "vdd"}, {}, true), figures);
        else if (!run_block(arguments, figures) && !run_model_table(arguments, figures) &&
                 !run_jitter(arguments, figures))
            throw Usage(command.empty() ? "no command" : "unknown command '" + command + "'");
    } catch (const Usage& usage) {
        err << "kpmeas: " << usage.what() << "\n\n" << usage_text();
        return status_usage;
    } catch (const LongSpan& fault) {
        err << "kpmeas: " << fault.what() << "\n";
        return status_long_span;
    } catch (const Fault& fault) {
        err << "kpmeas: " << fault.what() << "\n";
        return status_fault;
    }

    out << figures.str();
    return status_ok;
}

}  // namespace kpmeas
