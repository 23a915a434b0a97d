// Surfing chain with Verilated controllers
#include <algorithm>
#include <cmath>
#include <deque>

#include "Vsurf_ctrl.h"
#include "model.hpp"
#include "tables.hpp"
#include "verilated.h"

namespace model {

namespace {

// An edge at a hop's far end or at the source
struct Edge {
    double time;
    bool rising;
};

// One sout edge in the line
struct LineEdge {
    double entry = 0;
    double window = 0;
    double centring = 0;
    double ratio = 1;
    double inverse_ratio = 1;
    bool rising = false;
};

// Edges of one hop in one pass, in a buffer sized once. The fields are written one by one, because building an
// edge whole and copying it in stalls on store forwarding.
class EdgeBuffer {
public:
    explicit EdgeBuffer(std::size_t capacity = 0) : edges_(capacity) {}

    void clear() { size_ = 0; }
    std::size_t size() const { return size_; }
    const Edge& operator[](std::size_t i) const { return edges_[i]; }
    const Edge* begin() const { return edges_.data(); }
    const Edge* end() const { return edges_.data() + size_; }

    void add(double time, bool rising)
    {
        Edge& edge = edges_[size_++];
        edge.time = time;
        edge.rising = rising;
    }

private:
    std::vector<Edge> edges_;
    std::size_t size_ = 0;
};

constexpr int history = 8;
constexpr double long_ago = -1e300;
constexpr int source_memory = 1 << 16;
constexpr std::size_t chunk_edges = 2048;

int polarity(bool rising)
{
    return rising ? 0 : 1;
}

// The relations of the surfing stage

// w(n) = t(n) + D
double window_edge(double entry, double delay)
{
    return entry + delay;
}

// A band hop on an edge in flight blends old and new D by the share of the line left, plus the hop excursion
double hopped_window(const LineEdge& edge, double change, double new_delay, double excursion)
{
    const double old_delay = edge.window - edge.entry;
    const double left = (edge.window - change) / old_delay;
    return edge.entry + old_delay + (new_delay - old_delay) * left + excursion;
}

// t(n+1) = w(n) + g(s), s = a(n+1) - w(n), with g scaled by r = D / D at the gs code
[[gnu::always_inline]] inline double surf_output(double arrival, double window, double ratio, double inverse_ratio, const SurfCurve& curve)
{
    const double s = (arrival - window) * inverse_ratio;
    if (s >= curve.end)
        return arrival + ratio * curve.strong;
    if (s <= curve.begin)
        return arrival + ratio * curve.weak;
    return window + ratio * curve.at(s);
}

// Output n+1 and input n+2 both vanish when the input turns back before the strong path could finish
bool is_runt(double next_arrival, double output, double strong)
{
    return next_arrival < output - strong;
}

// winc(n) = w(n) + tau_c
double centring_edge(double window, double centring)
{
    return window + centring;
}

// e = t(n+1) - winc(n)
double detector_error(double output, double centred)
{
    return output - centred;
}

bool reads_late(double error, double offset)
{
    return error > offset;
}

// Far end of a hop, t(n) + far_p
double far_end(double output, double far)
{
    return output + far;
}

// Source edges from the plan
class Source {
public:
    explicit Source(const SourcePlan& plan) : plan_(plan), changes_(plan.changes())
    {
        std::stable_sort(changes_.begin(), changes_.end(),
                         [](const SourcePlan::Change& a, const SourcePlan::Change& b) { return a.time < b.time; });
        period_ = plan.initial_period();
        ideal_ = period_ / 2;
        jitter_amplitude_ = plan.jitter_peak_to_peak() / 2;
        jitter_omega_ = 2 * M_PI * plan.jitter_frequency_mhz() * 1e-6;
        advance();
    }

    const Edge& next() const { return next_; }

