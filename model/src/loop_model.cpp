// ---------------------------------------------------------------------------
// loop_model.cpp    event-driven loop simulator around the logic
// ---------------------------------------------------------------------------
#include "loop_model.hpp"

#include "divider.hpp"
#include "measure_error.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace pll {

namespace {

constexpr double steps_per_vco_cycle = 8.0;
constexpr double idle_step_cycles    = 0.25;   // of a reference period, ring silent
constexpr double phase_epsilon       = 1e-9;   // VCO cycles

}  // namespace

// ---------------------------------------------------------------------------
// Filter
// ---------------------------------------------------------------------------

void LoopFilter::advance(double current, double duration)
{
    const double c_total = c1_f + c2_f;
    double charge = c1_f * v1 + c2_f * v2 + current * duration;
    double across = v2 - v1;   // across R

    const double settled = current * r_ohm * c1_f / c_total;
    if (c2_f > 0.0) {
        const double tau = r_ohm * c1_f * c2_f / c_total;
        across = settled + (across - settled) * std::exp(-duration / tau);
    } else {
        across = settled;
    }

    v2 = (charge + c1_f * across) / c_total;
    v1 = (charge - c2_f * across) / c_total;
}

// ---------------------------------------------------------------------------
// Set-up
// ---------------------------------------------------------------------------

LoopModel::LoopModel(const Characterisation& cell, std::unique_ptr<Controller> controller)
    : cell_(cell), controller_(std::move(controller))
{
    filter_.r_ohm = cell.r_ohm;
    filter_.c1_f  = cell.c1_f;
    filter_.c2_f  = cell.c2_f;

    // gain scale and offset shift per code, both from the gain decks at gain_vctrl;
    // a code without gain records keeps none and fails where it is used
    for (int code = 0; code < code_count && cell.loop_blocks; ++code) {
        if (!cell.has_gain(code))
            continue;
        const double up   = cell.pump_up[code].value(cell.gain_vctrl);
        const double down = cell.pump_down[code].value(cell.gain_vctrl);
        if (!(up > 0.0) || !(down > 0.0))
            throw MeasureError(cell.source + ": pump current of code " + std::to_string(code) +
                               " is not positive at gain_vctrl");
        pump_scale_[code] = cell.pump_gain[code] / (0.5 * (up + down));
        wide_scale_[code] = cell.pump_wide[code] / (0.5 * (up + down));

        const double overlap_charge = (up - down) * cell.pfd_reset;
        const double intrinsic = overlap_charge > 0.0 ? -overlap_charge / (pump_scale_[code] * down)
                                                      : -overlap_charge / (pump_scale_[code] * up);
        pfd_shift_[code] = cell.pfd_offset - intrinsic;
    }

    reference_frequency_ = cell.fref;
    next_clock_rise_     = 0.5 / cell.fref;
    next_clock_fall_     = 1.0 / cell.fref;
    pins_                = controller_->pins();
    next_divider_        = std::numeric_limits<double>::infinity();
    if (!pins_.div_rst && pins_.m >= 1) {
        divider_running_ = true;
        divider_period_  = double(divider_count(pins_.m, pins_.a).period);
        next_divider_    = divider_period_;
    }
    pending_reference_.push_back(next_clock_rise_ + std::max(pfd_shift(pins_.trim), 0.0));
    vring_ = vset_of(filter_.v2);
}

double LoopModel::pump_scale(int code) const
{
    cell_.require_gain(code);
    return pump_scale_.at(code);
}

double LoopModel::wide_scale(int code) const
{
    cell_.require_gain(code);
    return wide_scale_.at(code);
}

double LoopModel::pfd_shift(int code) const
{
    // a search run reads no gain records and keeps no shift
    if (cell_.loop_blocks)
        cell_.require_gain(code);
    return pfd_shift_.at(code);
}

void LoopModel::set_ring_table(double factor, double offset_hz)
{
    ring_factor_ = factor;
    ring_offset_ = offset_hz;
}

void LoopModel::force_vco_to_target(double factor)
{
    pfd_held_         = factor > 0.0;
    forced_frequency_ = factor > 0.0 ? factor * target_frequency() : 0.0;
}

void LoopModel::set_reference_frequency(double hz)
{
    if (!(hz > 0.0))
        throw MeasureError("reference frequency must be positive");
    reference_frequency_ = hz;
}

void LoopModel::set_reference_duty(double fraction)
{
    if (!(fraction > 0.0 && fraction < 1.0))
        throw MeasureError("reference duty cycle must lie between 0 and 1");
    reference_duty_ = fraction;
}

