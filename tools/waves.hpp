// ---------------------------------------------------------------------------
// waves.hpp            ngspice wrdata table reader
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace kpmeas {

class Fault : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Waves {
    std::string                      path;
    std::vector<std::string>         names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& column(const std::string& name) const;
};

std::string plain_name(const std::string& name);
Waves       read_waves(const std::string& path);

}  // namespace kpmeas
