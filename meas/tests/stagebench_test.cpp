// Stage bench measurement tests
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
#include "commands.hpp"
#include "stagebench.hpp"
#include "table.hpp"

using namespace meas;

namespace {

constexpr double ps = 1e-12;
constexpr double period = 250 * ps;
constexpr double vdd = 0.7;

std::string cases;
std::filesystem::path scratch;

// Square wave with 10 ps ramps centred on its crossings, low before the first edge
struct Signal {
    std::string name;
    std::vector<double> rising;
    std::vector<double> falling;

    double at(double time) const
    {
        std::vector<std::pair<double, bool>> edges;
        for (double edge : rising)
            edges.push_back({edge, true});
        for (double edge : falling)
            edges.push_back({edge, false});
        std::sort(edges.begin(), edges.end());
        double value = !edges.empty() && !edges.front().second ? vdd : 0.0;
        for (const auto& [edge, up] : edges) {
            const double from = up ? 0.0 : vdd;
            const double to = up ? vdd : 0.0;
            if (time >= edge + 5 * ps)
                value = to;
            else if (time > edge - 5 * ps)
                return from + (to - from) * (time - edge + 5 * ps) / (10 * ps);
            else
                break;
        }
        return value;
    }
};

// Write signals as a wrdata table sampled at every ramp end and every 25 ps
std::string write_table(const std::string& file, const std::vector<Signal>& signals, double end)
{
    std::vector<double> times;
    for (int k = 0; k * 25 * ps <= end; ++k)
        times.push_back(k * 25 * ps);
    times.push_back(end);
    for (const Signal& signal : signals)
        for (const auto* edges : {&signal.rising, &signal.falling})
            for (double edge : *edges)
                for (double t : {edge - 5 * ps, edge + 5 * ps})
                    if (t > 0 && t < end)
                        times.push_back(t);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());

    const std::string path = (scratch / file).string();
    std::ofstream out(path);
    out << " time";
    for (const Signal& signal : signals)
        out << ' ' << signal.name;
    out << '\n';
    char text[40];
    for (double t : times) {
        std::snprintf(text, sizeof text, " %.15e", t);
        out << text;
        for (const Signal& signal : signals) {
            std::snprintf(text, sizeof text, " %.15e", signal.at(t));
            out << text;
        }
        out << '\n';
    }
    return path;
}

using Result = CommandResult;

double figure(const Result& result, const std::string& name)
{
    const auto found = result.figures.find(name);
    return found == result.figures.end() ? NAN : found->second;
}

void check_refused(const std::string& name, const std::vector<std::string>& arguments)
{
    const Result result = run_command(arguments);
    check(name, result.code != 0 && result.figures.empty(), "exit " + std::to_string(result.code));
}

// Stage with sout rising every T from 300 ps, high for 130 ps, D 107 ps rising and 110 ps falling, tau_c 18 ps
// The rising sout edge of cycle n and the window edges that follow it move by offset(n), which adds to e there.
std::vector<Signal> stage_signals(int cycles, int lost_cycle = -1, const std::function<double(int)>& offset = {})
{
    Signal sout{"v(xs1.sout)", {}, {}}, win{"v(xs1.win)", {}, {}}, winc{"v(xs1.winc)", {}, {}};
    for (int n = 0; n < cycles; ++n) {
        const double rise = 300 * ps + n * period + (offset ? offset(n) : 0.0);
        const double fall = 300 * ps + n * period + 130 * ps;
        if (n == lost_cycle)
            continue;
        sout.rising.push_back(rise);
        sout.falling.push_back(fall);
        win.rising.push_back(rise + 107 * ps);
        win.falling.push_back(fall + 110 * ps);
        winc.falling.push_back(rise + 107 * ps + 18 * ps);
        winc.rising.push_back(fall + 110 * ps + 18 * ps);
    }
    return {sout, win, winc};
}

