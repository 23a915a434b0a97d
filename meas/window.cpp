// Window bench measurements
#include "window.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <sstream>

#include "measure.hpp"
#include "options.hpp"

namespace meas {

namespace {

constexpr double ps = 1e-12;

std::string ps_text(double seconds)
{
    std::ostringstream text;
    text << seconds / ps << " ps";
    return text.str();
}

// Edge n of in paired with edge n of the output of the same direction
struct Flight {
    double launch;
    double arrival;
};

std::vector<Flight> flights(const Trace& input, const Trace& output, double level, Edge edge, const std::string& name)
{
    const std::vector<double> launched = crossings(input, level, edge);
    const std::vector<double> arrived = crossings(output, level, edge);
    if (arrived.size() > launched.size() || launched.size() - arrived.size() > 2)
        throw Error(name + " has " + std::to_string(arrived.size()) + " edges for " +
                    std::to_string(launched.size()) + " input edges, an edge was lost or added");
    std::vector<Flight> result;
    for (std::size_t n = 0; n < arrived.size(); ++n) {
        if (!(arrived[n] > launched[n]))
            throw Error(name + " edge " + std::to_string(n + 1) + " arrives before it leaves");
        result.push_back({launched[n], arrived[n]});
    }
    return result;
}

double first_after(const std::vector<double>& times, double after)
{
    for (double time : times)
        if (time > after)
            return time;
    return std::numeric_limits<double>::infinity();
}

// Mean delay of the flights inside [begin, end), NaN when there is none
double held_mean(const std::vector<Flight>& list, double begin, double end, int& count)
{
    double sum = 0.0;
    count = 0;
    for (const Flight& flight : list)
        if (flight.launch >= begin && flight.arrival < end) {
            sum += flight.arrival - flight.launch;
            ++count;
        }
    return count ? sum / count : std::nan("");
}

double slope_at(const Trace& trace, double time)
{
    const double before = value_at(trace, time - 2 * ps);
    const double after = value_at(trace, time + 2 * ps);
    return (after - before) / (4 * ps);
}

// Split a table into the words of each row, skipping blank and comment lines
struct WordRow {
    std::vector<std::string> words;
    std::string where;
};

std::vector<WordRow> word_rows(const std::string& text, const std::string& origin)
{
    std::vector<WordRow> rows;
    std::istringstream lines(text);
    int row = 0;
    for (std::string line; std::getline(lines, line);) {
        ++row;
        std::istringstream stream(line);
        std::vector<std::string> words;
        for (std::string word; stream >> word;)
            words.push_back(word);
        if (!words.empty() && words[0][0] != '#')
            rows.push_back({words, origin + " row " + std::to_string(row)});
    }
    return rows;
}

// Read rows of a code and two numbers
struct CodeRow {
    int band;
    int fine;
    double first;
    double second;
    std::string where;
};

std::vector<CodeRow> parse_code_rows(const std::string& text, const std::string& origin, const std::string& columns)
{
    std::vector<CodeRow> rows;
    for (const auto& [words, where] : word_rows(text, origin)) {
        if (words.size() != 4)
            throw Error(where + ": " + columns + " expected");
        const double band = parse_number(words[0], where);
        const double fine = parse_number(words[1], where);
        if (band != std::floor(band) || band < 0 || band >= band_count || fine != std::floor(fine) || fine < 0 ||
            fine >= fine_count)
            throw Error(where + ": no such code");
        rows.push_back({static_cast<int>(band), static_cast<int>(fine), parse_number(words[2], where),
                        parse_number(words[3], where), where});
    }
    if (rows.empty())
        throw Error(origin + ": no code");
    return rows;
}

}  // namespace

std::vector<HeldCode> parse_held_codes(const std::string& text, const std::string& origin)
{
    std::vector<HeldCode> codes;
    for (const CodeRow& row : parse_code_rows(text, origin, "band fine begin_ps end_ps")) {
        const HeldCode code{row.band, row.fine, row.first * ps, row.second * ps};
        if (!(code.end > code.begin) || (!codes.empty() && code.begin < codes.back().end))
            throw Error(row.where + ": codes must follow each other in time");
        codes.push_back(code);
    }
    return codes;
}

std::vector<LineCode> sweep_codes(const Table& table, double vdd, const std::vector<HeldCode>& codes, double settle,
                                  double period)
{
    const double level = vdd / 2;
    const Trace input = table.trace("v(in)");
    const Trace win = table.trace("v(win)");
    const std::vector<Flight> rising = flights(input, win, level, Edge::rising, "win");
    const std::vector<Flight> falling = flights(input, win, level, Edge::falling, "win");
    const std::vector<double> winc_rising = crossings(table.trace("v(winc)"), level, Edge::rising);
    if (table.time().back() < codes.back().end - ps)
        throw Error("the run ends at " + ps_text(table.time().back()) + ", before the last code ends");

    std::vector<LineCode> result;
    for (const HeldCode& code : codes) {
        const double begin = code.begin + settle;
        int rise_count = 0;
        int fall_count = 0;
        const double rise = held_mean(rising, begin, code.end, rise_count);
        const double fall = held_mean(falling, begin, code.end, fall_count);

        // Take tau_c from falling win to the next rising winc
        double tauc_sum = 0.0;
        int tauc_count = 0;
        for (const Flight& flight : falling) {
            const double winc = first_after(winc_rising, flight.arrival);
            if (flight.launch >= begin && winc < code.end) {
                tauc_sum += winc - flight.arrival;
                ++tauc_count;
            }
        }
        if (!rise_count || !fall_count || !tauc_count)
            throw Error("band " + std::to_string(code.band) + " fine " + std::to_string(code.fine) +
                        " has no edge of each direction inside its hold after the settling time");
        result.push_back({code.band, code.fine, rise / ps, fall / ps, tauc_sum / tauc_count / ps, 0.0, period / ps});
    }
    return result;
}

double line_delay(const LineTable& table, int band, int fine, bool rising)
{
    if (table.has(band, fine))
        return rising ? table.at(band, fine).rise : table.at(band, fine).fall;
    int below = fine;
    while (below >= 0 && !table.has(band, below))
        --below;
    int above = fine;
    while (above < fine_count && !table.has(band, above))
        ++above;
    if (below < 0 || above >= fine_count)
        throw Error("band " + std::to_string(band) + " fine " + std::to_string(fine) +
                    " lies outside the measured codes of its band");
    const LineCode& low = table.at(band, below);
    const LineCode& high = table.at(band, above);
    const double from = rising ? low.rise : low.fall;
    const double to = rising ? high.rise : high.fall;
    return from + (to - from) * (fine - below) / (above - below);
}

StepFigures step_figures(const LineTable& table)
{
    StepFigures figures{0.0, std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity(), 0};
    for (const auto& [key, code] : table.codes()) {
        const auto [band, fine] = key;
        if (table.has(band, fine + 1)) {
            const LineCode& next = table.at(band, fine + 1);
            for (const double step : {next.rise - code.rise, next.fall - code.fall}) {
                figures.step_max = std::max(figures.step_max, step);
                figures.step_min = std::min(figures.step_min, step);
                ++figures.steps;
            }
        }
    }
    for (int band = 0; band + 1 < band_count; ++band) {
        if (!table.has(band, fine_count - 1) || !table.has(band + 1, 0))
            throw Error("band " + std::to_string(band) + " fine 31 or band " + std::to_string(band + 1) +
                        " fine 0 is missing from the line table");
        const LineCode& top = table.at(band, fine_count - 1);
        const LineCode& bottom = table.at(band + 1, 0);
        figures.band_overlap = std::min({figures.band_overlap, top.rise - bottom.rise, top.fall - bottom.fall});
    }
    if (!figures.steps)
        throw Error("the line table holds no two neighbouring fine codes");
    return figures;
}

std::vector<SourceLag> source_lags(const Table& table, double vdd, const std::vector<HeldCode>& codes, double settle)
{
    const double level = vdd / 2;
    const Trace drive = table.trace("v(drive)");
    const Trace input = table.trace("v(in)");
    if (table.time().back() < codes.back().end - ps)
        throw Error("the run ends at " + ps_text(table.time().back()) + ", before the last code ends");

    // Pair each drive edge with the first opposite edge of in before the next drive edge of its direction
    const auto lags_of = [&](Edge from, Edge to) {
        const std::vector<double> launched = crossings(drive, level, from);
        const std::vector<double> arrived = crossings(input, level, to);
        std::vector<Flight> result;
        for (std::size_t n = 0; n < launched.size(); ++n) {
            const double arrival = first_after(arrived, launched[n]);
            const double next = n + 1 < launched.size() ? launched[n + 1] : table.time().back();
            if (arrival < next)
                result.push_back({launched[n], arrival});
        }
        return result;
    };
    const std::vector<Flight> rising = lags_of(Edge::falling, Edge::rising);
    const std::vector<Flight> falling = lags_of(Edge::rising, Edge::falling);

    std::vector<SourceLag> result;
    for (const HeldCode& code : codes) {
        int rise_count = 0;
        int fall_count = 0;
        const double rise = held_mean(rising, code.begin + settle, code.end, rise_count);
        const double fall = held_mean(falling, code.begin + settle, code.end, fall_count);
        if (!rise_count || !fall_count)
            throw Error("band " + std::to_string(code.band) + " fine " + std::to_string(code.fine) +
                        " has no edge of in of each direction inside its hold after the settling time");
        result.push_back({code.band, code.fine, rise / ps, fall / ps});
    }
    return result;
}

std::vector<SourceLag> parse_source_lags(const std::string& text, const std::string& origin)
{
    std::vector<SourceLag> lags;
    for (const CodeRow& row : parse_code_rows(text, origin, "band fine lag_rise_ps lag_fall_ps"))
        lags.push_back({row.band, row.fine, row.first, row.second});
    return lags;
}

double rising_g_change(double d_rise, double d_fall, double sout_rise, double sout_fall, double slope_rise,
                       double slope_fall)
{
    // Solve the two half cycles of the stage's own loop against a fixed input
    // Rising sout lands at win + g(s), so its lag behind the input edge moves by (1 - g') of the window's move
    // plus its own delay change, and the falling half does the same one half cycle later.
    for (const double slope : {slope_rise, slope_fall})
        if (!(slope > 0 && slope < 1))
            throw Error("g' at the operating point must lie between 0 and 1");
    const double keep_rise = 1 - slope_rise;
    const double keep_fall = 1 - slope_fall;
    const double lag_rise =
        (keep_rise * keep_fall * d_rise + keep_rise * d_fall + keep_rise * sout_fall + sout_rise) /
        (1 - keep_rise * keep_fall);
    const double lag_fall = keep_fall * (lag_rise + d_rise) + sout_fall;
    return lag_rise - lag_fall - d_fall;
}

ErrorSteps error_steps(const LineTable& table, const std::vector<SourceLag>& lags, const std::vector<SurfCycle>& cycles,
                       double s_step, int band, double period, double offset, int cell_units)
{
    const Pick pick = pick_code(table, PickRule{period, offset, cell_units});
    if (pick.band != band)
        throw Error("the null at " + ps_text(period * ps) + " lies in band " + std::to_string(pick.band) + ", not band " +
                    std::to_string(band));
    for (int fine = 0; fine < fine_count; ++fine)
        if (!table.has(band, fine))
            throw Error("band " + std::to_string(band) + " fine " + std::to_string(fine) +
                        " is missing from the line table");
    std::map<int, SourceLag> lag_of;
    for (const SourceLag& lag : lags)
        if (lag.band == band && !lag_of.emplace(lag.fine, lag).second)
            throw Error("band " + std::to_string(band) + " fine " + std::to_string(lag.fine) + " has two source lags");
    if (static_cast<int>(lag_of.size()) != fine_count)
        throw Error("the source lags hold " + std::to_string(lag_of.size()) + " of the 32 codes of band " +
                    std::to_string(band));

    // Take g' of each sout edge where the stage sits at the null code
    // Over one period D_rise + D_fall + g_rise + g_fall = T, and at the null g_rise = tau_c + offset.
    const SurfCurve curve = resample(cycles, sweep_grid(cycles, s_step));
    const LineCode& null = table.at(band, pick.fine);
    const double g_rise = null.tauc + offset;
    const double g_fall = period - null.rise - null.fall - g_rise;
    ErrorSteps result{};
    result.null_fine = pick.fine;
    result.slope_rise =
        operating_point(curve.grid, curve.rise, slopes(curve.rise, curve.grid.s_step), g_rise, "rising").slope;
    result.slope_fall =
        operating_point(curve.grid, curve.fall, slopes(curve.fall, curve.grid.s_step), g_fall, "falling").slope;

    // Step each carry
    result.max = 0.0;
    result.min = std::numeric_limits<double>::infinity();
    double sum = 0.0;
    for (int fine = 0; fine + 1 < fine_count; ++fine) {
        const LineCode& low = table.at(band, fine);
        const LineCode& high = table.at(band, fine + 1);
        const double d_rise = high.rise - low.rise;
        const double d_fall = high.fall - low.fall;
        const double sout_rise = lag_of.at(fine + 1).rise - lag_of.at(fine).rise;
        const double sout_fall = lag_of.at(fine + 1).fall - lag_of.at(fine).fall;
        ErrorStep step{};
        step.fine = fine;
        step.line = -rising_g_change(d_rise, d_fall, 0.0, 0.0, result.slope_rise, result.slope_fall);
        step.sout = -rising_g_change(d_rise, d_fall, sout_rise, sout_fall, result.slope_rise, result.slope_fall) -
                    step.line;
        step.tauc = high.tauc - low.tauc;
        step.step = step.line + step.tauc + step.sout;
        if (!std::isfinite(step.step))
            throw Error("band " + std::to_string(band) + " fine " + std::to_string(fine) + " gives no finite step");
        // Rank carries by size, because a step that moves e backwards is as bad as a forward one
        if (std::abs(step.step) > result.max) {
            result.max = std::abs(step.step);
            result.worst_fine = fine;
        }
        result.min = std::min(result.min, step.step);
        sum += step.step;
        result.carries.push_back(step);
    }
    result.mean = sum / result.carries.size();
    return result;
}

double code_margin(double d_rise, double d_fall, const Bounds& rise, const Bounds& fall)
{
    const double margin_rise = std::min(d_rise - rise.low, rise.high - d_rise) / d_rise;
    const double margin_fall = std::min(d_fall - fall.low, fall.high - d_fall) / d_fall;
    return 100 * std::min(margin_rise, margin_fall);
}

SurfGrid sweep_grid(const std::vector<SurfCycle>& cycles, double s_step)
{
    if (!(s_step > 0))
        throw Error("the s step must be positive");
    const double first = std::max(cycles.front().s_rise, cycles.front().s_fall);
    const double last = std::min(cycles.back().s_rise, cycles.back().s_fall);
    const double s_min = std::ceil(first / s_step) * s_step;
    const double s_max = std::floor(last / s_step) * s_step;
    return {s_min, s_max, s_step};
}

std::vector<Sweep> load_sweeps(const std::string& path)
{
    std::vector<Sweep> sweeps;
    for (const auto& [words, where] : word_rows(read_text(path, "sweep list"), path)) {
        if (words.size() != 4)
            throw Error(where + ": band period_ps cycles_file rail_file expected");
        const double band = parse_number(words[0], where);
        const double period = parse_number(words[1], where);
        if (band != std::floor(band) || band < 0 || band >= band_count)
            throw Error(where + ": no such band");
        if (!(period > 0))
            throw Error(where + ": the period must be positive");
        for (const Sweep& sweep : sweeps)
            if (sweep.band == band && std::abs(sweep.period - period) < 1e-3)
                throw Error(where + ": band " + words[0] + " is swept twice at " + words[1] + " ps");
        Sweep sweep{static_cast<int>(band), period, load_cycles(words[2]), load_rails(words[3]), words[2]};
        match_rails(sweep.cycles, sweep.rails, words[3]);
        sweeps.push_back(std::move(sweep));
    }
    if (sweeps.empty())
        throw Error(path + ": no sweep");
    return sweeps;
}

namespace {

// Swept curves of one sweep and its rail distances on one grid
struct SweepCurves {
    SurfCurve g;
    SurfCurve rail;
    std::vector<double> rise_slope;
    std::vector<double> fall_slope;
};

SweepCurves curves_of(const Sweep& sweep, double s_step)
{
    match_rails(sweep.cycles, sweep.rails, sweep.origin);
    const SurfGrid grid = sweep_grid(sweep.cycles, s_step);
    SweepCurves curves{resample(sweep.cycles, grid), resample(sweep.rails, grid), {}, {}};
    curves.rise_slope = slopes(curves.g.rise, s_step);
    curves.fall_slope = slopes(curves.g.fall, s_step);
    return curves;
}

// Deepest s from which every grid point up to top finishes, -infinity when the sweep's low end still does
double finish_end(const SurfGrid& grid, const SurfCurve& rail, int top)
{
    const auto finishes = [&](int k) { return rail.rise[k] <= rail_limit_pct && rail.fall[k] <= rail_limit_pct; };
    if (!finishes(top))
        throw Error("held sout edges at the interval's late end (s = " + ps_text(grid.s(top) * ps) +
                    ") stay more than 5 % of vdd from the rail");
    int k = top;
    while (k > 0 && finishes(k - 1))
        --k;
    if (k == 0)
        return -std::numeric_limits<double>::infinity();

    // Interpolate where each polarity that fails below passes the limit, and keep the shallower
    double end = -std::numeric_limits<double>::infinity();
    for (const std::vector<double>* gap : {&rail.rise, &rail.fall})
        if ((*gap)[k - 1] > rail_limit_pct)
            end = std::max(end, grid.s(k) - (rail_limit_pct - (*gap)[k]) / ((*gap)[k - 1] - (*gap)[k]) * grid.s_step);
    return end;
}

}  // namespace

SweepBounds sweep_bounds(const Sweep& sweep, double s_step, double period)
{
    const SweepCurves curves = curves_of(sweep, s_step);
    const SurfGrid& grid = curves.g.grid;

    // Take the longest run of grid points where the worse slope of the two polarities is at most 0.5
    // The null (g = tau_c + offset) is not the starting point, because at a slow corner it can lie outside.
    std::vector<double> worst;
    for (std::size_t k = 0; k < curves.rise_slope.size(); ++k)
        worst.push_back(std::max(curves.rise_slope[k], curves.fall_slope[k]));
    int best_start = -1;
    int best_length = 0;
    for (int k = 0, start = 0; k <= static_cast<int>(worst.size()); ++k) {
        if (k < static_cast<int>(worst.size()) && worst[k] <= surf_slope_limit)
            continue;
        if (k - start > best_length) {
            best_length = k - start;
            best_start = start;
        }
        start = k + 1;
    }
    if (best_length < 2)
        throw Error("g' of the sweep " + sweep.origin + " is nowhere at or under 0.5 for two grid points");

    // Interpolate the ends of the run
    const int top = best_start + best_length - 1;
    if (top == grid.points() - 1)
        throw Error("the surfing interval runs past the high end of the sweep " + sweep.origin);
    SweepBounds bounds{};
    bounds.sweep_period = sweep.period;
    bounds.s_high = grid.s(top) + (surf_slope_limit - worst[top]) / (worst[top + 1] - worst[top]) * grid.s_step;
    double slope_low = -std::numeric_limits<double>::infinity();
    if (best_start > 0)
        slope_low = grid.s(best_start) - (surf_slope_limit - worst[best_start]) /
                                             (worst[best_start - 1] - worst[best_start]) * grid.s_step;

    // Move the deep end up to where held edges still finish
    // The walk starts at the late end, because a heavy sout can stop finishing above the middle of the slope's run.
    const double finish_low = finish_end(grid, curves.rail, top);
    if (!std::isfinite(slope_low) && !std::isfinite(finish_low))
        throw Error("the surfing interval runs past the low end of the sweep " + sweep.origin);
    bounds.finish_low = finish_low > slope_low;
    bounds.s_low = std::max(slope_low, finish_low);

    // Bound each line polarity by the sout edge that its window edge releases
    const double half = period / 2;
    bounds.fall = {half - grid_value(grid, curves.g.rise, bounds.s_high),
                   half - grid_value(grid, curves.g.rise, bounds.s_low)};
    bounds.rise = {half - grid_value(grid, curves.g.fall, bounds.s_high),
                   half - grid_value(grid, curves.g.fall, bounds.s_low)};
    return bounds;
}

RailGaps operating_gaps(const Sweep& sweep, double s_step, double period, double d_rise, double d_fall)
{
    const SweepCurves curves = curves_of(sweep, s_step);
    const SurfGrid& grid = curves.g.grid;
    const auto gap_at = [&](const std::vector<double>& g, const std::vector<double>& slope,
                            const std::vector<double>& gap, double target, const std::string& polarity) {
        try {
            return grid_value(grid, gap, operating_point(grid, g, slope, target, polarity).s);
        } catch (const Error& error) {
            throw Error("the operating arrival at " + ps_text(period * ps) + " lies outside the sweep " +
                        sweep.origin + ": " + error.what());
        }
    };
    return {gap_at(curves.g.rise, curves.rise_slope, curves.rail.rise, period / 2 - d_fall, "rising"),
            gap_at(curves.g.fall, curves.fall_slope, curves.rail.fall, period / 2 - d_rise, "falling")};
}

std::vector<const Sweep*> sweeps_for(const std::vector<Sweep>& sweeps, int band, double period, bool& own)
{
    std::vector<const Sweep*> result;
    for (const Sweep& sweep : sweeps)
        if (sweep.band == band && std::abs(sweep.period - period) < 1e-3)
            result.push_back(&sweep);
    own = !result.empty();
    if (own)
        return result;
    for (const Sweep& sweep : sweeps)
        if (sweep.band == band)
            result.push_back(&sweep);
    return result;
}

namespace {

// Tighter bound of each end over the sweeps
void combine(const std::vector<SweepBounds>& list, Bounds& rise, Bounds& fall)
{
    rise = {-std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity()};
    fall = rise;
    for (const SweepBounds& bounds : list) {
        rise = {std::max(rise.low, bounds.rise.low), std::min(rise.high, bounds.rise.high)};
        fall = {std::max(fall.low, bounds.fall.low), std::min(fall.high, bounds.fall.high)};
    }
}

double margin_of(const LineTable& table, int band, int fine, const Bounds& rise, const Bounds& fall)
{
    return code_margin(line_delay(table, band, fine, true), line_delay(table, band, fine, false), rise, fall);
}

// Code of a band nearest the null, the lower one on a tie, or -1 when the band's range does not reach it
int band_null(const LineTable& table, int band, double period, double offset)
{
    if (predicted_error(table, band, 0, period) < offset ||
        predicted_error(table, band, fine_count - 1, period) > offset)
        return -1;
    int nearest = 0;
    for (int fine = 1; fine < fine_count; ++fine)
        if (std::abs(predicted_error(table, band, fine, period) - offset) <
            std::abs(predicted_error(table, band, nearest, period) - offset))
            nearest = fine;
    return nearest;
}

}  // namespace

WindowPoint window_point(const LineTable& table, const std::vector<Sweep>& sweeps, double s_step, double period,
                         double offset, int cell_units)
{
    const Pick pick = pick_code(table, PickRule{period, offset, cell_units});
    WindowPoint point{};
    point.period = period;
    point.band = pick.band;
    point.null_fine = pick.fine;

    // Read the bounds of every sweep that applies
    const std::vector<const Sweep*> used = sweeps_for(sweeps, pick.band, period, point.own_sweep);
    if (used.empty())
        throw Error("no g(s) sweep of band " + std::to_string(pick.band) + ", which " + ps_text(period * ps) + " uses");
    for (const Sweep* sweep : used)
        point.sweeps.push_back(sweep_bounds(*sweep, s_step, period));
    combine(point.sweeps, point.rise, point.fall);

    // Choose the best code on the tighter bounds
    point.best_margin = -std::numeric_limits<double>::infinity();
    for (int fine = 0; fine < fine_count; ++fine) {
        const double margin = margin_of(table, pick.band, fine, point.rise, point.fall);
        if (margin > point.best_margin) {
            point.best_margin = margin;
            point.best_fine = fine;
        }
    }
    point.null_margin = margin_of(table, pick.band, pick.fine, point.rise, point.fall);

    // Read the swing at the best code on each sweep, the worse kept
    point.gap_rise = -std::numeric_limits<double>::infinity();
    point.gap_fall = point.gap_rise;
    for (std::size_t k = 0; k < used.size(); ++k) {
        const RailGaps gaps =
            operating_gaps(*used[k], s_step, period, line_delay(table, pick.band, point.best_fine, true),
                           line_delay(table, pick.band, point.best_fine, false));
        point.sweeps[k].gap_rise = gaps.rise;
        point.sweeps[k].gap_fall = gaps.fall;
        point.gap_rise = std::max(point.gap_rise, point.sweeps[k].gap_rise);
        point.gap_fall = std::max(point.gap_fall, point.sweeps[k].gap_fall);
    }

    // Read the null of each adjacent band that reaches the same D
    for (const int band : {pick.band - 1, pick.band + 1}) {
        if (band < 0 || band >= band_count)
            continue;
        const int fine = band_null(table, band, period, offset);
        if (fine < 0)
            continue;
        OtherSide other{band, fine, false, 0.0, {}};
        bool own = false;
        std::vector<SweepBounds> list;
        for (const Sweep* sweep : sweeps_for(sweeps, band, period, own)) {
            list.push_back(sweep_bounds(*sweep, s_step, period));
            other.sweep_periods.push_back(sweep->period);
        }
        if (!list.empty()) {
            Bounds rise{}, fall{};
            combine(list, rise, fall);
            other.read = true;
            other.margin = margin_of(table, band, fine, rise, fall);
        }
        point.others.push_back(other);
    }
    return point;
}

namespace {

// Crossings of one answered cycle, in s
struct CycleEdges {
    double in_rise;
    double in_fall;
    double win_rise;
    double win_fall;
    double sout_rise;
    double sout_fall;
};

std::vector<CycleEdges> answered_cycles(const Table& table, double vdd, int cycles, double stop, int& dropped)
{
    const double level = vdd / 2;
    if (table.time().back() < stop - ps)
        throw Error("the run ends at " + ps_text(table.time().back()) + ", before " + ps_text(stop));
    const auto in_rise = crossings(table.trace("v(in)"), level, Edge::rising);
    const auto in_fall = crossings(table.trace("v(in)"), level, Edge::falling);
    const auto win_rise = crossings(table.trace("v(win)"), level, Edge::rising);
    const auto win_fall = crossings(table.trace("v(win)"), level, Edge::falling);
    const auto sout_rise = crossings(table.trace("v(sout)"), level, Edge::rising);
    const auto sout_fall = crossings(table.trace("v(sout)"), level, Edge::falling);
    const std::size_t count = static_cast<std::size_t>(cycles);
    for (const auto* list : {&in_rise, &in_fall, &win_rise, &win_fall})
        if (list->size() != count)
            throw Error("in and win need " + std::to_string(cycles) + " crossings of each direction, one has " +
                        std::to_string(list->size()));

    // Answer each input edge with the first sout edge after it and before the next input edge of its direction
    const auto answer = [&](const std::vector<double>& input, const std::vector<double>& output, std::size_t k) {
        const double until = k + 1 < input.size() ? input[k + 1] : table.time().back();
        for (double time : output)
            if (time > input[k] && time < until)
                return time;
        return std::nan("");
    };

    std::vector<CycleEdges> result;
    dropped = 0;
    for (std::size_t k = 0; k < count; ++k) {
        const double fall = answer(in_rise, sout_fall, k);
        const double rise = answer(in_fall, sout_rise, k);
        if (std::isnan(fall) || std::isnan(rise)) {
            if (!result.empty())
                throw Error("sout lost an edge at cycle " + std::to_string(k + 1) + ", after the early end of the sweep");
            ++dropped;
            continue;
        }
        result.push_back({in_rise[k], in_fall[k], win_rise[k], win_fall[k], rise, fall});
    }
    if (result.size() < 10)
        throw Error("fewer than ten cycles answered by sout");
    return result;
}

}  // namespace

std::vector<SurfCycle> sweep_pairs(const Table& table, double vdd, int cycles, double stop, int& dropped)
{
    std::vector<SurfCycle> result;
    for (const CycleEdges& edges : answered_cycles(table, vdd, cycles, stop, dropped))
        result.push_back({(edges.in_fall - edges.win_fall) / ps, (edges.sout_rise - edges.win_fall) / ps,
                          (edges.in_rise - edges.win_rise) / ps, (edges.sout_fall - edges.win_rise) / ps});
    return result;
}

std::vector<RailCycle> sweep_rails(const Table& table, double vdd, int cycles, double stop, int& dropped)
{
    const std::vector<CycleEdges> edges = answered_cycles(table, vdd, cycles, stop, dropped);
    const Trace sout = table.trace("v(sout)");
    const std::vector<double> input = all_crossings(table.trace("v(in)"), vdd / 2);
    const std::vector<double>& time = table.time();

    // Take sout's highest or lowest value from its crossing to the next input crossing
    const auto extreme = [&](double from, bool highest) {
        const double to = std::min(first_after(input, from), time.back());
        double value = value_at(sout, to);
        for (auto at = std::upper_bound(time.begin(), time.end(), from); at != time.end() && *at < to; ++at) {
            const double sample = sout.value[at - time.begin()];
            value = highest ? std::max(value, sample) : std::min(value, sample);
        }
        return value;
    };

    std::vector<RailCycle> result;
    for (const CycleEdges& edge : edges)
        result.push_back({(edge.in_fall - edge.win_fall) / ps, 100 * (vdd - extreme(edge.sout_rise, true)) / vdd,
                          (edge.in_rise - edge.win_rise) / ps, 100 * extreme(edge.sout_fall, false) / vdd});
    return result;
}

Decisions comparator_flip(const Table& table, double vdd, const std::string& data, const std::string& clock,
                          const std::string& outa, const std::string& outb, double period, double from)
{
    const double level = vdd / 2;
    const Trace data_trace = table.trace(data);
    const Trace clock_trace = table.trace(clock);
    const Trace a = table.trace(outa);
    const Trace b = table.trace(outb);
    const std::vector<double> data_rising = crossings(data_trace, level, Edge::rising);
    const double end = table.time().back();

    struct Cycle {
        FlipPoint point;
        double data_time;
        double clock_time;
    };
    std::vector<Cycle> cycles;
    for (double edge : crossings(clock_trace, level, Edge::rising)) {
        const double read = edge + period / 4;
        if (edge < from || read > end)
            continue;
        double nearest = std::numeric_limits<double>::infinity();
        for (double time : data_rising)
            if (std::abs(time - edge) < std::abs(nearest - edge))
                nearest = time;
        if (!(std::abs(nearest - edge) < period / 2))
            continue;
        const double va = value_at(a, read);
        const double vb = value_at(b, read);
        if ((va > level) == (vb > level))
            throw Error("the comparator has not decided " + ps_text(period / 4) + " after the " + clock +
                        " edge at " + ps_text(edge));
        cycles.push_back({{(nearest - edge) / ps, vb < level}, nearest, edge});
    }
    if (cycles.size() < 2)
        throw Error("fewer than two decisions after " + ps_text(from));

    // Place the flip midway between the lowest e read late and the highest e read early
    // Near the flip a decision can follow the previous one, so the two may overlap by a few tenths of a ps.
    Decisions result{};
    double lowest_late = std::numeric_limits<double>::infinity();
    double highest_early = -std::numeric_limits<double>::infinity();
    for (const Cycle& cycle : cycles) {
        result.points.push_back(cycle.point);
        if (cycle.point.late)
            lowest_late = std::min(lowest_late, cycle.point.offset);
        else
            highest_early = std::max(highest_early, cycle.point.offset);
    }
    if (!std::isfinite(lowest_late) || !std::isfinite(highest_early))
        throw Error("the decisions never change over e from " + ps_text(cycles.front().point.offset * ps) + " on");
    if (highest_early - lowest_late > flip_overlap_limit)
        throw Error("early and late decisions overlap over more than 2 ps of e");
    result.flip = (lowest_late + highest_early) / 2;
    result.gap = lowest_late - highest_early;
    for (const Cycle& cycle : cycles)
        if (cycle.point.late != (cycle.point.offset > result.flip))
            ++result.against;
    std::size_t nearest = 0;
    for (std::size_t k = 0; k < cycles.size(); ++k)
        if (std::abs(cycles[k].point.offset - result.flip) < std::abs(cycles[nearest].point.offset - result.flip))
            nearest = k;
    result.data_slope = slope_at(data_trace, cycles[nearest].data_time);
    result.clock_slope = slope_at(clock_trace, cycles[nearest].clock_time);
    return result;
}

EdgeBalance edge_balance(const Table& table, double vdd, const std::string& input, const std::string& output,
                         double from, double to)
{
    const double level = vdd / 2;
    const std::vector<double> in = all_crossings(table.trace(input), level);
    const std::vector<double> out = all_crossings(table.trace(output), level);
    const double first_in = first_after(in, from);
    const double first_out = first_after(out, first_in);
    if (!std::isfinite(first_out))
        throw Error(output + " has no edge after the first " + input + " edge past " + ps_text(from));

    // Shift the output span by the steady delay at its start, which the bench gives again at its end
    const double delay = first_out - first_in;
    if (!(to > from) || table.time().back() < to + delay)
        throw Error("the counted span must end before the run does, less the stage delay of " + ps_text(delay));
    EdgeBalance balance{0, 0};
    for (double time : in)
        if (time >= from && time < to)
            ++balance.in;
    for (double time : out)
        if (time >= from + delay - 1 * ps && time < to + delay - 1 * ps)
            ++balance.out;
    if (balance.in < 4)
        throw Error(input + " has fewer than four edges from " + ps_text(from) + " to " + ps_text(to));
    return balance;
}

FarDelays far_delays(const Table& table, double vdd, const std::string& input, const std::string& output,
                     double from, double to)
{
    const double level = vdd / 2;
    const Trace in = table.trace(input);
    const Trace out = table.trace(output);
    if (!(to > from) || table.time().back() < to)
        throw Error("the span of input edges must end before the run does");
    const std::vector<double> in_all = all_crossings(in, level);
    FarDelays result{};
    for (const Edge edge : {Edge::rising, Edge::falling}) {
        const std::vector<double> arrivals = crossings(out, level, edge);
        FarDelays::Direction& direction = edge == Edge::rising ? result.rise : result.fall;
        direction.least = std::numeric_limits<double>::infinity();
        direction.largest = -std::numeric_limits<double>::infinity();
        double sum = 0.0;
        for (const double launch : crossings(in, level, edge)) {
            if (launch < from || launch >= to)
                continue;
            const double arrival = first_after(arrivals, launch);
            const double next = std::min(first_after(in_all, launch), table.time().back());
            if (!(arrival < next))
                throw Error(output + " does not follow the " + input + " edge at " + ps_text(launch) +
                            " before the next one");
            const double delay = (arrival - launch) / ps;
            sum += delay;
            direction.least = std::min(direction.least, delay);
            direction.largest = std::max(direction.largest, delay);
            ++direction.count;
        }
        if (!direction.count)
            throw Error(input + " has no " + (edge == Edge::rising ? "rising" : "falling") + " edge from " +
                        ps_text(from) + " to " + ps_text(to));
        direction.mean = sum / direction.count;
    }
    return result;
}

}  // namespace meas