    void take(EdgeBuffer& edges)
    {
        edges.add(next_.time, next_.rising);
        advance();
    }

private:
    // Find the next edge that the plan lets out
    void advance()
    {
        for (;;) {
            const double ideal = ideal_;
            while (change_ < changes_.size() && changes_[change_].time <= ideal) {
                const SourcePlan::Change& change = changes_[change_++];
                if (!std::isnan(change.period))
                    period_ = change.period;
                offset_ += change.step;
                if (!std::isnan(change.stop_end))
                    stop_end_ = std::max(stop_end_, change.stop_end);
            }
            ideal_ += period_ / 2;

            // Skip a stop in one go, up to its end or the next change
            if (ideal < stop_end_) {
                double target = stop_end_;
                if (change_ < changes_.size())
                    target = std::min(target, changes_[change_].time);
                const double skipped = std::floor((target - ideal) / (period_ / 2));
                if (skipped > 1)
                    ideal_ = ideal + skipped * period_ / 2;
                continue;
            }
            const double jitter = jitter_amplitude_ != 0 ? jitter_amplitude_ * std::sin(jitter_omega_ * ideal) : 0;
            next_.time = ideal + offset_ + jitter;
            next_.rising = rising_;
            rising_ = !rising_;
            return;
        }
    }

    SourcePlan plan_;
    std::vector<SourcePlan::Change> changes_;
    std::size_t change_ = 0;
    double period_ = 250;
    double ideal_ = 0;
    double offset_ = 0;
    double stop_end_ = -INFINITY;
    double jitter_amplitude_ = 0;
    double jitter_omega_ = 0;
    bool rising_ = true;
    Edge next_{0, true};
};

// One surfing stage with its line, detector, divider and controller
struct Stage {
    int number = 1;
    const Characterisation* characterisation = nullptr;
    const Characterisation::Table* table = nullptr;
    const TemperatureProfile* temperature = nullptr;
    std::array<const SurfCurve*, 2> curves{};
    bool logic_running = true;
    std::array<double, 2> far{};

    // sout and the line
    bool started = false;
    bool high = true;
    std::array<LineEdge, history> edges{};
    long count = 0;
    long rising_edges = 0;
    long runts = 0;

    // Input waiting for the next one, which decides whether it is a runt
    bool waiting = false;
    double waiting_output = 0;
    double waiting_strong = 0;
    double waiting_centred = 0;

    // Code and the values that follow it and the temperature
    Code code;
    bool forced = false;
    Code forced_code;
    bool force_waiting = false;
    bool force_next = false;
    Code force_next_code;
    std::function<double(double)> disturbance;
    double temperature_now = 25;
    std::array<double, 2> delay{};
    std::array<double, 2> ratio{};
    std::array<double, 2> inverse_ratio{};
    double centring = 0;

    // Detector and controller
    bool late = false;
    std::unique_ptr<Vsurf_ctrl> logic;
    std::deque<std::pair<int, int>> writes;
    StageStatus status;

    const std::function<void(const Decision&)>* decision_observer = nullptr;
    const std::function<void(const StageStatus&)>* logic_observer = nullptr;

    Code line_code() const { return forced ? forced_code : code; }

    // Take the temperature and code into D, tau_c and the g scale
    void refresh(double time)
    {
        temperature_now = temperature->at(time);
        const TemperatureWeights weights = table->weights(temperature_now);
        const double extra = disturbance ? disturbance(time) : 0;
        const int index = line_code().index();
        // The disturbance is the line's alone, so it leaves the g scale alone
        for (int edge = 0; edge < 2; ++edge) {
            const double line = table->delay_at(index, edge, weights);
            delay[edge] = line + extra;
            ratio[edge] = line / table->surf_delay[edge];
            inverse_ratio[edge] = 1 / ratio[edge];
        }
        centring = table->centring_at(index, weights);
    }

    // Window for an input that flips sout from its present level: open if the last window edge before the input
    // set that level, else the next one that will. Window edges keep their order (see emit), so the newest one
    // at or before the input is the last.
    const LineEdge* window_for(double arrival) const
    {
        const LineEdge* next = nullptr;
        for (long i = 0; i < history; ++i) {
            const LineEdge& edge = edges[(count - 1 - i) & (history - 1)];
            if (edge.window <= arrival)
                return edge.rising == high ? &edge : next;
            if (edge.rising == high)
                next = &edge;
        }
        return next;
    }

