// Stage bench measurements
#include "stagebench.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "measure.hpp"
#include "options.hpp"
#include "table.hpp"

namespace meas {

const char* const stagebench_help = R"(
Stage bench commands (jitter, ripple and duty benches):
  probe      detector error and line delay of a short run at one held code
  transfer   jitter gain of one stage and the slope g' that it implies
  edgediff   residual of the edge time differences of two runs, per polarity
  duty       duty cycle of one signal over whole cycles
  dutyspread mean, sigma and 3-sigma error of duty cycles over seeds

probe (every option required unless marked optional):
  --table FILE, --vdd V
  --period-ps T       clock period
  --sout COL, --win COL, --winc COL  surfing output, window and detector clock
  --stop-ps S         end time of the run; the table must reach S within 1 ps
  --cycles N          optional, sout rising edges measured at the end (default 4)
 Sout edges in the last half period of the run are left out. probe_kept = 1
 when every interval between the last N+1 sout edges of each polarity lies
 within T +- T/4, else probe_kept = 0 and nothing else is printed (an edge
 lost or gained). e is sout rising less the nearest winc rising within T/2.
 probe_e_ps extrapolates e from its last three cycles x0, x1 and x2 by
 Aitken's delta-squared, x2 - (x2 - x1)^2 / ((x2 - x1) - (x1 - x0)), when the
 ratio r = (x2 - x1) / (x1 - x0) lies within +-0.8, and keeps the mean e of
 the last N cycles when both steps are under 0.02 ps. Either way it prints
 probe_settled = 1, and probe_ratio is r, or 0 when the mean is kept.
 Otherwise (e does not contract, or N is below 3, where probe_ratio is nan)
 it prints probe_settled = 0 and probe_e_ps is the mean e of the last N
 cycles, which a caller should not use as the final e. probe_e_pp_ps is the
 pk-pk e of the last N cycles.
 probe_d_fall_ps and probe_d_rise_ps are the mean delay from each of the last N
 sout edges of that direction to the next win edge of the same direction, and
 probe_tauc_ps the mean from those falling win edges to the next winc rising.

transfer (every option required):
  --out-pp PS, --in-pp PS  output and input jitter pk-pk
  --jitter-mhz F, --clock-mhz FC  jitter and clock frequency
 prints gain = out/in and gslope, the g' in (0, 1) for which
 |g' / (1 - (1 - g') exp(-j pi F / FC))| equals the gain. It fails for a gain
 of 1 or more, where no such g' exists.

edgediff:
  --table FILE        run with the disturbance (required)
  --reference FILE    the same run without it (required)
  --vdd V, --signal COL  (required)
  --from-ns T0, --to-ns T1  window of the edges (required)
  --name NAME         name of the printed figure (default added_pp_ps)
 Pairs the n-th crossing of each polarity in the window of one table with the
 n-th of the other, fits a straight line in n to their differences and prints
 the worse polarity's residual pk-pk in ps. It fails when the counts differ,
 when a pair lies more than a quarter of the median edge interval apart, or
 with fewer than 4 pairs of a polarity.

duty:
  --table FILE, --vdd V, --signal COL  (required)
  --from-ns T0, --to-ns T1  window (default the whole table)
  --name NAME         name of the printed figure (default duty_pct)
 The high time of every whole cycle from the first rising crossing in the
 window to the last, summed and divided by their span, in percent. It fails
 with fewer than two whole cycles, a cycle more than a quarter off the median
 cycle or a cycle without exactly one falling crossing.

dutyspread:
  --values FILE       one duty cycle in percent a row, one row per seed
 prints duty_mean_pct, duty_sigma_pct (sample deviation, two seeds at least)
 and error_3sigma_pct = max(|mean + 3 sigma - 50|, |mean - 3 sigma - 50|), and
 error_3sigma_se_pct, the standard error of that figure for normal samples,
 sigma sqrt(1/n + 9/(2(n-1))), about +-0.35 % for 20 seeds and +-0.08 % for 500
 at a sigma of 0.7 %.
)";

// Limits of the extrapolated detector error
constexpr double settled_step = 0.02e-12;
constexpr double contraction_limit = 0.8;

