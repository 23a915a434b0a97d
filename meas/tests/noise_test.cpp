// crasurf-meas noise estimate tests
#include <cmath>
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
#include "noise.hpp"

namespace {

constexpr double period = 250;
constexpr double clock_hz = 4e9;
constexpr double edge_rate = 8e9;

std::string cases;
std::filesystem::path scratch;

// One swing with a flat direct or loop sensitivity of 2 ps/fC from 100 to 110 ps
std::vector<meas::Sensitivity> flat_swing(const std::string& node, bool loop)
{
    return {{node, "rise", 100, loop ? 2.0 : 0.0, loop ? 0.0 : 2.0}, {node, "rise", 110, loop ? 2.0 : 0.0, loop ? 0.0 : 2.0}};
}

std::vector<meas::Source> flat_source(const std::string& node, const std::string& device, double white, double flicker)
{
    return {{node, "rise", 100, device, "buffer", white, flicker}, {node, "rise", 110, device, "buffer", white, flicker}};
}

// Per-edge white variance of the flat swing: half of 1/2 h^2 W over 10 ps flat and two 10 ps ramps
double edge_variance(double white)
{
    const double h = 2e3;
    return 0.5 * 0.5 * h * h * white * (10 + 2 * 10.0 / 3) * 1e-12;
}

meas::Chain chain(double gprime, int stages, double f_lo, double f_hi)
{
    return {period, gprime, stages, f_lo, f_hi};
}

void test_white()
{
    std::cout << "white noise" << std::endl;
    const double white = 1e-20;
    const double variance = edge_variance(white);

    // Check H = 1 against the flat density 2 var / edge rate over the band
    const auto direct = meas::estimate(flat_swing("out", false), flat_source("out", "dev", white, 0), chain(1, 1, 1e6, 2e9));
    const double expected = 2 * variance / edge_rate * (2e9 - 1e6);
    check_near("flat white through H = 1", direct.total / expected, 1, 1e-3);
    check_near("buffer group holds it all", direct.groups.at("buffer").white / expected, 1, 1e-3);
    check("no flicker part", direct.groups.at("buffer").flicker == 0);

    // Four stages with H = 1 add four times the variance
    const auto four = meas::estimate(flat_swing("out", false), flat_source("out", "dev", white, 0), chain(1, 4, 1e6, 2e9));
    check_near("four stages of H = 1 give four times", four.total / direct.total, 4, 1e-6);

    // Doubling the density doubles the variance, so a factor of 2 in a PSD shows
    const auto doubled =
        meas::estimate(flat_swing("out", false), flat_source("out", "dev", 2 * white, 0), chain(1, 1, 1e6, 2e9));
    check_near("twice the PSD gives twice the variance", doubled.total / direct.total, 2, 1e-9);

    // The whole band to the clock rate holds the per-edge variance
    const auto whole = meas::estimate(flat_swing("out", false), flat_source("out", "dev", white, 0), chain(1, 1, 1, clock_hz));
    check_near("band to f_clk holds var", whole.total / variance, 1, 2e-3);
}

void test_slope()
{
    std::cout << "slope g'" << std::endl;
    const double white = 1e-20;
    const double variance = edge_variance(white);

    // Loop noise over the whole band is var / (1 - r^2)
    for (const double gprime : {0.3, 0.5}) {
        const double r = 1 - gprime;
        const auto loop = meas::estimate(flat_swing("sout", true), flat_source("sout", "dev", white, 0),
                                         chain(gprime, 1, 1, clock_hz));
        check_near("loop noise at g' = " + std::to_string(gprime).substr(0, 3) + " is var / (1 - r^2)",
                   loop.total / (variance / (1 - r * r)), 1, 3e-3);
    }
    const auto slow = meas::estimate(flat_swing("sout", true), flat_source("sout", "dev", white, 0), chain(0.3, 1, 1, clock_hz));
    const auto fast = meas::estimate(flat_swing("sout", true), flat_source("sout", "dev", white, 0), chain(1, 1, 1, clock_hz));
    check_near("g' of 0.3 against 1 raises the rms by 1.400", std::sqrt(slow.total / fast.total), 1 / std::sqrt(0.51), 3e-3);

    // A later stage passes direct noise with g'^2 / (1 - r^2) over the whole band
    const auto two = meas::estimate(flat_swing("out", false), flat_source("out", "dev", white, 0), chain(0.5, 2, 1, clock_hz));
    check_near("two stages at g' = 0.5 give 4/3 var", two.total / variance, 4.0 / 3, 3e-3);

    // H at low and at half the clock rate
    check_near("H(0) = 1", meas::hop_transfer(1, 0.3, period), 1, 1e-6);
    check_near("H at f_clk / 2 for g' = 0.3", meas::hop_transfer(2e9, 0.3, period), 0.09 / (1 + 0.49), 1e-9);
    check_near("N at f_clk is 1 / (2 - g')^2", meas::loop_shaping(clock_hz, 0.3, period), 1 / (1.7 * 1.7), 1e-9);
}

void test_flicker()
{
    std::cout << "flicker noise" << std::endl;
    const double flicker = 1e-14;

    // A flat swing gives a charge of h sqrt(F) over 20 ps, a half of it per edge
    const auto direct = meas::estimate(flat_swing("out", false), flat_source("out", "dev", 0, flicker), chain(1, 1, 1e6, 2e9));
    const double charge = 2e3 * std::sqrt(flicker) * 20e-12;
    check_near("flicker through H = 1", direct.total / (std::pow(charge / 2, 2) * std::log(2e9 / 1e6)), 1, 1e-3);

    // One device on two swings adds its charges, two devices add their variances
    auto swings = flat_swing("out", false);
    for (const auto& s : flat_swing("third", false))
        swings.push_back(s);
    auto same = flat_source("out", "dev", 0, flicker);
    for (const auto& s : flat_source("third", "dev", 0, flicker))
        same.push_back(s);
    auto apart = flat_source("out", "dev", 0, flicker);
    for (const auto& s : flat_source("third", "other", 0, flicker))
        apart.push_back(s);
    const auto coherent = meas::estimate(swings, same, chain(1, 1, 1e6, 2e9));
    const auto separate = meas::estimate(swings, apart, chain(1, 1, 1e6, 2e9));
    check_near("one device on two swings gives twice two devices", coherent.total / separate.total, 2, 1e-9);
}

// Edges of a stage at deviations d(m) = r d(m - 1) + a(m), with the next edge 40 ps later plus b(m)
struct Synthetic {
    std::vector<meas::EdgeTime> sout, next;
};

Synthetic synthetic(int edges, const std::map<int, double>& loop, const std::map<int, double>& direct, double r_rise,
                    double r_fall)
{
    Synthetic result;
    double d = 0;
    for (int m = 0; m < edges; ++m) {
        const bool rising = m % 2 == 0;
        d = (rising ? r_rise : r_fall) * d + (loop.count(m) ? loop.at(m) : 0);
        const double base = 1000 + m * period / 2;
        result.sout.push_back({base + d, rising});
        result.next.push_back({base + 40 + d + (direct.count(m) ? direct.at(m) : 0), rising});
    }
    return result;
}

void test_kicks()
{
    std::cout << "kick read-out" << std::endl;
    const meas::Reference reference{0, 125, 40, 165};

    // Kicks 10 ps ahead of sout edges 4, 7, 10 and 13, unequal in size and sign, the last a repeat of the second at
    // twice its charge
    const std::map<int, double> loop{{4, 0.5}, {7, -0.3}, {10, 0.8}, {13, -0.6}};
    const std::map<int, double> direct{{4, 0.1}, {7, 0.0}, {10, -0.2}, {13, 0.2}};
    const auto edges = synthetic(24, loop, direct, 0.7, 0.6);
    std::vector<meas::Kick> kicks;
    int id = 0;
    for (const auto& [m, shift] : loop)
        kicks.push_back({++id, m == 10 ? "n3" : "sout", m % 2 ? "fall" : "rise", "low", 50.0 * m, 1000 + m * period / 2 - 10,
                         m == 13 ? 0.1 : 0.05, m == 13 ? 2.0 : 1.0});
    const auto readout = meas::read_kicks(edges.sout, edges.next, reference, kicks, period);
    check_near("g' of rising edges 0.3", 1 - readout.decay_rise, 0.3, 1e-9);
    check_near("g' of falling edges 0.4", 1 - readout.decay_fall, 0.4, 1e-9);
    check_near("first kick 0.5 ps in the loop", readout.loop_shift_ps[0], 0.5, 1e-9);
    check_near("second kick -0.3 ps in the loop", readout.loop_shift_ps[1], -0.3, 1e-9);
    check_near("third kick -0.2 ps at the output", readout.direct_shift_ps[2], -0.2, 1e-9);
    check_near("first kick 10 ps/fC", readout.sensitivities[0].loop, 10, 1e-6);
    check("scaled kick left out of the sensitivities", readout.sensitivities.size() == 3);
    check_near("kick of twice the charge reads the unit sensitivity", readout.linearity.at(2), 1, 1e-9);

    // A kick that lands after its edge reaches the next one, and two kicks on one edge fail
    auto late = kicks;
    late[0].time_ps += 20;
    auto twice = kicks;
    twice.push_back(kicks[0]);
    twice.back().id = 9;
    check_throws("two kicks on one edge refused", [&] { meas::read_kicks(edges.sout, edges.next, reference, twice, period); });
    const auto moved = meas::read_kicks(edges.sout, edges.next, reference, {late[0], kicks[1], kicks[2], kicks[3]}, period);
    check("late kick read on the edge after", std::abs(moved.loop_shift_ps[0]) < 1e-9);

    // A lost edge and an edge far off its reference fail
    auto lost = edges;
    lost.next.erase(lost.next.begin() + 5, lost.next.begin() + 7);
    check_throws("lost edges refused", [&] { meas::read_kicks(lost.sout, lost.next, reference, kicks, period); });
    auto far = edges;
    far.sout[8].time_ps += 70;
    check_throws("edge a quarter period off refused", [&] { meas::read_kicks(far.sout, far.next, reference, kicks, period); });
}

std::vector<std::string> rj(const std::string& sensitivities, const std::string& sources, std::vector<std::string> more = {})
{
    std::vector<std::string> arguments{"rj", "--sensitivities", cases + "/" + sensitivities, "--sources",
                                       cases + "/" + sources, "--period-ps", "250", "--gprime", "1"};
    arguments.insert(arguments.end(), more.begin(), more.end());
    return arguments;
}

void test_command()
{
    std::cout << "command line" << std::endl;

    // Four stages of H = 1 over 1 MHz to 2 GHz: 4 x 2 var / 8 GHz x 1.999 GHz
    const double expected = std::sqrt(4 * 2 * edge_variance(1e-20) / edge_rate * (2e9 - 1e6)) * 1e12;
    CommandResult four = run_command(rj("sensitivities.txt", "sources.txt"));
    check("rj prints rj_rms_ps", four.code == 0 && four.figures.count("rj_rms_ps"), four.text);
    check_near("rj_rms_ps of four stages at H = 1", four.figures["rj_rms_ps"], expected, 1e-3);
    CommandResult one = run_command(rj("sensitivities.txt", "sources.txt", {"--stages", "1"}));
    check_near("one stage reads half", one.figures["rj_rms_ps"], expected / 2, 1e-3);
    check("breakdown names the buffer", four.text.find("# buffer_white_ps = ") != std::string::npos);
    check("breakdown names the detector", four.text.find("# detector_flicker_ps = ") != std::string::npos);

    const auto refused = [&](const std::string& name, const std::vector<std::string>& arguments) {
        const CommandResult result = run_command(arguments);
        check(name, result.code != 0 && result.figures.empty(), "exit " + std::to_string(result.code));
    };
    refused("garbled density refused", rj("sensitivities.txt", "sources_garbled.txt"));
    refused("short row refused", rj("sensitivities.txt", "sources_short.txt"));
    refused("swing with one kick refused", rj("sensitivities_one.txt", "sources.txt"));
    refused("missing sources refused", rj("sensitivities.txt", "absent.txt"));
    refused("g' above 1 refused", rj("sensitivities.txt", "sources.txt", {"--gprime", "1.2"}));
    refused("band past the clock rate refused", rj("sensitivities.txt", "sources.txt", {"--f-hi-hz", "5e9"}));
    refused("missing g' refused", {"rj", "--sensitivities", cases + "/sensitivities.txt", "--sources",
                                   cases + "/sources.txt", "--period-ps", "250"});
    refused("kicks without a table refused", {"kicks", "--reference", cases + "/absent.dat"});

    // A source on a swing that no kick reached
    const std::string stray = (scratch / "stray.txt").string();
    std::ofstream(stray) << "third rise 100 xs1.xbuf.nthirdn buffer 1e-20 0\n";
    refused("source without kicks refused", {"rj", "--sensitivities", cases + "/sensitivities.txt", "--sources", stray,
                                             "--period-ps", "250", "--gprime", "0.3"});
    const std::string negative = (scratch / "negative.txt").string();
    std::ofstream(negative) << "out rise 100 dev buffer -1e-20 0\nout rise 110 dev buffer 1e-20 0\n";
    refused("negative density refused", {"rj", "--sensitivities", cases + "/sensitivities.txt", "--sources", negative,
                                         "--period-ps", "250", "--gprime", "0.3"});
}

}  // namespace

int main(int argc, char** argv)
{
    cases = argc > 1 ? argv[1] : "tests/cases/noise";
    scratch = std::filesystem::temp_directory_path() / ("crasurf-noise-test-" + std::to_string(::getpid()));
    std::filesystem::create_directories(scratch);

    // Run every group
    run_groups({
        {"white", test_white}, {"slope", test_slope}, {"flicker", test_flicker}, {"kicks", test_kicks},
        {"command", test_command}
    });

    std::filesystem::remove_all(scratch);
    return summary();
}
