// Model agreement with the settling run
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace meas {

extern const char* const agreement_help;

bool is_agreement_command(const std::string& command);

// Run one agreement command line, figures to out and errors to err, returning the exit code
int run_agreement(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace meas
