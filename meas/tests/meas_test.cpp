// crasurf-meas known-answer tests
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

#include "check.hpp"
#include "codes.hpp"
#include "commands.hpp"
#include "measure.hpp"
#include "surf.hpp"
#include "table.hpp"

using namespace meas;

namespace {

constexpr double ps = 1e-12;
constexpr double period = 250 * ps;
constexpr double vdd = 0.7;

std::string cases;
std::string tool;
std::filesystem::path scratch;

// Piecewise-linear clock with 10 ps ramps centred on the given crossings
struct Waveform {
    std::vector<std::pair<double, bool>> edges;
    bool start_high = false;

    double at(double time) const
    {
        double value = start_high ? vdd : 0.0;
        for (const auto& [edge, rising] : edges) {
            const double from = rising ? 0.0 : vdd;
            const double to = rising ? vdd : 0.0;
            if (time >= edge + 5 * ps)
                value = to;
            else if (time > edge - 5 * ps)
                return from + (to - from) * (time - edge + 5 * ps) / (10 * ps);
            else
                break;
        }
        return value;
    }

    void breakpoints(std::vector<double>& times) const
    {
        for (const auto& edge : edges) {
            times.push_back(edge.first - 5 * ps);
            times.push_back(edge.first + 5 * ps);
        }
    }
};

Waveform clock(const std::vector<double>& rising, const std::vector<double>& falling)
{
    Waveform wave;
    for (double edge : rising)
        wave.edges.push_back({edge, true});
    for (double edge : falling)
        wave.edges.push_back({edge, false});
    std::sort(wave.edges.begin(), wave.edges.end());
    wave.start_high = !wave.edges.empty() && !wave.edges.front().second;
    return wave;
}

// Write waveforms as a wrdata table on the union of their breakpoints
std::string write_table(const std::string& file, const std::vector<std::pair<std::string, Waveform>>& columns,
                        double end, const std::vector<std::pair<std::string, std::function<double(double)>>>& extra = {})
{
    std::vector<double> times{0.0, end};
    for (const auto& column : columns)
        column.second.breakpoints(times);
    for (int k = 0; k * 50 * ps < end; ++k)
        times.push_back(k * 50 * ps);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());

    const std::string path = (scratch / file).string();
    std::ofstream out(path);
    out << " time";
    for (const auto& column : columns)
        out << ' ' << column.first;
    for (const auto& column : extra)
        out << ' ' << column.first;
    out << '\n';
    char text[40];
    for (double t : times) {
        if (t < 0 || t > end)
            continue;
        std::snprintf(text, sizeof text, " %.15e", t);
        out << text;
        for (const auto& column : columns) {
            std::snprintf(text, sizeof text, " %.15e", column.second.at(t));
            out << text;
        }
        for (const auto& column : extra) {
            std::snprintf(text, sizeof text, " %.15e", column.second(t));
            out << text;
        }
        out << '\n';
    }
    return path;
}

struct Result {
    int code;
    std::map<std::string, std::string> figures;
    std::string text;
};

Result run_tool(const std::vector<std::string>& arguments)
{
    std::ostringstream out, err;
    Result result{run(arguments, out, err), {}, out.str() + err.str()};
    std::istringstream lines(out.str());
    for (std::string line; std::getline(lines, line);) {
        const auto equals = line.find(" = ");
        if (equals != std::string::npos)
            result.figures[line.substr(0, equals)] = line.substr(equals + 3);
    }
    return result;
}

double figure(const Result& result, const std::string& name)
{
    const auto found = result.figures.find(name);
    return found == result.figures.end() ? NAN : std::atof(found->second.c_str());
}

// Check that a command fails and prints no figure
void check_refused(const std::string& name, const std::vector<std::string>& arguments)
{
    const Result result = run_tool(arguments);
    bool figures = false;
    for (const auto& entry : result.figures)
        figures |= entry.first.compare(0, 1, "#") != 0;
    check(name, result.code != 0 && !figures, "exit " + std::to_string(result.code));
}

// Triangle from 0 to 1 and back each cycle, corners on the 50 ps table grid, mean 0.5
double triangle(double time)
{
    const double phase = std::fmod(time, period);
    return phase < 100 * ps ? phase / (100 * ps) : (period - phase) / (150 * ps);
}

std::vector<Sample> series(const std::function<double(int)>& value, int count, double start)
{
    std::vector<Sample> samples;
    for (int n = 0; n < count; ++n)
        samples.push_back({start + n * period, value(n)});
    return samples;
}

void test_table()
{
    std::cout << "table" << std::endl;
    const Table table = Table::load(cases + "/ramp.dat");
    check("table reads every row", table.time().size() == 8);
    check("table finds v(a) and a", table.has("v(a)") && table.has("A") && table.has("V(B)"));
    const Table branch = Table::parse(" time vdd#branch i(vss)\n 0 -1e-3 1e-3\n 1e-12 -1e-3 1e-3\n", "branch");
    check("table finds i(vdd) as vdd#branch and vss#branch as i(vss)", branch.has("i(vdd)") && branch.has("vss#branch"));
    check("table does not mistake v(vdd) for a current", !branch.has("v(vdd)"));
    check_throws("table refuses a missing file", [] { Table::load(cases + "/absent.dat"); });
    check_throws("table refuses a garbled number", [] { Table::load(cases + "/garbled.dat"); });
    check_throws("table refuses a short row", [] { Table::load(cases + "/short_row.dat"); });
    check_throws("table refuses a missing header", [] { Table::load(cases + "/no_header.dat"); });
    check_throws("table refuses time running backwards", [] { Table::load(cases + "/backwards.dat"); });
    check_throws("table refuses a header without rows", [] { Table::load(cases + "/header_only.dat"); });
    check_throws("table refuses a missing column", [&] { table.trace("v(c)"); });
    check_throws("list refuses an empty item", [] { split_list("v(a),,v(b)", "test"); });
    check_throws("number refuses trailing text", [] { parse_number("0.7V", "test"); });
}

void test_crossings()
{
    std::cout << "crossings" << std::endl;
    const Table table = Table::load(cases + "/ramp.dat");
    const auto rising = crossings(table.trace("v(a)"), vdd / 2, Edge::rising);
    const auto falling = crossings(table.trace("v(a)"), vdd / 2, Edge::falling);
    check("ramp has one rising and one falling crossing", rising.size() == 1 && falling.size() == 1);
    if (rising.size() == 1 && falling.size() == 1) {
        check_near("rising ramp crosses vdd/2 at 50 ps", rising[0], 50 * ps, 1e-15);
        check_near("falling ramp crosses vdd/2 at 230 ps", falling[0], 230 * ps, 1e-15);
    }
    const auto quarter = crossings(table.trace("v(a)"), vdd / 4, Edge::rising);
    check("level vdd/4 moves the crossing to 25 ps", quarter.size() == 1 && std::abs(quarter[0] - 25 * ps) < 1e-15);
    check("flat signal has no crossing", crossings(table.trace("v(b)"), vdd / 2, Edge::rising).empty());

    // Check a crossing that lands exactly on a sample
    const std::vector<double> time{0, 1, 2, 3, 4};
    const std::vector<double> value{0, 0.35, 0.7, 0.35, 0};
    check("sample on the level counts once rising", crossings(time, value, 0.35, Edge::rising) == std::vector<double>{1});
    check("sample on the level counts once falling", crossings(time, value, 0.35, Edge::falling) == std::vector<double>{3});

    // Print crossings through the tool
    const Result listed = run_tool({"edges", "--table", cases + "/ramp.dat", "--signal", "v(a)", "--vdd", "0.7"});
    std::istringstream lines(listed.text);
    std::string first_name, second_name;
    double first_time = NAN, second_time = NAN;
    lines >> first_name >> first_time >> second_name >> second_time;
    check("edges lists rising at 50 ps then falling at 230 ps",
          listed.code == 0 && first_name == "rising" && std::abs(first_time - 50 * ps) < 1e-15 &&
              second_name == "falling" && std::abs(second_time - 230 * ps) < 1e-15,
          listed.text);
    check_refused("edges refuses a signal with no crossing",
                  {"edges", "--table", cases + "/ramp.dat", "--signal", "v(b)", "--vdd", "0.7"});
}

// Source clock of 40 cycles from 100 ps and one hop, each crossing given as its delay from the cause
struct PairCase {
    bool inverting = false;
    double rising_delay = 410 * ps;
    double falling_delay = 430 * ps;
    std::vector<double> startup_rising;
    std::vector<double> startup_falling;
    int missing_cycle = -1;
};

std::string write_pairs(const std::string& file, const PairCase& pair)
{
    std::vector<double> source_rise, source_fall, hop_rise, hop_fall;
    for (int n = 0; n < 40; ++n) {
        source_rise.push_back(100 * ps + n * period);
        source_fall.push_back(225 * ps + n * period);
    }
    hop_rise = pair.startup_rising;
    hop_fall = pair.startup_falling;
    for (int n = 0; n < 40; ++n) {
        if (n == pair.missing_cycle)
            continue;
        hop_rise.push_back((pair.inverting ? source_fall : source_rise)[n] + pair.rising_delay);
        hop_fall.push_back((pair.inverting ? source_rise : source_fall)[n] + pair.falling_delay);
    }
    std::sort(hop_rise.begin(), hop_rise.end());
    std::sort(hop_fall.begin(), hop_fall.end());
    return write_table(file, {{"v(src)", clock(source_rise, source_fall)}, {"v(h)", clock(hop_rise, hop_fall)}},
                       41 * period + 600 * ps);
}

