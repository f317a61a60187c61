// ---------------------------------------------------------------------------
// edges.cpp    threshold crossings, periods and frequency
// ---------------------------------------------------------------------------
#include "edges.hpp"

#include "measure_error.hpp"

#include <string>

namespace pll {

std::vector<double> find_edges(const std::vector<double>& time,
                               const std::vector<double>& value,
                               double threshold, Slope slope,
                               const TimeWindow& window)
{
    if (time.size() != value.size())
        throw MeasureError("time and value columns differ in length");

    std::vector<double> edges;
    for (size_t i = 1; i < time.size(); ++i) {
        const double v0 = value[i - 1];
        const double v1 = value[i];

        // A sample exactly on the threshold counts once, on the side it arrives from,
        // so a flat top at vth gives no extra edge pair.
        const bool crossed = slope == Slope::rising ? (v0 < threshold && v1 >= threshold)
                                                    : (v0 > threshold && v1 <= threshold);
        if (!crossed)
            continue;

        const double t0 = time[i - 1];
        const double t1 = time[i];
        const double crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0);
        if (window.contains(crossing))
            edges.push_back(crossing);
    }
    return edges;
}

std::vector<double> periods(const std::vector<double>& edges)
{
    std::vector<double> result;
    for (size_t i = 1; i < edges.size(); ++i)
        result.push_back(edges[i] - edges[i - 1]);
    return result;
}

FrequencyResult measure_frequency(const std::vector<double>& rising_edges)
{
    if (rising_edges.size() < 2)
        throw MeasureError("too few edges for a period: found " +
                           std::to_string(rising_edges.size()) + ", need at least 2");

    FrequencyResult result;
    result.cycles    = static_cast<long>(rising_edges.size()) - 1;
    result.period    = (rising_edges.back() - rising_edges.front()) / result.cycles;
    if (!(result.period > 0.0))
        throw MeasureError("edges do not advance in time");
    result.frequency = 1.0 / result.period;
    return result;
}

}  // namespace pll