void LoopModel::preset(double vctrl)
{
    filter_.v1 = filter_.v2 = vctrl;
    vring_ = vset_of(vctrl);
}

void LoopModel::align_divider(double first_edge, double frequency)
{
    phase_        = 0.0;
    next_mon8_    = 4.0;
    next_divider_ = frequency * (first_edge - time_);
    divider_aligned_ = !divider_running_;
}

void LoopModel::move_vco_phase(double fraction)
{
    double shift = fraction - (phase_ - std::floor(phase_));
    shift -= std::floor(shift);
    phase_     += shift;
    next_mon8_ += shift;
    if (divider_running_)
        next_divider_ += shift;
}

void LoopModel::set_reference_jitter(double sigma, std::uint64_t seed)
{
    jitter_sigma_ = sigma;
    random_.seed(seed);
    normal_.reset();
}

void LoopModel::clear_edges()
{
    reference_edges_.clear();
    divider_edges_.clear();
    divider_phases_.clear();
}

// ---------------------------------------------------------------------------
// Blocks
// ---------------------------------------------------------------------------

double LoopModel::vset_of(double vctrl) const
{
    const double source = pins_.sel == 0 ? vctrl : cell_.tap_voltage(pins_.sel);
    return std::min(std::max(source, 0.0), cell_.taps.vclamp);
}

double LoopModel::vset() const { return vset_of(filter_.v2); }

double LoopModel::ring_frequency(double vring, double at) const
{
    if (pins_.pd || at < silent_until_)
        return 0.0;
    if (forced_frequency_ > 0.0)
        return forced_frequency_;
    return std::max(0.0, ring_factor_ * cell_.ring[pins_.band].value(vring) + ring_offset_);
}

double LoopModel::pump_current() const
{
    if (!up_ && !down_)
        return 0.0;
    if (!cell_.loop_blocks)
        throw MeasureError(cell_.source + ": the pump is needed, and a search run reads no pump records");

    const int code   = pins_.trim;
    const double up   = cell_.pump_up[code].value(filter_.v2);
    const double down = cell_.pump_down[code].value(filter_.v2);
    if (up_ && down_)
        return up - down;
    const double scale = narrow_ ? pump_scale(code) : wide_scale(code);
    return up_ ? scale * up : -scale * down;
}

void LoopModel::clear_pfd()
{
    up_ = down_ = narrow_ = false;
    pfd_reset_at_  = -1.0;
    pump_break_at_ = -1.0;
}

// A side that opens alone starts on the narrow gain and passes to the wide one
// at the break, so that the charge follows both fits of the gain deck.
void LoopModel::pfd_input(bool reference)
{
    bool& side  = reference ? up_ : down_;
    bool& other = reference ? down_ : up_;
    const bool opened = !side;
    side = true;
    if (other) {
        narrow_ = false;
        pump_break_at_ = -1.0;
        if (pfd_reset_at_ < 0.0)
            pfd_reset_at_ = time_ + cell_.pfd_reset;
    } else if (opened) {
        cell_.require_gain(pins_.trim);
        const double wide_after = cell_.pump_break[pins_.trim];
        narrow_ = wide_after > 0.0;
        pump_break_at_ = narrow_ ? time_ + wide_after : -1.0;
    }
}

LoopModel::Step LoopModel::integrate(double duration) const
{
    // A search run reads no filter or precharge, so vctrl stays where it is.
    Step step;
    step.filter = filter_;
    if (cell_.loop_blocks && pins_.pre) {
        const double v = cell_.precharge.value(time_ + duration - precharge_start_);
        step.filter.v1 = step.filter.v2 = v;
    } else if (cell_.loop_blocks) {
        step.filter.advance(current_, duration);
    }

    // regulator lag, vset taken as a ramp over the step
    const double u0 = vset_of(filter_.v2);
    const double u1 = vset_of(step.filter.v2);
    const double tau = cell_.regulator_tau;
    if (tau > 0.0) {
        const double slope = (u1 - u0) / duration;
        step.vring = u1 - slope * tau + (vring_ - u0 + slope * tau) * std::exp(-duration / tau);
    } else {
        step.vring = u1;
    }

    const double f0 = ring_frequency(vring_, time_);
    step.frequency = ring_frequency(step.vring, time_ + duration);
    step.phase     = phase_ + 0.5 * duration * (f0 + step.frequency);
    return step;
}

// Without C2 vctrl steps with the pump current, and without a regulator lag so
// does vring. Both are set at once so that a step never smears the jump.
void LoopModel::settle_instant_nodes()
{
    if (pins_.pre)
        return;
    if (!(filter_.c2_f > 0.0))
        filter_.v2 = filter_.v1 + current_ * filter_.r_ohm;
    if (!(cell_.regulator_tau > 0.0))
        vring_ = vset_of(filter_.v2);
}

