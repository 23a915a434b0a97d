// Model agreement with the settling run
#include "agreement.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "measure.hpp"
#include "options.hpp"
#include "table.hpp"

namespace meas {

const char* const agreement_help = R"(
Model agreement:
  modelerror largest difference of the step responses of the model and the settling run

modelerror (every option required):
  --transistors FILE  phase file written by settle with --phase-out, rows
                      `hop step polarity cycle phi_ps` and its `# final_ps` lines
  --model FILE        table printed by crasurf-model steps, rows
                      `cycle hop polarity phi_ps` with phi the n-th far-end
                      crossing less the n-th source crossing, both directions
                      counted, the source rising first in each cycle
  --hops LIST         hops compared, each in both files
  --period-ps T       source period
  --step-cycles CS    source cycle at which each step starts, as given to the model
  --steps-ps DS       source shift of each step, as given to settle
 Both tables are taken less their final mean over the last 16 cycles of the
 settling run's segment, each hop, step and polarity apart, and the largest
 difference is printed as model_error_pct, a share of its own step.
 Settle pairs each crossing with a source crossing of its own direction, so the
 model's crossings at odd hops, which every stage inverts, are paired again half
 a period away. The transistor run also counts a crossing at power-up at some
 hops, so its n-th crossing can be the model's (n - j)-th. j is taken per hop and
 polarity from the two final phases, which must then agree within T/4. A hop,
 step, polarity or cycle missing from either table, a gap in the cycles or a
 garbled row fails.
)";

namespace {

using Series = std::map<int, double>;
using Response = std::tuple<int, int, std::string>;

const std::map<std::string, std::set<std::string>> agreement_options = {
    {"modelerror", {"transistors", "model", "hops", "period-ps", "step-cycles", "steps-ps"}},
};

int whole(const std::string& word, const std::string& where)
{
    const double value = parse_number(word, where);
    if (value != std::floor(value) || value < 0 || value > 1e6)
        throw Error(where + ": " + word + " is not a whole number");
    return static_cast<int>(value);
}

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream words(line);
    std::vector<std::string> word;
    for (std::string item; words >> item;)
        word.push_back(item);
    return word;
}

struct Settling {
    std::map<Response, std::vector<double>> rows;
    std::map<Response, double> finals;
};

// Read the settle measurement's phase file
Settling load_settling(const std::string& path)
{
    std::istringstream text(read_text(path, "settling phase file"));
    Settling settling;
    std::string line;
    int row = 0;
    while (std::getline(text, line)) {
        ++row;
        const std::string where = path + " row " + std::to_string(row);
        const std::vector<std::string> word = words_of(line);
        if (word.empty())
            continue;
        if (word[0] == "#") {
            if (word.size() > 1 && word[1] == "final_ps") {
                if (word.size() != 6)
                    throw Error(where + " is not `# final_ps hop step polarity phi_ps`");
                settling.finals[{whole(word[2], where), whole(word[3], where), rise_or_fall(word[4], where + ": polarity")}] =
                    parse_number(word[5], where);
            }
            continue;
        }
        if (word.size() != 5)
            throw Error(where + " is not `hop step polarity cycle phi_ps`");
        auto& values = settling.rows[{whole(word[0], where), whole(word[1], where), rise_or_fall(word[2], where + ": polarity")}];
        if (whole(word[3], where) != static_cast<int>(values.size()))
            throw Error(where + ": cycle " + word[3] + " follows cycle " + std::to_string(values.size() - 1));
        values.push_back(parse_number(word[4], where));
    }
    if (settling.rows.empty())
        throw Error(path + " holds no phase row");
    return settling;
}

