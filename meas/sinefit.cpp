// Sine fit of an edge sequence
#include "sinefit.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

#include "measure.hpp"
#include "options.hpp"
#include "table.hpp"

namespace meas {

const char* const sinefit_help = R"(
sinefit:
  --table FILE, --vdd V, --signal COL  (required)
  --jitter-mhz F      frequency of the fitted sine (required)
  --from-ns T0        ignore crossings before T0 (default the table start)
  --to-ns T1          ignore crossings after T1 (default the table end)
  --name PREFIX       prefix of the printed figures (default sine)
 Fits t(n) = t0 + n T + A sin(2 pi F t(n) + phase) by least squares to the
 rising crossings and separately to the falling ones, so each polarity loses
 its own mean period, offset and duty error. t is the table's time, and the
 sine's argument is taken on the fitted line, refitted once. It prints
 PREFIX_rising_pp_ps and PREFIX_falling_pp_ps (2 A), each polarity's phase in
 degrees (PREFIX_rising_phase_deg, in (-180, 180], 0 for a sine that rises
 through zero at t = 0), and PREFIX_pp_ps, the larger amplitude. Detail lines
 give the edge counts and the pk-pk of what the fit leaves. It fails with
 fewer than 8 edges of a polarity, an edge interval more than a quarter off the
 median (an edge lost or gained), edges that span less than one period of F,
 or F at or above half the edge rate of a polarity.
)";

