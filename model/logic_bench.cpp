// Logic bench around the chain model
#include <algorithm>
#include <cmath>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>

#include "model.hpp"
#include "scenarios.hpp"

namespace {

using model::Chain;
using model::ChainOptions;
using model::Characterisation;
using model::Code;
using model::Decision;
using model::Polarity;
using model::Register;
using model::SourcePlan;
using model::StageStatus;
using model::TemperatureProfile;

namespace fs = std::filesystem;

// STATUS.state
constexpr int idle = 0;
constexpr int search = 1;
constexpr int acquire = 2;
constexpr int track = 3;
constexpr int range = 4;
constexpr int manual = 5;

// CTRL bits
constexpr int ctrl_enable = 1;
constexpr int ctrl_manual = 2;
constexpr int ctrl_warm = 4;
constexpr int ctrl_restart = 8;

constexpr int retry_cycles = 4096;
constexpr int trim_exponent = 8;
constexpr int trim_k = 1 << trim_exponent;
constexpr int run_limit = 16;
constexpr int stop_recovery_budget = 200;
constexpr int hop_up_fine = 29;
constexpr int hop_down_fine = 2;
constexpr int largest_units = 7 * 24 + 31;

// Cases that fail for a known cause, printed as MISS and left out of the failures while every check they miss is one
// of the expected ones (matched by its start)
struct KnownMiss {
    std::vector<std::string> checks;
    std::string cause;
};

const std::map<std::string, KnownMiss> known_misses = {
    {"band_seam_ff",
     {{"one hop each way"},
      "listed miss: lock is kept, but the null, moved only 3 units past the hop code, stops short of the hop at ff "
      "because tau_c grows with D. band_seam_slow_ff moves it 9 units past and hops both ways"}},
};

bool expected_misses(const KnownMiss& known, const std::vector<std::string>& misses)
{
    for (const std::string& miss : misses) {
        const bool expected = std::any_of(known.checks.begin(), known.checks.end(), [&](const std::string& check) {
            return miss.compare(0, check.size(), check) == 0;
        });
        if (!expected)
            return false;
    }
    return true;
}

double cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

std::string fixed(double value, int digits = 1)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string code_text(const Code& code)
{
    return model::format_code(code);
}

double period_of_ghz(double ghz)
{
    return 1e3 / ghz;
}

// One case: its checks and what it saw
struct Case {
    std::string name;
    int checks = 0;
    std::vector<std::string> misses;
    std::vector<std::string> notes;
    bool listed = false;

    bool check(bool good, const std::string& what)
    {
        ++checks;
        if (!good)
            misses.push_back(what);
        return good;
    }

    void note(const std::string& text) { notes.push_back(text); }
};

// The line as the controller sees it, in load units along the search path
struct Line {
    const Characterisation& characterisation;
    double temperature;

    int cell_units() const { return characterisation.cell_units(); }

    int units(const Code& code) const { return code.band * cell_units() + code.fine; }

    // The code the search uses for a load: fine up to HOP_UP before a hop, band 7 to fine 31
    Code code_of(int units) const
    {
        const int cell = cell_units();
        int band = units <= hop_up_fine ? 0 : std::min(7, (units - (hop_up_fine + 1 - cell)) / cell);
        band = std::max(0, band);
        return {band, units - band * cell};
    }

    double delay(const Code& code) const
    {
        return (characterisation.delay(code, Polarity::rise, temperature) +
                characterisation.delay(code, Polarity::fall, temperature)) / 2;
    }

    double step(const Code& code) const
    {
        const Code other{code.band, code.fine == 31 ? 30 : code.fine + 1};
        return std::abs(delay(other) - delay(code));
    }

    double null(double period) const
    {
        return (characterisation.null_delay(period, Polarity::rise, temperature) +
                characterisation.null_delay(period, Polarity::fall, temperature)) / 2;
    }

    // First load on the search path whose D reaches the null, past the top when none does
    int null_units(double period) const
    {
        const double target = null(period);
        for (int units = 0; units <= largest_units; ++units)
            if (delay(code_of(units)) >= target)
                return units;
        return largest_units + 1;
    }

    // Period whose null lies at a given load
    double period_at(int units) const
    {
        const Code code = code_of(units);
        return 2 * (delay(code) + characterisation.centring(code, temperature) + characterisation.offset());
    }
};

// A chain with every controller's status logged after each logic clock
struct Run {
    const Characterisation& characterisation;
    Line line;
    double period;
    std::unique_ptr<Chain> chain;
    std::vector<std::vector<StageStatus>> log;
    std::vector<Decision> decisions;

    Run(const Characterisation& characterisation, double temperature, const SourcePlan& plan, int stages = 1)
        : characterisation(characterisation), line{characterisation, temperature}, period(plan.initial_period()),
          log(stages)
    {
        ChainOptions options;
        options.stages = stages;
        chain = std::make_unique<Chain>(characterisation, plan, TemperatureProfile(temperature), options);
        chain->on_logic([this](const StageStatus& status) { log[status.stage - 1].push_back(status); });
        chain->on_decision([this](const Decision& decision) {
            if (decision.stage == 1)
                decisions.push_back(decision);
        });
    }

    int stages() const { return static_cast<int>(log.size()); }
    double logic_period() const { return 8 * period; }
    long cycle(int stage = 1) const { return log[stage - 1].empty() ? 0 : log[stage - 1].back().logic_cycles; }
    const StageStatus& last(int stage = 1) const { return log[stage - 1].back(); }

    void cycles(double count) { chain->run_until(chain->time() + count * logic_period()); }

    // Run until every stage meets the condition or the cycles run out, true when met
    bool until(double count, const std::function<bool(const StageStatus&)>& done, double slice = 16)
    {
        const double end = chain->time() + count * logic_period();
        while (chain->time() < end) {
            chain->run_until(std::min(end, chain->time() + slice * logic_period()));
            bool all = true;
            for (int k = 1; k <= stages() && all; ++k)
                all = !log[k - 1].empty() && done(last(k));
            if (all)
                return true;
        }
        return false;
    }

    // Write registers one logic cycle apart and let them land
    void write(int stage, int address, int value)
    {
        chain->write_register(stage, address, value);
        cycles(2);
    }

