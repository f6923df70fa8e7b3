// ---------------------------------------------------------------------------
// tables.cpp           table reading, checks and interpolation
// ---------------------------------------------------------------------------
#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace kpmodel {

namespace {

struct Rows {
    std::string                      path;
    std::vector<std::vector<double>> values;
    std::vector<int>                 lines;
};

[[noreturn]] void fail(const std::string& path, int line, const std::string& message)
{
    throw std::runtime_error(path + ":" + std::to_string(line) + ": " + message);
}

double number(const std::string& path, int line, const std::string& text)
{
    char*  end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        fail(path, line, "'" + text + "' is not a number");
    return value;
}

// The header line holds the column names, then an optional '#' note
Rows read(const std::string& folder, const std::string& name, const std::vector<std::string>& columns)
{
    Rows rows;
    rows.path = folder + "/" + name;
    std::ifstream in(rows.path);
    if (!in)
        throw std::runtime_error(rows.path + ": cannot be read");

    std::string text;
    if (!std::getline(in, text))
        fail(rows.path, 1, "empty file");
    std::istringstream header(text.substr(0, text.find('#')));
    std::vector<std::string> names;
    for (std::string word; header >> word;)
        names.push_back(word);
    if (names != columns) {
        std::string wanted;
        for (const auto& column : columns)
            wanted += (wanted.empty() ? "" : " ") + column;
        fail(rows.path, 1, "header must be '" + wanted + "'");
    }

    for (int line = 2; std::getline(in, text); ++line) {
        std::istringstream fields(text);
        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);
        if (words.empty())
            continue;
        if (words.size() != columns.size())
            fail(rows.path, line, "holds " + std::to_string(words.size()) + " fields, " +
                                      std::to_string(columns.size()) + " expected");
        std::vector<double> values;
        for (const auto& word : words)
            values.push_back(number(rows.path, line, word));
        rows.values.push_back(values);
        rows.lines.push_back(line);
    }
    if (rows.values.empty())
        fail(rows.path, 2, "no rows");
    return rows;
}

// a, a and b, a, b and c
std::string joined(const std::vector<std::string>& words)
{
    std::string text;
    for (size_t i = 0; i < words.size(); ++i)
        text += (i == 0 ? "" : i + 1 == words.size() ? " and " : ", ") + words[i];
    return text;
}

int index(const Rows& rows, size_t row, double value, int count)
{
    if (value != std::floor(value) || value < 0 || value >= count)
        fail(rows.path, rows.lines[row], "index " + std::to_string(value) + " out of 0 to " +
                                             std::to_string(count - 1));
    return static_cast<int>(value);
}

template <typename Curve>
void check_curve(const Curve& curve, const std::string& path, const std::string& what)
{
    if (curve.size() < 2)
        throw std::runtime_error(path + ": " + what + " has fewer than two points");
    for (size_t i = 1; i < curve.size(); ++i)
        if (!(curve[i].vctrl > curve[i - 1].vctrl))
            throw std::runtime_error(path + ": " + what + " vctrl does not rise");
}

template <typename Curve, typename Field>
double interpolate(const Curve& curve, double vctrl, Field field)
{
    if (vctrl <= curve.front().vctrl)
        return field(curve.front());
    if (vctrl >= curve.back().vctrl)
        return field(curve.back());
    auto upper = std::upper_bound(curve.begin(), curve.end(), vctrl,
                                  [](double v, const auto& point) { return v < point.vctrl; });
    auto lower = upper - 1;
    double share = (vctrl - lower->vctrl) / (upper->vctrl - lower->vctrl);
    return field(*lower) + share * (field(*upper) - field(*lower));
}

}  // namespace

// ---------------------------------------------------------------------------
// Lookup
// ---------------------------------------------------------------------------

double Tables::span_at(int band, double vctrl) const
{
    if (span.at(band).empty())
        throw std::runtime_error("band " + std::to_string(band) + " is not in the span table");
    return interpolate(span[band], vctrl, [](const Point& point) { return point.value; });
}

double Tables::up_at(int setting, double vctrl) const
{
    return interpolate(pump.at(setting), vctrl, [](const PumpPoint& point) { return point.up; });
}

double Tables::down_at(int setting, double vctrl) const
{
    return interpolate(pump.at(setting), vctrl, [](const PumpPoint& point) { return point.down; });
}

double Tables::capacitance_at(double vctrl) const
{
    return cloop + interpolate(load, vctrl, [](const Point& point) { return point.value; });
}

double Tables::interp_share(int code) const
{
    if (scope != Scope::full)
        throw std::runtime_error("the DLL tables alone hold no interpolator table");
    return (interp.at(code) - interp[0]) / (interp[16] - interp[0]);
}

// ---------------------------------------------------------------------------
// Loading
// ---------------------------------------------------------------------------

