// Random jitter estimate from charge kicks and .noise
#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include "measure.hpp"
#include "options.hpp"
#include "table.hpp"

namespace meas {

const char* const noise_help = R"(
Random jitter estimate:
  kicks      output edge shift per fC of every charge kick, and the decay g'
  rj         random jitter at the last hop from kick sensitivities and .noise

kicks (every option required):
  --table FILE        wrdata table of the kicked run with v(xs1.sout) and v(next)
  --reference FILE    the same of a run without kicks at the same code
  --vdd V             supply
  --period-ps T       clock period
  --from-ps T0        edges of the kicked run before T0 are ignored
  --reference-from-ps R  reference edges are taken from the first whole cycle after R
  --kicks FILE        rows `id node transition point at_ps time_ps charge_fc scale`
  --out FILE          sensitivities written here, rows `node transition at_ps loop direct`
 Every edge's deviation d is its crossing less the reference crossing of its
 polarity moved by whole periods. A kick's loop shift is d of the first sout edge
 after its time less r times d of the sout edge before, and its direct shift is
 d of the first next edge after it less d of the sout edge of the same polarity
 before that next edge. r = 1 - g' is fitted for each polarity of sout over the
 edges that no kick reaches first. Kicks of scale 1 give the sensitivities, in ps
 per fC; a kick of another scale at the same point must read the same loop
 sensitivity within 10 %. It fails on a lost or added edge, an edge more than
 T/4 off its reference, two kicks reaching the same sout edge first, or no quiet
 edge to fit r.

rj:
  --sensitivities FILE  rows `node transition at_ps loop direct` from kicks (required)
  --sources FILE      rows `node transition at_ps device group white flicker`,
                      white in A^2/Hz and flicker in A^2 (the density is
                      flicker / f), read at the held node (required)
  --period-ps T       clock period (required)
  --gprime G          slope g' of every stage, 0 < G <= 1 (required)
  --stages N          stages of the chain (default 4)
  --f-lo-hz F0        lower end of the band (default 1e6)
  --f-hi-hz F1        upper end of the band (default half the clock rate)
  --psd-out FILE      density at the last hop by group, s^2/Hz against Hz
 The sensitivity of each swing is linear between its kicks and falls linearly
 to zero over the same span before the first and after the last. Each device's
 white and flicker terms are linear between the swing's bias points (zero where
 the device is not listed) and held beyond them. Per clock cycle a device gives
 a white variance of 1/2 the integral of h^2 white and a flicker charge of the
 integral of h sqrt(flicker), each for the loop and the direct sensitivity, and
 a device's flicker charges add over its swings. Per edge, the white variance
 is half that of the cycle, with a density of 2 var / (2 f_clk), and the flicker
 density is (charge / 2)^2 / f. The loop part is shaped by
 1 / |1 - (1 - g') exp(-j pi f / f_clk)|^2, the direct part is not, and the
 stage's density reaches the last hop through the sum of |H|^(2i) for i below
 N, H = g' / (1 - (1 - g') exp(-j pi f / f_clk)). Prints rj_rms_ps and, per
 group, the rms of its white and flicker parts. A swing with fewer than two
 kicks, a source on a swing with no kicks, a negative density or a garbled row
 fails.
)";

namespace {

const std::map<std::string, std::set<std::string>> noise_options = {
    {"kicks", {"table", "reference", "vdd", "period-ps", "from-ps", "reference-from-ps", "kicks", "out"}},
    {"rj", {"sensitivities", "sources", "period-ps", "gprime", "stages", "f-lo-hz", "f-hi-hz", "psd-out"}},
};

const std::vector<std::string> group_order = {"surf_inv", "delay_line", "line_loads", "detector", "divider", "buffer", "hop_wire",
                                              "other"};

constexpr double pi = 3.14159265358979323846;

std::vector<std::vector<std::string>> rows_of(const std::string& path, const std::string& what, std::size_t columns)
{
    std::istringstream text(read_text(path, what));
    std::vector<std::vector<std::string>> rows;
    int number = 0;
    for (std::string line; std::getline(text, line);) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        std::vector<std::string> row;
        for (std::string word; words >> word;)
            row.push_back(word);
        if (row.empty())
            continue;
        if (row.size() != columns)
            throw Error(what + " line " + std::to_string(number) + " has " + std::to_string(row.size()) +
                        " columns, not " + std::to_string(columns));
        rows.push_back(row);
    }
    if (rows.empty())
        throw Error(what + " holds no rows");
    return rows;
}

