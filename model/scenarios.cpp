// Scenarios of the model bench
#include "scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>

#include "options.hpp"

namespace model {

namespace {

const char* const help_text = R"(usage: crasurf-model COMMAND OPTIONS

bench --tables DIR [--temp C] [--only NAME,...] [--wander-trace FILE]
      [--relock-trace FILE]
  Runs the model bench's scenarios on one corner's characterisation folder
  (stage.txt, line_TEMP.dat, gs_TEMP.dat) and prints ramp_phase_ps,
  ramp_lock_losses, ramp_longest_run, trim_bandwidth_mhz,
  calibration_failures, range_flag_errors, tracking_lock_losses,
  tracking_longest_run, tracking_edges_lost, relock_cycles (with
  relock_cycles_CASE for every relock case that lost lock),
  jump_losses_missed, relock_null_failures, relock_false_locks,
  stop_recovery_cycles, tracked_rise_pct, tracked_fall_pct,
  restart_cycles_rise, restart_cycles_fall, restart_null_failures and
  hop4_wander_ps. --temp sets the corner temperature (default from the
  corner name tt, ss or ff). --only runs some of the scenarios ramp, trim,
  calibration (with the range flags), tracking, relock, frequency, restart
  and wander. frequency scans steps of the source period in half percents,
  up from 3.2 and 4.0 GHz and down from 4.8 and 4.0 GHz, to the first step
  that the chain does not follow in lock onto the fundamental null with no
  edge lost. restart writes CTRL restart to every stage 1 and 20 us after
  changes between 3.2, 4.0 and 4.8 GHz and counts the cycles to lock.
  --wander-trace writes the wander scenario's span to FILE, one row for
  each logic cycle of stage 4, `time_us rise_min_ps rise_max_ps fall_min_ps
  fall_max_ps code1 code2 code3 code4`: the lowest and highest far-end
  phase of hop 4 of each polarity since the row before, and the codes of
  the four stages. The last row closes the span, so the trace's own pk-pk
  is hop4_wander_ps. --relock-trace writes every relock case to FILE, one
  row for each logic clock that changed a stage's state, code or flags,
  `case stage time_us cycle state code locked lock_lost out_of_range late
  e_ps runts`, with late and e of the decision that the clock took and the
  runt pairs the stage has dropped since the case began. The printed
  figures do not change.

steps --tables DIR --codes B:F[,B:F,B:F,B:F] --period-ps T --step-cycles 10,60
      --step-frac 0.3 --cycles 110 [--temp C] [--warmup-cycles N]
  Holds the codes with the logic off, steps the source phase by +frac T/2 and
  then -frac T/2 at the given cycles, and prints `cycle hop polarity phi_ps`
  for every far-end crossing of hops 0 to 4. Cycle 0 follows N warm-up cycles
  (default 100).

hopshift --spans FILE
  Reads three rows of linesweep output (D of each direction before a band
  hop, across it and after it) and prints, per direction, how far D across
  the hop lies outside the span of D before and after (negative when it is
  shorter), then hop_shift_ps, the one of larger size.
)";

constexpr double ps_per_ns = 1e3;
constexpr double ps_per_us = 1e6;
constexpr double ps_per_ms = 1e9;
constexpr double never = 1e6;
constexpr double lowest_ghz = 3.2;
constexpr double highest_ghz = 4.8;

double cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

std::string fixed(double value, int digits = 3)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

double period_of_ghz(double ghz)
{
    return 1e3 / ghz;
}

// Lock events of every stage, from the controller's status after each logic clock
struct Watch {
    explicit Watch(int stages)
        : first_lock(stages, NAN), locked(stages, false), lock_lost(stages, false), losses(stages, 0),
          out_of_range_seen(stages, false), out_of_range(stages, false), cycles(stages, 0), codes(stages)
    {
    }

    void update(const StageStatus& status)
    {
        const int i = status.stage - 1;
        const bool lost = loses_lock(locked[i], lock_lost[i], status);
        if (lost && !std::isnan(first_lock[i]))
            ++losses[i];
        if (status.locked && std::isnan(first_lock[i]))
            first_lock[i] = status.time;
        if (status.out_of_range)
            out_of_range_seen[i] = true;
        locked[i] = status.locked;
        lock_lost[i] = status.lock_lost;
        out_of_range[i] = status.out_of_range;
        cycles[i] = status.logic_cycles;
        codes[i] = status.code;
    }

    bool all_locked() const { return std::all_of(locked.begin(), locked.end(), [](bool value) { return value; }); }

    double last_first_lock() const
    {
        double last = 0;
        for (double time : first_lock)
            last = std::max(last, time);
        return last;
    }

    int total_losses() const
    {
        int total = 0;
        for (int count : losses)
            total += count;
        return total;
    }

    std::vector<double> first_lock;
    std::vector<bool> locked;
    std::vector<bool> lock_lost;
    std::vector<int> losses;
    std::vector<bool> out_of_range_seen;
    std::vector<bool> out_of_range;
    std::vector<long> cycles;
    std::vector<Code> codes;
};

// Run in slices until the condition holds or the time runs out, returning the time reached
double run_while(Chain& chain, double until, double slice, const std::function<bool()>& done)
{
    double time = chain.time();
    while (time < until) {
        time = std::min(until, time + slice);
        chain.run_until(time);
        if (done())
            break;
    }
    return time;
}

double mean_delay(const Characterisation& characterisation, const Code& code, double temperature)
{
    return (characterisation.delay(code, Polarity::rise, temperature) +
            characterisation.delay(code, Polarity::fall, temperature)) / 2;
}

double mean_null(const Characterisation& characterisation, double period, double temperature)
{
    return (characterisation.null_delay(period, Polarity::rise, temperature) +
            characterisation.null_delay(period, Polarity::fall, temperature)) / 2;
}

// D of one fine step up at a code (down at fine 31)
double fine_step(const Characterisation& characterisation, const Code& code, double temperature)
{
    const Code other{code.band, code.fine == 31 ? 30 : code.fine + 1};
    return std::abs(mean_delay(characterisation, other, temperature) - mean_delay(characterisation, code, temperature));
}

struct Report {
    std::ostream& out;