    // Start sout at the opposite of the first input, with a window that has been open since long ago
    void start(const Edge& input)
    {
        started = true;
        high = input.rising;
        const int edge = polarity(high);
        for (LineEdge& line : edges)
            line = {long_ago, long_ago, centring, ratio[edge], inverse_ratio[edge], high};
        count = history;
    }

    void accept(const Edge& input, EdgeBuffer& out)
    {
        if (!started)
            start(input);
        if (waiting) {
            waiting = false;
            if (is_runt(input.time, waiting_output, waiting_strong)) {
                ++runts;
                return;
            }
            emit(out);
        }

        // A rising input flips a high sout
        if (input.rising != high)
            return;

        const LineEdge* window = window_for(input.time);
        const SurfCurve& curve = *curves[polarity(high)];
        waiting_output = surf_output(input.time, window->window, window->ratio, window->inverse_ratio, curve);
        waiting_strong = window->ratio * curve.strong;
        waiting_centred = centring_edge(window->window, window->centring);
        waiting = true;
    }

    // Let the waiting edge out once no input can come before it is safe from a runt
    void settle(double horizon, EdgeBuffer& out)
    {
        if (waiting && waiting_output - waiting_strong < horizon) {
            waiting = false;
            emit(out);
        }
    }

    [[gnu::always_inline]] void emit(EdgeBuffer& out)
    {
        const double output = waiting_output;
        const bool rising = !high;
        high = rising;
        const int edge = polarity(rising);
        // A line edge can't overtake the one before it, so a window never comes before the previous one
        const double window = std::max(window_edge(output, delay[edge]), edges[(count - 1) & (history - 1)].window);
        edges[count & (history - 1)] = {output, window, centring, ratio[edge], inverse_ratio[edge], rising};
        ++count;
        out.add(far_end(output, far[edge]), rising);

        // Sample the rising sout edge in the middle of each logic cycle
        if (!rising)
            return;
        ++rising_edges;
        if (rising_edges % 8 == 4 && waiting_centred > long_ago / 2) {
            Decision decision;
            decision.stage = number;
            decision.time = waiting_centred;
            decision.error = detector_error(output, waiting_centred);
            decision.late = reads_late(decision.error, characterisation->offset());
            late = decision.late;
            if (decision_observer && *decision_observer)
                (*decision_observer)(decision);
        }
        if (rising_edges % 8 == 0)
            clock(output);
    }

    // clk_logic rising edge: one controller cycle, then the new code for edges entering after it
    void clock(double time)
    {
        const Code before = line_code();
        ++status.logic_cycles;
        if (force_waiting) {
            forced = force_next;
            forced_code = force_next_code;
            force_waiting = false;
        }
        if (logic_running && logic) {
            // Hold writes until the reset synchroniser has let go, as the registers ignore them before
            if (!writes.empty() && status.logic_cycles > 2) {
                logic->reg_addr = writes.front().first;
                logic->reg_wdata = writes.front().second;
                logic->reg_write = 1;
                writes.pop_front();
            }
            logic->late = late;
            logic->clk = 1;
            logic->eval();

            // Leave STATUS on the read port, so that the status needs no evaluation of its own
            logic->clk = 0;
            logic->reg_write = 0;
            logic->reg_addr = Register::status;
            logic->eval();
            code = {logic->coarse, logic->fine};
        }
        refresh(time);

        // The new code reaches the line a little after the clock, while the last edge is still in it
        const Code after = line_code();
        if (after.band != before.band) {
            const double change = time + characterisation->code_delay();
            const double excursion = (after.band > before.band ? 1 : -1) * characterisation->hop_excursion();
            const long kept = std::min<long>(count, history);
            double previous = -INFINITY;
            for (long i = kept - 1; i >= 0; --i) {
                LineEdge& edge = edges[(count - 1 - i) & (history - 1)];
                if (edge.entry < change && edge.window > change)
                    edge.window =
                        std::max(previous, hopped_window(edge, change, delay[polarity(edge.rising)], excursion));
                previous = edge.window;
            }
        }

        status.time = time;
        fill_status();
        if (logic_observer && *logic_observer)
            (*logic_observer)(status);
    }