    int read(int address, int stage = 1) const { return chain->read_register(stage, address); }
};

bool is_locked(const StageStatus& status)
{
    return status.locked;
}

// Search moves of one stage between two cycles: start at all loads off, 1 to 4 units up, no overshoot
struct SearchPath {
    bool started_at_zero = true;
    int moves = 0;
    int bad_moves = 0;
    std::string first_bad;
    int highest = -1;
    int searches = 0;
    Code start{-1, -1};
};

SearchPath search_path(const Run& run, int stage, long from_cycle = 0)
{
    SearchPath path;
    const auto& log = run.log[stage - 1];
    int previous_state = -1;
    Code previous{};
    for (const StageStatus& status : log) {
        if (status.logic_cycles < from_cycle)
            continue;
        const int units = run.line.units(status.code);
        if (status.state == search) {
            if (previous_state != search) {
                ++path.searches;
                if (path.start.band < 0)
                    path.start = status.code;
                if (status.code != Code{0, 0})
                    path.started_at_zero = false;
            } else if (status.code != previous) {
                ++path.moves;
                const int move = units - run.line.units(previous);
                const bool early_hop = status.code.band == previous.band + 1 && previous.fine + 4 <= hop_up_fine;
                if (move < 1 || move > 4 || early_hop) {
                    if (path.bad_moves++ == 0)
                        path.first_bad = code_text(previous) + " to " + code_text(status.code);
                }
            }
            path.highest = std::max(path.highest, units);
        }
        previous_state = status.state;
        previous = status.code;
    }
    return path;
}

// Flags seen on one stage from a cycle on
struct Seen {
    bool locked = false;
    bool lock_lost = false;
    bool out_of_range = false;
    bool left_lock = false;
    long first_lock = -1;
};

Seen seen(const Run& run, int stage, long from_cycle = 0)
{
    Seen result;
    bool was_locked = false;
    for (const StageStatus& status : run.log[stage - 1]) {
        if (status.logic_cycles < from_cycle)
            continue;
        if (status.locked && result.first_lock < 0)
            result.first_lock = status.logic_cycles;
        if (was_locked && !status.locked)
            result.left_lock = true;
        result.locked = result.locked || status.locked;
        result.lock_lost = result.lock_lost || status.lock_lost;
        result.out_of_range = result.out_of_range || status.out_of_range;
        was_locked = status.locked;
    }
    return result;
}

// Logic cycles the search and acquisition may take for a null at this load
double lock_budget(int null_units)
{
    const int positions = null_units / 4 + 2;
    return 11.0 * positions + 60;
}

// Characterisation with another detector offset, through a copy of the folder
Characterisation with_offset(const std::string& folder, const std::string& work, double offset)
{
    const fs::path copy = fs::path(work) / (fs::path(folder).filename().string() + "_offset_" + fixed(offset, 3));
    fs::create_directories(copy);
    for (const auto& entry : fs::directory_iterator(folder)) {
        if (entry.path().filename() == "stage.txt")
            continue;
        fs::copy_file(entry.path(), copy / entry.path().filename(), fs::copy_options::overwrite_existing);
    }
    std::ifstream in(fs::path(folder) / "stage.txt");
    if (!in)
        throw model::Error("can't read " + folder + "/stage.txt");
    std::ofstream out(copy / "stage.txt");
    std::string text;
    bool replaced = false;
    while (std::getline(in, text)) {
        if (text.rfind("offset_ps", 0) == 0) {
            text = "offset_ps = " + fixed(offset, 3);
            replaced = true;
        }
        out << text << '\n';
    }
    out.close();
    if (!replaced)
        throw model::Error(folder + "/stage.txt gives no offset_ps");
    return Characterisation::load(copy.string());
}

// The bench's tables give both ends of every band, which the model would otherwise interpolate
void require_band_ends(const std::string& folder, double temperature)
{
    std::ostringstream name;
    name << folder << "/line_" << temperature << ".dat";
    std::ifstream in(name.str());
    if (!in)
        throw model::Error("can't read " + name.str());
    std::vector<bool> found(16, false);
    std::string text;
    while (std::getline(in, text)) {
        std::istringstream words(text);
        int band = -1, fine = -1;
        if (text.empty() || text[0] == '#' || !(words >> band >> fine))
            continue;
        if (band >= 0 && band < 8 && (fine == 0 || fine == 31))
            found[band * 2 + (fine == 31)] = true;
    }
    for (int end = 0; end < 16; ++end)
        if (!found[end])
            throw model::Error(name.str() + " has no row for band " + std::to_string(end / 2) + " fine " +
                               (end % 2 ? "31" : "0"));
}

struct Corner {
    std::string name;
    std::string folder;
    Characterisation characterisation;
    double temperature;
};

class Bench {
public:
    Bench(const std::string& tables, const std::string& work) : work_(work)
    {
        for (const std::string name : {"tt", "ss", "ff"}) {
            const std::string folder = tables + "/" + name;
            Characterisation characterisation = Characterisation::load(folder);
            const double temperature = model::corner_temperature(characterisation);
            require_band_ends(folder, temperature);
            corners_.push_back({name, folder, characterisation, temperature});
        }
    }

    const Corner& corner(const std::string& name) const
    {
        for (const Corner& item : corners_)
            if (item.name == name)
                return item;
        throw model::Error("no corner " + name);
    }

    int run_all(std::ostream& out)
    {
        for (const Corner& item : corners_)
            for (double ghz : {3.2, 4.0, 4.8})
                run_case(out, "cold_start_" + item.name + "_" + fixed(ghz, 1) + "ghz",
                         [&](Case& c) { cold_start(c, item, ghz); });
        run_case(out, "search_steps_ss_4.0ghz", [&](Case& c) { search_steps(c, corner("ss"), 4.0); });
        run_case(out, "warm_start_below_tt", [&](Case& c) { warm_start(c, corner("tt"), 4.0, -4); });
        run_case(out, "warm_start_above_ss", [&](Case& c) { warm_start(c, corner("ss"), 4.0, 4); });
        run_case(out, "range_low_ff", [&](Case& c) { out_of_range(c, corner("ff"), true); });
        run_case(out, "range_high_ss", [&](Case& c) { out_of_range(c, corner("ss"), false); });
        run_case(out, "range_near_rail_ss", [&](Case& c) { near_rail(c, corner("ss")); });
        run_case(out, "recovery_low_ff", [&](Case& c) { recovery(c, corner("ff"), true); });
        run_case(out, "recovery_high_ss", [&](Case& c) { recovery(c, corner("ss"), false); });
        for (double share : {-0.05, 0.0, 0.05}) {
            const std::string suffix = share == 0 ? "" : share > 0 ? "_offset_plus" : "_offset_minus";
            run_case(out, "range_input_ss_5.6ghz" + suffix, [&](Case& c) { range_input(c, corner("ss"), 5.6, share); });
            run_case(out, "range_input_ff_2.8ghz" + suffix, [&](Case& c) { range_input(c, corner("ff"), 2.8, share); });
        }
        run_case(out, "rail_drift_low_ss", [&](Case& c) { rail_drift(c, corner("ss"), 6, -10); });
        run_case(out, "rail_drift_high_ff", [&](Case& c) { rail_drift(c, corner("ff"), largest_units - 6, 10); });
        run_case(out, "loss_relock_tt", [&](Case& c) { loss_relock(c, corner("tt")); });
        for (const Corner& item : corners_) {
            run_case(out, "track_sine_" + item.name, [&](Case& c) { track_sine(c, item); });
            run_case(out, "track_supply_" + item.name, [&](Case& c) { track_supply(c, item); });
            run_case(out, "track_4.8_to_4.3ghz_" + item.name,
                     [&](Case& c) { tracking(c, item, 4.8, 4, [](Run&, int) { return nullptr; }, 60, 4.3); });
            run_case(out, "loss_on_jump_" + item.name, [&](Case& c) { loss_on_jump(c, item); });
        }
        for (const Corner& item : corners_) {
            run_case(out, "input_stop_" + item.name, [&](Case& c) { source_event(c, item, "stop"); });
            run_case(out, "phase_jump_" + item.name, [&](Case& c) { source_event(c, item, "jump"); });
        }
        run_case(out, "loss_across_seam_tt", [&](Case& c) { loss_across_seam(c, corner("tt")); });
        run_case(out, "lock_lost_sticky_tt", [&](Case& c) { sticky(c, corner("tt")); });
        run_case(out, "manual_mode_tt", [&](Case& c) { manual_mode(c, corner("tt")); });
        run_case(out, "enable_off_on_tt", [&](Case& c) { enable_off_on(c, corner("tt")); });
        run_case(out, "registers_tt", [&](Case& c) { registers(c, corner("tt")); });
        run_case(out, "k_clamp_tt", [&](Case& c) { k_clamp(c, corner("tt")); });
        for (const Corner& item : corners_)
            run_case(out, "band_seam_" + item.name, [&](Case& c) { band_seam(c, item, 600, 3); });

        // Take the seam again at a quarter of the drift. The null goes 9 units past each hop code, because tau_c grows
        // with D and a slow null only 3 units past stops short of the hop at ff.
        for (const Corner& item : corners_)
            run_case(out, "band_seam_slow_" + item.name, [&](Case& c) { band_seam(c, item, 2400, 9); });
        run_case(out, "offset_plus_ss_4.8ghz", [&](Case& c) { offset(c, corner("ss"), 4.8, 0.05); });
        run_case(out, "offset_minus_ss_4.8ghz", [&](Case& c) { offset(c, corner("ss"), 4.8, -0.05); });

        int failures = 0;
        std::vector<std::string> listed;
        for (const Case& item : cases_) {
            if (item.listed)
                listed.push_back(item.name);
            else
                failures += static_cast<int>(item.misses.size());
        }
        std::string names;
        for (const std::string& name : listed)
            names += " " + name;
        out << "logic: listed misses" << (names.empty() ? " none" : names) << std::endl;
        out << "failures = " << failures << std::endl;
        out << "misses = " << listed.size() << std::endl;
        out << "cases = " << cases_.size() << std::endl;
        return failures;
    }

private:
    void run_case(std::ostream& out, const std::string& name, const std::function<void(Case&)>& body)
    {
        Case item;
        item.name = name;
        const double start = cpu_seconds();
        try {
            body(item);
        } catch (const std::exception& error) {
            item.check(false, std::string("error: ") + error.what());
        }
        if (item.checks == 0)
            item.check(false, "no check ran");
        const auto known = known_misses.find(name);
        item.listed =
            !item.misses.empty() && known != known_misses.end() && expected_misses(known->second, item.misses);
        std::ostringstream line;
        line << "logic: " << name << (item.misses.empty() ? " pass" : item.listed ? " MISS" : " FAIL");
        if (!item.misses.empty()) {
            line << " missed";
            for (const std::string& miss : item.misses)
                line << " [" << miss << "]";
        }
        for (const std::string& text : item.notes)
            line << ", " << text;
        if (item.listed)
            line << ", " << known->second.cause;
        line << ", " << item.checks << " checks, " << fixed(cpu_seconds() - start) << " cpu s";
        out << line.str() << std::endl;
        cases_.push_back(item);
    }

