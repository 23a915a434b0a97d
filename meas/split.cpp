// Two-run chain split
#include "split.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "blocks.hpp"
#include "measure.hpp"
#include "options.hpp"
#include "table.hpp"

namespace meas {

const char* const split_help = R"(
Commands of the two-run chain split:
  standin    fitted values of the behavioural line and divider from one transistor stage
  state      .ic lines for a start in lock, from one row of a table written with `all`
  reference  lock, detector error and power over the counted cycles of a reference run
  settle     hop edge counts and hop settling after the source phase steps
  stepdiff   largest difference of two step responses written by settle
  mismatch   worst hop's static error plus 3 sigma of the detector offset seeds

standin (every option required unless marked optional):
  --table FILE, --vdd V, --period-ps T
  --sout COL          stage output, the line and divider input
  --win COL, --winc COL  line outputs
  --line-current COL, --div-current COL  ammeter currents into the line and
                      divider inputs, positive into the block
  --clk-logic COL, --sample-en COL  divider outputs
  --stage-in COL, --stage-out COL  stage input and the far end of its hop
  --from-ns T0        optional, crossings before T0 are ignored
  --div-from-ns T1    optional, the same for the divider outputs (default T0)
 Rise and fall name the sout edge for the line. d is sout to win, tauc is win to
 the winc edge after it, win and winc are the 20 to 80% times of those edges,
 and charge is the integral of the line current from midway after the sout
 crossing before to midway before the crossing after, so cin_ff is the mean
 charge over vdd. For the divider rise and fall name its own output edge.
 logic is clk_logic less the last sout rising crossing, en is sample_en less the
 last sout falling crossing, slew is the mean 20 to 80% time of sample_en and
 cin_ff is taken like the line's. stage_delay_ps is the mean of stage-out less
 the last stage-in crossing of the other direction, and stage_drift_ps the
 larger change of either polarity's stage delay from the first crossing after
 T0 to the last. Every figure is a mean over the crossings after T0, and each
 needs two at least, the divider's one.

state:
  --table FILE        table written with wrdata all (required)
  --at-ps T           time of the row, interpolated (required)
  --rename MAP        comma list of FROM=TO (required). A FROM ending in a dot
                      renames every node under it, any other FROM one node,
                      and a TO of - leaves the nodes out.
 Prints `.ic v(TO...)=VALUE` for every node column that a FROM names, the first
 FROM that fits taken. Branch currents and device-internal nodes (with #) are
 left out. A FROM that names no column, or T outside the table, fails.

reference (every option required unless marked optional):
  --table FILE, --vdd V, --period-ps T
  --source COL, --hop COLS, --sout COLS, --winc COLS, --late COLS,
  --sample-en COLS, --supply COLS   as for chain, one of each per hop
  --from-ns T0        start of the counted cycles
  --cycles N          optional, counted source cycles (default 10)
  --power-cycles M    optional, source cycles averaged for power (default 8)
  --latch-delay-ps D  optional, late is read D after the winc edge (default T/2)
 A hop's edges are counted over N periods from a quarter period before its
 first crossing after T0, and must be 2N, as the source's are. e is taken from
 every sout rising crossing from T0 to T0 + N T. A hop is locked when its count
 is right and every decision there with |e| over 1 ps has the sign of e.
 Prints hops_locked, static_error_ps (mean e of the hop with the largest
 magnitude, sign kept) and power_mw (last M whole source cycles).

settle (every option required unless marked optional):
  --table FILE, --vdd V, --period-ps T, --source COL, --hop COLS
  --step-times-ns TS, --steps-ps DS   as for chain
  --settle-hop K      optional, hop whose settling is reported (default the last)
  --phase-out FILE    optional, writes `hop step polarity cycle phi_ps` rows of
                      phi less its polarity's mean over the last 16 cycles, and
                      that mean on a `# final_ps hop step polarity phi_ps` line,
                      taken at an odd hop against the source crossing of the
                      hop crossing's own direction in its cause's cycle (T/2
                      more rising, T/2 less falling)
  --pair-delays-ps DS optional, one per hop: the written phi pairs each hop
                      crossing with the source crossing of its direction
                      nearest to it less D, so two runs with edges in flight at
                      different starts pair alike (default each crossing with
                      its cause, as for settle_cycles)
 The hops are listed in order from hop 1. Pairs each crossing with its cause
 and prints the edge count and delay of every hop and settle_cycles as chain
 does.

stepdiff:
  --first FILE, --second FILE  phase files written by settle (required)
  --step-ps S         step size (required)
  --absolute          optional, adds each response's `# final_ps` mean back, so
                      that the phases against the source are compared
 Compares the rows present in both files and prints stepdiff_ps, the largest
 |difference|, and stepdiff_pct, the same as a share of |S|, with the largest
 of each hop as `# hopK_worst_ps`. Write both files with the same
 --pair-delays-ps so that their cycles match. A hop, step or polarity in one
 file alone, or no common row, fails, and with --absolute so does a response
 without its one final mean or a garbled `# final_ps` line.

mismatch (every option required):
  --reference FILE    output of reference, one `# hopK_static_error_ps` line
                      for each hop from 1 up
  --values FILE       detector offset of each mismatch seed in ps, one a row
 Prints offset_mean_ps and offset_sigma_ps (sample deviation) of the seeds, the
 worst hop and its error as `#` lines, and static_error_3sigma_ps, the largest
 |hop static error| plus 3 sigma. The seeds' mean is left out, because the
 nominal detector's offset is already part of each hop's static error. Fewer
 than 20 seeds, a hop line missing, repeated or garbled, or no hop line fails.
)";

namespace {


const std::map<std::string, std::set<std::string>> split_options = {
    {"standin",
     {"table", "vdd", "period-ps", "sout", "win", "winc", "line-current", "div-current", "clk-logic", "sample-en",
      "stage-in", "stage-out", "from-ns", "div-from-ns"}},
    {"state", {"table", "at-ps", "rename"}},
    {"reference",
     {"table", "vdd", "period-ps", "source", "hop", "sout", "winc", "late", "sample-en", "supply", "from-ns",
      "cycles", "power-cycles", "latch-delay-ps"}},
    {"settle",
     {"table", "vdd", "period-ps", "source", "hop", "step-times-ns", "steps-ps", "settle-hop", "phase-out",
      "pair-delays-ps"}},
    {"stepdiff", {"first", "second", "step-ps", "absolute"}},
    {"mismatch", {"reference", "values"}},
};

constexpr std::size_t least_seeds = 20;


int count(const Options& options, const std::string& key, int fallback)
{
    if (!options.count(key))
        return fallback;
    const double value = number(options, key);
    if (value < 1 || value != std::floor(value))
        throw Error("--" + key + " must be a positive whole number");
    return static_cast<int>(value);
}

std::vector<double> after(const std::vector<double>& edges, double begin)
{
    std::vector<double> kept;
    for (double edge : edges)
        if (edge >= begin)
            kept.push_back(edge);
    return kept;
}

// First edge after each reference edge, less the reference, for every reference that has one within a period
std::vector<std::pair<double, double>> following(const std::vector<double>& reference,
                                                 const std::vector<double>& edges, double period)
{
    std::vector<std::pair<double, double>> pairs;
    for (double start : reference) {
        const auto next = std::upper_bound(edges.begin(), edges.end(), start);
        if (next != edges.end() && *next - start < period)
            pairs.push_back({start, *next});
    }
    return pairs;
}

// Edge less the last reference edge before it, within a period
std::vector<double> since_last(const std::vector<double>& reference, const std::vector<double>& edges,
                               double period)
{
    std::vector<double> delays;
    for (double edge : edges) {
        const auto next = std::lower_bound(reference.begin(), reference.end(), edge);
        if (next != reference.begin() && edge - *(next - 1) < period)
            delays.push_back(edge - *(next - 1));
    }
    return delays;
}

double mean_of(const std::vector<double>& values, std::size_t least, const std::string& what)
{
    if (values.size() < least)
        throw Error(what + ": " + std::to_string(values.size()) + " edges, " + std::to_string(least) + " needed");
    return mean(values);
}

// 20 to 80% time of the edge crossing mid-swing at each given time
double edge_time(const Trace& trace, double vdd, const std::vector<double>& middles, Edge edge,
                 const std::string& what)
{
    const auto low = crossings(trace, 0.2 * vdd, edge);
    const auto high = crossings(trace, 0.8 * vdd, edge);
    const auto& first = edge == Edge::rising ? low : high;
    const auto& second = edge == Edge::rising ? high : low;
    std::vector<double> times;
    for (double middle : middles) {
        const auto before = std::upper_bound(first.begin(), first.end(), middle);
        const auto later = std::lower_bound(second.begin(), second.end(), middle);
        if (before == first.begin() || later == second.end())
            continue;
        times.push_back(*later - *(before - 1));
    }
    return mean_of(times, middles.size() > 1 ? 2 : 1, what);
}

// Charge into a block over the half period around each crossing of its input
std::pair<double, double> swing_charge(const Trace& current, const Trace& input, double level, double begin,
                                       const std::string& what)
{
    const auto edges = after(all_crossings(input, level), begin);
    const auto rising = crossings(input, level, Edge::rising);
    std::vector<double> up;
    std::vector<double> down;
    for (std::size_t i = 1; i + 1 < edges.size(); ++i) {
        const double from = (edges[i - 1] + edges[i]) / 2;
        const double to = (edges[i] + edges[i + 1]) / 2;
        const double charge = average(current, from, to) * (to - from);
        const bool is_rising = std::binary_search(rising.begin(), rising.end(), edges[i]);
        (is_rising ? up : down).push_back(charge);
    }
    const double rise = mean_of(up, 2, what + " charge on rising input");
    const double fall = mean_of(down, 2, what + " charge on falling input");
    if (!(rise > 0) || !(fall < 0))
        throw Error(what + " charge has the wrong sign; the current must be positive into the block");
    return {rise, fall};
}

std::vector<std::string> run_standin(const Options& options)
{
    const Table table = Table::load(required(options, "table"));
    const double vdd = positive(options, "vdd");
    const double period = positive(options, "period-ps") * 1e-12;
    const double level = vdd / 2;
    const double begin = options.count("from-ns") ? number(options, "from-ns") * 1e-9 : table.time().front();

    const Trace sout = table.trace(required(options, "sout"));
    const Trace win = table.trace(required(options, "win"));
    const Trace winc = table.trace(required(options, "winc"));
    const auto sout_rising = after(crossings(sout, level, Edge::rising), begin);
    const auto sout_falling = after(crossings(sout, level, Edge::falling), begin);
    const auto win_rising = crossings(win, level, Edge::rising);
    const auto win_falling = crossings(win, level, Edge::falling);
    const auto winc_rising = crossings(winc, level, Edge::rising);
    const auto winc_falling = crossings(winc, level, Edge::falling);

    Lines lines;

    // Follow each sout edge to win and on to winc
    for (const bool rise : {true, false}) {
        const std::string name = rise ? "rise" : "fall";
        const auto line = following(rise ? sout_rising : sout_falling, rise ? win_rising : win_falling, period);
        std::vector<double> delays;
        std::vector<double> windows;
        for (const auto& [start, end] : line) {
            delays.push_back(end - start);
            windows.push_back(end);
        }
        const auto centring = following(windows, rise ? winc_falling : winc_rising, period);
        std::vector<double> taus;
        std::vector<double> centred;
        for (const auto& [start, end] : centring) {
            taus.push_back(end - start);
            centred.push_back(end);
        }
        lines.figure("line_d_" + name + "_ps", mean_of(delays, 2, "line d " + name) * 1e12);
        lines.figure("line_tauc_" + name + "_ps", mean_of(taus, 2, "line tauc " + name) * 1e12);
        lines.figure("line_win_" + name + "_ps",
                     edge_time(win, vdd, windows, rise ? Edge::rising : Edge::falling, "win " + name) * 1e12);
        lines.figure("line_winc_" + name + "_ps",
                     edge_time(winc, vdd, centred, rise ? Edge::falling : Edge::rising, "winc " + name) * 1e12);
    }

    // Take the charge of each block over a swing
    const auto line_charge = swing_charge(table.trace(required(options, "line-current")), sout, level, begin, "line");
    lines.figure("line_charge_rise_fc", line_charge.first * 1e15);
    lines.figure("line_charge_fall_fc", line_charge.second * 1e15);
    lines.figure("line_cin_ff", (line_charge.first - line_charge.second) / 2 / vdd * 1e15);

    // Time the divider outputs from the sout edge that clocks them
    const double div_begin = options.count("div-from-ns") ? number(options, "div-from-ns") * 1e-9 : begin;
    const auto clocking_rising = after(crossings(sout, level, Edge::rising), div_begin);
    const auto clocking_falling = after(crossings(sout, level, Edge::falling), div_begin);
    const Trace logic = table.trace(required(options, "clk-logic"));
    const Trace enable = table.trace(required(options, "sample-en"));
    for (const bool rise : {true, false}) {
        const std::string name = rise ? "rise" : "fall";
        const Edge edge = rise ? Edge::rising : Edge::falling;
        lines.figure("div_logic_" + name + "_ps",
                     mean_of(since_last(clocking_rising, after(crossings(logic, level, edge), div_begin), period), 1,
                             "clk_logic " + name) * 1e12);
        lines.figure("div_en_" + name + "_ps",
                     mean_of(since_last(clocking_falling, after(crossings(enable, level, edge), div_begin), period), 1,
                             "sample_en " + name) * 1e12);
    }
    const double slew = (edge_time(enable, vdd, after(crossings(enable, level, Edge::rising), div_begin),
                                   Edge::rising, "sample_en rise") +
                         edge_time(enable, vdd, after(crossings(enable, level, Edge::falling), div_begin),
                                   Edge::falling,
                                   "sample_en fall")) / 2;
    lines.figure("div_slew_ps", slew * 1e12);
    const auto div_charge = swing_charge(table.trace(required(options, "div-current")), sout, level, begin, "divider");
    lines.figure("div_cin_ff", (div_charge.first - div_charge.second) / 2 / vdd * 1e15);

    // Time the whole stage from its input to the far end of its hop
    const Trace input = table.trace(required(options, "stage-in"));
    const Trace output = table.trace(required(options, "stage-out"));
    std::vector<double> stage;
    double drift = 0.0;
    for (const bool rise : {true, false}) {
        const auto delays = since_last(after(crossings(input, level, rise ? Edge::falling : Edge::rising), begin),
                                       after(crossings(output, level, rise ? Edge::rising : Edge::falling), begin),
                                       period);
        const double delay = mean_of(delays, 2, std::string("stage delay ") + (rise ? "rise" : "fall"));
        lines.figure(std::string("stage_delay_") + (rise ? "rise" : "fall") + "_ps", delay * 1e12);
        stage.push_back(delay);
        if (std::abs(delays.back() - delays.front()) > std::abs(drift))
            drift = delays.back() - delays.front();
    }
    lines.figure("stage_delay_ps", (stage[0] + stage[1]) / 2 * 1e12);
    lines.figure("stage_drift_ps", drift * 1e12);
    return lines.text;
}

std::string strip(const std::string& name)
{
    if (name.size() > 3 && (name[0] == 'v' || name[0] == 'V') && name[1] == '(' && name.back() == ')')
        return name.substr(2, name.size() - 3);
    return name;
}

std::vector<std::string> run_state(const Options& options)
{
    const Table table = Table::load(required(options, "table"));
    const double at = number(options, "at-ps") * 1e-12;
    if (at < table.time().front() || at > table.time().back())
        throw Error("--at-ps lies outside the table");

    std::vector<std::pair<std::string, std::string>> renames;
    for (const std::string& item : split_list(required(options, "rename"), "--rename")) {
        const auto equals = item.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == item.size())
            throw Error("--rename item '" + item + "' is not FROM=TO");
        renames.push_back({item.substr(0, equals), item.substr(equals + 1)});
    }

