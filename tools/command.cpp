// ---------------------------------------------------------------------------
// command.cpp          kpmeas command line
// ---------------------------------------------------------------------------
#include "command.hpp"

#include "edges.hpp"
#include "lane.hpp"
#include "loop.hpp"
#include "waves.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>

namespace kpmeas {

namespace {

const char* const usage_text =
    "usage: kpmeas loop  --waves FILE --ref COLUMN --fb COLUMN --start COLUMN\n"
    "                    --period S --vdd V --arm S --judged N [--beta-floor PS]\n"
    "       kpmeas lane  --waves FILE --out COLUMN,COLUMN,COLUMN,COLUMN\n"
    "                    --period S --vdd V --from S\n"
    "       kpmeas edges --waves FILE --signal COLUMN --vdd V [--fall]\n"
    "\n"
    "FILE is an ngspice wrdata table written with wr_singlescale and wr_vecnames.\n"
    "A COLUMN is named with or without its v( ), in any case. Edges are the\n"
    "crossings of vdd/2, interpolated linearly between time points. Times and\n"
    "the period are in seconds, and printed figures in ps unless named otherwise.\n"
    "\n"
    "loop   Rising fb edges after --arm are compared with the nearest rising ref\n"
    "       edge (e = fb - ref, negative when the line is early). A span runs from\n"
    "       the latest rising start edge to the fb edge. The last --judged compared\n"
    "       edges are judged, and at least one more is needed. Earlier cycles with\n"
    "       |e| of at least --beta-floor (default 4 ps) give beta = 1 - e(k+1)/e(k),\n"
    "       printed from two cycles up. settle_cycles counts compared edges until\n"
    "       |e| stays below 10 % of the start error or 1 ps, whichever is larger,\n"
    "       and equals compared_edges when it never does. The ref period must be\n"
    "       within 1 % of --period.\n"
    "lane   Four outputs that rise in order a quarter period apart. Only whole\n"
    "       cycles after --from are used, each anchored on a rise of the first\n"
    "       output, and at least two are needed.\n"
    "edges  Lists the rising crossings of one column, or the falling ones.\n"
    "\n"
    "Exit status is 0 when the figures are printed, 1 on a fault in the table or\n"
    "the measurement, and 2 on a bad call. No figure is printed after a fault.\n";

class Usage : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ---------------------------------------------------------------------------
// Options
// ---------------------------------------------------------------------------

struct Options {
    std::map<std::string, std::string> values;
    bool                               fall = false;

    const std::string& text(const std::string& key) const { return values.at(key); }

    double number(const std::string& key) const
    {
        const std::string& value = text(key);
        char* end = nullptr;
        const double parsed = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || !std::isfinite(parsed))
            throw Usage("--" + key + " takes a number, not '" + value + "'");
        return parsed;
    }

    double positive(const std::string& key) const
    {
        const double value = number(key);
        if (value <= 0.0)
            throw Usage("--" + key + " must be positive");
        return value;
    }
};

Options parse(const std::vector<std::string>& arguments, const std::set<std::string>& required,
              const std::set<std::string>& optional, bool fall_allowed)
{
    Options options;
    for (std::size_t i = 1; i < arguments.size(); ++i) {
        const std::string& argument = arguments[i];
        if (argument == "--fall" && fall_allowed) {
            options.fall = true;
            continue;
        }
        const std::string key = argument.compare(0, 2, "--") == 0 ? argument.substr(2) : "";
        if (!required.count(key) && !optional.count(key))
            throw Usage("unknown option '" + argument + "'");
        if (i + 1 >= arguments.size())
            throw Usage(argument + " needs a value");
        if (!options.values.emplace(key, arguments[++i]).second)
            throw Usage(argument + " is given twice");
    }
    for (const auto& key : required)
        if (!options.values.count(key))
            throw Usage("--" + key + " is missing");
    return options;
}

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

void figure(std::ostream& out, const char* name, double value, int digits = 4)
{
    char text[96];
    std::snprintf(text, sizeof text, "%s = %.*f\n", name, digits, value);
    out << text;
}

void count(std::ostream& out, const char* name, std::size_t value)
{
    out << name << " = " << value << "\n";
}

std::vector<double> edges_of(const Waves& waves, const std::string& name, double threshold, Slope slope)
{
    std::vector<double> edges = crossings(waves.time(), waves.column(name), threshold, slope);
    if (edges.empty()) {
        char level[32];
        std::snprintf(level, sizeof level, "%g V", threshold);
        throw Fault(waves.path + ": '" + name + "' never " +
                    (slope == Slope::rising ? "rises" : "falls") + " through " + level);
    }
    return edges;
}

// Measurement faults carry no file name of their own.
template <typename Measure>
auto in_file(const Waves& waves, Measure measure)
{
    try {
        return measure();
    } catch (const Fault& fault) {
        throw Fault(waves.path + ": " + fault.what());
    }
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
    const LoopResult result = in_file(waves, [&] { return measure_loop(ref, fb, start, settings); });

    figure(out, "start_error_ps", result.start_error * 1e12);
    figure(out, "lock_error_ps", result.lock_error * 1e12);
    figure(out, "static_error_ps", result.static_error * 1e12);
    figure(out, "mean_error_ps", result.mean_error * 1e12);
    figure(out, "span_ps", result.span * 1e12);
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
    std::vector<std::string> names;
    std::stringstream list(options.text("out"));
    for (std::string name; std::getline(list, name, ',');)
        names.push_back(name);
    if (names.size() != 4 || options.text("out").back() == ',')
        throw Usage("--out takes four columns separated by commas");
    for (const auto& name : names)
        if (name.empty())
            throw Usage("--out has an empty column name");
    const double period    = options.positive("period");
    const double from      = options.number("from");
    const double threshold = options.positive("vdd") / 2;

    const Waves waves = read_waves(options.text("waves"));
    std::array<LaneEdges, 4> outputs;
    for (std::size_t k = 0; k < 4; ++k) {
        outputs[k].rises = edges_of(waves, names[k], threshold, Slope::rising);
        outputs[k].falls = edges_of(waves, names[k], threshold, Slope::falling);
    }
    const LaneResult result = in_file(waves, [&] { return measure_lane(outputs, period, from); });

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

}  // namespace

// ---------------------------------------------------------------------------
// Dispatch
// ---------------------------------------------------------------------------

int run(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    const std::string command = arguments.empty() ? "" : arguments.front();
    if (command == "help" || command == "--help" || command == "-h") {
        out << usage_text;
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
        else if (command == "edges")
            edges(parse(arguments, {"waves", "signal", "vdd"}, {}, true), figures);
        else
            throw Usage(command.empty() ? "no command" : "unknown command '" + command + "'");
    } catch (const Usage& usage) {
        err << "kpmeas: " << usage.what() << "\n\n" << usage_text;
        return status_usage;
    } catch (const Fault& fault) {
        err << "kpmeas: " << fault.what() << "\n";
        return status_fault;
    }

    out << figures.str();
    return status_ok;
}

}  // namespace kpmeas
