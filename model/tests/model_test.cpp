// Tests of the chain model
#include <array>
#include <cctype>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <tuple>
#include <unistd.h>

#include "check.hpp"
#include "model.hpp"
#include "scenarios.hpp"

using namespace model;

namespace {

std::string folder;
std::string command;

// Straight g(s) of slope g' through g = 25 ps at s = -30 ps, D of about 100 ps at band 1 fine 0
Characterisation straight(double slope, double excursion = 0, const std::map<std::string, std::string>& extra = {})
{
    std::map<std::string, std::string> stage = {
        {"corner", "tt"},    {"cell_units", "24"}, {"temps", "25"},       {"offset_ps", "0"},
        {"hop_excursion_ps", std::to_string(excursion)}, {"gs_band", "1"}, {"gs_fine", "0"}, {"gs_temp", "25"},
        {"period_ps", "250"}, {"far_rise_ps", "20"}, {"far_fall_ps", "20"}};
    stage.insert(extra.begin(), extra.end());
    std::vector<LineRow> rows;
    auto add = [&](int band, int fine) {
        const double delay = 68.8 + 31.2 * band + 1.3 * fine;
        rows.push_back({{band, fine}, delay, delay, 15});
    };
    for (int band = 0; band < 8; ++band)
        add(band, 0);
    for (int fine : {1, 2, 4, 8, 16, 31})
        add(0, fine);
    add(7, 31);

    std::vector<SurfRow> surf;
    for (double s = -100; s <= 40; s += 2) {
        const double g = 25 + slope * (s + 30);
        surf.push_back({s, g, s, g});
    }
    return Characterisation::build(stage, {{25.0, rows}}, surf, "straight g");
}

// Complex amplitude of a sinusoid at omega in a set of (time, value) samples, mean removed
std::complex<double> fundamental(const std::vector<std::array<double, 2>>& samples, double omega)
{
    double mean = 0;
    for (const auto& sample : samples)
        mean += sample[1];
    mean /= static_cast<double>(samples.size());
    std::complex<double> sum = 0;
    for (const auto& sample : samples)
        sum += (sample[1] - mean) * std::exp(std::complex<double>(0, -omega * sample[0]));
    return 2.0 * sum / static_cast<double>(samples.size());
}

// One stage held at band 1 fine 0 with the logic off
std::unique_ptr<Chain> held_stage(const Characterisation& characterisation, const SourcePlan& plan)
{
    ChainOptions options;
    options.stages = 1;
    options.logic = false;
    auto chain = std::make_unique<Chain>(characterisation, plan, TemperatureProfile(25), options);
    chain->force_code(1, {1, 0});
    return chain;
}

void test_jitter_transfer()
{
    std::cout << "jitter transfer of a straight g(s) at 500 MHz, 4 GHz clock" << std::endl;
    for (double slope : {0.2, 0.3, 0.4}) {
        const double period = 250;
        const double mhz = 500;
        auto chain = held_stage(straight(slope), SourcePlan(period).jitter(4, mhz));
        std::array<std::vector<std::array<double, 2>>, 2> deviation;
        const double begin = 200 * period;
        chain->on_crossing([&](const Crossing& crossing) {
            const double ideal = (crossing.index + 1) * period / 2;
            if (ideal >= begin && ideal < begin + 400 * period)
                deviation[crossing.hop].push_back({ideal, crossing.time - ideal});
        });
        chain->run_until(begin + 420 * period);
        const double omega = 2 * M_PI * mhz * 1e-6;
        const double measured = std::abs(fundamental(deviation[1], omega)) / std::abs(fundamental(deviation[0], omega));
        const std::complex<double> delay = std::exp(std::complex<double>(0, -M_PI * mhz / 4000));
        const double expected = std::abs(slope / (1.0 - (1.0 - slope) * delay));
        check_near("|H(500 MHz)| at g' = " + std::to_string(slope).substr(0, 3), measured, expected, 0.02 * expected);
    }
}

void test_lasting_delay()
{
    std::cout << "lasting change of D" << std::endl;
    for (double change : {2.0, -2.0}) {
        const double slope = 0.3;
        const double period = 250;
        auto chain = held_stage(straight(slope), SourcePlan(period));
        const double step_time = 200 * period;
        chain->disturb_delay(1, [=](double time) { return time < step_time ? 0 : change; });
        double before = 0, after = 0;
        int before_count = 0, after_count = 0;
        chain->on_crossing([&](const Crossing& crossing) {
            if (crossing.hop != 1)
                return;
            if (crossing.time > step_time - 100 * period && crossing.time < step_time - 10 * period) {
                before += crossing.phase;
                ++before_count;
            }
            if (crossing.time > step_time + 200 * period && crossing.time < step_time + 300 * period) {
                after += crossing.phase;
                ++after_count;
            }
        });
        chain->run_until(step_time + 310 * period);
        const double moved = after / after_count - before / before_count;
        const double expected = change * (1 - slope) / slope;
        check_near("output moved by dD (1 - g')/g' for dD = " + std::to_string(change).substr(0, 4) + " ps", moved,
                   expected, 0.02 * std::abs(expected));
    }
}

void test_band_hop()
{
    std::cout << "band hop with an edge in the line" << std::endl;
    struct Case {
        Code from, to;
        double excursion, lowest, highest;
        std::string name;
        std::map<std::string, std::string> signed_shifts;
    };
    const std::map<std::string, std::string> signed_shifts = {{"hop_up_excursion_ps", "-3"}, {"hop_down_excursion_ps", "2"}};
    // Band 1 fine 29 and band 2 fine 5 have the same D here, so only the hop excursion moves the output
    const std::vector<Case> cases = {{{1, 29}, {2, 5}, 3, 1, 3, "a hop up adds the excursion", {}},
                                     {{2, 5}, {1, 29}, 3, -3, -1, "a hop down takes it off", {}},
                                     {{1, 29}, {2, 5}, 0, -0.1, 0.1, "no excursion, no move", {}},
                                     {{1, 29}, {2, 5}, 3, -3, -1, "a signed shift of -3 ps up shortens D", signed_shifts},
                                     {{2, 5}, {1, 29}, 3, 0.7, 2, "a signed shift of +2 ps down lengthens D", signed_shifts}};
    for (const Case& item : cases) {
        const double period = 325;
        const double change = 200 * period;
        ChainOptions options;
        options.stages = 1;
        options.logic = false;
        Chain chain(straight(0.3, item.excursion, item.signed_shifts), SourcePlan(period), TemperatureProfile(25), options);
        chain.force_code(1, item.from);
        double before = 0;
        int count = 0;
        double peak = 0;
        chain.on_crossing([&](const Crossing& crossing) {
            if (crossing.hop != 1)
                return;
            if (crossing.time < change && crossing.time > change - 50 * period) {
                before += crossing.phase;
                ++count;
            }
            if (crossing.time > change && crossing.time < change + 20 * period) {
                const double moved = crossing.phase - before / count;
                if (std::abs(moved) > std::abs(peak))
                    peak = moved;
            }
        });
        chain.run_until(change);
        chain.force_code(1, item.to);
        chain.run_until(change + 30 * period);
        check(item.name, peak >= item.lowest && peak <= item.highest, "peak move " + std::to_string(peak) + " ps");
    }
}

void test_input_stop()
{
    std::cout << "input that stops" << std::endl;
    const double period = 250;
    auto chain = held_stage(straight(0.3), SourcePlan(period).stop(100 * period, 1e12));
    std::array<long, 2> counts{};
    std::array<double, 2> last{};
    chain->on_crossing([&](const Crossing& crossing) {
        ++counts[crossing.hop];
        last[crossing.hop] = crossing.time;
    });
    chain->run_until(400 * period);
    check("one output edge for every input edge", counts[0] == counts[1],
          std::to_string(counts[0]) + " in, " + std::to_string(counts[1]) + " out");
    check("no output edge after the input stops", last[1] < last[0] + period,
          "last in " + std::to_string(last[0]) + ", last out " + std::to_string(last[1]));
    check("the input did stop", counts[0] > 150 && counts[0] < 250, std::to_string(counts[0]) + " input edges");
}

void test_runt()
{
    std::cout << "input that turns back before the output swings" << std::endl;
    const double period = 250;
    auto chain = held_stage(straight(0.3), SourcePlan(period).period_from(100 * period, 20).period_from(100 * period + 200, period));
    std::array<long, 2> counts{};
    chain->on_crossing([&](const Crossing& crossing) { ++counts[crossing.hop]; });
    chain->run_until(200 * period);
    const long lost = counts[0] - counts[1];
    check("a 10 ps pulse train loses edges in pairs", lost > 0 && lost % 2 == 0,
          std::to_string(counts[0]) + " in, " + std::to_string(counts[1]) + " out");
}

void test_pickers()
{
    std::cout << "worst-case pickers" << std::endl;
    check_near("larger magnitude, negative second", larger_magnitude(3, -4), -4, 0);
    check_near("larger magnitude, negative first", larger_magnitude(-4, 3), -4, 0);
    check_near("larger magnitude, positive second", larger_magnitude(-1, 2), 2, 0);
    check_near("larger magnitude, positive first", larger_magnitude(2, -1), 2, 0);
    Span rising, falling;
    for (double value : {1.0, -2.0, 4.0})
        rising.add(value);
    for (double value : {4.0, -2.0, 1.0})
        falling.add(value);
    check_near("span, rising order", rising.peak_to_peak(), 6, 0);
    check_near("span, falling order", falling.peak_to_peak(), 6, 0);
}

void test_tables()
{
    std::cout << "characterisation folders" << std::endl;
    const Characterisation good = Characterisation::load(folder + "/tt");
    check_near("D of a measured code at 25 C (band 1 fine 21, rise)", good.delay({1, 21}, Polarity::rise, 25), 107.036,
               1e-9);
    check_near("D of a measured code at 125 C (band 1 fine 21, fall)", good.delay({1, 21}, Polarity::fall, 125),
               106.940 * 1.13, 2e-3);
    check_near("D halfway between -40 and 25 C", good.delay({1, 21}, Polarity::rise, -7.5),
               (107.036 * 0.92 + 107.036) / 2, 2e-3);
    const double weight = good.delay({0, 4}, Polarity::rise, 25) - good.delay({0, 0}, Polarity::rise, 25);
    double weights = 0;
    for (int fine : {1, 2, 4, 8, 16})
        weights += good.delay({0, fine}, Polarity::rise, 25) - good.delay({0, 0}, Polarity::rise, 25);
    const double scale = (good.delay({3, 31}, Polarity::rise, 25) - good.delay({3, 0}, Polarity::rise, 25)) / weights;
    check_near("D of band 3 fine 4 by superposition", good.delay({3, 4}, Polarity::rise, 25),
               good.delay({3, 0}, Polarity::rise, 25) + scale * weight, 1e-9);
    check_near("g(s) under a rising window is the table's fall columns", good.surf(-29.4634, Polarity::rise), 17.0017,
               0.01);
    check_near("g(s) under a falling window is the table's rise columns", good.surf(-27.2058, Polarity::fall),
               16.8222, 0.01);
    check_near("g(s) scales with D", good.surf(-60, Polarity::rise, {3, 0}, 25),
               good.delay({3, 0}, Polarity::rise, 25) / 107.036 *
                   good.surf(-60 * 107.036 / good.delay({3, 0}, Polarity::rise, 25), Polarity::rise),
               1e-6);
    check_near("g(s) runs on with slope 1 past the late end", good.surf(100, Polarity::fall) - good.surf(90, Polarity::fall),
               10, 1e-9);
    check_near("g(s) runs on with slope 1 past the early end",
               good.surf(-300, Polarity::rise) - good.surf(-290, Polarity::rise), -10, 1e-9);

    // One temperature alone, as a bench that characterises at its corner only writes
    const Characterisation single = Characterisation::load(folder + "/single_temp");
    check_near("one temperature: D held at 125 C", single.delay({2, 9}, Polarity::fall, 125),
               good.delay({2, 9}, Polarity::fall, 25), 1e-9);
    check_near("one temperature: D held at -40 C", single.delay({2, 9}, Polarity::fall, -40),
               good.delay({2, 9}, Polarity::fall, 25), 1e-9);

    // One held code alone, as the chain bench measures for the steps scenario
    const Characterisation held = Characterisation::load(folder + "/held");
    check_near("held code: D of the held code is its row (rise)", held.delay({1, 21}, Polarity::rise, 25), 107.036,
               1e-9);
    check_near("held code: tau_c of the held code is its row", held.centring({1, 21}, 25), 17.920, 1e-9);
    check("held code: the folder says so", held.held() && held.held_code() == Code{1, 21});

    // Anchor codes alone away from gs_temp, with a ratio of 0.93 at -40 C and 1.06, 1.07, 1.08 at 125 C
    const Characterisation anchored = Characterisation::load(folder + "/anchors");
    check_near("anchors: D at -40 C is 0.93 of D at 25 C (band 1 fine 21, rise)",
               anchored.delay({1, 21}, Polarity::rise, -40), 0.93 * 107.036, 2e-3);
    check_near("anchors: D at -40 C is 0.93 of D at 25 C (band 6 fine 9, fall)",
               anchored.delay({6, 9}, Polarity::fall, -40), 0.93 * good.delay({6, 9}, Polarity::fall, 25), 2e-3);
    check_near("anchors: tau_c at -40 C is 0.9 of tau_c at 25 C", anchored.centring({1, 21}, -40), 0.9 * 17.920, 2e-3);
    check_near("anchors: D at 25 C is the full table's", anchored.delay({3, 4}, Polarity::rise, 25),
               good.delay({3, 4}, Polarity::rise, 25), 1e-9);
    const double share = (107.036 - 87.959) / (120.997 - 87.959);
    check_near("anchors: ratio interpolated in D between band 0 fine 31 and band 1 fine 31",
               anchored.delay({1, 21}, Polarity::rise, 125), (1.07 + 0.01 * share) * 107.036, 2e-3);
    check_near("anchors: ratio held past band 1 fine 31", anchored.delay({5, 0}, Polarity::rise, 125),
               1.08 * good.delay({5, 0}, Polarity::rise, 25), 2e-3);
    check_near("anchors: band 0 fine 0 takes its own ratio", anchored.delay({0, 0}, Polarity::fall, 125), 1.06 * 46.950,
               2e-3);
    check_near("anchors: D halfway between 25 and 125 C", anchored.delay({5, 0}, Polarity::rise, 75),
               1.04 * good.delay({5, 0}, Polarity::rise, 25), 2e-3);

    // A swapped pair of fine bits moves D, exactly to the other bit's value
    const Characterisation swapped = Characterisation::load(folder + "/swapped_bits");
    check_near("swapped bits: band 3 fine 4 takes band 3 fine 8's D", swapped.delay({3, 4}, Polarity::rise, 25),
               good.delay({3, 8}, Polarity::rise, 25), 1e-9);
    check("swapped bits: band 3 fine 4 moves by more than 3 ps",
          std::abs(swapped.delay({3, 4}, Polarity::fall, 125) - good.delay({3, 4}, Polarity::fall, 125)) > 3);
    check_near("swapped bits: band 3 fine 12 stays", swapped.delay({3, 12}, Polarity::rise, 25),
               good.delay({3, 12}, Polarity::rise, 25), 1e-9);

    // Every faulty folder fails with a message naming its file
    const std::vector<std::pair<std::string, std::string>> faults = {
        {"garbled_stage", "stage.txt line 4"},   {"missing_line", "line_125.dat"},
        {"garbled_line", "line_25.dat line 16"}, {"incomplete_line", "line_-40.dat: no row for band 0 fine 4"},
        {"garbled_gs", "gs_25.dat row 19"},     {"no_such_folder", "stage.txt"},
        {"garbled_number", "stage.txt line 11"}, {"short_gs", "gs_25.dat: 4 rows of g(s)"},
        {"missing_anchor", "line_125.dat: no row for anchor band 1 fine 31"},
        {"held_missing", "line_25.dat: no row for the held code 1:21"}};
    for (const auto& fault : faults) {
        std::string message;
        try {
            Characterisation::load(folder + "/" + fault.first);
        } catch (const Error& error) {
            message = error.what();
        }
        check(fault.first + " fails naming " + fault.second, message.find(fault.second) != std::string::npos,
              message.empty() ? "no error" : message);
    }
}

void test_cold_start()
{
    std::cout << "cold start with the Verilated controllers" << std::endl;
    const Characterisation characterisation = Characterisation::load(folder + "/tt");
    const ColdStart result = cold_start(characterisation, 250, 25, 50e6);
    check("every stage locks from reset at 4 GHz", result.locked);
    const double null = characterisation.null_delay(250, Polarity::rise, 25);
    for (std::size_t k = 0; k < result.codes.size(); ++k)
        check_near("stage " + std::to_string(k + 1) + " D at its lock code near the null",
                   characterisation.delay(result.codes[k], Polarity::rise, 25), null, 0.15 * null);

    // Out of reach above the line: the flag goes up
    const ColdStart high = cold_start(characterisation, 1e3 / 1.0, 25, 100e6, 1);
    check("out_of_range set at 1 GHz", high.out_of_range_end.front());
    check("no lock at 1 GHz", !high.locked);
}

void test_registers()
{
    std::cout << "register port" << std::endl;
    const Characterisation characterisation = Characterisation::load(folder + "/tt");
    ChainOptions options;
    options.stages = 1;
    Chain chain(characterisation, SourcePlan(250), TemperatureProfile(25), options);
    chain.write_register(1, Register::trim, 9);
    chain.write_register(1, Register::preset, (2 << 5) | 7);
    chain.run_until(1e6);
    check("TRIM reads back 9", chain.read_register(1, Register::trim) == 9);
    check("PRESET reads back band 2 fine 7", chain.read_register(1, Register::preset) == ((2 << 5) | 7));
    check("STATUS shows lock", (chain.read_register(1, Register::status) & 1) == 1);
    const int codes = chain.read_register(1, Register::codes);
    check("CODES matches the status", codes == chain.status(1).code.band * 32 + chain.status(1).code.fine);

    // Manual mode takes PRESET to the line
    chain.write_register(1, Register::ctrl, 0x3);
    chain.run_until(1.1e6);
    const StageStatus manual = chain.status(1);
    check("manual mode holds band 2 fine 7", manual.code == Code{2, 7}, format_code(manual.code));
    check("manual mode reads state 5 and no lock", manual.state == 5 && !manual.locked);
}

void test_hop_shift()
{
    std::cout << "band-hop shift from three spans" << std::endl;
    const HopShift shorter = hop_shift({100, 100}, {96, 101}, {102, 102});
    check_near("rise 4 ps below the span", shorter.edge[0], -4, 1e-12);
    check_near("fall inside the span", shorter.edge[1], 0, 1e-12);
    check_near("worst is the shorter rise", shorter.worst, -4, 1e-12);
    const HopShift longer = hop_shift({100, 100}, {101, 105}, {102, 102});
    check_near("fall 3 ps above the span", longer.edge[1], 3, 1e-12);
    check_near("worst is the longer fall", longer.worst, 3, 1e-12);
    check_near("larger size kept, rise first", hop_shift({100, 100}, {96, 105}, {102, 102}).worst, -4, 1e-12);
    check_near("larger size kept, fall first", hop_shift({100, 100}, {105, 96}, {102, 102}).worst, -4, 1e-12);
    check_near("span taken from both holds in either order", hop_shift({102, 102}, {98.5, 103}, {100, 100}).worst, -1.5,
               1e-12);

    // The command reads linesweep rows and fails on a missing or garbled file
    const std::string base = (std::filesystem::temp_directory_path() / ("model-test-spans-" + std::to_string(getpid()))).string();
    auto write = [&](const std::string& name, const std::string& text) {
        std::ofstream(base + name) << text;
        return base + name;
    };
    const std::string header = "# band fine d_rise_ps d_fall_ps tauc_ps power_uw clock_ps\n";
    const std::string good = write("good", header + "1 29 118.573 118.536 1 0 250\n2 6 120.064 113.286 1 0 250\n"
                                                    "2 6 119.830 119.978 1 0 250\n");
    const std::string two = write("two", header + "1 29 118.573 118.536 1 0 250\n2 6 120.064 113.286 1 0 250\n");
    const std::string garbled = write("garbled", header + "1 29 118.573 118.536 1 0 250\n2 6 120.064 11x3.286 1 0 250\n"
                                                          "2 6 119.830 119.978 1 0 250\n");
    std::ostringstream out, err;
    check("hopshift reads three spans", run({"hopshift", "--spans", good}, out, err) == 0, err.str());
    check("hopshift prints the falling edge's -5.250 ps", out.str().find("hop_shift_ps = -5.250") != std::string::npos,
          out.str());
    for (const auto& bad : std::vector<std::pair<std::string, std::string>>{
             {two, "2 spans"}, {garbled, "line 3"}, {base + "missing", "missing"}}) {
        std::ostringstream bad_out, bad_err;
        const int status = run({"hopshift", "--spans", bad.first}, bad_out, bad_err);
        check("hopshift fails naming " + bad.second, status != 0 && bad_err.str().find(bad.second) != std::string::npos,
              bad_err.str());
    }
    for (const std::string name : {"good", "two", "garbled"})
        std::filesystem::remove(base + name);
}

void test_command()
{
    std::cout << "crasurf-model command" << std::endl;
    const std::string output =
        (std::filesystem::temp_directory_path() / ("model-test-steps-" + std::to_string(getpid()) + ".txt")).string();
    const std::string steps = command + " steps --tables " + folder +
                              "/tt --codes 1:21 --period-ps 250 --step-cycles 10,60 --step-frac 0.3 --cycles 110 > " +
                              output;
    check("steps runs", std::system(steps.c_str()) == 0);
    std::ifstream file(output);
    std::string line;
    std::map<int, std::map<long, double>> rise;
    int rows = 0;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream row(line);
        long cycle;
        int hop;
        std::string polarity;
        double phase;
        row >> cycle >> hop >> polarity >> phase;
        if (polarity == "rise")
            rise[hop][cycle] = phase;
        ++rows;
    }
    std::filesystem::remove(output);
    check("steps prints every hop's crossings", rows == 5 * 2 * 110, std::to_string(rows) + " rows");
    const double step = 0.3 * 125;
    double lowest = 0;
    for (long cycle = 10; cycle < 20; ++cycle)
        lowest = std::min(lowest, rise[4][cycle] - rise[4][9]);
    check("hop 4 falls behind the +0.3 T/2 step by over half of it", lowest < -step / 2, std::to_string(lowest));
    check_near("hop 4 settles back after the step", rise[4][59], rise[4][9], 0.5);

