// Surfing curve g(s)
#pragma once

#include <string>
#include <vector>

#include "table.hpp"

namespace meas {

// One swept cycle, in ps, rise and fall naming the sout edge
struct SurfCycle {
    double s_rise;
    double g_rise;
    double s_fall;
    double g_fall;
};

std::vector<SurfCycle> load_cycles(const std::string& path);
std::vector<SurfCycle> parse_cycles(const std::string& text, const std::string& origin);

// Distance of each held sout edge from its rail before the next input edge, in % of vdd
struct RailCycle {
    double s_rise;
    double gap_rise;
    double s_fall;
    double gap_fall;
};

// A held edge finishes when it comes this close to its rail
constexpr double rail_limit_pct = 5.0;

std::vector<RailCycle> load_rails(const std::string& path);
std::vector<RailCycle> parse_rails(const std::string& text, const std::string& origin);

// Refuse a rail table that was not read from the same sweep as the cycles
void match_rails(const std::vector<SurfCycle>& cycles, const std::vector<RailCycle>& rails, const std::string& origin);

// Table grid s = s_min + k s_step
struct SurfGrid {
    double s_min;
    double s_max;
    double s_step;

    int points() const;
    double s(int k) const;
};

struct SurfCurve {
    SurfGrid grid;
    std::vector<double> rise;
    std::vector<double> fall;
};

SurfCurve resample(const std::vector<SurfCycle>& cycles, const SurfGrid& grid);

// Rail distances on the grid, rise and fall naming the sout edge
SurfCurve resample(const std::vector<RailCycle>& rails, const SurfGrid& grid);
void write_curve(const SurfCurve& curve, const std::string& path);

// Central difference, one-sided at the two ends
std::vector<double> slopes(const std::vector<double>& g, double step);

// g linear between grid points, the end cells extended
double grid_value(const SurfGrid& grid, const std::vector<double>& g, double s);

// Surfing interval where g' <= 0.5 around s, ends interpolated between grid points
constexpr double surf_slope_limit = 0.5;
constexpr double weak_slope = 0.9;

struct Interval {
    double low;
    double high;
};

Interval surf_interval(const SurfGrid& grid, const std::vector<double>& slope, double s);

struct OperatingPoint {
    double s;
    double slope;
};

OperatingPoint operating_point(const SurfGrid& grid, const std::vector<double>& g, const std::vector<double>& slope,
                               double g_op, const std::string& polarity);

struct SurfFigures {
    double slope_rise;
    double slope_fall;
    double s_op;
    double s_low;
    double s_high;
    double g_low;
    double g_high;
    double window_rise;
    double window_fall;
    double weak;
};

SurfFigures surf_figures(const SurfCurve& curve, double g_op);

}  // namespace meas