void test_phase()
{
    std::cout << "pairing by cause" << std::endl;
    const double to = 40 * period;
    const double from = to - final_cycles * period;

    // Time a non-inverting link at 410 ps rising and 430 ps falling
    const Table plain = Table::load(write_pairs("pairs.dat", PairCase{}));
    const Trace source = plain.trace("v(src)");
    const Trace hop = plain.trace("v(h)");
    const auto pairs = causes(hop, source, vdd / 2, false, 420 * ps, period);
    const PolarPhase phase = polar_phase(pairs);
    check("every crossing has its cause", phase.rising.size() == 40 && phase.falling.size() == 40);
    check_near("rising phase is 410 ps", phase.rising[7].value, 410 * ps, 1e-15);
    check_near("falling phase is 430 ps", phase.falling[7].value, 430 * ps, 1e-15);
    check_near("phase sits at its cause", phase.falling[3].time, 225 * ps + 3 * period, 1e-15);

    // Leave out start-up pulses, the last one after the first source crossing
    PairCase startup;
    startup.startup_rising = {20 * ps, 150 * ps};
    startup.startup_falling = {60 * ps, 330 * ps};
    const Table early = Table::load(write_pairs("pairs_startup.dat", startup));
    const PolarPhase kept = polar_phase(causes(early.trace("v(h)"), early.trace("v(src)"), vdd / 2, false, 420 * ps, period));
    check("start-up pulses are left out", kept.rising.size() == 40 && kept.falling.size() == 40,
          std::to_string(kept.rising.size()) + " and " + std::to_string(kept.falling.size()));
    check_near("first rising phase after start-up pulses is 410 ps", kept.rising.front().value, 410 * ps, 1e-15);
    check_near("last falling phase after start-up pulses is 430 ps", kept.falling.back().value, 430 * ps, 1e-15);

    // Keep the pairing across a missing pulse
    PairCase missing;
    missing.missing_cycle = 20;
    const Table gap = Table::load(write_pairs("pairs_missing.dat", missing));
    const auto gap_pairs = causes(gap.trace("v(h)"), gap.trace("v(src)"), vdd / 2, false, 420 * ps, period);
    const PolarPhase after_gap = polar_phase(gap_pairs);
    check("a missing pulse leaves 39 pairs a polarity", after_gap.rising.size() == 39 && after_gap.falling.size() == 39);
    check_near("the rising phase after the gap is 410 ps", after_gap.rising.back().value, 410 * ps, 1e-15);
    check_near("the falling phase after the gap is 430 ps", after_gap.falling[25].value, 430 * ps, 1e-15);

    // Pair an inverting hop with the other direction, 180 ps rising after a falling cause and 160 ps falling
    PairCase inverted;
    inverted.inverting = true;
    inverted.rising_delay = 180 * ps;
    inverted.falling_delay = 160 * ps;
    const Table odd = Table::load(write_pairs("pairs_inverting.dat", inverted));
    const auto odd_pairs = causes(odd.trace("v(h)"), odd.trace("v(src)"), vdd / 2, true, 170 * ps, period);
    const PolarPhase odd_phase = polar_phase(odd_pairs);
    check_near("inverting link delay is 170 ps",
               link_delay(odd.trace("v(src)"), odd.trace("v(h)"), vdd / 2, true, from, to, period), 170 * ps, 1e-15);
    check_near("inverting rising phase is 180 ps", odd_phase.rising[5].value, 180 * ps, 1e-15);
    check_near("inverting falling phase is 160 ps", odd_phase.falling[5].value, 160 * ps, 1e-15);
    check_near("merged phase alternates 180 and 160 ps", hop_phase(odd_pairs)[10].value + hop_phase(odd_pairs)[11].value,
               340 * ps, 1e-15);

    // Time one inverting link over the final cycles
    const auto delays = hop_delays(odd.trace("v(src)"), {odd.trace("v(h)")}, vdd / 2, period);
    check_near("hop delay of one inverting link is 170 ps", delays.front(), 170 * ps, 1e-15);

    // Refuse a link slower than a period, a hop that never crosses and an output ahead of every input
    check_throws("a link whose input stops early is refused",
                 [&] { link_delay(source, hop, vdd / 2, false, from, 41 * period + 600 * ps, period); });
    check_throws("a flat hop has no crossing to time",
                 [&] { link_delay(source, Table::load(cases + "/ramp.dat").trace("v(b)"), vdd / 2, false, 0, to, period); });
    check_throws("an output ahead of its input is refused", [&] { link_delay(hop, source, vdd / 2, false, 0, to, period); });
}

// Decaying step of -37.5 ps plus a +-3 ps offset between polarities
PolarPhase decaying_step(double rising_tau, double falling_tau, double alternation, double start)
{
    const auto response = [](double tau, double offset) {
        return [=](int n) { return 300 * ps + offset - 37.5 * ps * std::exp(-n / tau); };
    };
    return {series(response(rising_tau, alternation), 50, start), series(response(falling_tau, -alternation), 50, start)};
}

void test_settling()
{
    std::cout << "settling" << std::endl;
    const std::vector<Segment> steps = segments({0.0, 50 * period}, 100 * period);

    // Expect the last cycle outside 2 ps at n = floor(tau ln 18.75)
    const PolarPhase slow_rising = decaying_step(5, 3, 3 * ps, 0.0);
    check("rising settles in 15 cycles", settle_cycles(slow_rising.rising, steps[0]) == 15);
    check("falling settles in 9 cycles", settle_cycles(slow_rising.falling, steps[0]) == 9);
    check("worse polarity kept, rising slow", settle_cycles(slow_rising, steps, 0) == 15);
    const PolarPhase slow_falling = decaying_step(3, 5, 3 * ps, 0.0);
    check("worse polarity kept, falling slow", settle_cycles(slow_falling, steps, 0) == 15);
    const PolarPhase swapped = decaying_step(5, 3, -3 * ps, 0.0);
    check("alternation in the other order gives the same count", settle_cycles(swapped, steps, 0) == 15);

    // Show that one mean for both polarities never settles with a 6 ps split
    std::vector<Sample> merged;
    for (int n = 0; n < 50; ++n) {
        merged.push_back(slow_rising.rising[n]);
        merged.push_back({slow_rising.falling[n].time + period / 2, slow_rising.falling[n].value});
    }
    check("a shared mean would count every cycle", settle_cycles(merged, steps[0]) == 100);

    // Check the second step is measured on its own segment
    PolarPhase two = decaying_step(5, 3, 3 * ps, 0.0);
    const PolarPhase second = decaying_step(2, 6, 3 * ps, 50 * period);
    two.rising.insert(two.rising.end(), second.rising.begin(), second.rising.end());
    two.falling.insert(two.falling.end(), second.falling.begin(), second.falling.end());
    check("second step settles in 18 cycles", settle_cycles(two, steps, 1) == 18);
    check_near("step excursion is -37.5 ps", step_excursion(two.rising, steps[0]), -37.5 * ps, 0.05 * ps);

    // Refuse a segment too short for the final mean, and a step that is not there
    const std::vector<Segment> short_steps = segments({0.0, 90 * period}, 100 * period);
    check_throws("settling refuses 10 cycles", [&] { settle_cycles(two, short_steps, 1); });
    check_throws("settling refuses a missing step", [&] { settle_cycles(two, steps, 2); });
    check_throws("settling refuses an empty phase", [&] { settle_cycles(PolarPhase{}, steps, 0); });
    check_throws("segments refuse steps out of order", [] { segments({2e-9, 1e-9}, 3e-9); });
}

std::vector<double> grid(double first, int count)
{
    std::vector<double> edges;
    for (int n = 0; n < count; ++n)
        edges.push_back(first + n * period);
    return edges;
}

void test_detector()
{
    std::cout << "detector error" << std::endl;
    const std::vector<double> sout = grid(100 * ps, 40);
    const auto late_error = detector_error(sout, grid(97 * ps, 40), period);
    check("e is positive when sout crosses after winc", late_error.size() == 40 && std::abs(late_error[10].error - 3 * ps) < 1e-15);
    const auto early_error = detector_error(sout, grid(104 * ps, 40), period);
    check("e is negative when sout crosses before winc", early_error.size() == 40 && std::abs(early_error[10].error + 4 * ps) < 1e-15);

    // Match the nearest winc edge, not the next one
    const auto near = detector_error(sout, grid(220 * ps, 40), period);
    check("nearest winc edge is taken", near.size() == 40 && std::abs(near[10].error + 120 * ps) < 1e-15);
    check("edges further than T/2 are left out", detector_error({100 * ps}, {300 * ps}, period).empty());

    // Keep the largest segment mean with its sign, in both orders
    const std::vector<Segment> steps = segments({0.0, 20 * period}, 40 * period);
    std::vector<double> winc_a = grid(98 * ps, 20), winc_b = grid(103 * ps + 20 * period, 20);
    winc_a.insert(winc_a.end(), winc_b.begin(), winc_b.end());
    check_near("static error keeps -3 ps over +2 ps", static_error(detector_error(sout, winc_a, period), steps), -3 * ps, 1e-15);
    std::vector<double> winc_c = grid(97 * ps, 20), winc_d = grid(102 * ps + 20 * period, 20);
    winc_c.insert(winc_c.end(), winc_d.begin(), winc_d.end());
    check_near("static error keeps +3 ps over -2 ps", static_error(detector_error(sout, winc_c, period), steps), 3 * ps, 1e-15);
    check_throws("static error refuses a short segment",
                 [&] { static_error(detector_error(sout, winc_a, period), segments({0.0, 30 * period}, 40 * period)); });
    check_throws("static error refuses no edges", [&] { static_error({}, steps); });

    // Take the spread over the last 20 cycles, the worse segment kept in both orders
    std::vector<DetectorSample> spread_a, spread_b;
    for (int n = 0; n < 40; ++n) {
        const double wobble = (n % 2 ? 0.5 : -0.5) * ps * (n < 20 ? 1.6 : 1.0);
        spread_a.push_back({sout[n], sout[n], wobble});
        spread_b.push_back({sout[n], sout[n], (n % 2 ? 0.5 : -0.5) * ps * (n < 20 ? 1.0 : 1.6)});
    }
    check_near("spread keeps 1.6 ps from the first segment", error_spread(spread_a, steps), 1.6 * ps, 1e-16);
    check_near("spread keeps 1.6 ps from the second segment", error_spread(spread_b, steps), 1.6 * ps, 1e-16);

    // Count only the last 20 cycles, a 3 ps jump 25 cycles back is left out
    std::vector<DetectorSample> window_case;
    for (int n = 0; n < 40; ++n)
        window_case.push_back({n * period, n * period, (n == 15 ? 3.0 : n == 22 ? 1.6 : 0.0) * ps});
    check_near("spread window is the last 20 cycles", error_spread(window_case, segments({0.0}, 40 * period)), 1.6 * ps,
               1e-16);
}

void test_decisions()
{
    std::cout << "decisions" << std::endl;
    std::vector<DetectorSample> error;
    for (int n = 0; n < 8; ++n)
        error.push_back({100 * ps + n * period, 97 * ps + n * period, (n < 4 ? 3.0 : -0.5) * ps});
    check("late on e > 0 is right", wrong_decisions({{97 * ps, true}}, error, period) == 0);
    check("early on e > 0 is wrong", wrong_decisions({{97 * ps, false}}, error, period) == 1);
    check("a decision inside the 1 ps dead band is not judged",
          wrong_decisions({{97 * ps + 5 * period, true}, {97 * ps + 6 * period, false}}, error, period) == 0);
    check("a decision with no e to compare is wrong", wrong_decisions({{97 * ps + 20 * period, true}}, error, period) == 1);

    // Read decisions from waveforms, sample_en high around every fourth winc edge
    const std::vector<double> winc = grid(97 * ps, 16);
    std::vector<double> enable_rise, enable_fall;
    for (int n = 0; n < 16; n += 4) {
        enable_rise.push_back(winc[n] - 60 * ps);
        enable_fall.push_back(winc[n] + 60 * ps);
    }
    const Waveform late = clock({winc[4] + 20 * ps}, {winc[8] + 20 * ps});
    const std::string path = write_table("decisions.dat", {{"v(en)", clock(enable_rise, enable_fall)}, {"v(late)", late}},
                                         17 * period);
    const Table table = Table::load(path);
    const auto latched = decisions(winc, table.trace("v(en)"), table.trace("v(late)"), vdd / 2, period / 2);
    const bool expected = latched.size() == 4 && !latched[0].late && latched[1].late && !latched[2].late &&
                          !latched[3].late && std::abs(latched[1].time - winc[4]) < 1e-15;
    check("decisions are read at enabled winc edges", expected);
}

