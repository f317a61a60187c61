// ---------------------------------------------------------------------------
// noise.hpp    closed-loop phase noise and integrated jitter
// ---------------------------------------------------------------------------
#pragma once

#include "characterisation.hpp"
#include "loop_analysis.hpp"

#include <array>
#include <complex>

namespace pll {

constexpr double jitter_low_hz       = 10e3;
constexpr double jitter_high_hz      = 25e6;
constexpr int    jitter_grid_points  = 4000;
constexpr double reference_noise_dbc = -150.0;   // assumed white at fref, not measured

enum NoiseSource { ring_source, regulator_source, resistor_source, pump_source, floor_source, reference_source,
                   source_count };

extern const std::array<const char*, source_count> source_names;

using SourceNoise = std::array<double, source_count>;

// Transfers of the loop
std::complex<double> input_to_output(const LoopParameters& loop, double frequency);      // N G / (1 + G)
std::complex<double> vco_to_output(const LoopParameters& loop, double frequency);        // 1 / (1 + G)
std::complex<double> regulator_response(const LoopParameters& loop, double frequency);   // vset to vring
std::complex<double> resistor_to_control(const LoopParameters& loop, double frequency);  // R noise to vctrl

struct NoiseConditions {
    double temperature_c   = 27.0;
    double on_share        = 0.0;   // reset_s x fref
    double floor_l1hz_dbc  = 0.0;
    double reference_hz    = 0.0;
    double ring_carrier_hz = 0.0;
};

NoiseConditions noise_conditions(const Characterisation& cell);

// One-sided S_phi at the output of each source, rad^2/Hz.
SourceNoise output_phase_noise(const Characterisation& cell, const NoiseConditions& conditions,
                               const LoopParameters& loop, double offset_hz);

struct JitterSummary {
    SourceNoise source_s{};   // rms of each source alone
    double      total_s = 0.0;
};

JitterSummary integrate_jitter(const Characterisation& cell, const LoopParameters& loop,
                               double low_hz = jitter_low_hz, double high_hz = jitter_high_hz,
                               int points = jitter_grid_points);

// L(f) = S_phi(f) / 2 in dBc/Hz
double phase_noise_dbc(double sphi);

}  // namespace pll
