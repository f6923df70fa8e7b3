// ---------------------------------------------------------------------------
// waves.cpp            ngspice wrdata table reader
// ---------------------------------------------------------------------------
#include "waves.hpp"

#include "table.hpp"

#include <cctype>
#include <fstream>

namespace kpmeas {

namespace {

std::string where(const std::string& path, std::size_t line)
{
    return path + ":" + std::to_string(line) + ": ";
}

}  // namespace

// ---------------------------------------------------------------------------
// Column lookup
// ---------------------------------------------------------------------------

std::string plain_name(const std::string& name)
{
    std::string lower;
    for (char c : name)
        lower += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (lower.size() > 3 && lower.compare(0, 2, "v(") == 0 && lower.back() == ')')
        lower = lower.substr(2, lower.size() - 3);
    return lower;
}

const std::vector<double>& Waves::column(const std::string& name) const
{
    const std::string wanted = plain_name(name);
    std::size_t found = names.size();
    for (std::size_t i = 0; i < names.size(); ++i) {
        if (plain_name(names[i]) != wanted)
            continue;
        if (found != names.size())
            throw Fault(where(path, 1) + "column '" + name + "' is ambiguous ('" + names[found] +
                        "' and '" + names[i] + "')");
        found = i;
    }
    if (found == names.size()) {
        std::string list;
        for (const auto& present : names)
            list += (list.empty() ? "" : " ") + present;
        throw Fault(where(path, 1) + "no column '" + name + "' (columns: " + list + ")");
    }
    return columns[found];
}

// ---------------------------------------------------------------------------
// Table reader
// ---------------------------------------------------------------------------

Waves read_waves(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Fault(path + ": cannot open file");

    Waves waves;
    waves.path = path;
    std::string line;
    std::size_t number = 0;
    std::vector<std::string_view> tokens;

    // header
    bool header = false;
    while (!header && std::getline(file, line)) {
        ++number;
        split(line, tokens);
        header = !tokens.empty();
    }
    if (!header)
        throw Fault(path + ": empty file");
    if (plain_name(std::string(tokens.front())) != "time")
        throw Fault(where(path, number) + "header must begin with 'time', found '" +
                    std::string(tokens.front()) + "'");
    for (auto token : tokens)
        waves.names.emplace_back(token);
    waves.columns.resize(waves.names.size());

    // rows
    while (std::getline(file, line)) {
        ++number;
        split(line, tokens);
        if (tokens.empty())
            continue;
        if (tokens.size() != waves.names.size())
            throw Fault(where(path, number) + std::to_string(tokens.size()) + " values, header has " +
                        std::to_string(waves.names.size()) + " columns");
        for (std::size_t i = 0; i < tokens.size(); ++i) {
            double value = 0.0;
            if (!parse_number(tokens[i], value))
                throw Fault(where(path, number) + "'" + std::string(tokens[i]) + "' is not a number");
            if (i == 0 && !waves.columns[0].empty() && value <= waves.columns[0].back())
                throw Fault(where(path, number) + "time " + std::string(tokens[i]) +
                            " does not increase");
            waves.columns[i].push_back(value);
        }
    }
    if (file.bad())
        throw Fault(path + ": read error");
    if (waves.columns[0].size() < 2)
        throw Fault(path + ": fewer than two data rows");

    return waves;
}

}  // namespace kpmeas