    void note(const std::string& text) { out << "# " << text << std::endl; }
    void figure(const std::string& name, const std::string& value) { out << name << " = " << value << std::endl; }
};

// Ramp -40 to 125 C at 10 C/ms and back, after a cold start at -40 C
void ramp(const Characterisation& characterisation, Report& report)
{
    const double start = cpu_seconds();
    const double settle = 50 * ps_per_us;
    const double leg = 16.5 * ps_per_ms;
    TemperatureProfile profile(-40);
    profile.to(settle, -40).to(settle + leg, 125).to(settle + 2 * leg, -40);
    Chain chain(characterisation, SourcePlan(250), profile);
    Watch watch(4);
    TrimRuns runs(4);
    chain.on_logic([&](const StageStatus& status) {
        watch.update(status);
        runs.update(status);
    });

    double worst = 0;
    double worst_time = 0;
    int worst_stage = 0;
    chain.on_decision([&](const Decision& decision) {
        if (std::isnan(watch.first_lock[decision.stage - 1]) || larger_magnitude(worst, decision.error) == worst)
            return;
        worst = decision.error;
        worst_time = decision.time;
        worst_stage = decision.stage;
    });

    chain.run_until(settle);
    if (!watch.all_locked()) {
        report.note("ramp: the chain had not locked at -40 C after " + fixed(settle / ps_per_us, 0) +
                    " us (model), so the ramp figures stand as failed");
        report.figure("ramp_phase_ps", fixed(never, 0));
        report.figure("ramp_lock_losses", fixed(never, 0));
        report.figure("ramp_longest_run", fixed(never, 0));
        return;
    }
    report.note("ramp: every stage locked at -40 C by " + fixed(watch.last_first_lock() / ps_per_us, 2) + " us");
    for (int ms = 1; ms <= 33; ++ms) {
        chain.run_until(settle + ms * ps_per_ms);
        if (ms % 3 == 0 || ms == 33) {
            std::ostringstream line;
            line << "ramp: " << ms << " ms, " << fixed(profile.at(chain.time()), 1) << " C, codes";
            for (int k = 1; k <= 4; ++k)
                line << ' ' << format_code(chain.status(k).code);
            line << ", largest |e| so far " << fixed(std::abs(worst)) << " ps, losses " << watch.total_losses();
            report.note(line.str());
        }
    }
    report.note("ramp: largest e " + fixed(worst) + " ps at stage " + std::to_string(worst_stage) + ", " +
                fixed(worst_time / ps_per_ms, 3) + " ms");
    report.note("ramp_phase_ps from the model (crasurf-model bench): largest |e| of the sampled decisions of any "
                "stage after its first lock, 4 GHz, -40 to 125 C and back at 10 C/ms");
    report.figure("ramp_phase_ps", fixed(std::abs(worst)));
    report.note("ramp_lock_losses from the model (crasurf-model bench): lock_lost rising or locked falling, any "
                "stage, through both ramps");
    report.figure("ramp_lock_losses", std::to_string(watch.total_losses()));
    report.note("ramp_longest_run from the model (crasurf-model bench): longest one-way run of trim steps, band hops "
                "left out, any stage, through both ramps");
    report.figure("ramp_longest_run", std::to_string(runs.longest()));
    report.note("ramp: cpu_seconds " + fixed(cpu_seconds() - start, 1));
}

// Sinusoidal D of one fine step on one locked stage, the code's fundamental against frequency
void trim_bandwidth(const Characterisation& characterisation, double temperature, Report& report)
{
    const double start = cpu_seconds();
    const std::vector<double> frequencies = {0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.85, 1, 1.5, 2, 5};
    const double lock_time = 20 * ps_per_us;
    std::vector<double> response;
    std::vector<bool> held;
    for (double mhz : frequencies) {
        ChainOptions options;
        options.stages = 1;
        Chain chain(characterisation, SourcePlan(250), TemperatureProfile(temperature), options);
        Watch watch(1);
        const double period = ps_per_us / mhz;
        const double begin = lock_time + period;
        const double end = begin + std::max(4 * period, 20 * ps_per_us);
        const double omega = 2 * M_PI / period;
        double sum_sin = 0, sum_cos = 0, sum = 0, sum_sin_sq = 0, sum_cos_sq = 0, samples = 0;
        chain.on_logic([&](const StageStatus& status) {
            watch.update(status);
            if (status.time < begin || status.time >= end)
                return;
            const double units = code_units(status.code, characterisation.cell_units());
            const double phase = omega * (status.time - lock_time);
            sum_sin += units * std::sin(phase);
            sum_cos += units * std::cos(phase);
            sum_sin_sq += std::sin(phase) * std::sin(phase);
            sum_cos_sq += std::cos(phase) * std::cos(phase);
            sum += units;
            samples += 1;
        });
        chain.run_until(lock_time);
        if (!watch.all_locked()) {
            report.note("trim: the stage had not locked by " + fixed(lock_time / ps_per_us, 0) + " us at " +
                        fixed(mhz, 2) + " MHz");
            response.push_back(NAN);
            held.push_back(false);
            continue;
        }
        const double step = fine_step(characterisation, watch.codes[0], temperature);
        const double amplitude = step;
        chain.disturb_delay(1, [=](double time) {
            return time < lock_time ? 0 : amplitude * std::sin(omega * (time - lock_time));
        });
        const int before = watch.total_losses();
        chain.run_until(end);
        const int losses = watch.total_losses() - before;
        held.push_back(losses == 0);

        // Take the fundamental by projection, in fine units against the injected D in fine steps
        const double in_phase = sum_sin / sum_sin_sq;
        const double quadrature = sum_cos / sum_cos_sq;
        const double gain = std::hypot(in_phase, quadrature);
        response.push_back(gain);
        report.note("trim: " + fixed(mhz, 2) + " MHz, D amplitude " + fixed(step) + " ps (one step), code gain " +
                    fixed(gain) + ", phase " + fixed(std::atan2(quadrature, in_phase) * 180 / M_PI, 0) +
                    " deg, " + fixed(samples, 0) + " logic cycles, mean code " + fixed(sum / samples, 1) + " units" +
                    (losses > 0 ? ", lost lock " + std::to_string(losses) + " times (left out)" : ""));
    }

    // Find where the response falls 3 dB below the lowest frequency's, over the points that held lock
    double bandwidth = NAN;
    double reference = NAN;
    double previous_mhz = NAN;
    double previous = NAN;
    for (std::size_t i = 0; i < frequencies.size() && std::isnan(bandwidth); ++i) {
        if (!held[i])
            continue;
        if (std::isnan(reference))
            reference = response[i];
        const double level = response[i] / reference;
        if (level < M_SQRT1_2 && !std::isnan(previous)) {
            const double share = (std::log(previous) - std::log(M_SQRT1_2)) / (std::log(previous) - std::log(level));
            bandwidth = std::exp(std::log(previous_mhz) + share * (std::log(frequencies[i]) - std::log(previous_mhz)));
        }
        previous = level;
        previous_mhz = frequencies[i];
    }
    std::string lost;
    for (std::size_t i = 0; i < frequencies.size(); ++i)
        if (!held[i])
            lost += " " + fixed(frequencies[i], 2);
    if (!lost.empty())
        report.note("trim: the stage lost lock at" + lost + " MHz, which are left out");
    report.note("trim_bandwidth_mhz from the model (crasurf-model bench): -3 dB of the code's response to a "
                "sinusoidal D of one fine step amplitude on stage 1 in lock, 4 GHz, against its response at " +
                fixed(frequencies.front(), 2) + " MHz, log-interpolated, frequencies that lost lock left out");
    if (std::isnan(bandwidth)) {
        report.note("trim: the response never fell 3 dB within " + fixed(frequencies.front(), 2) + " to " +
                    fixed(frequencies.back(), 2) + " MHz");
        report.figure("trim_bandwidth_mhz", fixed(never, 0));
    } else
        report.figure("trim_bandwidth_mhz", fixed(bandwidth));
    report.note("trim: cpu_seconds " + fixed(cpu_seconds() - start, 1));
}

// Cold starts at 3.2, 4.0 and 4.8 GHz, then out_of_range below and above the line's range
void calibration_and_range(const Characterisation& characterisation, double temperature, Report& report)
{
    const double start = cpu_seconds();
    int calibration_failures = 0;
    int range_errors = 0;
    for (double ghz : {3.2, 4.0, 4.8}) {
        const double period = period_of_ghz(ghz);
        const ColdStart result = cold_start(characterisation, period, temperature, 100 * ps_per_us);
        const double null = mean_null(characterisation, period, temperature);
        bool good = result.locked;
        bool flag_good = true;
        std::ostringstream line;
        line << "calibration: " << fixed(ghz, 1) << " GHz, null D " << fixed(null, 1) << " ps, lock at "
             << fixed(result.lock_time / ps_per_us, 2) << " us, stages";
        for (std::size_t k = 0; k < result.codes.size(); ++k) {
            const double delay = mean_delay(characterisation, result.codes[k], temperature);
            good = good && std::abs(delay - null) <= 0.15 * null;
            flag_good = flag_good && !result.out_of_range_seen[k];
            line << ' ' << format_code(result.codes[k]) << " (D " << fixed(delay, 1) << ")";
        }
        line << (result.locked ? "" : ", not all locked") << (good ? ", pass" : ", FAIL")
             << (flag_good ? "" : ", out_of_range was set");
        report.note(line.str());
        calibration_failures += good ? 0 : 1;
        range_errors += flag_good ? 0 : 1;
    }
    report.note("calibration_failures from the model (crasurf-model bench): cold starts at 3.2, 4.0 and 4.8 GHz, " +
                fixed(temperature, 0) + " C, each fails unless every stage locks with D within 0.15 D of the null");
    report.figure("calibration_failures", std::to_string(calibration_failures));

    // Go 10 % past each end of the periods whose null the line covers
    const double margin = 0.10;
    const auto range = characterisation.period_range(temperature);
    report.note("range: the line's null covers " + fixed(1e3 / range[1], 2) + " to " + fixed(1e3 / range[0], 2) +
                " GHz at " + fixed(temperature, 0) + " C, cases taken " + fixed(margin * 100, 0) + " % outside");
    for (double period : {range[1] * (1 + margin), range[0] * (1 - margin)}) {
        const ColdStart result = cold_start(characterisation, period, temperature, 100 * ps_per_us);
        bool flag_good = true;
        std::ostringstream line;
        line << "range: " << fixed(1e3 / period, 2) << " GHz, out_of_range at the end";
        for (std::size_t k = 0; k < result.codes.size(); ++k) {
            flag_good = flag_good && result.out_of_range_end[k];
            line << ' ' << result.out_of_range_end[k];
        }
        line << ", codes";
        for (const Code& code : result.codes)
            line << ' ' << format_code(code);
        line << (flag_good ? ", pass" : ", FAIL");
        report.note(line.str());
        range_errors += flag_good ? 0 : 1;
    }
    report.note("range_flag_errors from the model (crasurf-model bench): out_of_range clear through the cold starts "
                "at 3.2, 4.0 and 4.8 GHz and set at the end below and above the range, wrong cases counted");
    report.figure("range_flag_errors", std::to_string(range_errors));
    report.note("calibration and range: cpu_seconds " + fixed(cpu_seconds() - start, 1));
}

// One row of the relock trace, taken after a logic clock that changed a stage's state, code or flags
struct RelockRow {
    int stage = 0;
    double time = 0;
    long cycle = 0;
    int state = 0;
    Code code;
    bool locked = false;
    bool lock_lost = false;
    bool out_of_range = false;
    bool late = false;
    double error = NAN;
    long runts = 0;
};

// Rows of one relock case, with the stages' last decisions and last rows
class RelockTrace {
public:
    explicit RelockTrace(int stages) : last_(stages), decision_(stages) {}

