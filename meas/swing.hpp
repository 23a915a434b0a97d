// Edge times and levels against the rails
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "table.hpp"

namespace meas {

struct Swing {
    int rising = 0;
    int falling = 0;
    double rise_mean = 0;
    double rise_max = 0;
    double fall_mean = 0;
    double fall_max = 0;
    double low = 0;
    double high = 0;
    double rail_gap = 0;
};

// 20 to 80% edge times of the edges whose vdd/2 crossing lies in [begin, end], and the levels between them
Swing swing(const Trace& trace, double vdd, double begin, double end);

extern const char* const swing_help;
const std::set<std::string>& swing_options();

// Figure lines of the swing command, or an Error
std::vector<std::string> swing_command(const std::map<std::string, std::string>& options);

}  // namespace meas