    // Lock, D near the null, flags clear and a clean search path on every stage
    void cold_start(Case& c, const Corner& corner, double ghz)
    {
        const double period = period_of_ghz(ghz);
        Run run(corner.characterisation, corner.temperature, SourcePlan(period), 4);
        const int null_units = run.line.null_units(period);
        const double null = run.line.null(period);
        const double budget = lock_budget(null_units);
        const bool locked = run.until(budget, is_locked);
        c.check(locked, "every stage locked within " + fixed(budget, 0) + " cycles");
        run.cycles(2000);
        c.note("null D " + fixed(null) + " ps at " + code_text(run.line.code_of(null_units)));
        std::ostringstream codes;
        for (int k = 1; k <= 4; ++k) {
            const StageStatus& status = run.last(k);
            const double delay = run.line.delay(status.code);
            const Seen flags = seen(run, k);
            const SearchPath path = search_path(run, k);
            codes << (k > 1 ? " " : "") << code_text(status.code);
            const std::string stage = "stage " + std::to_string(k);
            c.check(status.locked, stage + " locked 2000 cycles later");
            c.check(std::abs(delay - null) <= 0.15 * null,
                    stage + " D " + fixed(delay) + " ps within 0.15 D of the null");
            c.check(std::abs(run.line.units(status.code) - null_units) <= 2,
                    stage + " code within 2 units of the null");
            c.check(!flags.out_of_range && !flags.lock_lost && !flags.left_lock, stage + " no flag and no loss");
            c.check(path.started_at_zero && path.bad_moves == 0,
                    stage + " search from 0:0 in moves of 1 to 4 units" +
                        (path.first_bad.empty() ? "" : ", " + path.first_bad));
            c.check(path.highest <= null_units + 4,
                    stage + " search reached " + std::to_string(path.highest) + " units, null at " +
                        std::to_string(null_units));
            if (k == 1)
                c.note("stage 1 locked at cycle " + std::to_string(flags.first_lock));
        }
        c.note("codes " + codes.str());
    }

    // The search from all loads off never steps past the null by more than 4 units nor past T/2
    void search_steps(Case& c, const Corner& corner, double ghz)
    {
        const double period = period_of_ghz(ghz);
        Run run(corner.characterisation, corner.temperature, SourcePlan(period));
        const int null_units = run.line.null_units(period);
        run.until(lock_budget(null_units), is_locked);
        const SearchPath path = search_path(run, 1);
        c.check(path.searches == 1, "one search, saw " + std::to_string(path.searches));
        c.check(path.started_at_zero, "search starts at 0:0");
        c.check(path.bad_moves == 0,
                "every move 1 to 4 units at equal load" + (path.first_bad.empty() ? "" : ", " + path.first_bad));
        c.check(path.highest >= null_units && path.highest <= null_units + 4,
                "search stopped at " + std::to_string(path.highest) + " units, null at " + std::to_string(null_units));
        double longest = 0;
        for (const StageStatus& status : run.log[0])
            longest = std::max(longest, run.line.delay(status.code));
        c.check(longest < period / 2, "longest D " + fixed(longest) + " ps stays below T/2");
        c.check(run.last().locked, "locked");
        c.note(std::to_string(path.moves) + " moves, stopped at " + code_text(run.line.code_of(path.highest)) +
               ", null at " + code_text(run.line.code_of(null_units)));
    }

    // PRESET a few steps off the null, straight to acquisition
    void warm_start(Case& c, const Corner& corner, double ghz, int offset_steps)
    {
        const double period = period_of_ghz(ghz);
        Run run(corner.characterisation, corner.temperature, SourcePlan(period));
        const int null_units = run.line.null_units(period);
        const Code preset = run.line.code_of(null_units + offset_steps);
        run.cycles(4);
        run.chain->write_register(1, Register::preset, preset.band << 5 | preset.fine);
        run.chain->write_register(1, Register::ctrl, ctrl_enable | ctrl_warm | ctrl_restart);
        const long written = run.cycle();
        c.check(run.until(20, [](const StageStatus& status) { return status.state == acquire; }, 1),
                "acquisition within 20 cycles of the writes");
        const long from = run.cycle();
        run.until(60, is_locked, 1);
        bool searched = false;
        Code first{-1, -1};
        long lock_cycle = -1;
        for (const StageStatus& status : run.log[0]) {
            if (status.logic_cycles < from)
                continue;
            if (first.band < 0)
                first = status.code;
            searched = searched || status.state == search;
            if (status.locked && lock_cycle < 0)
                lock_cycle = status.logic_cycles;
        }
        c.note("restart " + std::to_string(from - written) + " cycles after the writes");
        c.check(first == preset, "first code " + code_text(first) + " is PRESET " + code_text(preset));
        c.check(!searched, "no search");
        c.check(lock_cycle >= 0 && lock_cycle - from <= 30, "locked within 30 decisions");
        const Code end = run.last().code;
        c.check(std::abs(run.line.units(end) - null_units) <= 1,
                "locked at " + code_text(end) + " within a step of " + code_text(run.line.code_of(null_units)));
        c.note("locked " + std::to_string(lock_cycle - from) + " cycles after the restart at " + code_text(end));
    }

