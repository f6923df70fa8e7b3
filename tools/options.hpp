// ---------------------------------------------------------------------------
// options.hpp          kpmeas options, figures and shared lookups
// ---------------------------------------------------------------------------
#pragma once

#include "edges.hpp"
#include "waves.hpp"

#include <cstddef>
#include <map>
#include <ostream>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace kpmeas {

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
    bool               has(const std::string& key) const { return values.count(key) != 0; }
    double             number(const std::string& key) const;
    double             positive(const std::string& key) const;
};

Options parse(const std::vector<std::string>& arguments, const std::set<std::string>& required,
              const std::set<std::string>& optional, bool fall_allowed);

long        whole(const Options& options, const std::string& key);
std::size_t positive_whole(const Options& options, const std::string& key);

std::vector<std::string> column_list(const Options& options, const std::string& key, std::size_t wanted,
                                     const char* spelled);
std::vector<double>      number_list(const Options& options, const std::string& key, std::size_t wanted,
                                     const char* spelled);

// ---------------------------------------------------------------------------
// Figures and edges
// ---------------------------------------------------------------------------

void figure(std::ostream& out, const char* name, double value, int digits = 4);
void figure(std::ostream& out, const std::string& name, double value, int digits = 4);
void count(std::ostream& out, const std::string& name, std::size_t value);

std::vector<double> edges_of(const Waves& waves, const std::string& name, double threshold, Slope slope);

// Measurement faults carry no file name of their own.
template <typename Measure>
auto in_file(const std::string& path, Measure measure)
{
    try {
        return measure();
    } catch (const Fault& fault) {
        throw Fault(path + ": " + fault.what());
    }
}

}  // namespace kpmeas