void test_probe()
{
    std::cout << "probe" << std::endl;
    const double end = 300 * ps + 14 * period;
    const std::string path = write_table("probe.dat", stage_signals(14), end);
    const std::vector<std::string> common{"probe", "--table", path, "--vdd", "0.7", "--period-ps", "250",
                                          "--sout", "v(xs1.sout)", "--win", "v(xs1.win)", "--winc", "v(xs1.winc)"};

    // The winc edge after a falling sout sits 258 ps after the rising sout before it, so e = 250 - 258
    auto arguments = common;
    arguments.insert(arguments.end(), {"--stop-ps", "3800"});
    const Result result = run_command(arguments);
    check("probe keeps every edge", figure(result, "probe_kept") == 1);
    check_near("probe_e_ps is -8", figure(result, "probe_e_ps"), -8, 0.01);
    check_near("probe_e_pp_ps is 0", figure(result, "probe_e_pp_ps"), 0, 0.01);
    check_near("probe_d_rise_ps is 107", figure(result, "probe_d_rise_ps"), 107, 0.01);
    check_near("probe_d_fall_ps is 110", figure(result, "probe_d_fall_ps"), 110, 0.01);
    check_near("probe_tauc_ps is 18", figure(result, "probe_tauc_ps"), 18, 0.01);
    check("a constant e reads as settled", figure(result, "probe_settled") == 1 && figure(result, "probe_ratio") == 0);

    // Cut the run just after a rising sout edge, before its winc edge
    const std::string cut = write_table("probe_cut.dat", stage_signals(15), 3556 * ps);
    arguments = common;
    arguments[2] = cut;
    arguments.insert(arguments.end(), {"--stop-ps", "3556"});
    const Result early = run_command(arguments);
    check("probe leaves out an edge at the end of the run", figure(early, "probe_kept") == 1);
    check_near("probe_e_ps is still -8", figure(early, "probe_e_ps"), -8, 0.01);

    // Drop one sout edge of the last cycles
    const std::string lost = write_table("probe_lost.dat", stage_signals(14, 11), end);
    arguments = common;
    arguments[2] = lost;
    arguments.insert(arguments.end(), {"--stop-ps", "3800"});
    const Result dropped = run_command(arguments);
    check("probe reads a lost edge as probe_kept = 0 and nothing more",
          dropped.code == 0 && figure(dropped, "probe_kept") == 0 && dropped.figures.size() == 1);

    // Let e approach -8 ps geometrically over a probe of six cycles, e(n) = -8 + 6 r^n ps
    auto geometric = [&](const std::string& file, double ratio) {
        const auto offset = [ratio](int n) { return 6 * ps * std::pow(ratio, n); };
        auto settling = common;
        settling[2] = write_table(file, stage_signals(6, -1, offset), 300 * ps + 6 * period);
        settling.insert(settling.end(), {"--stop-ps", "1800", "--cycles", "3"});
        return run_command(settling);
    };
    const Result halving = geometric("probe_halving.dat", 0.5);
    check("a halving e reads as settled", halving.code == 0 && figure(halving, "probe_settled") == 1);
    check_near("a halving e extrapolates to -8", figure(halving, "probe_e_ps"), -8, 0.01);
    check_near("a halving e has a step ratio of 0.5", figure(halving, "probe_ratio"), 0.5, 0.001);
    check_near("probe_e_pp_ps stays the raw pk-pk of the last cycles", figure(halving, "probe_e_pp_ps"), 0.5625, 0.001);
    check_near("a halving e keeps D rising at 107", figure(halving, "probe_d_rise_ps"), 107, 0.01);
    const Result ringing = geometric("probe_ringing.dat", -0.5);
    check("an oscillating e reads as settled", ringing.code == 0 && figure(ringing, "probe_settled") == 1);
    check_near("an oscillating e extrapolates to -8", figure(ringing, "probe_e_ps"), -8, 0.01);
    check_near("an oscillating e has a step ratio of -0.5", figure(ringing, "probe_ratio"), -0.5, 0.001);
    const Result growing = geometric("probe_growing.dat", 1.5);
    check("a growing e reads as not settled", growing.code == 0 && figure(growing, "probe_settled") == 0);
    check_near("a growing e falls back to the plain mean", figure(growing, "probe_e_ps"), -8 + (20.25 + 30.375 + 45.5625) / 3,
               0.01);
    check_near("a growing e has a step ratio of 1.5", figure(growing, "probe_ratio"), 1.5, 0.001);

    // Give the last cycles steps of -0.005 and +0.005 ps, a ratio of -1, as solver noise does at all loads off
    const double jitter_steps[] = {0, 0, 0, 0.008, 0.003, 0.008};
    auto noise = common;
    noise[2] = write_table("probe_noise.dat",
                           stage_signals(6, -1, [&jitter_steps](int n) { return jitter_steps[n] * ps; }),
                           300 * ps + 6 * period);
    noise.insert(noise.end(), {"--stop-ps", "1800", "--cycles", "3"});
    const Result noisy = run_command(noise);
    check("steps under 0.02 ps read as settled", noisy.code == 0 && figure(noisy, "probe_settled") == 1 &&
                                                     figure(noisy, "probe_ratio") == 0);
    check_near("steps under 0.02 ps keep the plain mean", figure(noisy, "probe_e_ps"), -8 + 0.019 / 3, 0.0005);

    arguments = common;
    arguments.insert(arguments.end(), {"--stop-ps", "3800", "--cycles", "2"});
    const Result pair = run_command(arguments);
    check("two cycles cannot be extrapolated", figure(pair, "probe_kept") == 1 && figure(pair, "probe_settled") == 0);
    check_near("two cycles keep the plain mean", figure(pair, "probe_e_ps"), -8, 0.01);

    arguments = common;
    arguments.insert(arguments.end(), {"--stop-ps", "3900"});
    check_refused("probe refuses a run that stops short", arguments);
    arguments = common;
    arguments.insert(arguments.end(), {"--stop-ps", "3800", "--cycles", "20"});
    check("probe reads too few cycles as probe_kept = 0", figure(run_command(arguments), "probe_kept") == 0);
    arguments = common;
    arguments[8] = "v(none)";
    arguments.insert(arguments.end(), {"--stop-ps", "3800"});
    check_refused("probe refuses a missing column", arguments);
    arguments = common;
    arguments[2] = cases + "/garbled.dat";
    arguments.insert(arguments.end(), {"--stop-ps", "3800"});
    check_refused("probe refuses a garbled table", arguments);
}