void test_lock()
{
    std::cout << "lock criteria" << std::endl;
    const Range interval{-5 * ps, 10 * ps};
    const LockCheck good{{100, 100}, 0.5 * ps, {1 * ps, 4 * ps}, 0};
    check("a hop meeting every criterion is locked", good.locked(interval));
    LockCheck missing = good;
    missing.edges.hop = 98;
    check("a hop short of edges is not locked", !missing.locked(interval));
    LockCheck moving = good;
    moving.spread = 1.2 * ps;
    check("a hop whose e moves 1.2 ps is not locked", !moving.locked(interval));
    LockCheck outside = good;
    outside.operating = {-6 * ps, 4 * ps};
    check("a hop below the surfing interval is not locked", !outside.locked(interval));
    outside.operating = {1 * ps, 11 * ps};
    check("a hop above the surfing interval is not locked", !outside.locked(interval));
    LockCheck wrong = good;
    wrong.wrong = 1;
    check("a hop with a wrong decision is not locked", !wrong.locked(interval));

    // Count edges against the source by their causes
    std::vector<double> source;
    std::vector<Cause> hop, swallowed, doubled;
    for (int n = 0; n < 80; ++n) {
        source.push_back(n * period / 2 + 50 * ps);
        hop.push_back({source.back(), source.back() + 700 * ps, n % 2 == 0});
        if (n != 40 && n != 41)
            swallowed.push_back(hop.back());
        doubled.push_back(hop.back());
        if (n == 30 || n == 31)
            doubled.push_back({source.back(), source.back() + 720 * ps, n % 2 == 1});
    }
    const EdgeCount full = edge_count(source, hop, 700 * ps, period, 1e-9, 21e-9);
    check("a hop following every edge has the source's count", full.source == full.hop && full.source == 72,
          std::to_string(full.source) + " against " + std::to_string(full.hop));
    const EdgeCount short_count = edge_count(source, swallowed, 700 * ps, period, 1e-9, 21e-9);
    check("a swallowed pulse shows in the count", short_count.hop == short_count.source - 2);
    const EdgeCount long_count = edge_count(source, doubled, 700 * ps, period, 1e-9, 21e-9);
    check("an extra pulse shows in the count", long_count.hop == long_count.source + 2);
    const EdgeCount late_span = edge_count(source, swallowed, 700 * ps, period, 6e-9, 21e-9);
    check("a pulse swallowed before the span is not counted", late_span.hop == late_span.source);

    // Place the arrival s from the input and the window node
    std::vector<std::vector<Sample>> arrivals{
        arrival(grid(105 * ps, 40), grid(100 * ps, 40), period),
        arrival(grid(228 * ps, 40), grid(225 * ps, 40), period)};
    const Range range = operating_range(arrivals, segments({0.0, 20 * period}, 40 * period));
    check("operating range spans 3 to 5 ps", std::abs(range.low - 3 * ps) < 1e-15 && std::abs(range.high - 5 * ps) < 1e-15);
    check_throws("operating range refuses no arrivals", [] { operating_range({}, segments({0.0}, 1e-9)); });
}

void test_power()
{
    std::cout << "power" << std::endl;

    // Average a current of -1 mA plus a 2 mA triangle each cycle, uneven time steps
    std::vector<double> time, current;
    for (int n = 0; n < 12; ++n) {
        const double start = n * period;
        for (double offset : {0.0, 10 * ps, 25 * ps, 40 * ps, 130 * ps}) {
            time.push_back(start + offset);
            current.push_back(offset == 25 * ps ? -3e-3 : -1e-3);
        }
    }
    time.push_back(12 * period);
    current.push_back(-1e-3);
    const Trace trace{time, current};

    // Expect -1.12 mA because the triangle adds 2 mA x 30 ps / 2 = 30 fC a cycle
    check_near("average of a known current", average(trace, 2 * period, 10 * period), -1.12e-3, 1e-9);
    check_near("power delivered at 0.7 V is 0.784 mW", delivered_power(trace, 0.7, 2 * period, 10 * period), 0.784e-3, 1e-9);
    // Take -1 mA from 5 to 10 ps, then the ramp towards -3 mA reaches -5/3 mA at 15 ps
    check_near("window ends between samples are interpolated", average(trace, 5 * ps, 15 * ps),
               -(5 + 0.5 * (1 + 5.0 / 3) * 5) / 10 * 1e-3, 1e-9);
    check_throws("average refuses an empty window", [&] { average(trace, 1e-9, 1e-9); });
    check_throws("average refuses a window past the end", [&] { average(trace, 0.0, 1e-6); });

    // Build a table with a clock and supply for the tool
    std::vector<double> rise, fall;
    for (int n = 0; n < 12; ++n) {
        rise.push_back(100 * ps + n * period);
        fall.push_back(225 * ps + n * period);
    }
    const auto drawn = [](double t) { return -1e-3 - 0.5e-3 * triangle(t); };
    const auto returned = [&](double t) { return -drawn(t); };
    const std::string path = write_table("power.dat", {{"v(src)", clock(rise, fall)}}, 13 * period,
                                         {{"i(vdd)", drawn}, {"i(vret)", returned}});
    const Result tool_power = run_tool({"power", "--table", path, "--vdd", "0.7", "--supply", "i(vdd)", "--source", "v(src)"});
    check_near("tool prints delivered power positive in mW", figure(tool_power, "power_mw"), 0.7 * 1.25, 1e-4);
    check_refused("tool refuses a supply that absorbs power",
                  {"power", "--table", path, "--vdd", "0.7", "--supply", "i(vret)", "--source", "v(src)"});
    check_refused("tool refuses more cycles than the run has",
                  {"power", "--table", path, "--vdd", "0.7", "--supply", "i(vdd)", "--source", "v(src)", "--cycles", "12"});
    check_refused("tool refuses a missing supply column",
                  {"power", "--table", path, "--vdd", "0.7", "--supply", "i(vx)", "--source", "v(src)"});
}

void test_grid()
{
    std::cout << "edge grid" << std::endl;
    const std::string path = cases + "/grid_jitter_duty.dat";
    const Table table = Table::load(path);
    const auto rising = crossings(table.trace("v(clk)"), vdd / 2, Edge::rising);
    const auto falling = crossings(table.trace("v(clk)"), vdd / 2, Edge::falling);
    check_near("rising residual of 4 ps pk-pk jitter is 4.0 ps", grid_residual(rising), 4 * ps, 0.01 * ps);
    check("falling residual is smaller", grid_residual(falling) < 3.9 * ps);
    check_near("worse polarity kept, rising first", grid_residual(rising, falling), 4 * ps, 0.01 * ps);
    check_near("worse polarity kept, falling first", grid_residual(falling, rising), 4 * ps, 0.01 * ps);

    // Show that one grid for both polarities counts the 1% duty error
    std::vector<double> merged = rising;
    merged.insert(merged.end(), falling.begin(), falling.end());
    std::sort(merged.begin(), merged.end());
    check("one shared grid would read over 6 ps", grid_residual(merged) > 6 * ps);

    const Result printed = run_tool({"grid", "--table", path, "--signal", "v(clk)", "--vdd", "0.7"});
    check_near("tool prints out_pp_ps = 4.0", figure(printed, "out_pp_ps"), 4.0, 0.01);
    const Result named = run_tool({"grid", "--table", path, "--signal", "v(clk)", "--vdd", "0.7", "--name", "self_pp_ps"});
    check("tool prints the figure under the given name", named.figures.count("self_pp_ps") == 1);
    check_refused("tool refuses a window with too few edges",
                  {"grid", "--table", path, "--signal", "v(clk)", "--vdd", "0.7", "--from-ns", "32.0"});
    check_refused("tool refuses a garbled table", {"grid", "--table", cases + "/garbled.dat", "--signal", "v(a)", "--vdd", "0.7"});
    check_refused("tool refuses a missing column", {"grid", "--table", path, "--signal", "v(none)", "--vdd", "0.7"});
    check_refused("tool refuses an unparsable vdd", {"grid", "--table", path, "--signal", "v(clk)", "--vdd", "0,7"});
    check_refused("tool refuses a missing vdd", {"grid", "--table", path, "--signal", "v(clk)"});
    check_refused("tool refuses an unknown option", {"grid", "--table", path, "--signal", "v(clk)", "--vdd", "0.7", "--jitter", "1"});
    check_throws("grid refuses three edges", [] { grid_residual({0.0, 1.0, 2.0}); });
}

// One-hop chain with known phases, detector error and operating point
struct ChainCase {
    double static_error = 2 * ps;
    bool late_follows_error = true;
    bool swallow_pulse = false;
    double rising_tau = 4;
    double falling_tau = 2;
    double second_rising_tau = 4;
    double second_falling_tau = 2;
    double second_stage_error = -3 * ps;
    bool startup_pulses = false;
    double rising_drift = 0.0;
    double falling_drift = 0.0;
};

std::string write_chain(const std::string& file, const ChainCase& chain)
{
    constexpr int cycles = 110;
    constexpr double step = 37.5 * ps;
    std::vector<double> src_r, src_f, in_r, in_f, hop_r, hop_f, win_r, win_f, sout_r, sout_f, winc_r, winc_f;
    std::vector<double> enable_r, enable_f, late_r, late_f, other_winc_r, other_winc_f;
    bool late = false;

    // Run the clocks two cycles past the end of the table, as a deck's source does
    for (int n = 0; n < cycles + 2; ++n) {
        const double shift = (n >= 10 && n < 60) ? step : 0.0;
        const int since = n >= 60 ? n - 60 : n - 10;
        const double rising_tau = n >= 60 ? chain.second_rising_tau : chain.rising_tau;
        const double falling_tau = n >= 60 ? chain.second_falling_tau : chain.falling_tau;
        const double decay_r = n >= 10 ? std::exp(-since / rising_tau) : 0.0;
        const double decay_f = n >= 10 ? std::exp(-since / falling_tau) : 0.0;
        const double sign = n >= 60 ? -1.0 : 1.0;
        const double rise = 100 * ps + n * period + shift;
        const double fall = rise + 125 * ps;
        src_r.push_back(rise);
        src_f.push_back(fall);
        in_r.push_back(rise + 20 * ps);
        in_f.push_back(fall + 20 * ps);
        win_r.push_back(in_r.back() - 5 * ps - sign * step * decay_r);
        win_f.push_back(in_f.back() - 4 * ps - sign * step * decay_f);

        // Let the hop lag the step and catch up, with rising and falling 6 ps apart
        // The stage inverts, so a rising hop crossing follows a falling source crossing by 178 ps and a falling one
        // a rising source crossing by 172 ps.
        // Before the step the hop may still drift by a given amount a cycle, reaching its final phase at cycle 9
        const double hop_rise = fall + 178 * ps - sign * step * decay_r - (n < 10 ? (9 - n) * chain.rising_drift : 0.0);
        const double hop_fall = rise + 172 * ps - sign * step * decay_f - (n < 10 ? (9 - n) * chain.falling_drift : 0.0);
        if (!(chain.swallow_pulse && n == 80)) {
            hop_r.push_back(hop_rise);
            hop_f.push_back(hop_fall);
        }
        sout_r.push_back(hop_rise - 40 * ps);
        sout_f.push_back(hop_fall - 40 * ps);
        const double error = chain.static_error * (1 + decay_r);
        winc_r.push_back(sout_r.back() - error);
        winc_f.push_back(winc_r.back() + 125 * ps);
        other_winc_r.push_back(sout_r.back() - chain.second_stage_error * (1 + decay_r));
        other_winc_f.push_back(other_winc_r.back() + 125 * ps);

        // Fire the detector every eighth cycle and latch its answer
        if (n % 8 == 4) {
            enable_r.push_back(winc_r.back() - 60 * ps);
            enable_f.push_back(winc_r.back() + 60 * ps);
            const bool answer = chain.late_follows_error ? error > 0 : error <= 0;
            if (answer != late) {
                (answer ? late_r : late_f).push_back(winc_r.back() + 20 * ps);
                late = answer;
            }
        }
    }
    // Put two start-up pulses on the hop, the second after the first source crossing and before its answer
    if (chain.startup_pulses) {
        hop_r.insert(hop_r.begin(), {60 * ps, 260 * ps});
        hop_f.insert(hop_f.begin(), {90 * ps, 290 * ps});
    }
    const auto supply = [](double t) { return -1e-3 - 0.4e-3 * triangle(t); };
    return write_table(file,
                       {{"v(src)", clock(src_r, src_f)}, {"v(h0)", clock(in_r, in_f)}, {"v(h1)", clock(hop_r, hop_f)},
                        {"v(xs1.win)", clock(win_r, win_f)}, {"v(xs1.sout)", clock(sout_r, sout_f)},
                        {"v(xs1.winc)", clock(winc_r, winc_f)}, {"v(xs1.sample_en)", clock(enable_r, enable_f)},
                        {"v(late1)", clock(late_r, late_f)}, {"v(xs2.winc)", clock(other_winc_r, other_winc_f)}},
                       cycles * period + 400 * ps, {{"i(vdd)", supply}});
}

