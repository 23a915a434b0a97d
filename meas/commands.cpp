// crasurf-meas commands
#include "commands.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <map>
#include <set>

#include "blocks.hpp"
#include "codes.hpp"
#include "measure.hpp"
#include "options.hpp"
#include "split.hpp"
#include "agreement.hpp"
#include "sinefit.hpp"
#include "stagebench.hpp"
#include "surf.hpp"
#include "noise.hpp"
#include "swing.hpp"
#include "table.hpp"
#include "window.hpp"

namespace meas {

const char* const help_text = R"(usage: crasurf-meas COMMAND --option value ...

Measures an ngspice table written by wrdata with wr_singlescale and wr_vecnames set.
Every time is a crossing of vdd/2, interpolated linearly between samples. A column is
named as in the table header (v(xs1.sout), i(vdd)). v(node) also finds node, and
i(source) also finds source#branch. Lists are comma separated. Figures are printed
as `name = number`, and detail lines start with `#`. A missing file or column, a
number that can't be read, too few edges or an empty window print an error and exit
with status 2, and then no figure is printed.

Commands:
  chain      hop phases, settling, detector error, lock, power of a chain run
  grid       edge-grid residual of one signal, per polarity, worse kept
  sinefit    sine of one signal's edge deviations at a given frequency, per polarity
  power      average power delivered by supply sources over whole source cycles
  detector   detector error and decisions of one stage
  edges      list the crossings of one signal
  line       figures of the delay line code table
  pick       code at the detector null, by the logic's rule
  gcurve     surfing curve figures from the swept cycles
  gcycles    s and g of every cycle of the surfing sweep
  linewave   delays, tau_c and power of one delay line run
  stage      sout lag and s, g, D of a free-running stage
  div        divide ratio, enable timing and power of the divider run
  pdsweep    offset and decision of every cycle of a detector sweep
  flip       offset at which the detector decision changes
  seeds      offset statistics over the mismatch seeds
  swing      20 to 80% edge times and levels against the rails
  help       print this text

Options of every command but line, pick, gcurve, flip and seeds:
  --table FILE        wrdata table (required)
  --vdd V             supply in volts, the crossing level is vdd/2 (required)

chain (every option required unless marked optional):
  --period-ps T       clock period
  --source COL        source at the chain input, the phase reference
  --hop COLS          far end of each hop, hop 1 first
  --stage-in COLS     input of each stage (hop 0 end, hop 1 end, ...)
  --win COLS          window node of each stage (v(xs1.win), ...)
  --sout COLS         surfing inverter output of each stage
  --winc COLS         detector clock of each stage
  --late COLS         detector output of each stage
  --sample-en COLS    detector enable of each stage
  --supply COLS       supply source currents, summed (i(vdd))
  --step-times-ns TS  times of the source phase steps, each starts a segment
  --s-lo PS, --s-hi PS  surfing interval of the arrival s, one value or one per hop
  --steps-ps DS       optional, size of each step; the settling hop must move
                      by half of it at least, or the step times are taken as wrong
  --settle-hop K      optional, hop whose settling is reported (default the last)
  --latch-delay-ps D  optional, late is read D after the winc edge (default T/2)
  --cycles N          optional, source cycles averaged for power (default 8)
 prints hops_locked, settle_cycles, static_error_ps, power_mw, prestep_drift_ps,
 prestep_offset_ps, prestep_settled.
 Segments run from each step to the next step or the end of the table. Each hop
 crossing is paired with the source crossing that caused it. Every stage
 inverts, so the cause of a rising crossing at an odd hop is a falling one. The
 delay of the source to hop 1 and of every stage is timed over the 16 cycles
 that end a period before the end of the table, from each crossing back to the
 latest causing crossing before it, which holds while each delays by less than
 a period. Their sum gives hop k its delay L, and the cause of a crossing at hop
 k is then the causing source crossing from L - T/2 to L + T/2 before it. A
 crossing with no such source crossing (a start-up pulse) is left out. Phase phi(k, n) is the crossing less its cause,
 rising and falling crossings apart, and belongs to the segment of its cause.
 hopK_delay_ps is the mean phi over the last 16 cycles.
 The source's crossings from the first step on whose hop crossing is due T/4
 before the end are counted at every hop, against the hop crossings that they
 caused.
 settle_cycles counts the cycles of a segment up to the last one more than 2 ps
 from its own polarity's mean over the last 16 cycles, the worse polarity and
 step kept, and the whole segment when the settling hop has lost or gained an
 edge against the source. e(n) is the sout rising crossing less the nearest winc rising crossing
 within T/2. static_error_ps is the mean e over the last 16 cycles of a segment
 with the largest magnitude over hops and segments, sign kept. A hop is locked
 when all of these hold:
   its crossings from the first step on match the source's, shifted by its delay
   e moves by 1 ps pk-pk at most over the last 20 cycles of each segment
   the mean arrival s (stage input less the window crossing of the same
   direction) over the last 16 cycles of each segment and polarity lies in
   [s-lo, s-hi]
   every decision from the first step on with |e| over 1 ps has the sign of e
 A decision is a winc rising crossing with sample_en above vdd/2, and late is
 read latch-delay later. power_mw is the power delivered over the last N whole
 source cycles, in mW. prestep_drift_ps is the settling hop's phi pk-pk over the
 8 cycles before the first step, the worse polarity kept, and prestep_settled
 is 1 when that is 0.2 ps at most. prestep_offset_ps is the mean phi over those
 cycles less its final mean after the last step, the larger polarity kept.

grid:
  --signal COL        signal to measure (required)
  --from-ns T0        ignore crossings before T0 (default the table start)
  --to-ns T1          ignore crossings after T1 (default the table end)
  --name NAME         name of the printed figure (default out_pp_ps)
 Fits t = t0 + n T to the rising crossings and separately to the falling ones,
 and prints the worse residual pk-pk in ps, so a duty error is not counted.

power:
  --supply COLS       supply source currents, summed (required)
  --source COL        clock whose rising crossings set the cycles (required)
  --cycles N          number of whole cycles at the end (default 8)
  --name NAME         name of the printed figure (default power_mw)

detector:
  --sout COL, --winc COL  surfing output and detector clock (required)
  --period-ps T       clock period (required)
  --late COL, --sample-en COL  optional, adds the decision counts
  --latch-delay-ps D  late is read D after the winc edge (default T/2)
  --from-ns T0        start of the measured segment (default the table start)
 prints static_error_ps (mean e, last 16 cycles), error_pp_ps (last 20 cycles)
 and, with late and sample_en, decisions and wrong_decisions.

edges:
  --signal COL        signal (required)
  --edge DIR          rising, falling or both (default both)
 prints one line per crossing: direction and time in seconds.

line:
  --table FILE        line_codes.dat of the delay line bench (required)
 The table holds one row per code, `band fine d_rise_ps d_fall_ps tauc_ps
 power_uw clock_ps`, under that header line. Every band must have fine 0 and 31,
 and band 3 must have fine 15 and 16. It prints d_min_ps (slower polarity at band 0
 fine 0), d_max_ps (faster polarity at band 7 fine 31), step_max_ps and
 step_min_ps (largest and smallest one-unit step of either polarity over the fine
 codes measured next to each other), step_mid_ps (mean step from band 3 fine 15
 to 16), band_overlap_ps (least D(b, 31) - D(b+1, 0) over adjacent bands and both
 polarities), rise_fall_skew_ps (largest |d_rise - d_fall|), tauc_ratio_min and
 tauc_ratio_max (2 tauc / (d_rise + d_fall)), power_null_uw with its
 power_null_band and power_null_fine (the 250 ps code whose mean delay is nearest
 0.86 of 125 ps, the first in band and fine order on a tie) and
 codes_below_4ghz (codes measured with a clock slower than 250 ps).

pick (every option required unless marked optional):
  --table FILE        line_codes.dat of the delay line bench
  --period-ps T       clock period
  --offset-ps O       detector offset
  --cell-units U      units of one coarse cell, 16 or 24
  --figures           optional flag, prints pick_band, pick_fine, pick_error_ps
 The predicted detector error is e(b, f) = T/2 - D_fall(b, f) - tau_c(b, f), with
 D_fall and tau_c linear in fine between the measured codes of band b. The
 detector reads late when e > O. The search starts at band 0 fine 0 and moves up
 4 units at a time. A move past fine 29 goes to the next band at equal load
 (band b fine f + 4 becomes band b+1 fine f + 4 - U), and band 7 ends at fine 31.
 The search stops at the first position that reads early, and fails if band 7
 fine 31 still reads late. Acquisition then steps one code at a time, up while
 late, with the logic's hops (from fine 29 up to band b+1 fine 30 - U, from fine
 2 down to band b-1 fine U + 1), until the fourth reversal. The code is the one
 of its last two codes with the smaller |e - O|, the lower on a tie, so it can lie
 across a hop from the band where the search stopped. The command fails, as the
 logic sets out_of_range, when a step is asked past band 0 fine 0 or band 7 fine
 31, when acquisition ends within two steps of either, or after 48 steps without
 four reversals. Without --figures the first line is `BAND FINE ERROR_PS` for a
 script, and details follow as `#` lines.

