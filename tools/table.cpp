// ---------------------------------------------------------------------------
// table.cpp            plain whitespace table reader
// ---------------------------------------------------------------------------
#include "table.hpp"

#include "waves.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>

namespace kpmeas {

namespace {

std::string lower(std::string_view text)
{
    std::string result;
    for (char c : text)
        result += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return result;
}

}  // namespace

// ---------------------------------------------------------------------------
// Tokens
// ---------------------------------------------------------------------------

void split(const std::string& line, std::vector<std::string_view>& tokens)
{
    tokens.clear();
    std::size_t position = 0;
    while (position < line.size()) {
        while (position < line.size() && std::isspace(static_cast<unsigned char>(line[position])))
            ++position;
        std::size_t end = position;
        while (end < line.size() && !std::isspace(static_cast<unsigned char>(line[end])))
            ++end;
        if (end > position)
            tokens.emplace_back(line.data() + position, end - position);
        position = end;
    }
}

// Tokens end at whitespace or at the string's end, where strtod stops. A value
// that does not use the whole token is garbled.
bool parse_number(std::string_view token, double& value)
{
    char* end = nullptr;
    value = std::strtod(token.data(), &end);
    return end == token.data() + token.size() && std::isfinite(value);
}

// ---------------------------------------------------------------------------
// Column lookup
// ---------------------------------------------------------------------------

const std::vector<double>& Table::column(const std::string& name) const
{
    const std::string wanted = lower(name);
    for (std::size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == wanted)
            return columns[i];

    std::string list;
    for (const auto& present : names)
        list += (list.empty() ? "" : " ") + present;
    throw Fault(path + ": no column '" + name + "' (columns: " + list + ")");
}

std::string Table::where(std::size_t row) const
{
    return path + ":" + std::to_string(lines.at(row)) + ": ";
}

// ---------------------------------------------------------------------------
// Table reader
// ---------------------------------------------------------------------------

Table read_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Fault(path + ": cannot open file");

    Table table;
    table.path = path;
    std::string line;
    std::size_t number = 0;
    std::vector<std::string_view> tokens;
    auto next_line = [&] {
        while (std::getline(file, line)) {
            ++number;
            line = line.substr(0, line.find('#'));
            split(line, tokens);
            if (!tokens.empty())
                return true;
        }
        return false;
    };
    auto here = [&] { return path + ":" + std::to_string(number) + ": "; };

    // header
    if (!next_line())
        throw Fault(path + ": empty table");
    for (auto token : tokens) {
        for (const auto& name : table.names)
            if (lower(name) == lower(token))
                throw Fault(here() + "column '" + std::string(token) + "' appears twice");
        table.names.emplace_back(token);
    }
    table.columns.resize(table.names.size());

    // rows
    while (next_line()) {
        if (tokens.size() != table.names.size())
            throw Fault(here() + std::to_string(tokens.size()) + " values, header has " +
                        std::to_string(table.names.size()) + " columns");
        for (std::size_t i = 0; i < tokens.size(); ++i) {
            double value = 0.0;
            if (!parse_number(tokens[i], value))
                throw Fault(here() + "'" + std::string(tokens[i]) + "' is not a number");
            table.columns[i].push_back(value);
        }
        table.lines.push_back(number);
    }
    if (file.bad())
        throw Fault(path + ": read error");
    if (table.rows() == 0)
        throw Fault(path + ": no data rows");

    return table;
}

}  // namespace kpmeas
