// Block characterisation of one corner
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <set>
#include <sstream>

#include "model.hpp"
#include "surf.hpp"
#include "tables.hpp"

namespace model {

namespace {

constexpr int codes = 256;
constexpr double surf_grid_step = 0.125;

std::string trim(const std::string& text)
{
    const auto begin = text.find_first_not_of(" \t\r");
    if (begin == std::string::npos)
        return "";
    const auto end = text.find_last_not_of(" \t\r");
    return text.substr(begin, end - begin + 1);
}

std::vector<std::string> words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> items;
    std::string item;
    while (stream >> item)
        items.push_back(item);
    return items;
}

std::string where(const std::string& origin, int line)
{
    return origin + " line " + std::to_string(line);
}

std::string temperature_name(double temperature)
{
    std::ostringstream name;
    name << temperature;
    return name.str();
}

const std::string& value(const std::map<std::string, std::string>& stage, const std::string& key,
                         const std::string& origin)
{
    const auto found = stage.find(key);
    if (found == stage.end())
        throw Error(origin + ": no " + key);
    return found->second;
}

double stage_number(const std::map<std::string, std::string>& stage, const std::string& key,
                    const std::string& origin)
{
    return meas::parse_number(value(stage, key, origin), key + " in " + origin);
}

int stage_integer(const std::map<std::string, std::string>& stage, const std::string& key, const std::string& origin,
                  int lowest, int highest)
{
    const double number = stage_number(stage, key, origin);
    if (number != std::floor(number) || number < lowest || number > highest)
        throw Error(origin + ": " + key + " must be a whole number from " + std::to_string(lowest) + " to " +
                    std::to_string(highest));
    return static_cast<int>(number);
}

// Superpose fine-bit weights on each band's fine 0, scaled per band to its measured fine 31
std::array<double, codes> superpose(const std::map<int, double>& measured, const std::string& origin,
                                    bool flat_allowed = false)
{
    auto at = [&](int band, int fine) {
        const auto found = measured.find(band * 32 + fine);
        if (found == measured.end())
            throw Error(origin + ": no row for band " + std::to_string(band) + " fine " + std::to_string(fine));
        return found->second;
    };

    std::array<double, 5> weight{};
    double weight_sum = 0;
    for (int bit = 0; bit < 5; ++bit) {
        weight[bit] = at(0, 1 << bit) - at(0, 0);
        weight_sum += weight[bit];
    }
    const bool flat = std::abs(weight_sum) < 1e-9;
    if (flat && !flat_allowed)
        throw Error(origin + ": the fine bits of band 0 add up to no delay");

    // Scale band by band, interpolating between bands with a measured fine 31
    std::array<double, 8> scale{};
    std::vector<int> anchors;
    for (int band = 0; band < 8; ++band)
        if (measured.count(band * 32 + 31)) {
            scale[band] = flat ? 1 : (at(band, 31) - at(band, 0)) / weight_sum;
            anchors.push_back(band);
        }
    at(0, 31);
    at(7, 31);
    for (int band = 0; band < 8; ++band) {
        if (measured.count(band * 32 + 31))
            continue;
        const auto above = std::upper_bound(anchors.begin(), anchors.end(), band);
        const int high = *above;
        const int low = *(above - 1);
        scale[band] = scale[low] + (scale[high] - scale[low]) * (band - low) / (high - low);
    }

    std::array<double, codes> table{};
    for (int band = 0; band < 8; ++band)
        for (int fine = 0; fine < 32; ++fine) {
            const auto found = measured.find(band * 32 + fine);
            if (found != measured.end()) {
                table[band * 32 + fine] = found->second;
                continue;
            }
            double added = 0;
            for (int bit = 0; bit < 5; ++bit)
                if (fine & (1 << bit))
                    added += weight[bit];
            table[band * 32 + fine] = at(band, 0) + scale[band] * added;
        }
    return table;
}

// A table at another temperature, the full table times the anchors' ratio there
// The ratio is interpolated in the coordinate (D at the full table's temperature) and held beyond the anchors.
std::array<double, codes> scale_by_anchors(const std::array<double, codes>& full, const std::array<double, codes>& coordinate,
                                           const std::map<int, double>& measured, const std::vector<Code>& anchors,
                                           const std::string& origin)
{
    std::vector<std::pair<double, double>> points;
    for (const Code& anchor : anchors) {
        const auto found = measured.find(anchor.index());
        const std::string name = "band " + std::to_string(anchor.band) + " fine " + std::to_string(anchor.fine);
        if (found == measured.end())
            throw Error(origin + ": no row for anchor " + name);
        if (!(full[anchor.index()] > 0))
            throw Error(origin + ": anchor " + name + " is zero at gs_temp, so it gives no ratio");
        points.push_back({coordinate[anchor.index()], found->second / full[anchor.index()]});
    }
    std::sort(points.begin(), points.end());

    std::array<double, codes> table{};
    for (int index = 0; index < codes; ++index) {
        const double x = coordinate[index];
        double ratio = points.front().second;
        if (x >= points.back().first)
            ratio = points.back().second;
        else if (x > points.front().first) {
            std::size_t high = 1;
            while (points[high].first < x)
                ++high;
            const auto& low = points[high - 1];
            const double width = points[high].first - low.first;
            ratio = width > 0 ? low.second + (points[high].second - low.second) * (x - low.first) / width : low.second;
        }
        table[index] = full[index] * ratio;
    }
    return table;
}

// Resample one polarity of g(s) on a uniform grid
SurfCurve resample(const std::vector<double>& s, const std::vector<double>& g)
{
    SurfCurve curve;
    curve.begin = s.front();
    curve.step = surf_grid_step;
    const int points = static_cast<int>(std::floor((s.back() - s.front()) / surf_grid_step)) + 1;
    curve.end = curve.begin + (points - 1) * surf_grid_step;
    curve.values.resize(points);
    std::size_t i = 0;
    for (int point = 0; point < points; ++point) {
        const double x = curve.begin + point * surf_grid_step;
        while (i + 2 < s.size() && s[i + 1] < x)
            ++i;
        curve.values[point] = g[i] + (g[i + 1] - g[i]) * (x - s[i]) / (s[i + 1] - s[i]);
    }
    curve.weak = curve.values.front() - curve.begin;
    curve.strong = curve.values.back() - curve.end;
    curve.inverse_step = 1 / surf_grid_step;
    return curve;
}

std::map<std::string, std::string> read_stage(const std::string& path)
{
    std::istringstream text(meas::read_text(path, "the stage characterisation"));
    std::map<std::string, std::string> stage;
    std::string line;
    int number = 0;
    while (std::getline(text, line)) {
        ++number;
        const std::string bare = trim(line);
        if (bare.empty() || bare[0] == '#')
            continue;
        const auto equals = bare.find('=');
        if (equals == std::string::npos || trim(bare.substr(0, equals)).empty() || trim(bare.substr(equals + 1)).empty())
            throw Error(where(path, number) + ": expected key = value, got '" + bare + "'");
        const std::string key = trim(bare.substr(0, equals));
        if (stage.count(key))
            throw Error(where(path, number) + ": " + key + " given twice");
        stage[key] = trim(bare.substr(equals + 1));

        // Check numbers here, where the line is known
        const std::set<std::string> numbers = {"cell_units", "offset_ps", "hop_excursion_ps", "gs_band", "gs_fine",
                                               "gs_temp", "period_ps", "far_rise_ps", "far_fall_ps", "code_delay_ps",
                                               "hop_up_excursion_ps", "hop_down_excursion_ps", "low_supply_pct"};
        if (numbers.count(key))
            meas::parse_number(stage[key], key + " at " + where(path, number));
        if (key == "temps") {
            std::istringstream list(stage[key]);
            std::string item;
            while (list >> item)
                meas::parse_number(item, "temps at " + where(path, number));
        }
    }
    return stage;
}

std::vector<LineRow> read_line(const std::string& path)
{
    std::istringstream text(meas::read_text(path, "a line table"));
    std::vector<LineRow> rows;
    std::set<int> seen;
    std::string line;
    int number = 0;
    while (std::getline(text, line)) {
        ++number;
        const std::string bare = trim(line);
        if (bare.empty() || bare[0] == '#')
            continue;
        const auto items = words(bare);
        if (items.size() < 5)
            throw Error(where(path, number) + ": expected band fine d_rise_ps d_fall_ps tauc_ps");
        const std::string at = where(path, number);
        LineRow row;
        const double band = meas::parse_number(items[0], "band at " + at);
        const double fine = meas::parse_number(items[1], "fine at " + at);
        if (band != std::floor(band) || fine != std::floor(fine) || band < 0 || band > 7 || fine < 0 || fine > 31)
            throw Error(at + ": band must be 0..7 and fine 0..31");
        row.code = {static_cast<int>(band), static_cast<int>(fine)};
        row.delay_rise = meas::parse_number(items[2], "d_rise_ps at " + at);
        row.delay_fall = meas::parse_number(items[3], "d_fall_ps at " + at);
        row.centring = meas::parse_number(items[4], "tauc_ps at " + at);
        if (!(row.delay_rise > 0) || !(row.delay_fall > 0) || row.centring < 0)
            throw Error(at + ": delays must be positive and tauc_ps not negative");
        if (!seen.insert(row.code.index()).second)
            throw Error(at + ": band " + items[0] + " fine " + items[1] + " given twice");
        rows.push_back(row);
    }
    if (rows.empty())
        throw Error(path + ": no rows");
    return rows;
}

std::vector<SurfRow> read_surf(const std::string& path)
{
    std::vector<SurfRow> rows;
    for (const meas::SurfCycle& cycle : meas::load_cycles(path)) {
        const SurfRow row{cycle.s_rise, cycle.g_rise, cycle.s_fall, cycle.g_fall};
        if (!rows.empty() && (row.s_rise <= rows.back().s_rise || row.s_fall <= rows.back().s_fall))
            throw Error(path + ": s must rise from row to row, and does not after row " + std::to_string(rows.size()) +
                        " of g(s)");
        rows.push_back(row);
    }
    if (rows.size() < 8)
        throw Error(path + ": " + std::to_string(rows.size()) + " rows of g(s), at least 8 needed");
    return rows;
}

}  // namespace