// ---------------------------------------------------------------------------
// Pins and edges
// ---------------------------------------------------------------------------

void LoopModel::update_pins(bool at_clock_edge)
{
    ControlPins next = controller_->pins();

    // The release of the PFD and the divider waits for the pin delay, and the
    // released PFD never counts the reference edge of the release, however far
    // the offset shift has moved it.
    const bool releasing = (pins_.hold && !next.hold) || (pins_.div_rst && !next.div_rst);
    if (at_clock_edge && releasing) {
        next.hold    = pins_.hold;
        next.div_rst = pins_.div_rst;
        release_at_  = time_ + release_pin_delay;
    }

    if (pins_.hold && !next.hold)
        pending_reference_.erase(std::remove_if(pending_reference_.begin(), pending_reference_.end(),
                                                [this](double at) { return at < next_clock_rise_; }),
                                 pending_reference_.end());

    const bool released = pins_.div_rst && !next.div_rst;
    const bool divider_held = next.div_rst || next.m < 1;
    const bool program_changed = next.m != pins_.m || next.a != pins_.a;

    if (next.pre && !pins_.pre && cell_.loop_blocks)
        precharge_start_ = time_ - cell_.precharge.first_reach(filter_.v2);
    if (next.pd || next.hold)
        clear_pfd();
    pins_ = next;
    if (pins_.sel > 5)
        throw MeasureError("pll_cal has no source " + std::to_string(pins_.sel));

    if (divider_held) {
        divider_running_ = false;
        if (!divider_aligned_)
            next_divider_ = std::numeric_limits<double>::infinity();
    } else if (released || !divider_running_) {
        release_divider();
    } else if (program_changed) {
        divider_period_ = double(divider_count(pins_.m, pins_.a).period);
    }
    current_ = pump_current();
    settle_instant_nodes();
}

// rst is sampled on the next rising clk_loc edge and the chain counts from the
// rising edge after it, so the first div edge follows the N-th rising edge
// from the sampling one.
// align_divider may have placed it instead.
void LoopModel::release_divider()
{
    const auto count = divider_count(pins_.m, pins_.a);
    divider_running_ = true;
    divider_period_  = double(count.period);
    if (divider_aligned_)
        divider_aligned_ = false;
    else
        next_divider_ = first_clock_phase(phase_) + double(count.first - 1);
}

void LoopModel::clock_rise()
{
    const double period = 1.0 / reference_frequency_;
    if (recording_)
        reference_edges_.push_back(time_);

    next_clock_rise_ = time_ + period;
    next_clock_fall_ = time_ + reference_duty_ * period;
    double pfd_time = next_clock_rise_ + std::max(pfd_shift(pins_.trim), 0.0);
    if (jitter_sigma_ > 0.0)
        pfd_time += jitter_sigma_ * normal_(random_);
    pending_reference_.push_back(pfd_time);

    controller_->clock(true);
    update_pins(true);
    ++reference_count_;

    if (observer_)
        observer_(*this);
    if (condition_ && (*condition_)(*this))
        stop_ = true;
}

void LoopModel::vco_crossings()
{
    while (phase_ >= next_mon8_ - phase_epsilon) {
        mon8_level_ = !mon8_level_;
        if (mon8_level_)
            ++mon8_rising_;
        controller_->mon8(mon8_level_);
        next_mon8_ += 4.0;
    }

    if (!divider_running_)
        return;
    while (phase_ >= next_divider_ - phase_epsilon) {
        if (recording_) {
            divider_edges_.push_back(time_);
            divider_phases_.push_back(next_divider_);
        }
        pending_divider_.push_back(time_ + std::max(-pfd_shift(pins_.trim), 0.0));
        next_divider_ += divider_period_;
    }
}

// ---------------------------------------------------------------------------
// Event loop
// ---------------------------------------------------------------------------