// Window bench commands
#include <cstdarg>
#include <cstdio>
#include <functional>
#include <map>
#include <set>

namespace meas {

const char* const window_help_text = R"(
Window bench commands:
  linesweep  delays of every code held in turn in one delay line run
  gsweep     g(s) of every cycle of a surfing sweep
  railgap    distance of sout from its rail after every held edge of a surfing sweep
  steps      largest and smallest fine step and the band overlap of a line table
  window     surfing bounds, best and null code margins at each period
  compflip   detector flip from the comparator's own outputs on every clock edge
  spread     offset statistics over the mismatch seeds with |mean| + 3 sigma
  edgecount  input edges less output edges through one stage
  fardelay   delay of each direction from one node to a later node that follows it
  soutlag    lag of the line's input from its source inverter at every held code
  errorsteps step of the detector error over every fine carry of one band

linesweep (every option required):
  --table FILE, --vdd V  wrdata table with v(in), v(win) and v(winc)
  --codes FILE        rows `band fine begin_ps end_ps`, each code held in turn
  --settle-ps S       edges leaving before begin + S are not used
  --period-ps T       clock period, written to the clock column
 Edge n of in is paired with edge n of win of the same direction, and a code
 takes the mean delay of the edges that leave after begin + S and reach win
 before its end, per direction. tau_c runs from a falling win to the next
 rising winc. Prints rows `band fine d_rise_ps d_fall_ps tauc_ps 0 T` in the
 format of line_codes.dat (power is not measured, so it reads 0). It fails when
 win has more edges than in or two fewer, or a code has no clean edge of a
 direction.

gsweep (every option required):
  --table FILE, --vdd V  table with v(in), v(win) and v(sout)
  --cycles N          swept cycles, one edge of each direction on in and win each
  --stop-ps S         end time of the run
 Like gcycles, but sout's answer to each input edge is the first sout edge of
 the opposite direction after it and before the next input edge of the same
 direction. A cycle in which sout does not cross vdd/2 (a runt, where the input
 comes so early that the weak path can't finish) is dropped, which is allowed
 only for the first cycles of the sweep. Prints their count as a `#` line and
 one row per kept cycle, `cycle s_rise g_rise s_fall g_fall` in ps.

steps:
  --table FILE        line table, every band end present
 step_max_ps and step_min_ps are the largest and smallest one-unit step of
 either direction between fine codes measured next to each other, and
 band_overlap_ps the least D(b, 31) - D(b+1, 0) over adjacent bands and both
 directions.

railgap (every option required):
  --table FILE, --vdd V, --cycles N, --stop-ps S   as for gsweep
 The cycles are paired as gsweep pairs them, so the rows match g_cycles.dat.
 A rising sout edge's distance from its rail is vdd less the highest sout from
 its vdd/2 crossing to the next crossing of in (either direction), and a
 falling edge's is the lowest sout over the same span, both in % of vdd. It is
 negative where sout passes the rail. The last rising edge, which no input edge
 follows, is read to the end of the run. Prints rows `cycle s_rise
 gap_rise_pct s_fall gap_fall_pct` (rail.dat).

window (every option required):
  --table FILE        line table with every band end and any other codes
  --sweeps FILE       rows `band period_ps cycles_file rail_file`, one per g(s)
                      sweep, the period being the clock it was made at
  --s-step PS         grid step of the resampled g(s)
  --periods-ps LIST   clock periods
  --offset-ps O       detector offset
  --cell-units U      units of one coarse cell
 At each period the band in use and its null code come from the pick rule. A
 period that has a sweep of its own band made at it reads its bounds from that
 sweep alone, and any other period reads every sweep of its band and keeps the
 tighter bound at each end, which is the worse margin at every code.
 On one sweep the surfing interval [s_lo, s_hi] starts from the longest run of
 the grid where the larger g' of the two sout edges stays at or under 0.5. Its
 deep end s_lo is then raised to the deepest arrival from which every arrival
 up to the run's late end brings both sout edges within 5 % of vdd of their rails
 (railgap), where that lies higher. Both ends are interpolated between grid
 points, and each sweep's line names the condition that set s_lo (slope or
 finish). A line edge of each direction is bounded by the sout edge that its
 window edge releases (a falling line edge by rising sout): D_lo = T/2 -
 g(s_hi), D_hi = T/2 - g(s_lo). The margin of a code is the nearer bound's
 distance as % of D, the worse direction kept, and D is linear in fine between
 the measured codes of the band. The null code's margin is negative when D at
 the null lies outside the bounds.
 At the best code rising sout operates where g_rise(s) = T/2 - D_fall and
 falling sout where g_fall(s) = T/2 - D_rise, and sout's rail distance there is
 read on every sweep used, the worse kept. Where an adjacent band's code range
 also reaches the null (its predicted error passes the offset between fine 0
 and 31), the margin of that band's code nearest the null is read on that
 band's sweeps, or the line says the band has no sweep.
 Prints per period a `#` line with the band, the null and best codes with their
 margins, the bounds and the swing at the best code, then a `#` line for each
 sweep read and each other band's null. Then margin_pct (the best code's margin,
 worst over periods), null_margin_pct (the null code's, worst over periods),
 null_margin_overlap_pct (the other bands' null codes, worst over those read,
 or a `#` line saying none was read) and sout_rail_gap_pct (worst over periods
 and both edges, % of vdd). It fails when the best code's operating arrival
 lies outside a sweep, the interval runs past either end of a sweep, held
 edges at the run's late end do not finish, or a rail file does not match its
 sweep.

compflip (every option required unless marked optional):
  --table FILE, --vdd V
  --data COL, --clock COL   detector data and clock
  --outa COL, --outb COL    comparator outputs
  --period-ps T       clock period
  --from-ps T0        optional, clock edges before T0 are ignored
 e is the rising data crossing nearest each rising clock crossing (within T/2)
 less that clock crossing, and a clock edge with no such data edge is skipped. The decision is read T/4 after the clock edge: late
 when outb is below vdd/2 and outa above it. It fails when both sides are on
 the same side of vdd/2. offset_ps is midway between the lowest e read late and
 the highest e read early, and flip_gap_ps is the first less the second
 (negative when the two overlap, as when a decision follows the one before it).
 The decisions on the wrong side of offset_ps are counted. It fails when no
 decision or every decision reads late, or the overlap exceeds 2 ps.
 data_slope_mv_ps and clock_slope_mv_ps are the slopes at the crossings of the
 decision nearest the flip.

spread:
  --values FILE       one offset a row in ps, one row per seed
 Prints offset_mean_ps, offset_sigma_ps (sample deviation) and
 offset_3sigma_ps = |mean| + 3 sigma.

edgecount (every option required):
  --table FILE, --vdd V, --input COL, --output COL
  --from-ps T0, --to-ps T1   span of the counted input edges
 Both directions are counted. The output span is the input span shifted by the
 delay from the first input edge after T0 to the next output edge. Prints
 edges_in, edges_out and edges_lost = edges_in - edges_out.

fardelay (every option required):
  --table FILE, --vdd V, --input COL, --output COL
  --from-ps T0, --to-ps T1   span of the input edges used
 Each input edge is paired with the first output edge of the same direction
 after it, which must come before the next input edge of either direction.
 Prints far_rise_ps and far_fall_ps, the mean delay of each input direction,
 with the count, least and largest delay as `#` lines. It fails when a
 direction has no edge in the span or an edge has no answer in time.

soutlag (every option required):
  --table FILE, --vdd V  wrdata table of the line run with v(drive) and v(in)
  --codes FILE        rows `band fine begin_ps end_ps`, each code held in turn
  --settle-ps S       edges leaving before begin + S are not used
 The source inverter turns drive into in, which carries the line's share on
 sout. Each drive edge is paired with the first opposite edge of in before the
 next drive edge of its direction. Prints rows `band fine lag_rise_ps
 lag_fall_ps`, the mean lag per direction of in. It fails when a code has no
 such edge of each direction.

errorsteps (every option required):
  --table FILE        line table holding every fine code of the band
  --lags FILE         soutlag rows of every fine code of the band
  --cycles FILE       g_cycles.dat of the band's g(s) sweep
  --s-step PS         grid step of the resampled g(s)
  --band B            band in use at the period
  --period-ps T, --offset-ps O, --cell-units U   pick rule of the null
 e is rising sout less rising winc. Against a fixed input the stage settles
 with D_rise + D_fall + g_rise + g_fall = T, and g' of each sout edge sets how
 a change of D or of sout's own delay splits between g_rise and g_fall. g' is
 read from the sweep where g_rise = tau_c + O and g_fall = T - D_rise -
 D_fall - g_rise at the null code. A carry's step is the fall of e from fine k
 to k + 1: the part of D (line), the change of tau_c, and the part of the
 change of the source lag of in (sout), which stands for the change of sout's
 delay under the code's share on it. Prints every carry as `#` lines, then
 error_step_min_ps, error_step_mean_ps, error_step_max_ps (the largest size of
 a step, either sign) and the worst carry.
 It fails when the null lies in another band, a code or its lag is missing, or
 g' at an operating point is not between 0 and 1.
)";

