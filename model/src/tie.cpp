// ---------------------------------------------------------------------------
// tie.cpp    time-interval error and ripple tone amplitude
// ---------------------------------------------------------------------------
#include "tie.hpp"

#include "measure_error.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <string>

namespace pll {

namespace {

constexpr double pi = 3.14159265358979323846;

std::string text_of(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// Gaussian elimination with partial pivoting on a small dense system.
template <size_t size>
std::array<double, size> solve(std::array<std::array<double, size + 1>, size> rows)
{
    for (size_t column = 0; column < size; ++column) {
        size_t pivot = column;
        for (size_t row = column + 1; row < size; ++row)
            if (std::fabs(rows[row][column]) > std::fabs(rows[pivot][column]))
                pivot = row;
        if (!(std::fabs(rows[pivot][column]) > 0.0))
            throw MeasureError("the tone fit is singular");
        std::swap(rows[column], rows[pivot]);
        for (size_t row = 0; row < size; ++row) {
            if (row == column)
                continue;
            const double factor = rows[row][column] / rows[column][column];
            for (size_t k = column; k <= size; ++k)
                rows[row][k] -= factor * rows[column][k];
        }
    }
    std::array<double, size> result{};
    for (size_t row = 0; row < size; ++row)
        result[row] = rows[row][size] / rows[row][row];
    return result;
}

}  // namespace

// -- Time-interval error -----------------------------------------------------

TieResult time_interval_error(const std::vector<double>& edges, long minimum_edges)
{
    const long count = static_cast<long>(edges.size());
    if (count < std::max(minimum_edges, tie_minimum_edges))
        throw MeasureError("too few edges for a time-interval error: found " + std::to_string(count) +
                           ", need at least " + std::to_string(std::max(minimum_edges, tie_minimum_edges)));
    for (long k = 1; k < count; ++k)
        if (!(edges[k] > edges[k - 1]))
            throw MeasureError("edges do not advance in time at edge " + std::to_string(k));

    // centred index and time keep the products small
    const double index_mean = 0.5 * (count - 1);
    double time_mean = 0.0;
    for (double edge : edges)
        time_mean += edge;
    time_mean /= count;

    double cross = 0.0, square = 0.0;
    for (long k = 0; k < count; ++k) {
        const double index = k - index_mean;
        cross  += index * (edges[k] - time_mean);
        square += index * index;
    }

    TieResult result;
    result.edges     = count;
    result.period    = cross / square;
    result.frequency = 1.0 / result.period;
    result.first     = time_mean - index_mean * result.period;

    for (long k = 1; k < count; ++k) {
        const double interval = edges[k] - edges[k - 1];
        if (std::fabs(interval - result.period) > 0.5 * result.period)
            throw MeasureError("interval " + text_of(interval) + " s before the edge at " + text_of(edges[k]) +
                               " s is more than half a period from the fitted " + text_of(result.period) +
                               " s (missed or extra edge)");
    }

    double power = 0.0;
    result.tie.reserve(count);
    for (long k = 0; k < count; ++k) {
        const double error = (edges[k] - time_mean) - (k - index_mean) * result.period;
        result.tie.push_back(error);
        power += error * error;
    }
    const auto [low, high] = std::minmax_element(result.tie.begin(), result.tie.end());
    result.tie_min = *low;
    result.tie_max = *high;
    result.tie_pp  = *high - *low;
    result.tie_rms = std::sqrt(power / count);
    return result;
}

// -- Tone amplitude ----------------------------------------------------------

ToneResult tone_amplitude(const std::vector<double>& time, const std::vector<double>& value,
                          double frequency, double from, double to)
{
    if (time.size() != value.size())
        throw MeasureError("time and value columns differ in length");
    if (!(frequency > 0.0))
        throw MeasureError("the tone frequency must be positive");
    if (time.size() < 2)
        throw MeasureError("fewer than two samples");

    const double start = std::max(from, time.front());
    const double span  = std::min(to, time.back()) - start;
    const long periods = span > 0.0 ? static_cast<long>(std::floor(span * frequency * (1.0 + 1e-12))) : 0;
    if (periods < 1)
        throw MeasureError("the window holds no whole period of " + text_of(frequency) + " Hz");
    const double stop = start + periods / frequency;

    // normal equations of mean, slope, sine and cosine, time centred on the window
    const double omega  = 2.0 * pi * frequency;
    const double centre = 0.5 * (start + stop);
    std::array<std::array<double, 5>, 4> rows{};
    long used = 0;
    for (size_t k = 0; k < time.size(); ++k) {
        if (time[k] < start || time[k] > stop)
            continue;
        const double before = k > 0 ? std::max(time[k - 1], start) : time[k];
        const double after  = k + 1 < time.size() ? std::min(time[k + 1], stop) : time[k];
        const double weight = 0.5 * (std::max(after, time[k]) - std::min(before, time[k]));
        const double t = time[k] - centre;
        const std::array<double, 4> basis = {1.0, t, std::sin(omega * time[k]), std::cos(omega * time[k])};
        for (size_t i = 0; i < 4; ++i) {
            for (size_t j = 0; j < 4; ++j)
                rows[i][j] += weight * basis[i] * basis[j];
            rows[i][4] += weight * basis[i] * value[k];
        }
        ++used;
    }
    if (used < 8 * periods)
        throw MeasureError("only " + std::to_string(used) + " samples over " + std::to_string(periods) +
                           " tone periods, need at least 8 a period");

    const auto fit = solve<4>(rows);
    ToneResult result;
    result.mean      = fit[0];
    result.slope     = fit[1];
    result.amplitude = std::hypot(fit[2], fit[3]);
    result.phase     = std::atan2(fit[3], fit[2]);
    result.start     = start;
    result.stop      = stop;
    result.periods   = periods;
    return result;
}

}  // namespace pll
