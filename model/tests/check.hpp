#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

namespace check {

inline int passed = 0;
inline int failed = 0;

inline void record(bool ok, const std::string& what, const char* file, int line)
{
    if (ok) {
        ++passed;
        return;
    }
    ++failed;
    std::printf("%s:%d: failed: %s\n", file, line, what.c_str());
}

inline void near(double value, double expected, double tolerance, const char* what, const char* file, int line)
{
    const bool ok = std::abs(value - expected) <= tolerance;
    char text[256];
    std::snprintf(text, sizeof text, "%s = %.9g, expected %.9g +/- %.3g", what, value, expected, tolerance);
    record(ok, text, file, line);
}

// a test group that throws counts as one failure
template <typename Test>
void run(const char* name, Test test)
{
    try {
        test();
    } catch (const std::exception& error) {
        ++failed;
        std::printf("%s: unexpected exception: %s\n", name, error.what());
    }
}

inline int summary()
{
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

}

#define CHECK(condition) check::record((condition), #condition, __FILE__, __LINE__)
#define CHECK_NEAR(value, expected, tolerance) \
    check::near((value), (expected), (tolerance), #value, __FILE__, __LINE__)
#define CHECK_THROWS(expression)                                                    \
    do {                                                                            \
        bool thrown = false;                                                        \
        try {                                                                       \
            (void)(expression);                                                     \
        } catch (const std::exception&) {                                           \
            thrown = true;                                                          \
        }                                                                           \
        check::record(thrown, "no exception from " #expression, __FILE__, __LINE__); \
    } while (false)