    const std::string missing = command + " bench --tables " + folder + "/missing_line > /dev/null 2>&1";
    check("bench on a missing table fails", std::system(missing.c_str()) != 0);
}

// Text of one command's output, empty when it fails
std::string output_of(const std::string& line)
{
    const std::string path =
        (std::filesystem::temp_directory_path() / ("model-test-out-" + std::to_string(getpid()) + ".txt")).string();
    const bool ran = std::system((line + " > " + path + " 2> /dev/null").c_str()) == 0;
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    std::filesystem::remove(path);
    return ran ? text.str() : "";
}

// Number after a label in a command's output, NaN when missing
double after(const std::string& text, const std::string& label)
{
    const auto found = text.find(label);
    return found == std::string::npos ? NAN : std::atof(text.c_str() + found + label.size());
}

// First line of a command's output that starts with a prefix
std::string line_with(const std::string& text, const std::string& prefix)
{
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
        if (line.compare(0, prefix.size(), prefix) == 0)
            return line;
    return "";
}

void test_wander_trace()
{
    std::cout << "wander trace" << std::endl;
    const std::string trace =
        (std::filesystem::temp_directory_path() / ("model-test-wander-" + std::to_string(getpid()) + ".txt")).string();
    const std::string bench = command + " bench --tables " + folder + "/tt --only wander";
    const std::string plain = output_of(bench);
    const std::string traced = output_of(bench + " --wander-trace " + trace);
    check("wander runs without a trace", !plain.empty());
    check("wander runs with a trace", !traced.empty());
    const double figure = after(plain, "hop4_wander_ps = ");
    check("the trace leaves hop4_wander_ps as it is", figure == after(traced, "hop4_wander_ps = "),
          std::to_string(figure) + " against " + std::to_string(after(traced, "hop4_wander_ps = ")));
    const std::string hop4 = line_with(plain, "# wander: hop 4 ");
    check("the trace leaves hop 4's polarities as they are", !hop4.empty() && hop4 == line_with(traced, "# wander: hop 4 "),
          hop4);

    // Read the rows back
    std::ifstream file(trace);
    std::array<Span, 2> phase;
    std::set<std::string> code_sets;
    int rows = 0, bad = 0;
    double previous = 0;
    for (std::string line; std::getline(file, line);) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream row(line);
        double time;
        std::array<double, 4> span{};
        std::array<std::string, 4> codes;
        if (!(row >> time >> span[0] >> span[1] >> span[2] >> span[3] >> codes[0] >> codes[1] >> codes[2] >> codes[3]) ||
            !(time > previous)) {
            ++bad;
            continue;
        }
        for (const std::string& code : codes)
            parse_code(code);
        previous = time;
        phase[0].add(span[0]);
        phase[0].add(span[1]);
        phase[1].add(span[2]);
        phase[1].add(span[3]);
        code_sets.insert(codes[0] + codes[1] + codes[2] + codes[3]);
        ++rows;
    }
    std::filesystem::remove(trace);
    check("one row each 10 ns over 200 us", rows == 20000 && bad == 0,
          std::to_string(rows) + " rows, " + std::to_string(bad) + " unread");
    check_near("trace's rising span is the rising pk-pk", phase[0].peak_to_peak(),
               after(hop4, " rise "), 0.002);
    check_near("trace's falling span is the falling pk-pk", phase[1].peak_to_peak(),
               after(hop4, ", fall "), 0.002);
    check_near("trace's worse span is hop4_wander_ps", std::max(phase[0].peak_to_peak(), phase[1].peak_to_peak()),
               figure, 0.002);
    check("the codes dither in the trace", code_sets.size() >= 2, std::to_string(code_sets.size()) + " code sets");

    // Refuse a trace that can't be written or has no scenario
    check("trace into a missing folder fails", output_of(bench + " --wander-trace /nonexistent/wander.txt").empty());
    check("trace without the wander scenario fails",
          output_of(command + " bench --tables " + folder + "/tt --only relock --wander-trace " + trace).empty());
}

