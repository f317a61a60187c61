// ---------------------------------------------------------------------------
// scenarios.cpp    cold start, monitor and noise runs of the model
// ---------------------------------------------------------------------------
#include "scenarios.hpp"

#include "ctrl_registers.hpp"
#include "jitter.hpp"
#include "loop_analysis.hpp"
#include "measure_error.hpp"
#include "phase.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdlib>

namespace pll {

namespace {

constexpr double pi = 3.14159265358979323846;

constexpr long   monitor_window      = 256;
constexpr int    monitor_windows     = 8;
constexpr long   shift_flag_cycles   = 3 * monitor_window;
constexpr double monitor_shift       = 0.02;
constexpr long   noise_settle_cycles = 4000;
constexpr long   noise_cycles        = 32768;

void fft(std::vector<std::complex<double>>& data)
{
    const size_t n = data.size();
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (size_t length = 2; length <= n; length <<= 1) {
        const std::complex<double> turn = std::polar(1.0, -2 * pi / double(length));
        for (size_t start = 0; start < n; start += length) {
            std::complex<double> w(1.0, 0.0);
            for (size_t k = 0; k < length / 2; ++k) {
                const auto a = data[start + k];
                const auto b = data[start + k + length / 2] * w;
                data[start + k]              = a + b;
                data[start + k + length / 2] = a - b;
                w *= turn;
            }
        }
    }
}

}  // namespace

// ---------------------------------------------------------------------------
// Logic access
// ---------------------------------------------------------------------------

std::unique_ptr<LoopModel> make_logic_model(const Characterisation& cell)
{
    auto model = std::make_unique<LoopModel>(cell, make_logic_controller());
    model->reset_logic(4);
    return model;
}

ControlPins closed_loop_pins(int divide, int band, int code)
{
    ControlPins pins;
    pins.pd      = false;
    pins.hold    = false;
    pins.pre     = false;
    pins.sel     = 0;
    pins.band    = band;
    pins.trim    = code;
    pins.m       = divide / 4;
    pins.a       = divide % 4;
    pins.div_rst = false;
    return pins;
}

void enable_logic(LoopModel& model, int divide)
{
    model.write_register(reg::control, reg::enable.put(1) | reg::divide_ratio.put(unsigned(divide)));
}

unsigned read_status(LoopModel& model) { return model.read_register(reg::status); }

// ---------------------------------------------------------------------------
// Band search
// ---------------------------------------------------------------------------

// The run stops on the clock edge on which sel leaves vmid, before the ring is
// evaluated anywhere else, so a band known only at vmid is enough. Of all
// states only the acceptance test selects vacc_lo.
int search_band(LoopModel& model, int divide)
{
    constexpr int vmid_source    = 2;
    constexpr int vacc_lo_source = 1;

    enable_logic(model, divide);
    const bool left = model.run_until([](const LoopModel& m) { return m.pins().sel != vmid_source; },
                                      cold_timeout_s);
    if (!left)
        throw MeasureError("the logic did not leave its band search within " +
                           std::to_string(int(cold_timeout_s * 1e6)) + " us at N = " + std::to_string(divide));
    if (model.pins().sel != vacc_lo_source)
        throw MeasureError("the logic left its band search with sel = " + std::to_string(model.pins().sel) +
                           ", not vacc_lo");
    return model.pins().band;
}

// ---------------------------------------------------------------------------
// Cold start
// ---------------------------------------------------------------------------

ColdStart cold_start(LoopModel& model, int divide)
{
    ColdStart result;
    result.enable_time = model.time();
    model.clear_edges();
    model.record_edges(true);
    enable_logic(model, divide);

    const bool flagged = model.run_until([](const LoopModel& m) { return m.lock(); }, cold_timeout_s);
    result.band = model.pins().band;
    result.code = model.pins().trim;
    result.flag_time = result.lock_time = model.time() - result.enable_time;
    if (!flagged)
        return result;

    // run on until the phase has stayed inside the window for a whole hold
    const double flag_at = model.time();
    double entry = flag_at;
    bool inside_now = false;
    for (double held = 0.0; held < phase_settle_limit_s; held += hold_after_lock_s) {
        model.run_for(hold_after_lock_s);
        const auto phase = measure_phase(model.reference_edges(), model.divider_edges(), lock_window_s);
        entry = flag_at;
        inside_now = true;
        // the last edge may still wait for its divider edge
        const double record_end = model.time() - 0.5 / model.reference_frequency();
        for (const auto& cycle : phase.cycles) {
            if (cycle.reference_time < flag_at || cycle.reference_time > record_end)
                continue;
            const bool inside = cycle.paired && std::fabs(cycle.error) <= lock_window_s;
            if (!inside) {
                result.left_window = true;
                inside_now = false;
            } else if (!inside_now) {
                entry = cycle.reference_time;
                inside_now = true;
            }
        }
        if (inside_now && model.time() - entry >= hold_after_lock_s)
            break;
    }

    result.locked    = model.lock() && inside_now;
    result.lock_time = std::max(entry, flag_at) - result.enable_time;
    result.vlock     = model.vctrl();
    return result;
}

// ---------------------------------------------------------------------------
// Monitor
// ---------------------------------------------------------------------------

MonitorCheck check_monitor(LoopModel& model, int divide)
{
    MonitorCheck check;
    const int expected = 32 * divide;
    const unsigned clear_fault = reg::monitor_fault.put(1);
    model.write_register(reg::status, clear_fault);

    // first valid window, then one sample per window at the same phase
    bool valid = false;
    for (long k = 0; k < 3 * monitor_window && !valid; ++k)
        valid = reg::monitor_valid.get(model.read_register(reg::monitor));

    for (int window = 0; window < monitor_windows; ++window) {
        const unsigned word = model.read_register(reg::monitor);
        if (reg::monitor_valid.get(word)) {
            ++check.valid_windows;
            check.worst_error = std::max(check.worst_error, std::abs(int(reg::monitor_count.get(word)) - expected));
        }
        if (reg::monitor_fault.get(read_status(model))) {
            ++check.false_flags;
            model.write_register(reg::status, clear_fault);
            model.run_cycles(monitor_window - 3);
        } else {
            model.run_cycles(monitor_window - 2);
        }
    }

    // ring moved off target with the PFD held
    for (double sign : {+1.0, -1.0}) {
        if (!model.lock())
            model.run_until([](const LoopModel& m) { return m.lock(); }, cold_timeout_s);
        model.write_register(reg::status, clear_fault);

        const double target = divide * model.reference_frequency();
        model.hold_pfd(true);
        model.force_vco_frequency(target * (1.0 + sign * monitor_shift));
        bool flagged = false;
        for (long k = 0; k < shift_flag_cycles && !flagged; ++k)
            flagged = reg::monitor_fault.get(read_status(model));
        if (!flagged)
            ++check.missed_shifts;

        model.force_vco_frequency(0.0);
        model.hold_pfd(false);
        model.write_register(reg::status, clear_fault);
        model.run_until([](const LoopModel& m) { return m.lock(); }, cold_timeout_s);
    }
    return check;
}

// ---------------------------------------------------------------------------
// Noise floor
// ---------------------------------------------------------------------------

std::vector<double> periodogram(const std::vector<double>& series, double sample_rate)
{
    size_t length = 1;
    while (2 * length <= series.size())
        length *= 2;
    if (length < 64)
        throw MeasureError("too few samples for a spectrum");

    double mean = 0.0;
    for (size_t k = 0; k < length; ++k)
        mean += series[k];
    mean /= double(length);

    std::vector<std::complex<double>> data(length);
    double window_power = 0.0;
    for (size_t k = 0; k < length; ++k) {
        const double w = 0.5 - 0.5 * std::cos(2 * pi * double(k) / double(length));
        data[k] = w * (series[k] - mean);
        window_power += w * w;
    }
    fft(data);

    std::vector<double> density(length / 2 + 1);
    for (size_t k = 0; k < density.size(); ++k)
        density[k] = 2.0 * std::norm(data[k]) / (sample_rate * window_power);
    return density;
}

NoiseFloor noise_floor(const Characterisation& cell, int divide, int band, int code, double crossover_hz,
                       std::uint64_t seed)
{
    const double sigma = cell.sigma_total();
    const auto point = operating_point(cell, divide, band, code);

    LoopModel model(cell, std::make_unique<ManualController>(closed_loop_pins(divide, band, code)));
    model.preset(point.vlock);
    model.align_divider(0.5 / cell.fref + cell.pfd_offset, divide * cell.fref);
    model.set_reference_jitter(sigma, seed);
    model.record_edges(false);
    model.run_cycles(noise_settle_cycles);
    model.record_edges(true);
    model.run_cycles(noise_cycles + 2);

    const auto phase = measure_phase(model.reference_edges(), model.divider_edges());
    std::vector<double> errors;
    for (const auto& cycle : phase.cycles)
        if (cycle.paired)
            errors.push_back(cycle.error);
    if (errors.size() < size_t(noise_cycles))
        throw MeasureError("loop left lock in the noise run at N = " + std::to_string(divide));

    const auto density = periodogram(errors, cell.fref);
    const double resolution = cell.fref / double(2 * (density.size() - 1));
    const double output = divide * cell.fref;

    NoiseFloor floor;
    floor.band_low_hz  = crossover_hz / 30.0;
    floor.band_high_hz = crossover_hz / 6.0;
    floor.cycles       = long(errors.size());
    double sum = 0.0;
    long bins = 0;
    for (size_t k = 1; k < density.size(); ++k) {
        const double f = k * resolution;
        if (f < floor.band_low_hz || f > floor.band_high_hz)
            continue;
        sum += 0.5 * std::pow(2 * pi * output, 2) * density[k];
        ++bins;
    }
    if (bins < 10)
        throw MeasureError("too few spectrum bins inside the loop bandwidth");
    floor.simulated_dbc = 10.0 * std::log10(sum / double(bins));
    floor.predicted_dbc = floor_predicted_dbc(l1hz_dbc(sigma), divide, cell.fref);
    return floor;
}

}  // namespace pll
