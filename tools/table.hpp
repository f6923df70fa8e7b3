// ---------------------------------------------------------------------------
// table.hpp            plain whitespace table reader
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <string_view>
#include <vector>

namespace kpmeas {

struct Table {
    std::string                      path;
    std::vector<std::string>         names;
    std::vector<std::vector<double>> columns;
    std::vector<std::size_t>         lines;

    std::size_t                rows() const { return lines.size(); }
    const std::vector<double>& column(const std::string& name) const;
    std::string                where(std::size_t row) const;
};

void split(const std::string& line, std::vector<std::string_view>& tokens);
bool parse_number(std::string_view token, double& value);

Table read_table(const std::string& path);

}  // namespace kpmeas
