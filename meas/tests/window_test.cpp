// Window bench measurement tests
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "check.hpp"
#include "commands.hpp"
#include "window.hpp"

#include <unistd.h>

using namespace meas;

namespace {

constexpr double ps = 1e-12;
constexpr double vdd = 0.7;

// Edges as (crossing time, rising), each a linear ramp of the given width
struct Signal {
    std::vector<std::pair<double, bool>> edges;
    double ramp = 10 * ps;
    bool start_high = false;

    double at(double time) const
    {
        double value = start_high ? vdd : 0.0;
        for (const auto& [edge, rising] : edges) {
            const double from = rising ? 0.0 : vdd;
            const double to = rising ? vdd : 0.0;
            if (time >= edge + ramp / 2)
                value = to;
            else if (time > edge - ramp / 2)
                return from + (to - from) * (time - edge + ramp / 2) / ramp;
            else
                break;
        }
        return value;
    }
};

Signal clock_of(const std::vector<double>& rising, const std::vector<double>& falling, double ramp = 10 * ps)
{
    Signal signal;
    signal.ramp = ramp;
    for (double edge : rising)
        signal.edges.push_back({edge, true});
    for (double edge : falling)
        signal.edges.push_back({edge, false});
    std::sort(signal.edges.begin(), signal.edges.end());
    signal.start_high = !signal.edges.empty() && !signal.edges.front().second;
    return signal;
}

// Straight segments through (time, value) points, held flat outside them
struct Pwl {
    std::vector<std::pair<double, double>> points;

    double at(double time) const
    {
        if (time <= points.front().first)
            return points.front().second;
        for (std::size_t k = 1; k < points.size(); ++k)
            if (time <= points[k].first) {
                const auto& [t0, v0] = points[k - 1];
                const auto& [t1, v1] = points[k];
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0);
            }
        return points.back().second;
    }
};

using Column = std::pair<std::string, std::function<double(double)>>;

// Table sampled every 0.5 ps
Table table_of(const std::vector<Column>& columns, double end)
{
    std::ostringstream text;
    text << " time";
    for (const auto& column : columns)
        text << ' ' << column.first;
    text << '\n';
    char number[40];
    for (int k = 0; k * 0.5 * ps <= end + 1e-18; ++k) {
        const double time = k * 0.5 * ps;
        std::snprintf(number, sizeof number, " %.12e", time);
        text << number;
        for (const auto& column : columns) {
            std::snprintf(number, sizeof number, " %.12e", column.second(time));
            text << number;
        }
        text << '\n';
    }
    return Table::parse(text.str(), "test table");
}

Table table_of(const std::vector<std::pair<std::string, Signal>>& signals, double end)
{
    std::vector<Column> columns;
    for (const auto& [name, signal] : signals)
        columns.push_back({name, [signal](double time) { return signal.at(time); }});
    return table_of(columns, end);
}

// Input at 4 GHz and its line output with a delay per code and direction
struct LineCase {
    Signal in;
    Signal win;
    Signal winc;
};

LineCase line_case(const std::vector<double>& delay_rise, const std::vector<double>& delay_fall, double hold,
                   int cycles)
{
    std::vector<double> in_rise, in_fall, win_rise, win_fall, winc_rise, winc_fall;
    for (int k = 0; k < cycles; ++k) {
        const double rise = 62.5 * ps + k * 250 * ps;
        const double fall = rise + 125 * ps;
        const std::size_t code_rise = static_cast<std::size_t>(rise / hold);
        const std::size_t code_fall = static_cast<std::size_t>(fall / hold);
        in_rise.push_back(rise);
        in_fall.push_back(fall);
        win_rise.push_back(rise + delay_rise.at(std::min(code_rise, delay_rise.size() - 1)));
        win_fall.push_back(fall + delay_fall.at(std::min(code_fall, delay_fall.size() - 1)));
        winc_rise.push_back(win_fall.back() + 15 * ps);
        winc_fall.push_back(win_rise.back() + 15 * ps);
    }
    return {clock_of(in_rise, in_fall), clock_of(win_rise, win_fall), clock_of(winc_rise, winc_fall)};
}

void test_linesweep()
{
    const double hold = 500 * ps;
    const LineCase line = line_case({60 * ps, 80 * ps}, {70 * ps, 95 * ps}, hold, 4);
    const Table table = table_of({{"v(in)", line.in}, {"v(win)", line.win}, {"v(winc)", line.winc}}, 1000 * ps);
    const auto codes = parse_held_codes("1 3 0 500\n1 4 500 1000\n", "codes");
    const auto result = sweep_codes(table, vdd, codes, 100 * ps, 250 * ps);
    check("linesweep gives one row a code", result.size() == 2);
    check_near("linesweep d_rise of the first code", result.at(0).rise, 60, 0.01);
    check_near("linesweep d_fall of the first code", result.at(0).fall, 70, 0.01);
    check_near("linesweep d_rise of the second code", result.at(1).rise, 80, 0.01);
    check_near("linesweep d_fall of the second code", result.at(1).fall, 95, 0.01);
    check_near("linesweep tau_c", result.at(1).tauc, 15, 0.01);
    check("linesweep keeps band and fine", result.at(1).band == 1 && result.at(1).fine == 4);

    // Lose one win pulse
    LineCase lost = line;
    lost.win.edges.erase(lost.win.edges.begin() + 2, lost.win.edges.begin() + 4);
    const Table lost_table =
        table_of({{"v(in)", lost.in}, {"v(win)", lost.win}, {"v(winc)", lost.winc}}, 1000 * ps);
    check_throws("linesweep refuses a lost edge", [&] { sweep_codes(lost_table, vdd, codes, 100 * ps, 250 * ps); });
    check_throws("linesweep refuses a code past the run",
                 [&] { sweep_codes(table, vdd, parse_held_codes("1 3 0 1500\n", "codes"), 100 * ps, 250 * ps); });
    check_throws("linesweep refuses a code with no clean edge",
                 [&] { sweep_codes(table, vdd, parse_held_codes("1 3 0 120\n1 4 120 1000\n", "codes"), 100 * ps,
                                   250 * ps); });
    check_throws("held codes refuse a garbled row", [] { parse_held_codes("1 x 0 500\n", "codes"); });
    check_throws("held codes refuse a band past 7", [] { parse_held_codes("8 0 0 500\n", "codes"); });
    check_throws("held codes refuse overlapping holds", [] { parse_held_codes("1 0 0 500\n1 1 400 900\n", "codes"); });
}

