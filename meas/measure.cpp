// Edge and supply measurements
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <string>

namespace meas {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge)
{
    std::vector<double> result;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double before = value[i - 1];
        const double after = value[i];
        const bool crossed = edge == Edge::rising ? (before < level && after >= level)
                                                  : (before >= level && after < level);
        if (!crossed)
            continue;

        // Interpolate linearly between the two samples
        const double fraction = (level - before) / (after - before);
        result.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
    }
    return result;
}

std::vector<double> crossings(const Trace& trace, double level, Edge edge)
{
    return crossings(trace.time, trace.value, level, edge);
}

std::vector<double> all_crossings(const Trace& trace, double level)
{
    std::vector<double> result = crossings(trace, level, Edge::rising);
    const std::vector<double> falling = crossings(trace, level, Edge::falling);
    result.insert(result.end(), falling.begin(), falling.end());
    std::sort(result.begin(), result.end());
    return result;
}

std::vector<double> in_window(const std::vector<double>& edges, double begin, double end)
{
    std::vector<double> kept;
    for (double edge : edges)
        if (edge >= begin && edge <= end)
            kept.push_back(edge);
    return kept;
}

std::vector<Segment> segments(const std::vector<double>& step_times, double end_time)
{
    std::vector<Segment> result;
    for (std::size_t i = 0; i < step_times.size(); ++i) {
        const double end = i + 1 < step_times.size() ? step_times[i + 1] : end_time;
        if (end <= step_times[i])
            throw Error("step times must rise and end before the run does");
        result.push_back({step_times[i], end});
    }
    return result;
}

std::vector<double> in_segment(const std::vector<Sample>& samples, const Segment& segment)
{
    std::vector<double> values;
    for (const Sample& sample : samples)
        if (sample.time >= segment.begin && sample.time < segment.end)
            values.push_back(sample.value);
    return values;
}

double mean(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("mean of an empty window");
    return std::accumulate(values.begin(), values.end(), 0.0) / values.size();
}

