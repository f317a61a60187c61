// ---------------------------------------------------------------------------
// hold.hpp    loop gain after a temperature swing
// ---------------------------------------------------------------------------
#pragma once

#include "characterisation.hpp"
#include "loop_analysis.hpp"

#include <string>
#include <vector>

namespace pll {

struct HoldFigures {
    int         band = 0;
    int         code = 0;
    double      vlock_cal = 0.0;   // lock point at the calibration end
    double      vlock_run = 0.0;   // same band and code at the other end
    LoopFigures before;
    LoopFigures after;
};

// Band and code frozen at the calibration end, loop taken at the other end.
HoldFigures hold_after_swing(const Characterisation& cal, const Characterisation& run, int divide, int band,
                             int code);

// pllmodel hold CHAR_CAL CHAR_RUN --n N [--band B --code C]
int run_hold(const std::vector<std::string>& arguments);

}  // namespace pll
