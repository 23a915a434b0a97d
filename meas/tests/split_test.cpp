// Two-run split known-answer tests
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <iterator>
#include <map>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include <unistd.h>

#include "check.hpp"
#include "commands.hpp"

namespace {

constexpr double ps = 1e-12;
constexpr double period = 250 * ps;
constexpr double vdd = 0.7;

std::filesystem::path scratch;
std::string cases = "tests/cases/meas";

struct Result {
    int code;
    std::string text;
};

Result run(const std::vector<std::string>& arguments)
{
    std::ostringstream out;
    std::ostringstream err;
    const int code = meas::run(arguments, out, err);
    return {code, out.str() + err.str()};
}

double figure(const Result& result, const std::string& name)
{
    std::istringstream lines(result.text);
    for (std::string line; std::getline(lines, line);)
        if (line.compare(0, name.size() + 3, name + " = ") == 0)
            return std::stod(line.substr(name.size() + 3));
    return NAN;
}

void check_near(const std::string& name, const Result& result, const std::string& key, double expected,
                double tolerance)
{
    const double value = figure(result, key);
    check(name, std::abs(value - expected) <= tolerance,
          key + " = " + std::to_string(value) + ", expected " + std::to_string(expected) + "\n" + result.text);
}

// Piecewise-linear logic signal, each edge a linear ramp starting at its time
struct Signal {
    bool start_high = false;
    std::vector<std::tuple<double, bool, double>> edges;  // start, rising, ramp

