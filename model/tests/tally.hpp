// =============================================================================
// tally.hpp    pass and fail count of the model's unit tests
// =============================================================================
#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>

namespace lrx::tally {

inline int passed = 0;
inline int failed = 0;

inline void expect(bool ok, const std::string& what)
{
    std::printf("%s  %s\n", ok ? "ok  " : "FAIL", what.c_str());
    (ok ? passed : failed)++;
}

inline void expect_near(double got, double want, double tolerance, const std::string& what)
{
    char text[160];
    std::snprintf(text, sizeof text, " (got %.6g, want %.6g +- %.2g)", got, want, tolerance);
    expect(std::fabs(got - want) <= tolerance, what + text);
}

inline void expect_error(const std::function<void()>& action, const std::string& hint, const std::string& what)
{
    try {
        action();
    } catch (const std::exception& error) {
        const std::string message = error.what();
        expect(message.find(hint) != std::string::npos, what + " (" + message + ")");
        return;
    }
    expect(false, what + " (no error raised)");
}

// runs the tests, counting one that throws as a failure; the exit status
inline int run_all(const std::function<void()>& tests)
{
    try {
        tests();
    } catch (const std::exception& error) {
        std::printf("FAIL  a test stopped: %s\n", error.what());
        ++failed;
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

}  // namespace lrx::tally