gcurve (every option required unless marked optional):
  --cycles FILE       g_cycles.dat of the surfing bench, rows of
                      `cycle s_rise g_rise s_fall g_fall` in ps, rise and fall
                      naming the sout edge, s rising row by row
  --s-min PS, --s-max PS, --s-step PS  grid of the resampled curve
  --g-op PS           operating point g (D/6)
  --d-ps D            line delay D, the base of window_pct
  --curve-out FILE    optional, writes `# s_ps g_rise_ps g_fall_ps` on the grid,
                      also when a figure then fails
 g is resampled linearly onto the grid and g' is a central difference (one-sided
 at the ends). gslope_op_rise and gslope_op_fall are g' where each polarity first
 reaches g-op, gslope_op the larger, and s_op_ps the mean of their two s. The
 surfing interval [s_lo_ps, s_hi_ps] is where the larger g' of the two
 polarities stays at or under 0.5 around s_op, its ends interpolated between
 grid points. g_lo_ps is the larger g at s_lo and g_hi_ps the smaller g at s_hi,
 window_ps = g_hi - g_lo and window_pct = 100 window_ps / D. window_rise_ps and
 window_fall_ps are the same window of each polarity over its own interval.
 weak_ps is the larger g at s-min less s-min. The command fails when g never
 reaches g-op, when g' is over 0.5 at the operating point, when the interval
 runs past an end of the grid, or when g' of either polarity is under 0.9 at
 s-min (the sweep does not reach the weak path alone).