    void edge(double start, bool rising, double ramp = 10 * ps) { edges.push_back({start, rising, ramp}); }
    double at(double time) const
    {
        double value = start_high ? vdd : 0.0;
        for (const auto& [start, rising, ramp] : edges) {
            const double to = rising ? vdd : 0.0;
            if (time >= start + ramp)
                value = to;
            else if (time > start)
                return value + (to - value) * (time - start) / ramp;
            else
                break;
        }
        return value;
    }
};

// Write a table of signals and plain functions sampled every 0.5 ps
std::string write_table(const std::string& name, double stop, const std::vector<std::string>& names,
                        const std::vector<std::function<double(double)>>& columns)
{
    const auto path = (scratch / name).string();
    std::ofstream file(path);
    file << "time";
    for (const auto& column : names)
        file << ' ' << column;
    file << '\n';
    for (double time = 0; time <= stop + 1e-15; time += 0.5 * ps) {
        char text[32];
        std::snprintf(text, sizeof text, "%.6e", time);
        file << text;
        for (const auto& column : columns) {
            std::snprintf(text, sizeof text, " %.9e", column(time));
            file << text;
        }
        file << '\n';
    }
    return path;
}

std::function<double(double)> of(const Signal& signal)
{
    return [signal](double time) { return signal.at(time); };
}

void test_standin()
{
    std::cout << "standin" << std::endl;

    // Build a stage whose every delay differs between rise and fall
    Signal sout, win, winc, logic, enable, input, output;
    input.start_high = true;
    winc.start_high = true;
    enable.start_high = false;
    const int cycles = 20;
    for (int n = 0; n < cycles; ++n) {
        const double rise = 100 * ps + n * period;
        const double fall = rise + period / 2;
        input.edge(rise - 65 * ps, false);
        input.edge(fall - 65 * ps, true);
        output.edge(rise - 60 * ps + 100 * ps - 5 * ps, true);
        output.edge(fall - 60 * ps + 98 * ps - 5 * ps, false);
        sout.edge(rise - 5 * ps, true);
        sout.edge(fall - 5 * ps, false);
        win.edge(rise + 100 * ps - 5 * ps, true, 10 * ps);
        win.edge(fall + 104 * ps - 10 * ps, false, 20 * ps);
        winc.edge(rise + 100 * ps + 15 * ps - 5 * ps, false, 10 * ps);
        winc.edge(fall + 104 * ps + 18 * ps - 5 * ps, true, 10 * ps);
        if (n % 8 == 2)
            logic.edge(rise + 70 * ps - 5 * ps, true);
        if (n % 8 == 6)
            logic.edge(rise + 75 * ps - 5 * ps, false);
        if (n % 8 == 3)
            enable.edge(fall + 30 * ps - 5 * ps, true, 10 * ps);
        if (n % 8 == 4)
            enable.edge(fall + 35 * ps - 10 * ps, false, 20 * ps);
    }

    // Push 0.3 fC into the line on a rising swing and take 0.2 fC out on a falling one
    auto current = [](double charge_rise, double charge_fall) {
        return [=](double time) {
            const double in_cycle = std::fmod(time - 100 * ps + period, period);
            if (time > 90 * ps && in_cycle < 10 * ps)
                return charge_rise / (10 * ps);
            if (time > 90 * ps && in_cycle >= period / 2 && in_cycle < period / 2 + 10 * ps)
                return -charge_fall / (10 * ps);
            return 0.0;
        };
    };
    const double stop = 100 * ps + cycles * period;
    const std::vector<std::string> names{"xs1.sout", "xs1.win", "xs1.winc", "clk1", "xs1.sample_en", "hop0", "hop1",
                                         "v.xs1.vline#branch", "v.xs1.vdiv#branch"};
    const std::string path = write_table(
        "standin.dat", stop, names,
        {of(sout), of(win), of(winc), of(logic), of(enable), of(input), of(output), current(0.3e-15, 0.2e-15),
         current(0.1e-15, 0.05e-15)});
    const std::vector<std::string> arguments{"standin", "--table", path, "--vdd", "0.7", "--period-ps", "250",
                                             "--sout", "xs1.sout", "--win", "xs1.win", "--winc", "xs1.winc",
                                             "--line-current", "i(v.xs1.vline)", "--div-current", "i(v.xs1.vdiv)",
                                             "--clk-logic", "clk1", "--sample-en", "xs1.sample_en", "--stage-in",
                                             "hop0", "--stage-out", "hop1", "--from-ns", "0.6"};
    const Result good = run(arguments);
    check("standin runs", good.code == 0, good.text);
    check_near("d rise 100 ps", good, "line_d_rise_ps", 100, 0.01);
    check_near("d fall 104 ps", good, "line_d_fall_ps", 104, 0.01);
    check_near("tauc rise 15 ps", good, "line_tauc_rise_ps", 15, 0.01);
    check_near("tauc fall 18 ps", good, "line_tauc_fall_ps", 18, 0.01);
    check_near("win rising edge 6 ps", good, "line_win_rise_ps", 6, 0.01);
    check_near("win falling edge 12 ps", good, "line_win_fall_ps", 12, 0.01);
    check_near("winc edges 6 ps", good, "line_winc_fall_ps", 6, 0.01);
    check_near("line charge on a rise 0.3 fC", good, "line_charge_rise_fc", 0.3, 0.003);
    check_near("line charge on a fall -0.2 fC", good, "line_charge_fall_fc", -0.2, 0.001);
    check_near("line load 0.25 fC over 0.7 V", good, "line_cin_ff", 0.25 / 0.7, 0.003);
    check_near("divider load 0.075 fC over 0.7 V", good, "div_cin_ff", 0.075 / 0.7, 0.001);
    check_near("clk_logic rise 70 ps after sout rises", good, "div_logic_rise_ps", 70, 0.01);
    check_near("clk_logic fall 75 ps after sout rises", good, "div_logic_fall_ps", 75, 0.01);
    check_near("sample_en rise 30 ps after sout falls", good, "div_en_rise_ps", 30, 0.01);
    check_near("sample_en fall 35 ps after sout falls", good, "div_en_fall_ps", 35, 0.01);
    check_near("sample_en edges 6 and 12 ps", good, "div_slew_ps", 9, 0.01);
    check_near("stage delay 100 and 98 ps", good, "stage_delay_ps", 99, 0.01);
    check_near("stage delay of a rising output", good, "stage_delay_rise_ps", 100, 0.01);
    check_near("a steady stage does not drift", good, "stage_drift_ps", 0, 0.01);

    // Swap the ammeter, drop a column, and start past the last edge
    const std::string reversed = write_table(
        "standin_reversed.dat", stop, names,
        {of(sout), of(win), of(winc), of(logic), of(enable), of(input), of(output), current(-0.3e-15, -0.2e-15),
         current(0.1e-15, 0.05e-15)});
    auto swapped = arguments;
    swapped[2] = reversed;
    check("a current of the wrong sign fails", run(swapped).code == 2);
    auto missing = arguments;
    missing[14] = "i(vnone)";
    check("a missing column fails", run(missing).code == 2);
    auto late = arguments;
    late.back() = "5.5";
    check("no edge after --from-ns fails", run(late).code == 2);
}

void test_state()
{
    std::cout << "state" << std::endl;
    const std::string path = write_table(
        "state.dat", 10 * ps, {"xs1.a", "v(xs1.xline.n1)", "n.xs1.x#di", "out1", "out10", "keep", "vc#branch"},
        {[](double t) { return t / ps * 0.01; }, [](double t) { return 0.7 - t / ps * 0.02; },
         [](double) { return 0.3; }, [](double) { return 0.5; }, [](double) { return 0.6; },
         [](double) { return 0.1; }, [](double) { return 1e-3; }});
    const Result good =
        run({"state", "--table", path, "--at-ps", "4.25", "--rename", "xs1.=xchain.xs2.,out1=xchain.out2"});
    check("state runs", good.code == 0, good.text);
    check("node under a prefix is renamed and interpolated",
          good.text.find(".ic v(xchain.xs2.a)=0.0425\n") != std::string::npos, good.text);
    check("v() column is renamed", good.text.find(".ic v(xchain.xs2.xline.n1)=0.615\n") != std::string::npos,
          good.text);
    check("exact node renamed, its longer namesake left out",
          good.text.find(".ic v(xchain.out2)=0.5\n") != std::string::npos &&
              good.text.find("out10") == std::string::npos,
          good.text);
    check("device nodes, currents and unnamed nodes left out",
          good.text.find('#') == std::string::npos && good.text.find("keep") == std::string::npos &&
              good.text.find("* 3 nodes") != std::string::npos,
          good.text);
    const Result dropped =
        run({"state", "--table", path, "--at-ps", "4", "--rename", "xs1.xline.=-,xs1.=xchain.xs2."});
    check("a TO of - leaves nodes out", dropped.code == 0 && dropped.text.find("xline") == std::string::npos &&
                                            dropped.text.find("xchain.xs2.a") != std::string::npos,
          dropped.text);
    check("a FROM that names nothing fails",
          run({"state", "--table", path, "--at-ps", "4", "--rename", "xs9.=xchain.xs2."}).code == 2);
    check("a time past the table fails",
          run({"state", "--table", path, "--at-ps", "40", "--rename", "xs1.=xchain.xs2."}).code == 2);
    check("a rename without = fails", run({"state", "--table", path, "--at-ps", "4", "--rename", "xs1."}).code == 2);
}

// Chain of two hops for the reference cycles, e of each hop given, late following e unless told otherwise
struct ReferenceCase {
    double error1 = 2 * ps;
    double error2 = -3 * ps;
    bool wrong_late = false;
    bool lose_pulse = false;
};

std::string write_reference(const std::string& name, const ReferenceCase& chain)
{
    Signal source, hop1, hop2, sout1, sout2, winc1, winc2, enable1, enable2;
    Signal late1, late2;
    const int cycles = 13;
    hop2.start_high = true;
    for (int n = 0; n < cycles; ++n) {
        const double rise = 20 * ps + n * period;
        source.edge(rise, true);
        source.edge(rise + period / 2, false);
        hop1.edge(rise + 90 * ps, false);
        hop1.edge(rise + 90 * ps + period / 2, true);
        if (!(chain.lose_pulse && n == 5)) {
            hop2.edge(rise + 180 * ps - period, true);
            hop2.edge(rise + 180 * ps - period / 2, false);
        }
        const double fire = rise + 40 * ps;
        sout1.edge(fire + chain.error1 - 5 * ps, true);
        sout1.edge(fire + chain.error1 + period / 2 - 5 * ps, false);
        sout2.edge(fire + 90 * ps + chain.error2 - 5 * ps, true);
        sout2.edge(fire + 90 * ps + chain.error2 + period / 2 - 5 * ps, false);
        winc1.edge(fire - 5 * ps, true);
        winc1.edge(fire + period / 2 - 5 * ps, false);
        winc2.edge(fire + 90 * ps - 5 * ps, true);
        winc2.edge(fire + 90 * ps + period / 2 - 5 * ps, false);
        if (n % 4 == 1) {
            enable1.edge(fire - 60 * ps, true);
            enable1.edge(fire + 60 * ps, false);
            enable2.edge(fire + 30 * ps, true);
            enable2.edge(fire + 150 * ps, false);
        }
    }

    // Latch late a quarter period after each enabled decision, following the sign of e
    const bool late_first = (chain.error1 > 0) != chain.wrong_late;
    const bool late_second = (chain.error2 > 0) != chain.wrong_late;
    late1.start_high = late2.start_high = false;
    late1.edge(20 * ps + period + 100 * ps, late_first);
    late2.edge(20 * ps + period + 190 * ps, late_second);
    if (!late_first)
        late1.start_high = true;
    if (!late_second)
        late2.start_high = true;
    return write_table(name, cycles * period, {"src", "hop1", "hop2", "sout1", "sout2", "winc1", "winc2", "late1",
                                              "late2", "en1", "en2", "vchain#branch"},
                       {of(source), of(hop1), of(hop2), of(sout1), of(sout2), of(winc1), of(winc2), of(late1),
                        of(late2), of(enable1), of(enable2), [](double) { return -1e-3; }});
}

std::vector<std::string> reference_arguments(const std::string& path, bool swap_hops = false)
{
    const std::string hops = swap_hops ? "hop2,hop1" : "hop1,hop2";
    auto pair = [&](const std::string& stem) {
        return swap_hops ? stem + "2," + stem + "1" : stem + "1," + stem + "2";
    };
    return {"reference", "--table", path, "--vdd", "0.7", "--period-ps", "250", "--source", "src", "--hop", hops,
            "--sout", pair("sout"), "--winc", pair("winc"), "--late", pair("late"), "--sample-en", pair("en"),
            "--supply", "i(vchain)", "--from-ns", "0.25", "--cycles", "10"};
}

void test_reference()
{
    std::cout << "reference" << std::endl;
    const std::string path = write_reference("reference.dat", ReferenceCase{});
    const Result good = run(reference_arguments(path));
    check("reference runs", good.code == 0, good.text);
    check("both hops locked", figure(good, "hops_locked") == 2, good.text);
    check_near("worst mean e is -3 ps, second hop worse", good, "static_error_ps", -3, 0.001);
    check_near("power is 0.7 mW", good, "power_mw", 0.7, 0.0001);
    check("twenty edges counted at hop 2", figure(good, "# hop2_edges") == 20, good.text);
    const Result swapped = run(reference_arguments(path, true));
    check_near("worst mean e is -3 ps, first hop worse", swapped, "static_error_ps", -3, 0.001);

    ReferenceCase larger;
    larger.error1 = 3.5 * ps;
    larger.error2 = -2 * ps;
    const Result positive = run(reference_arguments(write_reference("reference_positive.dat", larger)));
    check_near("worst mean e is +3.5 ps, sign kept", positive, "static_error_ps", 3.5, 0.001);

    ReferenceCase wrong;
    wrong.wrong_late = true;
    const Result inverted = run(reference_arguments(write_reference("reference_wrong.dat", wrong)));
    check("decisions against e unlock both hops", inverted.code == 0 && figure(inverted, "hops_locked") == 0,
          inverted.text);

    ReferenceCase lost;
    lost.lose_pulse = true;
    const Result swallowed = run(reference_arguments(write_reference("reference_lost.dat", lost)));
    check("a lost pulse unlocks its hop alone", figure(swallowed, "hops_locked") == 1 &&
                                                    figure(swallowed, "# hop2_edges") == 18,
          swallowed.text);

    auto too_long = reference_arguments(path);
    too_long.back() = "12";
    check("counted cycles past the table fail", run(too_long).code == 2);
    auto missing = reference_arguments(path);
    missing[17] = "late1,late9";
    check("a missing column fails", run(missing).code == 2);
    check("a garbled table fails", run(reference_arguments(cases + "/garbled.dat")).code == 2);
}

// Source and one hop through two steps, the hop's error decaying as step exp(-n / tau) in each polarity
std::string write_settling(const std::string& name, double tau_rise, double tau_fall, double delay = 80 * ps,
                          bool startup = false)
{
    Signal source, hop;
    const double step = 37.5 * ps;
    const int cycles = 110;
    hop.start_high = true;

    // Put a start-up pulse on the hop before its first answer
    if (startup) {
        hop.edge(20 * ps, false);
        hop.edge(50 * ps, true);
    }
    auto shift = [&](int n) { return n >= 10 && n < 60 ? step : 0.0; };
    for (int n = 0; n < cycles + 2; ++n) {
        const double rise = 100 * ps + n * period;
        source.edge(rise + shift(n) - 5 * ps, true);
        source.edge(rise + period / 2 + shift(n) - 5 * ps, false);
        const int since = n >= 60 ? n - 60 : n - 10;
        const double sign = n >= 60 ? 1.0 : -1.0;
        const double fall_error = n >= 10 ? sign * step * std::exp(-since / tau_rise) : 0.0;
        const double rise_error = n >= 10 ? sign * step * std::exp(-since / tau_fall) : 0.0;
        hop.edge(rise + shift(n) + delay + fall_error - 5 * ps, false);
        hop.edge(rise + period / 2 + shift(n) + delay + rise_error - 5 * ps, true);
    }
    return write_table(name, 100 * ps + cycles * period + period / 2, {"src", "hop4"}, {of(source), of(hop)});
}

std::vector<std::string> settle_arguments(const std::string& path, const std::string& phase)
{
    return {"settle", "--table", path, "--vdd", "0.7", "--period-ps", "250", "--source", "src", "--hop", "hop4",
            "--step-times-ns", "2.5375,15.0375", "--steps-ps", "37.5,-37.5", "--phase-out", phase};
}

void test_settle()
{
    std::cout << "settle and stepdiff" << std::endl;
    const std::string quick = (scratch / "quick.txt").string();
    const std::string slow = (scratch / "slow.txt").string();
    const Result even = run(settle_arguments(write_settling("settle.dat", 4, 4), quick));
    check("settle runs", even.code == 0, even.text);
    check("37.5 exp(-n/4) settles in 12 cycles", figure(even, "settle_cycles") == 12, even.text);

    // Read the final phases, T/2 + 80 ps rising and 80 ps - T/2 falling
    std::map<std::string, double> finals;
    {
        std::ifstream file(quick);
        for (std::string line; std::getline(file, line);) {
            std::istringstream words(line);
            std::string hash, name, hop, step, polarity;
            double value = NAN;
            if (words >> hash >> name >> hop >> step >> polarity >> value && name == "final_ps")
                finals[hop + " " + step + " " + polarity] = value;
        }
    }
    check("settle writes four final phases", finals.size() == 4);
    check_near("the hop lags its cause by 80 ps", even, "# hop1_delay_ps", 80, 0.01);
    check("final phase 205 ps rising, -45 ps falling",
          std::abs(finals["1 2 rise"] - 205) < 0.01 && std::abs(finals["1 2 fall"] + 45) < 0.01 &&
              std::abs(finals["1 1 rise"] - 205) < 0.01 && std::abs(finals["1 1 fall"] + 45) < 0.01);
    const std::string pulsed = (scratch / "pulsed.txt").string();
    const Result startup = run(settle_arguments(write_settling("settle_startup.dat", 4, 4, 80 * ps, true), pulsed));
    check("a start-up pulse leaves 12 cycles and the edge count", figure(startup, "settle_cycles") == 12 &&
              figure(startup, "# hop1_edges") == figure(startup, "# hop1_source_edges"), startup.text);
    check_near("a start-up pulse leaves the delay at 80 ps", startup, "# hop1_delay_ps", 80, 0.01);
    const Result unmoved = run({"stepdiff", "--first", quick, "--second", pulsed, "--step-ps", "37.5"});
    check_near("a start-up pulse leaves the written response unchanged", unmoved, "stepdiff_pct", 0, 1e-6);
    const Result slow_fall = run(settle_arguments(write_settling("settle_fall.dat", 4, 5), slow));
    check("a slower rising hop edge sets 15 cycles", figure(slow_fall, "settle_cycles") == 15, slow_fall.text);
    const Result slow_rise = run(settle_arguments(write_settling("settle_rise.dat", 5, 4), (scratch / "x").string()));
    check("a slower falling hop edge sets 15 cycles", figure(slow_rise, "settle_cycles") == 15, slow_rise.text);

    // Compare tau 4 against tau 5, whose largest gap is 37.5 (exp(-n/5) - exp(-n/4)) at n = 4
    // Each response is taken from its own final mean, which moves the gap by about 0.01 ps.
    double worst = 0;
    for (int n = 0; n < 40; ++n)
        worst = std::max(worst, std::exp(-n / 5.0) - std::exp(-n / 4.0));
    const Result diff = run({"stepdiff", "--first", quick, "--second", slow, "--step-ps", "37.5"});
    check_near("stepdiff finds the largest gap", diff, "stepdiff_pct", worst * 100, 0.05);
    const Result back = run({"stepdiff", "--first", slow, "--second", quick, "--step-ps", "-37.5"});
    check_near("stepdiff is the same either way round", back, "stepdiff_pct", worst * 100, 0.05);
    // Pair by delay, within a quarter period of 205 ps and one period further
    const std::string table = write_settling("settle_paired.dat", 4, 4);
    auto paired_at = [&](const std::string& delay) {
        const std::string out = (scratch / ("paired_" + delay + ".txt")).string();
        auto arguments = settle_arguments(table, out);
        arguments.push_back("--pair-delays-ps");
        arguments.push_back(delay);
        check("settle pairs at " + delay + " ps", run(arguments).code == 0);
        return out;
    };
    const std::string near = paired_at("205");
    const std::string later = paired_at("265");
    const std::string far = paired_at("455");
    const Result alike = run({"stepdiff", "--first", near, "--second", later, "--step-ps", "37.5"});
    check_near("pairing at 205 and 265 ps takes the same source edges", alike, "stepdiff_pct", 0, 1e-9);
    const Result apart = run({"stepdiff", "--first", near, "--second", far, "--step-ps", "37.5"});
    check("pairing a period further moves the response by a cycle", figure(apart, "stepdiff_pct") > 20, apart.text);
    const Result same = run({"stepdiff", "--first", quick, "--second", quick, "--step-ps", "37.5"});
    check_near("a response against itself differs by 0", same, "stepdiff_pct", 0, 1e-9);

    // Refuse a file of other hops and a garbled one
    const std::string other = (scratch / "other.txt").string();
    {
        std::ofstream file(other);
        file << "2 1 rise 0 1.0\n";
    }
    check("phase files of different hops fail",
          run({"stepdiff", "--first", quick, "--second", other, "--step-ps", "37.5"}).code == 2);
    const std::string garbled = (scratch / "garbled.txt").string();
    {
        std::ofstream file(garbled);
        file << "1 1 rise zero 1.0\n";
    }
    check("a garbled phase file fails",
          run({"stepdiff", "--first", garbled, "--second", quick, "--step-ps", "37.5"}).code == 2);
    auto wrong_time = settle_arguments(write_settling("settle_time.dat", 4, 4), (scratch / "y").string());
    wrong_time[12] = "5.0375,15.0375";
    check("a step time that misses the step fails", run(wrong_time).code == 2);

    // Compare the phases against the source, hop 4 1.0 ps later throughout and 37.5 (exp(-n/5) - exp(-n/4)) ps on
    // top after each step
    const std::string later_hop = (scratch / "later.txt").string();
    check("settle runs on a hop 1 ps later",
          run(settle_arguments(write_settling("settle_later.dat", 4, 4, 81 * ps), later_hop)).code == 0);
    const Result offset = run({"stepdiff", "--first", quick, "--second", later_hop, "--step-ps", "37.5", "--absolute"});
    check_near("a hop 1 ps later moves the phases by 1 ps", offset, "stepdiff_ps", 1.0, 0.005);
    check_near("and the first file's phase is the earlier", offset, "# worst_difference_ps", -1.0, 0.005);
    check_near("and its one hop carries it", offset, "# hop1_worst_ps", 1.0, 0.005);
    const Result offset_back =
        run({"stepdiff", "--first", later_hop, "--second", quick, "--step-ps", "37.5", "--absolute"});
    check_near("either way round", offset_back, "# worst_difference_ps", 1.0, 0.005);
    const Result offset_relative = run({"stepdiff", "--first", quick, "--second", later_hop, "--step-ps", "37.5"});
    check_near("without --absolute the offset is not seen", offset_relative, "stepdiff_ps", 0.0, 0.005);
    const std::string later_slow = (scratch / "later_slow.txt").string();
    check("settle runs on a slower hop 1 ps later",
          run(settle_arguments(write_settling("settle_later_slow.dat", 4, 5, 81 * ps), later_slow)).code == 0);
    double both = 0;
    for (int n = 0; n < 40; ++n)
        both = std::max(both, 37.5 * (std::exp(-n / 5.0) - std::exp(-n / 4.0)) + 1.0);
    const Result sum = run({"stepdiff", "--first", quick, "--second", later_slow, "--step-ps", "37.5", "--absolute"});
    check_near("the offset adds to the larger gap, after the positive step", sum, "stepdiff_ps", both, 0.05);
    const Result sum_back =
        run({"stepdiff", "--first", later_slow, "--second", quick, "--step-ps", "37.5", "--absolute"});
    check_near("the same either way round", sum_back, "stepdiff_ps", both, 0.05);
    check_near("with the sign turned", sum_back, "# worst_difference_ps", both, 0.05);

    // Refuse a response without its final mean, a repeated one and a garbled one
    const auto refuse_finals = [&](const std::string& name, const std::string& replace, const std::string& by,
                                   const std::string& reason) {
        std::ifstream source(quick);
        const std::string text((std::istreambuf_iterator<char>(source)), std::istreambuf_iterator<char>());
        const auto at = text.find(replace);
        check(name + " has its line to change", at != std::string::npos);
        const std::string path = (scratch / (name + ".txt")).string();
        std::ofstream(path) << text.substr(0, at) << by << text.substr(at + replace.size());
        const Result refused =
            run({"stepdiff", "--first", path, "--second", quick, "--step-ps", "37.5", "--absolute"});
        check(name + " fails on " + reason, refused.code == 2 && refused.text.find(reason) != std::string::npos,
              refused.text);
        check(name + " fails as the second file", run({"stepdiff", "--first", quick, "--second", path, "--step-ps",
                                                        "37.5", "--absolute"}).code == 2);
    };
    refuse_finals("final_missing", "# final_ps 1 2 fall", "# final 1 2 fall", "no final mean");
    refuse_finals("final_repeated", "# final_ps 1 2 fall", "# final_ps 1 2 rise", "repeats");
    refuse_finals("final_garbled", "# final_ps 1 2 fall ", "# final_ps 1 2 fall x", "as a number");
}

std::vector<std::string> mismatch_arguments(const std::string& reference, const std::string& seeds)
{
    return {"mismatch", "--reference", cases + "/" + reference, "--values", cases + "/" + seeds};
}

void test_mismatch()
{
    std::cout << "mismatch" << std::endl;

    // Seeds alternate 0.8 and -1.2 ps, so the mean is -0.2 ps and the sample deviation sqrt(20 / 19) ps
    const double sigma = std::sqrt(20.0 / 19.0);
    const Result good = run(mismatch_arguments("mismatch_reference.txt", "mismatch_seeds.txt"));
    check("mismatch runs", good.code == 0, good.text);
    check_near("seed mean is -0.2 ps", good, "offset_mean_ps", -0.2, 0.0005);
    check_near("seed sigma is the sample deviation", good, "offset_sigma_ps", sigma, 0.0005);
    check_near("worst hop first, |-2.5| + 3 sigma", good, "static_error_3sigma_ps", 2.5 + 3 * sigma, 0.0005);
    check("worst hop is hop 1", figure(good, "# worst_hop") == 1, good.text);

    const Result reversed = run(mismatch_arguments("mismatch_reference_reversed.txt", "mismatch_seeds.txt"));
    check_near("worst hop last, |-2.5| + 3 sigma", reversed, "static_error_3sigma_ps", 2.5 + 3 * sigma, 0.0005);
    check("worst hop is hop 4", figure(reversed, "# worst_hop") == 4, reversed.text);
    const Result positive = run(mismatch_arguments("mismatch_reference_positive.txt", "mismatch_seeds.txt"));
    check_near("a positive 2.8 ps outweighs -2.5 ps", positive, "static_error_3sigma_ps", 2.8 + 3 * sigma, 0.0005);

    check("19 seeds fail", run(mismatch_arguments("mismatch_reference.txt", "mismatch_seeds_19.txt")).code == 2);
    check("a garbled seed fails", run(mismatch_arguments("mismatch_reference.txt", "mismatch_seeds_garbled.txt")).code == 2);
    check("a missing seed file fails", run(mismatch_arguments("mismatch_reference.txt", "no_seeds.txt")).code == 2);
    check("a garbled hop error fails",
          run(mismatch_arguments("mismatch_reference_garbled.txt", "mismatch_seeds.txt")).code == 2);
    check("a hop left out fails", run(mismatch_arguments("mismatch_reference_gap.txt", "mismatch_seeds.txt")).code == 2);
    check("a missing reference fails", run(mismatch_arguments("no_reference.txt", "mismatch_seeds.txt")).code == 2);
    check("a reference without hops fails", run(mismatch_arguments("ramp.dat", "mismatch_seeds.txt")).code == 2);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];
    scratch = std::filesystem::temp_directory_path() / ("crasurf-split-test-" + std::to_string(::getpid()));
    std::filesystem::create_directories(scratch);
    for (const auto& group : {test_standin, test_state, test_reference, test_settle, test_mismatch}) {
        try {
            group();
        } catch (const std::exception& error) {
            check("group ran to its end", false, error.what());
        }
    }
    std::filesystem::remove_all(scratch);
    return summary();
}
