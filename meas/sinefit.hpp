// Sine fit of an edge sequence
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace meas {

// Sine of one polarity's edge deviations, A sin(2 pi f t + phase), t the table's own time
struct SineFit {
    double peak_to_peak = 0;   // 2 A, seconds
    double phase = 0;          // degrees, in (-180, 180]
    double period = 0;         // mean edge interval of the fitted line, seconds
    double residual = 0;       // pk-pk of what the line and the sine leave, seconds
};

// Fit t(n) = t0 + n T + A sin(2 pi f t(n) + phase) to one polarity's edges by least squares
SineFit sine_fit(const std::vector<double>& edges, double frequency);

extern const char* const sinefit_help;

bool is_sinefit_command(const std::string& command);

// Run one sinefit command line, figures to out and errors to err, returning the exit code
int run_sinefit(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace meas