// Status of one stage after a logic clock, for the relock log
StageStatus status_at(int stage, long cycle, bool locked, bool lock_lost, bool out_of_range = false)
{
    StageStatus status;
    status.stage = stage;
    status.logic_cycles = cycle;
    status.time = 10.0 * static_cast<double>(cycle);
    status.locked = locked;
    status.lock_lost = lock_lost;
    status.out_of_range = out_of_range;
    return status;
}

void test_relock_log()
{
    std::cout << "relock log" << std::endl;

    // Feed three stages around an event at cycle 25
    RelockLog log(3, 250);
    const std::vector<StageStatus> statuses = {
        status_at(1, 10, true, false), status_at(2, 10, true, false), status_at(3, 10, true, false),
        status_at(2, 15, false, true, true), status_at(2, 18, true, true),
        status_at(1, 30, false, true), status_at(1, 45, true, true),
        status_at(3, 30, false, true), status_at(3, 60, true, true), status_at(3, 70, false, true),
        status_at(3, 80, false, true, true), status_at(3, 100, true, true)};
    for (const StageStatus& status : statuses)
        log.update(status);
    const auto& stages = log.stages();
    check("stage 1 lost lock at cycle 30 and relocked at 45", stages[0].loss == 30 && stages[0].relock == 45 &&
          stages[0].last_lock == 45 && stages[0].losses == 1);
    check("stage 2's loss and range flag before the event are left out",
          stages[1].loss < 0 && stages[1].losses == 0 && !stages[1].range);
    check("stage 3 relocked at 60, lost lock again when locked fell alone, and last locked at 100",
          stages[2].loss == 30 && stages[2].relock == 60 && stages[2].last_lock == 100 && stages[2].losses == 2,
          std::to_string(stages[2].losses) + " losses");
    check("stage 3 set out_of_range after the event", stages[2].range);
    const RelockLog::Result result = log.result();
    check("the log takes the largest first relock, 30 cycles", result.lost && result.relocked && result.cycles == 30,
          std::to_string(result.cycles));

    // A stage that never relocks, and a log with no loss
    RelockLog never(1, 0);
    never.update(status_at(1, 10, true, false));
    never.update(status_at(1, 20, false, true));
    check("a stage that never relocks marks the case", never.result().lost && !never.result().relocked);
    RelockLog steady(1, 0);
    steady.update(status_at(1, 10, true, false));
    steady.update(status_at(1, 20, true, false));
    check("a steady stage gives no loss", !steady.result().lost && steady.stages()[0].loss < 0);
    check_throws("a stage outside the log fails", [&] { steady.update(status_at(2, 30, true, false)); });
}

