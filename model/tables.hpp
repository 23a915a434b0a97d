// Interpolation tables of the characterisation
#pragma once

#include <array>
#include <cmath>
#include <vector>

#include "model.hpp"

namespace model {

// Bracketing temperatures and the share of the higher one
struct TemperatureWeights {
    std::size_t low = 0;
    std::size_t high = 0;
    double share = 0;
};

// g(s) of one polarity on a uniform grid, extrapolated with slope 1 on both sides
struct SurfCurve {
    double begin = 0;
    double end = 0;
    double step = 1;
    double inverse_step = 1;
    double weak = 0;
    double strong = 0;
    std::vector<double> values;

    double at(double s) const
    {
        if (s <= begin)
            return s + weak;
        if (s >= end)
            return s + strong;
        const double x = (s - begin) * inverse_step;
        const int i = static_cast<int>(x);
        const double share = x - i;
        return values[i] + (values[i + 1] - values[i]) * share;
    }
};

struct Characterisation::Table {
    std::vector<double> temperatures;
    std::array<std::vector<std::array<double, 256>>, 2> delay;
    std::vector<std::array<double, 256>> centring;
    std::array<SurfCurve, 2> surf;
    std::array<double, 2> surf_delay{};

    TemperatureWeights weights(double temperature) const;

    double delay_at(int index, int edge, const TemperatureWeights& at) const
    {
        const double low = delay[edge][at.low][index];
        return low + (delay[edge][at.high][index] - low) * at.share;
    }

    double centring_at(int index, const TemperatureWeights& at) const
    {
        const double low = centring[at.low][index];
        return low + (centring[at.high][index] - low) * at.share;
    }
};

}  // namespace model