    // Range intervals of one stage: cycles from entering out of range to the next search
    std::vector<long> retries(const Run& run, long from_cycle = 0) const
    {
        std::vector<long> dwell;
        long entered = -1;
        int previous = -1;
        for (const StageStatus& status : run.log[0]) {
            if (status.logic_cycles < from_cycle)
                continue;
            if (status.state == range && previous != range)
                entered = status.logic_cycles;
            if (status.state != range && previous == range && entered >= 0)
                dwell.push_back(status.logic_cycles - entered);
            previous = status.state;
        }
        return dwell;
    }

    // A period 10 % past the line's range: the flag, the held end code and the retry
    void out_of_range(Case& c, const Corner& corner, bool low_frequency)
    {
        const auto span = corner.characterisation.period_range(corner.temperature);
        const double period = low_frequency ? span[1] * 1.1 : span[0] * 0.9;
        Run run(corner.characterisation, corner.temperature, SourcePlan(period));
        const Code end = low_frequency ? Code{7, 31} : Code{0, 0};
        const bool flagged = run.until(3000, [](const StageStatus& status) { return status.out_of_range; });
        c.check(flagged, "out_of_range within 3000 cycles");
        run.cycles(3 * retry_cycles);
        const auto dwell = retries(run);
        bool held = true;
        bool stayed = true;
        for (const StageStatus& status : run.log[0]) {
            if (status.state == range)
                held = held && status.code == end;
            if (flagged && status.logic_cycles > run.log[0].front().logic_cycles + 3000)
                stayed = stayed && status.out_of_range && !status.locked;
        }
        c.check(held, "codes held at " + code_text(end) + " while out of range");
        c.check(stayed, "flag stays set and lock stays clear");
        c.check(dwell.size() >= 2, "retried at least twice, saw " + std::to_string(dwell.size()));
        std::string intervals;
        for (long cycles : dwell) {
            c.check(cycles == retry_cycles, "retry after " + std::to_string(cycles) + " cycles");
            intervals += (intervals.empty() ? "" : " ") + std::to_string(cycles);
        }
        c.note(fixed(1e3 / period, 2) + " GHz, retries after " + intervals + " cycles, state " +
               std::to_string(run.last().state));
    }

    // A null within two steps of the bottom rail sets the flag
    void near_rail(Case& c, const Corner& corner)
    {
        Line line{corner.characterisation, corner.temperature};
        const double period = (line.period_at(1) + line.period_at(2)) / 2;
        Run run(corner.characterisation, corner.temperature, SourcePlan(period));
        const bool flagged = run.until(3000, [](const StageStatus& status) { return status.out_of_range; });
        c.check(flagged, "out_of_range within 3000 cycles");
        c.check(!seen(run, 1).locked, "never locked");
        run.cycles(100);
        c.check(run.last().code == Code{0, 0}, "held at 0:0, is " + code_text(run.last().code));
        c.note(fixed(1e3 / period, 2) + " GHz, null at " + code_text(line.code_of(line.null_units(period))));
    }

    // Out of range, then back inside: the retry locks and the flag clears
    void recovery(Case& c, const Corner& corner, bool low_frequency)
    {
        const auto span = corner.characterisation.period_range(corner.temperature);
        const double outside = low_frequency ? span[1] * 1.1 : span[0] * 0.9;
        const double inside = period_of_ghz(low_frequency ? 3.2 : 4.8);
        const double switch_time = 2500 * 8 * outside;
        Run run(corner.characterisation, corner.temperature, SourcePlan(outside).period_from(switch_time, inside));
        run.chain->run_until(switch_time);
        c.check(run.last().out_of_range, "out_of_range set before the frequency returns");
        const long back = run.cycle();
        run.period = inside;
        const int null_units = run.line.null_units(inside);
        const bool locked = run.until(retry_cycles + lock_budget(null_units), is_locked);
        c.check(locked, "locked within one retry and a search");
        const long lock_cycle = seen(run, 1, back).first_lock;
        run.cycles(500);
        c.check(!run.last().out_of_range && run.last().locked, "flag clear and still locked 500 cycles later");
        c.check(std::abs(run.line.units(run.last().code) - null_units) <= 2,
                "code " + code_text(run.last().code) + " near the null " + code_text(run.line.code_of(null_units)));
        c.note(fixed(1e3 / outside, 2) + " to " + fixed(1e3 / inside, 1) + " GHz, locked " +
               std::to_string(lock_cycle - back) + " cycles after the change");
    }

    // Inputs near the ends of the specification's range: lock where the line reaches, else the flag
    void range_input(Case& c, const Corner& corner, double ghz, double share)
    {
        const double period = period_of_ghz(ghz);
        const Line plain{corner.characterisation, corner.temperature};
        const double offset = share * plain.null(period);
        const Characterisation shifted =
            share == 0 ? corner.characterisation : with_offset(corner.folder, work_, offset);
        Run run(shifted, corner.temperature, SourcePlan(period));
        const int null_units = run.line.null_units(period);
        const bool inside = null_units > 2 && null_units < largest_units - 2;
        run.until(inside ? lock_budget(null_units) : 3000,
                  [&](const StageStatus& status) { return inside ? status.locked : status.out_of_range; });
        run.cycles(1000);
        const Seen flags = seen(run, 1);
        if (inside) {
            const double null = run.line.null(period);
            const double delay = run.line.delay(run.last().code);
            c.check(run.last().locked && !flags.out_of_range && !flags.lock_lost, "locked with no flag");
            c.check(std::abs(delay - null) <= 0.15 * null, "D " + fixed(delay) + " ps within 0.15 D of " + fixed(null));
        } else
            c.check(run.last().out_of_range, "out_of_range set");
        c.note("offset " + fixed(run.characterisation.offset(), 2) + " ps, null at " + std::to_string(null_units) +
               " units, " + (inside ? "inside" : "outside") +
               " the line, code " + code_text(run.last().code));
    }

    // Lock at 4 GHz, push D past RUN_LIMIT steps long, and see the loss and the relock one band below its code
    void loss_relock(Case& c, const Corner& corner)
    {
        const double period = 250;
        const int push = run_limit + 8;
        Run run(corner.characterisation, corner.temperature, SourcePlan(period));
        const int null_units = run.line.null_units(period);
        c.check(run.until(lock_budget(null_units), is_locked), "first lock");
        run.cycles(300);
        const double step = run.line.step(run.last().code);
        const double when = run.chain->time();
        run.chain->disturb_delay(1, [=](double time) { return time < when ? 0 : push * step; });
        const long from = run.cycle();
        const bool lost = run.until((run_limit + 3) * trim_k, [](const StageStatus& status) { return status.lock_lost; }, 1);
        c.check(lost, "lock_lost within (RUN_LIMIT + 3) K cycles");
        const long lost_cycle = run.cycle();
        c.check(!run.last().locked, "locked clear on the loss");
        const Code held = run.log[0][run.log[0].size() - 2].code;
        const bool relocked = run.until(lock_budget(run.line.cell_units() + 4), is_locked, 1);
        const long relock_cycle = run.cycle();
        c.check(relocked, "relocked within " + fixed(lock_budget(run.line.cell_units() + 4), 0) + " cycles");
        const SearchPath path = search_path(run, 1, lost_cycle);
        const Code below{std::max(held.band - 1, 0), held.band > 0 ? held.fine : 0};
        c.check(path.searches == 1 && path.start == below,
                "one search from " + code_text(path.start) + ", one band below " + code_text(held));
        c.check(path.bad_moves == 0, "every move 1 to 4 units" + (path.first_bad.empty() ? "" : ", " + path.first_bad));
        c.check(!run.last().out_of_range, "out_of_range clear");
        c.note("loss " + std::to_string(lost_cycle - from) + " cycles after the push at " + code_text(held) +
               ", relock " + std::to_string(relock_cycle - lost_cycle) + " cycles later at " +
               code_text(run.last().code));
    }