Code parse_code(const std::string& text)
{
    const auto colon = text.find(':');
    if (colon == std::string::npos)
        throw Error("expected a code as band:fine, got '" + text + "'");
    const double band = meas::parse_number(text.substr(0, colon), "band of " + text);
    const double fine = meas::parse_number(text.substr(colon + 1), "fine of " + text);
    if (band != std::floor(band) || fine != std::floor(fine) || band < 0 || band > 7 || fine < 0 || fine > 31)
        throw Error("code " + text + " is out of band 0..7, fine 0..31");
    return {static_cast<int>(band), static_cast<int>(fine)};
}

std::string format_code(const Code& code)
{
    return std::to_string(code.band) + ":" + std::to_string(code.fine);
}

Characterisation Characterisation::load(const std::string& folder)
{
    const std::string stage_path = folder + "/stage.txt";
    const auto stage = read_stage(stage_path);

    std::vector<double> temperatures;
    {
        std::istringstream list(value(stage, "temps", stage_path));
        std::string item;
        while (list >> item)
            temperatures.push_back(meas::parse_number(item, "temps in " + stage_path));
    }
    std::map<double, std::vector<LineRow>> lines;
    for (double temperature : temperatures)
        lines[temperature] = read_line(folder + "/line_" + temperature_name(temperature) + ".dat");

    const double surf_temperature = stage_number(stage, "gs_temp", stage_path);
    const std::string surf_path = folder + "/gs_" + temperature_name(surf_temperature) + ".dat";
    return build(stage, lines, read_surf(surf_path), stage_path + ", " + surf_path);
}

