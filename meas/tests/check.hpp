// Checks shared by the crasurf-meas test programs
#pragma once

#include <cmath>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>

#include "table.hpp"

inline int passed = 0;
inline int failed = 0;

inline void check(const std::string& name, bool ok, const std::string& detail = "")
{
    (ok ? passed : failed)++;
    std::cout << (ok ? "pass " : "FAIL ") << name;
    if (!ok && !detail.empty())
        std::cout << " (" << detail << ")";
    std::cout << std::endl;
}

inline void check_near(const std::string& name, double value, double expected, double tolerance)
{
    std::ostringstream detail;
    detail << "got " << value << ", expected " << expected;
    check(name, std::abs(value - expected) <= tolerance, detail.str());
}

inline void check_throws(const std::string& name, const std::function<void()>& action)
{
    try {
        action();
    } catch (const meas::Error&) {
        check(name, true);
        return;
    }
    check(name, false, "no error raised");
}

// Print the closing line and give the exit code
inline int summary()
{
    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}