    void decision(const Decision& decision) { decision_[decision.stage - 1] = decision; }

    void status(const StageStatus& status)
    {
        const int i = status.stage - 1;
        RelockRow row;
        row.stage = status.stage;
        row.time = status.time;
        row.cycle = status.logic_cycles;
        row.state = status.state;
        row.code = status.code;
        row.locked = status.locked;
        row.lock_lost = status.lock_lost;
        row.out_of_range = status.out_of_range;
        row.late = decision_[i].late;
        row.error = decision_[i].stage != 0 ? decision_[i].error : NAN;
        row.runts = status.runts;
        const RelockRow& last = last_[i];
        if (last.stage != 0 && last.state == row.state && last.code == row.code && last.locked == row.locked &&
            last.lock_lost == row.lock_lost && last.out_of_range == row.out_of_range)
            return;
        last_[i] = row;
        rows_.push_back(row);
    }

    // Rows by stage, then time, as the chain reports its stages block by block
    std::vector<RelockRow> rows() const
    {
        std::vector<RelockRow> sorted = rows_;
        std::stable_sort(sorted.begin(), sorted.end(), [](const RelockRow& a, const RelockRow& b) {
            return a.stage != b.stage ? a.stage < b.stage : a.time < b.time;
        });
        return sorted;
    }

private:
    std::vector<RelockRow> last_;
    std::vector<Decision> decision_;
    std::vector<RelockRow> rows_;
};

std::string state_name(int state)
{
    const char* const names[] = {"idle", "search", "acquire", "track", "range", "manual"};
    return state >= 0 && state < 6 ? names[state] : "state" + std::to_string(state);
}

void write_relock_case(std::ostream& trace, int number, const std::string& name, double event_time,
                       const RelockTrace& rows)
{
    trace << "# case " << number << ": " << name << ", event at " << fixed(event_time / ps_per_us) << " us\n";
    for (const RelockRow& row : rows.rows()) {
        trace << number << ' ' << row.stage << ' ' << fixed(row.time / ps_per_us, 4) << ' ' << row.cycle << ' '
              << state_name(row.state) << ' ' << format_code(row.code) << ' ' << row.locked << ' ' << row.lock_lost
              << ' ' << row.out_of_range << ' ' << row.late << ' ' << (std::isnan(row.error) ? "nan" : fixed(row.error))
              << ' ' << row.runts << '\n';
    }
}

void relock(const Characterisation& characterisation, double temperature, Report& report, const std::string& trace_path)
{
    const double start = cpu_seconds();
    const double event = 30 * ps_per_us;
    const double run = event + 100 * ps_per_us;
    struct Case {
        std::string key;
        std::string name;
        SourcePlan plan;
        int disturbed_stage;
        double disturbance_steps;
        double switch_time;
    };
    const double low_end = 20 * ps_per_us;
    const std::vector<Case> cases = {
        {"phase_jump", "phase jump of T/2 at 4 GHz", SourcePlan(250).phase_step(event, 125), 0, 0, event},
        {"delay_step", "D of stage 2 down 20 fine steps at 4 GHz", SourcePlan(250), 2, -20, event},
        {"frequency_step", "4.8 to 3.2 GHz", SourcePlan(period_of_ghz(4.8)).period_from(event, period_of_ghz(3.2)),
         0, 0, event},
        {"frequency_step_up", "3.2 to 4.8 GHz", SourcePlan(period_of_ghz(3.2)).period_from(event, period_of_ghz(4.8)),
         0, 0, event},
        {"input_stop", "1 us input stop at 4 GHz", SourcePlan(250).stop(event, event + ps_per_us), 0, 0, event},
        {"low_start", "2.5 GHz for 20 us then 4 GHz", SourcePlan(period_of_ghz(2.5)).period_from(low_end, 250), 0, 0,
         low_end},
    };

    // Open the trace before the first case, so a bad path fails at once
    std::ofstream trace;
    if (!trace_path.empty()) {
        trace.open(trace_path);
        if (!trace)
            throw Error("cannot write the relock trace " + trace_path);
        trace << "# relock trace from the model (crasurf-model bench) on " << characterisation.corner() << ", "
              << fixed(temperature, 0) << " C, one row for each logic clock that changed a stage's state, code or "
              << "flags, late and e from the decision that clock took, runts dropped since the case began\n"
              << "# case stage time_us cycle state code locked lock_lost out_of_range late e_ps runts\n";
    }

    double worst = 0;
    int jump_missed = 0;
    int off_null = 0;
    int false_locks = 0;
    long stop_recovery = 0;
    for (std::size_t number = 0; number < cases.size(); ++number) {
        const Case& item = cases[number];
        const bool low_start = item.key == "low_start";
        const bool input_stop = item.key == "input_stop";
        const double switch_time = item.switch_time;
        Chain chain(characterisation, item.plan, TemperatureProfile(temperature));
        Watch watch(4);
        RelockLog log(4, switch_time);
        RelockTrace rows(4);
        bool range_during_low = false;

        // Each stage's first logic clock after the input resumes, and the clock that began its last stretch of lock
        const double resume = switch_time + ps_per_us;
        std::vector<long> resumed(4, -1), lock_rise(4, -1);
        chain.on_logic([&](const StageStatus& status) {
            const int i = status.stage - 1;
            if (input_stop && status.time >= resume) {
                if (resumed[i] < 0)
                    resumed[i] = status.logic_cycles;
                if (status.locked && !watch.locked[i])
                    lock_rise[i] = status.logic_cycles;
            }
            watch.update(status);
            log.update(status);
            if (trace.is_open())
                rows.status(status);
            if (low_start && status.time < switch_time && status.out_of_range)
                range_during_low = true;
        });
        if (trace.is_open())
            chain.on_decision([&](const Decision& decision) { rows.decision(decision); });
        chain.run_until(switch_time - ps_per_us);
        const bool locked_before = watch.all_locked();
        if (item.disturbed_stage > 0) {
            const double step = fine_step(characterisation, watch.codes[item.disturbed_stage - 1], temperature);
            const double size = item.disturbance_steps * step;
            chain.disturb_delay(item.disturbed_stage, [=](double time) { return time < switch_time ? 0 : size; });
        }
        chain.run_until(run);
        const RelockLog::Result result = log.result();
        const double cycles = result.relocked ? static_cast<double>(result.cycles) : never;
        if (trace.is_open())
            write_relock_case(trace, static_cast<int>(number + 1), item.name, switch_time, rows);

        std::ostringstream line;
        line << "relock: " << item.name << ", locked before " << (locked_before ? "yes" : "no");
        if (!result.lost)
            line << ", no loss of lock";
        else if (!result.relocked)
            line << ", lost lock and never relocked within " << fixed((run - switch_time) / ps_per_us, 0)
                 << " us, counted as " << fixed(never, 0);
        else
            line << ", relocked " << fixed(cycles, 0) << " logic cycles after the loss";
        line << ", locked at the end " << (watch.all_locked() ? "yes" : "no") << ", codes";
        for (const Code& code : watch.codes)
            line << ' ' << format_code(code);
        report.note(line.str());
        if (low_start) {
            const bool clear = std::none_of(watch.out_of_range.begin(), watch.out_of_range.end(),
                                            [](bool value) { return value; });
            report.note(std::string("relock: out_of_range during 2.5 GHz ") + (range_during_low ? "set" : "NOT set") +
                        ", clear at the end at 4 GHz " + (clear ? "yes" : "NO"));
        }

        // Name the stages that lost lock again after relocking, or raised out_of_range, which the figure hides
        for (std::size_t k = 0; k < log.stages().size(); ++k) {
            const RelockLog::Stage& stage = log.stages()[k];
            const std::string name = "relock: " + item.name + ", stage " + std::to_string(k + 1);
            if (stage.losses > 1 && stage.last_lock >= 0)
                report.note(name + " lost lock " + std::to_string(stage.losses) + " times, relocked " +
                            std::to_string(stage.relock - stage.loss) + " and last locked " +
                            std::to_string(stage.last_lock - stage.loss) + " logic cycles after its first loss");
            else if (stage.losses > 1)
                report.note(name + " lost lock " + std::to_string(stage.losses) + " times");
            if (stage.range)
                report.note(name + " set out_of_range after the event");
        }

        // Every stage must flag the jump, and end on the fundamental null after the jump and the stop
        if (item.key == "frequency_step")
            for (const RelockLog::Stage& stage : log.stages())
                jump_missed += stage.loss < 0 ? 1 : 0;
        // Stages that end off the fundamental null after a rise in frequency are counted apart
        const bool checked = item.key == "frequency_step" || input_stop;
        if (checked || item.key == "frequency_step_up" || low_start) {
            const double null = mean_null(characterisation, item.plan.period_at(run), temperature);
            std::ostringstream line;
            line << "relock: " << item.name << ", null D " << fixed(null, 1) << " ps, D at the end";
            for (std::size_t k = 0; k < watch.codes.size(); ++k) {
                const double delay = mean_delay(characterisation, watch.codes[k], temperature);
                const bool good = watch.locked[k] && std::abs(delay - null) <= 0.15 * null;
                (checked ? off_null : false_locks) += good ? 0 : 1;
                line << ' ' << fixed(delay, 1) << (good ? "" : " (off)");
            }
            report.note(line.str());
        }
        if (input_stop) {
            std::ostringstream line;
            line << "relock: " << item.name << ", logic cycles from the resumption to the last lock by stage";
            for (std::size_t k = 0; k < resumed.size(); ++k) {
                const bool recovered = resumed[k] >= 0 && watch.locked[k];
                const long cycles = !recovered ? static_cast<long>(never) : std::max(0L, lock_rise[k] - resumed[k]);
                stop_recovery = std::max(stop_recovery, cycles);
                line << ' ' << cycles;
            }
            report.note(line.str());
        }

        // Give each case that lost lock its own figure
        const std::string figure = "relock_cycles_" + item.key;
        if (!result.lost)
            report.note(figure + ": " + item.name + " lost no lock, so the case gives no figure");
        else {
            report.note(figure + " from the model (crasurf-model bench): logic cycles from a loss of lock to lock "
                        "again, " + item.name + ", largest over the stages");
            report.figure(figure, fixed(cycles, 0));
        }
        worst = std::max(worst, cycles);
    }
    if (trace.is_open()) {
        trace.close();
        if (!trace)
            throw Error("writing the relock trace " + trace_path + " failed");
        report.note("relock: trace of the states and codes in " + trace_path);
    }
    report.note("relock_cycles from the model (crasurf-model bench): logic cycles from a loss of lock to lock again, "
                "largest over the cases and stages");
    report.figure("relock_cycles", fixed(worst, 0));
    report.note("jump_losses_missed from the model (crasurf-model bench): stages that flagged no loss of lock after "
                "4.8 to 3.2 GHz");
    report.figure("jump_losses_missed", std::to_string(jump_missed));
    report.note("relock_null_failures from the model (crasurf-model bench): stages not locked with D within 0.15 D of "
                "the fundamental null at the end of 4.8 to 3.2 GHz and of the 1 us input stop");
    report.figure("relock_null_failures", std::to_string(off_null));
    report.note("relock_false_locks from the model (crasurf-model bench): stages not locked with D within 0.15 D of "
                "the fundamental null at the end of 3.2 to 4.8 GHz and of 2.5 then 4 GHz");
    report.figure("relock_false_locks", std::to_string(false_locks));
    report.note("stop_recovery_cycles from the model (crasurf-model bench): logic cycles from a stage's first logic "
                "clock after a 1 us input stop to the lock it keeps to the end, 0 when it never left lock, largest "
                "over the stages");
    report.figure("stop_recovery_cycles", std::to_string(stop_recovery));
    report.note("relock: cpu_seconds " + fixed(cpu_seconds() - start, 1));
}

// What one tracking case saw from its disturbance on
struct TrackResult {
    bool locked = false;          // every stage locked when the disturbance began
    int losses = 0;
    int longest_run = 0;
    long edges_lost = 0;          // runt pairs dropped from the disturbance on
    std::vector<Code> codes;      // at the end
    std::vector<bool> locked_end;
    bool range = false;           // out_of_range set at any time
};

// Run a chain to lock, disturb it from begin, and count its losses, trim runs and dropped edges up to end
TrackResult track_case(const Characterisation& characterisation, double temperature, const SourcePlan& plan,
                       int stages, double begin, double end, const std::function<void(Chain&, const Watch&)>& disturb)
{
    ChainOptions options;
    options.stages = stages;
    Chain chain(characterisation, plan, TemperatureProfile(temperature), options);
    Watch watch(stages);
    TrimRuns runs(stages);
    std::vector<long> runts(stages, 0);
    bool started = false;
    chain.on_logic([&](const StageStatus& status) {
        watch.update(status);
        if (!started)
            runts[status.stage - 1] = status.runts;
        else
            runs.update(status);
    });
    chain.run_until(begin);
    TrackResult result;
    result.locked = watch.all_locked();
    const int before = watch.total_losses();
    std::vector<long> runts_before = runts;
    started = true;
    disturb(chain, watch);
    chain.run_until(end);
    result.losses = watch.total_losses() - before;
    result.longest_run = runs.longest();
    for (int k = 1; k <= stages; ++k)
        result.edges_lost += chain.status(k).runts - runts_before[k - 1];
    result.codes = watch.codes;
    result.locked_end = watch.locked;
    result.range = std::any_of(watch.out_of_range_seen.begin(), watch.out_of_range_seen.end(),
                               [](bool value) { return value; });
    return result;
}

// Disturbances the drift trim must follow without a loss of lock or a lost edge, and the longest one-way trim run
// each gives
void tracking(const Characterisation& characterisation, double temperature, Report& report)
{
    const double start = cpu_seconds();
    const double lock_time = 30 * ps_per_us;
    int losses = 0;
    int longest = 0;
    long edges = 0;
    int unlocked = 0;
    auto add = [&](const TrackResult& result) {
        losses += result.losses;
        longest = std::max(longest, result.longest_run);
        edges += result.edges_lost;
        unlocked += result.locked ? 0 : 1;
    };
    auto outcome = [](const TrackResult& result) {
        return std::string(result.locked ? "" : "not locked before, ") + "run " + std::to_string(result.longest_run) +
               ", losses " + std::to_string(result.losses) + ", edges lost " + std::to_string(result.edges_lost);
    };

    // Sinusoidal D of one and two fine steps on one stage
    const std::vector<double> frequencies = {0.1, 0.2, 0.3, 0.5, 0.7, 1.0};
    for (double ghz : {3.2, 4.0, 4.8})
        for (double steps : {1.0, 2.0}) {
            std::ostringstream line;
            line << "tracking: D sine of " << fixed(steps, 0) << " step" << (steps > 1 ? "s" : "") << " at "
                 << fixed(ghz, 1) << " GHz, by MHz";
            for (double mhz : frequencies) {
                const double period = ps_per_us / mhz;
                const double end = lock_time + std::max(4 * period, 20 * ps_per_us);
                const TrackResult result = track_case(
                    characterisation, temperature, SourcePlan(period_of_ghz(ghz)), 1, lock_time, end,
                    [&](Chain& chain, const Watch& watch) {
                        const double amplitude = steps * fine_step(characterisation, watch.codes[0], temperature);
                        chain.disturb_delay(1, [=](double time) {
                            return time < lock_time ? 0 : amplitude * std::sin(2 * M_PI * (time - lock_time) / period);
                        });
                    });
                add(result);
                line << "; " << fixed(mhz, 1) << ": " << outcome(result);
            }
            report.note(line.str());
        }

    // Supply 5 % down over 100 us and back, through D + tau_c's measured change at 0.95 vdd, on every stage
    const double supply_pct = characterisation.low_supply_pct();
    if (std::isnan(supply_pct)) {
        report.note("tracking: the tables give no low_supply_pct, so the supply ramp can't run and counts as a loss");
        ++losses;
    } else {
        const double ramp = 100 * ps_per_us;
        for (double ghz : {3.2, 4.0, 4.8}) {
            const double end = lock_time + 2 * ramp + 40 * ps_per_us;
            const TrackResult result = track_case(
                characterisation, temperature, SourcePlan(period_of_ghz(ghz)), 4, lock_time, end,
                [&](Chain& chain, const Watch& watch) {
                    for (int k = 1; k <= 4; ++k) {
                        const Code& code = watch.codes[k - 1];
                        const double size = supply_pct / 100 *
                            (mean_delay(characterisation, code, temperature) + characterisation.centring(code, temperature));
                        chain.disturb_delay(k, [=](double time) {
                            const double down = std::clamp((time - lock_time) / ramp, 0.0, 1.0);
                            const double up = std::clamp((time - lock_time - ramp - 20 * ps_per_us) / ramp, 0.0, 1.0);
                            return size * (down - up);
                        });
                    }
                });
            add(result);
            report.note("tracking: supply 5 % down over 100 us and back at " + fixed(ghz, 1) + " GHz, D + tau_c " +
                        (supply_pct >= 0 ? "+" : "") + fixed(supply_pct, 2) + " % at 0.95 vdd, " + outcome(result));
        }
    }

    // Frequency steps whose null lies a few fine steps away
    for (const auto& [from, to] : std::vector<std::pair<double, double>>{{4.8, 4.3}, {4.3, 4.8}}) {
        const double end = lock_time + 60 * ps_per_us;
        const TrackResult result = track_case(
            characterisation, temperature, SourcePlan(period_of_ghz(from)).period_from(lock_time, period_of_ghz(to)),
            4, lock_time, end, [](Chain&, const Watch&) {});
        add(result);
        const double null = mean_null(characterisation, period_of_ghz(to), temperature);
        int off_null = 0;
        std::string codes;
        for (const Code& code : result.codes) {
            codes += " " + format_code(code);
            off_null += std::abs(mean_delay(characterisation, code, temperature) - null) <= 0.15 * null ? 0 : 1;
        }
        losses += off_null;
        report.note("tracking: " + fixed(from, 1) + " to " + fixed(to, 1) + " GHz, " + outcome(result) + ", codes" +
                    codes + (off_null ? ", " + std::to_string(off_null) + " stages off the null, counted as losses" : ""));
    }

    report.note("tracking_lock_losses from the model (crasurf-model bench): losses of lock through D sines of one "
                "and two fine steps at 0.1 to 1 MHz on one stage, a 5 % supply ramp over 100 us and back on four, and "
                "4.8 to 4.3 GHz and back on four, at 3.2, 4.0 and 4.8 GHz, " + fixed(temperature, 0) + " C");
    report.figure("tracking_lock_losses", std::to_string(losses + unlocked));
    report.note("tracking_longest_run from the model (crasurf-model bench): longest one-way run of trim steps, band "
                "hops left out, over the same cases");
    report.figure("tracking_longest_run", std::to_string(longest));
    report.note("tracking_edges_lost from the model (crasurf-model bench): input edge pairs dropped as runts over "
                "the same cases, from each disturbance on");
    report.figure("tracking_edges_lost", std::to_string(edges));
    report.note("tracking: cpu_seconds " + fixed(cpu_seconds() - start, 1));
}

// Whether a chain locked at one period follows a step to another in lock, with no edge lost, onto the fundamental null
struct StepFollow {
    bool follows = false;
    std::string outcome;
};

StepFollow follow_step(const Characterisation& characterisation, double temperature, double from, double to)
{
    const double lock_time = 30 * ps_per_us;
    const double end = lock_time + 80 * ps_per_us;
    const TrackResult result = track_case(characterisation, temperature, SourcePlan(from).period_from(lock_time, to),
                                          4, lock_time, end, [](Chain&, const Watch&) {});
    const double null = mean_null(characterisation, to, temperature);
    StepFollow follow;
    std::string faults;
    auto fault = [&](const std::string& text) { faults += (faults.empty() ? "" : ", ") + text; };
    if (!result.locked)
        fault("not locked before");
    if (result.losses > 0)
        fault("lost lock " + std::to_string(result.losses) + " times");
    if (result.edges_lost > 0)
        fault(std::to_string(result.edges_lost) + " edge pairs lost");
    if (result.range)
        fault("out_of_range set");
    std::string codes;
    int off_null = 0;
    for (std::size_t k = 0; k < result.codes.size(); ++k) {
        const double delay = mean_delay(characterisation, result.codes[k], temperature);
        const bool good = result.locked_end[k] && std::abs(delay - null) <= 0.15 * null;
        off_null += good ? 0 : 1;
        codes += " " + format_code(result.codes[k]) + (good ? "" : " (off, D " + fixed(delay, 1) + ")");
    }
    if (off_null > 0)
        fault(std::to_string(off_null) + " stages off the null D " + fixed(null, 1) + " ps");
    follow.follows = faults.empty();
    follow.outcome = (faults.empty() ? "followed" : faults) + ", longest run " + std::to_string(result.longest_run) +
                     ", codes" + codes;
    return follow;
}

// Steps of the period in percent of the period before it, every half percent up to the one that reaches the range end
std::vector<double> period_steps(double to_end_pct)
{
    std::vector<double> steps;
    for (int i = 1; i * 0.5 < to_end_pct - 1e-6; ++i)
        steps.push_back(i * 0.5);
    steps.push_back(to_end_pct);
    return steps;
}

// Largest rise and fall of the source frequency that every stage follows in lock, from the starting points in the
// range that leave room for them
void frequency_range(const Characterisation& characterisation, double temperature, Report& report)
{
    const double start = cpu_seconds();
    struct Direction {
        std::string key;
        std::string name;
        std::vector<double> starts_ghz;
        double end_ghz;
    };
    const std::vector<Direction> directions = {{"rise", "rise", {lowest_ghz, 4.0}, highest_ghz},
                                               {"fall", "fall", {highest_ghz, 4.0}, lowest_ghz}};
    for (const Direction& direction : directions) {
        const bool rise = direction.key == "rise";
        std::vector<StepScan> scans;
        for (double from_ghz : direction.starts_ghz) {
            const double from = period_of_ghz(from_ghz);
            const double to_end_pct = 100 * std::abs(period_of_ghz(direction.end_ghz) / from - 1);
            auto period_after = [&](double pct) { return from * (1 + (rise ? -pct : pct) / 100); };
            std::string failure;
            int runs = 0;
            const StepScan scan = scan_steps(period_steps(to_end_pct), [&](double pct) {
                ++runs;
                const StepFollow follow = follow_step(characterisation, temperature, from, period_after(pct));
                if (!follow.follows)
                    failure = follow.outcome;
                return follow.follows;
            });
            scans.push_back(scan);

            std::ostringstream line;
            line << "frequency: " << direction.name << " from " << fixed(from_ghz, 1) << " GHz, " << runs
                 << " steps run, every step of the period up to " << fixed(scan.largest, 2) << " % followed (to "
                 << fixed(1e3 / period_after(scan.largest), 3) << " GHz)";
            if (scan.whole_list)
                line << ", which is the range end";
            else
                line << ", not " << fixed(scan.first_failure, 2) << " % (to "
                     << fixed(1e3 / period_after(scan.first_failure), 3) << " GHz): " << failure;
            report.note(line.str());
        }
        const std::string figure = "tracked_" + direction.key + "_pct";
        report.note(figure + " from the model (crasurf-model bench): largest step " +
                    (rise ? "down" : "up") + " of the source period, in % of the period before it, that every stage "
                    "follows from " + (rise ? "3.2 and 4.0" : "4.8 and 4.0") + " GHz with no loss of lock, no edge "
                    "lost and D within 0.15 D of the fundamental null 80 us later, every smaller step in half percents "
                    "followed too, least over the starting points, " + fixed(temperature, 0) + " C");
        report.figure(figure, fixed(tracked_step(scans), 2));
    }
    report.note("frequency: cpu_seconds " + fixed(cpu_seconds() - start, 1));
}

// The procedure for a change larger than the tracked range: the host writes CTRL with enable and restart to every
// stage once the new frequency is steady, and the chain relocks from cold searches
void restart(const Characterisation& characterisation, double temperature, Report& report)
{
    const double start = cpu_seconds();
    const double switch_time = 30 * ps_per_us;
    constexpr int enable_and_restart = 0b1001;
    constexpr int search_state = 1;
    const std::vector<std::pair<double, double>> changes = {
        {lowest_ghz, highest_ghz}, {lowest_ghz, 4.0}, {4.0, highest_ghz},
        {highest_ghz, lowest_ghz}, {highest_ghz, 4.0}, {4.0, lowest_ghz}};
    std::map<bool, long> worst = {{true, 0}, {false, 0}};
    int failures = 0;
    for (const auto& [from_ghz, to_ghz] : changes)
        for (double delay_us : {1.0, 20.0}) {
            const bool rise = to_ghz > from_ghz;
            const double to = period_of_ghz(to_ghz);
            const double write_time = switch_time + delay_us * ps_per_us;
            const double end = write_time + 100 * ps_per_us;
            Chain chain(characterisation, SourcePlan(period_of_ghz(from_ghz)).period_from(switch_time, to),
                        TemperatureProfile(temperature));
            Watch watch(4);
            bool written = false;
            std::vector<long> taken(4, -1), lock_rise(4, -1), runts(4, 0);
            std::vector<double> lock_time(4, NAN);
            std::vector<bool> searched(4, false), range_raised(4, false);
            chain.on_logic([&](const StageStatus& status) {
                const int i = status.stage - 1;
                if (written && status.time > write_time) {
                    if (taken[i] < 0) {
                        taken[i] = status.logic_cycles;
                        runts[i] = status.runts;
                    }
                    searched[i] = searched[i] || status.state == search_state;
                    range_raised[i] = range_raised[i] || (status.out_of_range && !watch.out_of_range[i]);
                    if (status.locked && !watch.locked[i]) {
                        lock_rise[i] = status.logic_cycles;
                        lock_time[i] = status.time;
                    }
                }
                watch.update(status);
            });
            chain.run_until(switch_time);
            const bool locked_before = watch.all_locked();
            chain.run_until(write_time);
            for (int k = 1; k <= 4; ++k)
                chain.write_register(k, Register::ctrl, enable_and_restart);
            written = true;
            chain.run_until(end);

            // Count the cycles from the clock that takes the write to the lock each stage keeps to the end
            const double null = mean_null(characterisation, to, temperature);
            double last = write_time;
            long edges = 0;
            int failed = locked_before ? 0 : 1;
            std::ostringstream line;
            line << "restart: " << fixed(from_ghz, 1) << " to " << fixed(to_ghz, 1) << " GHz, CTRL restart written "
                 << fixed(delay_us, 0) << " us after the change" << (locked_before ? "" : ", NOT locked before")
                 << ", null D " << fixed(null, 1) << " ps, by stage cycles to lock, code and D";
            for (int k = 0; k < 4; ++k) {
                const double delay = mean_delay(characterisation, watch.codes[k], temperature);
                const bool on_null = watch.locked[k] && std::abs(delay - null) <= 0.15 * null;
                const bool range = range_raised[k] || watch.out_of_range[k];
                const bool good = on_null && searched[k] && lock_rise[k] > taken[k] && !range;
                const long cycles = good ? lock_rise[k] - taken[k] : static_cast<long>(never);
                worst[rise] = std::max(worst[rise], cycles);
                if (good)
                    last = std::max(last, lock_time[k]);
                edges += chain.status(k + 1).runts - runts[k];
                failed += good ? 0 : 1;
                line << "; " << cycles << ' ' << format_code(watch.codes[k]) << ' ' << fixed(delay, 1)
                     << (on_null ? "" : " (off)") << (searched[k] ? "" : " (no search)")
                     << (range ? " (out_of_range)" : "");
            }
            line << "; last lock " << fixed((last - write_time) / ps_per_us, 2) << " us after the write, " << edges
                 << " edge pairs lost from the write on" << (failed ? ", FAIL" : "");
            report.note(line.str());
            failures += failed;
        }
    for (bool rise : {true, false}) {
        const std::string figure = std::string("restart_cycles_") + (rise ? "rise" : "fall");
        report.note(figure + " from the model (crasurf-model bench): logic cycles of each stage's own clock from the "
                    "write of CTRL restart to the lock it keeps to the end, largest over the stages and the " +
                    (rise ? "rises" : "falls") + " above, the write 1 or 20 us after the change");
        report.figure(figure, std::to_string(worst[rise]));
    }
    report.note("restart_null_failures from the model (crasurf-model bench): stages not locked with D within 0.15 D of "
                "the fundamental null at the end, with no search after the write of CTRL restart or with out_of_range "
                "raised after it or set at the end, over the changes above");
    report.figure("restart_null_failures", std::to_string(failures));
    report.note("restart: cpu_seconds " + fixed(cpu_seconds() - start, 1));
}

// Hop 4's phase span and the last code of each stage in one bin of the wander trace
struct WanderBin {
    std::array<Span, 2> phase;
    std::array<Code, 4> codes;
    std::array<bool, 4> clocked{};
};

void write_wander_trace(const std::string& path, const std::vector<WanderBin>& bins, std::vector<Code> codes,
                        double bin, double begin, const std::string& corner, double temperature, double span,
                        Report& report)
{
    std::ofstream trace(path);
    if (!trace)
        throw Error("cannot write the wander trace " + path);
    trace << "# wander trace from the model (crasurf-model bench) on " << corner << ", " << fixed(temperature, 0)
          << " C, 4 GHz, " << fixed(span / ps_per_us, 0) << " us in lock with every trim acting\n"
          << "# one row each " << fixed(bin / ps_per_ns, 0) << " ns: hop 4's far-end phase span of each polarity "
          << "(nan when the bin holds no crossing) and the code of each stage at the bin's end\n"
          << "# time_us rise_min_ps rise_max_ps fall_min_ps fall_max_ps code1 code2 code3 code4\n";
    for (std::size_t i = 0; i < bins.size(); ++i) {
        trace << fixed((begin + (i + 1) * bin) / ps_per_us, 4);
        for (const Span& polarity : bins[i].phase) {
            if (polarity.low > polarity.high)
                trace << " nan nan";
            else
                trace << ' ' << fixed(polarity.low, 4) << ' ' << fixed(polarity.high, 4);
        }
        for (std::size_t k = 0; k < codes.size() && k < 4; ++k) {
            if (bins[i].clocked[k])
                codes[k] = bins[i].codes[k];
            trace << ' ' << format_code(codes[k]);
        }
        trace << '\n';
    }
    trace.close();
    if (!trace)
        throw Error("writing the wander trace " + path + " failed");
    report.note("wander: trace of hop 4 and the codes in " + path);
}

// Far-end phase of hop 4 in lock with every trim acting, traced to a file when one is named
void wander(const Characterisation& characterisation, double temperature, Report& report,
            const std::string& trace_path)
{
    const double start = cpu_seconds();
    const double lock_time = 30 * ps_per_us;
    const double span = 200 * ps_per_us;
    Chain chain(characterisation, SourcePlan(250), TemperatureProfile(temperature));
    Watch watch(4);

    // Keep hop 4's phase span and the codes in bins of the span
    // The chain runs its stages and hops block by block, so crossings and logic cycles of different hops arrive out
    // of time order, and the trace bins them by their own times.
    const double bin = 10 * ps_per_ns;
    std::vector<WanderBin> bins(trace_path.empty() ? 0 : static_cast<std::size_t>(span / bin));
    // A crossing recorded outside the span goes to the nearest bin, so the trace holds what the figure takes.
    const auto bin_of = [&](double time) -> WanderBin* {
        const double index = std::floor((time - lock_time) / bin);
        if (bins.empty())
            return nullptr;
        return &bins[static_cast<std::size_t>(std::clamp(index, 0.0, bins.size() - 1.0))];
    };

    std::array<std::array<Span, 2>, 5> spans;
    bool recording = false;
    chain.on_logic([&](const StageStatus& status) {
        watch.update(status);
        if (WanderBin* place = recording ? bin_of(status.time) : nullptr) {
            place->codes[status.stage - 1] = status.code;
            place->clocked[status.stage - 1] = true;
        }
    });
    chain.on_crossing([&](const Crossing& crossing) {
        if (!recording || std::isnan(crossing.phase))
            return;
        spans[crossing.hop][crossing.rising ? 0 : 1].add(crossing.phase);
        if (WanderBin* place = crossing.hop == 4 ? bin_of(crossing.time) : nullptr)
            place->phase[crossing.rising ? 0 : 1].add(crossing.phase);
    });
    chain.run_until(lock_time);
    const std::vector<Code> codes_at_lock = watch.codes;
    const bool locked = watch.all_locked();
    const int losses_before = watch.total_losses();
    recording = true;
    chain.run_until(lock_time + span);

    if (!trace_path.empty())
        write_wander_trace(trace_path, bins, codes_at_lock, bin, lock_time, characterisation.corner(), temperature,
                           span, report);
    for (int hop = 1; hop <= 4; ++hop)
        report.note("wander: hop " + std::to_string(hop) + " far-end phase pk-pk rise " +
                    fixed(spans[hop][0].peak_to_peak()) + " ps, fall " + fixed(spans[hop][1].peak_to_peak()) + " ps");
    if (!locked || watch.total_losses() != losses_before)
        report.note("wander: the chain was not in lock through the whole span");
    report.note("hop4_wander_ps from the model (crasurf-model bench): pk-pk far-end phase of hop 4, the worse "
                "polarity, 4 GHz, " + fixed(temperature, 0) + " C, " + fixed(span / ps_per_us, 0) +
                " us in lock with every trim acting");
    report.figure("hop4_wander_ps", fixed(std::max(spans[4][0].peak_to_peak(), spans[4][1].peak_to_peak())));
    report.note("wander: cpu_seconds " + fixed(cpu_seconds() - start, 1));
}

const std::set<std::string> scenario_names = {"ramp",   "trim",      "calibration", "tracking",
                                              "relock", "frequency", "restart",     "wander"};

int bench(const meas::Options& options, std::ostream& out)
{
    const Characterisation characterisation = Characterisation::load(meas::required(options, "tables"));
    if (characterisation.held())
        throw Error(meas::required(options, "tables") + " measures the held code " +
                    format_code(characterisation.held_code()) + " alone, which serves the steps command only");
    const double temperature =
        options.count("temp") ? meas::number(options, "temp") : corner_temperature(characterisation);
    Report report{out};
    report.note("model bench on " + characterisation.corner() + " at " + fixed(temperature, 0) +
                " C, every figure below from the model (crasurf-model bench)");
    std::set<std::string> only;
    if (options.count("only"))
        for (const std::string& name : meas::split_list(options.at("only"), "--only")) {
            if (!scenario_names.count(name))
                throw Error("no scenario " + name + "; the scenarios are ramp, trim, calibration, tracking, relock, "
                            "frequency, restart and wander");
            only.insert(name);
        }
    auto wanted = [&](const std::string& name) { return only.empty() || only.count(name); };
    const std::string trace_path = options.count("wander-trace") ? options.at("wander-trace") : "";
    if (options.count("wander-trace") && (trace_path.empty() || !wanted("wander")))
        throw Error("--wander-trace needs a file name and the wander scenario");
    const std::string relock_trace = options.count("relock-trace") ? options.at("relock-trace") : "";
    if (options.count("relock-trace") && (relock_trace.empty() || !wanted("relock")))
        throw Error("--relock-trace needs a file name and the relock scenario");
    if (wanted("ramp"))
        ramp(characterisation, report);
    if (wanted("trim"))
        trim_bandwidth(characterisation, temperature, report);
    if (wanted("calibration"))
        calibration_and_range(characterisation, temperature, report);
    if (wanted("tracking"))
        tracking(characterisation, temperature, report);
    if (wanted("relock"))
        relock(characterisation, temperature, report, relock_trace);
    if (wanted("frequency"))
        frequency_range(characterisation, temperature, report);
    if (wanted("restart"))
        restart(characterisation, temperature, report);
    if (wanted("wander"))
        wander(characterisation, temperature, report, trace_path);
    out << "# cpu_seconds " << fixed(cpu_seconds(), 0) << std::endl;
    return 0;
}

int steps(const meas::Options& options, std::ostream& out)
{
    const Characterisation characterisation = Characterisation::load(meas::required(options, "tables"));
    const double temperature =
        options.count("temp") ? meas::number(options, "temp") : corner_temperature(characterisation);
    std::vector<Code> codes;
    for (const std::string& item : meas::split_list(meas::required(options, "codes"), "--codes"))
        codes.push_back(parse_code(item));
    if (codes.size() == 1)
        codes.resize(4, codes.front());
    if (codes.size() != 4)
        throw Error("--codes takes one code or four");
    for (const Code& code : codes)
        if (characterisation.held() && code != characterisation.held_code())
            throw Error("the folder measures the held code " + format_code(characterisation.held_code()) +
                        " alone, not " + format_code(code));
    const double period = meas::positive(options, "period-ps");
    const auto step_items = meas::split_list(meas::required(options, "step-cycles"), "--step-cycles");
    if (step_items.size() != 2)
        throw Error("--step-cycles takes two cycles");
    const double first = meas::parse_number(step_items[0], "--step-cycles");
    const double second = meas::parse_number(step_items[1], "--step-cycles");
    const double fraction = meas::number(options, "step-frac");
    const double cycles = meas::positive(options, "cycles");
    const double warmup = options.count("warmup-cycles") ? meas::number(options, "warmup-cycles") : 100;
    if (!(first >= 0 && second > first && cycles > second && warmup >= 0))
        throw Error("--step-cycles must rise and come before --cycles");

    // Step just before the first source edge of the cycle
    const double step = fraction * period / 2;
    SourcePlan plan(period);
    plan.phase_step((warmup + first) * period + period / 4, step);
    plan.phase_step((warmup + second) * period + period / 4, -step);
    ChainOptions chain_options;
    chain_options.logic = false;
    Chain chain(characterisation, plan, TemperatureProfile(temperature), chain_options);
    for (int k = 1; k <= 4; ++k)
        chain.force_code(k, codes[k - 1]);

    struct Row {
        int hop;
        long index;
        bool rising;
        double phase;
    };
    std::vector<Row> rows;
    chain.on_crossing([&](const Crossing& crossing) {
        const long cycle = crossing.index / 2 - static_cast<long>(warmup);
        if (cycle >= 0 && cycle < static_cast<long>(cycles))
            rows.push_back({crossing.hop, crossing.index, crossing.rising, crossing.phase});
    });
    chain.run_until((warmup + cycles + 8) * period);
    std::stable_sort(rows.begin(), rows.end(), [](const Row& a, const Row& b) {
        return a.hop != b.hop ? a.hop < b.hop : a.index < b.index;
    });

    out << "# steps from the model (crasurf-model steps), codes";
    for (const Code& code : codes)
        out << ' ' << format_code(code);
    out << ", " << fixed(period, 3) << " ps, " << fixed(temperature, 0) << " C, logic off, steps of +-" << fixed(step)
        << " ps at cycles " << fixed(first, 0) << " and " << fixed(second, 0) << " after " << fixed(warmup, 0)
        << " warm-up cycles\n";
    out << "# phi is the n-th far-end crossing less the n-th source crossing\n";
    out << "# cycle hop polarity phi_ps\n";
    for (const Row& row : rows)
        out << row.index / 2 - static_cast<long>(warmup) << ' ' << row.hop << ' ' << (row.rising ? "rise" : "fall")
            << ' ' << fixed(row.phase, 4) << '\n';
    out << "# cpu_seconds " << fixed(cpu_seconds(), 1) << std::endl;
    return 0;
}

int hop_shift_command(const meas::Options& options, std::ostream& out)
{
    const std::string path = meas::required(options, "spans");
    std::istringstream text(meas::read_text(path, "the hop spans"));
    std::vector<std::array<double, 2>> rows;
    std::string line;
    int number = 0;
    while (std::getline(text, line)) {
        ++number;
        const auto begin = line.find_first_not_of(" \t\r");
        if (begin == std::string::npos || line[begin] == '#')
            continue;
        std::istringstream row(line);
        std::string band, fine, rise, fall;
        if (!(row >> band >> fine >> rise >> fall))
            throw Error(path + " line " + std::to_string(number) + ": expected band fine d_rise_ps d_fall_ps");
        const std::string at = " at " + path + " line " + std::to_string(number);
        rows.push_back({meas::parse_number(rise, "d_rise_ps" + at), meas::parse_number(fall, "d_fall_ps" + at)});
    }
    if (rows.size() != 3)
        throw Error(path + ": " + std::to_string(rows.size()) + " spans, expected before, across and after the hop");
    const HopShift shift = hop_shift(rows[0], rows[1], rows[2]);
    const char* const names[2] = {"rise", "fall"};
    for (int edge = 0; edge < 2; ++edge)
        out << "# " << names[edge] << ": d_first_ps = " << fixed(rows[0][edge]) << " d_across_ps = " << fixed(rows[1][edge])
            << " d_second_ps = " << fixed(rows[2][edge]) << " shift_ps = " << (shift.edge[edge] >= 0 ? "+" : "")
            << fixed(shift.edge[edge]) << std::endl;
    out << "hop_shift_ps = " << fixed(shift.worst) << std::endl;
    return 0;
}

}  // namespace