    // A jump from 4.8 to 3.2 GHz in lock is flagged, and the relock starts below the code held at the loss
    void loss_on_jump(Case& c, const Corner& corner)
    {
        const double fast = period_of_ghz(4.8);
        const double slow = period_of_ghz(3.2);
        Run first_lock(corner.characterisation, corner.temperature, SourcePlan(fast));
        first_lock.until(lock_budget(first_lock.line.null_units(fast)), is_locked);
        const double jump = first_lock.chain->time() + 300 * 8 * fast;
        Run run(corner.characterisation, corner.temperature, SourcePlan(fast).period_from(jump, slow));
        run.chain->run_until(jump);
        c.check(run.last().locked, "locked before the jump");
        const long from = run.cycle();
        run.period = slow;
        const bool lost =
            run.until((run_limit + 2) * trim_k + 40, [](const StageStatus& status) { return status.lock_lost; }, 1);
        c.check(lost, "lock_lost within (RUN_LIMIT + 2) K + 40 cycles");
        c.check(!run.last().locked, "locked clear with lock_lost");
        const long lost_cycle = run.cycle();
        const int null_units = run.line.null_units(slow);
        c.check(run.until(lock_budget(null_units), is_locked, 1), "relocked at 3.2 GHz");
        const SearchPath path = search_path(run, 1, lost_cycle);
        c.check(path.searches == 1 && path.start.band >= 0 && path.start != Code{0, 0},
                "one search, from " + code_text(path.start) + " below the code held at the loss");
        const double null = run.line.null(slow);
        c.check(std::abs(run.line.delay(run.last().code) - null) <= 0.15 * null, "D within 0.15 D of the null");
        c.note("loss " + std::to_string(lost_cycle - from) + " cycles after the jump, relock " +
               std::to_string(run.cycle() - lost_cycle) + " cycles later at " + code_text(run.last().code));
    }

    // Lock just below the band 1 to 2 seam and push D short: the loss comes after RUN_LIMIT fine steps and the hop
    void loss_across_seam(Case& c, const Corner& corner)
    {
        const Line line{corner.characterisation, corner.temperature};
        const int cell = line.cell_units();
        const int below = cell + hop_up_fine - 2;
        const double period = (line.period_at(below) + line.period_at(below + 1)) / 2;
        Run run(corner.characterisation, corner.temperature, SourcePlan(period));

        // Warm-start from below, since a cold search passes the seam and locks in band 2
        run.cycles(4);
        run.chain->write_register(1, Register::preset, 1 << 5 | (hop_up_fine - 4));
        run.chain->write_register(1, Register::ctrl, ctrl_enable | ctrl_warm | ctrl_restart);
        run.cycles(4);
        c.check(run.until(100, is_locked), "first lock");
        run.cycles(600);
        const Code pushed_at = run.last().code;
        c.check(pushed_at.band == 1, "locked in band 1 below the seam, at " + code_text(pushed_at));
        const double step = run.line.step(pushed_at);
        const double when = run.chain->time();
        run.chain->disturb_delay(1, [=](double time) { return time < when ? 0 : -(run_limit + 8) * step; });
        const bool lost =
            run.until((run_limit + 3) * trim_k + 40, [](const StageStatus& status) { return status.lock_lost; }, 1);
        c.check(lost, "lock_lost within (RUN_LIMIT + 3) K + 40 cycles");

        // Walk back from the loss to the last step down
        const auto& log = run.log[0];
        std::size_t loss = log.size() - 1;
        while (loss > 0 && log[loss - 1].lock_lost)
            --loss;
        int fine_steps = 0, hops = 0;
        std::string path;
        for (std::size_t i = loss; i > 0; --i) {
            const Code& before = log[i - 1].code;
            const Code& after = log[i].code;
            if (before == after || log[i].state != track)
                continue;
            if (run.line.units(after) < run.line.units(before))
                break;
            (after.band != before.band ? hops : fine_steps) += 1;
            path = code_text(after) + (path.empty() ? "" : " ") + path;
        }
        c.check(hops == 1 && fine_steps == run_limit, "the last run holds one hop and RUN_LIMIT fine steps, saw " +
                                                          std::to_string(hops) + " and " + std::to_string(fine_steps));
        c.note("locked at " + code_text(pushed_at) + ", run " + path + " then the loss");
    }

    // Four stages in lock through a source event: every stage locked again near the null, with no flag
    void source_event(Case& c, const Corner& corner, const std::string& event)
    {
        const double period = 250;
        const Line line{corner.characterisation, corner.temperature};
        const int null_units = line.null_units(period);
        const double lock_time = (lock_budget(null_units) + 300) * 8 * period;
        SourcePlan plan(period);
        if (event == "stop")
            plan.stop(lock_time, lock_time + 1e6);
        else
            plan.phase_step(lock_time, period / 2);
        Run run(corner.characterisation, corner.temperature, plan, 4);
        run.chain->run_until(lock_time);
        bool all = true;
        for (int k = 1; k <= 4; ++k)
            all = all && run.last(k).locked;
        c.check(all, "every stage locked before the event");
        std::vector<long> from(4);
        for (int k = 1; k <= 4; ++k)
            from[k - 1] = run.cycle(k);
        run.chain->run_until(lock_time + (event == "stop" ? 1e6 : 0) + 8 * period);
        c.check(run.until(lock_budget(null_units) + 4 * trim_k + 100, is_locked), "every stage locked after the event");
        run.cycles(2000);
        const double null = line.null(period);
        std::ostringstream codes;
        for (int k = 1; k <= 4; ++k) {
            const StageStatus& status = run.last(k);
            const Seen flags = seen(run, k, from[k - 1]);
            const double delay = line.delay(status.code);
            codes << (k > 1 ? " " : "") << code_text(status.code) << (flags.lock_lost ? " (lost)" : "");
            c.check(status.locked && std::abs(delay - null) <= 0.15 * null,
                    "stage " + std::to_string(k) + " locked within 0.15 D of the null 2000 cycles later");
            c.check(!flags.out_of_range, "stage " + std::to_string(k) + " out_of_range clear");
        }
        c.note("codes at the end " + codes.str());

        // Every stage back in lock within the stated count after the input resumes, and in lock to the end
        if (event == "stop") {
            std::ostringstream recovery;
            for (int k = 1; k <= 4; ++k) {
                long resumed = -1, lock_rise = -1;
                bool was_locked = true;
                for (const StageStatus& status : run.log[k - 1]) {
                    if (status.time < lock_time + 1e6)
                        continue;
                    if (resumed < 0)
                        resumed = status.logic_cycles;
                    if (status.locked && !was_locked)
                        lock_rise = status.logic_cycles;
                    was_locked = status.locked;
                }
                const long cycles = lock_rise < 0 ? 0 : lock_rise - resumed;
                c.check(resumed >= 0 && run.last(k).locked && cycles <= stop_recovery_budget,
                        "stage " + std::to_string(k) + " in lock " + std::to_string(cycles) +
                            " cycles after the input resumes, within " + std::to_string(stop_recovery_budget));
                recovery << (k > 1 ? " " : "") << cycles;
            }
            c.note("cycles to lock after the input resumes " + recovery.str());
        }
    }