namespace {

constexpr std::size_t least_edges = 8;

// Solve a small linear system by elimination with partial pivoting
std::array<double, 4> solve(std::array<std::array<double, 4>, 4> matrix, std::array<double, 4> right)
{
    double scale = 0;
    for (const auto& row : matrix)
        for (double value : row)
            scale = std::max(scale, std::abs(value));
    for (int column = 0; column < 4; ++column) {
        int pivot = column;
        for (int row = column + 1; row < 4; ++row)
            if (std::abs(matrix[row][column]) > std::abs(matrix[pivot][column]))
                pivot = row;
        if (!(std::abs(matrix[pivot][column]) > 1e-9 * scale))
            throw Error("the sine can't be told from the straight line over these edges");
        std::swap(matrix[pivot], matrix[column]);
        std::swap(right[pivot], right[column]);
        for (int row = column + 1; row < 4; ++row) {
            const double factor = matrix[row][column] / matrix[column][column];
            for (int k = column; k < 4; ++k)
                matrix[row][k] -= factor * matrix[column][k];
            right[row] -= factor * right[column];
        }
    }
    std::array<double, 4> result{};
    for (int row = 3; row >= 0; --row) {
        double sum = right[row];
        for (int k = row + 1; k < 4; ++k)
            sum -= matrix[row][k] * result[k];
        result[row] = sum / matrix[row][row];
    }
    return result;
}

std::string number_text(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

const std::set<std::string> sinefit_options = {"table", "vdd", "signal", "jitter-mhz", "from-ns", "to-ns", "name"};

}  // namespace

SineFit sine_fit(const std::vector<double>& edges, double frequency)
{
    if (edges.size() < least_edges)
        throw Error("sine fit needs at least " + std::to_string(least_edges) + " edges of each polarity, got " +
                    std::to_string(edges.size()));
    if (!(frequency > 0))
        throw Error("the sine's frequency must be positive");

    // Refuse a lost or gained edge
    std::vector<double> intervals;
    for (std::size_t n = 1; n < edges.size(); ++n)
        intervals.push_back(edges[n] - edges[n - 1]);
    std::vector<double> sorted = intervals;
    std::nth_element(sorted.begin(), sorted.begin() + sorted.size() / 2, sorted.end());
    const double median = sorted[sorted.size() / 2];
    for (std::size_t n = 0; n < intervals.size(); ++n)
        if (!(median > 0) || std::abs(intervals[n] - median) > median / 4)
            throw Error("edge interval " + std::to_string(n + 1) + " lies more than a quarter off the median");

    // Fit the straight line first, in ps from the first edge against the centred edge number
    const std::size_t count = edges.size();
    const double centre = (count - 1) / 2.0;
    std::vector<double> index, time;
    for (std::size_t n = 0; n < count; ++n) {
        index.push_back(n - centre);
        time.push_back((edges[n] - edges.front()) * 1e12);
    }
    double offset = mean(time);
    double slope = 0;
    {
        double covariance = 0, variance = 0;
        for (std::size_t n = 0; n < count; ++n) {
            covariance += index[n] * (time[n] - offset);
            variance += index[n] * index[n];
        }
        slope = covariance / variance;
    }

    if (slope * 1e-12 * frequency >= 0.5)
        throw Error("the sine lies at or above half the edge rate");

    // Fit the line and the sine together, the sine's argument on the line, twice
    const double omega = 2 * M_PI * frequency;
    double cosine = 0, sine = 0;
    for (int pass = 0; pass < 2; ++pass) {
        std::array<std::array<double, 4>, 4> normal{};
        std::array<double, 4> right{};
        for (std::size_t n = 0; n < count; ++n) {
            const double angle = omega * (edges.front() + (offset + slope * index[n]) * 1e-12);
            const std::array<double, 4> row{1.0, index[n], std::cos(angle), std::sin(angle)};
            for (int i = 0; i < 4; ++i) {
                for (int j = 0; j < 4; ++j)
                    normal[i][j] += row[i] * row[j];
                right[i] += row[i] * time[n];
            }
        }
        const std::array<double, 4> fit = solve(normal, right);
        offset = fit[0];
        slope = fit[1];
        cosine = fit[2];
        sine = fit[3];
    }

    // Check that the edges held a whole period of the sine
    // The line of the first pass takes part of a sine that spans one period, so the count is taken on the second.
    const double cycles = count * slope * 1e-12 * frequency;
    if (cycles < 1 - 1e-3)
        throw Error("the edges span " + number_text(cycles, 3) + " periods of the sine, less than one");

    // Take what the fit leaves
    std::vector<double> left;
    for (std::size_t n = 0; n < count; ++n) {
        const double angle = omega * (edges.front() + (offset + slope * index[n]) * 1e-12);
        left.push_back(time[n] - offset - slope * index[n] - cosine * std::cos(angle) - sine * std::sin(angle));
    }

    // Give A sin(wt + phase) with A cos(phase) = sine and A sin(phase) = cosine
    SineFit result;
    result.peak_to_peak = 2 * std::hypot(cosine, sine) * 1e-12;
    result.phase = std::atan2(cosine, sine) * 180 / M_PI;
    if (result.phase <= -180)
        result.phase += 360;
    result.period = slope * 1e-12;
    result.residual = peak_to_peak(left) * 1e-12;
    return result;
}

bool is_sinefit_command(const std::string& command)
{
    return command == "sinefit";
}

int run_sinefit(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    return print_lines(out, err, [&] {
        const Options options = parse_options(arguments, sinefit_options);
        const Table table = Table::load(required(options, "table"));
        const double level = positive(options, "vdd") / 2;
        const Trace signal = table.trace(required(options, "signal"));
        const double frequency = positive(options, "jitter-mhz") * 1e6;
        const double begin = number_or(options, "from-ns", table.time().front() * 1e9) * 1e-9;
        const double end = number_or(options, "to-ns", table.time().back() * 1e9) * 1e-9;
        if (!(end > begin))
            throw Error("--to-ns must lie after --from-ns");
        const std::string prefix = options.count("name") ? options.at("name") : "sine";
        if (prefix.empty() || prefix.find_first_of(" \t=") != std::string::npos)
            throw Error("--name must be one word");

        // Fit each polarity on its own
        Lines lines;
        double worse = 0;
        for (const auto& [name, edge] : {std::pair<const char*, Edge>{"rising", Edge::rising}, {"falling", Edge::falling}}) {
            const auto edges = in_window(crossings(signal, level, edge), begin, end);
            const SineFit fit = sine_fit(edges, frequency);
            const std::string figure = prefix + "_" + name;
            lines.whole("# " + figure + "_edges", static_cast<long>(edges.size()));
            lines.figure(figure + "_pp_ps", fit.peak_to_peak * 1e12, 3);
            lines.figure(figure + "_phase_deg", fit.phase, 2);
            lines.figure("# " + figure + "_period_ps", fit.period * 1e12, 4);
            lines.figure("# " + figure + "_residual_pp_ps", fit.residual * 1e12, 3);
            worse = std::max(worse, fit.peak_to_peak);
        }
        lines.figure(prefix + "_pp_ps", worse * 1e12, 3);
        return lines.text;
    });
}

}  // namespace meas
