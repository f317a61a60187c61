// ---------------------------------------------------------------------------
// trim.hpp    pump current trim code choice
// ---------------------------------------------------------------------------
#pragma once

namespace pll {

constexpr double trim_step     = 1.25;
constexpr int    trim_code_max = 7;

struct TrimChoice {
    int    code            = 0;
    double ratio_error_pct = 0.0;
};

// Code closest in log ratio to 1.25^code x dfreq = g x N.
TrimChoice choose_trim_code(double count_difference_hz, double divide_ratio, double target_hz);

}  // namespace pll
