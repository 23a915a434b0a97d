// crasurf-meas sine fit tests
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "check.hpp"
#include "commands.hpp"
#include "sinefit.hpp"

namespace {

constexpr double ps = 1e-12;
constexpr double period = 250 * ps;

std::string cases = "tests/cases/sinefit";
std::string tool;

// One polarity of a 4 GHz clock whose crossings move by pp / 2 sin(2 pi f t + degrees), from start on
std::vector<double> clock_edges(double start, double pp, double frequency, double degrees = 0, int count = 16)
{
    std::vector<double> edges;
    for (int n = 0; n < count; ++n) {
        const double cross = start + n * period;
        edges.push_back(cross + pp / 2 * std::sin(2 * M_PI * frequency * cross + degrees * M_PI / 180));
    }
    return edges;
}

CommandResult run_fit(const std::string& table, const std::string& signal, std::vector<std::string> more = {})
{
    std::vector<std::string> arguments{"sinefit", "--table", table, "--vdd", "0.7", "--signal", signal};
    arguments.insert(arguments.end(), more.begin(), more.end());
    return run_command(arguments);
}

void check_refused(const std::string& name, const CommandResult& result)
{
    check(name, result.code != 0 && result.figures.empty(), "exit " + std::to_string(result.code) + ": " + result.text);
}

// Window of 16 cycles of the 250.3 ps clock in sine.dat, opening a quarter cycle before rising edge start
std::vector<std::string> window(int start, int cycles = 16)
{
    const double from = 100 + start * 250.3 - 62.5;
    return {"--jitter-mhz", "500", "--from-ns", std::to_string(from / 1000), "--to-ns",
            std::to_string((from + cycles * 250.3) / 1000)};
}

void test_edge_lists()
{
    std::cout << "edge lists" << std::endl;

    // Sweep where the 16 edges fall on the sine, at each jitter frequency
    for (const double frequency : {250e6, 500e6, 1000e6}) {
        double low = INFINITY, high = -INFINITY;
        for (int step = 0; step < 24; ++step) {
            const double start = 100 * ps + step * (1 / frequency) / 24;
            const double read = meas::sine_fit(clock_edges(start, 4 * ps, frequency), frequency).peak_to_peak;
            low = std::min(low, read);
            high = std::max(high, read);
        }
        const std::string at = std::to_string(static_cast<int>(frequency / 1e6)) + " MHz";
        check_near("4 ps sine at " + at + ", lowest over 24 start phases", low / ps, 4.0, 0.02);
        check_near("4 ps sine at " + at + ", highest over 24 start phases", high / ps, 4.0, 0.02);
    }

    // Catch a factor of 2
    check_near("2 ps sine reads 2 ps", meas::sine_fit(clock_edges(137 * ps, 2 * ps, 500e6), 500e6).peak_to_peak / ps,
               2.0, 0.02);

    // Catch the sign of the phase
    check_near("sine through zero at t = 0 reads 0 degrees",
               meas::sine_fit(clock_edges(100 * ps, 4 * ps, 500e6, 0), 500e6).phase, 0, 0.5);
    check_near("sine a quarter period ahead reads 90 degrees",
               meas::sine_fit(clock_edges(100 * ps, 4 * ps, 500e6, 90), 500e6).phase, 90, 0.5);
    check_near("sine a quarter period behind reads -90 degrees",
               meas::sine_fit(clock_edges(100 * ps, 4 * ps, 500e6, -90), 500e6).phase, -90, 0.5);

    // Remove a period other than 250 ps and an offset
    std::vector<double> stretched = clock_edges(100 * ps, 4 * ps, 500e6);
    for (std::size_t n = 0; n < stretched.size(); ++n)
        stretched[n] += 30 * ps + n * 0.4 * ps;
    const meas::SineFit fit = meas::sine_fit(stretched, 500e6);
    check_near("line of 250.4 ps taken out", fit.period / ps, 250.4, 0.02);
    check_near("sine on that line reads 4 ps", fit.peak_to_peak / ps, 4.0, 0.02);

    // Refuse an edge list that can't carry the sine
    check_throws("7 edges refused", [] { meas::sine_fit(clock_edges(100 * ps, 4 * ps, 500e6, 0, 7), 500e6); });
    check_throws("8 edges of 250 MHz, half a period, refused",
                 [] { meas::sine_fit(clock_edges(100 * ps, 4 * ps, 250e6, 0, 8), 250e6); });
    check_throws("2 GHz sine on a 4 GHz clock refused", [] { meas::sine_fit(clock_edges(100 * ps, 4 * ps, 2e9), 2e9); });
    check_throws("lost edge refused", [] {
        std::vector<double> edges = clock_edges(100 * ps, 4 * ps, 500e6);
        edges.erase(edges.begin() + 7);
        meas::sine_fit(edges, 500e6);
    });
}

void test_tables()
{
    std::cout << "tables" << std::endl;
    const std::string sine = cases + "/sine.dat";

    // Six windows, so the edges fall at six places on the 500 MHz sine
    for (int start = 0; start <= 5; ++start) {
        const CommandResult result = run_fit(sine, "v(full)", window(start));
        const std::string at = " from cycle " + std::to_string(start);
        check_figure("rising 4 ps" + at, result, "sine_rising_pp_ps", 4.0, 0.02);
        check_figure("falling 4 ps" + at, result, "sine_falling_pp_ps", 4.0, 0.02);
        check_figure("worse 4 ps" + at, result, "sine_pp_ps", 4.0, 0.02);
    }

    const CommandResult half = run_fit(sine, "v(half)", window(2));
    check_figure("2 ps sine reads 2 ps rising", half, "sine_rising_pp_ps", 2.0, 0.02);
    check_figure("2 ps sine reads 2 ps falling", half, "sine_falling_pp_ps", 2.0, 0.02);

    // Opposite sines on the two polarities
    const CommandResult opposite = run_fit(sine, "v(opposite)", window(1));
    check_figure("rising phase 30 degrees", opposite, "sine_rising_phase_deg", 30, 0.5);
    check_figure("falling phase -150 degrees", opposite, "sine_falling_phase_deg", -150, 0.5);
    check_figure("opposite sines keep 3 ps", opposite, "sine_pp_ps", 3.0, 0.02);

    // Unequal polarities in both orders
    const CommandResult rise = run_fit(sine, "v(rise_worse)", window(3));
    check_figure("rising 4 ps against falling 3 ps, rising", rise, "sine_rising_pp_ps", 4.0, 0.02);
    check_figure("rising 4 ps against falling 3 ps, falling", rise, "sine_falling_pp_ps", 3.0, 0.02);
    check_figure("rising 4 ps against falling 3 ps, worse", rise, "sine_pp_ps", 4.0, 0.02);
    const CommandResult fall = run_fit(sine, "v(fall_worse)", window(3));
    check_figure("falling 4 ps against rising 3 ps, rising", fall, "sine_rising_pp_ps", 3.0, 0.02);
    check_figure("falling 4 ps against rising 3 ps, falling", fall, "sine_falling_pp_ps", 4.0, 0.02);
    check_figure("falling 4 ps against rising 3 ps, worse", fall, "sine_pp_ps", 4.0, 0.02);

    const CommandResult named = run_fit(sine, "v(full)", {"--jitter-mhz", "500", "--name", "far"});
    check_figure("prefix names the figures, whole table", named, "far_pp_ps", 4.0, 0.02);
    check("prefix replaces sine", named.figures.count("sine_pp_ps") == 0);
}

void test_refused()
{
    std::cout << "refused inputs" << std::endl;
    const std::string sine = cases + "/sine.dat";
    check_refused("missing table", run_fit(cases + "/absent.dat", "v(full)", {"--jitter-mhz", "500"}));
    check_refused("missing signal", run_fit(sine, "v(none)", {"--jitter-mhz", "500"}));
    check_refused("garbled line", run_fit(cases + "/garbled.dat", "v(full)", {"--jitter-mhz", "500"}));
    check_refused("too few edges in a short table", run_fit(cases + "/short.dat", "v(full)", {"--jitter-mhz", "500"}));
    check_refused("too few edges in a short window", run_fit(sine, "v(full)", window(0, 6)));
    check_refused("window shorter than a period of 100 MHz",
                  run_fit(sine, "v(full)", {"--jitter-mhz", "100", "--from-ns", "0", "--to-ns", "4.1"}));
    check_refused("missing frequency", run_fit(sine, "v(full)"));
    check_refused("garbled frequency", run_fit(sine, "v(full)", {"--jitter-mhz", "500M"}));
    check_refused("frequency at half the edge rate", run_fit(sine, "v(full)", {"--jitter-mhz", "2000"}));
    check_refused("window ending before it begins", run_fit(sine, "v(full)", {"--jitter-mhz", "500", "--from-ns",
                                                                                "3", "--to-ns", "1"}));
    check_refused("unknown option", run_fit(sine, "v(full)", {"--jitter-mhz", "500", "--level", "0.3"}));
}

void test_binary()
{
    std::cout << "command line" << std::endl;
    if (tool.empty()) {
        check("tool path given", false, "run as sinefit-test CASES TOOL");
        return;
    }
    const std::string quiet = " > /dev/null 2>&1";
    const std::string base = tool + " sinefit --table " + cases + "/sine.dat --vdd 0.7 --jitter-mhz 500 --signal ";
    check("sinefit exits 0", std::system((base + "'v(full)'" + quiet).c_str()) == 0);
    check("sinefit on a missing column exits non-zero", std::system((base + "'v(none)'" + quiet).c_str()) != 0);
    check("help names sinefit", std::system((tool + " --help | grep -q '^sinefit:'").c_str()) == 0);
}

}  // namespace

int main(int argc, char** argv)
{
    cases = argc > 1 ? argv[1] : cases;
    tool = argc > 2 ? argv[2] : "";

    // Run every group
    run_groups({
        {"edge lists", test_edge_lists}, {"tables", test_tables}, {"refused", test_refused},
        {"binary", test_binary}
    });
    return summary();
}
