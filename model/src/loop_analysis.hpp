// ---------------------------------------------------------------------------
// loop_analysis.hpp    open-loop gain, crossover and phase margin
// ---------------------------------------------------------------------------
#pragma once

#include "characterisation.hpp"

#include <complex>

namespace pll {

struct LoopParameters {
    double pump_gain = 0.0;   // A per second of phase error, so Kpd = pump_gain / 2 pi
    double kvco      = 0.0;   // Hz/V
    double divide    = 1.0;
    double r_ohm     = 0.0;
    double c1_f      = 0.0;
    double c2_f      = 0.0;
    double tau_reg   = 0.0;
    double delay     = 0.0;
};

struct LoopFigures {
    double crossover_hz     = 0.0;
    double phase_margin_deg = 0.0;
    double closed_3db_hz    = 0.0;
};

std::complex<double> filter_impedance(const LoopParameters& loop, double frequency);
std::complex<double> open_loop_gain(const LoopParameters& loop, double frequency);
double open_loop_phase_deg(const LoopParameters& loop, double frequency);   // unwrapped
LoopFigures analyse_loop(const LoopParameters& loop);

// Loop of a band and code at its lock point, delay of half a reference period.
struct OperatingPoint {
    int    band        = 0;
    double code        = 0.0;   // continuous, measured gains interpolated in log
    double vlock       = 0.0;
    double kvco        = 0.0;
    double pump_gain   = 0.0;
};

double pump_gain_at(const Characterisation& cell, double code);
OperatingPoint operating_point(const Characterisation& cell, int divide, int band, double code);
LoopParameters loop_parameters(const Characterisation& cell, int divide, const OperatingPoint& point);

// Continuous code that puts the crossover on target_hz in the given band.
double ideal_code(const Characterisation& cell, int divide, int band, double target_hz);

}  // namespace pll