// Read the model's table, one series of cycles for each hop and polarity
std::map<std::pair<int, std::string>, Series> load_model(const std::string& path)
{
    std::istringstream text(read_text(path, "model phase table"));
    std::map<std::pair<int, std::string>, Series> series;
    std::string line;
    int row = 0;
    while (std::getline(text, line)) {
        ++row;
        const std::string where = path + " row " + std::to_string(row);
        const std::vector<std::string> word = words_of(line);
        if (word.empty() || word[0][0] == '#')
            continue;
        if (word.size() != 4)
            throw Error(where + " is not `cycle hop polarity phi_ps`");
        const int cycle = whole(word[0], where);
        auto& values = series[{whole(word[1], where), rise_or_fall(word[2], where + ": polarity")}];
        if (!values.emplace(cycle, parse_number(word[3], where)).second)
            throw Error(where + " repeats cycle " + word[0] + " of hop " + word[1] + " " + word[2]);
    }
    if (series.empty())
        throw Error(path + " holds no phase row");

    // Refuse a gap in any series
    for (const auto& [key, values] : series) {
        const int first = values.begin()->first;
        const int last = values.rbegin()->first;
        if (last - first + 1 != static_cast<int>(values.size()))
            throw Error(path + ": hop " + std::to_string(key.first) + " " + key.second + " has a gap in its cycles " +
                        std::to_string(first) + " to " + std::to_string(last));
    }
    return series;
}

std::vector<double> numbers(const Options& options, const std::string& key)
{
    std::vector<double> values;
    for (const std::string& item : split_list(required(options, key), "--" + key))
        values.push_back(parse_number(item, "--" + key));
    return values;
}

double final_mean(const std::vector<double>& values)
{
    return mean(last(values, final_cycles, "final phase"));
}

