// Source clock and temperature plans
#include <cmath>

#include "model.hpp"

namespace model {

SourcePlan& SourcePlan::period_from(double time, double period)
{
    if (!(period > 0))
        throw Error("a source period must be positive");
    changes_.push_back({time, period, 0, NAN});
    return *this;
}

SourcePlan& SourcePlan::phase_step(double time, double step)
{
    changes_.push_back({time, NAN, step, NAN});
    return *this;
}

SourcePlan& SourcePlan::stop(double begin, double end)
{
    if (!(end > begin))
        throw Error("a source stop must end after it begins");
    changes_.push_back({begin, NAN, 0, end});
    return *this;
}

SourcePlan& SourcePlan::jitter(double peak_to_peak, double frequency_mhz)
{
    jitter_pp_ = peak_to_peak;
    jitter_mhz_ = frequency_mhz;
    return *this;
}

double SourcePlan::period_at(double time) const
{
    double period = period_;
    double latest = -INFINITY;
    for (const Change& change : changes_)
        if (!std::isnan(change.period) && change.time <= time && change.time >= latest) {
            period = change.period;
            latest = change.time;
        }
    return period;
}

TemperatureProfile& TemperatureProfile::to(double time, double temperature)
{
    if (!(time > points_.back().time))
        throw Error("temperature points must come in time order");
    points_.push_back({time, temperature});
    return *this;
}

double TemperatureProfile::at(double time) const
{
    if (time <= points_.front().time)
        return points_.front().temperature;
    if (time >= points_.back().time)
        return points_.back().temperature;

    // Search from the last segment used, as time mostly runs forward
    if (last_ + 1 >= points_.size() || points_[last_].time > time)
        last_ = 0;
    while (points_[last_ + 1].time < time)
        ++last_;
    const Point& low = points_[last_];
    const Point& high = points_[last_ + 1];
    return low.temperature + (high.temperature - low.temperature) * (time - low.time) / (high.time - low.time);
}

}  // namespace model
