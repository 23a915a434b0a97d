// Edge times and levels against the rails
#include "swing.hpp"

#include <algorithm>
#include <cstdio>

#include "measure.hpp"

namespace meas {

const char* const swing_help = R"(
swing:
  --signal COL        signal to measure (required)
  --from-ns T0        edges whose vdd/2 crossing is earlier are left out
  --to-ns T1          edges whose vdd/2 crossing is later are left out
  --name PREFIX       prefix of the printed figures (default far)
 The 20 to 80% time of an edge runs from its last crossing of 20% of vdd
 before its vdd/2 crossing to its first crossing of 80% after it (falling the
 other way round), searched between the neighbouring vdd/2 crossings of the
 whole table. PREFIX_rise_ps and PREFIX_fall_ps are the means over the edges
 in the window, PREFIX_rise_max_ps and PREFIX_fall_max_ps the slowest edge.
 Between two edges in the window the signal's minimum (low) or maximum (high)
 is taken. PREFIX_low_v is the highest low and PREFIX_high_v the lowest high,
 and PREFIX_rail_gap_pct is the larger of PREFIX_low_v and vdd - PREFIX_high_v
 in % of vdd, 0 when both levels are past their rails. It fails when an edge
 does not reach 20% or 80% of vdd between its neighbours, or when the window
 holds no rising edge, no falling edge, or no whole low and high between edges.
)";

// Held in a function, because the command table of another file reads it during static start-up
const std::set<std::string>& swing_options()
{
    static const std::set<std::string> names{"table", "vdd", "signal", "from-ns", "to-ns", "name"};
    return names;
}

namespace {

struct Crossing {
    double time;
    bool rising;
};

double last_before(const std::vector<double>& times, double after, double at)
{
    double found = -1;
    for (double time : times)
        if (time > after && time <= at)
            found = time;
    return found;
}

double first_after(const std::vector<double>& times, double at, double before)
{
    for (double time : times)
        if (time >= at && time < before)
            return time;
    return -1;
}

std::string nanoseconds(double time)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4f ns", time * 1e9);
    return text;
}

double option_number(const std::map<std::string, std::string>& options, const std::string& key, double fallback)
{
    const auto found = options.find(key);
    return found == options.end() ? fallback : parse_number(found->second, "--" + key);
}

const std::string& option_text(const std::map<std::string, std::string>& options, const std::string& key)
{
    const auto found = options.find(key);
    if (found == options.end())
        throw Error("missing option --" + key);
    return found->second;
}

}  // namespace