Characterisation Characterisation::build(const std::map<std::string, std::string>& stage,
                                         const std::map<double, std::vector<LineRow>>& lines,
                                         const std::vector<SurfRow>& surf, const std::string& origin)
{
    Characterisation result;
    result.corner_ = value(stage, "corner", origin);
    result.cell_units_ = stage_integer(stage, "cell_units", origin, 1, 31);
    result.offset_ = stage_number(stage, "offset_ps", origin);
    result.hop_excursion_ = stage_number(stage, "hop_excursion_ps", origin);
    result.surf_code_ = {stage_integer(stage, "gs_band", origin, 0, 7), stage_integer(stage, "gs_fine", origin, 0, 31)};
    result.surf_temperature_ = stage_number(stage, "gs_temp", origin);
    result.surf_period_ = stage_number(stage, "period_ps", origin);
    result.far_ = {stage_number(stage, "far_rise_ps", origin), stage_number(stage, "far_fall_ps", origin)};
    result.hop_shift_ = {result.hop_excursion_, -result.hop_excursion_};
    if (stage.count("hop_up_excursion_ps"))
        result.hop_shift_[0] = stage_number(stage, "hop_up_excursion_ps", origin);
    if (stage.count("hop_down_excursion_ps"))
        result.hop_shift_[1] = stage_number(stage, "hop_down_excursion_ps", origin);
    if (stage.count("code_delay_ps"))
        result.code_delay_ = stage_number(stage, "code_delay_ps", origin);
    if (stage.count("low_supply_pct"))
        result.low_supply_pct_ = stage_number(stage, "low_supply_pct", origin);
    if (!(result.surf_period_ > 0) || result.code_delay_ < 0 || result.far_[0] < 0 || result.far_[1] < 0 || result.hop_excursion_ < 0)
        throw Error(origin + ": period_ps must be positive, far_rise_ps, far_fall_ps, hop_excursion_ps and "
                             "code_delay_ps not negative");

    // Read the temperature list, in rising order
    {
        std::istringstream list(value(stage, "temps", origin));
        std::string item;
        while (list >> item)
            result.temperatures_.push_back(meas::parse_number(item, "temps in " + origin));
    }
    if (result.temperatures_.empty())
        throw Error(origin + ": temps lists no temperature");
    for (std::size_t i = 1; i < result.temperatures_.size(); ++i)
        if (result.temperatures_[i] <= result.temperatures_[i - 1])
            throw Error(origin + ": temps must rise");

    // Read the held code of a folder made for the steps scenario alone
    if (stage.count("held_code")) {
        result.held_ = true;
        result.held_code_ = parse_code(stage.at("held_code"));
        if (result.temperatures_.size() != 1 || stage.count("anchor_codes"))
            throw Error(origin + ": a folder with held_code has one temperature and no anchor_codes");
    }

    // Read the anchor codes, measured alone at the temperatures other than gs_temp
    std::vector<Code> anchors;
    if (stage.count("anchor_codes")) {
        std::istringstream list(stage.at("anchor_codes"));
        std::string item;
        while (list >> item)
            anchors.push_back(parse_code(item));
        if (anchors.empty())
            throw Error(origin + ": anchor_codes lists no code");
        if (std::find(result.temperatures_.begin(), result.temperatures_.end(), result.surf_temperature_) ==
            result.temperatures_.end())
            throw Error(origin + ": gs_temp must be one of temps when anchor_codes is given");
    }

    // Build every code's D and tau_c at every temperature
    struct Built {
        std::array<double, codes> rise, fall, centring;
    };
    auto build_line = [&](double temperature, const Built* full) {
        const auto found = lines.find(temperature);
        if (found == lines.end())
            throw Error(origin + ": no line table at " + temperature_name(temperature) + " C");
        const std::string line_origin = "line_" + temperature_name(temperature) + ".dat";
        std::map<int, double> rise, fall, centring;
        for (const LineRow& row : found->second) {
            rise[row.code.index()] = row.delay_rise;
            fall[row.code.index()] = row.delay_fall;
            centring[row.code.index()] = row.centring;
        }
        Built built;
        if (result.held_) {
            // Give every code the held code's D, because the steps scenario holds that code and reads no other
            const int index = result.held_code_.index();
            if (!rise.count(index))
                throw Error(line_origin + ": no row for the held code " + format_code(result.held_code_));
            built.rise.fill(rise.at(index));
            built.fall.fill(fall.at(index));
            built.centring.fill(centring.at(index));
            return built;
        }
        if (!full) {
            built.rise = superpose(rise, line_origin);
            built.fall = superpose(fall, line_origin);
            built.centring = superpose(centring, line_origin, true);
            return built;
        }

        // Scale the full table by the anchors, tau_c by its own ratio placed at the mean D
        for (const LineRow& row : found->second)
            if (std::find(anchors.begin(), anchors.end(), row.code) == anchors.end())
                throw Error(line_origin + ": band " + std::to_string(row.code.band) + " fine " +
                            std::to_string(row.code.fine) + " is not one of anchor_codes");
        std::array<double, codes> middle{};
        for (int index = 0; index < codes; ++index)
            middle[index] = (full->rise[index] + full->fall[index]) / 2;
        built.rise = scale_by_anchors(full->rise, full->rise, rise, anchors, line_origin);
        built.fall = scale_by_anchors(full->fall, full->fall, fall, anchors, line_origin);
        built.centring = scale_by_anchors(full->centring, middle, centring, anchors, line_origin);
        return built;
    };
    std::unique_ptr<Built> full;
    if (!anchors.empty())
        full = std::make_unique<Built>(build_line(result.surf_temperature_, nullptr));
    auto table = std::make_shared<Table>();
    for (double temperature : result.temperatures_) {
        const Built built = (full && temperature == result.surf_temperature_) ? *full : build_line(temperature, full.get());
        table->temperatures.push_back(temperature);
        table->delay[0].push_back(built.rise);
        table->delay[1].push_back(built.fall);
        table->centring.push_back(built.centring);
    }

    // Resample g(s) per window polarity
    // The table's rise columns answer a falling input with a rising sout under a falling window, so they belong to
    // the falling window edge, and the fall columns to the rising one.
    if (surf.size() < 8)
        throw Error(origin + ": the g(s) table needs at least 8 rows, has " + std::to_string(surf.size()));
    std::vector<double> s_rise, g_rise, s_fall, g_fall;
    for (const SurfRow& row : surf) {
        s_rise.push_back(row.s_rise);
        g_rise.push_back(row.g_rise);
        s_fall.push_back(row.s_fall);
        g_fall.push_back(row.g_fall);
    }
    table->surf[static_cast<int>(Polarity::rise)] = resample(s_fall, g_fall);
    table->surf[static_cast<int>(Polarity::fall)] = resample(s_rise, g_rise);
    result.table_ = table;

    for (int edge = 0; edge < 2; ++edge)
        table->surf_delay[edge] = result.delay(result.surf_code_, static_cast<Polarity>(edge), result.surf_temperature_);
    return result;
}