// Figure lines of a command's output, by name
std::map<std::string, std::string> figure_lines(const std::string& text)
{
    std::map<std::string, std::string> figures;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        const auto equals = line.find(" = ");
        if (!line.empty() && line[0] != '#' && equals != std::string::npos)
            figures[line.substr(0, equals)] = line.substr(equals + 3);
    }
    return figures;
}

void test_relock_trace()
{
    std::cout << "relock figures and trace" << std::endl;
    const std::string trace =
        (std::filesystem::temp_directory_path() / ("model-test-relock-" + std::to_string(getpid()) + ".txt")).string();
    const std::string bench = command + " bench --tables " + folder + "/tt --only relock";
    const std::string plain = output_of(bench);
    const std::string traced = output_of(bench + " --relock-trace " + trace);
    check("relock runs without a trace", !plain.empty());
    check("relock runs with a trace", !traced.empty());
    const auto figures = figure_lines(plain);
    check("the trace leaves every figure as it is", figures == figure_lines(traced));

    // Every case has its own figure or says that it lost no lock, and relock_cycles is the largest
    const std::vector<std::string> keys = {"phase_jump",        "delay_step", "frequency_step",
                                           "frequency_step_up", "input_stop", "low_start"};
    double largest = 0;
    for (const std::string& key : keys) {
        const std::string name = "relock_cycles_" + key;
        const bool figure = figures.count(name) != 0;
        const bool none = plain.find("# " + name + ": ") != std::string::npos;
        check(key + " has a figure or a line without one", figure != none);
        if (figure)
            largest = std::max(largest, std::atof(figures.at(name).c_str()));
    }
    check("relock_cycles is the largest case", figures.count("relock_cycles") &&
          std::atof(figures.at("relock_cycles").c_str()) == largest, std::to_string(largest));
    check("the delay step gives a figure", figures.count("relock_cycles_delay_step") != 0);

    // Read the rows back and find each case's losses and relocks in them
    std::ifstream file(trace);
    std::map<int, double> event_time;
    std::map<int, std::map<int, std::array<long, 2>>> lock;
    std::map<std::pair<int, int>, std::array<bool, 2>> last;
    const std::set<std::string> states = {"idle", "search", "acquire", "track", "range", "manual"};
    int rows = 0, bad = 0;
    for (std::string line; std::getline(file, line);) {
        if (line.rfind("# case ", 0) == 0 && std::isdigit(static_cast<unsigned char>(line[7]))) {
            const int number = std::atoi(line.c_str() + 7);
            const auto at = line.find(", event at ");
            event_time[number] = at == std::string::npos ? NAN : std::atof(line.c_str() + at + 12);
            continue;
        }
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream row(line);
        int number, stage, locked, lost, range, late;
        long cycle, runts;
        double time;
        std::string state, code, error;
        if (!(row >> number >> stage >> time >> cycle >> state >> code >> locked >> lost >> range >> late >> error >>
              runts) || !states.count(state) || !event_time.count(number)) {
            ++bad;
            continue;
        }
        parse_code(code);
        ++rows;
        auto& previous = last[{number, stage}];
        auto& found = lock[number][stage];
        if (found[0] == 0)
            found = {-1, -1};
        const bool loss = (previous[0] && !locked) || (!previous[1] && lost);
        if (loss && time >= event_time[number] && found[0] < 0)
            found[0] = cycle;
        if (locked && !previous[0] && found[0] >= 0 && found[1] < 0)
            found[1] = cycle;
        previous = {locked != 0, lost != 0};
    }
    std::filesystem::remove(trace);
    check("six cases and every row read", event_time.size() == 6 && rows > 0 && bad == 0,
          std::to_string(rows) + " rows, " + std::to_string(bad) + " unread");
    for (std::size_t k = 0; k < keys.size(); ++k) {
        long cycles = -1;
        for (const auto& [stage, found] : lock[static_cast<int>(k + 1)])
            if (found[0] >= 0)
                cycles = std::max(cycles, found[1] >= 0 ? found[1] - found[0] : 1000000L);
        const std::string name = "relock_cycles_" + keys[k];
        const long figure = figures.count(name) ? std::atol(figures.at(name).c_str()) : -1;
        check("the trace gives " + keys[k] + "'s figure", cycles == figure,
              std::to_string(cycles) + " against " + std::to_string(figure));
    }

    // Refuse a trace that can't be written or has no scenario
    check("relock trace into a missing folder fails",
          output_of(bench + " --relock-trace /nonexistent/relock.txt").empty());
    check("relock trace without the relock scenario fails",
          output_of(command + " bench --tables " + folder + "/tt --only wander --relock-trace " + trace).empty());
}