StepScan scan_steps(const std::vector<double>& steps, const std::function<bool(double)>& passes)
{
    if (steps.empty())
        throw Error("no steps to scan");
    for (std::size_t i = 0; i < steps.size(); ++i)
        if (!(std::isfinite(steps[i]) && steps[i] > 0 && (i == 0 || steps[i] > steps[i - 1])))
            throw Error("the steps to scan must be positive and rise, not " + std::to_string(steps[i]) + " at " +
                        std::to_string(i + 1));
    StepScan scan;
    for (double step : steps) {
        if (!passes(step)) {
            scan.first_failure = step;
            return scan;
        }
        scan.largest = step;
    }
    scan.whole_list = true;
    return scan;
}

double tracked_step(const std::vector<StepScan>& scans)
{
    if (scans.empty())
        throw Error("no scans to take the tracked step from");
    double least_failed = INFINITY;
    double longest_whole = 0;
    for (const StepScan& scan : scans) {
        if (scan.whole_list == !std::isnan(scan.first_failure) || !(scan.largest >= 0))
            throw Error("a scan must end in a failure or at its last step");
        if (scan.whole_list)
            longest_whole = std::max(longest_whole, scan.largest);
        else
            least_failed = std::min(least_failed, scan.largest);
    }
    return std::isinf(least_failed) ? longest_whole : least_failed;
}