gcycles:
  --cycles N          swept cycles, one edge of each kind per node each (required)
  --stop-ps S         end time of the run (required)
 The table holds v(in), v(win) and v(sout) and may be written without
 wr_singlescale and wr_vecnames, one time column per vector, in that order.
 Prints one row per cycle, `cycle s_rise g_rise s_fall g_fall` in ps. The n-th
 crossings are paired: s_rise = in falling less win falling, g_rise = sout rising
 less win falling, s_fall = in rising less win rising, g_fall = sout falling less
 win rising. It fails when the run ends more than 1 ps before S or when a node
 has a crossing count other than N.

linewave:
  --period-ps T       clock period (required)
 The table holds v(in), v(xdut.n1) to v(xdut.n5), v(win), v(winc) and i(vline)
 up to 3.8 T at least. An edge of in is followed through n1..n5 to win, each
 node's next crossing of the opposite direction. d_rise_ps starts at the first
 rising in after 2.4 T, d_fall_ps at the first falling in after 2 T, and tauc_ps
 runs from that falling win to the next rising winc. The line is settled when
 d_rise moves by 0.2 ps at most from the edge after 1.4 T. power_uw is
 -vdd times i(vline) integrated over the steps that start in the last 2 T,
 divided by 2 T. Prints settled = 1 and the four figures, or settled = 0 alone
 when an edge is lost or the delay still moves.

stage:
  --from-ps T0        ignore crossings before T0 (required)
  --stop-ps S         end time of the run (required)
 The table holds v(in), v(xs1.sout) and v(xs1.win), named or one time column per
 vector in that order. in and sout must have the same edge count after T0, 38
 at least. Every sout edge is paired with the last input edge of the other
 direction before it, the nearest window edge of the other direction, and the
 last earlier sout edge of the window's direction, which must not come after
 the window edge (the edge is skipped otherwise). For rise and fall, naming the
 sout edge, it prints the mean lag (sout less input) and its pk-pk, s (input
 less window), g (sout less window) and D (window less the earlier sout), in ps,
 after stage_in_edges and stage_sout_edges. It fails when a polarity has no
 paired edge.

div:
  --period-ps T       clock period (required)
  --settle-ps S       edges before S are ignored (required)
 The table holds v(sout), v(clk_logic), v(sample_en), v(winc), i(vdv) and
 i(vpd). Every edge is the first crossing of its kind after its reference time.
 The cycle is an eighth of sout rising 1 to 9 after S. div_ratio and
 en_period_cycles are clk_logic rising 1 to 2 and sample_en rising 1 to 2 after
 S, and en_width_cycles is sample_en rising to the falling after it, all in
 cycles. clk_to_en_ps is sample_en rising less the sout falling after T before
 it, gap_before_ps and gap_after_ps are the winc rising after sample_en rising
 less sample_en rising and sample_en falling less that winc edge, gap_ps is the
 smaller, and winc_low_margin_ps is sample_en rising less the winc falling after
 T before it. logic_to_fire_cycles runs from the clk_logic rising after 8 T
 before sample_en rising to the winc edge. div_power_uw and pd_power_uw are -vdd
 times the mean of i(vdv) and i(vpd) between the two clk_logic edges.

pdsweep:
  --log FILE          ngspice log with `cycle t_data t_winc late` lines (instead of --table)
  --cycles N          cycles expected after the first one (required)
 Prints one row per cycle but the first, `offset late`, offset = t_data - t_winc
 in ps to 0.001 ps and late = 1 when the late sample is above vdd/2.

flip:
  --pairs FILE        rows of `offset late` from pdsweep (required)
 flip_ps is the midpoint of the two neighbouring offsets where late changes.
 It fails unless late changes exactly once.

seeds:
  --values FILE       one offset a row in ps, one row per seed (required)
 Prints offset_mean_ps, offset_sigma_ps (sample deviation, two seeds at least)
 and offset_worst_ps (the largest magnitude, sign kept, the first on a tie).
)";

namespace {

// Options that take no value
const std::set<std::string> flags = {"figures"};

std::vector<double> numbers(const Options& options, const std::string& key)
{
    std::vector<double> values;
    for (const std::string& item : split_list(required(options, key), "--" + key))
        values.push_back(parse_number(item, "--" + key));
    return values;
}

int count_option(const Options& options, const std::string& key, int fallback)
{
    const double value = number_or(options, key, fallback);
    if (value < 1 || value != std::floor(value))
        throw Error("--" + key + " must be a positive whole number");
    return static_cast<int>(value);
}

double positive(double value, const std::string& what)
{
    if (!(value > 0))
        throw Error(what + " must be positive");
    return value;
}

// Figures are held until every measurement has passed
struct Report {
    std::vector<std::string> lines;

