// ---------------------------------------------------------------------------
// harness.hpp          unit test cases, checks and synthetic waves
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace kptest {

// ---------------------------------------------------------------------------
// Cases and checks
// ---------------------------------------------------------------------------

using Body = void (*)();

struct Register {
    Register(const char* name, Body body);
};

#define TEST_CASE(name)                                      \
    static void name();                                      \
    static const kptest::Register name##_entry(#name, name); \
    static void name()

void check(bool condition, const std::string& message);
void check_near(double actual, double expected, double tolerance, const std::string& label);
void check_contains(const std::string& text, const std::string& fragment, const std::string& label);

std::string scratch(const std::string& file);
std::string case_file(const std::string& file);

// ---------------------------------------------------------------------------
// Synthetic waves
// ---------------------------------------------------------------------------

constexpr double ps   = 1e-12;
constexpr double vdd  = 0.7;
constexpr double ramp = 20 * ps;

// Logic level with linear 20 ps ramps centred on each edge. Every crossing of
// vdd/2 then falls exactly on the edge time.
class Signal {
public:
    Signal() = default;
    Signal(std::vector<double> rises, std::vector<double> falls);
    double at(double time) const;
    const std::vector<std::pair<double, double>>& points() const { return points_; }

private:
    std::vector<std::pair<double, double>> points_;
};

void write_table(const std::string& path, const std::vector<std::string>& names,
                 const std::vector<Signal>& signals, double stop);
void write_text(const std::string& path, const std::string& text);

// Any wave as a function of time, with the times at which it bends. Tables
// of columns are sampled every 10 ps and at every bend.
struct Column {
    std::string                   name;
    std::function<double(double)> value;
    std::vector<double>           breaks;
};

Column logic(const std::string& name, const Signal& signal);
void   write_columns(const std::string& path, const std::vector<Column>& columns, double stop);

// ---------------------------------------------------------------------------
// Front end
// ---------------------------------------------------------------------------

struct Outcome {
    int                           status = -1;
    std::string                   out;
    std::string                   err;
    std::map<std::string, double> figures;
    std::vector<double>           edges;

    double figure(const std::string& name) const;
};

Outcome run_kpmeas(const std::vector<std::string>& arguments);
void    expect_fault(const Outcome& outcome, int status, const std::string& fragment);

}  // namespace kptest