HopShift hop_shift(const std::array<double, 2>& before, const std::array<double, 2>& across,
                   const std::array<double, 2>& after)
{
    HopShift shift;
    for (int edge = 0; edge < 2; ++edge) {
        const double low = std::min(before[edge], after[edge]);
        const double high = std::max(before[edge], after[edge]);
        shift.edge[edge] = across[edge] > high ? across[edge] - high : across[edge] < low ? across[edge] - low : 0;
    }
    shift.worst = larger_magnitude(shift.edge[0], shift.edge[1]);
    return shift;
}

void TrimRuns::update(const StageStatus& status)
{
    constexpr int track_state = 3;
    const int i = status.stage - 1;
    if (i < 0 || i >= static_cast<int>(last_.size()))
        throw Error("no stage " + std::to_string(status.stage) + " in the trim runs");
    const bool tracking = status.state == track_state;
    if (tracking && tracking_[i] && status.code != last_[i]) {
        const bool up = status.code.band * 32 + status.code.fine > last_[i].band * 32 + last_[i].fine;
        const bool hop = status.code.band != last_[i].band;
        if (up != up_[i] || run_[i] == 0)
            run_[i] = hop ? 0 : 1;
        else if (!hop)
            ++run_[i];
        up_[i] = up;
        longest_ = std::max(longest_, run_[i]);
    }
    if (!tracking)
        run_[i] = 0;
    tracking_[i] = tracking;
    last_[i] = status.code;
}