    void figure(const std::string& name, double value, int digits = 3)
    {
        char text[64];
        std::snprintf(text, sizeof text, "%.*f", digits, value);
        lines.push_back(name + " = " + text);
    }
    void count(const std::string& name, long value) { lines.push_back(name + " = " + std::to_string(value)); }
    void detail(const std::string& name, double value, int digits = 3) { figure("# " + name, value, digits); }
    void detail_count(const std::string& name, long value) { count("# " + name, value); }
};

struct Common {
    Table table;
    double vdd;
    double level;
};

Common load_common(const Options& options)
{
    Table table = Table::load(required(options, "table"));
    const double vdd = positive(number(options, "vdd"), "--vdd");
    return {std::move(table), vdd, vdd / 2};
}

Report grid_command(const Options& options)
{
    const Common common = load_common(options);
    const Trace signal = common.table.trace(required(options, "signal"));
    const double begin = number_or(options, "from-ns", common.table.time().front() * 1e9) * 1e-9;
    const double end = number_or(options, "to-ns", common.table.time().back() * 1e9) * 1e-9;

    // Fit each polarity on its own
    const auto rising = in_window(crossings(signal, common.level, Edge::rising), begin, end);
    const auto falling = in_window(crossings(signal, common.level, Edge::falling), begin, end);
    const double rising_pp = grid_residual(rising);
    const double falling_pp = grid_residual(falling);

    Report report;
    report.detail_count("rising_edges", rising.size());
    report.detail_count("falling_edges", falling.size());
    report.detail("rising_pp_ps", rising_pp * 1e12);
    report.detail("falling_pp_ps", falling_pp * 1e12);
    report.figure(options.count("name") ? options.at("name") : "out_pp_ps", std::max(rising_pp, falling_pp) * 1e12);
    return report;
}

// Power over the last whole cycles of the clock, every listed supply summed
double supply_power(const Table& table, const std::vector<std::string>& supplies, double vdd,
                    const std::vector<double>& clock_rising, int cycles, Report& report)
{
    if (clock_rising.size() < static_cast<std::size_t>(cycles) + 1)
        throw Error("power needs " + std::to_string(cycles + 1) + " rising source crossings, got " +
                    std::to_string(clock_rising.size()));
    const double end = clock_rising.back();
    const double begin = clock_rising[clock_rising.size() - 1 - cycles];

    double total = 0.0;
    for (const std::string& supply : supplies) {
        const double power = delivered_power(table.trace(supply), vdd, begin, end);
        report.detail("power_mw " + supply, power * 1e3, 4);
        total += power;
    }
    if (!(total > 0))
        throw Error("supplies deliver no power over the window; check the current columns and their sign");
    return total;
}

Report power_command(const Options& options)
{
    const Common common = load_common(options);
    const auto supplies = split_list(required(options, "supply"), "--supply");
    const int cycles = count_option(options, "cycles", 8);
    const auto clock = crossings(common.table.trace(required(options, "source")), common.level, Edge::rising);

    Report report;
    const double power = supply_power(common.table, supplies, common.vdd, clock, cycles, report);
    report.figure(options.count("name") ? options.at("name") : "power_mw", power * 1e3, 4);
    return report;
}

Report detector_command(const Options& options)
{
    const Common common = load_common(options);
    const double period = positive(number(options, "period-ps"), "--period-ps") * 1e-12;
    const double begin = number_or(options, "from-ns", common.table.time().front() * 1e9) * 1e-9;
    const std::vector<Segment> span = segments({begin}, common.table.time().back());

    // Match every sout rising edge to its winc edge
    const auto winc = crossings(common.table.trace(required(options, "winc")), common.level, Edge::rising);
    const auto sout = crossings(common.table.trace(required(options, "sout")), common.level, Edge::rising);
    const auto error = detector_error(sout, winc, period);

    Report report;
    report.figure("static_error_ps", static_error(error, span) * 1e12);
    report.figure("error_pp_ps", error_spread(error, span) * 1e12);

    // Check the decisions when the detector output is given
    if (options.count("late") || options.count("sample-en")) {
        const double delay = number_or(options, "latch-delay-ps", period / 2 * 1e12) * 1e-12;
        auto latched = decisions(in_window(winc, begin, common.table.time().back()),
                                 common.table.trace(required(options, "sample-en")),
                                 common.table.trace(required(options, "late")), common.level, delay);
        if (latched.empty())
            throw Error("no detector decision in the measured segment");
        report.count("decisions", latched.size());
        report.count("wrong_decisions", wrong_decisions(latched, error, period));
    }
    return report;
}

Report edges_command(const Options& options, std::vector<std::string>& listing)
{
    const Common common = load_common(options);
    const Trace signal = common.table.trace(required(options, "signal"));
    const std::string direction = options.count("edge") ? options.at("edge") : "both";
    if (direction != "rising" && direction != "falling" && direction != "both")
        throw Error("--edge must be rising, falling or both");

    // List in time order, each line named by its direction
    std::vector<std::pair<double, std::string>> edges;
    if (direction != "falling")
        for (double edge : crossings(signal, common.level, Edge::rising))
            edges.push_back({edge, "rising"});
    if (direction != "rising")
        for (double edge : crossings(signal, common.level, Edge::falling))
            edges.push_back({edge, "falling"});
    if (edges.empty())
        throw Error("no crossing of vdd/2 in " + required(options, "signal"));
    std::sort(edges.begin(), edges.end());
    for (const auto& [time, name] : edges) {
        char text[64];
        std::snprintf(text, sizeof text, "%.12e", time);
        listing.push_back(name + " " + text);
    }
    return {};
}

// One list per hop, every list the same length
std::vector<std::string> hop_list(const Options& options, const std::string& key, std::size_t hops)
{
    auto list = split_list(required(options, key), "--" + key);
    if (list.size() != hops)
        throw Error("--" + key + " names " + std::to_string(list.size()) + " columns for " +
                    std::to_string(hops) + " hops");
    return list;
}

std::vector<double> per_hop(const Options& options, const std::string& key, std::size_t hops)
{
    auto values = numbers(options, key);
    if (values.size() == 1)
        values.assign(hops, values.front());
    if (values.size() != hops)
        throw Error("--" + key + " needs one value or one per hop");
    return values;
}

Report chain_command(const Options& options)
{
    const Common common = load_common(options);
    const Table& table = common.table;
    const double level = common.level;
    const double period = positive(number(options, "period-ps"), "--period-ps") * 1e-12;
    const double end = table.time().back();

    // Read the hop lists
    const auto hops = split_list(required(options, "hop"), "--hop");
    const std::size_t count = hops.size();
    const auto inputs = hop_list(options, "stage-in", count);
    const auto windows = hop_list(options, "win", count);
    const auto souts = hop_list(options, "sout", count);
    const auto wincs = hop_list(options, "winc", count);
    const auto lates = hop_list(options, "late", count);
    const auto enables = hop_list(options, "sample-en", count);
    const auto s_low = per_hop(options, "s-lo", count);
    const auto s_high = per_hop(options, "s-hi", count);
    const auto supplies = split_list(required(options, "supply"), "--supply");
    const int settle_hop = count_option(options, "settle-hop", static_cast<int>(count));
    if (settle_hop > static_cast<int>(count))
        throw Error("--settle-hop is past the last hop");
    const double latch_delay = number_or(options, "latch-delay-ps", period / 2 * 1e12) * 1e-12;
    const int cycles = count_option(options, "cycles", 8);

    // Split the run at the steps
    std::vector<double> step_times = numbers(options, "step-times-ns");
    for (double& time : step_times)
        time *= 1e-9;
    const std::vector<Segment> steps = segments(step_times, end);
    std::vector<double> step_sizes;
    if (options.count("steps-ps")) {
        step_sizes = numbers(options, "steps-ps");
        if (step_sizes.size() != steps.size())
            throw Error("--steps-ps and --step-times-ns differ in length");
    }

    const Trace source = table.trace(required(options, "source"));
    const auto source_edges = all_crossings(source, level);
    std::vector<Trace> far_ends;
    for (const std::string& name : hops)
        far_ends.push_back(table.trace(name));

    // Time every hop link by link over the last cycles, then pair each hop crossing with its cause
    const std::vector<double> expected = hop_delays(source, far_ends, level, period);
    std::vector<std::vector<Cause>> pairs;
    for (std::size_t k = 0; k < count; ++k)
        pairs.push_back(causes(far_ends[k], source, level, k % 2 == 0, expected[k], period));

    Report report;
    int locked = 0;
    double worst_static = 0.0;
    std::vector<EdgeCount> edge_counts;

    for (std::size_t k = 0; k < count; ++k) {
        const std::string hop = "hop" + std::to_string(k + 1) + "_";

        // Compare edge counts over the crossings caused from the first step on
        const double delay = mean(last(in_segment(hop_phase(pairs[k]), steps.back()), 2 * final_cycles, "hop delay"));
        const EdgeCount edges = edge_count(source_edges, pairs[k], delay, period, steps.front().begin, end);
        edge_counts.push_back(edges);

        // Measure e and its spread
        const auto winc = crossings(table.trace(wincs[k]), level, Edge::rising);
        const auto error = detector_error(crossings(table.trace(souts[k]), level, Edge::rising), winc, period);
        const double static_value = static_error(error, steps);
        const double spread = error_spread(error, steps);

        // Place the operating point in the surfing interval
        const Trace input = table.trace(inputs[k]);
        const Trace window_node = table.trace(windows[k]);
        const Range operating = operating_range(
            {arrival(crossings(input, level, Edge::rising), crossings(window_node, level, Edge::rising), period),
             arrival(crossings(input, level, Edge::falling), crossings(window_node, level, Edge::falling), period)},
            steps);

        // Check every decision from the first step on
        const auto latched = decisions(in_window(winc, steps.front().begin, end), table.trace(enables[k]),
                                       table.trace(lates[k]), level, latch_delay);
        if (latched.empty())
            throw Error("no detector decision at hop " + std::to_string(k + 1));
        const int wrong = wrong_decisions(latched, error, period);

        const LockCheck check{edges, spread, operating, wrong};
        const bool hop_locked = check.locked({s_low[k] * 1e-12, s_high[k] * 1e-12});
        locked += hop_locked;
        if (k == 0 || std::abs(static_value) > std::abs(worst_static))
            worst_static = static_value;

        report.detail_count(hop + "source_edges", edges.source);
        report.detail_count(hop + "edges", edges.hop);
        report.detail(hop + "delay_ps", delay * 1e12);
        report.detail(hop + "static_error_ps", static_value * 1e12);
        report.detail(hop + "error_pp_ps", spread * 1e12);
        report.detail(hop + "s_low_ps", operating.low * 1e12);
        report.detail(hop + "s_high_ps", operating.high * 1e12);
        report.detail_count(hop + "decisions", latched.size());
        report.detail_count(hop + "wrong_decisions", wrong);
        report.detail_count(hop + "locked", hop_locked);
    }

    // Measure settling of the chosen hop after every step, each polarity against its own mean
    const PolarPhase phase = polar_phase(pairs[settle_hop - 1]);
    const Prestep before = prestep(phase, steps, period);
    report.detail_count("prestep_cycles", prestep_cycles);
    int settle = 0;
    for (std::size_t i = 0; i < steps.size(); ++i) {
        const std::string step = "step" + std::to_string(i + 1) + "_";
        const int cycles_to_settle = settle_cycles(phase, steps, i);
        const double rising = step_excursion(phase.rising, steps[i]);
        const double falling = step_excursion(phase.falling, steps[i]);
        const double excursion = std::abs(rising) > std::abs(falling) ? rising : falling;
        if (!step_sizes.empty() && std::abs(excursion) < 0.5 * std::abs(step_sizes[i]) * 1e-12)
            throw Error("step " + std::to_string(i + 1) + " moves hop " + std::to_string(settle_hop) +
                        " by less than half its size; check --step-times-ns");
        settle = std::max(settle, cycles_to_settle);
        report.detail_count(step + "settle_cycles", cycles_to_settle);

        // Count a segment as never settled when the hop has lost or gained an edge, since its phase is then a whole
        // half period off the source however still it is
        const EdgeCount& settle_edges = edge_counts[settle_hop - 1];
        if (settle_edges.hop != settle_edges.source)
            settle = std::max(settle, static_cast<int>(in_segment(phase.rising, steps[i]).size()));
        report.detail(step + "excursion_ps", excursion * 1e12);
        report.detail_count(step + "cycles", in_segment(phase.rising, steps[i]).size());
    }

    // Average the supplies over the last whole source cycles
    const double power = supply_power(table, supplies, common.vdd, crossings(source, level, Edge::rising),
                                      cycles, report);

    report.count("hops_locked", locked);
    report.count("settle_cycles", settle);
    report.figure("static_error_ps", worst_static * 1e12);
    report.figure("power_mw", power * 1e3, 4);
    report.figure("prestep_drift_ps", before.drift * 1e12);
    report.figure("prestep_offset_ps", before.offset * 1e12);
    report.count("prestep_settled", before.drift <= prestep_tolerance);
    return report;
}

Report line_command(const Options& options)
{
    const LineTable table = LineTable::load(required(options, "table"));
    const LineFigures figures = line_figures(table);

    Report report;
    report.detail_count("codes", table.codes().size());
    report.figure("d_min_ps", figures.d_min, 2);
    report.figure("d_max_ps", figures.d_max, 2);
    report.figure("step_max_ps", figures.step_max);
    report.figure("step_min_ps", figures.step_min);
    report.figure("step_mid_ps", figures.step_mid);
    report.figure("band_overlap_ps", figures.band_overlap, 2);
    report.figure("rise_fall_skew_ps", figures.skew, 2);
    report.figure("tauc_ratio_min", figures.tauc_ratio_min);
    report.figure("tauc_ratio_max", figures.tauc_ratio_max);
    report.figure("power_null_uw", figures.power_null, 1);
    report.count("power_null_band", figures.power_null_band);
    report.count("power_null_fine", figures.power_null_fine);
    report.count("codes_below_4ghz", figures.codes_below_4ghz);
    return report;
}

Report pick_command(const Options& options, std::vector<std::string>& listing)
{
    const LineTable table = LineTable::load(required(options, "table"));
    const double cell_units = number(options, "cell-units");
    if (cell_units != 16 && cell_units != 24)
        throw Error("--cell-units must be 16 or 24");
    const PickRule rule{positive(number(options, "period-ps"), "--period-ps"), number(options, "offset-ps"),
                        static_cast<int>(cell_units)};
    const Pick pick = pick_code(table, rule);

    Report report;
    const SearchStep& stop = pick.search.back();
    report.detail_count("search_positions", pick.search.size());
    report.detail_count("search_stop_band", stop.band);
    report.detail_count("search_stop_fine", stop.fine);
    report.detail("search_stop_error_ps", stop.error);
    report.detail_count("band_hop", pick.hopped);
    report.detail("offset_ps", rule.offset);
    report.detail("error_from_null_ps", pick.error - rule.offset);

    // Put the plain line first so that a script can read it alone
    if (options.count("figures")) {
        report.count("pick_band", pick.band);
        report.count("pick_fine", pick.fine);
        report.figure("pick_error_ps", pick.error);
    } else {
        char text[64];
        std::snprintf(text, sizeof text, "%d %d %.3f", pick.band, pick.fine, pick.error);
        listing.push_back(text);
    }
    return report;
}

Report gcurve_command(const Options& options)
{
    const std::vector<SurfCycle> cycles = load_cycles(required(options, "cycles"));
    const SurfGrid grid{number(options, "s-min"), number(options, "s-max"),
                        positive(number(options, "s-step"), "--s-step")};
    const double g_op = number(options, "g-op");
    const double d = positive(number(options, "d-ps"), "--d-ps");

    // Write the curve before the figures, since a failing figure is when it is needed most
    const SurfCurve curve = resample(cycles, grid);
    if (options.count("curve-out"))
        write_curve(curve, options.at("curve-out"));
    const SurfFigures figures = surf_figures(curve, g_op);

    Report report;
    report.detail_count("cycles", cycles.size());
    report.detail_count("grid_points", grid.points());
    report.figure("gslope_op_rise", figures.slope_rise);
    report.figure("gslope_op_fall", figures.slope_fall);
    report.figure("gslope_op", std::max(figures.slope_rise, figures.slope_fall));
    report.figure("s_op_ps", figures.s_op, 2);
    report.figure("s_lo_ps", figures.s_low, 2);
    report.figure("s_hi_ps", figures.s_high, 2);
    report.figure("g_lo_ps", figures.g_low, 2);
    report.figure("g_hi_ps", figures.g_high, 2);
    report.figure("window_ps", figures.g_high - figures.g_low, 2);
    report.figure("window_pct", (figures.g_high - figures.g_low) / d * 100, 1);
    report.figure("window_rise_ps", figures.window_rise, 2);
    report.figure("window_fall_ps", figures.window_fall, 2);
    report.figure("weak_ps", figures.weak, 2);
    return report;
}

Report gcycles_command(const Options& options, std::vector<std::string>& listing)
{
    const std::string path = required(options, "table");
    const int cycles = count_option(options, "cycles", number(options, "cycles"));
    const double stop = number(options, "stop-ps") * 1e-12;
    const double vdd = positive(number(options, "vdd"), "--vdd");

    const Table table = load_either(path, {"v(in)", "v(win)", "v(sout)"});

    int cycle = 0;
    for (const SweepCycle& row : sweep_cycles(table, vdd, cycles, stop)) {
        char text[128];
        std::snprintf(text, sizeof text, "%d %.4f %.4f %.4f %.4f", ++cycle, row.s_rise, row.g_rise, row.s_fall,
                      row.g_fall);
        listing.push_back(text);
    }
    return {};
}

Report stage_command(const Options& options)
{
    const std::string path = required(options, "table");
    const double vdd = positive(number(options, "vdd"), "--vdd");
    const double from = number(options, "from-ps") * 1e-12;
    const double stop = positive(number(options, "stop-ps"), "--stop-ps") * 1e-12;
    const Table table = load_either(path, {"v(in)", "v(xs1.sout)", "v(xs1.win)"});
    const StageCheck check = stage_check(table, vdd, from, stop);

    Report report;
    report.count("stage_in_edges", check.in_edges);
    report.count("stage_sout_edges", check.sout_edges);
    for (const auto& [name, lag] : {std::pair<const char*, StageLag>{"rise", check.rise}, {"fall", check.fall}}) {
        const std::string polarity = name;
        report.detail_count("stage_paired_" + polarity, lag.count);
        report.figure("stage_lag_" + polarity + "_ps", lag.lag * 1e12, 2);
        report.figure("stage_lag_" + polarity + "_pp_ps", lag.lag_pp * 1e12, 2);
        report.figure("stage_s_" + polarity + "_ps", lag.s * 1e12, 2);
        report.figure("stage_g_" + polarity + "_ps", lag.g * 1e12, 2);
        report.figure("stage_d_" + polarity + "_ps", lag.d * 1e12, 2);
    }
    return report;
}

Report div_command(const Options& options)
{
    const Common common = load_common(options);
    const double period = positive(number(options, "period-ps"), "--period-ps") * 1e-12;
    const DivTiming timing = div_timing(common.table, common.vdd, period, number(options, "settle-ps") * 1e-12);

    Report report;
    report.figure("div_ratio", timing.ratio);
    report.figure("en_period_cycles", timing.en_period);
    report.figure("en_width_cycles", timing.en_width);
    report.figure("clk_to_en_ps", timing.clk_to_en * 1e12, 1);
    report.figure("gap_before_ps", timing.gap_before * 1e12, 1);
    report.figure("gap_after_ps", timing.gap_after * 1e12, 1);
    report.figure("gap_ps", std::min(timing.gap_before, timing.gap_after) * 1e12, 1);
    report.figure("winc_low_margin_ps", timing.winc_low_margin * 1e12, 1);
    report.figure("logic_to_fire_cycles", timing.logic_to_fire, 2);
    report.figure("div_power_uw", timing.div_power * 1e6, 2);
    report.figure("pd_power_uw", timing.pd_power * 1e6, 2);
    return report;
}

Report linewave_command(const Options& options)
{
    const Common common = load_common(options);
    const double period = positive(number(options, "period-ps"), "--period-ps") * 1e-12;
    const LineWave wave = line_wave(common.table, common.vdd, period);

    Report report;
    report.detail_count("edges_followed", wave.followed);
    if (wave.followed)
        report.detail("rise_drift_ps", wave.drift * 1e12);
    report.count("settled", wave.settled);
    if (!wave.settled)
        return report;
    report.figure("d_rise_ps", wave.d_rise * 1e12);
    report.figure("d_fall_ps", wave.d_fall * 1e12);
    report.figure("tauc_ps", wave.tauc * 1e12);
    report.figure("power_uw", wave.power * 1e6, 2);
    return report;
}

Report pdsweep_command(const Options& options, std::vector<std::string>& listing)
{
    const std::string path = required(options, "log");
    const double vdd = positive(number(options, "vdd"), "--vdd");
    const int cycles = count_option(options, "cycles", number(options, "cycles"));
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open log " + path);
    std::ostringstream text;
    text << file.rdbuf();

    const auto points = sweep_points(text.str(), path, vdd);
    if (points.size() != static_cast<std::size_t>(cycles))
        throw Error(path + " holds " + std::to_string(points.size()) + " measured cycles of " +
                    std::to_string(cycles));
    for (const FlipPoint& point : points) {
        char line[64];
        std::snprintf(line, sizeof line, "%.3f %d", point.offset, point.late ? 1 : 0);
        listing.push_back(line);
    }
    return {};
}

Report flip_command(const Options& options)
{
    const auto points = load_points(required(options, "pairs"));
    Report report;
    report.detail_count("offsets", points.size());
    report.figure("flip_ps", flip_offset(points));
    return report;
}

Report seeds_command(const Options& options)
{
    const auto values = load_values(required(options, "values"));
    const SeedStatistics statistics = seed_statistics(values);
    Report report;
    report.detail_count("seeds", values.size());
    report.figure("offset_mean_ps", statistics.mean);
    report.figure("offset_sigma_ps", statistics.sigma);
    report.figure("offset_worst_ps", statistics.worst);
    return report;
}

const std::map<std::string, std::set<std::string>> command_options = {
    {"chain",
     {"table", "vdd", "period-ps", "source", "hop", "stage-in", "win", "sout", "winc", "late", "sample-en",
      "supply", "step-times-ns", "s-lo", "s-hi", "steps-ps", "settle-hop", "latch-delay-ps", "cycles"}},
    {"grid", {"table", "vdd", "signal", "from-ns", "to-ns", "name"}},
    {"power", {"table", "vdd", "supply", "source", "cycles", "name"}},
    {"detector", {"table", "vdd", "sout", "winc", "period-ps", "late", "sample-en", "latch-delay-ps", "from-ns"}},
    {"edges", {"table", "vdd", "signal", "edge"}},
    {"line", {"table"}},
    {"pick", {"table", "period-ps", "offset-ps", "cell-units", "figures"}},
    {"gcurve", {"cycles", "s-min", "s-max", "s-step", "g-op", "d-ps", "curve-out"}},
    {"gcycles", {"table", "vdd", "cycles", "stop-ps"}},
    {"linewave", {"table", "vdd", "period-ps"}},
    {"div", {"table", "vdd", "period-ps", "settle-ps"}},
    {"stage", {"table", "vdd", "from-ps", "stop-ps"}},
    {"pdsweep", {"log", "vdd", "cycles"}},
    {"flip", {"pairs"}},
    {"seeds", {"values"}},
    {"swing", swing_options()},
};

}  // namespace

