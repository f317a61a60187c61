// ---------------------------------------------------------------------------
// tie.hpp    time-interval error and ripple tone amplitude
// ---------------------------------------------------------------------------
#pragma once

#include <vector>

namespace pll {

struct TieResult {
    long   edges     = 0;
    double period    = 0.0;    // fitted
    double frequency = 0.0;
    double first     = 0.0;    // fitted time of edge 0
    double tie_max   = 0.0;
    double tie_min   = 0.0;
    double tie_pp    = 0.0;
    double tie_rms   = 0.0;
    std::vector<double> tie;
};

constexpr long tie_minimum_edges = 3;

// Edge k is fitted by least squares as first + k x period, and the residuals
// are the time-interval error. Every interval must lie within half a period
// of the fitted one, so a missed or doubled edge is an error, not jitter.
TieResult time_interval_error(const std::vector<double>& edges, long minimum_edges = tie_minimum_edges);

struct ToneResult {
    double amplitude = 0.0;    // peak
    double phase     = 0.0;    // rad, of a sine
    double mean      = 0.0;
    double slope     = 0.0;    // per second
    double start     = 0.0;
    double stop      = 0.0;
    long   periods   = 0;
};

// Fits mean + slope x t + a sin(w t) + b cos(w t) over the whole tone periods
// inside [from, to], weighting each sample by its trapezoid share of time.
ToneResult tone_amplitude(const std::vector<double>& time, const std::vector<double>& value,
                          double frequency, double from, double to);

}  // namespace pll