namespace {

using WindowOptions = Options;

const std::map<std::string, std::set<std::string>> window_options = {
    {"linesweep", {"table", "vdd", "codes", "settle-ps", "period-ps"}},
    {"gsweep", {"table", "vdd", "cycles", "stop-ps"}},
    {"railgap", {"table", "vdd", "cycles", "stop-ps"}},
    {"steps", {"table"}},
    {"window", {"table", "sweeps", "s-step", "periods-ps", "offset-ps", "cell-units"}},
    {"compflip", {"table", "vdd", "data", "clock", "outa", "outb", "period-ps", "from-ps"}},
    {"spread", {"values"}},
    {"edgecount", {"table", "vdd", "input", "output", "from-ps", "to-ps"}},
    {"fardelay", {"table", "vdd", "input", "output", "from-ps", "to-ps"}},
    {"soutlag", {"table", "vdd", "codes", "settle-ps"}},
    {"errorsteps", {"table", "lags", "cycles", "s-step", "band", "period-ps", "offset-ps", "cell-units"}},
};

const std::set<std::string> window_optional = {"from-ps"};

WindowOptions window_parse(const std::vector<std::string>& arguments)
{
    const std::set<std::string>& allowed = window_options.at(arguments[0]);
    const WindowOptions options = parse_options(arguments, allowed);
    for (const std::string& key : allowed)
        if (!options.count(key) && !window_optional.count(key))
            throw Error("missing option --" + key);
    return options;
}

double window_number(const WindowOptions& options, const std::string& key)
{
    return parse_number(options.at(key), "--" + key);
}

double window_positive(const WindowOptions& options, const std::string& key)
{
    const double value = window_number(options, key);
    if (!(value > 0))
        throw Error("--" + key + " must be positive");
    return value;
}

void print(std::vector<std::string>& lines, const std::string& name, double value, int digits = 3)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    lines.push_back(name + " = " + text);
}