void LoopModel::advance(double end, const Condition* done)
{
    condition_ = done;
    stop_      = false;

    while (time_ < end && !stop_) {
        // next scheduled event, PFD inputs first on a tie
        double event_time = end;
        Event  event      = Event::none;
        auto consider = [&](double at, Event kind) {
            if (at < event_time) {
                event_time = at;
                event      = kind;
            }
        };
        if (!pending_reference_.empty())
            consider(*std::min_element(pending_reference_.begin(), pending_reference_.end()), Event::pfd_reference);
        if (!pending_divider_.empty())
            consider(*std::min_element(pending_divider_.begin(), pending_divider_.end()), Event::pfd_divider);
        if (pfd_reset_at_ >= 0.0)
            consider(pfd_reset_at_, Event::pfd_reset);
        if (pump_break_at_ >= 0.0)
            consider(pump_break_at_, Event::pump_break);
        if (release_at_ >= 0.0)
            consider(release_at_, Event::pin_release);
        consider(next_clock_rise_, Event::clock_rise);
        consider(next_clock_fall_, Event::clock_fall);
        event_time = std::max(event_time, time_);

        // step no longer than a fraction of a VCO period
        const double f0 = ring_frequency(vring_, time_);
        const double limit = f0 > 0.0 ? 1.0 / (steps_per_vco_cycle * f0) : idle_step_cycles / reference_frequency_;
        double duration = event_time - time_;
        bool at_event = true;
        if (duration > limit) {
            duration = limit;
            at_event = false;
        }

        Step step = duration > 0.0 ? integrate(duration) : Step{filter_, vring_, f0, phase_};

        // first VCO edge inside the step ends it
        double target = next_mon8_;
        if (divider_running_)
            target = std::min(target, next_divider_);
        if (duration > 0.0 && step.phase >= target - phase_epsilon && phase_ < target - phase_epsilon) {
            const double f1 = step.frequency;
            const double a = 0.5 * (f1 - f0) / duration;
            const double c = target - phase_;
            const double root = f0 * f0 + 4.0 * a * c;
            double tau = 2.0 * c / (f0 + std::sqrt(std::max(root, 0.0)));
            tau = std::min(std::max(tau, 0.0), duration);
            if (tau < duration) {
                duration = tau;
                at_event = false;
                step = integrate(duration);
            }
            step.phase = std::max(step.phase, target);
        }

        // commit
        filter_    = step.filter;
        vring_     = step.vring;
        frequency_ = step.frequency;
        phase_     = step.phase;
        time_      = at_event ? event_time : time_ + duration;
        vctrl_low_  = std::min(vctrl_low_, filter_.v2);
        vctrl_high_ = std::max(vctrl_high_, filter_.v2);
        vco_crossings();

        if (!at_event)
            continue;

        const bool pfd_active = !pins_.hold && !pins_.pd && !pfd_held_;
        switch (event) {
        case Event::pfd_reference:
        case Event::pfd_divider: {
            auto& queue = event == Event::pfd_reference ? pending_reference_ : pending_divider_;
            queue.erase(std::min_element(queue.begin(), queue.end()));
            if (pfd_active)
                pfd_input(event == Event::pfd_reference);
            break;
        }
        case Event::pfd_reset:
            clear_pfd();
            break;
        case Event::pump_break:
            narrow_ = false;
            pump_break_at_ = -1.0;
            break;
        case Event::clock_rise:
            clock_rise();
            break;
        case Event::clock_fall:
            next_clock_fall_ = std::numeric_limits<double>::infinity();
            controller_->clock(false);
            break;
        case Event::pin_release:
            release_at_ = -1.0;
            update_pins(false);
            break;
        case Event::none:
            break;
        }
        if (pfd_held_ || pins_.hold || pins_.pd)
            clear_pfd();
        current_ = pump_current();
        settle_instant_nodes();
        vctrl_low_  = std::min(vctrl_low_, filter_.v2);
        vctrl_high_ = std::max(vctrl_high_, filter_.v2);
    }
    condition_ = nullptr;
}

void LoopModel::run_for(double duration) { advance(time_ + duration, nullptr); }

void LoopModel::run_cycles(long cycles)
{
    const long stop_at = reference_count_ + cycles;
    const Condition done = [stop_at](const LoopModel& model) { return model.reference_cycles() >= stop_at; };
    advance(std::numeric_limits<double>::infinity(), &done);
}

bool LoopModel::run_until(const Condition& done, double timeout)
{
    advance(time_ + timeout, &done);
    return stop_;
}

// ---------------------------------------------------------------------------
// Logic access
// ---------------------------------------------------------------------------

void LoopModel::reset_logic(int cycles)
{
    controller_->reset(true);
    run_cycles(cycles);
    controller_->reset(false);
    run_cycles(4);
}

void LoopModel::write_register(unsigned address, unsigned data)
{
    controller_->drive_bus(true, address, data);
    run_cycles(1);
    controller_->drive_bus(false, address, 0);
}

unsigned LoopModel::read_register(unsigned address)
{
    controller_->drive_bus(false, address, 0);
    run_cycles(1);
    return controller_->read_data();
}

}  // namespace pll
