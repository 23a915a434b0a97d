// Delay line code table
#include "codes.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iterator>
#include <sstream>

namespace meas {

namespace {

const std::vector<std::string> line_header{"band", "fine", "d_rise_ps", "d_fall_ps", "tauc_ps", "power_uw", "clock_ps"};

std::string code_name(int band, int fine)
{
    return "band " + std::to_string(band) + " fine " + std::to_string(fine);
}

bool is_header(const std::string& line)
{
    std::istringstream words(line);
    std::string mark;
    words >> mark;
    std::vector<std::string> names;
    for (std::string name; words >> name;)
        names.push_back(name);
    return mark == "#" && names == line_header;
}

int whole(double value, int limit, const std::string& what)
{
    if (value != std::floor(value) || value < 0 || value >= limit)
        throw Error(what + " must be a whole number from 0 to " + std::to_string(limit - 1));
    return static_cast<int>(value);
}

LineCode parse_row(const std::string& line, const std::string& where)
{
    std::istringstream words(line);
    std::vector<double> values;
    for (std::string word; words >> word;)
        values.push_back(parse_number(word, where));
    if (values.size() != line_header.size())
        throw Error(where + " has " + std::to_string(values.size()) + " values, " +
                    std::to_string(line_header.size()) + " expected");
    if (!(values[6] > 0))
        throw Error(where + " has a clock period that is not positive");
    return {whole(values[0], band_count, where + " band"), whole(values[1], fine_count, where + " fine"),
            values[2], values[3], values[4], values[5], values[6]};
}

// Every band needs both ends, so each fine code lies between two measured ones
void require_band_ends(const LineTable& table)
{
    for (int band = 0; band < band_count; ++band)
        for (int fine : {0, fine_count - 1})
            table.at(band, fine);
}

double larger_step(const LineCode& low, const LineCode& high)
{
    return std::max(high.rise - low.rise, high.fall - low.fall);
}

double smaller_step(const LineCode& low, const LineCode& high)
{
    return std::min(high.rise - low.rise, high.fall - low.fall);
}

void fine_steps(const LineTable& table, LineFigures& figures)
{
    figures.step_max = -INFINITY;
    figures.step_min = INFINITY;
    for (const auto& [key, code] : table.codes()) {
        if (!table.has(code.band, code.fine - 1))
            continue;
        const LineCode& below = table.at(code.band, code.fine - 1);
        figures.step_max = std::max(figures.step_max, larger_step(below, code));
        figures.step_min = std::min(figures.step_min, smaller_step(below, code));
    }
    if (std::isinf(figures.step_max))
        throw Error(table.origin() + ": no two consecutive fine codes of one band were measured");
}

double band_overlap(const LineTable& table)
{
    double overlap = INFINITY;
    for (int band = 0; band + 1 < band_count; ++band) {
        const LineCode& top = table.at(band, fine_count - 1);
        const LineCode& bottom = table.at(band + 1, 0);
        overlap = std::min({overlap, top.rise - bottom.rise, top.fall - bottom.fall});
    }
    return overlap;
}

void code_spreads(const LineTable& table, LineFigures& figures)
{
    figures.skew = 0;
    figures.tauc_ratio_min = INFINITY;
    figures.tauc_ratio_max = -INFINITY;
    figures.codes_below_4ghz = 0;
    for (const auto& [key, code] : table.codes()) {
        const double ratio = 2 * code.tauc / (code.rise + code.fall);
        figures.skew = std::max(figures.skew, std::abs(code.rise - code.fall));
        figures.tauc_ratio_min = std::min(figures.tauc_ratio_min, ratio);
        figures.tauc_ratio_max = std::max(figures.tauc_ratio_max, ratio);
        figures.codes_below_4ghz += code.clock > line_clock_ps;
    }
}

// Keep the first code of a tie in band and fine order
void power_at_null(const LineTable& table, LineFigures& figures)
{
    const double target = null_fraction * line_clock_ps / 2;
    const LineCode* nearest = nullptr;
    for (const auto& [key, code] : table.codes()) {
        if (code.clock != line_clock_ps)
            continue;
        const double distance = std::abs((code.rise + code.fall) / 2 - target);
        if (!nearest || distance < std::abs((nearest->rise + nearest->fall) / 2 - target))
            nearest = &code;
    }
    if (!nearest)
        throw Error(table.origin() + ": no code was measured with a 250 ps clock");
    figures.power_null = nearest->power;
    figures.power_null_band = nearest->band;
    figures.power_null_fine = nearest->fine;
}

struct Code {
    int band;
    int fine;
};

// Step fine by one like surf_ctrl, hopping at equal load, false at a range end
bool step(Code& code, bool up, int cell_units)
{
    if (up) {
        if (code.band < band_count - 1 && code.fine >= hop_up_fine) {
            ++code.band;
            code.fine += 1 - cell_units;
        } else if (code.fine == fine_count - 1) {
            return false;
        } else {
            ++code.fine;
        }
    } else {
        if (code.band > 0 && code.fine <= hop_down_fine) {
            --code.band;
            code.fine += cell_units - 1;
        } else if (code.fine == 0) {
            return false;
        } else {
            --code.fine;
        }
    }
    return true;
}

// Move the search four units up, hopping past the hop code at equal load and stopping at band 7 fine 31
bool search_step(Code& code, int cell_units)
{
    const int sum = code.fine + search_units;
    if (code.band < band_count - 1 && sum > hop_up_fine) {
        ++code.band;
        code.fine = sum - cell_units;
    } else if (sum >= fine_count) {
        if (code.fine == fine_count - 1)
            return false;
        code.fine = fine_count - 1;
    } else {
        code.fine = sum;
    }
    return true;
}

bool near_end(const Code& code)
{
    return (code.band == 0 && code.fine <= 2) || (code.band == band_count - 1 && code.fine >= fine_count - 3);
}

// Search up from all loads off to the first position that reads early
Code search(const LineTable& table, const PickRule& rule, std::vector<SearchStep>& steps)
{
    Code code{0, 0};
    while (true) {
        const double error = predicted_error(table, code.band, code.fine, rule.period);
        steps.push_back({code.band, code.fine, error});
        if (error <= rule.offset)
            return code;
        if (!search_step(code, rule.cell_units))
            throw Error("every search position reads late up to band 7 fine 31, so the null lies past the range "
                        "(out of range)");
    }
}

// Step one fine code per decision until the fourth reversal, as acquisition does, and keep the nearer code of
// the last pair, the lower one on a tie
void acquire(const LineTable& table, const PickRule& rule, Code code, Pick& pick)
{
    Code previous = code;
    bool last_up = false;
    int alternations = 0;
    for (int steps = 0; alternations < lock_alternations; ++steps) {
        if (steps == acquire_limit)
            throw Error("acquisition takes more than 48 steps without four reversals, so the search fails");
        const bool up = predicted_error(table, code.band, code.fine, rule.period) > rule.offset;
        previous = code;
        if (!step(code, up, rule.cell_units))
            throw Error("acquisition steps past " + code_name(code.band, code.fine) + " (out of range)");
        if (steps > 0 && up != last_up)
            ++alternations;
        last_up = up;
    }
    if (near_end(code))
        throw Error("acquisition ends at " + code_name(code.band, code.fine) +
                    ", within two steps of a range end (out of range)");

    const Code& low = last_up ? previous : code;
    const Code& high = last_up ? code : previous;
    const double low_error = predicted_error(table, low.band, low.fine, rule.period);
    const double high_error = predicted_error(table, high.band, high.fine, rule.period);
    const bool take_low = std::abs(low_error - rule.offset) <= std::abs(high_error - rule.offset);
    const Code& chosen = take_low ? low : high;
    pick.band = chosen.band;
    pick.fine = chosen.fine;
    pick.error = take_low ? low_error : high_error;
}

}  // namespace

LineTable LineTable::load(const std::string& path)
{
    return parse(read_text(path, "code table"), path);
}

LineTable LineTable::parse(const std::string& text, const std::string& origin)
{
    LineTable table;
    table.origin_ = origin;
    std::istringstream lines(text);
    bool header = false;
    int row = 0;
    for (std::string line; std::getline(lines, line);) {
        ++row;
        const auto start = line.find_first_not_of(" \t\r");
        if (start == std::string::npos)
            continue;
        if (line[start] == '#') {
            header |= is_header(line);
            continue;
        }

        // Refuse a code measured twice
        const LineCode code = parse_row(line, origin + " row " + std::to_string(row));
        if (!table.codes_.emplace(std::make_pair(code.band, code.fine), code).second)
            throw Error(origin + ": " + code_name(code.band, code.fine) + " appears twice");
    }
    if (!header)
        throw Error(origin + ": no header line '# band fine d_rise_ps d_fall_ps tauc_ps power_uw clock_ps'");
    if (table.codes_.empty())
        throw Error(origin + ": no codes in the table");
    return table;
}

bool LineTable::has(int band, int fine) const
{
    return codes_.count({band, fine}) > 0;
}

const LineCode& LineTable::at(int band, int fine) const
{
    const auto found = codes_.find({band, fine});
    if (found == codes_.end())
        throw Error(origin_ + ": " + code_name(band, fine) + " is missing");
    return found->second;
}

double LineTable::interpolate(int band, int fine, double LineCode::*field) const
{
    if (fine < 0 || fine >= fine_count)
        throw Error("fine code " + std::to_string(fine) + " is outside 0 to 31");
    const auto above = codes_.lower_bound({band, fine});
    if (above == codes_.end() || above->first.first != band)
        throw Error(origin_ + ": " + code_name(band, fine_count - 1) + " is missing");
    if (above->first.second == fine)
        return above->second.*field;
    if (above == codes_.begin() || std::prev(above)->first.first != band)
        throw Error(origin_ + ": " + code_name(band, 0) + " is missing");

    const LineCode& low = std::prev(above)->second;
    const LineCode& high = above->second;
    const double fraction = static_cast<double>(fine - low.fine) / (high.fine - low.fine);
    return low.*field + fraction * (high.*field - low.*field);
}

double LineTable::fall(int band, int fine) const
{
    return interpolate(band, fine, &LineCode::fall);
}

double LineTable::tauc(int band, int fine) const
{
    return interpolate(band, fine, &LineCode::tauc);
}

LineFigures line_figures(const LineTable& table)
{
    require_band_ends(table);
    const LineCode& first = table.at(0, 0);
    const LineCode& last = table.at(band_count - 1, fine_count - 1);
    const LineCode& mid_low = table.at(3, 15);
    const LineCode& mid_high = table.at(3, 16);

    LineFigures figures{};
    figures.d_min = std::max(first.rise, first.fall);
    figures.d_max = std::min(last.rise, last.fall);
    fine_steps(table, figures);
    figures.step_mid = (mid_high.rise - mid_low.rise + mid_high.fall - mid_low.fall) / 2;
    figures.band_overlap = band_overlap(table);
    code_spreads(table, figures);
    power_at_null(table, figures);
    return figures;
}

double predicted_error(const LineTable& table, int band, int fine, double period)
{
    return period / 2 - table.fall(band, fine) - table.tauc(band, fine);
}

Pick pick_code(const LineTable& table, const PickRule& rule)
{
    require_band_ends(table);
    Pick pick{0, 0, INFINITY, false, {}};
    const Code stop = search(table, rule, pick.search);
    acquire(table, rule, stop, pick);
    pick.hopped = pick.band != stop.band;
    return pick;
}

}  // namespace meas