std::vector<std::string> chain_arguments(const std::string& path)
{
    return {"chain", "--table", path, "--vdd", "0.7", "--period-ps", "250", "--source", "v(src)", "--hop", "v(h1)",
            "--stage-in", "v(h0)", "--win", "v(xs1.win)", "--sout", "v(xs1.sout)", "--winc", "v(xs1.winc)",
            "--late", "v(late1)", "--sample-en", "v(xs1.sample_en)", "--supply", "i(vdd)", "--step-times-ns", "2.5,15.05",
            "--steps-ps", "37.5,-37.5", "--s-lo", "-10", "--s-hi", "10"};
}

void test_chain()
{
    std::cout << "chain" << std::endl;

    // Expect 12 cycles because 37.5 exp(-n/4) stays above 2 ps up to n = 11, then e = +2 ps and 0.84 mW
    const std::string path = write_chain("chain.dat", ChainCase{});
    const Result good = run_tool(chain_arguments(path));
    check("chain runs", good.code == 0, good.text);
    check("one hop locked", figure(good, "hops_locked") == 1, good.text);
    check("settles in 12 cycles", figure(good, "settle_cycles") == 12, good.text);
    check_near("static error is +2.0 ps", figure(good, "static_error_ps"), 2.0, 0.001);
    check_near("power is 0.84 mW", figure(good, "power_mw"), 0.84, 0.0005);
    check_near("first step moves hop 1 by -37.5 ps", figure(good, "# step1_excursion_ps"), -37.5, 0.01);
    check_near("second step moves hop 1 by +37.5 ps", figure(good, "# step2_excursion_ps"), 37.5, 0.01);
    check_near("hop 1 lags its cause by 175 ps", figure(good, "# hop1_delay_ps"), 175, 0.01);
    check("hop 1 keeps the source's 201 edges", figure(good, "# hop1_edges") == 201 &&
                                                    figure(good, "# hop1_source_edges") == 201, good.text);
    check("a hop still before the step reads settled", figure(good, "prestep_settled") == 1 &&
                                                         figure(good, "prestep_drift_ps") == 0, good.text);

    // Pair across start-up pulses
    ChainCase startup;
    startup.startup_pulses = true;
    const Result pulses = run_tool(chain_arguments(write_chain("chain_startup.dat", startup)));
    check_near("start-up pulses leave the delay at 175 ps", figure(pulses, "# hop1_delay_ps"), 175, 0.01);
    check("start-up pulses leave 201 edges and 12 cycles", figure(pulses, "# hop1_edges") == 201 &&
                                                               figure(pulses, "settle_cycles") == 12 &&
                                                               figure(pulses, "hops_locked") == 1, pulses.text);

    // Read the drift before the first step, 0.1 ps a cycle rising against 0.04 ps falling, in both orders
    ChainCase drifting;
    drifting.rising_drift = 0.1 * ps;
    drifting.falling_drift = 0.04 * ps;
    const Result drift = run_tool(chain_arguments(write_chain("chain_drift.dat", drifting)));
    check_near("rising drift of 0.7 ps over 8 cycles kept", figure(drift, "prestep_drift_ps"), 0.7, 0.001);
    check_near("rising offset of -0.35 ps from the final phase kept", figure(drift, "prestep_offset_ps"), -0.35, 0.003);
    check("a hop drifting 0.7 ps reads unsettled", figure(drift, "prestep_settled") == 0, drift.text);
    std::swap(drifting.rising_drift, drifting.falling_drift);
    const Result swapped_drift = run_tool(chain_arguments(write_chain("chain_drift_swapped.dat", drifting)));
    check_near("falling drift of 0.7 ps over 8 cycles kept", figure(swapped_drift, "prestep_drift_ps"), 0.7, 0.001);
    check_near("falling offset of -0.35 ps kept", figure(swapped_drift, "prestep_offset_ps"), -0.35, 0.003);
    ChainCase slight;
    slight.rising_drift = 0.02 * ps;
    const Result small = run_tool(chain_arguments(write_chain("chain_drift_small.dat", slight)));
    check("a hop drifting 0.14 ps reads settled", figure(small, "prestep_settled") == 1 &&
                                                    std::abs(figure(small, "prestep_drift_ps") - 0.14) < 0.001, small.text);

    // Swap the slow polarity and the error sign
    ChainCase other;
    other.rising_tau = 2;
    other.falling_tau = 4;
    other.static_error = -3 * ps;
    const Result swapped = run_tool(chain_arguments(write_chain("chain_swapped.dat", other)));
    check("slow falling edge gives the same 12 cycles", figure(swapped, "settle_cycles") == 12, swapped.text);
    check_near("static error is -3.0 ps", figure(swapped, "static_error_ps"), -3.0, 0.001);
    check("negative error still locks", figure(swapped, "hops_locked") == 1, swapped.text);

    // Keep the slower step in both orders
    ChainCase slow_second;
    slow_second.rising_tau = 2;
    slow_second.second_rising_tau = 5;
    const Result later = run_tool(chain_arguments(write_chain("chain_slow_second.dat", slow_second)));
    check("slower second step sets 15 cycles", figure(later, "settle_cycles") == 15, later.text);
    ChainCase slow_first;
    slow_first.rising_tau = 5;
    slow_first.second_rising_tau = 2;
    const Result earlier = run_tool(chain_arguments(write_chain("chain_slow_first.dat", slow_first)));
    check("slower first step sets 15 cycles", figure(earlier, "settle_cycles") == 15, earlier.text);

    // Add a second stage whose e is -3 ps against decisions that read late
    auto two_hops = chain_arguments(path);
    for (std::size_t i = 10; i <= 22; i += 2)
        two_hops[i] += "," + two_hops[i];
    two_hops[18] = "v(xs1.winc),v(xs2.winc)";
    const Result pair = run_tool(two_hops);
    check("two hops, the second with wrong decisions, count one locked", figure(pair, "hops_locked") == 1, pair.text);
    check_near("worst static error -3 ps kept, worse hop second", figure(pair, "static_error_ps"), -3.0, 0.001);
    two_hops[18] = "v(xs2.winc),v(xs1.winc)";
    const Result reversed = run_tool(two_hops);
    check("the same with the hops in the other order", figure(reversed, "hops_locked") == 1 &&
                                                          figure(reversed, "# hop1_locked") == 0, reversed.text);
    check_near("worst static error -3 ps kept, worse hop first", figure(reversed, "static_error_ps"), -3.0, 0.001);

    // Break one criterion at a time
    ChainCase wrong;
    wrong.late_follows_error = false;
    const Result inverted = run_tool(chain_arguments(write_chain("chain_wrong.dat", wrong)));
    check("inverted decisions unlock the hop", figure(inverted, "hops_locked") == 0 &&
                                                   figure(inverted, "# hop1_wrong_decisions") > 0, inverted.text);
    ChainCase swallow;
    swallow.swallow_pulse = true;
    const Result lost = run_tool(chain_arguments(write_chain("chain_swallow.dat", swallow)));
    check("a swallowed pulse unlocks the hop", lost.code == 0 && figure(lost, "hops_locked") == 0, lost.text);
    check("a swallowed pulse leaves the hop unsettled for the whole segment", figure(lost, "settle_cycles") == 50,
          lost.text);
    check("a swallowed pulse counts two edges short at 175 ps", figure(lost, "# hop1_edges") == 199 &&
                                                                     std::abs(figure(lost, "# hop1_delay_ps") - 175) < 0.01,
          lost.text);
    auto narrow = chain_arguments(path);
    narrow[narrow.size() - 1] = "4.5";
    const Result outside = run_tool(narrow);
    check("an arrival outside the interval unlocks the hop", figure(outside, "hops_locked") == 0, outside.text);

    // Refuse wrong step times, missing columns and short lists
    auto late_steps = chain_arguments(path);
    late_steps[late_steps.size() - 7] = "5,15";
    check_refused("chain refuses step times where no step is", late_steps);
    auto missing = chain_arguments(path);
    missing[14] = "v(xs1.nowin)";
    check_refused("chain refuses a missing column", missing);
    auto flat = chain_arguments(path);
    flat[10] = "i(vdd)";
    check_refused("chain refuses a hop that never crosses", flat);
    auto first_step = chain_arguments(path);
    first_step[first_step.size() - 7] = "1.5,15.05";
    const Result early_step = run_tool(first_step);
    check("chain refuses a first step with fewer than 8 cycles before it",
          early_step.code == 2 && early_step.text.find("before the first step") != std::string::npos, early_step.text);
    auto extra = chain_arguments(path);
    extra[12] = "v(h0),v(h1)";
    check_refused("chain refuses lists of unequal length", extra);
    auto no_supply = chain_arguments(path);
    no_supply.erase(no_supply.begin() + 23, no_supply.begin() + 25);
    check_refused("chain refuses a missing option", no_supply);
    auto too_short = chain_arguments(path);
    too_short[too_short.size() - 7] = "2.5,26";
    check_refused("chain refuses a segment too short to average", too_short);
}

// Delay line table with D_fall = 60 + 1.5 U b + 1.5 f, d_rise slower by an offset, tau_c = D / 6
struct LineCase {
    int cell_units = 16;
    double rise_offset = 0.4;
    std::vector<std::pair<int, int>> left_out;
    std::map<std::pair<int, int>, double> rise_shift;
    std::map<std::pair<int, int>, double> fall_shift;
    std::map<std::pair<int, int>, double> tauc_ratio;
    std::string spoiled_row;
};