// Piecewise-linear value at x, held beyond the ends
double interpolate(const std::vector<double>& xs, const std::vector<double>& ys, double x)
{
    if (x <= xs.front())
        return ys.front();
    if (x >= xs.back())
        return ys.back();
    const auto upper = std::upper_bound(xs.begin(), xs.end(), x) - xs.begin();
    const double x0 = xs[upper - 1], x1 = xs[upper];
    return ys[upper - 1] + (ys[upper] - ys[upper - 1]) * (x - x0) / (x1 - x0);
}

std::complex<double> recursion(double f, double gprime, double period_ps)
{
    const double angle = pi * f * period_ps * 1e-12;
    return 1.0 - (1.0 - gprime) * std::exp(std::complex<double>(0, -angle));
}

}  // namespace

double loop_shaping(double f, double gprime, double period_ps)
{
    return 1.0 / std::norm(recursion(f, gprime, period_ps));
}

double hop_transfer(double f, double gprime, double period_ps)
{
    return gprime * gprime * loop_shaping(f, gprime, period_ps);
}

Estimate estimate(const std::vector<Sensitivity>& sensitivities, const std::vector<Source>& sources, const Chain& chain,
                  int points)
{
    if (!(chain.period_ps > 0))
        throw Error("--period-ps must be positive");
    if (!(chain.gprime > 0 && chain.gprime <= 1))
        throw Error("--gprime must lie in (0, 1]");
    if (chain.stages < 1)
        throw Error("--stages must be 1 or more");
    if (!(chain.f_lo > 0 && chain.f_hi > chain.f_lo))
        throw Error("the band must have 0 < f_lo < f_hi");
    if (chain.f_hi > 1e12 / chain.period_ps)
        throw Error("the band ends above the clock rate, where the edge sequence folds");

    // Gather each swing's kicks
    using Swing = std::pair<std::string, std::string>;
    std::map<Swing, std::vector<Sensitivity>> kicks;
    for (const Sensitivity& s : sensitivities)
        kicks[{s.node, s.transition}].push_back(s);
    for (auto& [swing, list] : kicks) {
        std::sort(list.begin(), list.end(), [](const Sensitivity& a, const Sensitivity& b) { return a.at_ps < b.at_ps; });
        if (list.size() < 2)
            throw Error("swing " + swing.first + " " + swing.second + " has " + std::to_string(list.size()) +
                        " kick, two at least are needed");
        if (!(list.back().at_ps > list.front().at_ps))
            throw Error("the kicks of swing " + swing.first + " " + swing.second + " share one time");
    }

    // Gather each swing's bias points and devices
    std::map<Swing, std::set<double>> bias;
    std::map<Swing, std::map<std::string, std::map<double, std::pair<double, double>>>> devices;
    std::map<std::string, std::string> group_of;
    for (const Source& s : sources) {
        const Swing swing{s.node, s.transition};
        if (!kicks.count(swing))
            throw Error("source " + s.device + " lies on swing " + s.node + " " + s.transition + ", which has no kicks");
        if (!(s.white >= 0) || !(s.flicker >= 0))
            throw Error("source " + s.device + " has a negative or unreadable density");
        if (group_of.count(s.device) && group_of[s.device] != s.group)
            throw Error("device " + s.device + " is listed in two groups");
        group_of[s.device] = s.group;
        bias[swing].insert(s.at_ps);
        devices[swing][s.device][s.at_ps] = {s.white, s.flicker};
    }

    // Integrate each device against its swings' sensitivities
    struct Part {
        double loop_white = 0, direct_white = 0, loop_charge = 0, direct_charge = 0;
    };
    std::map<std::string, Part> parts;
    const int steps = 400;
    for (const auto& [swing, list] : devices) {
        const auto& kick = kicks.at(swing);
        const double span = kick.back().at_ps - kick.front().at_ps;
        std::vector<double> xs{kick.front().at_ps - span}, loop{0}, direct{0};
        for (const Sensitivity& s : kick) {
            xs.push_back(s.at_ps);
            loop.push_back(s.loop * 1e3);
            direct.push_back(s.direct * 1e3);
        }
        xs.push_back(kick.back().at_ps + span);
        loop.push_back(0);
        direct.push_back(0);
        const std::vector<double> at(bias.at(swing).begin(), bias.at(swing).end());

        for (const auto& [device, samples] : list) {
            std::vector<double> white, root;
            for (double t : at) {
                const auto found = samples.find(t);
                white.push_back(found == samples.end() ? 0 : found->second.first);
                root.push_back(found == samples.end() ? 0 : std::sqrt(found->second.second));
            }
            Part& part = parts[device];
            const double dt = (xs.back() - xs.front()) / steps * 1e-12;
            for (int k = 0; k <= steps; ++k) {
                const double t = xs.front() + (xs.back() - xs.front()) * k / steps;
                const double weight = (k == 0 || k == steps ? 0.5 : 1.0) * dt;
                const double h_loop = interpolate(xs, loop, t), h_direct = interpolate(xs, direct, t);
                const double w = interpolate(at, white, t), r = interpolate(at, root, t);
                part.loop_white += 0.5 * h_loop * h_loop * w * weight;
                part.direct_white += 0.5 * h_direct * h_direct * w * weight;
                part.loop_charge += h_loop * r * weight;
                part.direct_charge += h_direct * r * weight;
            }
        }
    }

    // Sum each group's white variance and flicker charges per edge
    struct Level {
        double loop_white = 0, direct_white = 0, loop_flicker = 0, direct_flicker = 0;
    };
    std::map<std::string, Level> levels;
    for (const std::string& group : group_order)
        levels[group];
    for (const auto& [device, part] : parts) {
        Level& level = levels[group_of.at(device)];
        level.loop_white += part.loop_white / 2;
        level.direct_white += part.direct_white / 2;
        level.loop_flicker += std::pow(part.loop_charge / 2, 2);
        level.direct_flicker += std::pow(part.direct_charge / 2, 2);
    }

    // Integrate the density at the last hop over the band on a log grid
    Estimate result;
    const double edge_rate = 2e12 / chain.period_ps;
    const double step = std::log(chain.f_hi / chain.f_lo) / (points - 1);
    for (int k = 0; k < points; ++k)
        result.frequency.push_back(chain.f_lo * std::exp(step * k));
    for (const auto& [group, level] : levels) {
        Share& share = result.groups[group];
        auto& density = result.psd[group];
        for (int k = 0; k < points; ++k) {
            const double f = result.frequency[k];
            const double loop = loop_shaping(f, chain.gprime, chain.period_ps);
            double chain_gain = 0, hop = 1;
            for (int i = 0; i < chain.stages; ++i) {
                chain_gain += hop;
                hop *= hop_transfer(f, chain.gprime, chain.period_ps);
            }
            const double white_loop = loop * 2 * level.loop_white / edge_rate * chain_gain;
            const double white_direct = 2 * level.direct_white / edge_rate * chain_gain;
            const double flicker_loop = loop * level.loop_flicker / f * chain_gain;
            const double flicker_direct = level.direct_flicker / f * chain_gain;
            density.push_back(white_loop + white_direct + flicker_loop + flicker_direct);
            const double weight = (k == 0 || k == points - 1 ? 0.5 : 1.0) * step * f;
            share.white += (white_loop + white_direct) * weight;
            share.flicker += (flicker_loop + flicker_direct) * weight;
            share.loop += (white_loop + flicker_loop) * weight;
            share.direct += (white_direct + flicker_direct) * weight;
        }
        result.total += share.white + share.flicker;
    }
    return result;
}

