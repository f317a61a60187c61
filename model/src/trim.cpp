// ---------------------------------------------------------------------------
// trim.cpp    pump current trim code choice
// ---------------------------------------------------------------------------
#include "trim.hpp"

#include "measure_error.hpp"

#include <cmath>
#include <limits>

namespace pll {

TrimChoice choose_trim_code(double count_difference_hz, double divide_ratio, double target_hz)
{
    if (!(count_difference_hz > 0.0))
        throw MeasureError("frequency difference at the trim taps must be positive");
    if (!(divide_ratio > 0.0))
        throw MeasureError("divide ratio must be positive");
    if (!(target_hz > 0.0))
        throw MeasureError("trim target g must be positive");

    TrimChoice choice;
    double best_distance = std::numeric_limits<double>::infinity();
    for (int code = 0; code <= trim_code_max; ++code) {
        const double ratio    = std::pow(trim_step, code) * count_difference_hz / (target_hz * divide_ratio);
        const double distance = std::fabs(std::log(ratio));
        if (distance < best_distance) {
            best_distance          = distance;
            choice.code            = code;
            choice.ratio_error_pct = 100.0 * (ratio - 1.0);
        }
    }
    return choice;
}

}  // namespace pll
