// ---------------------------------------------------------------------------
// options.cpp          kpmeas options, figures and shared lookups
// ---------------------------------------------------------------------------
#include "options.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

namespace kpmeas {

// ---------------------------------------------------------------------------
// Options
// ---------------------------------------------------------------------------

double Options::number(const std::string& key) const
{
    const std::string& value = text(key);
    char* end = nullptr;
    const double parsed = std::strtod(value.c_str(), &end);
    if (value.empty() || *end != '\0' || !std::isfinite(parsed))
        throw Usage("--" + key + " takes a number, not '" + value + "'");
    return parsed;
}

double Options::positive(const std::string& key) const
{
    const double value = number(key);
    if (value <= 0.0)
        throw Usage("--" + key + " must be positive");
    return value;
}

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

void figure(std::ostream& out, const char* name, double value, int digits)
{
    char text[96];
    std::snprintf(text, sizeof text, "%s = %.*f\n", name, digits, value);
    out << text;
}

void figure(std::ostream& out, const std::string& name, double value, int digits)
{
    figure(out, name.c_str(), value, digits);
}

void count(std::ostream& out, const std::string& name, std::size_t value)
{
    out << name << " = " << value << "\n";
}

std::vector<std::string> column_list(const Options& options, const std::string& key, std::size_t wanted,
                                     const char* spelled)
{
    const std::string& text = options.text(key);
    std::vector<std::string> names;
    std::stringstream list(text);
    for (std::string name; std::getline(list, name, ',');)
        names.push_back(name);
    if ((wanted != 0 && names.size() != wanted) || names.empty() || text.back() == ',')
        throw Usage("--" + key + " takes " + spelled + " columns separated by commas");
    for (const auto& name : names)
        if (name.empty())
            throw Usage("--" + key + " has an empty column name");
    return names;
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

long whole(const Options& options, const std::string& key)
{
    const double value = options.number(key);
    if (value != std::floor(value) || value < 0 || value > 1e6)
        throw Usage("--" + key + " takes a whole number from 0");
    return static_cast<long>(value);
}

std::size_t positive_whole(const Options& options, const std::string& key)
{
    options.positive(key);
    return static_cast<std::size_t>(whole(options, key));
}

std::vector<double> number_list(const Options& options, const std::string& key, std::size_t wanted,
                                const char* spelled)
{
    std::vector<double> numbers;
    for (const auto& item : column_list(options, key, wanted, spelled)) {
        char* end = nullptr;
        const double parsed = std::strtod(item.c_str(), &end);
        if (*end != '\0' || !std::isfinite(parsed))
            throw Usage("--" + key + " takes numbers, not '" + item + "'");
        numbers.push_back(parsed);
    }
    return numbers;
}

}  // namespace kpmeas