std::vector<std::pair<int, int>> line_codes()
{
    std::vector<std::pair<int, int>> codes;
    for (int band = 0; band < 8; ++band)
        codes.insert(codes.end(), {{band, 0}, {band, 31}});
    for (int fine = 1; fine <= 30; ++fine)
        codes.push_back({0, fine});
    codes.insert(codes.end(), {{3, 15}, {3, 16}, {7, 15}, {7, 16}});
    std::sort(codes.begin(), codes.end());
    return codes;
}

std::string write_line(const std::string& file, const LineCase& line)
{
    const std::string path = (scratch / file).string();
    std::ofstream out(path);
    out << "# band fine d_rise_ps d_fall_ps tauc_ps power_uw clock_ps\n";
    for (const auto& code : line_codes()) {
        if (std::find(line.left_out.begin(), line.left_out.end(), code) != line.left_out.end())
            continue;
        const auto [band, fine] = code;
        const double fall = 60 + 1.5 * line.cell_units * band + 1.5 * fine;
        const double rise = fall + line.rise_offset + (line.rise_shift.count(code) ? line.rise_shift.at(code) : 0.0);
        const double shifted = fall + (line.fall_shift.count(code) ? line.fall_shift.at(code) : 0.0);
        const double ratio = line.tauc_ratio.count(code) ? line.tauc_ratio.at(code) : 1.0 / 6;
        char text[160];
        std::snprintf(text, sizeof text, "%d %d %.6f %.6f %.6f %.2f %d\n", band, fine, rise, shifted,
                      ratio * (rise + shifted) / 2, 100.0 + 10 * band + fine, band < 6 ? 250 : 500);
        out << (line.spoiled_row.empty() || band != 2 || fine != 0 ? text : line.spoiled_row + "\n");
    }
    return path;
}

std::vector<std::string> pick_arguments(const std::string& path, double period, double offset, int cell_units)
{
    return {"pick", "--table", path, "--period-ps", std::to_string(period), "--offset-ps", std::to_string(offset),
            "--cell-units", std::to_string(cell_units)};
}

// Read the plain first line of pick
bool picked(const Result& result, int band, int fine, double error)
{
    std::istringstream line(result.text);
    int got_band = -1, got_fine = -1;
    double got_error = NAN;
    line >> got_band >> got_fine >> got_error;
    return result.code == 0 && got_band == band && got_fine == fine && std::abs(got_error - error) < 0.0015;
}

void test_line()
{
    std::cout << "delay line table" << std::endl;
    const std::string path = write_line("line.dat", LineCase{});
    const LineTable table = LineTable::load(path);
    check("table holds 50 codes", table.codes().size() == 50);
    check_near("fall delay interpolates band 3 fine 8", table.fall(3, 8), 60 + 72 + 12, 1e-9);
    check_near("tau_c interpolates band 5 fine 20", table.tauc(5, 20), (60 + 120 + 30 + 0.2) / 6, 1e-6);

    // Check every figure of the plain ramp
    const Result plain = run_tool({"line", "--table", path});
    check("line runs", plain.code == 0, plain.text);
    check_near("d_min_ps is the slower polarity, 60.40", figure(plain, "d_min_ps"), 60.4, 1e-9);
    check_near("d_max_ps is the faster polarity, 274.50", figure(plain, "d_max_ps"), 274.5, 1e-9);
    check_near("step_max_ps is 1.5", figure(plain, "step_max_ps"), 1.5, 1e-9);
    check_near("step_mid_ps is 1.5", figure(plain, "step_mid_ps"), 1.5, 1e-9);
    check_near("band_overlap_ps is 22.5", figure(plain, "band_overlap_ps"), 22.5, 1e-9);
    check_near("rise_fall_skew_ps is 0.4", figure(plain, "rise_fall_skew_ps"), 0.4, 1e-9);
    check_near("tauc_ratio_max is 1/6", figure(plain, "tauc_ratio_max"), 0.167, 1e-9);
    check_near("power_null_uw is taken at band 2 fine 0", figure(plain, "power_null_uw"), 120.0, 1e-9);
    check("power_null code is band 2 fine 0",
          figure(plain, "power_null_band") == 2 && figure(plain, "power_null_fine") == 0, plain.text);
    check("codes_below_4ghz counts bands 6 and 7", figure(plain, "codes_below_4ghz") == 6, plain.text);

    // Keep the worst step and overlap whichever polarity holds it
    LineCase rise_case;
    rise_case.rise_shift[{0, 10}] = 1.0;
    rise_case.fall_shift[{5, 31}] = -3.0;
    rise_case.tauc_ratio[{0, 4}] = 0.2;
    LineCase fall_case;
    fall_case.fall_shift[{0, 10}] = 1.0;
    fall_case.rise_shift[{5, 31}] = -3.0;
    fall_case.tauc_ratio[{7, 16}] = 0.15;
    const Result rise_worst = run_tool({"line", "--table", write_line("line_rise.dat", rise_case)});
    const Result fall_worst = run_tool({"line", "--table", write_line("line_fall.dat", fall_case)});
    for (const auto* result : {&rise_worst, &fall_worst}) {
        const std::string order = result == &rise_worst ? ", worst in rise" : ", worst in fall";
        check_near("step_max_ps is 2.5" + order, figure(*result, "step_max_ps"), 2.5, 1e-9);
        check_near("step_min_ps is 0.5" + order, figure(*result, "step_min_ps"), 0.5, 1e-9);
        check_near("band_overlap_ps is 19.5" + order, figure(*result, "band_overlap_ps"), 19.5, 1e-9);
    }
    check_near("rise_fall_skew_ps is 3.4 with fall lowered", figure(rise_worst, "rise_fall_skew_ps"), 3.4, 1e-9);
    check_near("rise_fall_skew_ps is 2.6 with rise lowered", figure(fall_worst, "rise_fall_skew_ps"), 2.6, 1e-9);
    check_near("tauc_ratio_max keeps 0.2", figure(rise_worst, "tauc_ratio_max"), 0.2, 1e-9);
    check_near("tauc_ratio_min keeps 0.15", figure(fall_worst, "tauc_ratio_min"), 0.15, 1e-9);

    // Refuse missing codes and bad tables
    LineCase no_mid;
    no_mid.left_out = {{3, 16}};
    check_refused("line refuses a table without band 3 fine 16", {"line", "--table", write_line("line_no_mid.dat", no_mid)});
    LineCase no_end;
    no_end.left_out = {{4, 0}};
    check_refused("line refuses a table without band 4 fine 0", {"line", "--table", write_line("line_no_end.dat", no_end)});
    LineCase garbled;
    garbled.spoiled_row = "2 0 108.4 108.0 18.0x 120.00 250";
    check_refused("line refuses a garbled number", {"line", "--table", write_line("line_garbled.dat", garbled)});
    LineCase short_row;
    short_row.spoiled_row = "2 0 108.4 108.0 120.00 250";
    check_refused("line refuses a short row", {"line", "--table", write_line("line_short.dat", short_row)});
    LineCase twice;
    twice.spoiled_row = "2 31 108.4 108.0 18.0 120.00 250";
    check_refused("line refuses a code given twice", {"line", "--table", write_line("line_twice.dat", twice)});
    check_refused("line refuses a table without its header", {"line", "--table", cases + "/ramp.dat"});
    check_refused("line refuses a missing file", {"line", "--table", cases + "/absent.dat"});
}

void test_pick()
{
    std::cout << "code pick" << std::endl;
    LineCase narrow;
    narrow.rise_offset = 0;
    narrow.cell_units = 24;
    const std::string path = write_line("pick.dat", narrow);

    // Expect the search to hop from band 0 fine 28 to band 1 fine 8, where e = -1 ps, and acquisition to keep
    // fine 7 at e = 0.75 ps
    const Result base = run_tool(pick_arguments(path, 250, 0.3, 24));
    check("null at band 1 fine 7, e = 0.75 ps", picked(base, 1, 7, 0.75), base.text);
    check("search stops at band 1 fine 8 after 9 positions",
          figure(base, "# search_positions") == 9 && figure(base, "# search_stop_band") == 1 &&
              figure(base, "# search_stop_fine") == 8 && figure(base, "# search_stop_error_ps") == -1.0,
          base.text);
    const Result figures = run_tool({"pick", "--table", path, "--period-ps", "250", "--offset-ps", "0.3",
                                     "--cell-units", "24", "--figures"});
    check("--figures prints pick_band, pick_fine and pick_error_ps",
          figure(figures, "pick_band") == 1 && figure(figures, "pick_fine") == 7 &&
              std::abs(figure(figures, "pick_error_ps") - 0.75) < 1e-9, figures.text);

    // Move the null with the offset, both signs
    check("offset +3 ps gives band 1 fine 6", picked(run_tool(pick_arguments(path, 250, 3, 24)), 1, 6, 2.5));
    check("offset -3 ps gives band 1 fine 9", picked(run_tool(pick_arguments(path, 250, -3, 24)), 1, 9, -2.75));

    // Keep the early code of the last pair when it is the nearer, at a null near band 0 fine 22
    const Result low = run_tool(pick_arguments(path, 216.2, 0.3, 24));
    check("null at band 0 fine 22 keeps the early code, e = -0.4 ps", picked(low, 0, 22, -0.4), low.text);
    check("the search stops at fine 24, one position past the null",
          figure(low, "# search_stop_band") == 0 && figure(low, "# search_stop_fine") == 24, low.text);
    check("no hop without need", figure(low, "# band_hop") == 0 && figure(base, "# band_hop") == 0, low.text);

    // Follow acquisition across the hop when the coarse cell is four units heavy
    LineCase heavy = narrow;
    heavy.cell_units = 28;
    const Result hop = run_tool(pick_arguments(write_line("pick_heavy.dat", heavy), 240, 0.3, 24));
    check("heavy cell: band 1 reads early down to fine 2, so the code is band 0 fine 28", picked(hop, 0, 28, 1.0),
          hop.text);
    check("the hop is reported", figure(hop, "# band_hop") == 1 && figure(hop, "# search_stop_band") == 1, hop.text);

    // Hop at equal load with 16-unit cells too
    LineCase sixteen = narrow;
    sixteen.cell_units = 16;
    check("16-unit cells give band 1 fine 15",
          picked(run_tool(pick_arguments(write_line("pick_16.dat", sixteen), 250, 0.3, 16)), 1, 15, 0.75));

    // Check the search and the interpolation on the library call
    const LineTable table = LineTable::load(path);
    const Pick direct = pick_code(table, {250, 0.3, 24});
    bool moves = direct.search.front().band == 0 && direct.search.front().fine == 0;
    for (std::size_t i = 1; i < direct.search.size(); ++i) {
        const SearchStep& from = direct.search[i - 1];
        const SearchStep& to = direct.search[i];
        moves = moves && (to.band - from.band) * 24 + to.fine - from.fine == 4;
    }
    check("library search starts with all loads off and moves 4 units at a time", moves && direct.search.size() == 9);
    check_near("predicted error at band 3 fine 7", predicted_error(table, 3, 7, 250), 125 - 7.0 / 6 * (168 + 10.5), 1e-9);

    // Refuse nulls out of range, bad tables and bad options
    check_refused("pick refuses a null past band 7", pick_arguments(path, 900, 0.3, 24));
    check_refused("pick refuses a null below band 0 fine 0", pick_arguments(path, 130, 0.3, 24));
    check_refused("pick refuses a lock within two steps of band 0 fine 0", pick_arguments(path, 145.5, 0.3, 24));
    LineCase no_top = narrow;
    no_top.left_out = {{5, 31}};
    check_refused("pick refuses a table without band 5 fine 31", pick_arguments(write_line("pick_no_top.dat", no_top), 250, 0.3, 24));
    LineCase garbled = narrow;
    garbled.spoiled_row = "2 0 108.4 nan 18.0 120.00 250";
    check_refused("pick refuses a garbled table", pick_arguments(write_line("pick_garbled.dat", garbled), 250, 0.3, 24));
    check_refused("pick refuses a missing table", pick_arguments(cases + "/absent.dat", 250, 0.3, 24));
    check_refused("pick refuses 20 cell units", pick_arguments(path, 250, 0.3, 20));
    check_refused("pick refuses a zero period", pick_arguments(path, 0, 0.3, 24));
}