Probe probe(const std::vector<double>& sout_rising, const std::vector<double>& sout_falling,
            const std::vector<double>& win_rising, const std::vector<double>& win_falling,
            const std::vector<double>& winc_rising, double period, std::size_t cycles)
{
    Probe result{};

    // Check the edge spacing of both polarities
    auto regular = [&](const std::vector<double>& edges) {
        if (edges.size() < cycles + 1)
            return false;
        for (std::size_t n = edges.size() - cycles; n < edges.size(); ++n)
            if (std::abs(edges[n] - edges[n - 1] - period) > period / 4)
                return false;
        return true;
    };
    result.kept = regular(sout_rising) && regular(sout_falling);
    if (!result.kept)
        return result;

    // Take the detector error of the last cycles
    const std::vector<DetectorSample> error = detector_error(sout_rising, winc_rising, period);
    if (error.size() < cycles || error[error.size() - cycles].sout_time != sout_rising[sout_rising.size() - cycles])
        throw Error("a sout edge of the last cycles has no winc edge within half a period");
    std::vector<double> values;
    for (std::size_t n = error.size() - cycles; n < error.size(); ++n)
        values.push_back(error[n].error);
    result.error = mean(values);
    result.error_pp = peak_to_peak(values);
    result.ratio = NAN;

    // Extrapolate e from the last three cycles
    // Aitken's delta-squared is exact for a geometric approach to the final value. It is used only when each step
    // is at most 0.8 of the one before in size, and otherwise the probe keeps the plain mean and reads as not settled.
    if (values.size() >= 3) {
        const double x0 = values[values.size() - 3];
        const double x1 = values[values.size() - 2];
        const double x2 = values.back();
        const double earlier = x1 - x0;
        const double later = x2 - x1;

        // Keep the plain mean when both steps are below 0.02 ps, where their ratio is solver noise
        // The all-loads-off probes move by 0.004 to 0.01 ps a cycle in no steady direction.
        if (std::abs(earlier) < settled_step && std::abs(later) < settled_step) {
            result.settled = true;
            result.ratio = 0;
        } else {
            result.ratio = later / earlier;
            result.settled = std::abs(result.ratio) <= contraction_limit;
            if (result.settled)
                result.error = x2 - later * later / (later - earlier);
        }
    }

    // Follow the last sout edges that have their window edges in the run
    auto next = [](const std::vector<double>& edges, double after) {
        const auto found = std::upper_bound(edges.begin(), edges.end(), after);
        return found == edges.end() ? NAN : *found;
    };
    std::vector<double> rise, fall, tauc;
    for (double edge : sout_rising)
        if (const double window = next(win_rising, edge); !std::isnan(window))
            rise.push_back(window - edge);
    for (double edge : sout_falling) {
        const double window = next(win_falling, edge);
        const double clock = next(winc_rising, window);
        if (!std::isnan(clock)) {
            fall.push_back(window - edge);
            tauc.push_back(clock - window);
        }
    }
    result.d_rise = mean(last(rise, cycles, "probe, rising D"));
    result.d_fall = mean(last(fall, cycles, "probe, falling D"));
    result.tauc = mean(last(tauc, cycles, "probe, tau_c"));
    return result;
}

double surfing_gain(double slope, double jitter_to_clock)
{
    const std::complex<double> turn = std::polar(1.0, -M_PI * jitter_to_clock);
    return slope / std::abs(1.0 - (1.0 - slope) * turn);
}

double surfing_slope(double gain, double jitter_to_clock)
{
    if (!(gain > 0) || !(gain < 1))
        throw Error("a gain outside (0, 1) has no slope g' in (0, 1)");
    if (!(jitter_to_clock > 0) || !(jitter_to_clock < 1))
        throw Error("the jitter frequency must lie between 0 and the clock frequency");

    // Solve |H|^2 for a = 1 - g', the root below 1 of a^2 - 2 b a + 1 = 0
    const double squared = gain * gain;
    const double b = (1 - squared * std::cos(M_PI * jitter_to_clock)) / (1 - squared);
    return 1 - (b - std::sqrt(b * b - 1));
}

