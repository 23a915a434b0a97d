// crasurf-meas swing tests
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include <unistd.h>

#include "check.hpp"
#include "commands.hpp"

namespace {

constexpr double ps = 1e-12;
constexpr double vdd = 0.7;
constexpr double half_period = 104 * ps;

std::string cases;
std::string tool;
std::filesystem::path scratch;

// One edge: full ramp time from one level to the next, and the level it ends at
struct Step {
    double ramp;
    double level;
};

// Trapezoid starting at a level, one edge every half period, written as a wrdata table
std::string write_wave(const std::string& file, double start, const std::vector<Step>& steps)
{
    std::vector<std::pair<double, double>> points{{0.0, start}};
    double level = start;
    for (std::size_t k = 0; k < steps.size(); ++k) {
        const double begin = 50 * ps + k * half_period;
        points.push_back({begin, level});
        points.push_back({begin + steps[k].ramp, steps[k].level});
        level = steps[k].level;
    }
    points.push_back({50 * ps + steps.size() * half_period, level});

    const std::string path = (scratch / file).string();
    std::ofstream out(path);
    out << " time v(far) v(flat)\n";
    char text[96];
    for (const auto& [time, value] : points) {
        std::snprintf(text, sizeof text, " %.15e %.15e %.15e\n", time, value, 0.3);
        out << text;
    }
    return path;
}

CommandResult run_swing(std::vector<std::string> arguments)
{
    arguments.insert(arguments.begin(), "swing");
    return run_command(arguments);
}

std::vector<std::string> on(const std::string& path, std::vector<std::string> more = {})
{
    std::vector<std::string> arguments{"--table", path, "--vdd", "0.7", "--signal", "v(far)"};
    arguments.insert(arguments.end(), more.begin(), more.end());
    return arguments;
}

void check_refused(const std::string& name, const std::vector<std::string>& arguments)
{
    const CommandResult result = run_swing(arguments);
    check(name, result.code != 0 && result.figures.empty(), "exit " + std::to_string(result.code));
}

// 20 to 80% of vdd on a ramp between low and high taking ramp in all
double edge_time(double ramp, double low, double high)
{
    return 0.6 * vdd / (high - low) * ramp;
}

// Alternate rising and falling edges, cycles times
std::vector<Step> cycles(int count, double low, double high, const std::vector<double>& rises,
                         const std::vector<double>& falls, const std::vector<double>& lows = {},
                         const std::vector<double>& highs = {})
{
    std::vector<Step> steps;
    for (int n = 0; n < count; ++n) {
        steps.push_back({rises[n % rises.size()], highs.empty() ? high : highs[n % highs.size()]});
        steps.push_back({falls[n % falls.size()], lows.empty() ? low : lows[n % lows.size()]});
    }
    return steps;
}

void test_trapezoid()
{
    std::cout << "trapezoid" << std::endl;

    // Check a slow rise against a fast fall, low 3% and high 5% from the rails
    const double low = 0.021, high = 0.665;
    const CommandResult plain = run_swing(on(write_wave("plain.dat", low, cycles(4, low, high, {40 * ps}, {25 * ps}))));
    check_figure("rise of a 40 ps ramp is 26.09 ps", plain, "far_rise_ps", edge_time(40, low, high), 0.01);
    check_figure("fall of a 25 ps ramp is 16.30 ps", plain, "far_fall_ps", edge_time(25, low, high), 0.01);
    check_figure("slowest rise equals the mean", plain, "far_rise_max_ps", edge_time(40, low, high), 0.01);
    check_figure("slowest fall equals the mean", plain, "far_fall_max_ps", edge_time(25, low, high), 0.01);
    check_figure("low level 0.021 V", plain, "far_low_v", low, 1e-4);
    check_figure("high level 0.665 V", plain, "far_high_v", high, 1e-4);
    check_figure("rail gap 5% from the high side", plain, "far_rail_gap_pct", 5.0, 0.01);

    // Swap the speeds and the rail gaps
    const double low2 = 0.035, high2 = 0.686;
    const CommandResult swapped =
        run_swing(on(write_wave("swapped.dat", low2, cycles(4, low2, high2, {25 * ps}, {40 * ps}))));
    check_figure("swapped rise is 16.80 ps", swapped, "far_rise_ps", edge_time(25, low2, high2), 0.01);
    check_figure("swapped fall is 26.89 ps", swapped, "far_fall_ps", edge_time(40, low2, high2), 0.01);
    check_figure("rail gap 5% from the low side", swapped, "far_rail_gap_pct", 5.0, 0.01);

    // Check that twice the ramp reads twice the time
    const CommandResult doubled = run_swing(on(write_wave("doubled.dat", low, cycles(4, low, high, {80 * ps}, {50 * ps}))));
    check_figure("ramp of 80 ps reads twice 40 ps", doubled, "far_rise_ps", 2 * edge_time(40, low, high), 0.01);
    check_figure("ramp of 50 ps reads twice 25 ps", doubled, "far_fall_ps", 2 * edge_time(25, low, high), 0.01);

    // Check the rails themselves and a level past them
    const CommandResult rails = run_swing(on(write_wave("rails.dat", -0.01, cycles(4, -0.01, 0.71, {30 * ps}, {30 * ps}))));
    check_figure("levels past both rails give no gap", rails, "far_rail_gap_pct", 0.0, 1e-6);
    check_figure("undershoot kept as the low level", rails, "far_low_v", -0.01, 1e-4);

    const CommandResult named = run_swing(on(write_wave("named.dat", low, cycles(4, low, high, {40 * ps}, {25 * ps})),
                                      {"--name", "sout"}));
    check_figure("prefix names the figures", named, "sout_rise_ps", edge_time(40, low, high), 0.01);
    check("prefix replaces far", named.figures.count("far_rise_ps") == 0);
}

void test_worst()
{
    std::cout << "worst edge and level" << std::endl;
    const double low = 0.0, high = 0.7;

    // Alternate unequal levels, in both orders
    for (const bool slow_first : {true, false}) {
        const std::vector<double> rises = slow_first ? std::vector<double>{50 * ps, 30 * ps}
                                                     : std::vector<double>{30 * ps, 50 * ps};
        const std::vector<double> falls = slow_first ? std::vector<double>{20 * ps, 45 * ps}
                                                     : std::vector<double>{45 * ps, 20 * ps};
        const std::vector<double> lows = slow_first ? std::vector<double>{0.03, 0.01}
                                                    : std::vector<double>{0.01, 0.03};
        const std::vector<double> highs = slow_first ? std::vector<double>{0.66, 0.69}
                                                     : std::vector<double>{0.69, 0.66};
        const std::string order = slow_first ? " (slow first)" : " (slow last)";
        const CommandResult result = run_swing(
            on(write_wave(std::string("worst") + (slow_first ? "1" : "2") + ".dat", low,
                          cycles(6, low, high, rises, falls, lows, highs))));
        check_figure("highest low is 0.03 V" + order, result, "far_low_v", 0.03, 1e-4);
        check_figure("lowest high is 0.66 V" + order, result, "far_high_v", 0.66, 1e-4);
        check_figure("rail gap 5.71%" + order, result, "far_rail_gap_pct", 100 * 0.04 / 0.7, 0.01);
    }

    // Edges of equal levels, so that every time is known: rises of 30 and 50 ps, falls of 20 and 45 ps
    for (const bool slow_first : {true, false}) {
        const std::vector<double> rises = slow_first ? std::vector<double>{50 * ps, 30 * ps}
                                                     : std::vector<double>{30 * ps, 50 * ps};
        const std::vector<double> falls = slow_first ? std::vector<double>{45 * ps, 20 * ps}
                                                     : std::vector<double>{20 * ps, 45 * ps};
        const std::string order = slow_first ? " (slow first)" : " (slow last)";
        const CommandResult result = run_swing(on(write_wave(std::string("even") + (slow_first ? "1" : "2") + ".dat", low,
                                                      cycles(6, low, high, rises, falls))));
        check_figure("mean rise 24 ps" + order, result, "far_rise_ps", 24, 0.01);
        check_figure("slowest rise 30 ps" + order, result, "far_rise_max_ps", 30, 0.01);
        check_figure("mean fall 19.5 ps" + order, result, "far_fall_ps", 19.5, 0.01);
        check_figure("slowest fall 27 ps" + order, result, "far_fall_max_ps", 27, 0.01);
    }

    // Leave the first, slowest edges out of the window
    const CommandResult windowed = run_swing(on(write_wave("window.dat", low, [&] {
        auto steps = cycles(6, low, high, {30 * ps}, {20 * ps});
        steps[0].ramp = 80 * ps;
        steps[1].ramp = 80 * ps;
        return steps;
    }()), {"--from-ns", "0.2"}));
    check_figure("window leaves the slow rise out", windowed, "far_rise_max_ps", 18, 0.01);
    check_figure("window leaves the slow fall out", windowed, "far_fall_max_ps", 12, 0.01);
    const CommandResult whole = run_swing(on((scratch / "window.dat").string()));
    check_figure("whole table keeps the slow rise", whole, "far_rise_max_ps", 48, 0.01);
}

void test_refused()
{
    std::cout << "refused inputs" << std::endl;
    const std::string plain = write_wave("refused.dat", 0, cycles(4, 0, 0.7, {30 * ps}, {30 * ps}));
    check_refused("missing column", {"--table", plain, "--vdd", "0.7", "--signal", "v(none)"});
    check_refused("signal with no edges", {"--table", plain, "--vdd", "0.7", "--signal", "v(flat)"});
    check_refused("garbled number", {"--table", cases + "/garbled.dat", "--vdd", "0.7", "--signal", "v(a)"});
    check_refused("missing table", {"--table", cases + "/absent.dat", "--vdd", "0.7", "--signal", "v(far)"});
    check_refused("garbled vdd", {"--table", plain, "--vdd", "0,7", "--signal", "v(far)"});
    check_refused("missing vdd", {"--table", plain, "--signal", "v(far)"});
    check_refused("garbled window", on(plain, {"--from-ns", "0.1x"}));
    check_refused("window ending before it begins", on(plain, {"--from-ns", "0.5", "--to-ns", "0.2"}));
    check_refused("window with one edge", on(plain, {"--from-ns", "0.1", "--to-ns", "0.2"}));
    check_refused("window without a whole high", on(plain, {"--from-ns", "0.1", "--to-ns", "0.3"}));
    check_refused("unknown option", on(plain, {"--level", "0.5"}));

    // A runt that turns back before 80% of vdd
    const std::string runt = write_wave("runt.dat", 0, {{30 * ps, 0.7}, {30 * ps, 0}, {30 * ps, 0.5}, {30 * ps, 0},
                                                       {30 * ps, 0.7}, {30 * ps, 0}});
    check_refused("edge that stops short of 80%", on(runt));
}

void test_binary()
{
    std::cout << "command line" << std::endl;
    if (tool.empty()) {
        check("tool path given", false, "run as swing-test CASES TOOL");
        return;
    }
    const std::string plain = write_wave("binary.dat", 0, cycles(4, 0, 0.7, {30 * ps}, {30 * ps}));
    const std::string quiet = " > /dev/null 2>&1";
    check("swing exits 0", std::system((tool + " swing --table " + plain + " --vdd 0.7 --signal 'v(far)'" + quiet).c_str()) == 0);
    check("swing on a missing column exits non-zero",
          std::system((tool + " swing --table " + plain + " --vdd 0.7 --signal 'v(none)'" + quiet).c_str()) != 0);
    check("help names swing", std::system((tool + " --help | grep -q '^swing:'").c_str()) == 0);
}

}  // namespace

int main(int argc, char** argv)
{
    cases = argc > 1 ? argv[1] : "tests/cases/meas";
    tool = argc > 2 ? argv[2] : "";
    scratch = std::filesystem::temp_directory_path() / ("crasurf-swing-test-" + std::to_string(::getpid()));
    std::filesystem::create_directories(scratch);

    // Run every group
    run_groups({
        {"trapezoid", test_trapezoid}, {"worst", test_worst}, {"refused", test_refused}, {"binary", test_binary}
    });

    std::filesystem::remove_all(scratch);
    return summary();
}
