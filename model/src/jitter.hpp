// ---------------------------------------------------------------------------
// jitter.hpp    edge jitter to normalised 1 Hz floor
// ---------------------------------------------------------------------------
#pragma once

#include <vector>

namespace pll {

double sum_in_power(const std::vector<double>& sigmas);

// L1Hz = 20 lg(2 pi sigma), sigma in seconds
double l1hz_dbc(double sigma_s);

// L1Hz + 20 lg N + 10 lg fref
double floor_predicted_dbc(double l1hz, double divide_ratio, double reference_hz);

}  // namespace pll
