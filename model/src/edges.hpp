// ---------------------------------------------------------------------------
// edges.hpp    threshold crossings, periods and frequency
// ---------------------------------------------------------------------------
#pragma once

#include <limits>
#include <vector>

namespace pll {

enum class Slope { rising, falling };

struct TimeWindow {
    double from = -std::numeric_limits<double>::infinity();
    double to   =  std::numeric_limits<double>::infinity();

    bool contains(double time) const { return time >= from && time <= to; }
};

struct FrequencyResult {
    double frequency = 0.0;
    double period    = 0.0;
    long   cycles    = 0;
};

std::vector<double> find_edges(const std::vector<double>& time,
                               const std::vector<double>& value,
                               double threshold, Slope slope,
                               const TimeWindow& window = {});

std::vector<double> periods(const std::vector<double>& edges);
FrequencyResult measure_frequency(const std::vector<double>& rising_edges);

}  // namespace pll