// Surfing sweep of 12 cycles, s = -20 + k ps, sout falling 10 + 0.5 k and rising 12 + 0.3 k ps after win
Table sweep_table(int silent_cycle)
{
    std::vector<double> in_rise, in_fall, win_rise, win_fall, sout_rise, sout_fall;
    for (int k = 0; k < 12; ++k) {
        const double rise = 300 * ps + k * 250 * ps;
        const double fall = rise + 125 * ps;
        const double s = (-20 + k) * ps;
        win_rise.push_back(rise);
        win_fall.push_back(fall);
        in_rise.push_back(rise + s);
        in_fall.push_back(fall + s);
        if (k != silent_cycle) {
            sout_fall.push_back(rise + (10 + 0.5 * k) * ps);
            sout_rise.push_back(fall + (12 + 0.3 * k) * ps);
        }
    }
    Signal sout = clock_of(sout_rise, sout_fall);
    sout.start_high = true;
    return table_of({{"v(in)", clock_of(in_rise, in_fall)}, {"v(win)", clock_of(win_rise, win_fall)}, {"v(sout)", sout}},
                    3300 * ps);
}

void test_gsweep()
{
    int dropped = -1;
    const auto all = sweep_pairs(sweep_table(-1), vdd, 12, 3300 * ps, dropped);
    check("gsweep keeps every answered cycle", all.size() == 12 && dropped == 0);
    check_near("gsweep s_rise", all.at(3).s_rise, -17, 0.01);
    check_near("gsweep g_rise from falling win", all.at(3).g_rise, 12.9, 0.01);
    check_near("gsweep g_fall from rising win", all.at(3).g_fall, 11.5, 0.01);
    const auto early = sweep_pairs(sweep_table(0), vdd, 12, 3300 * ps, dropped);
    check("gsweep drops an early cycle without a sout swing", early.size() == 11 && dropped == 1);
    check_near("gsweep first kept cycle", early.at(0).s_fall, -19, 0.01);
    check_throws("gsweep refuses a lost sout edge inside the sweep",
                 [] { int count = 0; sweep_pairs(sweep_table(5), vdd, 12, 3300 * ps, count); });
    check_throws("gsweep refuses a short run", [] { int count = 0; sweep_pairs(sweep_table(-1), vdd, 12, 4000 * ps, count); });
    check_throws("gsweep refuses a wrong cycle count",
                 [] { int count = 0; sweep_pairs(sweep_table(-1), vdd, 13, 3300 * ps, count); });
}

// The sweep table's cycles with sout stopping at high and low (fractions of vdd) on its held edges
// Each edge stays at its stop until 2 ps after the next input crossing and then steps to the rail, so a reading
// that runs past the input crossing would see the rail.
Table rail_table(double high, double low)
{
    std::vector<double> in_rise, in_fall, win_rise, win_fall;
    Pwl sout{{{0, vdd}}};
    for (int k = 0; k < 12; ++k) {
        const double rise = 300 + k * 250;
        const double fall = rise + 125;
        const double s = -20 + k;
        win_rise.push_back(rise * ps);
        win_fall.push_back(fall * ps);
        in_rise.push_back((rise + s) * ps);
        in_fall.push_back((fall + s) * ps);
        const double sout_fall = rise + 10 + 0.5 * k;
        const double sout_rise = fall + 12 + 0.3 * k;
        sout.points.insert(sout.points.end(), {{sout_fall - 5, vdd}, {sout_fall + 5, low * vdd},
                                               {fall + s + 2, low * vdd}, {fall + s + 3, 0.0},
                                               {sout_rise - 5, 0.0}, {sout_rise + 5, high * vdd}});
        if (k < 11)
            sout.points.insert(sout.points.end(),
                               {{rise + 250 + s + 1 + 2, high * vdd}, {rise + 250 + s + 1 + 3, vdd}});
    }
    for (auto& point : sout.points)
        point.first *= ps;
    const Signal in = clock_of(in_rise, in_fall);
    const Signal win = clock_of(win_rise, win_fall);
    return table_of({{"v(in)", [in](double time) { return in.at(time); }},
                     {"v(win)", [win](double time) { return win.at(time); }},
                     {"v(sout)", [sout](double time) { return sout.at(time); }}},
                    3300 * ps);
}

void test_railgap()
{
    // Rising sout stops at 0.9 vdd and falling sout at 0.04 vdd, then the other way round
    for (const auto& [high, low, gap_rise, gap_fall] :
         {std::tuple{0.9, 0.04, 10.0, 4.0}, std::tuple{0.96, 0.1, 4.0, 10.0}}) {
        const std::string name = "railgap with rising sout " + std::to_string(gap_rise).substr(0, 4) + " %";
        int dropped = -1;
        const Table table = rail_table(high, low);
        const auto rails = sweep_rails(table, vdd, 12, 3300 * ps, dropped);
        const auto pairs = sweep_pairs(table, vdd, 12, 3300 * ps, dropped);
        check(name + ", one row a cycle", rails.size() == 12 && pairs.size() == 12 && dropped == 0);
        double worst_rise = 0, worst_fall = 0;
        for (const RailCycle& rail : rails) {
            worst_rise = std::max(worst_rise, std::abs(rail.gap_rise - gap_rise));
            worst_fall = std::max(worst_fall, std::abs(rail.gap_fall - gap_fall));
        }
        check(name + ", rising sout's gap", worst_rise < 1e-6, std::to_string(worst_rise));
        check(name + ", falling sout's gap", worst_fall < 1e-6, std::to_string(worst_fall));
        check_near(name + ", s of rising sout as in gsweep", rails.at(3).s_rise, pairs.at(3).s_rise, 1e-9);
        check_near(name + ", s of falling sout as in gsweep", rails.at(3).s_fall, pairs.at(3).s_fall, 1e-9);
        check_near(name + ", s value", rails.at(3).s_rise, -17, 0.01);
    }

    // A missing sout column and a short run
    const Signal pulse = clock_of({300 * ps}, {425 * ps});
    const Table no_sout = table_of({{"v(in)", pulse}, {"v(win)", pulse}}, 600 * ps);
    check_throws("railgap refuses a table without sout",
                 [&] { int count = 0; sweep_rails(no_sout, vdd, 1, 600 * ps, count); });
    check_throws("railgap refuses a short run",
                 [] { int count = 0; sweep_rails(rail_table(0.9, 0.0), vdd, 12, 4000 * ps, count); });
}

// Line table of D = 60 + 1.5 (24 b + f) for falling edges, rising 0.4 ps slower, tau_c = D / 6
std::string ramp_table(const std::vector<std::pair<int, int>>& extra, double bump = 0.0)
{
    std::ostringstream text;
    text << "# band fine d_rise_ps d_fall_ps tauc_ps power_uw clock_ps\n";
    std::vector<std::pair<int, int>> codes = extra;
    for (int band = 0; band < 8; ++band) {
        codes.push_back({band, 0});
        codes.push_back({band, 31});
    }
    std::sort(codes.begin(), codes.end());
    codes.erase(std::unique(codes.begin(), codes.end()), codes.end());
    for (const auto& [band, fine] : codes) {
        const double fall = 60 + 1.5 * (24 * band + fine) + (band == 2 && fine == 31 ? bump : 0.0);
        text << band << ' ' << fine << ' ' << fall + 0.4 << ' ' << fall << ' ' << fall / 6 << " 10 250\n";
    }
    return text.str();
}

