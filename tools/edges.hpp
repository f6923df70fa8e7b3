// ---------------------------------------------------------------------------
// edges.hpp            threshold crossings, edge lookup, sampling
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace kpmeas {

enum class Slope { rising, falling };

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Slope slope);

std::vector<double> after(const std::vector<double>& edges, double time);
std::size_t         first_after(const std::vector<double>& edges, double time);
std::size_t         count_before(const std::vector<double>& edges, double time);
double              nearest(const std::vector<double>& edges, double time);

// Linear between time points, and a fault outside the run.
double sample_at(const std::vector<double>& time, const std::vector<double>& value, double when);

}  // namespace kpmeas