// Piecewise-linear g(s) with a weak path, a surfing slope, a 0.3 ramp, then slope 1 late
struct Knees {
    double weak_end;
    double g_at_weak_end;
    double surf_slope;
    double ramp_start;
    double ramp_end;
    double weak_slope = 1.0;
};

double knee_curve(const Knees& knees, double s)
{
    const double g_ramp = knees.g_at_weak_end + knees.surf_slope * (knees.ramp_start - knees.weak_end);
    const double g_late = g_ramp + 0.3 * (knees.ramp_end - knees.ramp_start);
    if (s < knees.weak_end)
        return knees.g_at_weak_end + knees.weak_slope * (s - knees.weak_end);
    if (s < knees.ramp_start)
        return knees.g_at_weak_end + knees.surf_slope * (s - knees.weak_end);
    if (s < knees.ramp_end)
        return g_ramp + 0.3 * (s - knees.ramp_start);
    return g_late + (s - knees.ramp_end);
}

constexpr Knees rise_knees{-40, 10, 0.1, -14, -6};
constexpr Knees fall_knees{-36, 9, 0.2, -10, -2};

// Sample both curves every 1 ps, every knee on a sample, so the 2 ps grid is exact
std::string write_cycles(const std::string& file, bool swapped, const Knees& fall_curve = fall_knees)
{
    const std::string path = (scratch / file).string();
    std::ofstream out(path);
    char text[160];
    for (int n = 0; n <= 112; ++n) {
        const double s = -66 + n;
        const double rise = knee_curve(rise_knees, s);
        const double fall = knee_curve(fall_curve, s);
        std::snprintf(text, sizeof text, "%d %.4f %.6f %.4f %.6f\n", n + 1, s, swapped ? fall : rise, s,
                      swapped ? rise : fall);
        out << text;
    }
    return path;
}

std::vector<std::string> gcurve_arguments(const std::string& path, double s_min, double s_max, double g_op)
{
    return {"gcurve", "--cycles", path, "--s-min", std::to_string(s_min), "--s-max", std::to_string(s_max),
            "--s-step", "2", "--g-op", std::to_string(g_op), "--d-ps", "107.14"};
}

void test_gcurve()
{
    std::cout << "surfing curve" << std::endl;

    // Expect the knees of the slope at the grid: 0.55 and 0.6 where the weak path ends, 0.65 where the ramp ends
    const SurfGrid grid{-60, 40, 2};
    const SurfCurve curve = resample(load_cycles(write_cycles("cycles.dat", false)), grid);
    const SurfFigures exact = surf_figures(curve, 11.5);
    check("grid has 51 points", grid.points() == 51 && curve.rise.size() == 51);
    check_near("rise reaches 11.5 ps at slope 0.1", exact.slope_rise, 0.1, 1e-9);
    check_near("fall reaches 11.5 ps at slope 0.2", exact.slope_fall, 0.2, 1e-9);
    check_near("s_op is the mean of -25 and -23.5", exact.s_op, -24.25, 1e-9);
    check_near("s_lo = -34 - 2 (0.3 / 0.4), set by fall", exact.s_low, -35.5, 1e-9);
    check_near("s_hi = -8 + 2 (0.2 / 0.35), set by rise", exact.s_high, -8 + 8.0 / 7, 1e-9);
    check_near("g_lo is the rise curve at s_lo", exact.g_low, 10.45, 1e-9);
    check_near("g_hi is the rise curve at s_hi", exact.g_high, 14.4 + 0.3 * 8 / 7, 1e-9);
    check_near("rise window over its own interval", exact.window_rise, 14.4 + 0.3 * 8 / 7 - (10 + 0.1 * 2 / 9), 1e-9);
    check_near("fall window over its own interval", exact.window_fall, 14.2 + 0.3 * (10 - 4 + 8.0 / 7) - 9.1, 1e-9);
    check_near("weak is the rise curve at -60 less -60", exact.weak, 50, 1e-9);

    // Read the same through the tool, with the curve written out
    const std::string curve_path = (scratch / "g_curve.dat").string();
    auto arguments = gcurve_arguments(write_cycles("cycles.dat", false), -60, 40, 11.5);
    arguments.insert(arguments.end(), {"--curve-out", curve_path});
    const Result tool_result = run_tool(arguments);
    check("gcurve runs", tool_result.code == 0, tool_result.text);
    check_near("gslope_op keeps the larger 0.2", figure(tool_result, "gslope_op"), 0.2, 1e-9);
    check_near("window_ps prints 4.29", figure(tool_result, "window_ps"), 4.29, 1e-9);
    check_near("window_pct prints 4.0", figure(tool_result, "window_pct"), 4.0, 1e-9);
    std::ifstream written(curve_path);
    std::string header, first;
    std::getline(written, header);
    std::getline(written, first);
    check("curve file has its header and starts at -60", header == "# s_ps g_rise_ps g_fall_ps" &&
                                                             first == "-60 -10.000 -15.000", first);

    // Swap the polarity columns, the shared figures must not move
    const Result swapped = run_tool(gcurve_arguments(write_cycles("cycles_swapped.dat", true), -60, 40, 11.5));
    for (const char* name : {"gslope_op", "s_op_ps", "s_lo_ps", "s_hi_ps", "g_lo_ps", "g_hi_ps", "window_ps", "weak_ps"})
        check(std::string("swapped columns keep ") + name, figure(swapped, name) == figure(tool_result, name),
              swapped.text);
    check("swapped columns swap the polarity slopes",
          figure(swapped, "gslope_op_rise") == figure(tool_result, "gslope_op_fall") &&
              figure(swapped, "window_rise_ps") == figure(tool_result, "window_fall_ps"), swapped.text);

    // Refuse each failure of the sweep
    const std::string path = write_cycles("cycles.dat", false);
    check_refused("gcurve refuses a g_op that g never reaches", gcurve_arguments(path, -60, 40, 100));
    check_refused("gcurve refuses an interval past the high end", gcurve_arguments(path, -60, -10, 11.5));
    check_refused("gcurve refuses an interval past the low end", gcurve_arguments(path, -30, 40, 11.5));

    // Flatten the fall weak path to 0.85, which still closes the interval at the knee but fails the weak check
    Knees shallow = fall_knees;
    shallow.weak_slope = 0.85;
    const Result weak = run_tool(gcurve_arguments(write_cycles("cycles_shallow.dat", false, shallow), -60, 40, 11.5));
    check("gcurve refuses a sweep short of the weak path",
          weak.code == 2 && weak.figures.empty() && weak.text.find("weak path") != std::string::npos, weak.text);
    check_refused("gcurve refuses an operating point on a steep slope", gcurve_arguments(path, -60, 40, 20));
    check_refused("gcurve refuses a grid past the measured arrivals", gcurve_arguments(path, -70, 40, 11.5));

    // Refuse bad input files
    const std::string garbled = (scratch / "cycles_garbled.dat").string();
    std::ofstream(garbled) << "1 -60 -10 -60 -15\n2 -58 -8 -5x8 -13\n";
    check_refused("gcurve refuses a garbled number", gcurve_arguments(garbled, -60, 40, 11.5));
    const std::string short_row = (scratch / "cycles_short.dat").string();
    std::ofstream(short_row) << "1 -60 -10 -60 -15\n2 -58 -8 -58\n";
    check_refused("gcurve refuses a short row", gcurve_arguments(short_row, -60, 40, 11.5));
    const std::string backwards = (scratch / "cycles_backwards.dat").string();
    std::ofstream(backwards) << "1 -60 -10 -60 -15\n2 -62 -12 -58 -13\n3 -56 -6 -56 -11\n";
    check_refused("gcurve refuses s running backwards", gcurve_arguments(backwards, -60, -56, 11.5));
    check_refused("gcurve refuses a missing file", gcurve_arguments(cases + "/absent.dat", -60, 40, 11.5));
}

std::string write_text(const std::string& file, const std::string& text)
{
    const std::string path = (scratch / file).string();
    std::ofstream(path) << text;
    return path;
}

void test_flip()
{
    std::cout << "detector flip" << std::endl;

    // Read the sweep log, first cycle dropped and data less winc kept
    const std::string log = write_text("sweep.log", "data_slew = 2.87e-11\n"
                                                    "cycle 3.5e-10 3.4e-10 0.7\n"
                                                    "cycle 6.003e-10 6.0e-10 0.01\n"
                                                    "cycle 8.491e-10 8.5e-10 0.69\n");
    const Result swept = run_tool({"pdsweep", "--log", log, "--vdd", "0.7", "--cycles", "2"});
    check("pdsweep lists data less winc and late above vdd/2, first cycle dropped",
          swept.code == 0 && swept.text == "0.300 0\n-0.900 1\n", swept.text);
    check_refused("pdsweep refuses a cycle count that differs",
                  {"pdsweep", "--log", log, "--vdd", "0.7", "--cycles", "3"});
    const std::string broken = write_text("broken.log", "cycle 1e-10 1e-10 0\ncycle 2e-10 2x-10 0\n");
    check_refused("pdsweep refuses a garbled time", {"pdsweep", "--log", broken, "--vdd", "0.7", "--cycles", "1"});
    const std::string short_line = write_text("short.log", "cycle 1e-10 1e-10 0\ncycle 2e-10 0\n");
    check_refused("pdsweep refuses a cycle line with a missing value",
                  {"pdsweep", "--log", short_line, "--vdd", "0.7", "--cycles", "1"});
    check_refused("pdsweep refuses a missing log",
                  {"pdsweep", "--log", cases + "/absent.log", "--vdd", "0.7", "--cycles", "1"});

    // Find the flip going up and going down, unevenly spaced
    const auto flip = [](const std::string& file, const std::string& text) {
        return run_tool({"flip", "--pairs", write_text(file, text)});
    };
    const Result up = flip("up.txt", "-1.0 0\n-0.9 0\n-0.8 0\n-0.6 1\n-0.5 1\n");
    check_near("flip going up lies between -0.8 and -0.6 ps", figure(up, "flip_ps"), -0.7, 1e-9);
    const Result down = flip("down.txt", "1.5 1\n1.4 1\n1.1 0\n1.0 0\n");
    check_near("flip going down lies between 1.4 and 1.1 ps", figure(down, "flip_ps"), 1.25, 1e-9);
    const Result early_first = flip("early.txt", "0.2 1\n0.4 0\n");
    check_near("flip from late to early is found too", figure(early_first, "flip_ps"), 0.3, 1e-9);
    check_refused("flip refuses two changes", {"flip", "--pairs", write_text("twice.txt", "0 0\n1 1\n2 0\n")});
    check_refused("flip refuses no change", {"flip", "--pairs", write_text("never.txt", "0 1\n1 1\n2 1\n")});
    check_refused("flip refuses an empty list", {"flip", "--pairs", write_text("empty.txt", "")});
    check_refused("flip refuses a late other than 0 or 1", {"flip", "--pairs", write_text("late2.txt", "0 0\n1 2\n")});
    check_refused("flip refuses a garbled offset", {"flip", "--pairs", write_text("garbled.txt", "0 0\n1.x 1\n")});
    check_refused("flip refuses a missing file", {"flip", "--pairs", cases + "/absent.txt"});
}