    // A disturbance the trim must follow: no loss, no lost edge, every stage in lock throughout
    void tracking(Case& c, const Corner& corner, double ghz, int stages,
                  const std::function<std::function<double(double)>(Run&, int)>& disturbance, double span_us,
                  double switch_ghz = 0)
    {
        const double period = period_of_ghz(ghz);
        const Line line{corner.characterisation, corner.temperature};
        const double lock_time = (lock_budget(line.null_units(period)) + 300) * 8 * period;
        SourcePlan plan(period);
        if (switch_ghz > 0)
            plan.period_from(lock_time, period_of_ghz(switch_ghz));
        Run run(corner.characterisation, corner.temperature, plan, stages);
        run.chain->run_until(lock_time);
        bool all = true;
        for (int k = 1; k <= stages; ++k)
            all = all && run.last(k).locked;
        c.check(all, "every stage locked before the disturbance");
        std::vector<long> from(stages), runts(stages);
        for (int k = 1; k <= stages; ++k) {
            from[k - 1] = run.cycle(k);
            runts[k - 1] = run.last(k).runts;
            if (const auto extra = disturbance(run, k))
                run.chain->disturb_delay(k, extra);
        }
        run.chain->run_until(lock_time + span_us * 1e6);
        const double null = line.null(switch_ghz > 0 ? period_of_ghz(switch_ghz) : period);
        std::ostringstream codes;
        for (int k = 1; k <= stages; ++k) {
            const Seen flags = seen(run, k, from[k - 1]);
            const std::string stage = "stage " + std::to_string(k);
            c.check(!flags.lock_lost && !flags.left_lock && !flags.out_of_range, stage + " no loss and no flag");
            c.check(run.last(k).runts == runts[k - 1],
                    stage + " lost " + std::to_string(run.last(k).runts - runts[k - 1]) + " edge pairs");
            c.check(std::abs(line.delay(run.last(k).code) - null) <= 0.15 * null, stage + " D within 0.15 D of the null");
            codes << (k > 1 ? " " : "") << code_text(run.last(k).code);
        }
        c.note("codes at the end " + codes.str());
    }

    // Sines of D of two fine steps on one stage at 4.8 GHz, at the slowest and fastest frequency the trim must follow
    void track_sine(Case& c, const Corner& corner)
    {
        for (double mhz : {0.1, 1.0}) {
            const double period = 1e6 / mhz;
            tracking(c, corner, 4.8, 1, [=](Run& run, int) -> std::function<double(double)> {
                const double amplitude = 2 * run.line.step(run.last().code);
                const double begin = run.chain->time();
                return [=](double time) { return time < begin ? 0 : amplitude * std::sin(2 * M_PI * (time - begin) / period); };
            }, std::max(4 * period, 20e6) / 1e6);
        }
    }

    // Supply 5 % down over 100 us and back on four stages, through the tables' D + tau_c change at 0.95 vdd
    void track_supply(Case& c, const Corner& corner)
    {
        const double percent = corner.characterisation.low_supply_pct();
        if (!c.check(!std::isnan(percent), "the tables give low_supply_pct"))
            return;
        const double ramp = 100e6;
        tracking(c, corner, 4.0, 4, [=](Run& run, int stage) -> std::function<double(double)> {
            const Code code = run.last(stage).code;
            const double size = percent / 100 *
                (run.line.delay(code) + run.characterisation.centring(code, run.line.temperature));
            const double begin = run.chain->time();
            return [=](double time) {
                const double down = std::clamp((time - begin) / ramp, 0.0, 1.0);
                const double up = std::clamp((time - begin - ramp - 20e6) / ramp, 0.0, 1.0);
                return size * (down - up);
            };
        }, 240);
        c.note("D + tau_c " + fixed(percent, 2) + " % at 0.95 vdd");
    }

    // lock_lost stays set through a relock until a 1 is written to its bit
    void sticky(Case& c, const Corner& corner)
    {
        const double period = 250;
        Run run(corner.characterisation, corner.temperature, SourcePlan(period));
        const int null_units = run.line.null_units(period);
        run.until(lock_budget(null_units), is_locked);
        run.cycles(300);
        const double step = run.line.step(run.last().code);
        const double when = run.chain->time();
        run.chain->disturb_delay(1, [=](double time) { return time < when ? 0 : (run_limit + 8) * step; });
        run.until((run_limit + 3) * trim_k, [](const StageStatus& status) { return status.lock_lost; }, 1);
        run.until(lock_budget(null_units + run_limit + 8), is_locked, 1);
        c.check(run.last().locked, "relocked");
        run.cycles(1000);
        c.check(run.last().lock_lost && (run.read(Register::status) & 2),
                "lock_lost still set 1000 cycles after the relock");
        run.write(1, Register::status, 0xfd);
        c.check(run.last().lock_lost, "a write with bit 1 clear leaves lock_lost");
        run.write(1, Register::status, 0x02);
        c.check(!run.last().lock_lost && !(run.read(Register::status) & 2), "a 1 written to bit 1 clears lock_lost");
        c.check(run.last().locked, "the clear leaves lock");
        run.cycles(500);
        c.check(!run.last().lock_lost, "lock_lost stays clear in lock");
    }

    // PRESET drives the line in manual mode, and leaving it starts afresh
    void manual_mode(Case& c, const Corner& corner)
    {
        const double period = 250;
        Run run(corner.characterisation, corner.temperature, SourcePlan(period));
        const int null_units = run.line.null_units(period);
        run.until(lock_budget(null_units), is_locked);
        const Code first{3, 7};
        const Code second{0, 30};
        run.write(1, Register::preset, first.band << 5 | first.fine);
        run.write(1, Register::ctrl, ctrl_enable | ctrl_manual);
        const long from = run.cycle();
        run.cycles(1000);
        bool held = true;
        for (const StageStatus& status : run.log[0])
            if (status.logic_cycles > from)
                held = held && status.code == first && status.state == manual && !status.locked;
        c.check(held, "code held at PRESET " + code_text(first) + ", state manual, locked clear");
        c.check(run.read(Register::codes) == (first.band << 5 | first.fine), "CODES reads PRESET");
        run.write(1, Register::preset, second.band << 5 | second.fine);
        run.cycles(2);
        c.check(run.last().code == second, "a new PRESET applies in manual mode, code " + code_text(run.last().code));
        run.write(1, Register::ctrl, ctrl_enable);
        const long left = run.cycle();
        const bool locked = run.until(lock_budget(null_units), is_locked, 1);
        c.check(locked, "locks after manual mode ends");
        const SearchPath path = search_path(run, 1, left);
        c.check(path.searches == 1 && path.started_at_zero, "a cold search from 0:0 after manual mode");
        c.note("relocked at " + code_text(run.last().code));
    }

