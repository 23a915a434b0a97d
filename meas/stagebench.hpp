// Stage bench measurements
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace meas {

// Detector error and line delay of a short run at one held code
struct Probe {
    bool kept;
    bool settled;
    double error;
    double ratio;
    double error_pp;
    double d_rise;
    double d_fall;
    double tauc;
};

Probe probe(const std::vector<double>& sout_rising, const std::vector<double>& sout_falling,
            const std::vector<double>& win_rising, const std::vector<double>& win_falling,
            const std::vector<double>& winc_rising, double period, std::size_t cycles);

// Slope g' at which one surfing stage passes input jitter with the given gain
double surfing_slope(double gain, double jitter_to_clock);

// Gain of one surfing stage with slope g' at the given jitter to clock frequency ratio
double surfing_gain(double slope, double jitter_to_clock);

// Straight-line residual pk-pk of the edge time differences, edges paired in order
double difference_residual(const std::vector<double>& edges, const std::vector<double>& reference);

// Duty cycle of the whole cycles between the first and last rising edge, as a fraction
double duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling);

// Mean, sample deviation and the larger distance of mean +- 3 sigma from a centre
struct Spread {
    double mean;
    double sigma;
    double error_3sigma;
    double error_3sigma_se;  // standard error of mean + 3 sigma for normal samples
};

Spread spread(const std::vector<double>& values, double centre);

extern const char* const stagebench_help;

// Run a stage bench command; false when the command is not one of them
bool run_stagebench(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err, int& code);

}  // namespace meas