// Status of one stage after a logic clock, with its state and code
StageStatus code_at(int stage, long cycle, int state, const Code& code)
{
    StageStatus status = status_at(stage, cycle, state == 3, false);
    status.state = state;
    status.code = code;
    return status;
}

void test_trim_runs()
{
    std::cout << "trim runs" << std::endl;

    // Up 3, down 7 with a hop that is not counted, up 2, on one stage
    const std::vector<Code> walk = {{2, 5}, {2, 6}, {2, 7}, {2, 8}, {2, 7},  {2, 6},  {2, 5},
                                    {2, 4}, {2, 3}, {2, 2}, {1, 25}, {1, 24}, {1, 25}, {1, 26}};
    TrimRuns one(1);
    long cycle = 0;
    for (const Code& code : walk)
        one.update(code_at(1, ++cycle, 3, code));
    check("the longest run is the 7 fine steps down, the hop left out", one.longest() == 7,
          std::to_string(one.longest()));

    // Runs of 4 and 7 on two stages, in both orders
    for (bool seven_first : {true, false}) {
        TrimRuns two(2);
        cycle = 0;
        for (int k = 0; k < 2; ++k) {
            const int stage = (k == 0) == seven_first ? 1 : 2;
            const int length = stage == 1 ? 7 : 4;
            two.update(code_at(stage, ++cycle, 3, {3, 10}));
            for (int step = 1; step <= length; ++step)
                two.update(code_at(stage, ++cycle, 3, {3, 10 + step}));
        }
        check(std::string("runs of 7 and 4 give 7, ") + (seven_first ? "7 first" : "4 first"), two.longest() == 7,
              std::to_string(two.longest()));
    }

    // Codes outside tracking are not counted, and a search ends the run
    TrimRuns searched(1);
    cycle = 0;
    for (int fine = 0; fine < 20; fine += 4)
        searched.update(code_at(1, ++cycle, 1, {0, fine}));
    searched.update(code_at(1, ++cycle, 3, {0, 20}));
    searched.update(code_at(1, ++cycle, 3, {0, 21}));
    searched.update(code_at(1, ++cycle, 1, {0, 0}));
    searched.update(code_at(1, ++cycle, 3, {0, 1}));
    searched.update(code_at(1, ++cycle, 3, {0, 2}));
    check("search moves don't count and a search ends the run", searched.longest() == 1,
          std::to_string(searched.longest()));
    check_throws("a stage outside the runs fails", [&] { searched.update(code_at(2, 1, 3, {0, 0})); });
}