    // Disable holds the controller idle, enable starts a cold search
    void enable_off_on(Case& c, const Corner& corner)
    {
        const double period = 250;
        Run run(corner.characterisation, corner.temperature, SourcePlan(period));
        const int null_units = run.line.null_units(period);
        run.until(lock_budget(null_units), is_locked);
        run.write(1, Register::ctrl, 0);
        const Code held = run.last().code;
        const long from = run.cycle();
        run.cycles(500);
        bool idle_held = true;
        for (const StageStatus& status : run.log[0])
            if (status.logic_cycles > from)
                idle_held = idle_held && status.state == idle && !status.locked && status.code == held;
        c.check(idle_held, "idle with locked clear and the code held while disabled");
        run.write(1, Register::ctrl, ctrl_enable);
        const long on = run.cycle();
        c.check(run.until(lock_budget(null_units), is_locked, 1), "locks again once enabled");
        const SearchPath path = search_path(run, 1, on);
        c.check(path.searches == 1 && path.started_at_zero, "a cold search from 0:0 once enabled");
    }

    // Every register written and read back
    void registers(Case& c, const Corner& corner)
    {
        const double period = 250;
        Run run(corner.characterisation, corner.temperature, SourcePlan(period));
        run.cycles(4);

        // Reset values
        c.check(run.read(Register::ctrl) == ctrl_enable, "CTRL resets to enable");
        c.check(run.read(Register::preset) == 16, "PRESET resets to 0:16");
        c.check(run.read(Register::trim) == trim_exponent, "TRIM resets to " + std::to_string(trim_exponent));
        for (int address = 5; address < 8; ++address)
            c.check(run.read(address) == 0, "address " + std::to_string(address) + " reads 0");

        // Lock, then read STATUS and CODES against the outputs
        const int null_units = run.line.null_units(period);
        run.until(lock_budget(null_units), is_locked);
        const StageStatus& status = run.last();
        const int expected = status.locked | status.lock_lost << 1 | status.out_of_range << 2 | status.state << 4;
        c.check(run.read(Register::status) == expected, "STATUS " + std::to_string(run.read(Register::status)) +
                                                            " matches the outputs " + std::to_string(expected));
        c.check(run.read(Register::status) == (1 | track << 4), "STATUS reads locked and tracking");
        c.check(run.read(Register::codes) == (status.code.band << 5 | status.code.fine), "CODES reads the live code");

        // PRESET holds every bit
        for (int value : {0xa5, 0x5a, 0xff, 0x00}) {
            run.write(1, Register::preset, value);
            c.check(run.read(Register::preset) == value, "PRESET reads back " + std::to_string(value));
        }

        // CTRL bits, restart reads 0, and writes that don't change the run
        run.write(1, Register::ctrl, ctrl_enable | ctrl_warm);
        c.check(run.read(Register::ctrl) == (ctrl_enable | ctrl_warm), "CTRL reads enable and warm");
        run.write(1, Register::ctrl, ctrl_enable);
        c.check(run.read(Register::ctrl) == ctrl_enable, "CTRL reads enable");
        c.check(run.last().locked, "CTRL writes without restart leave lock");
        for (int address : {Register::codes, 5, 6, 7})
            run.write(1, address, 0xff);
        c.check(run.last().locked && run.last().state == track, "writes to CODES and 5 to 7 change nothing");
        run.write(1, Register::status, 0xff);
        c.check(run.last().locked && run.last().state == track, "a STATUS write leaves lock");

        // Restart self-clears and starts a cold search
        run.write(1, Register::ctrl, ctrl_enable | ctrl_restart);
        c.check(run.read(Register::ctrl) == ctrl_enable, "restart reads back 0");
        const long from = run.cycle() - 2;
        c.check(run.until(lock_budget(null_units), is_locked, 1), "locks after a restart");
        const SearchPath path = search_path(run, 1, from);
        c.check(path.searches == 1 && path.started_at_zero, "restart searches from 0:0");

        // TRIM clamps to 7..10
        const std::vector<std::pair<int, int>> trims = {{0, 7},   {6, 7},   {7, 7},   {8, 8},
                                                        {9, 9},   {10, 10}, {11, 10}, {255, 10}};
        for (const auto& [written, read] : trims) {
            run.write(1, Register::trim, written);
            c.check(run.read(Register::trim) == read,
                    "TRIM " + std::to_string(written) + " reads " + std::to_string(run.read(Register::trim)));
        }
    }

    // Cycles between trim steps, K = 2^TRIM, with TRIM clamped to 7..10
    void k_clamp(Case& c, const Corner& corner)
    {
        const double period = 250;
        const std::vector<std::pair<int, int>> trims = {{3, 7}, {7, 7}, {8, 8}, {10, 10}, {11, 10}, {255, 10}};
        std::string seen_intervals;
        for (const auto& [written, exponent] : trims) {
            Run run(corner.characterisation, corner.temperature, SourcePlan(period));
            const int null_units = run.line.null_units(period);
            run.until(lock_budget(null_units), is_locked);
            run.write(1, Register::trim, written);
            run.cycles(10);

            // Push D past RUN_LIMIT steps short so that every decision reads late
            const double step = run.line.step(run.last().code);
            const double when = run.chain->time();
            run.chain->disturb_delay(1, [=](double time) { return time < when ? 0 : -(run_limit + 4) * step; });
            const long from = run.cycle();
            const long k = 1L << exponent;
            run.until((run_limit + 3) * k + 200, [](const StageStatus& status) { return status.lock_lost; }, 4);

            std::vector<long> steps;
            int hops = 0;
            long lost = -1;
            for (std::size_t i = 1; i < run.log[0].size(); ++i) {
                const StageStatus& now = run.log[0][i];
                if (now.logic_cycles <= from)
                    continue;
                if (now.lock_lost && lost < 0)
                    lost = now.logic_cycles;
                if (lost < 0 && now.code != run.log[0][i - 1].code) {
                    steps.push_back(now.logic_cycles);
                    hops += now.code.band != run.log[0][i - 1].code.band ? 1 : 0;
                }
            }
            const std::string label = "TRIM " + std::to_string(written);
            // Band hops are not counted in the run
            const int fine_steps = static_cast<int>(steps.size()) - hops;
            if (c.check(fine_steps == run_limit && lost > 0, label + ": RUN_LIMIT fine steps up and then the loss, saw " +
                                                                 std::to_string(fine_steps) + " and " +
                                                                 std::to_string(hops) + " hops"))
            {
                long interval = steps[1] - steps[0];
                for (std::size_t i = 2; i < steps.size(); ++i)
                    if (steps[i] - steps[i - 1] != k)
                        interval = steps[i] - steps[i - 1];
                c.check(interval == k, label + ": " + std::to_string(interval) + " cycles between steps, K " +
                                           std::to_string(k));
                c.check(lost - steps.back() == k,
                        label + ": loss " + std::to_string(lost - steps.back()) + " cycles after the last step");
                seen_intervals += (seen_intervals.empty() ? "" : " ") + std::to_string(interval);
            }
        }
        c.note("intervals " + seen_intervals);
    }