RelockLog::RelockLog(int stages, double event_time)
    : event_time_(event_time), stages_(stages), locked_(stages, false), lock_lost_(stages, false)
{
}

void RelockLog::update(const StageStatus& status)
{
    const int i = status.stage - 1;
    if (i < 0 || i >= static_cast<int>(stages_.size()))
        throw Error("no stage " + std::to_string(status.stage) + " in the relock log");
    Stage& stage = stages_[i];
    const bool after = status.time >= event_time_;
    const bool lost = loses_lock(locked_[i], lock_lost_[i], status);
    const bool locks = status.locked && !locked_[i];
    if (after && lost) {
        ++stage.losses;
        if (stage.loss < 0)
            stage.loss = status.logic_cycles;
    }
    if (locks && stage.loss >= 0) {
        if (stage.relock < 0)
            stage.relock = status.logic_cycles;
        stage.last_lock = status.logic_cycles;
    }
    if (after && status.out_of_range)
        stage.range = true;
    locked_[i] = status.locked;
    lock_lost_[i] = status.lock_lost;
}

RelockLog::Result RelockLog::result() const
{
    Result result;
    for (const Stage& stage : stages_) {
        if (stage.loss < 0)
            continue;
        result.lost = true;
        if (stage.relock < 0)
            result.relocked = false;
        else
            result.cycles = std::max(result.cycles, stage.relock - stage.loss);
    }
    return result;
}

