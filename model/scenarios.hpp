// Scenarios of the model bench
#pragma once

#include <cmath>
#include <ostream>
#include <string>
#include <vector>

#include "model.hpp"

namespace model {

// Run one command line of crasurf-model, figures to out and errors to err, returning the exit code
int run(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

// Temperature of a corner's sign-off runs, or the only characterised temperature
double corner_temperature(const Characterisation& characterisation);

// Line units of a code, band times the cell units plus fine
int code_units(const Code& code, int cell_units);

// The value of larger magnitude, sign kept (the first on a tie)
double larger_magnitude(double first, double second);

// Peak-to-peak span of a series
struct Span {
    double low = INFINITY;
    double high = -INFINITY;

    void add(double value);
    double peak_to_peak() const { return high - low; }
};

// Cold start to lock at one period and temperature, for every stage
struct ColdStart {
    bool locked = false;          // every stage locked at the end
    double lock_time = 0;         // when the last stage first locked
    std::vector<Code> codes;      // at the end
    std::vector<bool> out_of_range_seen;
    std::vector<bool> out_of_range_end;
};

ColdStart cold_start(const Characterisation& characterisation, double period, double temperature, double run_time,
                     int stages = 4);

}  // namespace model