void test_steps()
{
    // Every step 1.5 ps except band 0 fine 5 to 6 and 6 to 7, 2.5 and 0.5 ps in one direction only
    std::string text = ramp_table({{0, 4}, {0, 5}, {0, 6}, {0, 7}});
    const auto replace = [&](const std::string& from, const std::string& to) {
        text.replace(text.find(from), from.size(), to);
    };
    replace("0 6 69.4 69 11.5", "0 6 70.4 69 11.5");
    StepFigures figures = step_figures(LineTable::parse(text, "steps"));
    check_near("steps step_max from the rising direction", figures.step_max, 2.5, 1e-9);
    check_near("steps step_min", figures.step_min, 0.5, 1e-9);
    check_near("steps band overlap", figures.band_overlap, 1.5 * 31 - 1.5 * 24, 1e-9);

    // The same step in the falling direction, and one overlap lowered in the rising direction only
    text = ramp_table({{0, 4}, {0, 5}, {0, 6}}, 0.0);
    replace("0 6 69.4 69 11.5", "0 6 69.4 70 11.5");
    replace("2 31 178.9", "2 31 175.9");
    figures = step_figures(LineTable::parse(text, "steps"));
    check_near("steps step_max from the falling direction", figures.step_max, 2.5, 1e-9);
    check_near("steps overlap lowered in one direction", figures.band_overlap, 46.5 - 36 - 3, 1e-9);
    check_throws("steps refuse a table with no neighbours",
                 [] { step_figures(LineTable::parse(ramp_table({}), "steps")); });
}

// g(s) with slope 1 below -40 ps, 0.2 up to -10 ps and 1 above, sout falling 1 ps slower
std::vector<SurfCycle> ramp_cycles(double fall_extra)
{
    const auto g = [](double s) {
        if (s < -40)
            return 10 + (s + 40);
        if (s < -10)
            return 10 + 0.2 * (s + 40);
        return 16 + (s + 10);
    };
    std::vector<SurfCycle> cycles;
    for (int s = -60; s <= 20; ++s)
        cycles.push_back({static_cast<double>(s), g(s), static_cast<double>(s), g(s) + fall_extra});
    return cycles;
}

// Rail distances of every cycle, given as functions of s
std::vector<RailCycle> rails_of(const std::vector<SurfCycle>& cycles, const std::function<double(double)>& rise,
                                const std::function<double(double)>& fall)
{
    std::vector<RailCycle> rails;
    for (const SurfCycle& cycle : cycles)
        rails.push_back({cycle.s_rise, rise(cycle.s_rise), cycle.s_fall, fall(cycle.s_fall)});
    return rails;
}

Sweep sweep_of(int band, double period, const std::vector<SurfCycle>& cycles,
               const std::function<double(double)>& rise = [](double) { return 0.0; },
               const std::function<double(double)>& fall = [](double) { return 0.0; })
{
    return {band, period, cycles, rails_of(cycles, rise, fall), "sweep at " + std::to_string(period)};
}

void test_window()
{
    const LineTable table = LineTable::parse(ramp_table({}), "window");
    const std::vector<Sweep> sweeps{sweep_of(0, 161.6, ramp_cycles(1.0)), sweep_of(1, 240.0, ramp_cycles(1.0))};
    const WindowPoint point = window_point(table, sweeps, 2.0, 161.6, 0.3, 24);
    check("window picks band 0 fine 6", point.band == 0 && point.null_fine == 6);
    check("window reads the clock's own sweep alone", point.own_sweep && point.sweeps.size() == 1);
    check_near("window s_lo", point.sweeps.at(0).s_low, -39.5, 1e-6);
    check("window s_lo set by the slope", !point.sweeps.at(0).finish_low);
    check_near("window s_hi", point.sweeps.at(0).s_high, -10.5, 1e-6);
    check_near("window falling line edge bounded by rising sout", point.fall.low, 80.8 - 15.9, 1e-6);
    check_near("window falling line edge, upper bound", point.fall.high, 80.8 - 10.1, 1e-6);
    check_near("window rising line edge bounded by falling sout", point.rise.low, 80.8 - 16.9, 1e-6);
    check("window best code differs from the null code", point.best_fine == 5, std::to_string(point.best_fine));
    check_near("window best margin", point.best_margin, 100 * 1.8 / 67.9, 1e-6);
    check_near("window null margin", point.null_margin, 100 * 0.3 / 69.4, 1e-6);
    check("window finds no other band at a null far from the band ends", point.others.empty());

    // Swap the slower polarity, which moves the bounds of each line direction the other way
    const WindowPoint swapped = window_point(table, {sweep_of(0, 161.6, ramp_cycles(-1.0))}, 2.0, 161.6, 0.3, 24);
    check("window follows the polarity of the slower sout edge", std::abs(swapped.null_margin - point.null_margin) > 0.3,
          std::to_string(swapped.null_margin));

    // Put the null outside the interval, where its margin turns negative
    const WindowPoint outside = window_point(table, sweeps, 2.0, 240.0, 0.3, 24);
    check("window null outside the interval", outside.band == 1 && outside.null_fine == 4 && outside.best_fine == 7,
          std::to_string(outside.band) + " " + std::to_string(outside.null_fine) + " " + std::to_string(outside.best_fine));
    check_near("window null margin below zero", outside.null_margin, -100 * 2.1 / 102, 1e-6);
    check_near("window best margin with the null outside", outside.best_margin, 100 * 2.0 / 106.9, 1e-6);
    std::vector<SurfCycle> steep = ramp_cycles(1.0);
    for (SurfCycle& cycle : steep)
        cycle.g_rise = cycle.g_fall = 2 * cycle.s_rise;
    check_throws("window refuses a curve with no surfing interval",
                 [&] { window_point(table, {sweep_of(0, 161.6, steep)}, 2.0, 161.6, 0.3, 24); });
    check_throws("window refuses a band without a sweep",
                 [&] { window_point(table, {sweep_of(1, 240.0, ramp_cycles(1.0))}, 2.0, 161.6, 0.3, 24); });
    check_near("code margin, worse direction kept", code_margin(100, 100, {90, 120}, {95, 104}), 4.0, 1e-9);
    check_near("code margin, other order", code_margin(100, 100, {95, 104}, {90, 120}), 4.0, 1e-9);
}

// g' of 0.3 up to -10 ps and 1 above, sout falling 1 ps slower
std::vector<SurfCycle> shallow_cycles()
{
    std::vector<SurfCycle> cycles;
    for (int s = -80; s <= 20; ++s) {
        const double g = s < -10 ? 16 + 0.3 * (s + 10) : 16 + (s + 10);
        cycles.push_back({static_cast<double>(s), g, static_cast<double>(s), g + 1});
    }
    return cycles;
}