TemperatureWeights Characterisation::Table::weights(double temperature) const
{
    TemperatureWeights weights;
    if (temperatures.size() == 1 || temperature <= temperatures.front())
        return weights;
    if (temperature >= temperatures.back()) {
        weights.low = weights.high = temperatures.size() - 1;
        return weights;
    }
    std::size_t high = 1;
    while (temperatures[high] < temperature)
        ++high;
    weights.low = high - 1;
    weights.high = high;
    weights.share = (temperature - temperatures[high - 1]) / (temperatures[high] - temperatures[high - 1]);
    return weights;
}

double Characterisation::delay(const Code& code, Polarity edge, double temperature) const
{
    return table_->delay_at(code.index(), static_cast<int>(edge), table_->weights(temperature));
}

double Characterisation::centring(const Code& code, double temperature) const
{
    return table_->centring_at(code.index(), table_->weights(temperature));
}

double Characterisation::surf(double s, Polarity window_edge) const
{
    return table_->surf[static_cast<int>(window_edge)].at(s);
}

double Characterisation::surf(double s, Polarity window_edge, const Code& code, double temperature) const
{
    const int edge = static_cast<int>(window_edge);
    const double ratio = delay(code, window_edge, temperature) / table_->surf_delay[edge];
    return ratio * table_->surf[edge].at(s / ratio);
}

