// Two-run chain split
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace meas {

extern const char* const split_help;

bool is_split_command(const std::string& command);

// Run one split command line, figures to out and errors to err, returning the exit code
int run_split(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace meas
