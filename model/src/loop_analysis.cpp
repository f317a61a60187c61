// ---------------------------------------------------------------------------
// loop_analysis.cpp    open-loop gain, crossover and phase margin
// ---------------------------------------------------------------------------
#include "loop_analysis.hpp"

#include "measure_error.hpp"

#include <algorithm>
#include <cmath>

namespace pll {

namespace {
constexpr double pi = 3.14159265358979323846;
}

std::complex<double> filter_impedance(const LoopParameters& loop, double frequency)
{
    const std::complex<double> s(0.0, 2 * pi * frequency);
    const double c_total = loop.c1_f + loop.c2_f;
    const double tau_zero = loop.r_ohm * loop.c1_f;
    const double tau_pole = loop.r_ohm * loop.c1_f * loop.c2_f / c_total;
    return (1.0 + s * tau_zero) / (s * c_total * (1.0 + s * tau_pole));
}

std::complex<double> open_loop_gain(const LoopParameters& loop, double frequency)
{
    const std::complex<double> s(0.0, 2 * pi * frequency);
    return loop.pump_gain * loop.kvco * filter_impedance(loop, frequency) / (loop.divide * s) /
           (1.0 + s * loop.tau_reg) * std::exp(-s * loop.delay);
}

double open_loop_phase_deg(const LoopParameters& loop, double frequency)
{
    const double w = 2 * pi * frequency;
    const double c_total = loop.c1_f + loop.c2_f;
    const double tau_pole = loop.r_ohm * loop.c1_f * loop.c2_f / c_total;
    const double radians = -pi + std::atan(w * loop.r_ohm * loop.c1_f) - std::atan(w * tau_pole) -
                           std::atan(w * loop.tau_reg) - w * loop.delay;
    return radians * 180.0 / pi;
}

LoopFigures analyse_loop(const LoopParameters& loop)
{
    if (!(loop.pump_gain > 0.0) || !(loop.kvco > 0.0) || !(loop.divide > 0.0))
        throw MeasureError("loop gain must be positive (pump gain, Kvco and N)");

    auto magnitude = [&](double f) { return std::abs(open_loop_gain(loop, f)); };

    // crossover, |G| falls through 1 once
    double lo = 1.0, hi = 1e11;
    if (!(magnitude(lo) > 1.0 && magnitude(hi) < 1.0))
        throw MeasureError("open-loop gain does not cross unity between 1 Hz and 100 GHz");
    for (int k = 0; k < 200; ++k) {
        const double mid = std::sqrt(lo * hi);
        (magnitude(mid) > 1.0 ? lo : hi) = mid;
    }

    LoopFigures figures;
    figures.crossover_hz     = std::sqrt(lo * hi);
    figures.phase_margin_deg = 180.0 + open_loop_phase_deg(loop, figures.crossover_hz);

    // closed-loop -3 dB, the first fall below 1/sqrt(2) after any peaking
    auto closed = [&](double f) {
        const auto g = open_loop_gain(loop, f);
        return std::abs(g / (1.0 + g));
    };
    const double limit = 1.0 / std::sqrt(2.0);
    double previous = figures.crossover_hz / 100.0;
    double found = 0.0;
    for (double f = previous; f < 1e11; f *= 1.01) {
        if (closed(f) < limit) {
            double a = previous, b = f;
            for (int k = 0; k < 100; ++k) {
                const double mid = std::sqrt(a * b);
                (closed(mid) >= limit ? a : b) = mid;
            }
            found = std::sqrt(a * b);
            break;
        }
        previous = f;
    }
    if (!(found > 0.0))
        throw MeasureError("closed-loop gain never falls 3 dB");
    figures.closed_3db_hz = found;
    return figures;
}

double pump_gain_at(const Characterisation& cell, double code)
{
    // a whole code reads its own gain; geometric between codes, end ratios carried outside 0 to 7
    if (code == std::floor(code) && code >= 0 && code < code_count) {
        cell.require_gain(int(code));
        return cell.pump_gain[int(code)];
    }
    const int low = std::max(0, std::min(code_count - 2, int(std::floor(code))));
    cell.require_gain(low);
    cell.require_gain(low + 1);
    const double ratio = cell.pump_gain[low + 1] / cell.pump_gain[low];
    return cell.pump_gain[low] * std::pow(ratio, code - low);
}

OperatingPoint operating_point(const Characterisation& cell, int divide, int band, double code)
{
    if (band < 0 || band >= band_count)
        throw MeasureError("band " + std::to_string(band) + " out of range");

    OperatingPoint point;
    point.band      = band;
    point.code      = code;
    point.vlock     = cell.ring[band].inverse(divide * cell.fref);
    point.kvco      = cell.ring[band].slope(point.vlock);
    point.pump_gain = pump_gain_at(cell, code);
    return point;
}

LoopParameters loop_parameters(const Characterisation& cell, int divide, const OperatingPoint& point)
{
    LoopParameters loop;
    loop.pump_gain = point.pump_gain;
    loop.kvco      = point.kvco;
    loop.divide    = divide;
    loop.r_ohm     = cell.r_ohm;
    loop.c1_f      = cell.c1_f;
    loop.c2_f      = cell.c2_f;
    loop.tau_reg   = cell.regulator_tau;
    loop.delay     = 0.5 / cell.fref;
    return loop;
}

double ideal_code(const Characterisation& cell, int divide, int band, double target_hz)
{
    auto crossover = [&](double code) {
        return analyse_loop(loop_parameters(cell, divide, operating_point(cell, divide, band, code))).crossover_hz;
    };

    double lo = -4.0, hi = code_count + 3.0;
    if (!(crossover(lo) < target_hz && crossover(hi) > target_hz))
        throw MeasureError("no pump code puts the crossover on " + std::to_string(target_hz) + " Hz");
    for (int k = 0; k < 60; ++k) {
        const double mid = 0.5 * (lo + hi);
        (crossover(mid) < target_hz ? lo : hi) = mid;
    }
    return 0.5 * (lo + hi);
}

}  // namespace pll
