// crasurf chain model
#pragma once

#include <array>
#include <cmath>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "table.hpp"

namespace model {

using Error = meas::Error;

// Times are in ps and temperatures in degrees C throughout.

// Line code, coarse band 0..7 and fine 0..31
struct Code {
    int band = 0;
    int fine = 0;

    int index() const { return band * 32 + fine; }
    bool operator==(const Code& other) const { return band == other.band && fine == other.fine; }
    bool operator!=(const Code& other) const { return !(*this == other); }
};

// Parse B:F, such as 1:21
Code parse_code(const std::string& text);
std::string format_code(const Code& code);

// Edge polarity of sout (rise is a rising sout edge, the line's d_rise)
enum class Polarity { rise = 0, fall = 1 };

// One measured row of a line table
struct LineRow {
    Code code;
    double delay_rise = 0;
    double delay_fall = 0;
    double centring = 0;
};

// One row of a g(s) table, rise and fall naming the sout edge's polarity (a rising sout answers a falling input
// under a falling window edge)
struct SurfRow {
    double s_rise = 0;
    double g_rise = 0;
    double s_fall = 0;
    double g_fall = 0;
};

// The block characterisation of one corner, read from a folder
class Characterisation {
public:
    // Read DIR/stage.txt, DIR/line_TEMP.dat for every temperature and DIR/gs_TEMP.dat at gs_temp
    static Characterisation load(const std::string& folder);

    // Build from parsed parts, for tests (the same checks as load)
    static Characterisation build(const std::map<std::string, std::string>& stage,
                                  const std::map<double, std::vector<LineRow>>& lines,
                                  const std::vector<SurfRow>& surf, const std::string& origin);

    const std::string& corner() const { return corner_; }
    int cell_units() const { return cell_units_; }
    const std::vector<double>& temperatures() const { return temperatures_; }
    double offset() const { return offset_; }
    double hop_excursion() const { return hop_excursion_; }
    // Added to D of every edge in flight at a band hop up or down (hop_up_excursion_ps, hop_down_excursion_ps, else
    // +hop_excursion_ps up and -hop_excursion_ps down)
    double hop_shift(bool up) const { return hop_shift_[up ? 0 : 1]; }
    Code surf_code() const { return surf_code_; }
    double surf_temperature() const { return surf_temperature_; }
    double surf_period() const { return surf_period_; }
    double far(Polarity edge) const { return far_[static_cast<int>(edge)]; }
    // A folder with held_code measures that code alone and serves the steps scenario only
    bool held() const { return held_; }
    Code held_code() const { return held_code_; }
    // From the sout edge that clocks the logic to the new code at the line (code_delay_ps, default 70)
    double code_delay() const { return code_delay_; }
    // Change of D + tau_c at 0.95 vdd, in percent (low_supply_pct), NaN when the folder does not measure it
    double low_supply_pct() const { return low_supply_pct_; }

    // D of an edge entering the line, by superposition of the measured rows, linear in temperature
    double delay(const Code& code, Polarity edge, double temperature) const;
    // tau_c, win to winc, built the same way
    double centring(const Code& code, double temperature) const;

    // g(s) at the gs code and temperature, by the polarity of the sout edge whose window the input meets
    // (Polarity::rise for a rising input, which makes sout fall)
    double surf(double s, Polarity window_edge) const;
    // g at a code and temperature, scaled with D: r g0(s / r), r = D / D at the gs code and temperature
    double surf(double s, Polarity window_edge, const Code& code, double temperature) const;
    // g(s) - s past the late end of the table (strong path) and past the early end (weak path alone)
    double strong_delay(Polarity window_edge) const;
    double weak_delay(Polarity window_edge) const;

    // D at the fundamental null at one period and temperature: D + tau_c + offset = T/2
    double null_delay(double period, Polarity edge, double temperature) const;
    // Periods whose null the line covers from band 0 fine 0 to band 7 fine 31 (shortest, longest)
    std::array<double, 2> period_range(double temperature) const;

    // Internal tables, public for the stage and for tests
    struct Table;
    std::shared_ptr<const Table> table() const { return table_; }

private:
    std::string corner_;
    int cell_units_ = 24;
    std::vector<double> temperatures_;
    double offset_ = 0;
    double hop_excursion_ = 0;
    std::array<double, 2> hop_shift_{};
    Code surf_code_;
    double surf_temperature_ = 25;
    double surf_period_ = 250;
    std::array<double, 2> far_{};
    bool held_ = false;
    Code held_code_;
    double code_delay_ = 70;
    double low_supply_pct_ = NAN;
    std::shared_ptr<const Table> table_;
};

// The source clock: period, phase steps, stops and sinusoidal jitter, each from a given time on
class SourcePlan {
public:
    explicit SourcePlan(double period = 250) : period_(period) {}

