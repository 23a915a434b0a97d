// Edge and supply measurements
#pragma once

#include <cstddef>
#include <vector>

#include "table.hpp"

namespace meas {

enum class Edge { rising, falling };

// Times where the signal crosses level in one direction
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge);
std::vector<double> crossings(const Trace& trace, double level, Edge edge);

// Both directions merged in time order
std::vector<double> all_crossings(const Trace& trace, double level);

// Edges from begin to end, both included
std::vector<double> in_window(const std::vector<double>& edges, double begin, double end);

// One sample of a per-cycle quantity, placed at the time that assigns it to a segment
struct Sample {
    double time;
    double value;
};

// A segment runs from one step to the next step or to the end of the run
struct Segment {
    double begin;
    double end;
};

std::vector<Segment> segments(const std::vector<double>& step_times, double end_time);
std::vector<double> in_segment(const std::vector<Sample>& samples, const Segment& segment);

double mean(const std::vector<double>& values);
double peak_to_peak(const std::vector<double>& values);
std::vector<double> last(const std::vector<double>& values, std::size_t count, const char* what);

// Hop crossing and the source crossing that caused it
struct Cause {
    double source;
    double hop;
    bool rising;
};

// Delay of one link, each output crossing from `from` to `to` less the latest input crossing before it of the
// direction that causes it, averaged over each direction and then over both; every link must delay by less than a
// period
double link_delay(const Trace& input, const Trace& output, double level, bool inverting, double from, double to,
                  double period);

// Delay of every hop from the source over the final cycles, summed link by link: the source to the first hop, then
// stage by stage
// Every stage inverts, so each link inverts. The last period is left out, because the source may stop before the
// hops' last crossings.
std::vector<double> hop_delays(const Trace& source, const std::vector<Trace>& hops, double level, double period);

// Pair each hop crossing with the source crossing of the causing direction that lies from delay - T/2 to
// delay + T/2 before it
// A crossing with no such source crossing (a start-up pulse) is left out.
std::vector<Cause> causes(const Trace& hop, const Trace& source, double level, bool inverting, double delay,
                          double period);

// Hop crossing less its cause, placed at the cause, both directions merged or each direction of the hop apart
std::vector<Sample> hop_phase(const std::vector<Cause>& pairs);

struct PolarPhase {
    std::vector<Sample> rising;
    std::vector<Sample> falling;
};

PolarPhase polar_phase(const std::vector<Cause>& pairs);

// Settling after one step, each polarity against its own final mean, worse polarity kept
constexpr double settle_tolerance = 2e-12;
constexpr std::size_t final_cycles = 16;

int settle_cycles(const std::vector<Sample>& phase, const Segment& segment);
int settle_cycles(const PolarPhase& phase, const std::vector<Segment>& steps, std::size_t step);

// Drift of a hop's phase over the cycles before the first step, the worse polarity kept, and the larger offset of
// its mean there from the final mean of the last segment, sign kept
constexpr std::size_t prestep_cycles = 8;
constexpr double prestep_tolerance = 0.2e-12;

struct Prestep {
    double drift;
    double offset;
};

Prestep prestep(const PolarPhase& phase, const std::vector<Segment>& steps, double period);

// Largest phase excursion from the segment's final mean, signed
double step_excursion(const std::vector<Sample>& phase, const Segment& segment);

// Detector error e(n), surf output rising less the nearest winc rising within half a period
struct DetectorSample {
    double sout_time;
    double winc_time;
    double error;
};

std::vector<DetectorSample> detector_error(const std::vector<double>& sout_rising,
                                           const std::vector<double>& winc_rising, double period);
std::vector<Sample> error_samples(const std::vector<DetectorSample>& error);

// Mean e over the final cycles of each segment, the largest magnitude kept with its sign
double static_error(const std::vector<DetectorSample>& error, const std::vector<Segment>& steps);

// Largest pk-pk of e over the last 20 cycles of any segment
constexpr std::size_t steady_cycles = 20;
double error_spread(const std::vector<DetectorSample>& error, const std::vector<Segment>& steps);

// Surfing arrival s(n), input crossing less the nearest window crossing of the same direction
std::vector<Sample> arrival(const std::vector<double>& input, const std::vector<double>& window,
                            double period);

// Final mean arrival of every segment and polarity, the lowest and highest kept
struct Range {
    double low;
    double high;
};

Range operating_range(const std::vector<std::vector<Sample>>& arrivals, const std::vector<Segment>& steps);

// Latched detector decision, late = true means the output was judged late (e > 0)
struct Decision {
    double time;
    bool late;
};

double value_at(const Trace& trace, double time);
std::vector<Decision> decisions(const std::vector<double>& winc_rising, const Trace& sample_enable,
                                const Trace& late, double level, double latch_delay);

// Decisions that disagree with the sign of e where |e| exceeds the dead band
constexpr double decision_dead_band = 1e-12;
int wrong_decisions(const std::vector<Decision>& decisions, const std::vector<DetectorSample>& error,
                    double period);

// Edge count of a hop against the source over the analysed span
// The source's crossings from begin on whose hop crossing is due a quarter period before the end are counted, and
// the hop's crossings caused by them.
struct EdgeCount {
    int source;
    int hop;
};

EdgeCount edge_count(const std::vector<double>& source, const std::vector<Cause>& pairs, double delay,
                     double period, double begin, double end);

// Lock criteria for one hop
constexpr double spread_limit = 1e-12;

struct LockCheck {
    EdgeCount edges;
    double spread;
    Range operating;
    int wrong;
    bool locked(const Range& interval) const;
};

// Time average by the trapezoid rule, the end points interpolated
double average(const Trace& trace, double begin, double end);

// Power delivered by a supply source, positive when delivered, in watts
double delivered_power(const Trace& current, double vdd, double begin, double end);

// Straight-line grid residual pk-pk of one polarity, then the worse of the two
double grid_residual(const std::vector<double>& edges);
double grid_residual(const std::vector<double>& rising, const std::vector<double>& falling);

}  // namespace meas
