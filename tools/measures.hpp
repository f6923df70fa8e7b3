// ---------------------------------------------------------------------------
// measures.hpp         .meas results read from an ngspice log
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

namespace kpmeas {

struct Measures {
    std::string                   path;
    std::map<std::string, double> values;

    double value(const std::string& name) const;
};

// Lines 'name = number ...' of the log. A name given twice, or with a value
// that is not a number (ngspice writes 'failed'), is a fault when asked for.
Measures read_measures(const std::string& path);

}  // namespace kpmeas
