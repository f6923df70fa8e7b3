// ---------------------------------------------------------------------------
// model_tables.cpp     kpmeas commands that write the model's tables
// ---------------------------------------------------------------------------
#include "model_tables.hpp"

#include "options.hpp"
#include "table.hpp"
#include "waves.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <string_view>

namespace kpmeas {

const char* const model_table_usage =
    "       kpmeas retable --table FILE --header NAME,... --note TEXT\n"
    "       kpmeas windowtable --vdd V --low V --high V --lock-low V --lock-high V\n"
    "                     --note TEXT\n"
    "       kpmeas detectortable --pump FILE --setting N --vdd V --zero PS\n"
    "                     --reset-up PS --reset-dn PS --note TEXT\n"
    "       kpmeas biastable --lag PS --note TEXT\n"
    "       kpmeas looptable --cloop F --cscale X --vdd V --note TEXT\n";

const char* const model_table_help =
    "retable\n"
    "       Copies a bench's table into a model table. Its first line must\n"
    "       name the --header columns in order (a comment after them is\n"
    "       dropped). Every other line that is not blank must hold one number\n"
    "       a column, and is printed with its fields as written, one space\n"
    "       apart. At least one row. This and the commands below print the\n"
    "       header line with '# TEXT' from --note at its end.\n"
    "windowtable\n"
    "       Columns low, high, lock_low and lock_high: the window comparator's\n"
    "       trip points over --vdd.\n"
    "detectortable\n"
    "       Columns offset_s and reset_s. reset_s is the mean of --reset-up and\n"
    "       --reset-dn, and offset_s the zero-charge phase --zero less reset_s\n"
    "       times (i_dn - i_up)/i_up, the currents of --setting in the --pump\n"
    "       table interpolated linearly at vdd/2, where the later of two\n"
    "       segments that meet there counts. The setting needs two rows and a\n"
    "       positive up current there.\n"
    "biastable\n"
    "       Column lag_s, the bias time constant --lag, which must be positive.\n"
    "looptable\n"
    "       Columns cloop_f, the loop capacitor --cloop times --cscale, and\n"
    "       vdd_v.\n";

// ---------------------------------------------------------------------------
// Detector offset
// ---------------------------------------------------------------------------

DetectorTerms detector_terms(const std::vector<double>& vctrl, const std::vector<double>& up,
                             const std::vector<double>& dn, double at, double zero, double reset_up,
                             double reset_dn)
{
    if (vctrl.size() < 2 || up.size() != vctrl.size() || dn.size() != vctrl.size())
        throw Fault("the pump setting has fewer than two rows");

    bool covered = false;
    double current_up = 0.0, current_dn = 0.0;
    for (std::size_t i = 1; i < vctrl.size(); ++i)
        if (vctrl[i - 1] <= at && at <= vctrl[i]) {
            const double share = (at - vctrl[i - 1]) / (vctrl[i] - vctrl[i - 1]);
            current_up = up[i - 1] + share * (up[i] - up[i - 1]);
            current_dn = dn[i - 1] + share * (dn[i] - dn[i - 1]);
            covered    = true;
        }
    char text[96];
    if (!covered) {
        std::snprintf(text, sizeof text, "the pump setting does not cover %.5f V", at);
        throw Fault(text);
    }
    if (!(current_up > 0)) {
        std::snprintf(text, sizeof text, "the up current at %.5f V is not positive (%.3e A)", at, current_up);
        throw Fault(text);
    }

    DetectorTerms terms;
    terms.reset  = (reset_up + reset_dn) / 2 * 1e-12;
    terms.offset = zero * 1e-12 - terms.reset * (current_dn - current_up) / current_up;
    return terms;
}

namespace {

// ---------------------------------------------------------------------------
// Commands
// ---------------------------------------------------------------------------

std::string header(const std::string& names, const Options& options)
{
    const std::string& note = options.text("note");
    if (note.empty() || note.find('\n') != std::string::npos)
        throw Usage("--note takes one line of text");
    return names + " # " + note + "\n";
}

void retable(const Options& options, std::ostream& out)
{
    const auto names = column_list(options, "header", 0, "one or more");
    std::string wanted;
    for (const auto& name : names)
        wanted += (wanted.empty() ? "" : " ") + name;
    const std::string top = header(wanted, options);

    const std::string path = options.text("table");
    std::ifstream file(path);
    if (!file)
        throw Fault(path + ": cannot open file");

    std::string line, text;
    std::vector<std::string_view> tokens;
    auto fields = [&] {
        text = line.substr(0, line.find('#'));
        split(text, tokens);
    };

    // header line
    if (!std::getline(file, line))
        throw Fault(path + ": empty table");
    fields();
    std::string found;
    for (auto token : tokens)
        found += (found.empty() ? "" : " ") + std::string(token);
    if (found != wanted)
        throw Fault(path + ": header \"" + found + "\", not \"" + wanted + "\"");

    // rows as written
    std::string rows;
    std::size_t number = 1, count = 0;
    while (std::getline(file, line)) {
        ++number;
        fields();
        if (tokens.empty())
            continue;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        if (tokens.size() != names.size())
            throw Fault(where + std::to_string(tokens.size()) + " values, header has " +
                        std::to_string(names.size()) + " columns");
        for (std::size_t i = 0; i < tokens.size(); ++i) {
            double value = 0.0;
            if (!parse_number(tokens[i], value))
                throw Fault(where + "'" + std::string(tokens[i]) + "' is not a number");
            rows += (i == 0 ? "" : " ") + std::string(tokens[i]);
        }
        rows += "\n";
        ++count;
    }
    if (file.bad())
        throw Fault(path + ": read error");
    if (count == 0)
        throw Fault(path + ": no data rows");
    out << top << rows;
}

void windowtable(const Options& options, std::ostream& out)
{
    const double vdd = options.positive("vdd");
    const double low = options.number("low"), high = options.number("high");
    const double lock_low = options.number("lock-low"), lock_high = options.number("lock-high");

    char text[96];
    std::snprintf(text, sizeof text, "%.4f  %.4f  %.4f  %.4f\n", low / vdd, high / vdd, lock_low / vdd,
                  lock_high / vdd);
    out << header("low high lock_low lock_high", options) << text;
}

void detectortable(const Options& options, std::ostream& out)
{
    const double vdd  = options.positive("vdd");
    const long setting = whole(options, "setting");
    const std::string top = header("offset_s reset_s", options);

    const Table pump = read_table(options.text("pump"));
    const auto& settings = pump.column("setting");
    const auto& vctrl    = pump.column("vctrl_v");
    const auto& up       = pump.column("i_up_a");
    const auto& dn       = pump.column("i_dn_a");
    std::vector<double> curve_vctrl, curve_up, curve_dn;
    for (std::size_t k = 0; k < pump.rows(); ++k)
        if (settings[k] == static_cast<double>(setting)) {
            curve_vctrl.push_back(vctrl[k]);
            curve_up.push_back(up[k]);
            curve_dn.push_back(dn[k]);
        }
    const DetectorTerms terms = in_file(pump.path + ": setting " + std::to_string(setting), [&] {
        return detector_terms(curve_vctrl, curve_up, curve_dn, vdd / 2, options.number("zero"),
                              options.number("reset-up"), options.number("reset-dn"));
    });

    char text[64];
    std::snprintf(text, sizeof text, "%.4e  %.4e\n", terms.offset, terms.reset);
    out << top << text;
}

void biastable(const Options& options, std::ostream& out)
{
    const double lag = options.number("lag");
    const std::string top = header("lag_s", options);
    if (!(lag > 0))
        throw Fault("the line bench measured no positive bias lag (" + options.text("lag") + " ps)");

    char text[32];
    std::snprintf(text, sizeof text, "%.4e\n", lag * 1e-12);
    out << top << text;
}

void looptable(const Options& options, std::ostream& out)
{
    const double cloop  = options.positive("cloop");
    const double cscale = options.positive("cscale");
    const double vdd    = options.positive("vdd");

    char text[64];
    std::snprintf(text, sizeof text, "%.4e  %.4f\n", cloop * cscale, vdd);
    out << header("cloop_f vdd_v", options) << text;
}

}  // namespace

// ---------------------------------------------------------------------------
// Dispatch
// ---------------------------------------------------------------------------

bool run_model_table(const std::vector<std::string>& arguments, std::ostream& out)
{
    const std::string command = arguments.empty() ? "" : arguments.front();
    if (command == "retable")
        retable(parse(arguments, {"table", "header", "note"}, {}, false), out);
    else if (command == "windowtable")
        windowtable(parse(arguments, {"vdd", "low", "high", "lock-low", "lock-high", "note"}, {}, false), out);
    else if (command == "detectortable")
        detectortable(parse(arguments, {"pump", "setting", "vdd", "zero", "reset-up", "reset-dn", "note"}, {}, false),
                      out);
    else if (command == "biastable")
        biastable(parse(arguments, {"lag", "note"}, {}, false), out);
    else if (command == "looptable")
        looptable(parse(arguments, {"cloop", "cscale", "vdd", "note"}, {}, false), out);
    else
        return false;
    return true;
}

}  // namespace kpmeas
