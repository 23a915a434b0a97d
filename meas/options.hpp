// Command-line options of crasurf-meas
#pragma once

#include <cstdio>
#include <functional>
#include <map>
#include <ostream>
#include <set>
#include <string>
#include <vector>

namespace meas {

using Options = std::map<std::string, std::string>;

// Read --key value pairs after the command name; a key in flags takes no value
Options parse_options(const std::vector<std::string>& arguments, const std::set<std::string>& allowed,
                      const std::set<std::string>& flags = {});

const std::string& required(const Options& options, const std::string& key);
double number(const Options& options, const std::string& key);
double positive(const Options& options, const std::string& key);

// The option's number, or fallback where it is not given
double number_or(const Options& options, const std::string& key, double fallback);

// Print the lines that make returns, or the error that it raises, and give the command's exit code
int print_lines(std::ostream& out, std::ostream& err, const std::function<std::vector<std::string>()>& make);

// Printed lines of a command, `name = value`
struct Lines {
    std::vector<std::string> text;

    void figure(const std::string& name, double value, int digits = 3)
    {
        char buffer[64];
        std::snprintf(buffer, sizeof buffer, "%.*f", digits, value);
        text.push_back(name + " = " + buffer);
    }
    void whole(const std::string& name, long value) { text.push_back(name + " = " + std::to_string(value)); }
};

}  // namespace meas
