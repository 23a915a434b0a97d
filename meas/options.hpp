// Command-line options of crasurf-meas
#pragma once

#include <map>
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

}  // namespace meas