double Characterisation::strong_delay(Polarity window_edge) const
{
    return table_->surf[static_cast<int>(window_edge)].strong;
}

double Characterisation::weak_delay(Polarity window_edge) const
{
    return table_->surf[static_cast<int>(window_edge)].weak;
}

double Characterisation::null_delay(double period, Polarity edge, double temperature) const
{
    // Take tau_c at the code nearest the null and solve again
    double target = 0.86 * period / 2;
    for (int pass = 0; pass < 4; ++pass) {
        double nearest = std::numeric_limits<double>::infinity();
        double centring_there = 0;
        for (int index = 0; index < codes; ++index) {
            const Code code{index / 32, index % 32};
            const double distance = std::abs(delay(code, edge, temperature) - target);
            if (distance < nearest) {
                nearest = distance;
                centring_there = centring(code, temperature);
            }
        }
        target = period / 2 - centring_there - offset_;
    }
    return target;
}

std::array<double, 2> Characterisation::period_range(double temperature) const
{
    std::array<double, 2> range{};
    const Code ends[2] = {{0, 0}, {7, 31}};
    for (int end = 0; end < 2; ++end) {
        const double line = (delay(ends[end], Polarity::rise, temperature) + delay(ends[end], Polarity::fall, temperature)) / 2;
        range[end] = 2 * (line + centring(ends[end], temperature) + offset_);
    }
    return range;
}

}  // namespace model
