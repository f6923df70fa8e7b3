// ---------------------------------------------------------------------------
// harness.cpp          unit test registry, checks and main
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>

namespace kptest {

namespace {

std::map<std::string, Body>& registry()
{
    static std::map<std::string, Body> cases;
    return cases;
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

}  // namespace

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
        throw std::runtime_error(label + " is " + number(actual) + ", expected " + number(expected) + " within " +
                                 number(tolerance));
}

std::string cases_folder()
{
    return KPMODEL_CASES;
}

std::string overlay(const std::string& source, const std::string& file)
{
    namespace fs = std::filesystem;
    std::string tag = source;
    for (char& letter : tag)
        if (letter == '/')
            letter = '_';
    fs::path folder = fs::current_path() / ("tables_" + tag);
    fs::remove_all(folder);
    fs::create_directories(folder);
    for (const auto& entry : fs::directory_iterator(cases_folder() + "/linear"))
        fs::copy_file(entry.path(), folder / entry.path().filename());
    fs::remove(folder / file);
    fs::path replacement = fs::path(cases_folder()) / source / file;
    if (fs::exists(replacement))
        fs::copy_file(replacement, folder / file);
    return folder.string();
}

}  // namespace kptest

int main(int argc, char** argv)
{
    auto& cases = kptest::registry();
    if (argc != 2 || !cases.count(argv[1])) {
        std::cerr << "usage: kpmodel_tests CASE; the cases are:\n";
        for (const auto& entry : cases)
            std::cerr << "  " << entry.first << "\n";
        return 2;
    }
    try {
        cases[argv[1]]();
    } catch (const std::exception& error) {
        std::cerr << argv[1] << ": " << error.what() << "\n";
        return 1;
    }
    std::cout << argv[1] << ": pass\n";
    return 0;
}