Readout read_kicks(const std::vector<EdgeTime>& sout, const std::vector<EdgeTime>& next, const Reference& reference,
                   const std::vector<Kick>& kicks, double period_ps)
{
    if (!(period_ps > 0))
        throw Error("--period-ps must be positive");
    if (sout.size() < 4 || next.size() < 4)
        throw Error("the kicked run holds too few edges");
    if (sout.size() != next.size() && sout.size() != next.size() + 1 && sout.size() + 1 != next.size())
        throw Error("sout has " + std::to_string(sout.size()) + " edges and next " + std::to_string(next.size()) +
                    ", so an edge was lost or added");

    // Take every edge's deviation from the reference
    const auto deviation = [&](const EdgeTime& edge, double rise, double fall) {
        const double base = edge.rising ? rise : fall;
        const double d = edge.time_ps - base - std::round((edge.time_ps - base) / period_ps) * period_ps;
        if (std::abs(d) > period_ps / 4)
            throw Error("edge at " + std::to_string(edge.time_ps) + " ps lies " + std::to_string(d) +
                        " ps off its reference");
        return d;
    };
    std::vector<double> ds, dn;
    for (std::size_t m = 0; m < sout.size(); ++m) {
        if (m > 0 && sout[m].rising == sout[m - 1].rising)
            throw Error("sout has two edges of one polarity in a row at " + std::to_string(sout[m].time_ps) + " ps");
        ds.push_back(deviation(sout[m], reference.sout_rise_ps, reference.sout_fall_ps));
    }
    for (const EdgeTime& edge : next)
        dn.push_back(deviation(edge, reference.next_rise_ps, reference.next_fall_ps));

    // Find each kick's first sout and next edge
    const auto first_after = [](const std::vector<EdgeTime>& edges, double time) {
        for (std::size_t m = 0; m < edges.size(); ++m)
            if (edges[m].time_ps > time)
                return static_cast<long>(m);
        return -1L;
    };
    std::vector<long> target, next_target;
    std::set<long> targets;
    for (const Kick& kick : kicks) {
        const long m = first_after(sout, kick.time_ps), n = first_after(next, kick.time_ps);
        if (m < 1 || n < 0)
            throw Error("kick " + std::to_string(kick.id) + " has no sout or next edge around it");
        if (!targets.insert(m).second)
            throw Error("kick " + std::to_string(kick.id) + " reaches the same sout edge first as another kick");
        target.push_back(m);
        next_target.push_back(n);
    }
    if (kicks.empty())
        throw Error("no kicks");

    // Fit the decay of each polarity over the quiet edges
    Readout readout;
    const long first = *targets.begin();
    double settled = 0;
    for (long m = 0; m < first; ++m)
        settled = std::max(settled, std::abs(ds[m]));
    readout.settled_ps = settled;
    double sum_rise[2] = {0, 0}, sum_fall[2] = {0, 0};
    for (long m = first + 1; m < static_cast<long>(sout.size()); ++m) {
        if (targets.count(m))
            continue;
        double* sum = sout[m].rising ? sum_rise : sum_fall;
        sum[0] += ds[m] * ds[m - 1];
        sum[1] += ds[m - 1] * ds[m - 1];
        ++readout.quiet_edges;
    }
    if (!(sum_rise[1] > 0) || !(sum_fall[1] > 0))
        throw Error("no quiet edge of each polarity follows a kick, so the decay can't be fitted");
    const double r_rise = sum_rise[0] / sum_rise[1], r_fall = sum_fall[0] / sum_fall[1];
    readout.decay_rise = r_rise;
    readout.decay_fall = r_fall;

    // Read each kick's loop and direct shift
    std::map<std::string, double> unit_loop;
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        const long m = target[k];
        const double loop = ds[m] - (sout[m].rising ? r_rise : r_fall) * ds[m - 1];
        const long n = next_target[k];
        long partner = -1;
        for (long j = 0; j < static_cast<long>(sout.size()); ++j)
            if (sout[j].rising == next[n].rising && sout[j].time_ps < next[n].time_ps)
                partner = j;
        if (partner < 0)
            throw Error("kick " + std::to_string(kicks[k].id) + " has no sout edge ahead of its next edge");
        const double direct = dn[n] - ds[partner];
        readout.loop_shift_ps.push_back(loop);
        readout.direct_shift_ps.push_back(direct);
        if (kicks[k].charge_fc == 0)
            throw Error("kick " + std::to_string(kicks[k].id) + " has no charge");
        if (kicks[k].scale == 1) {
            readout.sensitivities.push_back(
                {kicks[k].node, kicks[k].transition, kicks[k].at_ps, loop / kicks[k].charge_fc, direct / kicks[k].charge_fc});
            unit_loop[kicks[k].node + " " + kicks[k].transition + " " + kicks[k].point] = loop / kicks[k].charge_fc;
        }
    }

    // Compare each scaled kick with its unit kick
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        if (kicks[k].scale == 1)
            continue;
        const auto found = unit_loop.find(kicks[k].node + " " + kicks[k].transition + " " + kicks[k].point);
        if (found == unit_loop.end() || found->second == 0)
            throw Error("kick " + std::to_string(kicks[k].id) + " of scale " + std::to_string(kicks[k].scale) +
                        " has no unit kick to compare with");
        const double ratio = readout.loop_shift_ps[k] / kicks[k].charge_fc / found->second;
        readout.linearity[kicks[k].scale] = ratio;
    }
    readout.kicks = kicks;
    return readout;
}