    // Change the period for edges from this time on
    SourcePlan& period_from(double time, double period);
    // Move every edge from this time on by step (positive is later)
    SourcePlan& phase_step(double time, double step);
    // Give no edge from begin until end, then resume with the next polarity
    SourcePlan& stop(double begin, double end);
    // Add a sinusoidal phase of this pk-pk at this frequency (MHz) to every edge
    SourcePlan& jitter(double peak_to_peak, double frequency_mhz);

    double initial_period() const { return period_; }
    double period_at(double time) const;

    struct Change {
        double time;
        double period;
        double step;
        double stop_end;
    };
    const std::vector<Change>& changes() const { return changes_; }
    double jitter_peak_to_peak() const { return jitter_pp_; }
    double jitter_frequency_mhz() const { return jitter_mhz_; }

private:
    double period_;
    std::vector<Change> changes_;
    double jitter_pp_ = 0;
    double jitter_mhz_ = 0;
};

// Temperature against time, piecewise linear, held at both ends
class TemperatureProfile {
public:
    explicit TemperatureProfile(double temperature = 25) { points_.push_back({0, temperature}); }
    // Ramp linearly from the previous point to this one
    TemperatureProfile& to(double time, double temperature);
    double at(double time) const;

private:
    struct Point {
        double time;
        double temperature;
    };
    std::vector<Point> points_;
    mutable std::size_t last_ = 0;
};

// One crossing at the far end of a hop
struct Crossing {
    int hop = 0;             // 0 after the source, k after stage k
    long index = 0;          // n-th crossing of this hop
    double time = 0;
    bool rising = false;     // of the far-end signal
    double phase = 0;        // phi(k, n), this crossing less the n-th source crossing (NaN when it is gone)
};

// One sampled detector decision, once per logic cycle of a stage
struct Decision {
    int stage = 0;           // 1..4
    double time = 0;         // of the winc edge
    double error = 0;        // e = t(n+1) - winc(n)
    bool late = false;       // e > offset
};

// Controller state after one logic clock edge of a stage
struct StageStatus {
    int stage = 0;
    double time = 0;         // of the clk_logic rising edge
    long logic_cycles = 0;   // clk_logic edges since construction
    Code code;               // codes the line uses from here on (the forced code when forced)
    bool locked = false;
    bool lock_lost = false;
    bool out_of_range = false;
    int state = 0;           // STATUS.state
    double temperature = 0;
    long runts = 0;          // input edge pairs dropped as runts since construction
};

// Register addresses of surf_ctrl
struct Register {
    static constexpr int ctrl = 0;
    static constexpr int preset = 1;
    static constexpr int trim = 2;
    static constexpr int status = 3;
    static constexpr int codes = 4;
};

struct ChainOptions {
    int stages = 4;
    bool logic = true;       // false: the controllers are not clocked, codes as forced or from reset
};

// Source, four stages with their own Verilated surf_ctrl, and the five hops
class Chain {
public:
    Chain(const Characterisation& characterisation, const SourcePlan& source,
          const TemperatureProfile& temperature, const ChainOptions& options = {});
    ~Chain();
    Chain(const Chain&) = delete;
    Chain& operator=(const Chain&) = delete;

    // Push every source edge up to this time through the whole chain
    void run_until(double time);
    double time() const;
    int stages() const;

    // Write a register on the stage's next clk_logic edge after reset release (stage 1..4), one an edge, in order
    void write_register(int stage, int address, int value);
    // Read a register now
    int read_register(int stage, int address) const;
    StageStatus status(int stage) const;

    // Hold the line at a code regardless of the logic, or give it back to the logic, from the next clk_logic edge
    // (at once before the stage's first edge)
    void force_code(int stage, const Code& code);
    void release_code(int stage);
    // Add a delay to both polarities of D, sampled once a logic cycle (and when set); g keeps its scale
    void disturb_delay(int stage, std::function<double(double time)> extra);

    // Observers, called as the chain runs, in time order within each hop or stage
    void on_crossing(std::function<void(const Crossing&)> observer);
    void on_decision(std::function<void(const Decision&)> observer);
    void on_logic(std::function<void(const StageStatus&)> observer);

    struct Impl;

private:
    std::unique_ptr<Impl> impl_;
};

}  // namespace model