std::vector<std::string> run_modelerror(const Options& options)
{
    const Settling settling = load_settling(required(options, "transistors"));
    const auto model = load_model(required(options, "model"));
    const double period = positive(options, "period-ps");

    std::vector<int> hops;
    for (const std::string& item : split_list(required(options, "hops"), "--hops"))
        hops.push_back(whole(item, "--hops"));
    std::vector<int> step_cycles;
    for (const std::string& item : split_list(required(options, "step-cycles"), "--step-cycles"))
        step_cycles.push_back(whole(item, "--step-cycles"));
    const std::vector<double> steps = numbers(options, "steps-ps");
    if (steps.size() != step_cycles.size())
        throw Error("--steps-ps and --step-cycles differ in length");
    for (std::size_t i = 0; i < steps.size(); ++i) {
        if (steps[i] == 0)
            throw Error("--steps-ps holds a zero step");
        if (i > 0 && step_cycles[i] <= step_cycles[i - 1])
            throw Error("--step-cycles must rise");
    }

    // Source shift of cycle m, every step that started by then
    auto shift = [&](int cycle) {
        double total = 0.0;
        for (std::size_t i = 0; i < steps.size(); ++i)
            if (step_cycles[i] <= cycle)
                total += steps[i];
        return total;
    };

    // The settling run must hold every hop, step and polarity compared, and nothing else
    for (const auto& [key, values] : settling.rows) {
        const int hop = std::get<0>(key);
        const int step = std::get<1>(key);
        if (std::find(hops.begin(), hops.end(), hop) == hops.end())
            throw Error("the settling run holds hop " + std::to_string(hop) + ", which --hops leaves out");
        if (step < 1 || step > static_cast<int>(steps.size()))
            throw Error("the settling run holds step " + std::to_string(step) + " of " +
                        std::to_string(steps.size()));
    }

    Lines lines;
    int compared = 0;
    double worst = -1.0;
    double worst_difference = 0.0;
    Response worst_at{};
    int worst_cycle = 0;
    std::vector<double> step_worst(steps.size(), 0.0);
    for (int hop : hops)
        for (const std::string polarity : {"rise", "fall"}) {
            const std::string name = "hop" + std::to_string(hop) + "_" + polarity;
            const auto found = model.find({hop, polarity});
            if (found == model.end())
                throw Error("the model table has no hop " + std::to_string(hop) + " " + polarity);
            const Series& series = found->second;

            for (std::size_t i = 0; i < steps.size(); ++i)
                if (!settling.rows.count({hop, static_cast<int>(i) + 1, polarity}))
                    throw Error("the settling run has no step " + std::to_string(i + 1) + " of hop " +
                                std::to_string(hop) + " " + polarity);

            // Take the pairing shift from the final phases of the last step
            const Response last_step{hop, static_cast<int>(steps.size()), polarity};
            const auto final_found = settling.finals.find(last_step);
            if (final_found == settling.finals.end())
                throw Error("the settling run has no final phase of hop " + std::to_string(hop) + " " + polarity +
                            " (a phase file written without `# final_ps` lines)");
            std::vector<double> model_tail;
            for (auto it = series.rbegin(); it != series.rend() && model_tail.size() < final_cycles; ++it)
                model_tail.push_back(it->second);
            // Move an odd hop's phase to the source crossing of its own direction
            const double partner = hop % 2 == 0 ? 0.0 : (polarity == "rise" ? period / 2 : -period / 2);
            const double model_final = final_mean(model_tail) + partner;
            const long pairing = std::lround((model_final - final_found->second) / period);
            const double offset = model_final - pairing * period - final_found->second;
            if (std::abs(offset) > period / 4)
                throw Error(name + ": the model's final phase is " + std::to_string(offset) +
                            " ps off the settling run's beyond whole periods, more than T/4");
            lines.whole("# " + name + "_shift_cycles", pairing);
            lines.figure("# " + name + "_offset_ps", offset);

            for (std::size_t i = 0; i < steps.size(); ++i) {
                const Response key{hop, static_cast<int>(i) + 1, polarity};
                const std::vector<double>& measured = settling.rows.at(key);

                // Pair the model's crossings as the settle measurement does
                std::vector<double> modelled;
                for (std::size_t n = 0; n < measured.size(); ++n) {
                    const int cycle = step_cycles[i] + static_cast<int>(n);
                    const auto value = series.find(cycle - static_cast<int>(pairing));
                    if (value == series.end())
                        throw Error("the model table has no cycle " + std::to_string(cycle - pairing) + " of hop " +
                                    std::to_string(hop) + " " + polarity);
                    modelled.push_back(value->second + partner - pairing * period -
                                       (shift(cycle) - shift(cycle - pairing)));
                }

                const double measured_final = final_mean(measured);
                const double modelled_final = final_mean(modelled);
                for (std::size_t n = 0; n < measured.size(); ++n) {
                    const double difference = (modelled[n] - modelled_final) - (measured[n] - measured_final);
                    const double share = std::abs(difference) / std::abs(steps[i]) * 100;
                    ++compared;
                    step_worst[i] = std::max(step_worst[i], share);
                    if (share > worst) {
                        worst = share;
                        worst_difference = difference;
                        worst_at = key;
                        worst_cycle = static_cast<int>(n);
                    }
                }
            }
        }

    // Note the model's rows left out
    int ignored = 0;
    for (const auto& [key, series] : model)
        if (std::find(hops.begin(), hops.end(), key.first) == hops.end())
            ignored += static_cast<int>(series.size());
    lines.whole("# rows_compared", compared);
    lines.whole("# model_rows_of_other_hops", ignored);
    for (std::size_t i = 0; i < steps.size(); ++i)
        lines.figure("# step" + std::to_string(i + 1) + "_error_pct", step_worst[i], 2);
    lines.figure("# worst_difference_ps", worst_difference);
    lines.whole("# worst_hop", std::get<0>(worst_at));
    lines.whole("# worst_step", std::get<1>(worst_at));
    lines.text.push_back("# worst_polarity " + std::get<2>(worst_at));
    lines.whole("# worst_cycle", worst_cycle);
    lines.whole("# worst_source_cycle", step_cycles[std::get<1>(worst_at) - 1] + worst_cycle);
    lines.figure("model_error_pct", worst, 2);
    return lines.text;
}

}  // namespace

bool is_agreement_command(const std::string& command)
{
    return agreement_options.count(command) > 0;
}

int run_agreement(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    return print_lines(out, err, [&] {
        const Options options = parse_options(arguments, agreement_options.at(arguments.front()));
        return run_modelerror(options);
    });
}

}  // namespace meas
