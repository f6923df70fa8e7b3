// ---------------------------------------------------------------------------
// duty.hpp             duty comparator decisions, offset and filters
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace kpmeas {

// The filtered difference of one comparator, plus less minus, on the time
// axis of its run.
struct Difference {
    const std::vector<double>* time  = nullptr;
    const std::vector<double>* plus  = nullptr;
    const std::vector<double>* minus = nullptr;

    double at(double when) const;
    double mean(double from, double to) const;
};

struct DutyResult {
    std::size_t decisions   = 0;
    std::size_t wrong       = 0;
    int         last        = 0;
    double      difference  = 0.0;
    double      ripple      = 0.0;
    double      ripple_peak = 0.0;
};

// Edge n decides, and its decision is read `before` ahead of edge n + 1.
// Edges from `skip` on are judged. At each judged edge the ripple is the
// difference there less its mean over the output period before the edge,
// and the peak ripple is the largest distance from that mean inside it.
DutyResult measure_duty(const std::vector<double>& clock, const std::vector<double>& dec, const Difference& difference,
                        int expected, double threshold, std::size_t skip, double before, double period);

struct OffsetResult {
    double      offset = 0.0;
    double      step   = 0.0;
    std::size_t edge   = 0;
};

// The difference rises across the trip point, and dec must read 0 for the
// first decisions and 1 from its one flip on. The offset is the mean of the
// difference at the edge that flipped and at the edge before it.
OffsetResult measure_offset(const std::vector<double>& clock, const std::vector<double>& dec,
                            const Difference& difference, double threshold, double before);

struct OffsetSpread {
    double      mean        = 0.0;
    double      sigma       = 0.0;
    double      three_sigma = 0.0;
    std::size_t worst       = 0;
};

// Sigma with n - 1, and three_sigma as |mean| + 3 sigma. worst indexes the
// offset farthest from zero.
OffsetSpread measure_offset_spread(const std::vector<double>& offsets);

struct SettleResult {
    double settle   = 0.0;
    double residual = 0.0;
};

// The difference steps by `step` at `at`. settle is the time from `at`
// after which it stays within `within` of the step from its final value,
// and residual the share of the step still missing at `at` plus `by`.
SettleResult measure_settle(const Difference& difference, double at, double step, double within, double by);

}  // namespace kpmeas