void test_seeds()
{
    std::cout << "seed statistics" << std::endl;
    const auto seeds = [](const std::string& file, const std::string& text) {
        return run_tool({"seeds", "--values", write_text(file, text)});
    };

    // Mean 0, sample deviation sqrt(14 / 2), worst -3
    const Result spread = seeds("seeds.txt", "1\n-3\n2\n");
    check_near("seeds mean is 0 ps", figure(spread, "offset_mean_ps"), 0.0, 1e-9);
    check_near("seeds sigma divides by n - 1", figure(spread, "offset_sigma_ps"), std::sqrt(7.0), 1e-3);
    check_near("seeds worst keeps the sign of -3 ps", figure(spread, "offset_worst_ps"), -3.0, 1e-9);
    const Result shifted = seeds("shifted.txt", "5\n5.5\n");
    check_near("seeds mean of 5 and 5.5 is 5.25 ps", figure(shifted, "offset_mean_ps"), 5.25, 1e-9);
    check_near("seeds sigma is independent of the mean", figure(shifted, "offset_sigma_ps"), std::sqrt(0.125), 1e-3);

    // Pick the worst in either order, and the first on a tie
    check_near("seeds worst of -3 then 2.5", figure(seeds("order1.txt", "-3\n2.5\n"), "offset_worst_ps"), -3, 1e-9);
    check_near("seeds worst of 2.5 then -3", figure(seeds("order2.txt", "2.5\n-3\n"), "offset_worst_ps"), -3, 1e-9);
    check_near("seeds worst of 3 then -3 keeps the first", figure(seeds("tie.txt", "3\n-3\n"), "offset_worst_ps"), 3,
               1e-9);
    check_refused("seeds refuses one seed", {"seeds", "--values", write_text("one.txt", "1.5\n")});
    check_refused("seeds refuses a garbled value", {"seeds", "--values", write_text("bad.txt", "1.5\n2,5\n")});
    check_refused("seeds refuses a missing file", {"seeds", "--values", cases + "/absent.txt"});
}

// Write a line run in which every stage inverts, 10 ps a stage for a rising input and 12 ps for a falling one
struct LineRun {
    double end = 950 * ps;
    double late_edge = 0.0;
    bool winc = true;
};

std::string write_line_run(const std::string& file, const LineRun& run)
{
    const std::vector<double> in_rise{60 * ps, 310 * ps, 560 * ps, 810 * ps};
    const std::vector<double> in_fall{185 * ps, 435 * ps, 685 * ps, 935 * ps};
    std::vector<std::pair<std::string, Waveform>> columns{{"v(in)", clock(in_rise, in_fall)}};
    std::vector<double> win_rise, win_fall;
    const char* names[] = {"v(xdut.n1)", "v(xdut.n2)", "v(xdut.n3)", "v(xdut.n4)", "v(xdut.n5)", "v(win)"};
    for (int stage = 1; stage <= 6; ++stage) {
        std::vector<double> from_rise, from_fall;
        for (double edge : in_rise)
            from_rise.push_back(edge + stage * (edge > 800 * ps ? 10 * ps + run.late_edge / 6 : 10 * ps));
        for (double edge : in_fall)
            from_fall.push_back(edge + stage * 12 * ps);
        if (stage % 2)
            columns.push_back({names[stage - 1], clock(from_fall, from_rise)});
        else
            columns.push_back({names[stage - 1], clock(from_rise, from_fall)});
        win_rise = from_rise;
        win_fall = from_fall;
    }

    // winc follows win inverted, 15 ps later
    if (run.winc) {
        for (double& edge : win_rise)
            edge += 15 * ps;
        for (double& edge : win_fall)
            edge += 15 * ps;
        columns.push_back({"v(winc)", clock(win_fall, win_rise)});
    } else {
        columns.push_back({"v(winc)", clock({}, {})});
    }

    // Draw 2e-4 A before the last two periods and 1e-4 A in them
    return write_table(file, columns, run.end,
                       {{"vline#branch", [](double time) { return time < 450 * ps ? -2e-4 : -1e-4; }}});
}

std::vector<std::string> linewave_arguments(const std::string& path)
{
    return {"linewave", "--table", path, "--vdd", "0.7", "--period-ps", "250"};
}

void test_linewave()
{
    std::cout << "line wave" << std::endl;
    const Result plain = run_tool(linewave_arguments(write_line_run("line_plain.dat", {})));
    check("linewave settles on the plain run", figure(plain, "settled") == 1, plain.text);
    check_near("linewave d_rise is 6 x 10 ps", figure(plain, "d_rise_ps"), 60, 1e-3);
    check_near("linewave d_fall is 6 x 12 ps", figure(plain, "d_fall_ps"), 72, 1e-3);
    check_near("linewave tau_c runs from falling win to rising winc", figure(plain, "tauc_ps"), 15, 1e-3);
    check_near("linewave power is vdd x 0.1 mA over the last two periods", figure(plain, "power_uw"), 70, 0.01);

    // Move the last rising edge by 0.3 ps, then by 0.1 ps
    LineRun drifting;
    drifting.late_edge = 0.3 * ps;
    const Result moved = run_tool(linewave_arguments(write_line_run("line_drift.dat", drifting)));
    check("linewave reports a 0.3 ps drift as unsettled, with no delay",
          moved.code == 0 && figure(moved, "settled") == 0 && !moved.figures.count("d_rise_ps"), moved.text);
    drifting.late_edge = 0.1 * ps;
    const Result small = run_tool(linewave_arguments(write_line_run("line_small.dat", drifting)));
    check_near("linewave takes the later rising edge when it drifts by 0.1 ps", figure(small, "d_rise_ps"), 60.1, 1e-3);

    LineRun lost;
    lost.winc = false;
    const Result no_winc = run_tool(linewave_arguments(write_line_run("line_lost.dat", lost)));
    check("linewave reports a lost winc edge as unsettled",
          no_winc.code == 0 && figure(no_winc, "settled") == 0 && !no_winc.figures.count("tauc_ps"), no_winc.text);

    LineRun stopped;
    stopped.end = 900 * ps;
    check_refused("linewave refuses a run that stops before 3.8 periods",
                  linewave_arguments(write_line_run("line_stopped.dat", stopped)));
    check_refused("linewave refuses a table without i(vline)", linewave_arguments(cases + "/ramp.dat"));
    check_refused("linewave refuses a garbled table", linewave_arguments(cases + "/garbled.dat"));
}

// Write three surfing sweep cycles of 400 ps, the arrival moving each cycle
std::string write_sweep(const std::string& file, double end)
{
    std::vector<double> in_rise, in_fall, win_rise, win_fall, sout_rise, sout_fall;
    for (int j = 0; j < 3; ++j) {
        const double base = (300 + 400 * j) * ps;
        win_rise.push_back(base);
        in_rise.push_back(base + (5 - 2 * j) * ps);
        sout_fall.push_back(base + (45 - 2 * j) * ps);
        in_fall.push_back(base + (180 + j) * ps);
        win_fall.push_back(base + 200 * ps);
        sout_rise.push_back(base + (210 + 3 * j) * ps);
    }
    return write_table(file, {{"v(in)", clock(in_rise, in_fall)}, {"v(win)", clock(win_rise, win_fall)},
                              {"v(sout)", clock(sout_rise, sout_fall)}},
                       end);
}

// Rewrite a named table the way a plain wrdata does, one time column per vector
std::string pair_columns(const std::string& named, const std::string& file, bool spoil)
{
    std::ifstream in(named);
    std::string line;
    std::getline(in, line);
    std::ostringstream out;
    for (int row = 0; std::getline(in, line); ++row) {
        std::istringstream words(line);
        std::string time, a, b, c;
        words >> time >> a >> b >> c;
        out << time << ' ' << a << ' ' << time << ' ' << b << ' ' << (spoil && row == 5 ? "1e-3" : time) << ' ' << c
            << '\n';
    }
    return write_text(file, out.str());
}

std::vector<std::string> gcycles_arguments(const std::string& path, int cycles, double stop_ps)
{
    return {"gcycles", "--table", path, "--vdd", "0.7", "--cycles", std::to_string(cycles), "--stop-ps",
            std::to_string(stop_ps)};
}

void test_gcycles()
{
    std::cout << "surfing sweep cycles" << std::endl;
    const std::string named = write_sweep("sweep_named.dat", 1500 * ps);
    const std::string expected = "1 -20.0000 10.0000 5.0000 45.0000\n"
                                 "2 -19.0000 13.0000 3.0000 43.0000\n"
                                 "3 -18.0000 16.0000 1.0000 41.0000\n";
    const Result plain = run_tool(gcycles_arguments(named, 3, 1500));
    check("gcycles pairs each sout edge with the opposite window edge", plain.code == 0 && plain.text == expected,
          plain.text);
    const Result paired = run_tool(gcycles_arguments(pair_columns(named, "sweep_paired.dat", false), 3, 1500));
    check("gcycles reads a plain wrdata table the same", paired.code == 0 && paired.text == expected, paired.text);
    check("gcycles accepts a run that ends within 1 ps of the stop", run_tool(gcycles_arguments(named, 3, 1500.9)).code == 0);

    check_refused("gcycles refuses a run that stops early", gcycles_arguments(named, 3, 1502));
    check_refused("gcycles refuses a cycle count that differs", gcycles_arguments(named, 4, 1500));
    check_refused("gcycles refuses time columns that differ",
                  gcycles_arguments(pair_columns(named, "sweep_spoilt.dat", true), 3, 1500));
    check_refused("gcycles refuses a garbled table", gcycles_arguments(cases + "/garbled.dat", 1, 0));
    check_refused("gcycles refuses a missing table", gcycles_arguments(cases + "/absent.dat", 3, 1500));
}