double difference_residual(const std::vector<double>& edges, const std::vector<double>& reference)
{
    if (edges.size() != reference.size())
        throw Error("the runs have " + std::to_string(edges.size()) + " and " + std::to_string(reference.size()) +
                    " edges in the window");
    if (reference.size() < 4)
        throw Error("edge difference needs at least 4 pairs, got " + std::to_string(reference.size()));

    // Refuse pairs that are not the same cycle
    std::vector<double> intervals;
    for (std::size_t n = 1; n < reference.size(); ++n)
        intervals.push_back(reference[n] - reference[n - 1]);
    std::nth_element(intervals.begin(), intervals.begin() + intervals.size() / 2, intervals.end());
    const double interval = intervals[intervals.size() / 2];

    std::vector<double> difference;
    for (std::size_t n = 0; n < edges.size(); ++n) {
        if (std::abs(edges[n] - reference[n]) > interval / 4)
            throw Error("edge " + std::to_string(n + 1) + " of the window lies more than a quarter cycle from its reference");
        difference.push_back(edges[n] - reference[n]);
    }
    return grid_residual(difference);
}

double duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling)
{
    if (rising.size() < 3)
        throw Error("duty needs two whole cycles, got " + std::to_string(rising.size()) + " rising edges");
    std::vector<double> cycles;
    for (std::size_t n = 0; n + 1 < rising.size(); ++n)
        cycles.push_back(rising[n + 1] - rising[n]);
    std::nth_element(cycles.begin(), cycles.begin() + cycles.size() / 2, cycles.end());
    const double typical = cycles[cycles.size() / 2];

    double high = 0.0;
    for (std::size_t n = 0; n + 1 < rising.size(); ++n) {
        if (std::abs(rising[n + 1] - rising[n] - typical) > typical / 4)
            throw Error("cycle " + std::to_string(n + 1) + " differs from the median cycle by over a quarter");
        const auto first = std::upper_bound(falling.begin(), falling.end(), rising[n]);
        const auto after = std::upper_bound(falling.begin(), falling.end(), rising[n + 1]);
        if (after - first != 1)
            throw Error("cycle " + std::to_string(n + 1) + " has " + std::to_string(after - first) +
                        " falling edges");
        high += *first - rising[n];
    }
    return high / (rising.back() - rising.front());
}

Spread spread(const std::vector<double>& values, double centre)
{
    if (values.size() < 2)
        throw Error("spread needs two values at least, got " + std::to_string(values.size()));
    const double average = mean(values);
    double sum = 0.0;
    for (double value : values)
        sum += (value - average) * (value - average);
    const double count = static_cast<double>(values.size());
    const double sigma = std::sqrt(sum / (count - 1));
    // Var(mean) = sigma^2 / n and Var(s) = sigma^2 / (2 (n - 1)) for normal samples, independent of each other
    const double standard_error = sigma * std::sqrt(1 / count + 9 / (2 * (count - 1)));
    return {average, sigma, std::max(std::abs(average + 3 * sigma - centre), std::abs(average - 3 * sigma - centre)),
            standard_error};
}

namespace {


const std::map<std::string, std::set<std::string>> options_of = {
    {"probe", {"table", "vdd", "period-ps", "sout", "win", "winc", "stop-ps", "cycles"}},
    {"transfer", {"out-pp", "in-pp", "jitter-mhz", "clock-mhz"}},
    {"edgediff", {"table", "reference", "vdd", "signal", "from-ns", "to-ns", "name"}},
    {"duty", {"table", "vdd", "signal", "from-ns", "to-ns", "name"}},
    {"dutyspread", {"values"}},
};


std::string line(const std::string& name, double number, int digits = 3)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*f", digits, number);
    return name + " = " + buffer;
}

std::vector<std::string> probe_command(const Options& options)
{
    const Table table = Table::load(required(options, "table"));
    const double level = positive(options, "vdd") / 2;
    const double period = positive(options, "period-ps") * 1e-12;
    const double stop = positive(options, "stop-ps") * 1e-12;
    double cycles = options.count("cycles") ? number(options, "cycles") : 4;
    if (cycles < 1 || cycles != std::floor(cycles))
        throw Error("--cycles must be a positive whole number");
    if (table.time().back() < stop - 1e-12)
        throw Error("the run ends at " + std::to_string(table.time().back() * 1e12) + " ps, before its stop time");

    const Trace sout = table.trace(required(options, "sout"));
    const Trace win = table.trace(required(options, "win"));
    // Leave out sout edges in the last half period, whose window edges the run may not hold
    const double end = table.time().back() - period / 2;
    const Probe result = probe(in_window(crossings(sout, level, Edge::rising), 0, end),
                               in_window(crossings(sout, level, Edge::falling), 0, end),
                               crossings(win, level, Edge::rising), crossings(win, level, Edge::falling),
                               crossings(table.trace(required(options, "winc")), level, Edge::rising), period,
                               static_cast<std::size_t>(cycles));
    if (!result.kept)
        return {"probe_kept = 0"};
    return {"probe_kept = 1", std::string("probe_settled = ") + (result.settled ? "1" : "0"),
            line("probe_e_ps", result.error * 1e12), line("probe_ratio", result.ratio),
            line("probe_e_pp_ps", result.error_pp * 1e12), line("probe_d_rise_ps", result.d_rise * 1e12, 2),
            line("probe_d_fall_ps", result.d_fall * 1e12, 2), line("probe_tauc_ps", result.tauc * 1e12, 2)};
}