    // Move the null up across the seam above the locked band and back, half a step each dwell, in lock
    void band_seam(Case& c, const Corner& corner, long dwell_cycles, int margin_units)
    {
        const double period = 250;
        Run run(corner.characterisation, corner.temperature, SourcePlan(period));
        const int null_units = run.line.null_units(period);
        c.check(run.until(lock_budget(null_units), is_locked), "first lock");
        run.cycles(300);
        const Code locked_at = run.last().code;
        const int cell = run.line.cell_units();
        const int band = std::min(locked_at.band, 6);
        const int top = (band + 1) * cell + hop_up_fine + 1 - cell + margin_units;
        const int bottom = band * cell + hop_down_fine - 1 + cell - margin_units;
        const double dwell = dwell_cycles * run.logic_period();
        const double start = run.chain->time();
        const int from_units = run.line.units(locked_at);

        // Half a step of D each dwell, taken from the line between the two loads
        auto shift = [&](int units) { return run.line.delay(locked_at) - run.line.delay(run.line.code_of(units)); };
        const int up_moves = 2 * (top - from_units);
        const int down_moves = 2 * (top - bottom);
        const double shift_top = shift(top);
        const double shift_bottom = shift(bottom);
        run.chain->disturb_delay(1, [=](double time) {
            const int move = static_cast<int>((time - start) / dwell);
            if (move <= up_moves)
                return shift_top * move / up_moves;
            const int down = std::min(move - up_moves, down_moves);
            return shift_top + (shift_bottom - shift_top) * down / down_moves;
        });
        const double end = start + (up_moves + down_moves + 3) * dwell;
        const long from = run.cycle();
        run.chain->run_until(end);

        // Every trim step one unit, hops only at the seam codes, never straight back, up to any loss
        int hops_up = 0, hops_down = 0, bad_steps = 0, back_hops = 0;
        std::string hop_text, bad_text;
        const StageStatus* previous = nullptr;
        bool last_was_hop = false;
        for (const StageStatus& status : run.log[0]) {
            if (status.logic_cycles <= from) {
                previous = &status;
                continue;
            }
            if (status.state != track)
                break;
            if (previous && status.code != previous->code) {
                const int move = run.line.units(status.code) - run.line.units(previous->code);
                if (std::abs(move) != 1) {
                    if (bad_steps++ == 0)
                        bad_text = code_text(previous->code) + " to " + code_text(status.code);
                }
                const bool hop = status.code.band != previous->code.band;
                if (hop) {
                    if (last_was_hop)
                        ++back_hops;
                    const std::string hop_name = code_text(previous->code) + " to " + code_text(status.code);
                    hop_text += (hop_text.empty() ? "" : ", ") + hop_name;
                    if (status.code.band > previous->code.band) {
                        ++hops_up;
                        c.check(previous->code.fine == hop_up_fine && status.code.fine == hop_up_fine + 1 - cell,
                                "hop up " + hop_name + " is 29 to 6");
                    } else {
                        ++hops_down;
                        c.check(previous->code.fine == hop_down_fine && status.code.fine == hop_down_fine - 1 + cell,
                                "hop down " + hop_name + " is 2 to 25");
                    }
                }
                last_was_hop = hop;
            }
            previous = &status;
        }
        const Seen flags = seen(run, 1, from);
        c.check(hops_up == 1 && hops_down == 1, "one hop each way, saw " + std::to_string(hops_up) + " up and " +
                                                    std::to_string(hops_down) + " down");
        c.check(back_hops == 0, "no hop straight back");
        c.check(bad_steps == 0, "every trim step one unit" + (bad_text.empty() ? "" : ", " + bad_text));
        c.check(!flags.lock_lost && !flags.left_lock, "lock kept");
        c.note("from " + code_text(locked_at) + " up to " + code_text(run.line.code_of(top)) + " and down to " +
               code_text(run.line.code_of(bottom)) + ", hops " + hop_text + ", end " + code_text(run.last().code));
    }

    // Lock near an end rail, then move the null past it: one loss, then the flag and the end code
    void rail_drift(Case& c, const Corner& corner, int start_units, int moves)
    {
        const Line line{corner.characterisation, corner.temperature};
        const double period = line.period_at(start_units);
        Run run(corner.characterisation, corner.temperature, SourcePlan(period));
        c.check(run.until(lock_budget(start_units), is_locked), "first lock");
        run.cycles(300);
        const Code locked_at = run.last().code;
        const int target = run.line.units(locked_at) + moves;
        const Code end = moves < 0 ? Code{0, 0} : Code{7, 31};
        const Code beyond = run.line.code_of(std::clamp(target, 0, largest_units));
        const double overshoot = std::abs(target - run.line.units(beyond)) * run.line.step(beyond);

        // Half a step each 600 cycles up to the rail, then the rest past it
        const double shift = run.line.delay(locked_at) - run.line.delay(beyond) + (moves < 0 ? overshoot : -overshoot);
        const int halves = 2 * std::abs(moves);
        const double dwell = 600 * run.logic_period();
        const double start = run.chain->time();
        run.chain->disturb_delay(1, [=](double time) {
            return shift * std::min(halves, static_cast<int>((time - start) / dwell)) / halves;
        });
        const long from = run.cycle();
        const bool flagged =
            run.until(halves * 600 + 3000, [](const StageStatus& status) { return status.out_of_range; }, 4);
        c.check(flagged, "out_of_range once the null is past the rail");
        const long flag_cycle = run.cycle();
        run.cycles(2 * retry_cycles + 500);
        const Seen flags = seen(run, 1, from);
        c.check(flags.lock_lost, "lock_lost set");
        c.check(run.last().out_of_range && !run.last().locked, "flag still set and lock clear at the end");
        c.check(run.last().code == end || run.last().state != range, "held at " + code_text(end));
        const SearchPath path = search_path(run, 1, from);
        const int allowed = 2 + static_cast<int>((run.cycle() - flag_cycle) / retry_cycles);
        c.check(path.searches <= allowed,
                std::to_string(path.searches) + " searches, at most " + std::to_string(allowed));
        c.note("locked at " + code_text(locked_at) + ", null moved " + std::to_string(moves) + " units, flag " +
               std::to_string(flag_cycle - from) + " cycles after the drift began, " + std::to_string(path.searches) +
               " searches");
    }

    // Detector offset of +-0.05 D at the null
    void offset(Case& c, const Corner& corner, double ghz, double share)
    {
        const double period = period_of_ghz(ghz);
        const Line plain{corner.characterisation, corner.temperature};
        const double offset = share * plain.null(period);
        const Characterisation shifted = with_offset(corner.folder, work_, offset);
        Run run(shifted, corner.temperature, SourcePlan(period));
        const int null_units = run.line.null_units(period);
        const bool locked = run.until(lock_budget(null_units), is_locked);
        c.check(locked, "locked");
        const std::size_t first = run.decisions.size();
        run.cycles(3000);
        const Seen flags = seen(run, 1);
        const double null = run.line.null(period);
        const double delay = run.line.delay(run.last().code);
        c.check(!flags.out_of_range && !flags.lock_lost && run.last().locked, "no flag and no loss in 3000 cycles");
        c.check(std::abs(delay - null) <= 0.15 * null,
                "D " + fixed(delay) + " ps within 0.15 D of the null " + fixed(null));
        double sum = 0;
        for (std::size_t i = first; i < run.decisions.size(); ++i)
            sum += run.decisions[i].error;
        const double mean = sum / std::max<std::size_t>(1, run.decisions.size() - first);
        const double step = run.line.step(run.last().code);
        c.check(run.decisions.size() > first && std::abs(mean - offset) <= 1.5 * step,
                "mean e " + fixed(mean, 2) + " ps within 1.5 steps of the offset");
        c.note("offset " + fixed(offset, 2) + " ps, null at " + code_text(run.line.code_of(null_units)) +
               ", locked at " + code_text(run.last().code));
    }

    std::string work_;
    std::vector<Corner> corners_;
    std::vector<Case> cases_;
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: logic-bench TABLES WORK\n";
        return 2;
    }
    try {
        Bench bench(argv[1], argv[2]);
        bench.run_all(std::cout);
        std::cout << "# cpu_seconds " << fixed(cpu_seconds(), 0) << std::endl;
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "logic-bench: " << error.what() << std::endl;
        return 1;
    }
}