// Write a stage run in which sout falls 30 ps after a rising input and rises 25 ps (+-0.5 ps) after a falling one
std::string write_stage(const std::string& file, int cycles)
{
    std::vector<double> in_rise, in_fall, sout_rise, sout_fall, win_rise, win_fall;
    for (int n = 0; n < cycles; ++n) {
        const double base = n * period;
        in_rise.push_back(base + 100 * ps);
        in_fall.push_back(base + 225 * ps);
        sout_fall.push_back(base + 130 * ps);
        sout_rise.push_back(base + (n % 2 ? 249.5 : 250.5) * ps);
        win_rise.push_back(base + 122 * ps);
        win_fall.push_back(base + 238 * ps);
    }
    return write_table(file, {{"v(in)", clock(in_rise, in_fall)}, {"v(xs1.sout)", clock(sout_rise, sout_fall)},
                              {"v(xs1.win)", clock(win_rise, win_fall)}},
                       (cycles * 250 + 100) * ps);
}

std::vector<std::string> stage_arguments(const std::string& path, double from_ps, double stop_ps)
{
    return {"stage", "--table", path, "--vdd", "0.7", "--from-ps", std::to_string(from_ps), "--stop-ps",
            std::to_string(stop_ps)};
}

void test_rails()
{
    std::cout << "rail distances" << std::endl;
    const std::string text = "# early cycles without a full sout swing = 0\n"
                             "# cycle s_rise gap_rise_pct s_fall gap_fall_pct\n"
                             "1 -20 10 -22 4\n"
                             "2 -18 6 -20 2\n"
                             "3 -16 2 -18 0\n";
    const std::vector<RailCycle> rails = parse_rails(text, "rail.dat");
    check("rails read every row", rails.size() == 3);
    check_near("rails keep the rising column", rails.at(1).gap_rise, 6, 1e-12);
    check_near("rails keep the falling column", rails.at(1).gap_fall, 2, 1e-12);
    check_near("rails keep s of falling sout", rails.at(2).s_fall, -18, 1e-12);

    // Resample onto a 1 ps grid, each polarity on its own s
    const SurfCurve curve = resample(rails, SurfGrid{-20, -18, 1});
    check_near("rails resample the rising gap", curve.rise.at(0), 10, 1e-12);
    check_near("rails resample between points", curve.rise.at(1), 8, 1e-12);
    check_near("rails resample the falling gap on its own s", curve.fall.at(2), 0, 1e-12);

    // Match the rows against their sweep's cycles
    const std::vector<SurfCycle> cycles{{-20, 5, -22, 6}, {-18, 6, -20, 7}, {-16, 7, -18, 8}};
    match_rails(cycles, rails, "rail.dat");
    check("rails match their own sweep", true);
    std::vector<SurfCycle> moved = cycles;
    moved[1].s_fall += 0.5;
    check_throws("rails refuse another s", [&] { match_rails(moved, rails, "rail.dat"); });
    moved.pop_back();
    check_throws("rails refuse another cycle count", [&] { match_rails(moved, rails, "rail.dat"); });

    check_throws("rails refuse a garbled number", [] { parse_rails("1 -20 1O -22 4\n2 -18 6 -20 2\n", "rail.dat"); });
    check_throws("rails refuse a missing column", [] { parse_rails("1 -20 10 -22\n2 -18 6 -20 2\n", "rail.dat"); });
    check_throws("rails refuse a single row", [] { parse_rails("1 -20 10 -22 4\n", "rail.dat"); });
    check_throws("rails refuse a missing file", [] { load_rails(cases + "/absent_rail.dat"); });
}

void test_stage()
{
    std::cout << "stage check" << std::endl;
    const std::string path = write_stage("stage.dat", 30);
    const Result stage = run_tool(stage_arguments(path, 90, 7600));
    check("stage counts 60 input and 60 sout edges",
          figure(stage, "stage_in_edges") == 60 && figure(stage, "stage_sout_edges") == 60, stage.text);
    check_near("stage rising sout lags the falling input by 25 ps", figure(stage, "stage_lag_rise_ps"), 25, 0.005);
    check_near("stage falling sout lags the rising input by 30 ps", figure(stage, "stage_lag_fall_ps"), 30, 0.005);
    check_near("stage rising lag moves 1 ps pk-pk", figure(stage, "stage_lag_rise_pp_ps"), 1, 0.005);
    check_near("stage falling lag does not move", figure(stage, "stage_lag_fall_pp_ps"), 0, 0.005);
    check_near("stage s of a rising sout is input less window, -13 ps", figure(stage, "stage_s_rise_ps"), -13, 0.005);
    check_near("stage s of a falling sout is -22 ps", figure(stage, "stage_s_fall_ps"), -22, 0.005);
    check_near("stage g of a rising sout is 12 ps", figure(stage, "stage_g_rise_ps"), 12, 0.005);
    check_near("stage g of a falling sout is 8 ps", figure(stage, "stage_g_fall_ps"), 8, 0.005);
    check_near("stage D of a rising sout runs from the falling sout before, 108 ps", figure(stage, "stage_d_rise_ps"),
               108, 0.005);
    check_near("stage D of a falling sout is 122 ps", figure(stage, "stage_d_fall_ps"), 122, 0.03);
    const Result paired = run_tool(stage_arguments(pair_columns(path, "stage_paired.dat", false), 90, 7600));
    check("stage reads a plain wrdata table the same", paired.code == 0 && paired.figures == stage.figures,
          paired.text);

    check_refused("stage refuses a run that stops early", stage_arguments(path, 90, 7700));
    check_refused("stage refuses fewer than 38 edges", stage_arguments(path, 5400, 7600));
    check_refused("stage refuses a missing window column", stage_arguments(cases + "/ramp.dat", 0, 200));
    check_refused("stage refuses a garbled table", stage_arguments(cases + "/garbled.dat", 0, 200));
}

// Write a divider run with sout at 4 GHz, clk_logic and sample_en every eight cycles and winc moved by shift
std::string write_div(const std::string& file, double shift, bool enable_falls = true)
{
    std::vector<double> sout_rise, sout_fall, winc_rise, winc_fall, logic_rise, logic_fall, en_rise, en_fall;
    for (int n = 0; n < 24; ++n) {
        sout_rise.push_back((100 + 250 * n) * ps);
        sout_fall.push_back((225 + 250 * n) * ps);
        winc_rise.push_back((65 + 250 * n) * ps + shift);
        winc_fall.push_back((190 + 250 * n) * ps + shift);
    }
    for (int m = 0; m < 3; ++m) {
        logic_rise.push_back((130 + 2000 * m) * ps);
        logic_fall.push_back((1130 + 2000 * m) * ps);
        en_rise.push_back((1495 + 2000 * m) * ps);
        if (enable_falls)
            en_fall.push_back((1695 + 2000 * m) * ps);
    }

    // Draw 10 uA in the divider and a current ramp in the detector, 2 uA on average over the measured cycle
    return write_table(file, {{"v(sout)", clock(sout_rise, sout_fall)}, {"v(winc)", clock(winc_rise, winc_fall)},
                              {"v(clk_logic)", clock(logic_rise, logic_fall)},
                              {"v(sample_en)", clock(en_rise, en_fall)}},
                       6100 * ps,
                       {{"vdv#branch", [](double) { return -1e-5; }},
                        {"vpd#branch", [](double time) { return -4e-6 * (time - 2130 * ps) / (2000 * ps); }}});
}

std::vector<std::string> div_arguments(const std::string& path)
{
    return {"div", "--table", path, "--vdd", "0.7", "--period-ps", "250", "--settle-ps", "1000"};
}

void test_div()
{
    std::cout << "divider timing" << std::endl;
    const Result plain = run_tool(div_arguments(write_div("div.dat", 0)));
    check_near("div ratio is 8", figure(plain, "div_ratio"), 8, 1e-3);
    check_near("div enable repeats every 8 cycles", figure(plain, "en_period_cycles"), 8, 1e-3);
    check_near("div enable is 0.8 cycles wide", figure(plain, "en_width_cycles"), 0.8, 1e-3);
    check_near("div clock to enable runs from the falling sout, 20 ps", figure(plain, "clk_to_en_ps"), 20, 0.05);
    check_near("div gap before winc is 70 ps", figure(plain, "gap_before_ps"), 70, 0.05);
    check_near("div gap after winc is 130 ps", figure(plain, "gap_after_ps"), 130, 0.05);
    check_near("div gap is the smaller, before", figure(plain, "gap_ps"), 70, 0.05);
    check_near("div winc is low 55 ps before the enable", figure(plain, "winc_low_margin_ps"), 55, 0.05);
    check_near("div logic to fire is 1435 ps in cycles", figure(plain, "logic_to_fire_cycles"), 5.74, 0.005);
    check_near("div power is vdd x 10 uA", figure(plain, "div_power_uw"), 7, 0.005);
    check_near("div detector power averages its ramp between the clk_logic edges", figure(plain, "pd_power_uw"), 1.4,
               0.005);

    // Move winc 80 ps later, so that the gap after is the smaller
    const Result late = run_tool(div_arguments(write_div("div_late.dat", 80 * ps)));
    check_near("div gap before a late winc is 150 ps", figure(late, "gap_before_ps"), 150, 0.05);
    check_near("div gap is the smaller, after", figure(late, "gap_ps"), 50, 0.05);

    check_refused("div refuses an enable that never falls", div_arguments(write_div("div_stuck.dat", 0, false)));
    check_refused("div refuses a table without the supplies", div_arguments(cases + "/ramp.dat"));
    check_refused("div refuses a garbled table", div_arguments(cases + "/garbled.dat"));
}

void test_binary()
{
    std::cout << "command line" << std::endl;
    if (tool.empty()) {
        check("tool path given", false, "run as meas-test CASES TOOL");
        return;
    }
    const std::string quiet = " > /dev/null 2>&1";
    check("--help exits 0", std::system((tool + " --help" + quiet).c_str()) == 0);
    check("no command exits non-zero", std::system((tool + quiet).c_str()) != 0);
    check("missing table exits non-zero",
          std::system((tool + " grid --table " + cases + "/absent.dat --signal 'v(a)' --vdd 0.7" + quiet).c_str()) != 0);
    check("grid on the jitter case exits 0",
          std::system((tool + " grid --table " + cases + "/grid_jitter_duty.dat --signal 'v(clk)' --vdd 0.7" + quiet).c_str()) == 0);
    check("unknown command exits non-zero", std::system((tool + " jitter" + quiet).c_str()) != 0);
}

}  // namespace

int main(int argc, char** argv)
{
    cases = argc > 1 ? argv[1] : "tests/cases/meas";
    tool = argc > 2 ? argv[2] : "";
    scratch = std::filesystem::temp_directory_path() / ("crasurf-meas-test-" + std::to_string(::getpid()));
    std::filesystem::create_directories(scratch);

    // Run every group
    run_groups({
        {"table", test_table},   {"crossings", test_crossings}, {"phase", test_phase}, {"settling", test_settling},
        {"detector", test_detector}, {"decisions", test_decisions}, {"lock", test_lock}, {"power", test_power},
        {"grid", test_grid},     {"chain", test_chain},         {"line", test_line},   {"pick", test_pick},
        {"gcurve", test_gcurve}, {"flip", test_flip},             {"seeds", test_seeds},
        {"linewave", test_linewave}, {"gcycles", test_gcycles}, {"rails", test_rails}, {"stage", test_stage},
        {"div", test_div},           {"binary", test_binary}
    });

    std::filesystem::remove_all(scratch);
    return summary();
}
