// Delay line code table
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "table.hpp"

namespace meas {

constexpr int band_count = 8;
constexpr int fine_count = 32;

// One row of line_codes.dat, delays in ps and power in uW
struct LineCode {
    int band;
    int fine;
    double rise;
    double fall;
    double tauc;
    double power;
    double clock;
};

class LineTable {
public:
    static LineTable load(const std::string& path);
    static LineTable parse(const std::string& text, const std::string& origin);

    bool has(int band, int fine) const;
    const LineCode& at(int band, int fine) const;
    const std::map<std::pair<int, int>, LineCode>& codes() const { return codes_; }
    const std::string& origin() const { return origin_; }

    // Fall delay and tau_c at any fine code, linear between the measured codes of the band
    double fall(int band, int fine) const;
    double tauc(int band, int fine) const;

private:
    double interpolate(int band, int fine, double LineCode::*field) const;

    std::string origin_;
    std::map<std::pair<int, int>, LineCode> codes_;
};

// Figures of the whole line, in ps unless named otherwise
struct LineFigures {
    double d_min;
    double d_max;
    double step_max;
    double step_min;
    double step_mid;
    double band_overlap;
    double skew;
    double tauc_ratio_min;
    double tauc_ratio_max;
    double power_null;
    int power_null_band;
    int power_null_fine;
    int codes_below_4ghz;
};

// The power figure is taken at 4 GHz, at the code whose mean delay is nearest 0.86 of the half period
constexpr double line_clock_ps = 250;
constexpr double null_fraction = 0.86;

LineFigures line_figures(const LineTable& table);

// Code at the detector null by the logic's rule
struct PickRule {
    double period;
    double offset;
    int cell_units;
};

struct SearchStep {
    int band;
    int fine;
    double error;
};

struct Pick {
    int band;
    int fine;
    double error;
    bool hopped;
    std::vector<SearchStep> search;
};

// surf_ctrl's search step, hop codes and acquisition limits
constexpr int search_units = 4;
constexpr int hop_up_fine = 29;
constexpr int hop_down_fine = 2;
constexpr int lock_alternations = 4;
constexpr int acquire_limit = 48;

// e(b, f) = T/2 - D_fall - tau_c, in ps
double predicted_error(const LineTable& table, int band, int fine, double period);

Pick pick_code(const LineTable& table, const PickRule& rule);

}  // namespace meas
