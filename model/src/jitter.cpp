// ---------------------------------------------------------------------------
// jitter.cpp    edge jitter to normalised 1 Hz floor
// ---------------------------------------------------------------------------
#include "jitter.hpp"

#include "measure_error.hpp"

#include <cmath>

namespace pll {

namespace {
constexpr double pi = 3.14159265358979323846;
}

double sum_in_power(const std::vector<double>& sigmas)
{
    if (sigmas.empty())
        throw MeasureError("no jitter sigma given");

    double power = 0.0;
    for (double sigma : sigmas) {
        if (!(sigma >= 0.0))
            throw MeasureError("jitter sigma must not be negative");
        power += sigma * sigma;
    }
    return std::sqrt(power);
}

double l1hz_dbc(double sigma_s)
{
    if (!(sigma_s > 0.0))
        throw MeasureError("jitter sigma must be positive for L1Hz");
    return 20.0 * std::log10(2.0 * pi * sigma_s);
}

double floor_predicted_dbc(double l1hz, double divide_ratio, double reference_hz)
{
    if (!(divide_ratio > 0.0) || !(reference_hz > 0.0))
        throw MeasureError("N and fref must be positive");
    return l1hz + 20.0 * std::log10(divide_ratio) + 10.0 * std::log10(reference_hz);
}

}  // namespace pll