// Rail distance 0 above a knee, growing 1 % a ps below it
std::function<double(double)> knee(double at)
{
    return [at](double s) { return s < at ? at - s : 0.0; };
}

void test_finish()
{
    // Rising sout passes 5 % at -55 ps and falling sout at -65 ps, so rising sets the deep end
    const SweepBounds rising = sweep_bounds(sweep_of(0, 200, shallow_cycles(), knee(-50), knee(-60)), 2.0, 200);
    check_near("finish end set by rising sout", rising.s_low, -55, 1e-6);
    check("finish end named", rising.finish_low);
    check_near("finish end leaves the late end alone", rising.s_high, -12 + 0.2 / 0.35 * 2, 1e-6);
    check_near("finish end bounds D_fall from above", rising.fall.high, 100 - (16 + 0.3 * -45), 1e-6);
    check_near("finish end bounds D_rise from above", rising.rise.high, 100 - (17 + 0.3 * -45), 1e-6);

    // Falling sout fails first
    const SweepBounds falling = sweep_bounds(sweep_of(0, 200, shallow_cycles(), knee(-60), knee(-50)), 2.0, 200);
    check_near("finish end set by falling sout", falling.s_low, -55, 1e-6);
    check("finish end named when falling sout sets it", falling.finish_low);

    // The slope's end lies higher than where held edges stop finishing
    const SweepBounds slope = sweep_bounds(sweep_of(0, 161.6, ramp_cycles(1.0), knee(-47), knee(-50)), 2.0, 161.6);
    check_near("slope end kept above the finish end", slope.s_low, -39.5, 1e-6);
    check("slope end named", !slope.finish_low);
    const SweepBounds shallower = sweep_bounds(sweep_of(0, 161.6, ramp_cycles(1.0), knee(-31), knee(-50)), 2.0, 161.6);
    check_near("finish end kept above the slope end", shallower.s_low, -36, 1e-6);
    check("finish end above the slope end named", shallower.finish_low);

    // Read a finish end above the slope run's middle, rising sout passing 5 % at -25 ps, in both orders
    const SweepBounds high = sweep_bounds(sweep_of(0, 200, shallow_cycles(), knee(-20), knee(-60)), 2.0, 200);
    check_near("finish end above the run's middle", high.s_low, -25, 1e-6);
    const SweepBounds high_fall = sweep_bounds(sweep_of(0, 200, shallow_cycles(), knee(-60), knee(-20)), 2.0, 200);
    check_near("finish end above the run's middle, falling sout", high_fall.s_low, -25, 1e-6);

    // Refuse a sweep that finishes everywhere down to its low end, and one whose late end does not finish
    check_throws("finish refuses an interval past the low end",
                 [] { sweep_bounds(sweep_of(0, 200, shallow_cycles()), 2.0, 200); });
    check_throws("finish refuses a late end that does not finish",
                 [] { sweep_bounds(sweep_of(0, 200, shallow_cycles(), knee(10), knee(-60)), 2.0, 200); });
}

void test_swing()
{
    // Best code fine 5 at 161.6 ps: rising sout at g = 80.8 - 67.5 (s = -23.5), falling at g = 80.8 - 67.9 (s = -30.5)
    const LineTable table = LineTable::parse(ramp_table({}), "swing");
    const auto rise = [](double s) { return -0.05 * s; };
    const auto fall = [](double s) { return -0.02 * s; };
    const Sweep sweep = sweep_of(0, 161.6, ramp_cycles(1.0), rise, fall);
    const WindowPoint point = window_point(table, {sweep}, 2.0, 161.6, 0.3, 24);
    check_near("swing of rising sout at the best code", point.gap_rise, 0.05 * 23.5, 1e-6);
    check_near("swing of falling sout at the best code", point.gap_fall, 0.02 * 30.5, 1e-6);
    const RailGaps swapped = operating_gaps(sweep_of(0, 161.6, ramp_cycles(1.0), fall, rise), 2.0, 161.6, 67.9, 67.5);
    check_near("swing follows its polarity's column, rising", swapped.rise, 0.02 * 23.5, 1e-6);
    check_near("swing follows its polarity's column, falling", swapped.fall, 0.05 * 30.5, 1e-6);

    // Hold a D so short that its arrival lies past the sweep's late end
    check_throws("swing refuses an operating arrival outside the sweep",
                 [&] { operating_gaps(sweep, 2.0, 161.6, 30, 67.5); });
    check_throws("swing refuses an operating arrival below the sweep",
                 [&] { operating_gaps(sweep, 2.0, 161.6, 67.9, 100); });
}

// ramp_cycles with the surfing slope starting at -35 ps, a narrower window
std::vector<SurfCycle> narrow_cycles()
{
    std::vector<SurfCycle> cycles = ramp_cycles(1.0);
    for (SurfCycle& cycle : cycles)
        if (cycle.s_rise < -35) {
            cycle.g_rise = 11 + (cycle.s_rise + 35);
            cycle.g_fall = cycle.g_rise + 1;
        }
    return cycles;
}

void test_two_sweeps()
{
    const LineTable table = LineTable::parse(ramp_table({}), "two sweeps");
    const WindowPoint wide = window_point(table, {sweep_of(0, 175, ramp_cycles(1.0))}, 2.0, 190, 0.3, 24);
    const WindowPoint narrow = window_point(table, {sweep_of(0, 200, narrow_cycles())}, 2.0, 190, 0.3, 24);
    check("two sweeps: the narrow curve gives the lower margin", narrow.best_margin < wide.best_margin - 0.2,
          std::to_string(narrow.best_margin) + " " + std::to_string(wide.best_margin));

    // Read a clock between two sweeps with the narrow one at either period and in either order
    const std::vector<std::vector<Sweep>> cases{
        {sweep_of(0, 175, ramp_cycles(1.0)), sweep_of(0, 200, narrow_cycles())},
        {sweep_of(0, 200, narrow_cycles()), sweep_of(0, 175, ramp_cycles(1.0))},
        {sweep_of(0, 175, narrow_cycles()), sweep_of(0, 200, ramp_cycles(1.0))},
        {sweep_of(0, 200, ramp_cycles(1.0)), sweep_of(0, 175, narrow_cycles())},
    };
    for (std::size_t k = 0; k < cases.size(); ++k) {
        const std::string name = "two sweeps, case " + std::to_string(k + 1);
        const WindowPoint point = window_point(table, cases[k], 2.0, 190, 0.3, 24);
        check(name + " reads both sweeps", !point.own_sweep && point.sweeps.size() == 2);
        check_near(name + " keeps the worse best margin", point.best_margin, narrow.best_margin, 1e-9);
        check_near(name + " keeps the worse null margin", point.null_margin, narrow.null_margin, 1e-9);
        check_near(name + " keeps the tighter D_fall bound", point.fall.high, narrow.fall.high, 1e-9);
    }

    // A clock with its own sweep reads it alone, although the other sweep is narrower
    const WindowPoint own = window_point(table, cases[2], 2.0, 200, 0.3, 24);
    const WindowPoint wide_own = window_point(table, {sweep_of(0, 200, ramp_cycles(1.0))}, 2.0, 200, 0.3, 24);
    check("two sweeps: a clock with its own sweep reads one",
          own.own_sweep && own.sweeps.size() == 1 && own.sweeps.at(0).sweep_period == 200);
    check_near("two sweeps: the own sweep's margin", own.best_margin, wide_own.best_margin, 1e-9);
    bool own_flag = false;
    check("sweeps_for picks the own sweep", sweeps_for(cases[0], 0, 200.0004, own_flag).size() == 1 && own_flag);
    check("sweeps_for reads none of another band", sweeps_for(cases[0], 1, 190, own_flag).empty());
}