    // Change the forced code on the next clk_logic edge, or now while the line is still empty
    void force(bool on, const Code& code, double now)
    {
        force_next = on;
        force_next_code = code;
        force_waiting = true;
        if (!started) {
            forced = on;
            forced_code = code;
            force_waiting = false;
            refresh(now);
            fill_status();
        }
    }

    void fill_status()
    {
        status.stage = number;
        status.code = line_code();
        status.runts = runts;
        status.temperature = temperature_now;
        if (logic) {
            status.locked = logic->locked;
            status.lock_lost = logic->lock_lost;
            status.out_of_range = logic->out_of_range;
            status.state = (logic->reg_rdata >> 4) & 7;
        }
    }
};

}  // namespace

struct Chain::Impl {
    Characterisation characterisation;
    TemperatureProfile temperature;
    ChainOptions options;
    Source source;
    std::unique_ptr<VerilatedContext> context;
    std::vector<std::unique_ptr<Stage>> stages;

    std::vector<double> source_times = std::vector<double>(source_memory);
    long source_count = 0;
    std::array<long, 5> crossings{};
    double now = 0;

    std::function<void(const Crossing&)> crossing_observer;
    std::function<void(const Decision&)> decision_observer;
    std::function<void(const StageStatus&)> logic_observer;

    std::array<EdgeBuffer, 5> hops{EdgeBuffer(chunk_edges + 8), EdgeBuffer(chunk_edges + 8), EdgeBuffer(chunk_edges + 8), EdgeBuffer(chunk_edges + 8), EdgeBuffer(chunk_edges + 8)};

    Impl(const Characterisation& characterisation, const SourcePlan& plan, const TemperatureProfile& temperature,
         const ChainOptions& options)
        : characterisation(characterisation), temperature(temperature), options(options), source(plan)
    {
        if (options.stages < 1 || options.stages > 4)
            throw Error("a chain has 1 to 4 stages");
        context = std::make_unique<VerilatedContext>();
        for (int k = 1; k <= options.stages; ++k) {
            auto stage = std::make_unique<Stage>();
            stage->number = k;
            stage->characterisation = &this->characterisation;
            stage->table = this->characterisation.table().get();
            stage->temperature = &this->temperature;
            stage->logic_running = options.logic;
            stage->far = {characterisation.far(Polarity::rise), characterisation.far(Polarity::fall)};
            stage->curves = {&stage->table->surf[0], &stage->table->surf[1]};
            stage->decision_observer = &decision_observer;
            stage->logic_observer = &logic_observer;

            // Reset the controller, released through its own synchroniser
            stage->logic = std::make_unique<Vsurf_ctrl>(context.get(), ("stage" + std::to_string(k)).c_str());
            stage->logic->clk = 0;
            stage->logic->rst_n_async = 0;
            stage->logic->eval();
            stage->logic->rst_n_async = 1;
            stage->logic->reg_addr = Register::status;
            stage->logic->eval();
            stage->code = {stage->logic->coarse, stage->logic->fine};
            stage->refresh(0);
            stage->fill_status();
            stages.push_back(std::move(stage));
        }
    }

    double far_shortest() const
    {
        return std::min(characterisation.far(Polarity::rise), characterisation.far(Polarity::fall));
    }

    void notify(int hop, const EdgeBuffer& edges)
    {
        if (!crossing_observer) {
            crossings[hop] += static_cast<long>(edges.size());
            return;
        }
        for (const Edge& edge : edges) {
            const long index = crossings[hop]++;
            Crossing crossing;
            crossing.hop = hop;
            crossing.index = index;
            crossing.time = edge.time;
            crossing.rising = edge.rising;
            const bool known = index < source_count && index >= source_count - source_memory;
            crossing.phase = known ? edge.time - source_times[index & (source_memory - 1)] : NAN;
            crossing_observer(crossing);
        }
    }