void test_transfer()
{
    std::cout << "transfer" << std::endl;
    check_near("g' = 0.30 passes 0.677 at 500 MHz and 4 GHz", surfing_gain(0.30, 0.125), 0.6767, 0.0005);
    check_near("g' = 0.40 passes 0.798", surfing_gain(0.40, 0.125), 0.7979, 0.0005);
    check_near("g' = 0.20 passes 0.497", surfing_gain(0.20, 0.125), 0.4972, 0.0005);
    for (double slope : {0.2, 0.3, 0.55, 0.9})
        check_near("slope " + std::to_string(slope) + " comes back from its gain",
                   surfing_slope(surfing_gain(slope, 0.125), 0.125), slope, 1e-9);

    const Result result = run_command({"transfer", "--out-pp", "2.707", "--in-pp", "4", "--jitter-mhz", "500",
                                    "--clock-mhz", "4000"});
    check_near("tool gain is out over in", figure(result, "gain"), 0.677, 0.001);
    check_near("tool gslope is 0.30", figure(result, "gslope"), 0.30, 0.002);
    const Result faster = run_command({"transfer", "--out-pp", "2.707", "--in-pp", "4", "--jitter-mhz", "1000",
                                    "--clock-mhz", "4000"});
    check("a higher jitter frequency implies a larger slope for the same gain", figure(faster, "gslope") > 0.35);
    check_refused("transfer refuses in and out swapped (gain 1.48)",
                  {"transfer", "--out-pp", "4", "--in-pp", "2.707", "--jitter-mhz", "500", "--clock-mhz", "4000"});
    check_refused("transfer refuses a jitter frequency at the clock",
                  {"transfer", "--out-pp", "2", "--in-pp", "4", "--jitter-mhz", "4000", "--clock-mhz", "4000"});
    check_refused("transfer refuses a garbled number",
                  {"transfer", "--out-pp", "2,7", "--in-pp", "4", "--jitter-mhz", "500", "--clock-mhz", "4000"});
    check_refused("transfer refuses a missing option", {"transfer", "--out-pp", "2", "--in-pp", "4", "--jitter-mhz", "500"});
}

// Clock of 31 cycles, every edge shifted by offset(n) and the middle edge of each polarity by bump
Signal clock_with(double offset, double rise_bump, double fall_bump)
{
    Signal clock{"v(next)", {}, {}};
    for (int n = 0; n < 31; ++n) {
        const double shift = offset + 0.01 * ps * n;
        clock.rising.push_back(400 * ps + n * period + shift + (n == 15 ? rise_bump : 0));
        clock.falling.push_back(525 * ps + n * period + shift + (n == 15 ? fall_bump : 0));
    }
    return clock;
}

void test_edgediff()
{
    std::cout << "edge differences" << std::endl;
    const double end = 400 * ps + 32 * period;
    const std::string reference = write_table("reference.dat", {clock_with(0, 0, 0)}, end);
    const std::string rise_worse = write_table("rise_worse.dat", {clock_with(5 * ps, 3 * ps, -2 * ps)}, end);
    const std::string fall_worse = write_table("fall_worse.dat", {clock_with(5 * ps, 2 * ps, -3 * ps)}, end);
    auto arguments = [&](const std::string& table, const std::string& against) {
        return std::vector<std::string>{"edgediff", "--table", table, "--reference", against, "--vdd", "0.7",
                                        "--signal", "v(next)", "--from-ns", "0.3", "--to-ns", "8.4"};
    };

    // A middle edge bump stays whole, while the common offset and drift go into the fitted line
    check_near("rising bump of 3 ps kept over a falling one of 2 ps",
               figure(run_command(arguments(rise_worse, reference)), "added_pp_ps"), 3, 0.01);
    check_near("falling bump of 3 ps kept over a rising one of 2 ps",
               figure(run_command(arguments(fall_worse, reference)), "added_pp_ps"), 3, 0.01);
    check_near("the order of the two runs does not matter",
               figure(run_command(arguments(reference, fall_worse)), "added_pp_ps"), 3, 0.01);
    auto named = arguments(rise_worse, reference);
    named.insert(named.end(), {"--name", "ripple_pp_ps"});
    check("edgediff prints the figure under the given name", run_command(named).figures.count("ripple_pp_ps") == 1);

    Signal short_clock = clock_with(0, 0, 0);
    short_clock.rising.erase(short_clock.rising.begin() + 20);
    short_clock.falling.erase(short_clock.falling.begin() + 20);
    const std::string missing = write_table("missing.dat", {short_clock}, end);
    check_refused("edgediff refuses a run that lost an edge", arguments(missing, reference));
    const std::string shifted = write_table("shifted.dat", {clock_with(70 * ps, 0, 0)}, end);
    check_refused("edgediff refuses pairs 70 ps apart", arguments(shifted, reference));
    check_refused("edgediff refuses a garbled table", arguments(cases + "/garbled.dat", reference));
    auto narrow = arguments(rise_worse, reference);
    narrow[12] = "1.0";
    check_refused("edgediff refuses a window of three edges", narrow);
}

