// ---------------------------------------------------------------------------
// harness.hpp          unit test registry and checks
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>

namespace kptest {

using Body = std::function<void()>;

struct Register {
    Register(const char* name, Body body);
};

#define KP_CASE(name)                                        \
    static void       name();                                \
    static ::kptest::Register register_##name(#name, name); \
    static void       name()

void check(bool condition, const std::string& message);
void check_near(double actual, double expected, double tolerance, const std::string& label);

template <typename Call>
void check_throws(Call call, const std::string& fragment, const std::string& label);

std::string cases_folder();

// Copy of the linear tables in a scratch folder with one file taken from
// SOURCE (a folder under the cases) or removed when SOURCE lacks it
std::string overlay(const std::string& source, const std::string& file);

}  // namespace kptest

#include <stdexcept>

template <typename Call>
void kptest::check_throws(Call call, const std::string& fragment, const std::string& label)
{
    try {
        call();
    } catch (const std::exception& error) {
        std::string text = error.what();
        if (text.find(fragment) == std::string::npos)
            throw std::runtime_error(label + " failed with '" + text + "', which lacks '" + fragment + "'");
        return;
    }
    throw std::runtime_error(label + " did not fail");
}