std::vector<std::string> transfer_command(const Options& options)
{
    const double gain = number(options, "out-pp") / positive(options, "in-pp");
    const double ratio = positive(options, "jitter-mhz") / positive(options, "clock-mhz");
    return {line("gain", gain), line("gslope", surfing_slope(gain, ratio))};
}

std::vector<std::string> edgediff_command(const Options& options)
{
    const Table table = Table::load(required(options, "table"));
    const Table reference = Table::load(required(options, "reference"));
    const double level = positive(options, "vdd") / 2;
    const std::string signal = required(options, "signal");
    const double begin = number(options, "from-ns") * 1e-9;
    const double end = number(options, "to-ns") * 1e-9;
    if (!(end > begin))
        throw Error("--to-ns must lie after --from-ns");

    std::vector<std::string> lines;
    double worse = 0.0;
    for (const auto& [name, edge] : {std::pair<const char*, Edge>{"rising", Edge::rising}, {"falling", Edge::falling}}) {
        const double residual = difference_residual(in_window(crossings(table.trace(signal), level, edge), begin, end),
                                                    in_window(crossings(reference.trace(signal), level, edge), begin, end));
        lines.push_back(line(std::string("# ") + name + "_pp_ps", residual * 1e12));
        worse = std::max(worse, residual);
    }
    lines.push_back(line(options.count("name") ? options.at("name") : "added_pp_ps", worse * 1e12));
    return lines;
}

std::vector<std::string> duty_command(const Options& options)
{
    const Table table = Table::load(required(options, "table"));
    const double level = positive(options, "vdd") / 2;
    const Trace signal = table.trace(required(options, "signal"));
    const double begin = options.count("from-ns") ? number(options, "from-ns") * 1e-9 : table.time().front();
    const double end = options.count("to-ns") ? number(options, "to-ns") * 1e-9 : table.time().back();
    const auto rising = in_window(crossings(signal, level, Edge::rising), begin, end);
    const double duty = duty_cycle(rising, crossings(signal, level, Edge::falling));
    return {"# cycles = " + std::to_string(rising.size() < 2 ? 0 : rising.size() - 1),
            line(options.count("name") ? options.at("name") : "duty_pct", duty * 100, 4)};
}

std::vector<std::string> dutyspread_command(const Options& options)
{
    const std::string path = required(options, "values");
    std::istringstream rows(read_text(path, "duty cycles"));
    std::vector<double> values;
    for (std::string row; std::getline(rows, row);) {
        std::istringstream words(row);
        std::string word, extra;
        if (!(words >> word))
            continue;
        if (words >> extra)
            throw Error(path + " holds a row with more than one value");
        values.push_back(parse_number(word, path));
    }
    const Spread result = spread(values, 50);
    return {"# seeds = " + std::to_string(values.size()), line("duty_mean_pct", result.mean),
            line("duty_sigma_pct", result.sigma), line("error_3sigma_pct", result.error_3sigma),
            line("error_3sigma_se_pct", result.error_3sigma_se)};
}

}  // namespace

bool run_stagebench(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err, int& code)
{
    if (arguments.empty() || !options_of.count(arguments.front()))
        return false;
    try {
        const Options options = parse_options(arguments, options_of.at(arguments.front()));
        const std::string& command = arguments.front();
        std::vector<std::string> lines;
        if (command == "probe")
            lines = probe_command(options);
        else if (command == "transfer")
            lines = transfer_command(options);
        else if (command == "edgediff")
            lines = edgediff_command(options);
        else if (command == "duty")
            lines = duty_command(options);
        else
            lines = dutyspread_command(options);
        for (const std::string& text : lines)
            out << text << '\n';
        code = 0;
    } catch (const Error& error) {
        err << "crasurf-meas: error: " << error.what() << '\n';
        code = 2;
    }
    return true;
}

}  // namespace meas
