// Random jitter estimate from charge kicks and .noise
#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace meas {

extern const char* const noise_help;

bool is_noise_command(const std::string& command);

// Run one noise command line, figures to out and errors to err, returning the exit code
int run_noise(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

// Output edge shift for a kick at one point of a node's swing, in ps per fC
struct Sensitivity {
    std::string node;
    std::string transition;
    double at_ps;
    double loop;
    double direct;
};

// One device's noise current into a held node at one bias point, white in A^2/Hz and the 1/f coefficient in A^2
struct Source {
    std::string node;
    std::string transition;
    double at_ps;
    std::string device;
    std::string group;
    double white;
    double flicker;
};

struct Chain {
    double period_ps;
    double gprime;
    int stages;
    double f_lo;
    double f_hi;
};

struct Share {
    double white = 0;
    double flicker = 0;
    double loop = 0;
    double direct = 0;
};

struct Estimate {
    std::map<std::string, Share> groups;
    double total = 0;
    std::vector<double> frequency;
    std::map<std::string, std::vector<double>> psd;
};

// |N|^2 of the stage's own loop for noise that enters it, and |H|^2 of one later stage
double loop_shaping(double f, double gprime, double period_ps);
double hop_transfer(double f, double gprime, double period_ps);

// Timing variance at the last hop by group, in s^2, and its density on a log grid of points frequencies
Estimate estimate(const std::vector<Sensitivity>& sensitivities, const std::vector<Source>& sources, const Chain& chain,
                  int points = 4000);

struct EdgeTime {
    double time_ps;
    bool rising;
};

struct Kick {
    int id;
    std::string node;
    std::string transition;
    std::string point;
    double at_ps;
    double time_ps;
    double charge_fc;
    double scale;
};

struct Reference {
    double sout_rise_ps;
    double sout_fall_ps;
    double next_rise_ps;
    double next_fall_ps;
};

struct Readout {
    std::vector<Sensitivity> sensitivities;
    std::vector<Kick> kicks;
    std::vector<double> loop_shift_ps;
    std::vector<double> direct_shift_ps;
    double decay_rise = 0;
    double decay_fall = 0;
    int quiet_edges = 0;
    double settled_ps = 0;
    std::map<double, double> linearity;
};

// Loop and direct shifts of every kick against the unkicked edges of the reference
Readout read_kicks(const std::vector<EdgeTime>& sout, const std::vector<EdgeTime>& next, const Reference& reference,
                   const std::vector<Kick>& kicks, double period_ps);

}  // namespace meas