double peak_to_peak(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("pk-pk of an empty window");
    const auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

std::vector<double> last(const std::vector<double>& values, std::size_t count, const char* what)
{
    if (values.size() < count)
        throw Error(std::string(what) + ": segment has " + std::to_string(values.size()) +
                    " cycles, " + std::to_string(count) + " needed");
    return std::vector<double>(values.end() - count, values.end());
}

double link_delay(const Trace& input, const Trace& output, double level, bool inverting, double from, double to,
                  double period)
{
    const Edge rising_cause = inverting ? Edge::falling : Edge::rising;
    const Edge falling_cause = inverting ? Edge::rising : Edge::falling;
    const std::vector<double> starts[2] = {crossings(input, level, rising_cause), crossings(input, level, falling_cause)};
    const std::vector<double> arrivals[2] = {crossings(output, level, Edge::rising), crossings(output, level, Edge::falling)};

    // Take the latest causing input crossing before every output crossing, each direction apart
    double total = 0.0;
    for (int direction = 0; direction < 2; ++direction) {
        std::vector<double> delays;
        for (double arrival : arrivals[direction]) {
            if (arrival < from || arrival > to)
                continue;
            const auto after = std::upper_bound(starts[direction].begin(), starts[direction].end(), arrival);
            if (after == starts[direction].begin())
                throw Error("a link's output crosses with no input crossing before it");
            const double delay = arrival - *(after - 1);
            if (delay >= period)
                throw Error("a link delays by " + std::to_string(delay * 1e12) +
                            " ps, more than a period, so an input crossing is missing");
            delays.push_back(delay);
        }
        if (delays.size() < final_cycles / 2)
            throw Error("a link has " + std::to_string(delays.size()) + " output crossings of one direction to time, " +
                        std::to_string(final_cycles / 2) + " needed");
        total += mean(delays);
    }
    return total / 2;
}

std::vector<double> hop_delays(const Trace& source, const std::vector<Trace>& hops, double level, double period)
{
    const double end = source.time.back();
    std::vector<double> delays;
    double total = 0.0;
    for (std::size_t k = 0; k < hops.size(); ++k) {
        total += link_delay(k == 0 ? source : hops[k - 1], hops[k], level, true, end - (final_cycles + 1) * period,
                            end - period, period);
        delays.push_back(total);
    }
    return delays;
}

std::vector<Cause> causes(const Trace& hop, const Trace& source, double level, bool inverting, double delay,
                          double period)
{
    // Look back from the delay less half a period, so the pairing holds while the delay moves by up to T/2
    const double floor = delay - period / 2;
    std::vector<Cause> pairs;
    for (const bool rising : {true, false}) {
        const Edge cause = rising != inverting ? Edge::rising : Edge::falling;
        const std::vector<double> starts = crossings(source, level, cause);
        for (double arrival : crossings(hop, level, rising ? Edge::rising : Edge::falling)) {
            const auto after = std::upper_bound(starts.begin(), starts.end(), arrival - floor);
            if (after != starts.begin() && arrival - *(after - 1) < floor + period)
                pairs.push_back({*(after - 1), arrival, rising});
        }
    }
    std::sort(pairs.begin(), pairs.end(), [](const Cause& a, const Cause& b) { return a.hop < b.hop; });
    return pairs;
}

std::vector<Sample> hop_phase(const std::vector<Cause>& pairs)
{
    std::vector<Sample> phase;
    for (const Cause& pair : pairs)
        phase.push_back({pair.source, pair.hop - pair.source});
    return phase;
}

PolarPhase polar_phase(const std::vector<Cause>& pairs)
{
    PolarPhase phase;
    for (const Cause& pair : pairs)
        (pair.rising ? phase.rising : phase.falling).push_back({pair.source, pair.hop - pair.source});
    return phase;
}

int settle_cycles(const std::vector<Sample>& phase, const Segment& segment)
{
    const std::vector<double> values = in_segment(phase, segment);
    const double final_mean = mean(last(values, final_cycles, "settling"));

    // Count cycles up to the last one outside the band
    int settled = 0;
    for (std::size_t n = 0; n < values.size(); ++n)
        if (std::abs(values[n] - final_mean) > settle_tolerance)
            settled = static_cast<int>(n) + 1;
    return settled;
}

int settle_cycles(const PolarPhase& phase, const std::vector<Segment>& steps, std::size_t step)
{
    if (step >= steps.size())
        throw Error("no step " + std::to_string(step + 1));
    return std::max(settle_cycles(phase.rising, steps[step]), settle_cycles(phase.falling, steps[step]));
}

Prestep prestep(const PolarPhase& phase, const std::vector<Segment>& steps, double period)
{
    if (steps.empty())
        throw Error("the drift before the first step needs a step");
    const Segment before{steps.front().begin - prestep_cycles * period, steps.front().begin};
    Prestep result{0.0, 0.0};
    for (const auto* polarity : {&phase.rising, &phase.falling}) {
        const std::vector<double> values = in_segment(*polarity, before);
        if (values.size() < prestep_cycles)
            throw Error("the hop has " + std::to_string(values.size()) + " paired cycles before the first step, " +
                        std::to_string(prestep_cycles) + " needed");
        result.drift = std::max(result.drift, peak_to_peak(values));
        const double offset = mean(values) - mean(last(in_segment(*polarity, steps.back()), final_cycles, "final phase"));
        if (std::abs(offset) > std::abs(result.offset))
            result.offset = offset;
    }
    return result;
}

double step_excursion(const std::vector<Sample>& phase, const Segment& segment)
{
    const std::vector<double> values = in_segment(phase, segment);
    const double final_mean = mean(last(values, final_cycles, "step excursion"));
    double excursion = 0.0;
    for (double value : values)
        if (std::abs(value - final_mean) > std::abs(excursion))
            excursion = value - final_mean;
    return excursion;
}

std::vector<DetectorSample> detector_error(const std::vector<double>& sout_rising,
                                           const std::vector<double>& winc_rising, double period)
{
    std::vector<DetectorSample> error;
    for (double sout : sout_rising) {
        // Find the nearest winc edge in the sorted list
        const auto next = std::lower_bound(winc_rising.begin(), winc_rising.end(), sout);
        double nearest = NAN;
        if (next != winc_rising.end())
            nearest = *next;
        if (next != winc_rising.begin() && (std::isnan(nearest) || sout - *(next - 1) < nearest - sout))
            nearest = *(next - 1);

        if (!std::isnan(nearest) && std::abs(sout - nearest) <= period / 2)
            error.push_back({sout, nearest, sout - nearest});
    }
    return error;
}

std::vector<Sample> error_samples(const std::vector<DetectorSample>& error)
{
    std::vector<Sample> samples;
    for (const DetectorSample& sample : error)
        samples.push_back({sample.sout_time, sample.error});
    return samples;
}

double static_error(const std::vector<DetectorSample>& error, const std::vector<Segment>& steps)
{
    if (steps.empty())
        throw Error("static error needs at least one segment");
    const std::vector<Sample> samples = error_samples(error);
    double worst = 0.0;
    bool first = true;
    for (const Segment& segment : steps) {
        const double value = mean(last(in_segment(samples, segment), final_cycles, "static error"));
        if (first || std::abs(value) > std::abs(worst))
            worst = value;
        first = false;
    }
    return worst;
}

double error_spread(const std::vector<DetectorSample>& error, const std::vector<Segment>& steps)
{
    if (steps.empty())
        throw Error("error spread needs at least one segment");
    const std::vector<Sample> samples = error_samples(error);
    double worst = 0.0;
    for (const Segment& segment : steps)
        worst = std::max(worst, peak_to_peak(last(in_segment(samples, segment), steady_cycles, "error spread")));
    return worst;
}

std::vector<Sample> arrival(const std::vector<double>& input, const std::vector<double>& window,
                            double period)
{
    std::vector<DetectorSample> matched = detector_error(input, window, period);
    std::vector<Sample> samples;
    for (const DetectorSample& sample : matched)
        samples.push_back({sample.sout_time, sample.error});
    return samples;
}

Range operating_range(const std::vector<std::vector<Sample>>& arrivals, const std::vector<Segment>& steps)
{
    if (arrivals.empty() || steps.empty())
        throw Error("operating point needs arrivals and segments");
    Range range{INFINITY, -INFINITY};
    for (const auto& polarity : arrivals)
        for (const Segment& segment : steps) {
            const double value = mean(last(in_segment(polarity, segment), final_cycles, "operating point"));
            range.low = std::min(range.low, value);
            range.high = std::max(range.high, value);
        }
    return range;
}

double value_at(const Trace& trace, double time)
{
    const auto& t = trace.time;
    if (time < t.front() || time > t.back())
        throw Error("time outside the table");
    const auto after = std::lower_bound(t.begin(), t.end(), time);
    const std::size_t i = after - t.begin();
    if (i == 0 || t[i] == time)
        return trace.value[i];
    const double fraction = (time - t[i - 1]) / (t[i] - t[i - 1]);
    return trace.value[i - 1] + fraction * (trace.value[i] - trace.value[i - 1]);
}

std::vector<Decision> decisions(const std::vector<double>& winc_rising, const Trace& sample_enable,
                                const Trace& late, double level, double latch_delay)
{
    std::vector<Decision> result;
    for (double edge : winc_rising) {
        // Skip an evaluation whose latched result falls past the end of the run
        if (edge + latch_delay > late.time.back())
            continue;
        if (value_at(sample_enable, edge) > level)
            result.push_back({edge, value_at(late, edge + latch_delay) > level});
    }
    return result;
}

int wrong_decisions(const std::vector<Decision>& decisions, const std::vector<DetectorSample>& error,
                    double period)
{
    int wrong = 0;
    for (const Decision& decision : decisions) {
        const auto match = std::min_element(error.begin(), error.end(), [&](const auto& a, const auto& b) {
            return std::abs(a.winc_time - decision.time) < std::abs(b.winc_time - decision.time);
        });

        // Count a decision with no surf edge to compare as wrong, since it can't be checked
        if (match == error.end() || std::abs(match->winc_time - decision.time) > period / 2) {
            ++wrong;
            continue;
        }
        if (std::abs(match->error) > decision_dead_band && decision.late != (match->error > 0))
            ++wrong;
    }
    return wrong;
}

EdgeCount edge_count(const std::vector<double>& source, const std::vector<Cause>& pairs, double delay,
                     double period, double begin, double end)
{
    EdgeCount count{0, 0};
    double first = NAN;
    double final = NAN;
    for (double edge : source)
        if (edge >= begin && edge + delay <= end - period / 4) {
            if (std::isnan(first))
                first = edge;
            final = edge;
            ++count.source;
        }
    if (count.source == 0)
        throw Error("no source edge in the span for the edge count");

    // Count hop crossings whose cause lies in the counted span
    for (const Cause& pair : pairs)
        if (pair.source >= first && pair.source <= final)
            ++count.hop;
    return count;
}

bool LockCheck::locked(const Range& interval) const
{
    return edges.source == edges.hop && spread <= spread_limit && operating.low >= interval.low &&
           operating.high <= interval.high && wrong == 0;
}

double average(const Trace& trace, double begin, double end)
{
    const auto& t = trace.time;
    if (!(end > begin) || begin < t.front() || end > t.back())
        throw Error("averaging window lies outside the table or is empty");

    // Integrate over the samples inside, then the two partial intervals at the ends
    double area = 0.0;
    double previous_time = begin;
    double previous_value = value_at(trace, begin);
    for (std::size_t i = 0; i < t.size(); ++i) {
        if (t[i] <= begin)
            continue;
        if (t[i] >= end)
            break;
        area += 0.5 * (trace.value[i] + previous_value) * (t[i] - previous_time);
        previous_time = t[i];
        previous_value = trace.value[i];
    }
    area += 0.5 * (value_at(trace, end) + previous_value) * (end - previous_time);
    return area / (end - begin);
}

double delivered_power(const Trace& current, double vdd, double begin, double end)
{
    // Flip the sign because an ngspice source current is negative while it delivers power
    return -vdd * average(current, begin, end);
}

double grid_residual(const std::vector<double>& edges)
{
    if (edges.size() < 4)
        throw Error("grid fit needs at least 4 edges of each polarity, got " + std::to_string(edges.size()));

    // Fit t = t0 + n T by least squares, times taken from the first edge to keep precision
    const double count = static_cast<double>(edges.size());
    const double index_mean = (count - 1) / 2;
    double time_mean = 0.0;
    for (double edge : edges)
        time_mean += edge - edges.front();
    time_mean /= count;
    double covariance = 0.0;
    double variance = 0.0;
    for (std::size_t n = 0; n < edges.size(); ++n) {
        covariance += (n - index_mean) * (edges[n] - edges.front() - time_mean);
        variance += (n - index_mean) * (n - index_mean);
    }
    const double slope = covariance / variance;

    // Take pk-pk of the residuals
    std::vector<double> residual;
    for (std::size_t n = 0; n < edges.size(); ++n)
        residual.push_back(edges[n] - edges.front() - time_mean - slope * (n - index_mean));
    return peak_to_peak(residual);
}

double grid_residual(const std::vector<double>& rising, const std::vector<double>& falling)
{
    return std::max(grid_residual(rising), grid_residual(falling));
}

}  // namespace meas
