// Scenarios of the model bench
#pragma once

#include <array>
#include <cmath>
#include <functional>
#include <ostream>
#include <string>
#include <vector>

#include "model.hpp"

namespace model {

// Run one command line of crasurf-model, figures to out and errors to err, returning the exit code
int run(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

// Temperature of a corner's sign-off runs, or the only characterised temperature
double corner_temperature(const Characterisation& characterisation);

// Line units of a code, band times the cell units plus fine
int code_units(const Code& code, int cell_units);

// The value of larger magnitude, sign kept (the first on a tie)
double larger_magnitude(double first, double second);

// How far D of each direction across a band hop lies outside the span of D before and after it (negative when
// shorter), and the one of larger size
struct HopShift {
    std::array<double, 2> edge{};
    double worst = 0;
};

HopShift hop_shift(const std::array<double, 2>& before, const std::array<double, 2>& across,
                   const std::array<double, 2>& after);

// Peak-to-peak span of a series
struct Span {
    double low = INFINITY;
    double high = -INFINITY;

    void add(double value);
    double peak_to_peak() const { return high - low; }
};

// A loss of lock as the model bench counts it: locked falling or lock_lost rising since the last status
inline bool loses_lock(bool was_locked, bool was_lock_lost, const StageStatus& status)
{
    return (was_locked && !status.locked) || (!was_lock_lost && status.lock_lost);
}

// Losses and relocks of every stage from an event on, from the controller's status after each logic clock
class RelockLog {
public:
    RelockLog(int stages, double event_time);

    void update(const StageStatus& status);

    struct Stage {
        long loss = -1;          // logic cycle of the first loss at or after the event
        long relock = -1;        // first lock after that loss
        long last_lock = -1;     // last lock after that loss
        int losses = 0;          // losses at or after the event
        bool range = false;      // out_of_range set at or after the event
    };
    const std::vector<Stage>& stages() const { return stages_; }

    // Largest first relock over the stages that lost lock, in logic cycles
    struct Result {
        bool lost = false;
        bool relocked = true;
        long cycles = 0;
    };
    Result result() const;

private:
    double event_time_;
    std::vector<Stage> stages_;
    std::vector<bool> locked_;
    std::vector<bool> lock_lost_;
};

// One-way runs of the drift trim as the logic counts them: fine steps in one direction, band hops left out, from
// the first trim step after each lock
class TrimRuns {
public:
    explicit TrimRuns(int stages) : last_(stages), tracking_(stages, false), up_(stages, false), run_(stages, 0) {}

    void update(const StageStatus& status);
    int longest() const { return longest_; }

private:
    std::vector<Code> last_;
    std::vector<bool> tracking_;
    std::vector<bool> up_;
    std::vector<int> run_;
    int longest_ = 0;
};

// Scan of a rising list of steps from the smallest up to the first that fails
struct StepScan {
    double largest = 0;          // largest step with every step up to it passing, 0 when the first fails
    double first_failure = NAN;  // NaN when every step passed
    bool whole_list = false;     // every step passed, so the list's end bounds the result and no failure does
};

StepScan scan_steps(const std::vector<double>& steps, const std::function<bool(double)>& passes);

// Step that every start point follows: the least largest step of the scans that met a failure, or the largest step
// scanned when none did
double tracked_step(const std::vector<StepScan>& scans);

// Cold start to lock at one period and temperature, for every stage
struct ColdStart {
    bool locked = false;          // every stage locked at the end
    double lock_time = 0;         // when the last stage first locked
    std::vector<Code> codes;      // at the end
    std::vector<bool> out_of_range_seen;
    std::vector<bool> out_of_range_end;
};

ColdStart cold_start(const Characterisation& characterisation, double period, double temperature, double run_time,
                     int stages = 4);

}  // namespace model