void test_overlap()
{
    // At 232 ps the null is band 0 fine 26 (D_fall 99 ps), which band 1 fine 2 reaches with the same D
    const LineTable table = LineTable::parse(ramp_table({}), "overlap");
    const WindowPoint point = window_point(
        table, {sweep_of(0, 232, ramp_cycles(1.0)), sweep_of(1, 260, ramp_cycles(1.0))}, 2.0, 232, 0.3, 24);
    check("overlap null in band 0 fine 26", point.band == 0 && point.null_fine == 26,
          std::to_string(point.band) + " " + std::to_string(point.null_fine));
    check("overlap finds band 1 alone", point.others.size() == 1 && point.others.at(0).band == 1);
    check("overlap finds band 1 fine 2", point.others.at(0).fine == 2, std::to_string(point.others.at(0).fine));
    check("overlap reads band 1 on its sweep",
          point.others.at(0).read && point.others.at(0).sweep_periods == std::vector<double>{260});
    check_near("overlap margin of the same D on the same curve", point.others.at(0).margin, point.null_margin, 1e-9);

    // Band 1 with the slower sout polarity swapped, so D_rise of its code lies 1.7 ps under D_lo
    const WindowPoint swapped = window_point(
        table, {sweep_of(0, 232, ramp_cycles(1.0)), sweep_of(1, 260, ramp_cycles(-1.0))}, 2.0, 232, 0.3, 24);
    check_near("overlap reads the other band's own curve", swapped.others.at(0).margin, -100 * 1.7 / 99.4, 1e-6);
    check_near("overlap leaves the held code's margin", swapped.null_margin, -100 * 1.1 / 99, 1e-6);

    // No sweep of band 1
    const WindowPoint unread = window_point(table, {sweep_of(0, 232, ramp_cycles(1.0))}, 2.0, 232, 0.3, 24);
    check("overlap without a sweep of the other band", unread.others.size() == 1 && !unread.others.at(0).read);
}

void test_compflip()
{
    // Clock rising every 250 ps, data e = -2 + 0.5 k ps later, late when e > 0.3 ps
    std::vector<double> clock_rise, clock_fall, data_rise, data_fall, a_fall, a_rise, b_fall, b_rise;
    for (int k = 0; k < 9; ++k) {
        const double edge = 150 * ps + k * 250 * ps;
        const double e = (-2 + 0.5 * k) * ps;
        clock_rise.push_back(edge);
        clock_fall.push_back(edge + 125 * ps);
        data_rise.push_back(edge + e);
        data_fall.push_back(edge + 125 * ps);
        (e > 0.3 * ps ? b_fall : a_fall).push_back(edge + 20 * ps);
        (e > 0.3 * ps ? b_rise : a_rise).push_back(edge + 125 * ps);
    }
    const Signal clock = clock_of(clock_rise, clock_fall, 20 * ps);
    const Signal data = clock_of(data_rise, data_fall, 10 * ps);
    Signal outa = clock_of(a_rise, a_fall);
    Signal outb = clock_of(b_rise, b_fall);
    outa.start_high = outb.start_high = true;
    const Table table = table_of({{"v(d)", data}, {"v(c)", clock}, {"v(a)", outa}, {"v(b)", outb}}, 2400 * ps);
    const Decisions result = comparator_flip(table, vdd, "v(d)", "v(c)", "v(a)", "v(b)", 250 * ps, 0.0);
    check_near("compflip offset", result.flip, 0.25, 1e-6);
    check("compflip finds no decision across a clean flip", result.against == 0);
    check_near("compflip gap", result.gap, 0.5, 1e-6);
    check("compflip reads late on the late side", result.points.back().late && !result.points.front().late);
    check_near("compflip data slope", result.data_slope * ps * 1e3, 70, 0.5);
    check_near("compflip clock slope", result.clock_slope * ps * 1e3, 35, 0.5);

    // Read one decision early although its e is above the flip of the others
    std::vector<double> a_fall2, a_rise2, b_fall2, b_rise2;
    for (int k = 0; k < 9; ++k) {
        const double edge = 150 * ps + k * 250 * ps;
        const double e = -2 + 0.5 * k;
        const bool late = e > 0.3 && k != 6;
        (late ? b_fall2 : a_fall2).push_back(edge + 20 * ps);
        (late ? b_rise2 : a_rise2).push_back(edge + 125 * ps);
    }
    Signal outa2 = clock_of(a_rise2, a_fall2);
    Signal outb2 = clock_of(b_rise2, b_fall2);
    outa2.start_high = outb2.start_high = true;
    const Table noisy = table_of({{"v(d)", data}, {"v(c)", clock}, {"v(a)", outa2}, {"v(b)", outb2}}, 2400 * ps);
    const Decisions overlap = comparator_flip(noisy, vdd, "v(d)", "v(c)", "v(a)", "v(b)", 250 * ps, 0.0);
    check_near("compflip midway between lowest late and highest early", overlap.flip, 0.75, 1e-6);
    check_near("compflip overlap as a negative gap", overlap.gap, -0.5, 1e-6);
    check("compflip counts decisions across the flip", overlap.against == 2, std::to_string(overlap.against));

    const Table undecided = table_of({{"v(d)", data}, {"v(c)", clock}, {"v(a)", outa}, {"v(b)", outa}}, 2400 * ps);
    check_throws("compflip refuses an undecided comparator",
                 [&] { comparator_flip(undecided, vdd, "v(d)", "v(c)", "v(a)", "v(a)", 250 * ps, 0.0); });
    check_throws("compflip refuses a missing column",
                 [&] { comparator_flip(table, vdd, "v(d)", "v(x)", "v(a)", "v(b)", 250 * ps, 0.0); });
}

