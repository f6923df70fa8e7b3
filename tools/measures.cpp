// ---------------------------------------------------------------------------
// measures.cpp         .meas results read from an ngspice log
// ---------------------------------------------------------------------------
#include "measures.hpp"

#include "table.hpp"
#include "waves.hpp"

#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <vector>

namespace kpmeas {

namespace {

std::string lower(const std::string& text)
{
    std::string result;
    for (char c : text)
        result += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return result;
}

// Value NaN marks a measure that ngspice could not make.
const double unmade = std::nan("");

}  // namespace

Measures read_measures(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Fault(path + ": cannot open file");

    Measures measures;
    measures.path = path;
    std::set<std::string> doubled;
    std::vector<std::string_view> tokens;
    for (std::string line; std::getline(file, line);) {
        split(line, tokens);
        if (tokens.size() < 3 || tokens[1] != "=")
            continue;
        const std::string name = lower(std::string(tokens[0]));
        if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_'))
            continue;
        double value = 0.0;
        if (!parse_number(tokens[2], value))
            value = unmade;
        if (!measures.values.emplace(name, value).second)
            doubled.insert(name);
    }
    if (file.bad())
        throw Fault(path + ": read error");
    for (const auto& name : doubled)
        measures.values[name] = unmade;
    return measures;
}

double Measures::value(const std::string& name) const
{
    const auto found = values.find(lower(name));
    if (found == values.end())
        throw Fault(path + ": measure " + name + " is missing");
    if (std::isnan(found->second))
        throw Fault(path + ": measure " + name + " has no single numeric value");
    return found->second;
}

}  // namespace kpmeas
