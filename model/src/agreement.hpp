// ---------------------------------------------------------------------------
// agreement.hpp    model against transistor phase-error agreement
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace pll {

struct PhaseSeries {
    std::string source;
    std::vector<double> times;
    std::vector<double> errors;
};

struct AgreementResult {
    double error_pct   = 0.0;
    long   compared    = 0;
    long   worst_cycle = 0;
};

constexpr double default_agreement_share = 0.2;

// One 't_ref error' pair a line; '#' comments and blank lines are skipped.
PhaseSeries read_phase_series(const std::string& path);

// Both series start at the step cycle and are paired by index from it.
AgreementResult phase_agreement(const std::vector<double>& model_errors,
                                const std::vector<double>& transistor_errors,
                                double step, double share = default_agreement_share);

}  // namespace pll