    // Push one batch of source edges through every hop and stage
    void pass(const EdgeBuffer& batch)
    {
        for (auto& hop : hops)
            hop.clear();
        for (const Edge& edge : batch) {
            source_times[source_count++ & (source_memory - 1)] = edge.time;
            hops[0].add(far_end(edge.time, characterisation.far(static_cast<Polarity>(polarity(edge.rising)))),
                     edge.rising);
        }

        // Take one edge of every stage in turn, so that the stages' independent recursions overlap in the CPU
        const std::size_t count = stages.size();
        std::array<std::size_t, 4> read{};
        for (bool busy = true; busy;) {
            busy = false;
            for (std::size_t k = 0; k < count; ++k)
                if (read[k] < hops[k].size()) {
                    stages[k]->accept(hops[k][read[k]++], hops[k + 1]);
                    busy = true;
                }
        }

        // Let out the edges that no later input can turn into runts
        double horizon = source.next().time + far_shortest();
        for (std::size_t k = 0; k < count; ++k) {
            while (read[k] < hops[k].size())
                stages[k]->accept(hops[k][read[k]++], hops[k + 1]);
            stages[k]->settle(horizon, hops[k + 1]);
            if (stages[k]->waiting)
                horizon = std::min(horizon, stages[k]->waiting_output);
            horizon += far_shortest();
        }
        for (std::size_t k = 0; k <= count; ++k)
            notify(static_cast<int>(k), hops[k]);
    }

    void run_until(double time)
    {
        EdgeBuffer batch(chunk_edges);
        for (;;) {
            batch.clear();
            while (batch.size() < chunk_edges && source.next().time <= time)
                source.take(batch);
            pass(batch);
            if (batch.size() < chunk_edges)
                break;
        }
        now = std::max(now, time);
    }

    Stage& stage(int number) const
    {
        if (number < 1 || number > static_cast<int>(stages.size()))
            throw Error("no stage " + std::to_string(number) + " in this chain");
        return *stages[number - 1];
    }
};

Chain::Chain(const Characterisation& characterisation, const SourcePlan& source, const TemperatureProfile& temperature,
             const ChainOptions& options)
    : impl_(std::make_unique<Impl>(characterisation, source, temperature, options))
{
}

Chain::~Chain() = default;

void Chain::run_until(double time)
{
    impl_->run_until(time);
}

double Chain::time() const
{
    return impl_->now;
}

int Chain::stages() const
{
    return static_cast<int>(impl_->stages.size());
}

void Chain::write_register(int stage, int address, int value)
{
    if (address < 0 || address > 7 || value < 0 || value > 255)
        throw Error("register address 0..7 and value 0..255");
    impl_->stage(stage).writes.push_back({address, value});
}

int Chain::read_register(int stage, int address) const
{
    if (address < 0 || address > 7)
        throw Error("register address 0..7");
    Vsurf_ctrl& logic = *impl_->stage(stage).logic;
    logic.reg_addr = address;
    logic.eval();
    const int value = logic.reg_rdata;
    logic.reg_addr = Register::status;
    logic.eval();
    return value;
}

StageStatus Chain::status(int stage) const
{
    Stage& found = impl_->stage(stage);
    found.fill_status();
    return found.status;
}

void Chain::force_code(int stage, const Code& code)
{
    if (code.band < 0 || code.band > 7 || code.fine < 0 || code.fine > 31)
        throw Error("forced code " + format_code(code) + " is out of range");
    impl_->stage(stage).force(true, code, impl_->now);
}

void Chain::release_code(int stage)
{
    impl_->stage(stage).force(false, {}, impl_->now);
}

void Chain::disturb_delay(int stage, std::function<double(double time)> extra)
{
    Stage& found = impl_->stage(stage);
    found.disturbance = std::move(extra);
    found.refresh(impl_->now);
}

void Chain::on_crossing(std::function<void(const Crossing&)> observer)
{
    impl_->crossing_observer = std::move(observer);
}

void Chain::on_decision(std::function<void(const Decision&)> observer)
{
    impl_->decision_observer = std::move(observer);
}

void Chain::on_logic(std::function<void(const StageStatus&)> observer)
{
    impl_->logic_observer = std::move(observer);
}

}  // namespace model