void linesweep(const WindowOptions& options, std::vector<std::string>& lines)
{
    const Table table = Table::load(options.at("table"));
    const double vdd = window_positive(options, "vdd");
    const auto codes = parse_held_codes(read_text(options.at("codes"), "code schedule"), options.at("codes"));
    const double period = window_positive(options, "period-ps");
    for (const LineCode& code :
         sweep_codes(table, vdd, codes, window_number(options, "settle-ps") * ps, period * ps)) {
        char text[128];
        std::snprintf(text, sizeof text, "%d %d %.3f %.3f %.3f 0 %g", code.band, code.fine, code.rise, code.fall,
                      code.tauc, code.clock);
        lines.push_back(text);
    }
}

// Read a sweep's table and pass its options to one of the per-cycle readers
template <typename Reader>
auto read_sweep(const WindowOptions& options, Reader reader, int& dropped)
{
    const Table table = Table::load(options.at("table"));
    const double cycles = window_positive(options, "cycles");
    if (cycles != std::floor(cycles))
        throw Error("--cycles must be a whole number");
    return reader(table, window_positive(options, "vdd"), static_cast<int>(cycles),
                  window_positive(options, "stop-ps") * ps, dropped);
}

void gsweep(const WindowOptions& options, std::vector<std::string>& lines)
{
    int dropped = 0;
    const auto pairs = read_sweep(options, sweep_pairs, dropped);
    lines.push_back("# early cycles without a full sout swing = " + std::to_string(dropped));
    int cycle = dropped;
    for (const SurfCycle& pair : pairs) {
        char text[128];
        std::snprintf(text, sizeof text, "%d %.4f %.4f %.4f %.4f", ++cycle, pair.s_rise, pair.g_rise, pair.s_fall,
                      pair.g_fall);
        lines.push_back(text);
    }
}