void test_edges()
{
    std::vector<double> in_rise, in_fall, out_rise, out_fall;
    for (int k = 0; k < 12; ++k) {
        in_rise.push_back(100 * ps + k * 250 * ps);
        in_fall.push_back(225 * ps + k * 250 * ps);
        if (k != 6) {
            out_fall.push_back(140 * ps + k * 250 * ps);
            out_rise.push_back(265 * ps + k * 250 * ps);
        }
    }
    const Signal in = clock_of(in_rise, in_fall);
    Signal out = clock_of(out_rise, out_fall);
    out.start_high = true;
    const Table table = table_of({{"v(i)", in}, {"v(o)", out}}, 3200 * ps);
    const EdgeBalance lost = edge_balance(table, vdd, "v(i)", "v(o)", 50 * ps, 2550 * ps);
    check("edgecount counts the input edges", lost.in == 20, std::to_string(lost.in));
    check("edgecount finds the lost pulse", lost.in - lost.out == 2, std::to_string(lost.in - lost.out));
    const EdgeBalance gained = edge_balance(table, vdd, "v(o)", "v(i)", 50 * ps, 2550 * ps);
    check("edgecount in the other order gives a negative loss", gained.in - gained.out == -2,
          std::to_string(gained.in - gained.out));
    check_throws("edgecount refuses a span past the run",
                 [&] { edge_balance(table, vdd, "v(i)", "v(o)", 50 * ps, 3190 * ps); });
}

void test_far()
{
    // Rising edges arrive 30 ps later and falling ones 42 ps, one rising edge 36 ps
    std::vector<double> in_rise, in_fall, out_rise, out_fall;
    for (int k = 0; k < 8; ++k) {
        in_rise.push_back(100 * ps + k * 250 * ps);
        in_fall.push_back(225 * ps + k * 250 * ps);
        out_rise.push_back(in_rise.back() + (k == 3 ? 36 : 30) * ps);
        out_fall.push_back(in_fall.back() + 42 * ps);
    }
    const Table table =
        table_of({{"v(sout)", clock_of(in_rise, in_fall)}, {"v(rxin)", clock_of(out_rise, out_fall)}}, 2200 * ps);
    const FarDelays delays = far_delays(table, vdd, "v(sout)", "v(rxin)", 50 * ps, 2000 * ps);
    check_near("fardelay rising mean", delays.rise.mean, 30.75, 0.01);
    check_near("fardelay falling mean", delays.fall.mean, 42, 0.01);
    check_near("fardelay largest rising delay", delays.rise.largest, 36, 0.01);
    check_near("fardelay least rising delay", delays.rise.least, 30, 0.01);
    check("fardelay counts each direction", delays.rise.count == 8 && delays.fall.count == 8,
          std::to_string(delays.rise.count) + " " + std::to_string(delays.fall.count));

    // The odd edge early in place of late, so least and largest swap roles
    std::vector<double> out_rise_early = out_rise;
    out_rise_early[3] = in_rise[3] + 24 * ps;
    const Table early =
        table_of({{"v(sout)", clock_of(in_rise, in_fall)}, {"v(rxin)", clock_of(out_rise_early, out_fall)}}, 2200 * ps);
    const FarDelays early_delays = far_delays(early, vdd, "v(sout)", "v(rxin)", 50 * ps, 2000 * ps);
    check_near("fardelay least rising delay, early edge", early_delays.rise.least, 24, 0.01);
    check_near("fardelay largest rising delay, early edge", early_delays.rise.largest, 30, 0.01);

    // A span that starts later leaves the first edges out
    const FarDelays late = far_delays(table, vdd, "v(sout)", "v(rxin)", 1000 * ps, 2000 * ps);
    check("fardelay leaves out the edges before the span", late.rise.count == 4, std::to_string(late.rise.count));
    check_near("fardelay mean of the later span", late.rise.mean, 30, 0.01);

    // A lost output pulse, a missing column, an empty span and a span past the run
    std::vector<double> lost_rise = out_rise, lost_fall = out_fall;
    lost_rise.erase(lost_rise.begin() + 4);
    lost_fall.erase(lost_fall.begin() + 4);
    const Table lost =
        table_of({{"v(sout)", clock_of(in_rise, in_fall)}, {"v(rxin)", clock_of(lost_rise, lost_fall)}}, 2200 * ps);
    check_throws("fardelay refuses a lost output pulse",
                 [&] { far_delays(lost, vdd, "v(sout)", "v(rxin)", 50 * ps, 2000 * ps); });
    check_throws("fardelay refuses a missing column",
                 [&] { far_delays(table, vdd, "v(sout)", "v(hop1)", 50 * ps, 2000 * ps); });
    check_throws("fardelay refuses a span without edges",
                 [&] { far_delays(table, vdd, "v(sout)", "v(rxin)", 2050 * ps, 2100 * ps); });
    check_throws("fardelay refuses a span past the run",
                 [&] { far_delays(table, vdd, "v(sout)", "v(rxin)", 50 * ps, 2500 * ps); });
    std::ostringstream out, err;
    check("fardelay refuses a missing table",
          run({"fardelay", "--table", "/nonexistent/gs.wave", "--vdd", "0.7", "--input", "v(sout)", "--output",
               "v(rxin)", "--from-ps", "0", "--to-ps", "100"},
              out, err) == 2);
}

void test_soutlag()
{
    // in follows drive inverted, 20 ps late rising and 24 ps falling in the first hold, 21 and 27 ps in the second
    std::vector<double> drive_rise, drive_fall, in_rise, in_fall;
    for (int k = 0; k < 4; ++k) {
        const double fall = 62.5 * ps + k * 250 * ps;
        const double rise = fall + 125 * ps;
        drive_fall.push_back(fall);
        drive_rise.push_back(rise);
        in_rise.push_back(fall + (fall < 500 * ps ? 20 : 21) * ps);
        in_fall.push_back(rise + (rise < 500 * ps ? 24 : 27) * ps);
    }
    Signal drive = clock_of(drive_rise, drive_fall);
    drive.start_high = true;
    const Table table = table_of({{"v(drive)", drive}, {"v(in)", clock_of(in_rise, in_fall)}}, 1000 * ps);
    const auto codes = parse_held_codes("0 3 0 500\n0 4 500 1000\n", "codes");
    const auto lags = source_lags(table, vdd, codes, 50 * ps);
    check("soutlag gives one row a code", lags.size() == 2);
    check_near("soutlag rising in, first code", lags.at(0).rise, 20, 0.01);
    check_near("soutlag falling in, first code", lags.at(0).fall, 24, 0.01);
    check_near("soutlag rising in, second code", lags.at(1).rise, 21, 0.01);
    check_near("soutlag falling in, second code", lags.at(1).fall, 27, 0.01);
    const Table no_drive = table_of({{"v(in)", clock_of(in_rise, in_fall)}}, 1000 * ps);
    check_throws("soutlag refuses a table without drive", [&] { source_lags(no_drive, vdd, codes, 50 * ps); });
    check_throws("soutlag refuses a code past the run",
                 [&] { source_lags(table, vdd, parse_held_codes("0 3 0 1500\n", "codes"), 50 * ps); });
    check_throws("source lags refuse a garbled row", [] { parse_source_lags("0 3 20.1\n", "lags"); });
    check_throws("source lags refuse a word for a number", [] { parse_source_lags("0 3 x 20\n", "lags"); });
    check_throws("source lags refuse an empty file", [] { parse_source_lags("# band fine\n", "lags"); });
}

