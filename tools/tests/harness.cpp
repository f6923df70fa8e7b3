// ---------------------------------------------------------------------------
// harness.cpp          unit test cases, checks and synthetic waves
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include "command.hpp"

#include <algorithm>
#include <functional>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

namespace kptest {

namespace {

std::map<std::string, Body>& registry()
{
    static std::map<std::string, Body> cases;
    return cases;
}

std::string current_case;

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

}  // namespace

// ---------------------------------------------------------------------------
// Cases and checks
// ---------------------------------------------------------------------------

Register::Register(const char* name, Body body)
{
    registry()[name] = body;
}

void check(bool condition, const std::string& message)
{
    if (!condition)
        throw std::runtime_error(message);
}

void check_near(double actual, double expected, double tolerance, const std::string& label)
{
    if (!(std::abs(actual - expected) <= tolerance))
        throw std::runtime_error(label + " is " + number(actual) + ", expected " + number(expected) +
                                 " within " + number(tolerance));
}

void check_contains(const std::string& text, const std::string& fragment, const std::string& label)
{
    if (text.find(fragment) == std::string::npos)
        throw std::runtime_error(label + " lacks '" + fragment + "': " + text);
}

std::string scratch(const std::string& file)
{
    std::filesystem::create_directories(current_case);
    return current_case + "/" + file;
}

std::string case_file(const std::string& file)
{
    return std::string(KPMEAS_CASES) + "/" + file;
}

// ---------------------------------------------------------------------------
// Synthetic waves
// ---------------------------------------------------------------------------

Signal::Signal(std::vector<double> rises, std::vector<double> falls)
{
    std::vector<std::pair<double, bool>> edges;
    for (double time : rises)
        edges.emplace_back(time, true);
    for (double time : falls)
        edges.emplace_back(time, false);
    std::sort(edges.begin(), edges.end());

    bool high = false;
    double last = -1.0;
    for (const auto& [time, rising] : edges) {
        check(rising != high, "synthetic edges must alternate, starting with a rise");
        check(time - last > ramp, "synthetic edges closer than one ramp");
        points_.emplace_back(time - ramp / 2, high ? vdd : 0.0);
        points_.emplace_back(time + ramp / 2, rising ? vdd : 0.0);
        high = rising;
        last = time;
    }
}

double Signal::at(double time) const
{
    if (points_.empty() || time <= points_.front().first)
        return 0.0;
    if (time >= points_.back().first)
        return points_.back().second;
    const auto next = std::upper_bound(points_.begin(), points_.end(), std::make_pair(time, 1e9));
    const auto previous = next - 1;
    const double fraction = (time - previous->first) / (next->first - previous->first);
    return previous->second + fraction * (next->second - previous->second);
}

// ngspice's wrdata layout, one row a distinct time
static void write_rows(const std::string& path, const std::vector<std::string>& names,
                       const std::vector<double>& times,
                       const std::vector<std::function<double(double)>>& values)
{
    std::ofstream file(path);
    file << " time";
    for (const auto& name : names)
        file << "  " << name;
    file << "\n";
    double last = -1.0;
    for (double time : times) {
        if (time - last < 1e-16)
            continue;
        char text[40];
        std::snprintf(text, sizeof text, " %.15e", time);
        file << text;
        for (const auto& value : values) {
            std::snprintf(text, sizeof text, "  %.15e", value(time));
            file << text;
        }
        file << "\n";
        last = time;
    }
    check(static_cast<bool>(file), "cannot write " + path);
}

// Breakpoints of every signal plus an uneven grid, as ngspice's time points
// are uneven.
void write_table(const std::string& path, const std::vector<std::string>& names,
                 const std::vector<Signal>& signals, double stop)
{
    std::vector<double> times;
    const double steps[] = {7 * ps, 11 * ps, 13 * ps};
    std::size_t step = 0;
    for (double time = 0.0; time < stop; time += steps[step++ % 3])
        times.push_back(time);
    for (const auto& signal : signals)
        for (const auto& point : signal.points())
            times.push_back(point.first);
    std::sort(times.begin(), times.end());

    std::vector<std::function<double(double)>> values;
    for (const auto& signal : signals)
        values.push_back([&signal](double time) { return signal.at(time); });
    write_rows(path, names, times, values);
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    check(static_cast<bool>(file), "cannot write " + path);
}

Column logic(const std::string& name, const Signal& signal)
{
    std::vector<double> breaks;
    for (const auto& point : signal.points())
        breaks.push_back(point.first);
    return {name, [signal](double time) { return signal.at(time); }, breaks};
}

void write_columns(const std::string& path, const std::vector<Column>& columns, double stop)
{
    std::vector<double> times;
    for (double time = 0.0; time < stop; time += 10 * ps)
        times.push_back(time);
    for (const auto& column : columns)
        for (double time : column.breaks)
            if (time >= 0.0 && time < stop)
                times.push_back(time);
    std::sort(times.begin(), times.end());

    std::vector<std::string> names;
    std::vector<std::function<double(double)>> values;
    for (const auto& column : columns) {
        names.push_back(column.name);
        values.push_back(column.value);
    }
    write_rows(path, names, times, values);
}

// ---------------------------------------------------------------------------
// Front end
// ---------------------------------------------------------------------------

double Outcome::figure(const std::string& name) const
{
    const auto found = figures.find(name);
    check(found != figures.end(), "no figure '" + name + "' in:\n" + out + err);
    return found->second;
}

Outcome run_kpmeas(const std::vector<std::string>& arguments)
{
    Outcome outcome;
    std::ostringstream out, err;
    outcome.status = kpmeas::run(arguments, out, err);
    outcome.out = out.str();
    outcome.err = err.str();

    std::istringstream lines(outcome.out);
    for (std::string line; std::getline(lines, line);) {
        const std::size_t equals = line.find(" = ");
        if (equals == std::string::npos)
            continue;
        const std::string name = line.substr(0, equals);
        const double value = std::strtod(line.c_str() + equals + 3, nullptr);
        if (name == "edge")
            outcome.edges.push_back(value);
        else
            outcome.figures[name] = value;
    }
    return outcome;
}

void expect_fault(const Outcome& outcome, int status, const std::string& fragment)
{
    check(outcome.status == status, "exit status " + std::to_string(outcome.status) + ", expected " +
                                        std::to_string(status) + "; stderr: " + outcome.err);
    check(outcome.out.empty(), "figures printed after a fault:\n" + outcome.out);
    check_contains(outcome.err, fragment, "stderr");
}

}  // namespace kptest

// ---------------------------------------------------------------------------
// Runner
// ---------------------------------------------------------------------------

int main(int argc, char** argv)
{
    auto& cases = kptest::registry();
    if (argc != 2 || !cases.count(argv[1])) {
        std::cerr << "usage: kpmeas_tests CASE\ncases:";
        for (const auto& entry : cases)
            std::cerr << " " << entry.first;
        std::cerr << "\n";
        return 2;
    }

    kptest::current_case = argv[1];
    try {
        cases[argv[1]]();
    } catch (const std::exception& failure) {
        std::cerr << argv[1] << ": FAIL: " << failure.what() << "\n";
        return 1;
    }
    std::cout << argv[1] << ": pass\n";
    return 0;
}