int run(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    if (arguments.empty()) {
        err << help_text;
        return 2;
    }
    const std::string& command = arguments.front();
    if (command == "help" || command == "--help" || command == "-h") {
        out << help_text << swing_help << sinefit_help << stagebench_help << split_help << agreement_help
            << window_help_text << noise_help;
        return 0;
    }
    if (is_split_command(command))
        return run_split(arguments, out, err);
    if (is_agreement_command(command))
        return run_agreement(arguments, out, err);
    if (is_window_command(command))
        return run_window_command(arguments, out, err);
    if (is_sinefit_command(command))
        return run_sinefit(arguments, out, err);
    if (is_noise_command(command))
        return run_noise(arguments, out, err);

    if (int code = 0; run_stagebench(arguments, out, err, code))
        return code;
    try {
        const auto allowed = command_options.find(command);
        if (allowed == command_options.end())
            throw Error("unknown command " + command + " (try --help)");
        const Options options = parse_options(arguments, allowed->second, flags);

        std::vector<std::string> listing;
        Report report;
        if (command == "chain")
            report = chain_command(options);
        else if (command == "grid")
            report = grid_command(options);
        else if (command == "power")
            report = power_command(options);
        else if (command == "detector")
            report = detector_command(options);
        else if (command == "line")
            report = line_command(options);
        else if (command == "pick")
            report = pick_command(options, listing);
        else if (command == "gcurve")
            report = gcurve_command(options);
        else if (command == "gcycles")
            report = gcycles_command(options, listing);
        else if (command == "stage")
            report = stage_command(options);
        else if (command == "div")
            report = div_command(options);
        else if (command == "linewave")
            report = linewave_command(options);
        else if (command == "pdsweep")
            report = pdsweep_command(options, listing);
        else if (command == "flip")
            report = flip_command(options);
        else if (command == "seeds")
            report = seeds_command(options);
        else if (command == "swing")
            report.lines = swing_command(options);
        else
            report = edges_command(options, listing);

        for (const std::string& line : listing)
            out << line << '\n';
        for (const std::string& line : report.lines)
            out << line << '\n';
        return 0;
    } catch (const Error& error) {
        err << "crasurf-meas: error: " << error.what() << '\n';
        return 2;
    }
}

}  // namespace meas