// Every fine code of band 0 from the ramp table, with tau_c raised by bump from a fine code on
std::string band_table(int first, double bump, int second = 32, double second_bump = 0.0)
{
    std::vector<std::pair<int, int>> codes;
    for (int fine = 0; fine < 32; ++fine)
        codes.push_back({0, fine});
    std::istringstream lines(ramp_table(codes));
    std::ostringstream text;
    for (std::string line; std::getline(lines, line);) {
        int band = 0, fine = 0;
        double rise = 0, fall = 0, tauc = 0;
        if (line[0] == '#' || std::sscanf(line.c_str(), "%d %d %lf %lf %lf", &band, &fine, &rise, &fall, &tauc) != 5) {
            text << line << '\n';
            continue;
        }
        if (band == 0 && fine >= first)
            tauc += bump;
        if (band == 0 && fine >= second)
            tauc += second_bump;
        text << band << ' ' << fine << ' ' << rise << ' ' << fall << ' ' << tauc << " 10 250\n";
    }
    return text.str();
}

std::vector<SourceLag> flat_lags(int from, double rise_step)
{
    std::vector<SourceLag> lags;
    for (int fine = 0; fine < 32; ++fine)
        lags.push_back({0, fine, 20 + (fine >= from ? rise_step : 0.0), 24});
    return lags;
}

void test_errorsteps()
{
    // Symmetric changes of D reach g in full, a change of one sout edge's delay splits by g'
    check_near("g moves by a symmetric change of D", rising_g_change(1, 1, 0, 0, 0.3, 0.3), -1, 1e-9);
    check_near("g ignores a symmetric change of sout", rising_g_change(0, 0, 1, 1, 0.3, 0.3), 0, 1e-9);
    check_near("g of rising sout takes its own delay by 1 / (2 - g')", rising_g_change(0, 0, 1, 0, 0.3, 0.3),
               1 / 1.7, 1e-9);
    check_near("g of rising sout gives back the falling delay", rising_g_change(0, 0, 0, 1, 0.3, 0.3), -1 / 1.7,
               1e-9);
    check_near("g with unequal slopes", rising_g_change(0, 0, 1, 0, 0.2, 0.4), 0.4 / 0.52, 1e-9);
    check_near("g from D_fall alone", rising_g_change(0, 1, 0, 0, 0.3, 0.3), -1 / 1.7, 1e-9);
    check_throws("g refuses a slope of 1", [] { rising_g_change(1, 1, 0, 0, 1.0, 0.3); });
    check_throws("g refuses a slope of 0", [] { rising_g_change(1, 1, 0, 0, 0.3, 0.0); });

    // D steps 1.5 ps and tau_c 0.25 ps, 2 ps more onto fine 24 and 1.25 ps more onto fine 12
    const auto cycles = ramp_cycles(1.0);
    const LineTable table = LineTable::parse(band_table(24, 2.0, 12, 1.25), "steps");
    const ErrorSteps steps = error_steps(table, flat_lags(10, 0.5), cycles, 2.0, 0, 161.6, 0.3, 24);
    check("errorsteps takes 31 carries", steps.carries.size() == 31);
    check_near("errorsteps g' of rising sout", steps.slope_rise, 0.2, 1e-6);
    check_near("errorsteps g' of falling sout", steps.slope_fall, 0.2, 1e-6);
    check_near("errorsteps plain carry", steps.carries.at(2).step, 1.75, 1e-6);
    check_near("errorsteps worst carry", steps.max, 3.75, 1e-6);
    check("errorsteps names the worst carry", steps.worst_fine == 23, std::to_string(steps.worst_fine));
    check_near("errorsteps sout share on rising sout", steps.carries.at(9).sout, -0.5 / 1.8, 1e-6);
    check_near("errorsteps mean", steps.mean, (31 * 1.75 + 2 + 1.25 - 0.5 / 1.8) / 31, 1e-6);
    check_near("errorsteps least", steps.min, 1.75 - 0.5 / 1.8, 1e-6);

    // The larger bump onto fine 12 in place of 24
    const LineTable swapped = LineTable::parse(band_table(24, 1.25, 12, 2.0), "steps");
    const ErrorSteps other = error_steps(swapped, flat_lags(10, 0.5), cycles, 2.0, 0, 161.6, 0.3, 24);
    check("errorsteps worst carry in the other order", other.worst_fine == 11, std::to_string(other.worst_fine));
    check_near("errorsteps worst step in the other order", other.max, 3.75, 1e-6);

    // A carry that moves e backwards by more than the largest forward step
    const LineTable backwards = LineTable::parse(band_table(24, 2.0, 12, -6.0), "steps");
    const ErrorSteps reversed = error_steps(backwards, flat_lags(10, 0.5), cycles, 2.0, 0, 161.6, 0.3, 24);
    check("errorsteps ranks a backward carry by its size", reversed.worst_fine == 11, std::to_string(reversed.worst_fine));
    check_near("errorsteps gives the backward carry's size", reversed.max, 4.25, 1e-6);

    // A missing code, a missing lag, a null in another band
    std::string text = band_table(24, 2.0);
    text.erase(text.find("\n0 17 ") + 1, text.find('\n', text.find("\n0 17 ") + 1) - text.find("\n0 17 "));
    check_throws("errorsteps refuses a missing code", [&] {
        error_steps(LineTable::parse(text, "steps"), flat_lags(10, 0.5), cycles, 2.0, 0, 161.6, 0.3, 24);
    });
    auto short_lags = flat_lags(10, 0.5);
    short_lags.pop_back();
    check_throws("errorsteps refuses a missing lag",
                 [&] { error_steps(table, short_lags, cycles, 2.0, 0, 161.6, 0.3, 24); });
    check_throws("errorsteps refuses a null in another band",
                 [&] { error_steps(table, flat_lags(10, 0.5), cycles, 2.0, 0, 240, 0.3, 24); });
    std::ostringstream out, err;
    check("errorsteps refuses a missing lag file",
          run({"errorsteps", "--table", "/nonexistent/line_codes.dat", "--lags", "/nonexistent/lags.dat", "--cycles",
               "/nonexistent/g_cycles.dat", "--s-step", "2", "--band", "0", "--period-ps", "250", "--offset-ps", "0",
               "--cell-units", "24"},
              out, err) == 2);
    check("errorsteps refuses a missing option", run({"errorsteps", "--table", "x"}, out, err) == 2);
}