void railgap(const WindowOptions& options, std::vector<std::string>& lines)
{
    int dropped = 0;
    const auto rails = read_sweep(options, sweep_rails, dropped);
    lines.push_back("# early cycles without a full sout swing = " + std::to_string(dropped));
    lines.push_back("# cycle s_rise gap_rise_pct s_fall gap_fall_pct");
    int cycle = dropped;
    for (const RailCycle& rail : rails) {
        char text[128];
        std::snprintf(text, sizeof text, "%d %.4f %.3f %.4f %.3f", ++cycle, rail.s_rise, rail.gap_rise, rail.s_fall,
                      rail.gap_fall);
        lines.push_back(text);
    }
}

void steps(const WindowOptions& options, std::vector<std::string>& lines)
{
    const StepFigures figures = step_figures(LineTable::load(options.at("table")));
    lines.push_back("# steps = " + std::to_string(figures.steps));
    print(lines, "step_max_ps", figures.step_max);
    print(lines, "step_min_ps", figures.step_min);
    print(lines, "band_overlap_ps", figures.band_overlap);
}

std::string format(const char* pattern, ...)
{
    char text[400];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

std::string period_list(const std::vector<double>& periods)
{
    std::string text;
    for (std::size_t k = 0; k < periods.size(); ++k)
        text += (k ? (k + 1 == periods.size() ? " and " : ", ") : "") + format("%g", periods[k]);
    return text + " ps";
}

void window(const WindowOptions& options, std::vector<std::string>& lines)
{
    const LineTable table = LineTable::load(options.at("table"));
    const double step = window_positive(options, "s-step");
    const double offset = window_number(options, "offset-ps");
    const double units = window_number(options, "cell-units");
    if (units != 16 && units != 24)
        throw Error("--cell-units must be 16 or 24");
    const std::vector<Sweep> sweeps = load_sweeps(options.at("sweeps"));

    double margin = std::numeric_limits<double>::infinity();
    double null_margin = margin;
    double overlap_margin = margin;
    double rail_gap = -margin;
    int overlaps = 0;
    for (const std::string& item : split_list(options.at("periods-ps"), "--periods-ps")) {
        const double period = parse_number(item, "--periods-ps");
        if (!(period > 0))
            throw Error("--periods-ps must be positive");
        const WindowPoint point = window_point(table, sweeps, step, period, offset, static_cast<int>(units));
        lines.push_back(format("# period %g ps: band %d, null fine %d (%.1f %%), best fine %d (%.1f %%), D_rise %.1f "
                               "to %.1f ps, D_fall %.1f to %.1f ps, sout %.1f %% (rising) and %.1f %% (falling) "
                               "from the rail at the best code",
                               period, point.band, point.null_fine, point.null_margin, point.best_fine,
                               point.best_margin, point.rise.low, point.rise.high, point.fall.low, point.fall.high,
                               point.gap_rise, point.gap_fall));
        for (const SweepBounds& bounds : point.sweeps)
            lines.push_back(format("#   bounds from %s sweep at %g ps: s %.1f (%s) to %.1f ps, D_rise %.1f to %.1f ps, "
                                   "D_fall %.1f to %.1f ps, sout at the best code %.1f %% (rising) and %.1f %% "
                                   "(falling) from the rail",
                                   point.own_sweep ? "its own" : "the", bounds.sweep_period, bounds.s_low,
                                   bounds.finish_low ? "finish" : "slope", bounds.s_high, bounds.rise.low,
                                   bounds.rise.high, bounds.fall.low, bounds.fall.high, bounds.gap_rise,
                                   bounds.gap_fall));
        for (const OtherSide& other : point.others) {
            if (other.read) {
                const bool several = other.sweep_periods.size() > 1;
                lines.push_back(format("#   null in band %d too: fine %d (%.1f %%), read on the sweep%s at %s",
                                       other.band, other.fine, other.margin, several ? "s" : "",
                                       period_list(other.sweep_periods).c_str()));
                overlap_margin = std::min(overlap_margin, other.margin);
                ++overlaps;
            } else {
                lines.push_back(format("#   null in band %d too: fine %d, not read, band %d has no sweep at this "
                                       "corner",
                                       other.band, other.fine, other.band));
            }
        }
        margin = std::min(margin, point.best_margin);
        null_margin = std::min(null_margin, point.null_margin);
        rail_gap = std::max({rail_gap, point.gap_rise, point.gap_fall});
    }
    print(lines, "margin_pct", margin, 2);
    print(lines, "null_margin_pct", null_margin, 2);
    if (overlaps)
        print(lines, "null_margin_overlap_pct", overlap_margin, 2);
    else
        lines.push_back("# null_margin_overlap_pct not given, no null of another band could be read");
    print(lines, "sout_rail_gap_pct", rail_gap, 2);
}

void compflip(const WindowOptions& options, std::vector<std::string>& lines)
{
    const Table table = Table::load(options.at("table"));
    const double from = options.count("from-ps") ? window_number(options, "from-ps") * ps : 0.0;
    const Decisions decisions =
        comparator_flip(table, window_positive(options, "vdd"), options.at("data"), options.at("clock"),
                        options.at("outa"), options.at("outb"), window_positive(options, "period-ps") * ps, from);
    lines.push_back("# decisions = " + std::to_string(decisions.points.size()));
    lines.push_back("# decisions_across_the_flip = " + std::to_string(decisions.against));
    print(lines, "offset_ps", decisions.flip);
    print(lines, "flip_gap_ps", decisions.gap);
    print(lines, "data_slope_mv_ps", decisions.data_slope * 1e3 * ps, 2);
    print(lines, "clock_slope_mv_ps", decisions.clock_slope * 1e3 * ps, 2);
}

void spread(const WindowOptions& options, std::vector<std::string>& lines)
{
    const auto values = load_values(options.at("values"));
    const SeedStatistics statistics = seed_statistics(values);
    lines.push_back("# seeds = " + std::to_string(values.size()));
    print(lines, "offset_mean_ps", statistics.mean);
    print(lines, "offset_sigma_ps", statistics.sigma);
    print(lines, "offset_3sigma_ps", std::abs(statistics.mean) + 3 * statistics.sigma);
}

void edgecount(const WindowOptions& options, std::vector<std::string>& lines)
{
    const Table table = Table::load(options.at("table"));
    const EdgeBalance balance =
        edge_balance(table, window_positive(options, "vdd"), options.at("input"), options.at("output"),
                     window_number(options, "from-ps") * ps, window_number(options, "to-ps") * ps);
    lines.push_back("edges_in = " + std::to_string(balance.in));
    lines.push_back("edges_out = " + std::to_string(balance.out));
    lines.push_back("edges_lost = " + std::to_string(balance.in - balance.out));
}

void fardelay(const WindowOptions& options, std::vector<std::string>& lines)
{
    const Table table = Table::load(options.at("table"));
    const FarDelays delays =
        far_delays(table, window_positive(options, "vdd"), options.at("input"), options.at("output"),
                   window_number(options, "from-ps") * ps, window_number(options, "to-ps") * ps);
    for (const auto& [name, direction] : {std::pair{"rise", delays.rise}, std::pair{"fall", delays.fall}}) {
        lines.push_back("# far_" + std::string(name) + "_edges = " + std::to_string(direction.count));
        print(lines, "# far_" + std::string(name) + "_least_ps", direction.least);
        print(lines, "# far_" + std::string(name) + "_largest_ps", direction.largest);
    }
    print(lines, "far_rise_ps", delays.rise.mean);
    print(lines, "far_fall_ps", delays.fall.mean);
}

void soutlag(const WindowOptions& options, std::vector<std::string>& lines)
{
    const Table table = Table::load(options.at("table"));
    const auto codes = parse_held_codes(read_text(options.at("codes"), "code schedule"), options.at("codes"));
    lines.push_back("# band fine lag_rise_ps lag_fall_ps");
    for (const SourceLag& lag :
         source_lags(table, window_positive(options, "vdd"), codes, window_number(options, "settle-ps") * ps)) {
        char text[96];
        std::snprintf(text, sizeof text, "%d %d %.3f %.3f", lag.band, lag.fine, lag.rise, lag.fall);
        lines.push_back(text);
    }
}

void errorsteps(const WindowOptions& options, std::vector<std::string>& lines)
{
    const double band = window_number(options, "band");
    if (band != std::floor(band) || band < 0 || band >= band_count)
        throw Error("--band must be a band number");
    const double units = window_number(options, "cell-units");
    if (units != 16 && units != 24)
        throw Error("--cell-units must be 16 or 24");
    const ErrorSteps steps = error_steps(
        LineTable::load(options.at("table")),
        parse_source_lags(read_text(options.at("lags"), "source lags"), options.at("lags")),
        load_cycles(options.at("cycles")), window_positive(options, "s-step"), static_cast<int>(band),
        window_positive(options, "period-ps"), window_number(options, "offset-ps"), static_cast<int>(units));
    char text[160];
    std::snprintf(text, sizeof text, "# band %d, null fine %d, g' %.3f (rising sout) and %.3f (falling sout)",
                  static_cast<int>(band), steps.null_fine, steps.slope_rise, steps.slope_fall);
    lines.push_back(text);
    lines.push_back("# carry  line_ps  tauc_ps  sout_ps  step_ps");
    for (const ErrorStep& step : steps.carries) {
        std::snprintf(text, sizeof text, "# %2d-%-2d %8.3f %8.3f %8.3f %8.3f", step.fine, step.fine + 1, step.line,
                      step.tauc, step.sout, step.step);
        lines.push_back(text);
    }
    print(lines, "error_step_min_ps", steps.min);
    print(lines, "error_step_mean_ps", steps.mean);
    print(lines, "error_step_max_ps", steps.max);
    lines.push_back("error_step_worst_carry = " + std::to_string(steps.worst_fine) + " to " +
                    std::to_string(steps.worst_fine + 1));
}

}  // namespace

bool is_window_command(const std::string& command)
{
    return window_options.count(command) > 0;
}

int run_window_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    const std::map<std::string, std::function<void(const WindowOptions&, std::vector<std::string>&)>> actions = {
        {"linesweep", linesweep}, {"gsweep", gsweep},       {"railgap", railgap},   {"steps", steps},
        {"window", window},       {"compflip", compflip},   {"spread", spread},     {"edgecount", edgecount},
        {"fardelay", fardelay},   {"soutlag", soutlag},     {"errorsteps", errorsteps},
    };
    return print_lines(out, err, [&] {
        std::vector<std::string> lines;
        actions.at(arguments[0])(window_parse(arguments), lines);
        return lines;
    });
}

}  // namespace meas
