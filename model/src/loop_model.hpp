// ---------------------------------------------------------------------------
// loop_model.hpp    event-driven loop simulator around the logic
// ---------------------------------------------------------------------------
#pragma once

#include "characterisation.hpp"
#include "controller.hpp"

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <random>
#include <vector>

namespace pll {

// hold and div_rst fall this long after their reference edge, the logic's
// clock-to-pin delay to the middle of the pin edge as in the hand-off deck.
constexpr double release_pin_delay = 225e-12;

// Series R with C1, shunt C2, solved exactly for a constant current.
struct LoopFilter {
    double r_ohm = 0.0;
    double c1_f  = 0.0;
    double c2_f  = 0.0;
    double v1    = 0.0;   // across C1
    double v2    = 0.0;   // vctrl, across C2

    void advance(double current, double duration);
};

class LoopModel {
public:
    using Observer  = std::function<void(const LoopModel&)>;
    using Condition = std::function<bool(const LoopModel&)>;

    // The model keeps a reference to cell, which must outlive it.
    LoopModel(const Characterisation& cell, std::unique_ptr<Controller> controller);

    // time
    double time() const { return time_; }
    long   reference_cycles() const { return reference_count_; }
    void   run_for(double duration);
    void   run_cycles(long cycles);
    bool   run_until(const Condition& done, double timeout);

    // logic
    void        reset_logic(int cycles);
    void        write_register(unsigned address, unsigned data);
    unsigned    read_register(unsigned address);
    ControlPins pins() const { return pins_; }
    bool        lock() const { return pins_.lock; }
    Controller& controller() { return *controller_; }

    // analog state
    double vctrl() const { return filter_.v2; }
    const LoopFilter& filter() const { return filter_; }
    double vset() const;
    double vring_equivalent() const { return vring_; }
    void   reset_vctrl_range() { vctrl_low_ = vctrl_high_ = filter_.v2; }
    double vctrl_low() const { return vctrl_low_; }
    double vctrl_high() const { return vctrl_high_; }
    double vco_frequency() const { return frequency_; }
    double target_frequency() const { return pins_.divide() * reference_frequency_; }
    double reference_frequency() const { return reference_frequency_; }
    const Characterisation& cell() const { return cell_; }

    // scenarios
    ControlPins logic_pins() const { return controller_->pins(); }
    void silence_ring_until(double time) { silent_until_ = time; }
    void set_ring_table(double factor, double offset_hz);
    void hold_pfd(bool held) { pfd_held_ = held; }
    void force_vco_frequency(double hz) { forced_frequency_ = hz; }
    void force_vco_to_target(double factor);   // PFD held, 0 releases both
    void set_reference_frequency(double hz);
    void set_reference_duty(double fraction);
    void preset(double vctrl);
    void align_divider(double first_edge, double frequency);
    void move_vco_phase(double fraction);   // the ring's phase now, in VCO cycles from a rising clk_loc edge
    void set_reference_jitter(double sigma, std::uint64_t seed);

    // records
    void record_edges(bool on) { recording_ = on; }
    void clear_edges();
    const std::vector<double>& reference_edges() const { return reference_edges_; }
    const std::vector<double>& divider_edges() const { return divider_edges_; }
    const std::vector<double>& divider_phases() const { return divider_phases_; }   // VCO cycles
    long mon8_rising_count() const { return mon8_rising_; }
    void on_reference_edge(Observer observer) { observer_ = std::move(observer); }

private:
    struct Step {
        LoopFilter filter;
        double vring = 0.0;
        double frequency = 0.0;
        double phase = 0.0;
    };

    enum class Event { none, clock_rise, clock_fall, pin_release, pfd_reference, pfd_divider, pfd_reset, pump_break };

    void   advance(double end, const Condition* done);
    Step   integrate(double duration) const;
    double ring_frequency(double vring, double at) const;
    double vset_of(double vctrl) const;
    double pump_current() const;
    double pump_scale(int code) const;
    double wide_scale(int code) const;
    double pfd_shift(int code) const;
    void   clear_pfd();
    void   pfd_input(bool reference);
    void   update_pins(bool at_clock_edge);
    void   release_divider();
    void   settle_instant_nodes();
    void   clock_rise();
    void   vco_crossings();

    const Characterisation& cell_;
    std::unique_ptr<Controller> controller_;
    ControlPins pins_;

    // analog state
    double     time_      = 0.0;
    LoopFilter filter_;
    double     vring_     = 0.0;   // regulator output in vset volts
    double     frequency_ = 0.0;
    double     phase_     = 0.0;   // VCO cycles
    double     next_divider_    = 0.0;   // VCO phase of the next div edge
    double     divider_period_  = 0.0;   // VCO cycles
    bool       divider_running_ = false;
    bool       divider_aligned_ = false; // next_divider_ set by align_divider before the release
    double     next_mon8_    = 4.0;
    bool       mon8_level_   = false;
    double     precharge_start_ = 0.0;
    double     vctrl_low_  = 0.0;
    double     vctrl_high_ = 0.0;

    // reference and PFD
    double reference_frequency_ = 0.0;
    double reference_duty_      = 0.5;
    double next_clock_rise_     = 0.0;
    double next_clock_fall_     = 0.0;
    long   reference_count_     = 0;
    double release_at_          = -1.0;   // delayed fall of hold and div_rst
    std::vector<double> pending_reference_;   // PFD view, with shift and jitter
    std::vector<double> pending_divider_;
    double pfd_reset_at_ = -1.0;
    bool   up_ = false;
    bool   down_ = false;
    bool   narrow_ = false;          // single-sided pulse still before its break
    double pump_break_at_ = -1.0;
    double current_ = 0.0;

    // scenarios
    double silent_until_     = 0.0;
    double ring_factor_      = 1.0;
    double ring_offset_      = 0.0;
    bool   pfd_held_         = false;
    double forced_frequency_ = 0.0;
    double jitter_sigma_     = 0.0;
    std::mt19937_64 random_;
    std::normal_distribution<double> normal_{0.0, 1.0};

    // records
    bool recording_ = true;
    std::vector<double> reference_edges_;
    std::vector<double> divider_edges_;
    std::vector<double> divider_phases_;
    long mon8_rising_ = 0;
    Observer observer_;
    bool stop_ = false;
    const Condition* condition_ = nullptr;

    std::array<double, code_count> pump_scale_{};
    std::array<double, code_count> wide_scale_{};
    std::array<double, code_count> pfd_shift_{};
};

}  // namespace pll