// Write text to a file in the scratch folder and give its path
std::string write_file(const std::filesystem::path& folder, const std::string& name, const std::string& text)
{
    const std::string path = (folder / name).string();
    std::ofstream(path) << text;
    return path;
}

std::string cycle_rows(const std::vector<SurfCycle>& cycles)
{
    std::ostringstream text;
    for (std::size_t k = 0; k < cycles.size(); ++k)
        text << k + 1 << ' ' << cycles[k].s_rise << ' ' << cycles[k].g_rise << ' ' << cycles[k].s_fall << ' '
             << cycles[k].g_fall << '\n';
    return text.str();
}

std::string rail_rows(const std::vector<SurfCycle>& cycles, double gap_rise, double gap_fall)
{
    std::ostringstream text;
    text << "# cycle s_rise gap_rise_pct s_fall gap_fall_pct\n";
    for (std::size_t k = 0; k < cycles.size(); ++k)
        text << k + 1 << ' ' << cycles[k].s_rise << ' ' << gap_rise << ' ' << cycles[k].s_fall << ' ' << gap_fall
             << '\n';
    return text.str();
}

void test_commands()
{
    std::ostringstream out, err;
    check("spread refuses a missing file", run({"spread", "--values", "/nonexistent/seeds.txt"}, out, err) == 2);
    check("window refuses a missing option", run({"window", "--table", "x"}, out, err) == 2);
    check("window refuses the old --cycles option",
          run({"window", "--table", "x", "--cycles", "0=x", "--s-step", "2", "--periods-ps", "250", "--offset-ps", "0",
               "--cell-units", "24"},
              out, err) == 2);
    check("unknown option refused", run({"steps", "--table", "x", "--extra", "1"}, out, err) == 2);
    check("railgap refuses a missing table",
          run({"railgap", "--table", "/nonexistent/gs.wave", "--vdd", "0.7", "--cycles", "12", "--stop-ps", "3300"},
              out, err) == 2);
    const SeedStatistics statistics = seed_statistics({-2, -3, -4});
    check_near("spread 3 sigma takes the mean's magnitude", std::abs(statistics.mean) + 3 * statistics.sigma, 6.0,
               1e-9);

    // Read the window from files, then from a missing, a garbled and a mismatched rail file
    const std::filesystem::path folder =
        std::filesystem::temp_directory_path() / ("crasurf-window-test-" + std::to_string(::getpid()));
    std::filesystem::create_directories(folder);
    const std::vector<SurfCycle> cycles = ramp_cycles(1.0);
    const std::string table = write_file(folder, "line_codes.dat", ramp_table({}));
    const std::string g_cycles = write_file(folder, "g_cycles.dat", cycle_rows(cycles));
    const std::string rail = write_file(folder, "rail.dat", rail_rows(cycles, 1.5, 0.5));
    const auto window_run = [&](const std::string& sweep_rows) {
        return run_command({"window", "--table", table, "--sweeps", write_file(folder, "sweeps.txt", sweep_rows),
                            "--s-step", "2", "--periods-ps", "161.6,240", "--offset-ps", "0.3", "--cell-units", "24"});
    };
    const CommandResult result =
        window_run("0 161.6 " + g_cycles + " " + rail + "\n1 240 " + g_cycles + " " + rail + "\n");
    check_figure("window command margin_pct", result, "margin_pct", 100 * 2.0 / 106.9, 0.006);
    check_figure("window command null_margin_pct", result, "null_margin_pct", -100 * 2.1 / 102, 0.006);
    check_figure("window command null_margin_overlap_pct", result, "null_margin_overlap_pct", -100 * 2.1 / 102, 0.006);
    check_figure("window command sout_rail_gap_pct", result, "sout_rail_gap_pct", 1.5, 1e-9);
    check("window command names the sweep and the slope end",
          result.text.find("bounds from its own sweep at 240 ps: s -39.5 (slope)") != std::string::npos, result.text);
    check("window command names the other band's null",
          result.text.find("null in band 0 too: fine 28") != std::string::npos, result.text);
    const CommandResult lone = window_run("0 161.6 " + g_cycles + " " + rail + "\n");
    check("window command refuses a period whose band has no sweep", lone.code == 2, lone.text);
    const CommandResult unread = run_command({"window", "--table", table, "--sweeps",
                                              write_file(folder, "sweeps.txt", "0 161.6 " + g_cycles + " " + rail),
                                              "--s-step", "2", "--periods-ps", "161.6", "--offset-ps", "0.3",
                                              "--cell-units", "24"});
    check("window command says when no other band's null was read",
          unread.code == 0 && !unread.figures.count("null_margin_overlap_pct") &&
              unread.text.find("# null_margin_overlap_pct not given") != std::string::npos,
          unread.text);
    const std::string missing = (folder / "absent.dat").string();
    check("window command refuses a missing rail file",
          window_run("0 161.6 " + g_cycles + " " + missing + "\n").code == 2);
    std::string garbled = rail_rows(cycles, 1.5, 0.5);
    garbled.replace(garbled.find("\n5 "), 6, "\n5 x 1");
    check("window command refuses a garbled rail file",
          window_run("0 161.6 " + g_cycles + " " + write_file(folder, "garbled.dat", garbled) + "\n").code == 2);
    std::vector<SurfCycle> shifted = cycles;
    shifted.pop_back();
    check("window command refuses a rail file of another sweep",
          window_run("0 161.6 " + g_cycles + " " + write_file(folder, "short.dat", rail_rows(shifted, 1.5, 0.5)) +
                     "\n").code == 2);
    check("window command refuses a garbled sweep row", window_run("0 161.6 " + g_cycles + "\n").code == 2);
    check("window command refuses a sweep listed twice",
          window_run("0 161.6 " + g_cycles + " " + rail + "\n0 161.6 " + g_cycles + " " + rail + "\n").code == 2);
    std::filesystem::remove_all(folder);
}

}  // namespace

int main()
{
    const std::vector<std::pair<const char*, void (*)()>> groups{
        {"linesweep", test_linesweep}, {"gsweep", test_gsweep},         {"railgap", test_railgap},
        {"steps", test_steps},         {"window", test_window},         {"finish", test_finish},
        {"swing", test_swing},         {"two sweeps", test_two_sweeps}, {"overlap", test_overlap},
        {"compflip", test_compflip},   {"edges", test_edges}, {"far", test_far},
        {"soutlag", test_soutlag}, {"errorsteps", test_errorsteps}, {"commands", test_commands}};
    for (const auto& [name, group] : groups) {
        try {
            group();
        } catch (const std::exception& error) {
            check(std::string(name) + " group ran to its end", false, error.what());
        }
    }
    return summary();
}
