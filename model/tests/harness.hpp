// ---------------------------------------------------------------------------
// harness.hpp    minimal test registry and checks
// ---------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

namespace harness {

struct TestCase {
    std::string name;
    std::function<void()> body;
};

inline std::vector<TestCase>& registry()
{
    static std::vector<TestCase> tests;
    return tests;
}

inline int& failures_in_current_test()
{
    static int count = 0;
    return count;
}

struct Registration {
    Registration(const char* name, std::function<void()> body) { registry().push_back({name, body}); }
};

inline void report_failure(const char* file, int line, const std::string& what)
{
    ++failures_in_current_test();
    std::printf("    %s:%d: %s\n", file, line, what.c_str());
}

inline std::string describe(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

}  // namespace harness

#define HARNESS_JOIN2(a, b) a##b
#define HARNESS_JOIN(a, b) HARNESS_JOIN2(a, b)

#define TEST(name)                                                                       \
    static void name();                                                                  \
    static harness::Registration HARNESS_JOIN(registration_, name)(#name, name);         \
    static void name()

#define CHECK(condition)                                                                 \
    do {                                                                                 \
        if (!(condition))                                                                \
            harness::report_failure(__FILE__, __LINE__, "CHECK(" #condition ") failed"); \
    } while (0)

#define CHECK_NEAR(actual, expected, tolerance)                                          \
    do {                                                                                 \
        const double actual_value   = (actual);                                          \
        const double expected_value = (expected);                                        \
        if (!(std::fabs(actual_value - expected_value) <= (tolerance)))                  \
            harness::report_failure(__FILE__, __LINE__,                                  \
                                    #actual " = " + harness::describe(actual_value) +    \
                                        ", expected " + harness::describe(expected_value)); \
    } while (0)

// Passes when the statement throws an exception whose message contains fragment.
#define CHECK_THROWS(statement, fragment)                                                \
    do {                                                                                 \
        bool thrown = false;                                                             \
        try {                                                                            \
            statement;                                                                   \
        } catch (const std::exception& error) {                                          \
            thrown = true;                                                               \
            if (std::string(error.what()).find(fragment) == std::string::npos)          \
                harness::report_failure(__FILE__, __LINE__,                              \
                                        std::string("message '") + error.what() +        \
                                            "' lacks '" + (fragment) + "'");             \
        }                                                                                \
        if (!thrown)                                                                     \
            harness::report_failure(__FILE__, __LINE__, "no exception from " #statement); \
    } while (0)
