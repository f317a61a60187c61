// ---------------------------------------------------------------------------
// noise.cpp    closed-loop phase noise and integrated jitter
// ---------------------------------------------------------------------------
#include "noise.hpp"

#include "jitter.hpp"
#include "measure_error.hpp"

#include <cmath>

namespace pll {

namespace {

constexpr double pi        = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

}  // namespace

const std::array<const char*, source_count> source_names = {"ring",  "regulator", "resistor",
                                                             "pump",  "floor",     "reference"};

// ---------------------------------------------------------------------------
// Transfers
// ---------------------------------------------------------------------------
// The dissertation on low-phase-noise PLL synthesizers, Section 2.5 (Table 2.1),
// with G(s) the open-loop gain of loop_analysis:
//   input phase (reference, PFD, pump, divider)   theta_out / theta_in  = N G / (1 + G)
//   VCO phase                                     theta_out / theta_vco = 1 / (1 + G)
// A voltage v at the VCO input gives theta_vco = 2 pi Kvco v / s, so
//   S_phi,vco(f) = (Kvco / f)^2 S_v(f)           Kvco in Hz/V

std::complex<double> input_to_output(const LoopParameters& loop, double frequency)
{
    const auto g = open_loop_gain(loop, frequency);
    return loop.divide * g / (1.0 + g);
}

std::complex<double> vco_to_output(const LoopParameters& loop, double frequency)
{
    return 1.0 / (1.0 + open_loop_gain(loop, frequency));
}

std::complex<double> regulator_response(const LoopParameters& loop, double frequency)
{
    const std::complex<double> s(0.0, 2 * pi * frequency);
    return 1.0 / (1.0 + s * loop.tau_reg);
}

// The pump is a current source, so the resistor's own voltage reaches vctrl
// through R + 1/(s C1) against 1/(s C2):
//   vctrl / v_R = C1 / (C1 + C2) x 1 / (1 + s R C1 C2 / (C1 + C2))
std::complex<double> resistor_to_control(const LoopParameters& loop, double frequency)
{
    const std::complex<double> s(0.0, 2 * pi * frequency);
    const double c_total  = loop.c1_f + loop.c2_f;
    const double tau_pole = loop.r_ohm * loop.c1_f * loop.c2_f / c_total;
    return loop.c1_f / c_total / (1.0 + s * tau_pole);
}

// ---------------------------------------------------------------------------
// Sources at the output
// ---------------------------------------------------------------------------

NoiseConditions noise_conditions(const Characterisation& cell)
{
    require_jitter_records(cell, jitter_low_hz, jitter_high_hz);

    NoiseConditions conditions;
    conditions.temperature_c   = cell.temperature_c;
    conditions.on_share        = cell.pfd_reset * cell.fref;
    conditions.floor_l1hz_dbc  = l1hz_dbc(cell.sigma_total());
    conditions.reference_hz    = cell.fref;
    conditions.ring_carrier_hz = cell.ring_carrier_hz;
    return conditions;
}

SourceNoise output_phase_noise(const Characterisation& cell, const NoiseConditions& conditions,
                               const LoopParameters& loop, double offset_hz)
{
    const double f      = offset_hz;
    const double output = loop.divide * conditions.reference_hz;
    const double kpd    = loop.pump_gain / (2 * pi);   // A/rad

    const double low_pass  = std::norm(input_to_output(loop, f));
    const double high_pass = std::norm(vco_to_output(loop, f));
    const double vco_gain  = std::pow(loop.kvco / f, 2) * std::norm(regulator_response(loop, f));

    SourceNoise noise{};

    // Free-running ring
    //   S_phi,ring(f) at fout = S_phi(f) at FCARRIER x (fout / FCARRIER)^2
    noise[ring_source] = high_pass * cell.ring_noise.value(f) * std::pow(output / conditions.ring_carrier_hz, 2);

    // Regulator and bias, referred to vset
    //   S_phi,out = |1 / (1 + G)|^2 (Kvco / f)^2 |H_reg|^2 v_n^2
    noise[regulator_source] = high_pass * vco_gain * std::pow(cell.vset_noise.value(f), 2);

    // Filter resistor
    //   S_v = 4 k T R at the filter node through vctrl / v_R
    const double resistor_volts = 4 * boltzmann * (conditions.temperature_c + 273.15) * loop.r_ohm;
    noise[resistor_source] = high_pass * vco_gain * std::norm(resistor_to_control(loop, f)) * resistor_volts;

    // Pump current noise, on only for its share of the cycle
    // (the dissertation, Section 4.6.2): i_n^2 = i_on^2 x tau / T,
    // referred to the PFD input by Kpd = Icp / 2 pi
    const double pump_amps = std::pow(cell.pump_noise.value(f), 2) * conditions.on_share;
    noise[pump_source] = low_pass * pump_amps / (kpd * kpd);

    // PFD, pump and divider floor from the edge jitter (Section 4.5):
    //   L_in = L1Hz + 10 lg fref, S_phi,in = 2 L_in (Section 2.2.1)
    const double floor_input = 2 * std::pow(10.0, conditions.floor_l1hz_dbc / 10) * conditions.reference_hz;
    noise[floor_source] = low_pass * floor_input;

    // Reference, white
    noise[reference_source] = low_pass * 2 * std::pow(10.0, reference_noise_dbc / 10);
    return noise;
}

// ---------------------------------------------------------------------------
// Integrated jitter
// ---------------------------------------------------------------------------
// sigma_t = sqrt(integral of S_phi(f) df) / (2 pi fout), taken on a log grid
// as the integral of S_phi(f) f d(ln f) by the trapezoid rule.

JitterSummary integrate_jitter(const Characterisation& cell, const LoopParameters& loop, double low_hz,
                               double high_hz, int points)
{
    if (!(low_hz > 0.0) || !(high_hz > low_hz) || points < 2)
        throw MeasureError("jitter band must be positive and rising, with at least two points");
    const auto conditions = noise_conditions(cell);

    SourceNoise variance{};
    const double step = std::log(high_hz / low_hz) / (points - 1);
    for (int k = 0; k < points; ++k) {
        const double f      = low_hz * std::exp(step * k);
        const double weight = (k == 0 || k == points - 1) ? 0.5 : 1.0;
        const auto noise = output_phase_noise(cell, conditions, loop, f);
        for (int source = 0; source < source_count; ++source)
            variance[source] += weight * step * f * noise[source];
    }

    JitterSummary summary;
    const double radians_to_seconds = 1.0 / (2 * pi * loop.divide * cell.fref);
    double total = 0.0;
    for (int source = 0; source < source_count; ++source) {
        summary.source_s[source] = std::sqrt(variance[source]) * radians_to_seconds;
        total += variance[source];
    }
    summary.total_s = std::sqrt(total) * radians_to_seconds;
    return summary;
}

double phase_noise_dbc(double sphi)
{
    if (!(sphi > 0.0))
        throw MeasureError("phase noise density must be positive");
    return 10.0 * std::log10(sphi / 2);
}

}  // namespace pll