    std::vector<std::string> lines;
    std::vector<int> used(renames.size(), 0);
    std::set<std::string> seen;
    for (const std::string& column : table.names()) {
        const std::string node = strip(column);
        if (node == "time" || node.find('#') != std::string::npos || node.compare(0, 2, "i(") == 0 ||
            !seen.insert(node).second)
            continue;
        for (std::size_t i = 0; i < renames.size(); ++i) {
            const auto& [from, to] = renames[i];
            const bool under = from.back() == '.';
            if (under ? node.compare(0, from.size(), from) != 0 : node != from)
                continue;
            ++used[i];
            if (to == "-")
                break;
            char value[32];
            std::snprintf(value, sizeof value, "%.6g", value_at(table.trace(column), at));
            lines.push_back(".ic v(" + to + node.substr(from.size()) + ")=" + value);
            break;
        }
    }
    for (std::size_t i = 0; i < renames.size(); ++i)
        if (!used[i])
            throw Error("--rename " + renames[i].first + " names no node of the table");
    lines.push_back("* " + std::to_string(lines.size()) + " nodes at " + required(options, "at-ps") + " ps");
    return lines;
}

std::vector<std::string> hop_columns(const Options& options, const std::string& key, std::size_t hops)
{
    auto list = split_list(required(options, key), "--" + key);
    if (list.size() != hops)
        throw Error("--" + key + " names " + std::to_string(list.size()) + " columns for " + std::to_string(hops) +
                    " hops");
    return list;
}

int count_in(const std::vector<double>& edges, double begin, double end)
{
    return static_cast<int>(std::count_if(edges.begin(), edges.end(),
                                          [&](double edge) { return edge >= begin && edge < end; }));
}

std::vector<std::string> run_reference(const Options& options)
{
    const Table table = Table::load(required(options, "table"));
    const double vdd = positive(options, "vdd");
    const double level = vdd / 2;
    const double period = positive(options, "period-ps") * 1e-12;
    const double from = number(options, "from-ns") * 1e-9;
    const int cycles = count(options, "cycles", 10);
    const int power_cycles = count(options, "power-cycles", 8);
    const double latch_delay =
        options.count("latch-delay-ps") ? number(options, "latch-delay-ps") * 1e-12 : period / 2;
    const double until = from + cycles * period;

    const auto hops = split_list(required(options, "hop"), "--hop");
    const auto souts = hop_columns(options, "sout", hops.size());
    const auto wincs = hop_columns(options, "winc", hops.size());
    const auto lates = hop_columns(options, "late", hops.size());
    const auto enables = hop_columns(options, "sample-en", hops.size());

    // Count edges over whole periods that start a quarter period before a crossing
    auto counted = [&](const std::vector<double>& edges, const std::string& what) {
        const auto first = std::lower_bound(edges.begin(), edges.end(), from);
        if (first == edges.end())
            throw Error(what + " has no crossing after --from-ns");
        const double begin = *first - period / 4;
        if (begin + cycles * period > table.time().back())
            throw Error("the table ends before the counted cycles of " + what);
        return count_in(edges, begin, begin + cycles * period);
    };
    const Trace source = table.trace(required(options, "source"));
    const int source_edges = counted(all_crossings(source, level), "the source");
    if (source_edges != 2 * cycles)
        throw Error("the source has " + std::to_string(source_edges) + " crossings in the counted cycles, " +
                    std::to_string(2 * cycles) + " expected");

    Lines lines;
    int locked = 0;
    double worst = 0.0;
    double worst_spread = 0.0;
    for (std::size_t k = 0; k < hops.size(); ++k) {
        const std::string hop = "# hop" + std::to_string(k + 1) + "_";
        const int edges = counted(all_crossings(table.trace(hops[k]), level), hops[k]);

        // Take e over the counted cycles
        const auto winc = crossings(table.trace(wincs[k]), level, Edge::rising);
        const auto error = detector_error(crossings(table.trace(souts[k]), level, Edge::rising), winc, period);
        std::vector<double> values;
        for (const DetectorSample& sample : error)
            if (sample.sout_time >= from && sample.sout_time <= until)
                values.push_back(sample.error);
        if (values.size() < static_cast<std::size_t>(cycles) - 1)
            throw Error("hop " + std::to_string(k + 1) + " has " + std::to_string(values.size()) +
                        " detector samples in the counted cycles");
        const double static_value = mean(values);
        const double spread = peak_to_peak(values);

        // Check the decisions of the counted cycles
        std::vector<double> firing;
        for (double edge : winc)
            if (edge >= from && edge <= until)
                firing.push_back(edge);
        const auto latched =
            decisions(firing, table.trace(enables[k]), table.trace(lates[k]), level, latch_delay);
        if (latched.empty())
            throw Error("no detector decision at hop " + std::to_string(k + 1) + " in the counted cycles");
        const int wrong = wrong_decisions(latched, error, period);

        const bool hop_locked = edges == 2 * cycles && wrong == 0;
        locked += hop_locked;
        if (k == 0 || std::abs(static_value) > std::abs(worst))
            worst = static_value;
        worst_spread = std::max(worst_spread, spread);

        lines.whole(hop + "edges", edges);
        lines.figure(hop + "static_error_ps", static_value * 1e12);
        lines.figure(hop + "error_pp_ps", spread * 1e12);
        lines.whole(hop + "decisions", static_cast<long>(latched.size()));
        lines.whole(hop + "wrong_decisions", wrong);
        lines.whole(hop + "locked", hop_locked);
    }
    lines.whole("# source_edges", source_edges);
    lines.figure("# error_pp_ps", worst_spread * 1e12);

    // Average the supplies over the last whole source cycles
    const auto rising = crossings(source, level, Edge::rising);
    if (rising.size() < static_cast<std::size_t>(power_cycles) + 1)
        throw Error("power needs " + std::to_string(power_cycles + 1) + " rising source crossings");
    const double end = rising.back();
    const double begin = rising[rising.size() - 1 - power_cycles];
    double power = 0.0;
    for (const std::string& supply : split_list(required(options, "supply"), "--supply"))
        power += delivered_power(table.trace(supply), vdd, begin, end);
    if (!(power > 0))
        throw Error("supplies deliver no power over the window; check the current columns and their sign");

    lines.whole("hops_locked", locked);
    lines.figure("static_error_ps", worst * 1e12);
    lines.figure("power_mw", power * 1e3, 4);
    return lines.text;
}

// Hop crossing less the source crossing of the same direction nearest to it less the given delay
std::vector<Sample> paired(const Trace& hop, const Trace& source, double level, Edge edge, double delay,
                           double period)
{
    const auto starts = crossings(source, level, edge);
    std::vector<Sample> phase;
    for (double arrival : crossings(hop, level, edge)) {
        const auto next = std::lower_bound(starts.begin(), starts.end(), arrival - delay);
        double nearest = NAN;
        if (next != starts.end())
            nearest = *next;
        if (next != starts.begin() && (std::isnan(nearest) || arrival - delay - *(next - 1) < nearest - arrival + delay))
            nearest = *(next - 1);
        if (!std::isnan(nearest) && std::abs(arrival - delay - nearest) <= period / 2)
            phase.push_back({nearest, arrival - nearest});
    }
    return phase;
}

std::vector<std::string> run_settle(const Options& options)
{
    const Table table = Table::load(required(options, "table"));
    const double vdd = positive(options, "vdd");
    const double level = vdd / 2;
    const double period = positive(options, "period-ps") * 1e-12;
    const double end = table.time().back();
    const auto hops = split_list(required(options, "hop"), "--hop");
    const int settle_hop = count(options, "settle-hop", static_cast<int>(hops.size()));
    if (settle_hop > static_cast<int>(hops.size()))
        throw Error("--settle-hop is past the last hop");

    std::vector<double> step_times;
    for (const std::string& item : split_list(required(options, "step-times-ns"), "--step-times-ns"))
        step_times.push_back(parse_number(item, "--step-times-ns") * 1e-9);
    const std::vector<Segment> steps = segments(step_times, end);
    std::vector<double> step_sizes;
    for (const std::string& item : split_list(required(options, "steps-ps"), "--steps-ps"))
        step_sizes.push_back(parse_number(item, "--steps-ps") * 1e-12);
    if (step_sizes.size() != steps.size())
        throw Error("--steps-ps and --step-times-ns differ in length");

    std::vector<double> pair_delays;
    if (options.count("pair-delays-ps")) {
        for (const std::string& item : split_list(options.at("pair-delays-ps"), "--pair-delays-ps"))
            pair_delays.push_back(parse_number(item, "--pair-delays-ps") * 1e-12);
        if (pair_delays.size() != hops.size())
            throw Error("--pair-delays-ps needs one delay per hop");
    }

    const Trace source = table.trace(required(options, "source"));
    const auto source_edges = all_crossings(source, level);
    Lines lines;
    std::ofstream phase_file;
    if (options.count("phase-out")) {
        phase_file.open(options.at("phase-out"));
        if (!phase_file)
            throw Error("cannot write " + options.at("phase-out"));
        phase_file << "# hop step polarity cycle phi_ps\n";
    }

    // Pair each hop crossing with its cause, as chain does
    std::vector<Trace> far_ends;
    for (const std::string& name : hops)
        far_ends.push_back(table.trace(name));
    const std::vector<double> expected = hop_delays(source, far_ends, level, period);

    int settle = 0;
    for (std::size_t k = 0; k < hops.size(); ++k) {
        const std::string hop = "# hop" + std::to_string(k + 1) + "_";
        const Trace& far_end = far_ends[k];
        const bool inverting = k % 2 == 0;
        const auto pairs = causes(far_end, source, level, inverting, expected[k], period);
        const double delay = mean(last(in_segment(hop_phase(pairs), steps.back()), 2 * final_cycles, "hop delay"));
        const EdgeCount edges = edge_count(source_edges, pairs, delay, period, steps.front().begin, end);
        lines.whole(hop + "source_edges", edges.source);
        lines.whole(hop + "edges", edges.hop);
        lines.figure(hop + "delay_ps", delay * 1e12);

        // Write phi less its final mean, each polarity apart
        // The final phase is written against the source crossing of the hop crossing's own direction in the cause's
        // cycle, a cycle starting at a rising crossing, as the model's phases are compared.
        const PolarPhase phase = polar_phase(pairs);
        const PolarPhase written = pair_delays.empty() ? phase
                                                       : PolarPhase{paired(far_end, source, level, Edge::rising,
                                                                           pair_delays[k], period),
                                                                    paired(far_end, source, level, Edge::falling,
                                                                           pair_delays[k], period)};
        if (phase_file)
            for (std::size_t i = 0; i < steps.size(); ++i)
                for (const bool rise : {true, false}) {
                    const auto values = in_segment(rise ? written.rising : written.falling, steps[i]);
                    const double final_mean = mean(last(values, final_cycles, "phase"));
                    const double own_direction = pair_delays.empty() && inverting ? (rise ? period : -period) / 2 : 0.0;
                    for (std::size_t n = 0; n < values.size(); ++n)
                        phase_file << k + 1 << ' ' << i + 1 << ' ' << (rise ? "rise" : "fall") << ' ' << n << ' '
                                   << (values[n] - final_mean) * 1e12 << '\n';
                    phase_file << "# final_ps " << k + 1 << ' ' << i + 1 << ' ' << (rise ? "rise" : "fall") << ' '
                               << (final_mean + own_direction) * 1e12 << '\n';
                }
        if (static_cast<int>(k) + 1 != settle_hop)
            continue;

        // Settle each step, the whole segment when the hop lost or gained an edge
        for (std::size_t i = 0; i < steps.size(); ++i) {
            const std::string step = "# step" + std::to_string(i + 1) + "_";
            const double rising = step_excursion(phase.rising, steps[i]);
            const double falling = step_excursion(phase.falling, steps[i]);
            const double excursion = std::abs(rising) > std::abs(falling) ? rising : falling;
            if (std::abs(excursion) < 0.5 * std::abs(step_sizes[i]))
                throw Error("step " + std::to_string(i + 1) + " moves hop " + std::to_string(settle_hop) +
                            " by less than half its size; check --step-times-ns");
            int cycles_to_settle = settle_cycles(phase, steps, i);
            if (edges.hop != edges.source)
                cycles_to_settle = static_cast<int>(in_segment(phase.rising, steps[i]).size());
            settle = std::max(settle, cycles_to_settle);
            lines.whole(step + "settle_cycles", cycles_to_settle);
            lines.figure(step + "excursion_ps", excursion * 1e12);
        }
    }
    lines.whole("settle_cycles", settle);
    return lines.text;
}

using PhaseKey = std::tuple<int, int, std::string, int>;

using ResponseKey = std::tuple<int, int, std::string>;

// Phase rows of a settle phase file, and its `# final_ps hop step polarity phi_ps` means where finals is given
std::map<PhaseKey, double> load_phase(const std::string& path, std::map<ResponseKey, double>* finals = nullptr)
{
    std::istringstream text(read_text(path, "phase file"));
    std::map<PhaseKey, double> rows;
    std::string line;
    int row = 0;
    while (std::getline(text, line)) {
        ++row;
        if (finals && line.compare(0, 11, "# final_ps ") == 0) {
            std::istringstream words(line.substr(11));
            std::string hop, step, polarity, value, extra;
            words >> hop >> step >> polarity >> value;
            if (value.empty() || (words >> extra) || (polarity != "rise" && polarity != "fall"))
                throw Error(path + ": row " + std::to_string(row) + " is not `# final_ps hop step polarity phi_ps`");
            const std::string where = path + " row " + std::to_string(row);
            const ResponseKey key{static_cast<int>(parse_number(hop, where)),
                                  static_cast<int>(parse_number(step, where)), polarity};
            if (!finals->emplace(key, parse_number(value, where)).second)
                throw Error(where + " repeats the final mean of a response");
            continue;
        }
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        std::string hop, step, polarity, cycle, value, extra;
        words >> hop >> step >> polarity >> cycle >> value;
        if (value.empty() || (words >> extra) || (polarity != "rise" && polarity != "fall"))
            throw Error(path + ": row " + std::to_string(row) + " is not `hop step polarity cycle phi_ps`");
        const std::string where = path + " row " + std::to_string(row);
        rows[{static_cast<int>(parse_number(hop, where)), static_cast<int>(parse_number(step, where)), polarity,
              static_cast<int>(parse_number(cycle, where))}] = parse_number(value, where);
    }
    if (rows.empty())
        throw Error(path + " holds no phase row");
    return rows;
}

// Add each response's final mean back to its rows
std::map<PhaseKey, double> absolute_phase(const std::string& path)
{
    std::map<ResponseKey, double> finals;
    std::map<PhaseKey, double> rows = load_phase(path, &finals);
    for (auto& [key, value] : rows) {
        const auto final_mean = finals.find({std::get<0>(key), std::get<1>(key), std::get<2>(key)});
        if (final_mean == finals.end())
            throw Error(path + " has no final mean for hop " + std::to_string(std::get<0>(key)) + " step " +
                        std::to_string(std::get<1>(key)) + " " + std::get<2>(key));
        value += final_mean->second;
    }
    return rows;
}

std::vector<std::string> run_stepdiff(const Options& options)
{
    const bool absolute = options.count("absolute") > 0;
    const auto first = absolute ? absolute_phase(required(options, "first")) : load_phase(required(options, "first"));
    const auto second =
        absolute ? absolute_phase(required(options, "second")) : load_phase(required(options, "second"));
    const double step = number(options, "step-ps");
    if (step == 0)
        throw Error("--step-ps must not be zero");

    // Both files must hold the same responses
    auto responses = [](const std::map<PhaseKey, double>& rows) {
        std::set<ResponseKey> kept;
        for (const auto& [key, value] : rows)
            kept.insert({std::get<0>(key), std::get<1>(key), std::get<2>(key)});
        return kept;
    };
    if (responses(first) != responses(second))
        throw Error("the two phase files hold different hops, steps or polarities");

    double worst = 0.0;
    int compared = 0;
    PhaseKey where{};
    std::map<int, double> hop_worst;
    for (const auto& [key, value] : first) {
        const auto other = second.find(key);
        if (other == second.end())
            continue;
        ++compared;
        const double difference = value - other->second;
        hop_worst[std::get<0>(key)] = std::max(hop_worst[std::get<0>(key)], std::abs(difference));
        if (std::abs(difference) >= std::abs(worst)) {
            worst = difference;
            where = key;
        }
    }
    if (compared == 0)
        throw Error("the two phase files share no row");

    Lines lines;
    lines.whole("# rows_compared", compared);
    for (const auto& [hop, value] : hop_worst)
        lines.figure("# hop" + std::to_string(hop) + "_worst_ps", value);
    lines.figure("# worst_difference_ps", worst);
    lines.whole("# worst_hop", std::get<0>(where));
    lines.whole("# worst_step", std::get<1>(where));
    lines.text.push_back("# worst_polarity " + std::get<2>(where));
    lines.whole("# worst_cycle", std::get<3>(where));
    lines.figure("stepdiff_ps", std::abs(worst));
    lines.figure("stepdiff_pct", std::abs(worst) / std::abs(step) * 100, 2);
    return lines.text;
}

// Static error of each hop from the `# hopK_static_error_ps = V` lines of a reference output
std::vector<double> hop_static_errors(const std::string& path)
{
    const std::string prefix = "# hop";
    const std::string suffix = "_static_error_ps";
    std::map<int, double> errors;
    std::istringstream lines(read_text(path, "reference output"));
    for (std::string line; std::getline(lines, line);) {
        const auto end = line.find(suffix);
        if (line.compare(0, prefix.size(), prefix) != 0 || end == std::string::npos)
            continue;
        const std::string where = path + ": " + line;
        const double hop = parse_number(line.substr(prefix.size(), end - prefix.size()), where);
        std::istringstream rest(line.substr(end + suffix.size()));
        std::string equals, value, extra;
        rest >> equals >> value;
        if (hop < 1 || hop != std::floor(hop) || equals != "=" || value.empty() || (rest >> extra))
            throw Error(where + " is not `# hopK_static_error_ps = V`");
        if (!errors.emplace(static_cast<int>(hop), parse_number(value, where)).second)
            throw Error(where + " repeats hop " + std::to_string(static_cast<int>(hop)));
    }
    if (errors.empty())
        throw Error(path + " has no hop static error");
    std::vector<double> values;
    for (const auto& [hop, value] : errors) {
        if (hop != static_cast<int>(values.size()) + 1)
            throw Error(path + " has no static error for hop " + std::to_string(values.size() + 1));
        values.push_back(value);
    }
    return values;
}

std::vector<std::string> run_mismatch(const Options& options)
{
    const auto hops = hop_static_errors(required(options, "reference"));
    const auto seeds = load_values(required(options, "values"));
    if (seeds.size() < least_seeds)
        throw Error(required(options, "values") + " holds " + std::to_string(seeds.size()) + " seeds, " +
                    std::to_string(least_seeds) + " needed");
    const SeedStatistics statistics = seed_statistics(seeds);

    // Keep the hop of largest magnitude, the first on a tie
    std::size_t worst = 0;
    for (std::size_t k = 1; k < hops.size(); ++k)
        if (std::abs(hops[k]) > std::abs(hops[worst]))
            worst = k;

    Lines lines;
    lines.whole("# seeds", static_cast<long>(seeds.size()));
    lines.whole("# worst_hop", static_cast<long>(worst + 1));
    lines.figure("# worst_static_error_ps", hops[worst]);
    lines.figure("offset_mean_ps", statistics.mean);
    lines.figure("offset_sigma_ps", statistics.sigma);
    lines.figure("static_error_3sigma_ps", std::abs(hops[worst]) + 3 * statistics.sigma);
    return lines.text;
}

}  // namespace

bool is_split_command(const std::string& command)
{
    return split_options.count(command) > 0;
}

int run_split(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    return print_lines(out, err, [&] {
        const Options options = parse_options(arguments, split_options.at(arguments.front()), {"absolute"});
        const std::string& command = arguments.front();
        if (command == "standin")
            return run_standin(options);
        if (command == "state")
            return run_state(options);
        if (command == "reference")
            return run_reference(options);
        if (command == "settle")
            return run_settle(options);
        if (command == "stepdiff")
            return run_stepdiff(options);
        return run_mismatch(options);
    });
}

}  // namespace meas
