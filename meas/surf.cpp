// Surfing curve g(s)
#include "surf.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace meas {

namespace {

std::string ps_text(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

// Five numbers of one row, the cycle number first
std::vector<double> parse_row(const std::string& line, const std::string& where, const std::string& columns)
{
    std::istringstream words(line);
    std::vector<double> values;
    for (std::string word; words >> word;)
        values.push_back(parse_number(word, where));
    if (values.size() != 5)
        throw Error(where + " has " + std::to_string(values.size()) + " values, 5 expected (" + columns + ")");
    return values;
}

// Rows of a per-cycle table, blank and comment lines skipped
template <typename Row>
std::vector<Row> parse_rows(const std::string& text, const std::string& origin, const std::string& columns)
{
    std::vector<Row> rows;
    std::istringstream lines(text);
    int row = 0;
    for (std::string line; std::getline(lines, line);) {
        ++row;
        const auto start = line.find_first_not_of(" \t\r");
        if (start == std::string::npos || line[start] == '#')
            continue;
        const std::vector<double> values = parse_row(line, origin + " row " + std::to_string(row), columns);
        rows.push_back({values[1], values[2], values[3], values[4]});
    }
    if (rows.size() < 2)
        throw Error(origin + ": fewer than two cycles");
    return rows;
}

// Refuse arrivals that do not rise, since the first bracketing pair would then be ambiguous
void require_rising(const std::vector<double>& s, const std::string& name)
{
    for (std::size_t j = 1; j < s.size(); ++j)
        if (!(s[j] > s[j - 1]))
            throw Error(name + " does not rise at cycle " + std::to_string(j + 1));
}

double resample_at(const std::vector<double>& s, const std::vector<double>& g, double x)
{
    for (std::size_t j = 0; j + 1 < s.size(); ++j)
        if (s[j] <= x && x <= s[j + 1])
            return g[j] + (g[j + 1] - g[j]) * (x - s[j]) / (s[j + 1] - s[j]);
    throw Error("s = " + ps_text(x) + " ps is outside the measured arrivals");
}

std::vector<double> resample(const std::vector<double>& s, const std::vector<double>& g, const SurfGrid& grid)
{
    std::vector<double> result;
    for (int k = 0; k < grid.points(); ++k)
        result.push_back(resample_at(s, g, grid.s(k)));
    return result;
}

int nearest_point(const SurfGrid& grid, double s)
{
    return std::clamp(static_cast<int>((s - grid.s_min) / grid.s_step + 0.5), 0, grid.points() - 1);
}

}  // namespace

std::vector<SurfCycle> load_cycles(const std::string& path)
{
    return parse_cycles(read_text(path, "cycle table"), path);
}

std::vector<SurfCycle> parse_cycles(const std::string& text, const std::string& origin)
{
    return parse_rows<SurfCycle>(text, origin, "cycle s_rise g_rise s_fall g_fall");
}

std::vector<RailCycle> load_rails(const std::string& path)
{
    return parse_rails(read_text(path, "rail table"), path);
}

std::vector<RailCycle> parse_rails(const std::string& text, const std::string& origin)
{
    return parse_rows<RailCycle>(text, origin, "cycle s_rise gap_rise_pct s_fall gap_fall_pct");
}

void match_rails(const std::vector<SurfCycle>& cycles, const std::vector<RailCycle>& rails, const std::string& origin)
{
    if (rails.size() != cycles.size())
        throw Error(origin + " has " + std::to_string(rails.size()) + " cycles, its sweep " +
                    std::to_string(cycles.size()));
    for (std::size_t j = 0; j < rails.size(); ++j)
        if (std::abs(rails[j].s_rise - cycles[j].s_rise) > 1e-3 || std::abs(rails[j].s_fall - cycles[j].s_fall) > 1e-3)
            throw Error(origin + " cycle " + std::to_string(j + 1) + " has another s than its sweep");
}

int SurfGrid::points() const
{
    return static_cast<int>((s_max - s_min) / s_step + 0.5) + 1;
}

double SurfGrid::s(int k) const
{
    return s_min + k * s_step;
}

SurfCurve resample(const std::vector<SurfCycle>& cycles, const SurfGrid& grid)
{
    if (!(grid.s_step > 0) || !(grid.s_max > grid.s_min) || grid.points() < 3)
        throw Error("the s grid needs s-step > 0 and at least three points from s-min to s-max");

    // Split the polarities
    std::vector<double> s_rise, g_rise, s_fall, g_fall;
    for (const SurfCycle& cycle : cycles) {
        s_rise.push_back(cycle.s_rise);
        g_rise.push_back(cycle.g_rise);
        s_fall.push_back(cycle.s_fall);
        g_fall.push_back(cycle.g_fall);
    }
    require_rising(s_rise, "s_rise");
    require_rising(s_fall, "s_fall");

    return {grid, resample(s_rise, g_rise, grid), resample(s_fall, g_fall, grid)};
}

SurfCurve resample(const std::vector<RailCycle>& rails, const SurfGrid& grid)
{
    std::vector<SurfCycle> cycles;
    for (const RailCycle& rail : rails)
        cycles.push_back({rail.s_rise, rail.gap_rise, rail.s_fall, rail.gap_fall});
    return resample(cycles, grid);
}

void write_curve(const SurfCurve& curve, const std::string& path)
{
    std::ofstream out(path);
    if (!out)
        throw Error("cannot write " + path);
    out << "# s_ps g_rise_ps g_fall_ps\n";
    char text[96];
    for (int k = 0; k < curve.grid.points(); ++k) {
        std::snprintf(text, sizeof text, "%g %.3f %.3f\n", curve.grid.s(k), curve.rise[k], curve.fall[k]);
        out << text;
    }
    if (!out)
        throw Error("cannot write " + path);
}

std::vector<double> slopes(const std::vector<double>& g, double step)
{
    const int count = static_cast<int>(g.size());
    std::vector<double> result;
    for (int k = 0; k < count; ++k) {
        const int left = k > 0 ? k - 1 : k;
        const int right = k < count - 1 ? k + 1 : k;
        result.push_back((g[right] - g[left]) / ((right - left) * step));
    }
    return result;
}

double grid_value(const SurfGrid& grid, const std::vector<double>& g, double s)
{
    const int k = std::clamp(static_cast<int>((s - grid.s_min) / grid.s_step), 0, grid.points() - 2);
    const double fraction = (s - grid.s(k)) / grid.s_step;
    return g[k] + (g[k + 1] - g[k]) * fraction;
}

Interval surf_interval(const SurfGrid& grid, const std::vector<double>& slope, double s)
{
    const int last = grid.points() - 1;
    const int start = nearest_point(grid, s);
    if (slope[start] > surf_slope_limit)
        throw Error("g' is above 0.5 at the operating point s = " + ps_text(s) + " ps");

    // Walk down to the last point at or under the limit
    int k = start;
    while (k > 0 && slope[k - 1] <= surf_slope_limit)
        --k;
    if (k == 0)
        throw Error("the surfing interval runs past the low end of the sweep");
    const double low = grid.s_min + (k - (surf_slope_limit - slope[k]) / (slope[k - 1] - slope[k])) * grid.s_step;

    // Walk up the same way
    k = start;
    while (k < last && slope[k + 1] <= surf_slope_limit)
        ++k;
    if (k == last)
        throw Error("the surfing interval runs past the high end of the sweep");
    const double high = grid.s_min + (k + (surf_slope_limit - slope[k]) / (slope[k + 1] - slope[k])) * grid.s_step;
    return {low, high};
}

OperatingPoint operating_point(const SurfGrid& grid, const std::vector<double>& g, const std::vector<double>& slope,
                               double g_op, const std::string& polarity)
{
    for (int k = 0; k + 1 < grid.points(); ++k)
        if (g[k] <= g_op && g_op < g[k + 1]) {
            const double fraction = (g_op - g[k]) / (g[k + 1] - g[k]);
            return {grid.s_min + (k + fraction) * grid.s_step, slope[k] + (slope[k + 1] - slope[k]) * fraction};
        }
    throw Error("g never reaches " + ps_text(g_op) + " ps for sout " + polarity);
}

SurfFigures surf_figures(const SurfCurve& curve, double g_op)
{
    const SurfGrid& grid = curve.grid;
    const std::vector<double> rise_slope = slopes(curve.rise, grid.s_step);
    const std::vector<double> fall_slope = slopes(curve.fall, grid.s_step);
    std::vector<double> worst_slope;
    for (std::size_t k = 0; k < rise_slope.size(); ++k)
        worst_slope.push_back(std::max(rise_slope[k], fall_slope[k]));

    // Place the operating point of each polarity
    const OperatingPoint rise = operating_point(grid, curve.rise, rise_slope, g_op, "rising");
    const OperatingPoint fall = operating_point(grid, curve.fall, fall_slope, g_op, "falling");
    SurfFigures figures{};
    figures.slope_rise = rise.slope;
    figures.slope_fall = fall.slope;
    figures.s_op = (rise.s + fall.s) / 2;

    // Take the shared interval from the worse slope, and the window it leaves in g
    const Interval shared = surf_interval(grid, worst_slope, figures.s_op);
    figures.s_low = shared.low;
    figures.s_high = shared.high;
    figures.g_low = std::max(grid_value(grid, curve.rise, shared.low), grid_value(grid, curve.fall, shared.low));
    figures.g_high = std::min(grid_value(grid, curve.rise, shared.high), grid_value(grid, curve.fall, shared.high));

    // Measure each polarity over its own interval
    const Interval rise_interval = surf_interval(grid, rise_slope, rise.s);
    const Interval fall_interval = surf_interval(grid, fall_slope, fall.s);
    figures.window_rise = grid_value(grid, curve.rise, rise_interval.high) - grid_value(grid, curve.rise, rise_interval.low);
    figures.window_fall = grid_value(grid, curve.fall, fall_interval.high) - grid_value(grid, curve.fall, fall_interval.low);

    // Check that the sweep starts where the weak path alone drives sout
    if (rise_slope.front() < weak_slope || fall_slope.front() < weak_slope)
        throw Error("the sweep does not reach the weak path alone (g' under 0.9 at s-min)");
    figures.weak = std::max(curve.rise.front(), curve.fall.front()) - grid.s_min;
    return figures;
}

}  // namespace meas