void test_duty()
{
    std::cout << "duty" << std::endl;
    Signal clock{"v(next)", {}, {}};
    for (int n = 0; n < 10; ++n) {
        clock.rising.push_back(300 * ps + n * period);
        clock.falling.push_back(300 * ps + n * period + 0.52 * period);
    }
    const double end = 300 * ps + 10 * period;
    const std::string path = write_table("duty.dat", {clock}, end);
    const Result result = run_command({"duty", "--table", path, "--vdd", "0.7", "--signal", "v(next)"});
    check_near("duty of a clock high for 52% is 52", figure(result, "duty_pct"), 52, 0.001);
    check_refused("duty refuses a window of one cycle",
                  {"duty", "--table", path, "--vdd", "0.7", "--signal", "v(next)", "--from-ns", "2.4"});

    Signal runt = clock;
    runt.rising.insert(runt.rising.begin() + 5, runt.falling[4] + 20 * ps);
    runt.falling.insert(runt.falling.begin() + 5, runt.falling[4] + 40 * ps);
    const std::string extra = write_table("duty_runt.dat", {runt}, end);
    check_refused("duty refuses a runt pulse", {"duty", "--table", extra, "--vdd", "0.7", "--signal", "v(next)"});

    clock.falling.erase(clock.falling.begin() + 4);
    clock.rising.erase(clock.rising.begin() + 5);
    const std::string lost = write_table("duty_lost.dat", {clock}, end);
    check_refused("duty refuses a lost cycle", {"duty", "--table", lost, "--vdd", "0.7", "--signal", "v(next)"});
    check_refused("duty refuses a missing table", {"duty", "--table", cases + "/none.dat", "--vdd", "0.7", "--signal", "v(next)"});
}

void test_dutyspread()
{
    std::cout << "duty spread" << std::endl;
    const Result low = run_command({"dutyspread", "--values", cases + "/duty_low.txt"});
    check_near("mean of 48 and 49 is 48.5", figure(low, "duty_mean_pct"), 48.5, 0.001);
    check_near("sigma of 48 and 49 is 0.707", figure(low, "duty_sigma_pct"), 0.7071, 0.001);
    check_near("mean below 50 takes mean - 3 sigma", figure(low, "error_3sigma_pct"), 3.6213, 0.001);
    check_near("standard error of two seeds is sigma sqrt(1/2 + 9/2)", figure(low, "error_3sigma_se_pct"), 1.5811, 0.001);
    const Result high = run_command({"dutyspread", "--values", cases + "/duty_high.txt"});
    check_near("mean above 50 takes mean + 3 sigma", figure(high, "error_3sigma_pct"), 3.6213, 0.001);
    check_refused("dutyspread refuses one seed", {"dutyspread", "--values", cases + "/duty_one.txt"});
    check_refused("dutyspread refuses a garbled row", {"dutyspread", "--values", cases + "/duty_garbled.txt"});
    check_refused("dutyspread refuses a missing file", {"dutyspread", "--values", cases + "/none.txt"});
}

}  // namespace

int main(int argc, char** argv)
{
    cases = argc > 1 ? argv[1] : "tests/cases/stagebench";
    scratch = std::filesystem::temp_directory_path() / ("crasurf-stagebench-test-" + std::to_string(::getpid()));
    std::filesystem::create_directories(scratch);

    // Run every group
    run_groups({
        {"probe", test_probe}, {"transfer", test_transfer}, {"edgediff", test_edgediff},
        {"duty", test_duty},   {"dutyspread", test_dutyspread}
    });

    std::filesystem::remove_all(scratch);
    return summary();
}