double larger_magnitude(double first, double second)
{
    return std::abs(second) > std::abs(first) ? second : first;
}

void Span::add(double value)
{
    low = std::min(low, value);
    high = std::max(high, value);
}

double corner_temperature(const Characterisation& characterisation)
{
    const std::map<std::string, double> corners = {{"tt", 25}, {"ss", 125}, {"ff", -40}};
    const auto found = corners.find(characterisation.corner());
    if (found != corners.end())
        return found->second;
    if (characterisation.temperatures().size() == 1)
        return characterisation.temperatures().front();
    throw Error("no temperature for corner " + characterisation.corner() + "; give --temp");
}

int code_units(const Code& code, int cell_units)
{
    return code.band * cell_units + code.fine;
}

ColdStart cold_start(const Characterisation& characterisation, double period, double temperature, double run_time,
                     int stages)
{
    ChainOptions options;
    options.stages = stages;
    Chain chain(characterisation, SourcePlan(period), TemperatureProfile(temperature), options);
    Watch watch(stages);
    chain.on_logic([&](const StageStatus& status) { watch.update(status); });

    // Hold 2000 logic cycles past the last first lock, so a lock that does not last shows
    const double hold = 2000 * 8 * period;
    run_while(chain, run_time, ps_per_us, [&] {
        return watch.all_locked() && chain.time() >= watch.last_first_lock() + hold;
    });

    ColdStart result;
    result.locked = watch.all_locked();
    result.lock_time = watch.last_first_lock();
    result.codes = watch.codes;
    result.out_of_range_seen = watch.out_of_range_seen;
    result.out_of_range_end = watch.out_of_range;
    return result;
}

int run(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    try {
        if (arguments.empty() || arguments[0] == "help" || arguments[0] == "--help") {
            out << help_text;
            return arguments.empty() ? 2 : 0;
        }
        if (arguments[0] == "bench")
            return bench(
                meas::parse_options(arguments, {"tables", "temp", "only", "wander-trace", "relock-trace"}), out);
        if (arguments[0] == "steps")
            return steps(meas::parse_options(arguments, {"tables", "codes", "period-ps", "step-cycles", "step-frac",
                                                         "cycles", "temp", "warmup-cycles"}),
                         out);
        if (arguments[0] == "hopshift")
            return hop_shift_command(meas::parse_options(arguments, {"spans"}), out);
        throw Error("unknown command " + arguments[0] + "; try crasurf-model help");
    } catch (const Error& error) {
        err << "crasurf-model: " << error.what() << std::endl;
        return 1;
    }
}

}  // namespace model