void test_supply()
{
    std::cout << "supply sensitivity" << std::endl;
    const Characterisation plain = Characterisation::load(folder + "/tt");
    check("a folder without low_supply_pct gives none", std::isnan(plain.low_supply_pct()));
    const Characterisation supply = Characterisation::load(folder + "/supply");
    check_near("low_supply_pct reads 6.5", supply.low_supply_pct(), 6.5, 1e-12);
    std::string message;
    try {
        Characterisation::load(folder + "/garbled_supply");
    } catch (const Error& error) {
        message = error.what();
    }
    check("a garbled low_supply_pct fails naming its line", message.find("stage.txt line 12") != std::string::npos,
          message.empty() ? "no error" : message);

    // The tracking scenario runs the supply ramp from the folder's figure, and counts a folder without one as a loss
    const auto without = figure_lines(output_of(command + " bench --tables " + folder + "/tt --only tracking"));
    const std::string with_text = output_of(command + " bench --tables " + folder + "/supply --only tracking");
    const auto with = figure_lines(with_text);
    check("tracking without low_supply_pct counts a loss",
          without.count("tracking_lock_losses") && std::atoi(without.at("tracking_lock_losses").c_str()) >= 1);
    check("tracking with low_supply_pct runs the ramp at +6.50 %",
          with_text.find("D + tau_c +6.50 % at 0.95 vdd") != std::string::npos);
    check("tracking prints its three figures", with.count("tracking_lock_losses") && with.count("tracking_longest_run") &&
          with.count("tracking_edges_lost"));
}


