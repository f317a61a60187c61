// ---------------------------------------------------------------------------
// scenarios.hpp    cold start, monitor and noise runs of the model
// ---------------------------------------------------------------------------
#pragma once

#include "characterisation.hpp"
#include "controller.hpp"
#include "loop_model.hpp"

#include <cstdint>
#include <memory>
#include <vector>

namespace pll {

constexpr double lock_window_s     = 100e-12;
constexpr double cold_timeout_s    = 60e-6;
constexpr double hold_after_lock_s = 5e-6;
constexpr double phase_settle_limit_s = 40e-6;

// Model with the Verilated pll_ctrl, reset released, not yet enabled.
std::unique_ptr<LoopModel> make_logic_model(const Characterisation& cell);

// Manual pins closing the loop in a fixed band and code.
ControlPins closed_loop_pins(int divide, int band, int code);

void     enable_logic(LoopModel& model, int divide);
unsigned read_status(LoopModel& model);

// Enable at divide and run until the logic hands a band to its acceptance
// test. Returns that band.
int search_band(LoopModel& model, int divide);

struct ColdStart {
    bool   locked        = false;
    double enable_time   = 0.0;
    double flag_time     = 0.0;   // from enable
    double lock_time     = 0.0;   // from enable, phase inside the window from then on
    bool   left_window   = false; // phase left the window after the flag
    int    band          = 0;
    int    code          = 0;
    double vlock         = 0.0;   // vctrl at the end of the hold
};

// Enable at divide, run to the lock flag and on until the phase has held
// inside the window for hold_after_lock_s.
ColdStart cold_start(LoopModel& model, int divide);

struct MonitorCheck {
    int    worst_error    = 0;   // largest |count - 32N| of the valid windows
    int    valid_windows  = 0;
    int    false_flags    = 0;
    int    missed_shifts  = 0;
};

// Eight locked windows, then the ring moved 2% above and below with the PFD held.
MonitorCheck check_monitor(LoopModel& model, int divide);

struct NoiseFloor {
    double simulated_dbc = 0.0;
    double predicted_dbc = 0.0;
    double band_low_hz   = 0.0;
    double band_high_hz  = 0.0;
    long   cycles        = 0;
};

// Output phase noise with the summed edge jitter on the reference edges.
NoiseFloor noise_floor(const Characterisation& cell, int divide, int band, int code, double crossover_hz,
                       std::uint64_t seed);

// Power spectral density of a sampled series, one-sided, Hann window.
std::vector<double> periodogram(const std::vector<double>& series, double sample_rate);

}  // namespace pll