Swing swing(const Trace& trace, double vdd, double begin, double end)
{
    if (!(vdd > 0))
        throw Error("--vdd must be positive");
    if (!(end > begin))
        throw Error("the window must end after it begins");

    // List the vdd/2 crossings in time order
    std::vector<Crossing> edges;
    for (double time : crossings(trace, vdd / 2, Edge::rising))
        edges.push_back({time, true});
    for (double time : crossings(trace, vdd / 2, Edge::falling))
        edges.push_back({time, false});
    std::sort(edges.begin(), edges.end(), [](const Crossing& a, const Crossing& b) { return a.time < b.time; });

    const auto low_rising = crossings(trace, 0.2 * vdd, Edge::rising);
    const auto high_rising = crossings(trace, 0.8 * vdd, Edge::rising);
    const auto low_falling = crossings(trace, 0.2 * vdd, Edge::falling);
    const auto high_falling = crossings(trace, 0.8 * vdd, Edge::falling);
    const double start = trace.time.front() - 1;
    const double stop = trace.time.back() + 1;

    // Time every edge in the window between its neighbours
    Swing result;
    std::vector<double> rise_times, fall_times;
    std::vector<std::size_t> kept;
    for (std::size_t i = 0; i < edges.size(); ++i) {
        const double at = edges[i].time;
        if (at < begin || at > end)
            continue;
        const double previous = i > 0 ? edges[i - 1].time : start;
        const double next = i + 1 < edges.size() ? edges[i + 1].time : stop;
        const double first = edges[i].rising ? last_before(low_rising, previous, at)
                                             : last_before(high_falling, previous, at);
        const double second = edges[i].rising ? first_after(high_rising, at, next) : first_after(low_falling, at, next);
        const std::string what = std::string(edges[i].rising ? "rising" : "falling") + " edge at " + nanoseconds(at);
        if (first < 0 || second < 0)
            throw Error(what + " does not reach both 20% and 80% of vdd between its neighbours");
        (edges[i].rising ? rise_times : fall_times).push_back(second - first);
        kept.push_back(i);
    }
    if (rise_times.empty() || fall_times.empty())
        throw Error("the window holds no " + std::string(rise_times.empty() ? "rising" : "falling") + " edge");

    // Take the minimum or maximum between neighbouring edges of the window
    std::vector<double> lows, highs;
    for (std::size_t k = 0; k + 1 < kept.size(); ++k) {
        const double from = edges[kept[k]].time;
        const double to = edges[kept[k + 1]].time;
        const bool high = edges[kept[k]].rising;
        double level = vdd / 2;
        for (std::size_t j = 0; j < trace.time.size(); ++j)
            if (trace.time[j] > from && trace.time[j] < to)
                level = high ? std::max(level, trace.value[j]) : std::min(level, trace.value[j]);
        (high ? highs : lows).push_back(level);
    }
    if (lows.empty() || highs.empty())
        throw Error("the window holds no whole " + std::string(lows.empty() ? "low" : "high") + " between edges");

    result.rising = static_cast<int>(rise_times.size());
    result.falling = static_cast<int>(fall_times.size());
    result.rise_mean = mean(rise_times);
    result.fall_mean = mean(fall_times);
    result.rise_max = *std::max_element(rise_times.begin(), rise_times.end());
    result.fall_max = *std::max_element(fall_times.begin(), fall_times.end());
    result.low = *std::max_element(lows.begin(), lows.end());
    result.high = *std::min_element(highs.begin(), highs.end());
    result.rail_gap = std::max({result.low, vdd - result.high, 0.0}) / vdd;
    return result;
}

std::vector<std::string> swing_command(const std::map<std::string, std::string>& options)
{
    const Table table = Table::load(option_text(options, "table"));
    const double vdd = parse_number(option_text(options, "vdd"), "--vdd");
    const Trace signal = table.trace(option_text(options, "signal"));
    const double begin = option_number(options, "from-ns", table.time().front() * 1e9) * 1e-9;
    const double end = option_number(options, "to-ns", table.time().back() * 1e9) * 1e-9;
    const std::string prefix = options.count("name") ? options.at("name") : "far";
    if (prefix.empty() || prefix.find_first_of(" \t=") != std::string::npos)
        throw Error("--name must be one word");
    const Swing figures = swing(signal, vdd, begin, end);

    // Print in the house format
    std::vector<std::string> lines;
    const auto add = [&](const std::string& name, double value, int digits) {
        char text[48];
        std::snprintf(text, sizeof text, "%.*f", digits, value);
        lines.push_back(prefix + "_" + name + " = " + text);
    };
    lines.push_back("# " + prefix + "_rising_edges = " + std::to_string(figures.rising));
    lines.push_back("# " + prefix + "_falling_edges = " + std::to_string(figures.falling));
    add("rise_ps", figures.rise_mean * 1e12, 2);
    add("fall_ps", figures.fall_mean * 1e12, 2);
    add("rise_max_ps", figures.rise_max * 1e12, 2);
    add("fall_max_ps", figures.fall_max * 1e12, 2);
    add("low_v", figures.low, 4);
    add("high_v", figures.high, 4);
    add("rail_gap_pct", figures.rail_gap * 100, 2);
    return lines;
}

}  // namespace meas