void test_step_scan()
{
    std::cout << "step scan and tracked step" << std::endl;

    // Scan half percents up to the first failure
    std::vector<double> steps;
    for (int i = 1; i <= 20; ++i)
        steps.push_back(0.5 * i);
    std::vector<double> asked;
    const StepScan below = scan_steps(steps, [&](double step) {
        asked.push_back(step);
        return step <= 3.2;
    });
    check_near("largest step followed below a limit of 3.2 is 3.0", below.largest, 3.0, 1e-12);
    check_near("first failure at 3.5", below.first_failure, 3.5, 1e-12);
    check("a scan that fails does not reach the list's end", !below.whole_list);
    check("the scan asks from the smallest step up and stops at the failure",
          asked.size() == 7 && asked.front() == 0.5 && asked.back() == 3.5, std::to_string(asked.size()) + " steps");

    // A pass above a failure does not count
    const StepScan gap = scan_steps(steps, [](double step) { return step <= 2.0 || step >= 3.0; });
    check_near("a pass above the first failure is left out", gap.largest, 2.0, 1e-12);
    check_near("the failure between passes is the first failure", gap.first_failure, 2.5, 1e-12);

    const StepScan whole = scan_steps({0.5, 1.0, 16.667}, [](double) { return true; });
    check("every step passing reaches the list's end", whole.whole_list && std::isnan(whole.first_failure));
    check_near("every step passing gives the last step", whole.largest, 16.667, 1e-12);
    const StepScan none = scan_steps(steps, [](double) { return false; });
    check("a first step that fails gives 0", none.largest == 0 && none.first_failure == 0.5 && !none.whole_list);

    // A garbled list fails
    const auto pass = [](double) { return true; };
    check_throws("an empty list of steps fails", [&] { scan_steps({}, pass); });
    check_throws("a falling list of steps fails", [&] { scan_steps({1.0, 0.5}, pass); });
    check_throws("a repeated step fails", [&] { scan_steps({0.5, 0.5}, pass); });
    check_throws("a step of 0 fails", [&] { scan_steps({0.0, 0.5}, pass); });
    check_throws("a NaN step fails", [&] { scan_steps({0.5, NAN}, pass); });

    // Take the least failed scan, in both orders, and let a scan that reached its end bound nothing
    StepScan failed_5, failed_3, failed_19, failed_8, whole_16, whole_33;
    failed_5.largest = 5, failed_5.first_failure = 5.5;
    failed_3.largest = 3, failed_3.first_failure = 3.5;
    failed_19.largest = 19, failed_19.first_failure = 19.5;
    failed_8.largest = 8.5, failed_8.first_failure = 9;
    whole_16.largest = 16.67, whole_16.whole_list = true;
    whole_33.largest = 33.33, whole_33.whole_list = true;
    check_near("least of two failed scans, smaller second", tracked_step({failed_5, failed_3}), 3, 1e-12);
    check_near("least of two failed scans, smaller first", tracked_step({failed_3, failed_5}), 3, 1e-12);
    check_near("a failed scan past a whole one's end, whole first", tracked_step({whole_16, failed_19}), 19, 1e-12);
    check_near("a failed scan past a whole one's end, failed first", tracked_step({failed_19, whole_16}), 19, 1e-12);
    check_near("a failed scan below a whole one's end, whole first", tracked_step({whole_16, failed_8}), 8.5, 1e-12);
    check_near("a failed scan below a whole one's end, failed first", tracked_step({failed_8, whole_16}), 8.5, 1e-12);
    check_near("two whole scans give the longer, shorter first", tracked_step({whole_16, whole_33}), 33.33, 1e-12);
    check_near("two whole scans give the longer, longer first", tracked_step({whole_33, whole_16}), 33.33, 1e-12);
    StepScan garbled = whole_16;
    garbled.first_failure = 17;
    check_throws("no scans fail", [] { tracked_step({}); });
    check_throws("a scan both whole and failed fails", [&] { tracked_step({failed_3, garbled}); });
}