Tables load_tables(const std::string& folder, Scope scope)
{
    Tables tables;
    tables.scope = scope;

    // span
    Rows rows = read(folder, "span.tsv", {"band", "vctrl_v", "span_s"});
    for (size_t i = 0; i < rows.values.size(); ++i) {
        const auto& row = rows.values[i];
        if (row[2] <= 0)
            fail(rows.path, rows.lines[i], "span must be positive");
        tables.span[index(rows, i, row[0], 4)].push_back({row[1], row[2]});
    }
    std::vector<int> absent_bands;
    for (int band = 0; band < 4; ++band) {
        if (tables.span[band].empty())
            absent_bands.push_back(band);
        else
            check_curve(tables.span[band], rows.path, "band " + std::to_string(band));
    }

    // pump
    rows = read(folder, "pump.tsv", {"setting", "vctrl_v", "i_up_a", "i_dn_a"});
    for (size_t i = 0; i < rows.values.size(); ++i) {
        const auto& row = rows.values[i];
        if (row[2] < 0 || row[3] < 0)
            fail(rows.path, rows.lines[i], "pump current must not be negative");
        tables.pump[index(rows, i, row[0], 4)].push_back({row[1], row[2], row[3]});
    }
    for (int setting = 0; setting < 4; ++setting)
        check_curve(tables.pump[setting], rows.path, "setting " + std::to_string(setting));

    // detector
    rows = read(folder, "detector.tsv", {"offset_s", "reset_s"});
    if (rows.values.size() != 1)
        fail(rows.path, rows.lines[1], "one row expected");
    tables.offset = rows.values[0][0];
    tables.reset  = rows.values[0][1];
    if (tables.reset <= 0 || std::abs(tables.offset) > 100e-12)
        fail(rows.path, rows.lines[0], "reset must be positive and the offset under 100 ps");

    // loop
    rows = read(folder, "loop.tsv", {"cloop_f", "vdd_v"});
    if (rows.values.size() != 1)
        fail(rows.path, rows.lines[1], "one row expected");
    tables.cloop = rows.values[0][0];
    tables.vdd   = rows.values[0][1];
    if (tables.cloop <= 0 || tables.vdd <= 0)
        fail(rows.path, rows.lines[0], "cloop and vdd must be positive");

    // load on vctrl beyond the loop capacitor
    rows = read(folder, "load.tsv", {"vctrl_v", "c_f"});
    for (size_t i = 0; i < rows.values.size(); ++i) {
        const auto& row = rows.values[i];
        if (tables.cloop + row[1] <= 0)
            fail(rows.path, rows.lines[i], "the load leaves no capacitance on vctrl");
        tables.load.push_back({row[0], row[1]});
    }
    check_curve(tables.load, rows.path, "the load");

    // bias lag
    rows = read(folder, "bias.tsv", {"lag_s"});
    if (rows.values.size() != 1)
        fail(rows.path, rows.lines[1], "one row expected");
    tables.bias_lag = rows.values[0][0];
    if (tables.bias_lag < 0 || tables.bias_lag > 10e-9)
        fail(rows.path, rows.lines[0], "lag must lie from 0 to 10 ns");

    if (scope == Scope::dll)
        return tables;

    // Full tables only. A folder characterised for the loop comparison holds
    // the DLL tables alone, and is named as such rather than failing on the
    // first file it lacks.
    std::vector<std::string> missing;
    for (const char* name : {"window.tsv", "interp.tsv"})
        if (!std::ifstream(folder + "/" + name))
            missing.push_back(name);
    if (!absent_bands.empty()) {
        std::vector<std::string> bands;
        for (int band : absent_bands)
            bands.push_back(std::to_string(band));
        missing.push_back((bands.size() == 1 ? "band " : "bands ") + joined(bands) + " of span.tsv");
    }
    if (!missing.empty())
        throw std::runtime_error(folder + ": " + joined(missing) + (missing.size() == 1 ? " is" : " are") +
                                 " missing, and tables without " + (missing.size() == 1 ? "it" : "them") +
                                 " serve kpmodel step alone");

    // window
    rows = read(folder, "window.tsv", {"low", "high", "lock_low", "lock_high"});
    if (rows.values.size() != 1)
        fail(rows.path, rows.lines[1], "one row expected");
    const auto& window = rows.values[0];
    tables.window = {window[0], window[1], window[2], window[3]};
    if (!(0 < window[0] && window[0] <= window[2] && window[2] < window[3] && window[3] <= window[1] &&
          window[1] < 1))
        fail(rows.path, rows.lines[0], "thresholds must rise as low, lock_low, lock_high, high inside 0 to 1");

    // interpolator
    rows = read(folder, "interp.tsv", {"code", "delay_s"});
    if (rows.values.size() != 17)
        fail(rows.path, rows.lines.back(), "codes 0 to 16 expected, found " + std::to_string(rows.values.size()) +
                                               " rows");
    for (size_t i = 0; i < rows.values.size(); ++i) {
        if (rows.values[i][0] != static_cast<double>(i))
            fail(rows.path, rows.lines[i], "code " + std::to_string(i) + " expected");
        tables.interp[i] = rows.values[i][1];
    }
    if (!(tables.interp[16] > tables.interp[0]))
        fail(rows.path, rows.lines[16], "code 16 must come after code 0");
    return tables;
}

}  // namespace kpmodel