bool is_noise_command(const std::string& command)
{
    return noise_options.count(command) > 0;
}

namespace {

std::vector<Sensitivity> load_sensitivities(const std::string& path)
{
    std::vector<Sensitivity> list;
    for (const auto& row : rows_of(path, "sensitivities " + path, 5))
        list.push_back({row[0], rise_or_fall(row[1], path + ": transition"), parse_number(row[2], path),
                        parse_number(row[3], path), parse_number(row[4], path)});
    return list;
}

std::vector<Source> load_sources(const std::string& path)
{
    std::vector<Source> list;
    for (const auto& row : rows_of(path, "sources " + path, 7))
        list.push_back({row[0], rise_or_fall(row[1], path + ": transition"), parse_number(row[2], path), row[3], row[4],
                        parse_number(row[5], path), parse_number(row[6], path)});
    return list;
}

std::vector<Kick> load_kicks(const std::string& path)
{
    std::vector<Kick> list;
    for (const auto& row : rows_of(path, "kicks " + path, 8)) {
        const double id = parse_number(row[0], path);
        if (id != std::floor(id))
            throw Error(path + ": kick id " + row[0] + " is not a whole number");
        if (row[3] != "low" && row[3] != "high")
            throw Error(path + ": kick point " + row[3] + " is neither low nor high");
        list.push_back({static_cast<int>(id), row[1], rise_or_fall(row[2], path + ": transition"), row[3], parse_number(row[4], path),
                        parse_number(row[5], path), parse_number(row[6], path), parse_number(row[7], path)});
    }
    return list;
}

std::vector<EdgeTime> edges_of(const Table& table, const std::string& signal, double level, double from_ps)
{
    const Trace trace = table.trace(signal);
    std::vector<EdgeTime> edges;
    for (double t : crossings(trace, level, Edge::rising))
        if (t * 1e12 >= from_ps)
            edges.push_back({t * 1e12, true});
    for (double t : crossings(trace, level, Edge::falling))
        if (t * 1e12 >= from_ps)
            edges.push_back({t * 1e12, false});
    std::sort(edges.begin(), edges.end(), [](const EdgeTime& a, const EdgeTime& b) { return a.time_ps < b.time_ps; });
    return edges;
}

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::vector<std::string> kicks_command(const Options& options)
{
    const Table table = Table::load(required(options, "table"));
    const Table reference_table = Table::load(required(options, "reference"));
    const double vdd = positive(options, "vdd");
    const double period = positive(options, "period-ps");
    const double from = number(options, "from-ps");
    const double reference_from = number(options, "reference-from-ps");
    const auto kicks = load_kicks(required(options, "kicks"));

    // Take the reference edges of the first whole cycle
    Reference reference{};
    const auto first_of = [&](const std::string& signal, bool rising) {
        for (const EdgeTime& edge : edges_of(reference_table, signal, vdd / 2, reference_from))
            if (edge.rising == rising)
                return edge.time_ps;
        throw Error("the reference has no " + std::string(rising ? "rising " : "falling ") + signal + " edge after " +
                    fixed(reference_from, 1) + " ps");
    };
    reference.sout_rise_ps = first_of("v(xs1.sout)", true);
    reference.sout_fall_ps = first_of("v(xs1.sout)", false);
    reference.next_rise_ps = first_of("v(next)", true);
    reference.next_fall_ps = first_of("v(next)", false);

    const Readout readout = read_kicks(edges_of(table, "v(xs1.sout)", vdd / 2, from),
                                       edges_of(table, "v(next)", vdd / 2, from), reference, kicks, period);
    for (const auto& [scale, ratio] : readout.linearity)
        if (std::abs(ratio - 1) > 0.1)
            throw Error("the kick of scale " + fixed(scale, 0) + " reads " + fixed(ratio, 3) +
                        " times the unit kick's sensitivity, so the kicks are not linear");

    // Write the sensitivities and print the figures
    std::ofstream out(required(options, "out"));
    if (!out)
        throw Error("cannot write " + required(options, "out"));
    for (const Sensitivity& s : readout.sensitivities)
        out << s.node << ' ' << s.transition << ' ' << fixed(s.at_ps, 3) << ' ' << fixed(s.loop, 6) << ' '
            << fixed(s.direct, 6) << '\n';
    std::vector<std::string> lines;
    for (std::size_t k = 0; k < readout.kicks.size(); ++k) {
        const Kick& kick = readout.kicks[k];
        lines.push_back("# kick " + std::to_string(kick.id) + " " + kick.node + " " + kick.transition + " " + kick.point +
                        " " + fixed(kick.charge_fc, 3) + " fC: loop " + fixed(readout.loop_shift_ps[k], 4) +
                        " ps, direct " + fixed(readout.direct_shift_ps[k], 4) + " ps");
    }
    for (const auto& [scale, ratio] : readout.linearity)
        lines.push_back("# linearity_scale_" + fixed(scale, 0) + " = " + fixed(ratio, 3));
    lines.push_back("# settled_ps = " + fixed(readout.settled_ps, 4));
    lines.push_back("# quiet_edges = " + std::to_string(readout.quiet_edges));
    lines.push_back("# gprime_rise = " + fixed(1 - readout.decay_rise, 3));
    lines.push_back("# gprime_fall = " + fixed(1 - readout.decay_fall, 3));
    lines.push_back("kicks = " + std::to_string(readout.kicks.size()));
    lines.push_back("gprime = " + fixed(1 - (readout.decay_rise + readout.decay_fall) / 2, 4));
    return lines;
}

std::vector<std::string> rj_command(const Options& options)
{
    Chain chain{};
    chain.period_ps = positive(options, "period-ps");
    chain.gprime = number(options, "gprime");
    const double stages = options.count("stages") ? number(options, "stages") : 4;
    if (stages != std::floor(stages) || stages < 1 || stages > 64)
        throw Error("--stages must be a whole number from 1 to 64");
    chain.stages = static_cast<int>(stages);
    chain.f_lo = options.count("f-lo-hz") ? positive(options, "f-lo-hz") : 1e6;
    chain.f_hi = options.count("f-hi-hz") ? positive(options, "f-hi-hz") : 0.5e12 / chain.period_ps;
    const Estimate result = estimate(load_sensitivities(required(options, "sensitivities")),
                                     load_sources(required(options, "sources")), chain);

    if (options.count("psd-out")) {
        std::ofstream out(options.at("psd-out"));
        if (!out)
            throw Error("cannot write " + options.at("psd-out"));
        out << "frequency_hz total";
        for (const auto& [group, density] : result.psd)
            out << ' ' << group;
        out << '\n';
        for (std::size_t k = 0; k < result.frequency.size(); k += 10) {
            double total = 0;
            for (const auto& [group, density] : result.psd)
                total += density[k];
            char text[48];
            std::snprintf(text, sizeof text, "%.6e %.6e", result.frequency[k], total);
            out << text;
            for (const auto& [group, density] : result.psd) {
                std::snprintf(text, sizeof text, " %.6e", density[k]);
                out << text;
            }
            out << '\n';
        }
    }

    std::vector<std::string> lines;
    double loop = 0, direct = 0;
    for (const auto& [group, share] : result.groups) {
        lines.push_back("# " + group + "_white_ps = " + fixed(std::sqrt(share.white) * 1e12, 4));
        lines.push_back("# " + group + "_flicker_ps = " + fixed(std::sqrt(share.flicker) * 1e12, 4));
        loop += share.loop;
        direct += share.direct;
    }
    lines.push_back("# loop_ps = " + fixed(std::sqrt(loop) * 1e12, 4));
    lines.push_back("# direct_ps = " + fixed(std::sqrt(direct) * 1e12, 4));
    lines.push_back("# band_hz = " + fixed(chain.f_lo, 0) + " to " + fixed(chain.f_hi, 0));
    lines.push_back("# stages = " + std::to_string(chain.stages));
    lines.push_back("rj_rms_ps = " + fixed(std::sqrt(result.total) * 1e12, 4));
    return lines;
}

}  // namespace

int run_noise(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    return print_lines(out, err, [&] {
        const Options options = parse_options(arguments, noise_options.at(arguments.front()));
        return arguments.front() == "kicks" ? kicks_command(options) : rj_command(options);
    });
}

}  // namespace meas