// The frequency scenario's step size and direction against its printed end frequency, and the restart scenario
void test_frequency_and_restart()
{
    std::cout << "frequency range and restart on the tt cases" << std::endl;
    const std::string text = output_of(command + " bench --tables " + folder + "/tt --only frequency,restart");
    const auto figures = figure_lines(text);
    check("frequency and restart print their five figures",
          figures.count("tracked_rise_pct") && figures.count("tracked_fall_pct") && figures.count("restart_cycles_rise") &&
          figures.count("restart_cycles_fall") && figures.count("restart_null_failures"), text);

    // A rise shortens the period, so its end frequency is the start's over (1 - step)
    for (const auto& [prefix, start, sign] : std::vector<std::tuple<std::string, double, double>>{
             {"# frequency: rise from 3.2 GHz", 3.2, -1}, {"# frequency: rise from 4.0 GHz", 4.0, -1},
             {"# frequency: fall from 4.8 GHz", 4.8, 1}, {"# frequency: fall from 4.0 GHz", 4.0, 1}}) {
        const std::string line = line_with(text, prefix);
        const double step = after(line, "of the period up to ");
        const double reached = after(line, " % followed (to ");
        check_near(prefix.substr(13) + ": end frequency follows the period step", reached,
                   start / (1 + sign * step / 100), 0.001);
        check(prefix.substr(13) + ": the step moves the frequency the right way",
              sign < 0 ? reached > start : reached < start, line);
    }
    const double rise = after(text, "tracked_rise_pct = ");
    const double from_low = after(line_with(text, "# frequency: rise from 3.2 GHz"), "of the period up to ");
    const double from_middle = after(line_with(text, "# frequency: rise from 4.0 GHz"), "of the period up to ");
    check_near("tracked_rise_pct is the 3.2 GHz scan's, the 4.0 GHz scan having reached 4.8 GHz", rise, from_low, 1e-9);
    check("the 4.0 GHz rise reached the range end", from_middle > 16.6 &&
          line_with(text, "# frequency: rise from 4.0 GHz").find("range end") != std::string::npos);
    check_near("restart: every stage ends on the null", after(text, "restart_null_failures = "), 0, 0);
    check("restart: the cycles to lock are those of a cold search, 50 to 500",
          after(text, "restart_cycles_rise = ") >= 50 && after(text, "restart_cycles_rise = ") <= 500 &&
          after(text, "restart_cycles_fall = ") >= 50 && after(text, "restart_cycles_fall = ") <= 500, text);

    // A garbled folder and an unknown scenario fail
    check("frequency on a garbled line table fails",
          output_of(command + " bench --tables " + folder + "/garbled_line --only frequency,restart").empty());
    check("an unknown scenario fails", output_of(command + " bench --tables " + folder + "/tt --only rise").empty());
}
}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: model-test CASES_FOLDER CRASURF_MODEL" << std::endl;
        return 2;
    }
    folder = argv[1];
    command = argv[2];
    try {
        test_jitter_transfer();
        test_lasting_delay();
        test_band_hop();
        test_input_stop();
        test_runt();
        test_pickers();
        test_tables();
        test_cold_start();
        test_registers();
        test_hop_shift();
        test_command();
        test_wander_trace();
        test_relock_log();
        test_relock_trace();
        test_trim_runs();
        test_supply();
        test_step_scan();
        test_frequency_and_restart();
    } catch (const Error& error) {
        check("tests ran without an error", false, error.what());
    }
    return summary();
}
