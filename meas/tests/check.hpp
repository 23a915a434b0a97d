// Checks shared by the crasurf-meas test programs
#pragma once

#include <cmath>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "commands.hpp"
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

// Exit code, figures and whole output of one crasurf-meas command
struct CommandResult {
    int code;
    std::map<std::string, double> figures;
    std::string text;
};

// Run one crasurf-meas command and read its `name = value` lines, leaving out those that begin with #
inline CommandResult run_command(const std::vector<std::string>& arguments)
{
    std::ostringstream out, err;
    CommandResult result{meas::run(arguments, out, err), {}, out.str() + err.str()};
    std::istringstream lines(out.str());
    for (std::string line; std::getline(lines, line);) {
        const auto equals = line.find(" = ");
        if (equals != std::string::npos && line[0] != '#')
            result.figures[line.substr(0, equals)] = std::atof(line.substr(equals + 3).c_str());
    }
    return result;
}

// Check that a command ended well and printed one figure near the expected value
inline void check_figure(const std::string& name, const CommandResult& result, const std::string& figure, double expected,
                         double tolerance)
{
    const auto found = result.figures.find(figure);
    std::ostringstream detail;
    if (found == result.figures.end())
        detail << figure << " not printed: " << result.text;
    else
        detail << "got " << found->second << ", expected " << expected;
    check(name, result.code == 0 && found != result.figures.end() && std::abs(found->second - expected) <= tolerance,
          detail.str());
}

// Run every group of checks, an unexpected error counting as one failure
inline void run_groups(const std::vector<std::pair<const char*, void (*)()>>& groups)
{
    for (const auto& [name, group] : groups) {
        try {
            group();
        } catch (const std::exception& error) {
            check(std::string(name) + " group ran to its end", false, error.what());
        }
    }
}

// Print the closing line and give the exit code
inline int summary()
{
    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}
