// ---------------------------------------------------------------------------
// phase.hpp    divider phase error and lock count
// ---------------------------------------------------------------------------
#pragma once

#include <limits>
#include <vector>

namespace pll {

struct PhaseCycle {
    double reference_time = 0.0;
    bool   paired         = false;
    double error          = 0.0;   // t_div - t_ref, positive when div lags
};

struct PhaseResult {
    std::vector<PhaseCycle> cycles;
    double reference_period = 0.0;
    long   pairs            = 0;
    long   lock_cycles      = 0;
    bool   settled          = false;
    double settle_time      = 0.0;
    double final_error      = 0.0;
    double peak_error       = 0.0;
};

constexpr double default_phase_tolerance = 100e-12;

PhaseResult measure_phase(const std::vector<double>& reference_edges,
                          const std::vector<double>& divider_edges,
                          double tolerance = default_phase_tolerance,
                          double record_start = -std::numeric_limits<double>::infinity(),
                          double record_end   =  std::numeric_limits<double>::infinity());

}  // namespace pll
