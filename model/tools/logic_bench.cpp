// ---------------------------------------------------------------------------
// logic_bench.cpp    pll_ctrl closed around the loop model
// ---------------------------------------------------------------------------
#include "characterisation.hpp"
#include "ctrl_registers.hpp"
#include "loop_analysis.hpp"
#include "loop_model.hpp"
#include "measure_error.hpp"
#include "scenarios.hpp"
#include "trim.hpp"

#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>
#include <vector>

using namespace pll;

namespace {

// ---------------------------------------------------------------------------
// Limits
// ---------------------------------------------------------------------------
constexpr double bandwidth_target_hz = 1.94e6;
constexpr double bandwidth_low_hz    = 1.5e6;
constexpr double bandwidth_high_hz   = 2.5e6;
constexpr double cold_start_limit_s  = 20e-6;
constexpr double silent_ring_s       = 50e-6;
constexpr double relock_timeout_s    = 60e-6;
constexpr double cal_fail_timeout_s  = 100e-6;
constexpr double off_target          = 0.025;
constexpr double ring_step           = 0.7;
constexpr int    monitor_window      = 256;
constexpr int    monitor_lock_error  = 3;
constexpr double start_error_limit_s = 1.5e-9;
constexpr double start_known_tolerance_s = 10e-12;
constexpr int    divide_low          = 12;
constexpr int    divide_high         = 16;

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------
std::string format(const char* pattern, ...)
{
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

class Report {
public:
    void check(const std::string& name, bool pass, const std::string& detail)
    {
        std::printf("check %s %s %s\n", name.c_str(), pass ? "pass" : "fail", detail.c_str());
        std::fflush(stdout);
        if (!pass)
            ++failures_;
    }

    // A check that throws has failed, and the bench goes on with the next.
    void run(const std::string& name, const std::function<void()>& body)
    {
        try {
            body();
        } catch (const std::exception& error) {
            check(name, false, std::string("error: ") + error.what());
        }
    }

    int failures() const { return failures_; }

private:
    int failures_ = 0;
};

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------
bool is_state(unsigned word, reg::State state) { return reg::state.get(word) == unsigned(state); }

void write_divide(LoopModel& model, int divide)
{
    model.write_register(reg::control, reg::enable.put(1) | reg::divide_ratio.put(unsigned(divide)));
}

bool wait_lock(LoopModel& model, double timeout)
{
    return model.run_until([](const LoopModel& m) { return m.lock(); }, timeout);
}

double crossover_of(const Characterisation& cell, int divide, int band, int code)
{
    const auto point = operating_point(cell, divide, band, code);
    return analyse_loop(loop_parameters(cell, divide, point)).crossover_hz;
}

bool pins_match_divide(const ControlPins& pins, int divide) { return pins.divide() == divide; }

// Reads the status over a number of cycles and reports whether band search was seen.
bool search_seen(LoopModel& model, int reads)
{
    for (int k = 0; k < reads; ++k)
        if (is_state(read_status(model), reg::State::band_search))
            return true;
    return false;
}

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------
void cold_starts(const Characterisation& cell, Report& report)
{
    for (int divide = divide_low; divide <= divide_high; ++divide) {
        const std::string tag = "_n" + std::to_string(divide);

        report.run("cold_start" + tag, [&] {
            auto model = make_logic_model(cell);
            const auto start = cold_start(*model, divide);
            const bool pins_right = pins_match_divide(model->pins(), divide);
            report.check("cold_start" + tag, start.locked && start.flag_time <= cold_start_limit_s && pins_right,
                         format("locked %d flag %.2f us lock %.2f us band %d code %d divide %d", start.locked,
                                start.flag_time * 1e6, start.lock_time * 1e6, start.band, start.code,
                                model->pins().divide()));
            if (!start.locked)
                return;

            const double ideal = ideal_code(cell, divide, start.band, bandwidth_target_hz);
            report.check("trim_code" + tag, std::fabs(start.code - ideal) <= 1.0,
                         format("code %d ideal %.2f", start.code, ideal));

            // the logic's own arithmetic against the log-ratio choice
            const unsigned difference = reg::difference_counts.get(model->read_register(reg::trim_difference));
            const unsigned gain_raw   = reg::gain_value.get(model->read_register(reg::gain));
            const auto expected = choose_trim_code(double(difference), divide, reg::gain_to_counts(gain_raw));
            report.check("trim_arithmetic" + tag, expected.code == start.code,
                         format("dcount %u g %.3f expected %d chosen %d", difference,
                                reg::gain_to_counts(gain_raw), expected.code, start.code));
        });
    }
}

void late_vaux(const Characterisation& cell, Report& report)
{
    report.run("late_vaux", [&] {
        auto model = make_logic_model(cell);
        const int divide = 14;
        model->silence_ring_until(model->time() + silent_ring_s);
        const double enabled_at = model->time();
        write_divide(*model, divide);

        model->run_for(silent_ring_s - 5e-6);
        const unsigned silent_status = read_status(*model);
        const bool no_clock_seen = reg::no_clock.get(silent_status);
        const bool waiting = is_state(silent_status, reg::State::power_up);

        const bool locked = wait_lock(*model, relock_timeout_s);
        const unsigned status = read_status(*model);
        report.check("late_vaux", no_clock_seen && waiting && locked && !reg::no_clock.get(status),
                     format("no_clock while silent %d power_up while silent %d locked %d at %.2f us, "
                            "no_clock after lock %u",
                            no_clock_seen, waiting, locked, (model->time() - enabled_at) * 1e6,
                            reg::no_clock.get(status)));
    });
}

void unreachable_band(const Characterisation& cell, Report& report)
{
    struct Case {
        const char* name;
        double      factor;
    };
    for (const Case& ring : {Case{"no_band_slow", 0.5}, Case{"no_band_fast", 2.0}}) {
        report.run(ring.name, [&] {
            auto model = make_logic_model(cell);
            model->set_ring_table(ring.factor, 0.0);
            write_divide(*model, 14);

            const bool failed = model->run_until(
                [](const LoopModel& m) { return m.lock() || m.pins().hold == false; }, cal_fail_timeout_s);
            const unsigned status = read_status(*model);
            const bool cal_fail = reg::cal_fail.get(status) && is_state(status, reg::State::cal_fail);
            const bool ever_locked = wait_lock(*model, 20e-6);
            report.check(ring.name, !failed && cal_fail && !ever_locked,
                         format("ring x%.1f cal_fail %u state %u loop closed %d lock %d", ring.factor,
                                reg::cal_fail.get(status), reg::state.get(status), failed, ever_locked));
        });
    }
}

void divide_change(const Characterisation& cell, Report& report, int from, int to)
{
    const std::string name = "n_change_" + std::to_string(from) + "_" + std::to_string(to);
    report.run(name, [&] {
        auto model = make_logic_model(cell);
        const auto start = cold_start(*model, from);
        if (!start.locked) {
            report.check(name, false, format("no first lock at N = %d", from));
            return;
        }

        write_divide(*model, to);
        model->run_cycles(2);
        const bool cleared = !model->lock();
        const bool held = model->pins().hold && model->pins().pre && model->pins().div_rst;
        const bool searched = search_seen(*model, 20);

        const bool locked = wait_lock(*model, relock_timeout_s);
        const unsigned monitor = model->read_register(reg::monitor);
        const bool pins_right = pins_match_divide(model->pins(), to);
        const int band = model->pins().band;
        const int code = model->pins().trim;
        const double crossover = locked ? crossover_of(cell, to, band, code) : 0.0;
        const bool inside = crossover >= bandwidth_low_hz && crossover <= bandwidth_high_hz;

        report.check(name, cleared && held && searched && locked && pins_right && inside &&
                               !reg::monitor_valid.get(monitor),
                     format("lock cleared %d hold and pre %d search %d relocked %d divide %d band %d code %d "
                            "bw %.2f MHz monitor valid at lock %u",
                            cleared, held, searched, locked, model->pins().divide(), band, code, crossover / 1e6,
                            reg::monitor_valid.get(monitor)));
    });
}

// ---------------------------------------------------------------------------
// Phase-aligned start
// ---------------------------------------------------------------------------
// Runs a cold start to the reference edge on which div_rst falls, moves the
// ring's phase there to offset (VCO cycles after a rising clk_loc edge) and
// records the divider edges of the next few cycles.
struct Release {
    bool   reached   = false;
    bool   hold_with = false;   // hold fell on the same edge as div_rst
    bool   hold_soon = false;   // the blocks see hold low a quarter period later
    double edge      = 0.0;     // reference edge of the release
    double next      = 0.0;     // the next reference edge
    double frequency = 0.0;     // ring at the release
    double expected  = 0.0;     // first divider edge of the contract
    std::vector<double> edges;  // divider edges after the release
    std::vector<double> phases; // their VCO phases
};

Release run_release(const Characterisation& cell, int divide, double offset, double duty)
{
    Release release;
    auto model = make_logic_model(cell);
    model->set_reference_duty(duty);
    write_divide(*model, divide);
    release.reached = model->run_until([](const LoopModel& m) { return !m.logic_pins().div_rst; },
                                       cold_start_limit_s);
    if (!release.reached)
        return release;

    release.hold_with = !model->logic_pins().hold;
    release.edge      = model->time();
    release.next      = release.edge + 1.0 / model->reference_frequency();
    model->move_vco_phase(offset);
    release.frequency = model->vco_frequency();

    // rst reaches the chain after the pin delay and is sampled on the next
    // rising clk_loc edge, and the N-th rising edge from that one gives div
    const double at_rst = offset + release.frequency * release_pin_delay;
    release.expected = release.edge + (std::floor(at_rst) + divide - offset) / release.frequency;

    model->run_for(0.25 / model->reference_frequency());
    release.hold_soon = !model->pins().hold;
    model->run_cycles(4);
    const auto& edges = model->divider_edges();
    const auto& phases = model->divider_phases();
    for (size_t k = 0; k < edges.size(); ++k)
        if (edges[k] > release.edge) {
            release.edges.push_back(edges[k]);
            release.phases.push_back(phases[k]);
        }
    return release;
}

// The first divider edge lies between the pin delay less a ring period and
// the pin delay after the next reference edge, less the frequency error times
// the reference period, and within 1.5 ns plus that error of it. The PFD's first pair is
// that edge and the next reference edge, with no divider edge before it.
struct StartFigures {
    double lag         = 0.0;   // first divider edge less the next reference edge
    double error_limit = 0.0;
    double window_off  = 0.0;   // distance from the middle of the contract's window
    double half_window = 0.0;
    int    early_edges = 0;     // divider edges before the first pair
    double second      = 0.0;   // second divider period, VCO cycles
};

StartFigures start_figures(const Release& release, int divide, double fref)
{
    StartFigures figures;
    const double period = 1.0 / fref;
    const double frequency_error = release.frequency / (divide * fref) - 1.0;
    const double first = release.edges.empty() ? 0.0 : release.edges.front();
    figures.lag         = first - release.next;
    figures.error_limit = start_error_limit_s + std::fabs(frequency_error) * period;
    figures.window_off  = figures.lag - (release_pin_delay - 0.5 / release.frequency - frequency_error * period);
    figures.half_window = 0.5 / release.frequency;
    for (double edge : release.edges)
        figures.early_edges += edge < release.next - 0.5 * period;
    if (release.phases.size() >= 3)
        figures.second = release.phases[2] - release.phases[1];
    return figures;
}

// hold falls with div_rst, and the divider, held until then, gives its first
// edge near the next reference edge
void release_paired(const Characterisation& cell, Report& report, int divide)
{
    const std::string name = "release_paired_n" + std::to_string(divide);
    report.run(name, [&] {
        const auto release = run_release(cell, divide, 0.0, 0.5);
        if (!release.reached || release.edges.size() < 3) {
            report.check(name, false, release.reached ? "fewer than three divider edges" : "div_rst never fell");
            return;
        }
        const auto figures = start_figures(release, divide, cell.fref);
        const bool inside = std::fabs(figures.window_off) <= figures.half_window + 2e-12;
        report.check(name, release.hold_with && release.hold_soon && figures.early_edges == 0 && inside,
                     format("hold with div_rst %d low at T/4 %d divider edges before the first pair %d "
                            "first divider edge %.3f ns after the next reference edge, %.3f ns from the "
                            "window's middle (half width %.3f ns)",
                            release.hold_with, release.hold_soon, figures.early_edges, figures.lag * 1e9,
                            figures.window_off * 1e9, figures.half_window * 1e9));
    });
}

// N = 12, 13 and 16 with the ring's phase at the release moved across one
// ring period and the reference at 40, 50 and 60% duty
void phase_aligned_start(const Characterisation& cell, Report& report)
{
    for (int divide : {12, 13, 16}) {
        for (double duty : {0.4, 0.5, 0.6}) {
            for (double offset : {0.1, 0.3, 0.5, 0.7, 0.9}) {
                const std::string name = format("start_n%d_phase%02d_duty%02d", divide, int(offset * 100 + 0.5),
                                                int(duty * 100 + 0.5));
                report.run(name, [&] {
                    const auto release = run_release(cell, divide, offset, duty);
                    if (!release.reached || release.edges.size() < 3) {
                        report.check(name, false,
                                     release.reached ? "fewer than three divider edges" : "div_rst never fell");
                        return;
                    }
                    const auto figures = start_figures(release, divide, cell.fref);
                    const double miss = release.edges.front() - release.expected;
                    const bool known = std::fabs(miss) <= start_known_tolerance_s;
                    const bool error = std::fabs(figures.lag) <= figures.error_limit;
                    const bool second = std::fabs(figures.second - divide) < 1e-6;
                    report.check(name, known && error && second && figures.early_edges == 0,
                                 format("first divider edge %.3f ns after the next reference edge, %.1f ps from "
                                        "the contract's %.3f ns (limit %.1f ps), error limit %.3f ns, second "
                                        "period %.4f VCO cycles, divider edges before the first pair %d",
                                        figures.lag * 1e9, miss * 1e12, (release.expected - release.next) * 1e9,
                                        start_known_tolerance_s * 1e12, figures.error_limit * 1e9, figures.second,
                                        figures.early_edges));
                });
            }
        }
    }
}

// The start code drives trim for the first start_cycles pairs after hold
// falls, and the calibrated code from the reference edge after them.
void start_code(const Characterisation& cell, Report& report)
{
    struct Case {
        const char* name;
        int         code;
        int         cycles;
    };
    const int divide = 14;
    for (const Case& start : {Case{"start_code_reset", 0, 0}, Case{"start_code_written", 2, 10},
                              Case{"start_code_long", 0, 96}, Case{"start_code_off", 5, 0}}) {
        report.run(start.name, [&] {
            auto model = make_logic_model(cell);
            const bool reset_value = start.cycles == 0 && start.code == 0;
            if (!reset_value)
                model->write_register(reg::start, reg::start_code.put(unsigned(start.code)) |
                                                      reg::start_cycles.put(unsigned(start.cycles)));
            write_divide(*model, divide);
            if (!model->run_until([](const LoopModel& m) { return !m.logic_pins().div_rst; }, cold_start_limit_s)) {
                report.check(start.name, false, "div_rst never fell");
                return;
            }

            // trim on the edge of the release and on each edge after it
            std::vector<int> trims = {model->pins().trim};
            for (int k = 0; k <= start.cycles + 1; ++k) {
                model->run_cycles(1);
                trims.push_back(model->pins().trim);
            }
            const bool locked = wait_lock(*model, relock_timeout_s);
            const int code = model->pins().trim;

            int held = 0;
            while (held + 1 < int(trims.size()) && trims[held + 1] == start.code && held < start.cycles)
                ++held;
            const bool first = start.cycles == 0 ? trims[0] == code : trims[0] == start.code;
            const bool after = trims[start.cycles + 1] == code && trims.back() == code;
            report.check(start.name, locked && first && held == start.cycles && after,
                         format("start code %d for %d pairs (asked %d), trim %d on the release edge and %d after "
                                "the pairs, calibrated code %d, locked %d",
                                start.code, held, start.cycles, trims[0], trims[start.cycles + 1], code, locked));
        });
    }
}

void monitor_after_lock(const Characterisation& cell, Report& report)
{
    report.run("monitor_after_lock", [&] {
        auto model = make_logic_model(cell);
        const int divide = 14;
        write_divide(*model, divide);
        if (!wait_lock(*model, relock_timeout_s)) {
            report.check("monitor_after_lock", false, "no lock");
            return;
        }
        const long lock_cycle = model->reference_cycles();

        // valid must stay low until a whole window lies in lock
        long first_valid = -1;
        unsigned word = 0;
        bool valid_at_lock = false;
        for (int k = 0; k < monitor_window + 16; ++k) {
            word = model->read_register(reg::monitor);
            const bool valid = reg::monitor_valid.get(word);
            if (k == 0)
                valid_at_lock = valid;
            if (valid) {
                first_valid = model->reference_cycles() - lock_cycle;
                break;
            }
        }
        const int error = int(reg::monitor_count.get(word)) - 32 * divide;
        report.check("monitor_after_lock",
                     !valid_at_lock && first_valid >= monitor_window && std::abs(error) <= monitor_lock_error,
                     format("valid on first read %d first valid after %ld cycles count error %d", valid_at_lock,
                            first_valid, error));
    });
}

void monitor_fault(const Characterisation& cell, Report& report)
{
    struct Case {
        const char* name;
        double      factor;
    };
    for (const Case& shift : {Case{"monitor_fault_high", 1.0 + off_target},
                              Case{"monitor_fault_low", 1.0 - off_target}}) {
        report.run(shift.name, [&] {
            auto model = make_logic_model(cell);
            const int divide = 12;
            const auto start = cold_start(*model, divide);
            if (!start.locked) {
                report.check(shift.name, false, "no first lock");
                return;
            }
            model->run_cycles(2 * monitor_window);
            model->write_register(reg::status, reg::monitor_fault.put(1) | reg::lock_lost.put(1));
            const bool clean = !reg::monitor_fault.get(read_status(*model));

            model->force_vco_to_target(shift.factor);
            bool flagged = false;
            long cycles = 0;
            for (; cycles < 3 * monitor_window && !flagged; ++cycles)
                flagged = reg::monitor_fault.get(read_status(*model));
            const bool cleared = !model->lock();
            model->force_vco_to_target(0.0);

            const bool searched = search_seen(*model, 20);
            const bool relocked = wait_lock(*model, relock_timeout_s);
            report.check(shift.name, clean && flagged && cleared && searched && relocked,
                         format("ring x%.3f fault %d after %ld reads lock cleared %d search %d relocked %d",
                                shift.factor, flagged, cycles, cleared, searched, relocked));
        });
    }
}

void frequency_step(const Characterisation& cell, Report& report)
{
    report.run("frequency_step", [&] {
        auto model = make_logic_model(cell);
        const int divide = 14;
        const auto start = cold_start(*model, divide);
        if (!start.locked) {
            report.check("frequency_step", false, "no first lock");
            return;
        }
        model->write_register(reg::status, reg::lock_lost.put(1));

        model->set_ring_table(ring_step, 0.0);
        const bool lost = model->run_until([](const LoopModel& m) { return !m.lock(); }, 10e-6);
        const double lost_at = model->time();
        model->run_cycles(2);
        const bool sticky = reg::lock_lost.get(read_status(*model));
        const bool relocked = wait_lock(*model, relock_timeout_s);
        report.check("frequency_step", lost && sticky && relocked,
                     format("ring x%.2f lock lost %d sticky %d relocked %d after %.2f us", ring_step, lost, sticky,
                            relocked, (model->time() - lost_at) * 1e6));
    });
}

void manual_and_restart(const Characterisation& cell, Report& report)
{
    report.run("manual_mode", [&] {
        const int divide = 14;
        auto reference = make_logic_model(cell);
        const auto start = cold_start(*reference, divide);
        if (!start.locked) {
            report.check("manual_mode", false, "no lock in the reference cold start");
            return;
        }

        auto model = make_logic_model(cell);
        bool tap_seen = false;
        model->on_reference_edge([&tap_seen](const LoopModel& m) {
            const int select = m.pins().sel;
            tap_seen = tap_seen || (select != 0 && select != 2);
        });
        model->write_register(reg::manual,
                              reg::manual_band_value.put(unsigned(start.band)) |
                                  reg::manual_trim_value.put(unsigned(start.code)));
        const double enabled_at = model->time();
        model->write_register(reg::control, reg::enable.put(1) | reg::manual_band.put(1) |
                                                reg::manual_trim.put(1) |
                                                reg::divide_ratio.put(unsigned(divide)));
        const bool locked = wait_lock(*model, relock_timeout_s);
        const bool pins_right = model->pins().band == start.band && model->pins().trim == start.code;
        report.check("manual_mode", locked && pins_right && !tap_seen,
                     format("locked %d at %.2f us band %d code %d (manual %d %d) calibration taps used %d", locked,
                            (model->time() - enabled_at) * 1e6, model->pins().band, model->pins().trim,
                            start.band, start.code, tap_seen));
    });

    report.run("restart", [&] {
        const int divide = 13;
        auto model = make_logic_model(cell);
        const auto start = cold_start(*model, divide);
        if (!start.locked) {
            report.check("restart", false, "no first lock");
            return;
        }
        model->write_register(reg::control, reg::enable.put(1) | reg::restart.put(1) |
                                                reg::divide_ratio.put(unsigned(divide)));
        model->run_cycles(2);
        const bool cleared = !model->lock();
        const bool powering_up = is_state(read_status(*model), reg::State::power_up);
        const bool relocked = wait_lock(*model, relock_timeout_s);
        report.check("restart", cleared && powering_up && relocked,
                     format("lock cleared %d power_up %d relocked %d", cleared, powering_up, relocked));
    });
}

void registers(const Characterisation& cell, Report& report)
{
    report.run("register_reset", [&] {
        auto model = make_logic_model(cell);
        struct Expect {
            unsigned address;
            unsigned value;
        };
        const std::vector<Expect> expected = {
            {reg::control, reg::control_reset},
            {reg::status, reg::band.put(4) | reg::trim.put(3)},
            {reg::monitor, 0},
            {reg::tolerance, reg::tolerance_reset},
            {reg::gain, reg::gain_reset},
            {reg::manual, reg::manual_reset},
            {reg::trim_difference, 0},
            {reg::start, reg::start_reset},
        };
        std::string detail;
        bool pass = true;
        for (const auto& item : expected) {
            const unsigned value = model->read_register(item.address);
            if (value != item.value) {
                pass = false;
                detail += format("0x%x reads 0x%04x not 0x%04x; ", item.address, value, item.value);
            }
        }
        for (unsigned address = 8; address < 16; ++address) {
            model->write_register(address, 0xffff);
            const unsigned value = model->read_register(address);
            if (value != 0) {
                pass = false;
                detail += format("0x%x reads 0x%04x not 0; ", address, value);
            }
        }
        report.check("register_reset", pass, pass ? "eight registers at reset, 8 to 15 read 0" : detail);
    });

    report.run("register_write", [&] {
        auto model = make_logic_model(cell);
        struct Write {
            unsigned address;
            unsigned data;
            unsigned expect;
        };
        const std::vector<Write> writes = {
            {reg::tolerance, 0x005a, 0x005a},
            {reg::tolerance, 0xffa5, 0x00a5},
            {reg::gain, 0xbeef, 0xbeef},
            {reg::gain, 0x1234, 0x1234},
            {reg::manual, 0x0052, 0x0052},
            {reg::manual, 0xffff, 0x0077},
            {reg::start, 0x2a05, 0x2a05},
            {reg::start, 0xd0fa, 0xd002},
            {reg::control, reg::divide_ratio.put(20) | reg::manual_band.put(1), reg::divide_ratio.put(16) | reg::manual_band.put(1)},
            {reg::control, reg::divide_ratio.put(3) | reg::manual_trim.put(1), reg::divide_ratio.put(12) | reg::manual_trim.put(1)},
            {reg::control, reg::divide_ratio.put(13) | reg::restart.put(1), reg::divide_ratio.put(13)},
        };
        std::string detail;
        bool pass = true;
        for (const auto& item : writes) {
            model->write_register(item.address, item.data);
            const unsigned value = model->read_register(item.address);
            if (value != item.expect) {
                pass = false;
                detail += format("0x%x written 0x%04x reads 0x%04x not 0x%04x; ", item.address, item.data, value,
                                 item.expect);
            }
        }
        const bool idle = is_state(read_status(*model), reg::State::idle);
        if (!idle) {
            pass = false;
            detail += "left idle without enable; ";
        }
        report.check("register_write", pass, pass ? format("%zu writes read back", writes.size()) : detail);
    });
}

}  // namespace

// ---------------------------------------------------------------------------
// Main
// ---------------------------------------------------------------------------
int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench CHAR\n");
        return 1;
    }

    Characterisation cell;
    try {
        cell = read_characterisation_file(argv[1]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }

    Report report;
    registers(cell, report);
    cold_starts(cell, report);
    late_vaux(cell, report);
    unreachable_band(cell, report);
    divide_change(cell, report, 12, 16);
    divide_change(cell, report, 16, 12);
    release_paired(cell, report, 13);
    release_paired(cell, report, 16);
    phase_aligned_start(cell, report);
    start_code(cell, report);
    monitor_after_lock(cell, report);
    monitor_fault(cell, report);
    frequency_step(cell, report);
    manual_and_restart(cell, report);

    std::printf("failures = %d\n", report.failures());
    return 0;
}
