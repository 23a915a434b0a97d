// Window bench measurements
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "codes.hpp"
#include "surf.hpp"
#include "table.hpp"

namespace meas {

// One code of a line sweep, held from begin to end (s)
struct HeldCode {
    int band;
    int fine;
    double begin;
    double end;
};

std::vector<HeldCode> parse_held_codes(const std::string& text, const std::string& origin);

// Delays of every held code from edges that start after begin + settle and reach win and winc before end
std::vector<LineCode> sweep_codes(const Table& table, double vdd, const std::vector<HeldCode>& codes, double settle,
                                  double period);

// Lag of in from the source inverter's input at each held code, per direction of in, in ps
struct SourceLag {
    int band;
    int fine;
    double rise;
    double fall;
};

std::vector<SourceLag> source_lags(const Table& table, double vdd, const std::vector<HeldCode>& codes, double settle);
std::vector<SourceLag> parse_source_lags(const std::string& text, const std::string& origin);

// Step of the detector error e (rising sout less rising winc) over one fine carry, in ps
// Each part is the fall of e that it causes, so a step is positive when e falls as the code rises.
struct ErrorStep {
    int fine;
    double line;
    double tauc;
    double sout;
    double step;
};

struct ErrorSteps {
    std::vector<ErrorStep> carries;
    double max;
    double mean;
    double min;
    int worst_fine;
    int null_fine;
    double slope_rise;
    double slope_fall;
};

// Change of g of rising sout in the stage's steady state, from the changes of D and of sout's own delay
double rising_g_change(double d_rise, double d_fall, double sout_rise, double sout_fall, double slope_rise,
                       double slope_fall);

// period in ps
ErrorSteps error_steps(const LineTable& table, const std::vector<SourceLag>& lags, const std::vector<SurfCycle>& cycles,
                       double s_step, int band, double period, double offset, int cell_units);

// Step and overlap over the measured codes, in ps
struct StepFigures {
    double step_max;
    double step_min;
    double band_overlap;
    int steps;
};

StepFigures step_figures(const LineTable& table);

// Delay of either polarity at any fine code, linear between the measured codes of the band
double line_delay(const LineTable& table, int band, int fine, bool rising);

// Surfing bounds on D of one polarity of the line edge at one period
struct Bounds {
    double low;
    double high;
};

// Margin of one code, the nearer bound's distance as % of D, the worse polarity kept
double code_margin(double d_rise, double d_fall, const Bounds& rise, const Bounds& fall);

// One g(s) sweep of a band, made at the null code of one clock period (ps)
struct Sweep {
    int band;
    double period;
    std::vector<SurfCycle> cycles;
    std::vector<RailCycle> rails;
    std::string origin;
};

// Rows `band period_ps cycles_file rail_file`, each sweep's files loaded and matched
std::vector<Sweep> load_sweeps(const std::string& path);

// Interval and bounds that one sweep gives at one period, with sout's rail distance at the best code in % of vdd
struct SweepBounds {
    double sweep_period;
    double s_low;
    double s_high;
    bool finish_low;
    Bounds rise;
    Bounds fall;
    double gap_rise;
    double gap_fall;
};

// The interval's deep end is the larger of the end where g' passes 0.5 and the deepest arrival from which every
// arrival up to the interval's late end brings both sout edges within rail_limit_pct of their rails
SweepBounds sweep_bounds(const Sweep& sweep, double s_step, double period);

// sout's rail distance at the arrivals where the stage holds D_rise and D_fall at a period, in % of vdd
struct RailGaps {
    double rise;
    double fall;
};

RailGaps operating_gaps(const Sweep& sweep, double s_step, double period, double d_rise, double d_fall);

// Sweeps that give a band's bounds at a period: the one made at that period, or else every sweep of the band
std::vector<const Sweep*> sweeps_for(const std::vector<Sweep>& sweeps, int band, double period, bool& own);

// Null code of an adjacent band whose code range reaches the held null
struct OtherSide {
    int band;
    int fine;
    bool read;
    double margin;
    std::vector<double> sweep_periods;
};

struct WindowPoint {
    double period;
    int band;
    int null_fine;
    int best_fine;
    double best_margin;
    double null_margin;
    Bounds rise;
    Bounds fall;
    double gap_rise;
    double gap_fall;
    bool own_sweep;
    std::vector<SweepBounds> sweeps;
    std::vector<OtherSide> others;
};

// Bounds, best code, null code and the swing at the best code at one period
// A period read on two sweeps keeps the tighter bound of each, which is the worse of the two margins at every code.
WindowPoint window_point(const LineTable& table, const std::vector<Sweep>& sweeps, double s_step, double period,
                         double offset, int cell_units);

// s and g of every swept cycle that sout answers, the early cycles that it does not answer dropped
std::vector<SurfCycle> sweep_pairs(const Table& table, double vdd, int cycles, double stop, int& dropped);

// Rail distance of every cycle that sweep_pairs keeps, from sout's extreme between its crossing and the next input
// crossing (the end of the run for the last rising sout edge)
std::vector<RailCycle> sweep_rails(const Table& table, double vdd, int cycles, double stop, int& dropped);

// Grid inside the swept arrivals of both polarities
SurfGrid sweep_grid(const std::vector<SurfCycle>& cycles, double s_step);

// Detector decisions read from the comparator outputs on every clock rising edge
struct Decisions {
    std::vector<FlipPoint> points;
    double data_slope;
    double clock_slope;
    double flip;
    double gap;
    int against;
};

constexpr double flip_overlap_limit = 2.0;

Decisions comparator_flip(const Table& table, double vdd, const std::string& data, const std::string& clock,
                          const std::string& outa, const std::string& outb, double period, double from);

// Edge count through one stage, the output window shifted by the stage's delay
struct EdgeBalance {
    int in;
    int out;
};

EdgeBalance edge_balance(const Table& table, double vdd, const std::string& input, const std::string& output,
                         double from, double to);

// Delay from each input edge to the next output edge of the same direction, per input direction, in ps
struct FarDelays {
    struct Direction {
        double mean;
        double least;
        double largest;
        int count;
    };
    Direction rise;
    Direction fall;
};

FarDelays far_delays(const Table& table, double vdd, const std::string& input, const std::string& output,
                     double from, double to);

}  // namespace meas

namespace meas {

// Window bench commands, run apart from the main command table
bool is_window_command(const std::string& command);
int run_window_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

extern const char* const window_help_text;

}  // namespace meas
