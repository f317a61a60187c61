// ---------------------------------------------------------------------------
// pllmodel.cpp    loop model figures, calibration and phase step
// ---------------------------------------------------------------------------
#include "characterisation.hpp"
#include "command_line.hpp"
#include "ctrl_registers.hpp"
#include "divider.hpp"
#include "hold.hpp"
#include "loop_analysis.hpp"
#include "loop_model.hpp"
#include "measure_error.hpp"
#include "noise.hpp"
#include "numbers.hpp"
#include "phase.hpp"
#include "scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <set>
#include <string>
#include <vector>

using namespace pll;

namespace {

const char* const usage_text =
    "usage:\n"
    "  pllmodel figures CHAR [--seed S] [--loop-only]\n"
    "  pllmodel search CHAR --n N\n"
    "  pllmodel calibrate CHAR --n N\n"
    "  pllmodel step CHAR --n N --band B --code C --vctrl V --f-open HZ --step S --cycles K --series OUT\n"
    "  pllmodel handoff CHAR --n N --band B --code C --vctrl V --tap SOURCE [--first-divider S]\n"
    "                   [--hold-delay S] [--start-code C --start-cycles K] --cycles K --series OUT\n"
    "  pllmodel cold CHAR --n N --trace OUT\n"
    "  pllmodel noise CHAR --n N --out FILE\n"
    "  pllmodel hold CHAR_CAL CHAR_RUN --n N [--band B --code C]\n";

constexpr double bandwidth_target_hz = 1.94e6;
constexpr int    divide_low          = 12;
constexpr int    divide_high         = 16;
constexpr std::uint64_t default_seed = 20261;

// ---------------------------------------------------------------------------
// Command line
// ---------------------------------------------------------------------------

CommandLine model_command(const std::vector<std::string>& arguments, const std::set<std::string>& options,
                          const std::set<std::string>& flags = {})
{
    CommandLine line(arguments, options, flags);
    if (line.positional_count() != 1)
        throw MeasureError("expected one characterisation file, got " + std::to_string(line.positional_count()) +
                           " arguments");
    return line;
}

// Figures are printed only when the whole command has succeeded.
class Figures {
public:
    void add(const std::string& name, double value)
    {
        char line[160];
        std::snprintf(line, sizeof line, "%s = %.6g\n", name.c_str(), value);
        text_ += line;
    }
    void print() const { std::fputs(text_.c_str(), stdout); }

private:
    std::string text_;
};

std::string suffix(int divide) { return "_n" + std::to_string(divide); }

// ---------------------------------------------------------------------------
// figures
// ---------------------------------------------------------------------------

int run_figures(const CommandLine& line)
{
    const auto cell = read_characterisation_file(line.positional(0));
    const bool jitter_figures = !line.flag("loop-only");
    if (jitter_figures)
        require_jitter_records(cell, jitter_low_hz, jitter_high_hz);
    if (line.has("seed") && !jitter_figures)
        throw MeasureError("--seed sets the noise floor run, which --loop-only leaves out");
    std::uint64_t seed = default_seed;
    if (line.has("seed"))
        seed = std::uint64_t(line.integer("seed", 0, 2147483647));

    // The continuous code and the trim constant interpolate between codes, so
    // they are printed only when every code has its gain records.
    bool every_code = true;
    for (int code = 0; code < code_count; ++code)
        every_code = every_code && cell.has_gain(code);

    Figures figures;
    double bw_min = 1e300, bw_max = 0.0, pm_min = 1e300, bw3db_max = 0.0, lock_worst = 0.0;
    int monitor_worst = 0, monitor_missed = 0;
    double gain_log_sum = 0.0;
    int floor_band = 0, floor_code = 0;
    double floor_crossover = 0.0;
    JitterSummary jitter_worst;

    for (int divide = divide_low; divide <= divide_high; ++divide) {
        auto model = make_logic_model(cell);
        const auto start = cold_start(*model, divide);
        const auto point = operating_point(cell, divide, start.band, start.code);
        const auto loop = analyse_loop(loop_parameters(cell, divide, point));
        const double ideal = every_code ? ideal_code(cell, divide, start.band, bandwidth_target_hz) : 0.0;
        const auto jitter = jitter_figures ? integrate_jitter(cell, loop_parameters(cell, divide, point))
                                           : JitterSummary{};

        const auto monitor = check_monitor(*model, divide);
        const int monitor_error = monitor.valid_windows == 8 ? monitor.worst_error : 32 * divide;

        // trim constant that puts this N on the target
        const double difference = (cell.ring[start.band].value(cell.taps.vtrim_hi) -
                                   cell.ring[start.band].value(cell.taps.vtrim_lo)) * 128.0 / cell.fref / 8.0;
        gain_log_sum += std::log(std::pow(1.25, ideal) * difference / divide);

        const std::string tag = suffix(divide);
        figures.add("band" + tag, start.band);
        figures.add("code" + tag, start.code);
        if (every_code)
            figures.add("ideal_code" + tag, ideal);
        figures.add("vlock" + tag + "_v", point.vlock);
        figures.add("kvco" + tag + "_ghz_v", point.kvco / 1e9);
        figures.add("bw" + tag + "_mhz", loop.crossover_hz / 1e6);
        figures.add("pm" + tag + "_deg", loop.phase_margin_deg);
        figures.add("bw3db" + tag + "_mhz", loop.closed_3db_hz / 1e6);
        if (jitter_figures)
            figures.add("jitter" + tag + "_ps", jitter.total_s * 1e12);
        figures.add("lock_flag" + tag + "_us", start.flag_time * 1e6);
        figures.add("lock_time" + tag + "_us", start.lock_time * 1e6);
        figures.add("locked" + tag, start.locked ? 1 : 0);
        figures.add("monitor_error" + tag, monitor_error);
        figures.add("monitor_windows" + tag, monitor.valid_windows);
        figures.add("monitor_false_flags" + tag, monitor.false_flags);
        figures.add("monitor_missed_shifts" + tag, monitor.missed_shifts);

        bw_min     = std::min(bw_min, loop.crossover_hz);
        bw_max     = std::max(bw_max, loop.crossover_hz);
        pm_min     = std::min(pm_min, loop.phase_margin_deg);
        bw3db_max  = std::max(bw3db_max, loop.closed_3db_hz);
        lock_worst = std::max(lock_worst, start.locked ? start.lock_time : cold_timeout_s);
        monitor_worst   = std::max(monitor_worst, monitor_error);
        monitor_missed += monitor.false_flags + monitor.missed_shifts;
        if (jitter.total_s > jitter_worst.total_s)
            jitter_worst = jitter;
        if (divide == divide_high) {
            floor_band      = start.band;
            floor_code      = start.code;
            floor_crossover = loop.crossover_hz;
        }
    }

    const double gain_counts = std::exp(gain_log_sum / (divide_high - divide_low + 1));

    figures.add("bw_min_mhz", bw_min / 1e6);
    figures.add("bw_max_mhz", bw_max / 1e6);
    figures.add("pm_min_deg", pm_min);
    figures.add("bw3db_max_mhz", bw3db_max / 1e6);
    figures.add("lock_time_us", lock_worst * 1e6);
    if (jitter_figures) {
        figures.add("jitter_rms_ps", jitter_worst.total_s * 1e12);
        for (int source = 0; source < source_count; ++source)
            figures.add(std::string("jitter_") + source_names[source] + "_ps", jitter_worst.source_s[source] * 1e12);
    }
    figures.add("monitor_error_counts", monitor_worst);
    figures.add("monitor_missed", monitor_missed);
    if (jitter_figures) {
        const auto floor = noise_floor(cell, divide_high, floor_band, floor_code, floor_crossover, seed);
        figures.add("floor_simulated_dbc", floor.simulated_dbc);
        figures.add("floor_predicted_dbc", floor.predicted_dbc);
        figures.add("floor_band_low_khz", floor.band_low_hz / 1e3);
        figures.add("floor_band_high_khz", floor.band_high_hz / 1e3);
    }
    if (every_code) {
        figures.add("g_recentred", reg::gain_from_counts(gain_counts));
        figures.add("g_recentred_counts", gain_counts);
    }
    figures.print();
    return 0;
}

// ---------------------------------------------------------------------------
// search, calibrate and cold
// ---------------------------------------------------------------------------

int run_search(const CommandLine& line)
{
    const auto cell = read_characterisation_file(line.positional(0), Required::search);
    const int divide = int(line.integer("n", divide_low, divide_high));

    auto model = make_logic_model(cell);
    const int band = search_band(*model, divide);

    Figures figures;
    figures.add("band", band);
    figures.add("f_vmid_mhz", cell.ring[band].value(cell.taps.vmid) / 1e6);
    figures.print();
    return 0;
}

int run_calibrate(const CommandLine& line)
{
    const auto cell = read_characterisation_file(line.positional(0));
    const int divide = int(line.integer("n", divide_low, divide_high));

    auto model = make_logic_model(cell);
    const auto start = cold_start(*model, divide);
    if (!start.locked)
        throw MeasureError("no lock within " + std::to_string(cold_timeout_s * 1e6) + " us at N = " +
                           std::to_string(divide));

    Figures figures;
    figures.add("band", start.band);
    figures.add("code", start.code);
    figures.add("vlock_v", operating_point(cell, divide, start.band, start.code).vlock);
    figures.add("lock_time_us", start.lock_time * 1e6);
    figures.print();
    return 0;
}

int run_cold(const CommandLine& line)
{
    const auto cell = read_characterisation_file(line.positional(0));
    const int divide = int(line.integer("n", divide_low, divide_high));
    const std::string path = line.text("trace");
    std::ofstream trace(path);
    if (!trace)
        throw MeasureError("cannot write " + path);

    auto model = make_logic_model(cell);
    const double start = model->time();
    enable_logic(*model, divide);

    trace << "# time_s state sel band code vctrl_v vset_v fvco_hz lock\n";
    double lock_at = -1.0;
    char row[200];
    while (model->time() - start < cold_timeout_s) {
        const unsigned status = read_status(*model);
        const auto pins = model->pins();
        std::snprintf(row, sizeof row, "%.6e %u %d %d %d %.5f %.5f %.6e %d\n", model->time() - start,
                      reg::state.get(status), pins.sel, pins.band, pins.trim, model->vctrl(), model->vset(),
                      model->vco_frequency(), pins.lock ? 1 : 0);
        trace << row;
        if (pins.lock && lock_at < 0.0)
            lock_at = model->time();
        if (lock_at >= 0.0 && model->time() - lock_at > 2e-6)
            break;
    }
    if (!trace)
        throw MeasureError("cannot write " + path);

    Figures figures;
    figures.add("lock_flag_us", lock_at < 0.0 ? cold_timeout_s * 1e6 : (lock_at - start) * 1e6);
    figures.print();
    return 0;
}

// ---------------------------------------------------------------------------
// noise
// ---------------------------------------------------------------------------

int run_noise(const CommandLine& line)
{
    const auto cell = read_characterisation_file(line.positional(0));
    require_jitter_records(cell, jitter_low_hz, jitter_high_hz);
    const int divide = int(line.integer("n", divide_low, divide_high));
    const std::string path = line.text("out");

    auto model = make_logic_model(cell);
    const auto start = cold_start(*model, divide);
    if (!start.locked)
        throw MeasureError("no lock within " + std::to_string(cold_timeout_s * 1e6) + " us at N = " +
                           std::to_string(divide));
    const auto loop = loop_parameters(cell, divide, operating_point(cell, divide, start.band, start.code));
    const auto conditions = noise_conditions(cell);
    const auto jitter = integrate_jitter(cell, loop);

    std::ofstream table(path);
    if (!table)
        throw MeasureError("cannot write " + path);
    table << "# offset_hz";
    for (const char* name : source_names)
        table << " " << name << "_dbc";
    table << " total_dbc\n";

    // 30 points a decade over the integration band
    const int points = int(std::round(30 * std::log10(jitter_high_hz / jitter_low_hz))) + 1;
    char cell_text[40];
    for (int k = 0; k < points; ++k) {
        const double f = jitter_low_hz * std::pow(jitter_high_hz / jitter_low_hz, double(k) / (points - 1));
        const auto noise = output_phase_noise(cell, conditions, loop, f);
        double total = 0.0;
        std::snprintf(cell_text, sizeof cell_text, "%.6e", f);
        table << cell_text;
        for (double density : noise) {
            std::snprintf(cell_text, sizeof cell_text, " %.3f", phase_noise_dbc(density));
            table << cell_text;
            total += density;
        }
        std::snprintf(cell_text, sizeof cell_text, " %.3f\n", phase_noise_dbc(total));
        table << cell_text;
    }
    if (!table)
        throw MeasureError("cannot write " + path);

    Figures figures;
    figures.add("band", start.band);
    figures.add("code", start.code);
    figures.add("jitter_ps", jitter.total_s * 1e12);
    for (int source = 0; source < source_count; ++source)
        figures.add(std::string("jitter_") + source_names[source] + "_ps", jitter.source_s[source] * 1e12);
    figures.print();
    return 0;
}

// ---------------------------------------------------------------------------
// step
// ---------------------------------------------------------------------------

int run_step(const CommandLine& line)
{
    const auto cell = read_characterisation_file(line.positional(0));
    const int divide    = int(line.integer("n", divide_low, divide_high));
    const int band      = int(line.integer("band", 0, band_count - 1));
    const int code      = int(line.integer("code", 0, code_count - 1));
    const double vctrl  = line.number("vctrl");
    const double f_open = line.number("f-open");
    const double step   = line.number("step");
    const long cycles   = line.integer("cycles", 2, 1000000);
    const std::string path = line.text("series");
    if (!(f_open > 0.0))
        throw MeasureError("--f-open must be positive");
    if (!(std::fabs(step) < 0.4 / cell.fref))
        throw MeasureError("--step must be shorter than 0.4 reference periods");
    program_pulse_swallow(divide, 4);

    LoopModel model(cell, std::make_unique<ManualController>(closed_loop_pins(divide, band, code)));
    model.preset(vctrl);
    const double ring_at_preset = cell.ring[band].value(model.vset());
    model.set_ring_table(1.0, f_open - ring_at_preset);

    const double first_reference = 0.5 / cell.fref;
    model.align_divider(first_reference + step, f_open);
    model.run_cycles(cycles + 1);

    const auto phase = measure_phase(model.reference_edges(), model.divider_edges());
    std::ofstream series(path);
    if (!series)
        throw MeasureError("cannot write " + path);
    long written = 0;
    char row[80];
    for (const auto& cycle : phase.cycles) {
        if (written == cycles)
            break;
        if (!cycle.paired)
            throw MeasureError("reference edge at " + std::to_string(cycle.reference_time) +
                               " s has no divider edge within half a period");
        std::snprintf(row, sizeof row, "%.9e %.6e\n", cycle.reference_time - first_reference, cycle.error);
        series << row;
        ++written;
    }
    if (!series || written != cycles)
        throw MeasureError("cannot write " + path);

    Figures figures;
    figures.add("cycles", double(written));
    figures.add("final_error_s", phase.cycles[written - 1].error);
    figures.print();
    return 0;
}

// ---------------------------------------------------------------------------
// handoff
// ---------------------------------------------------------------------------

// Held pins until the first reference edge, the closed loop from it on, as
// the logic leaves ACQUIRE's first cycle. A start code drives the pump for
// the first pairs, and the code takes over on the reference edge after the
// last of them.
class HandoffController : public Controller {
public:
    HandoffController(const ControlPins& held, const ControlPins& closed, int start_code, long start_cycles)
        : pins_(held), closed_(closed), start_code_(start_code), start_cycles_(start_cycles)
    {
    }

    void clock(bool level) override
    {
        if (!level)
            return;
        ++edges_;
        if (edges_ == 1) {
            pins_ = closed_;
            if (start_cycles_ > 0)
                pins_.trim = start_code_;
        } else if (edges_ == start_cycles_ + 2) {
            pins_.trim = closed_.trim;
        }
    }
    void        mon8(bool) override {}
    void        reset(bool) override {}
    void        drive_bus(bool, unsigned, unsigned) override {}
    unsigned    read_data() const override { return 0; }
    ControlPins pins() const override { return pins_; }

private:
    ControlPins pins_;
    ControlPins closed_;
    int         start_code_;
    long        start_cycles_;
    long        edges_ = 0;
};

int source_select(const std::string& name)
{
    const char* const names[] = {"vctrl", "vacc_lo", "vmid", "vacc_hi", "vtrim_lo", "vtrim_hi"};
    for (int select = 0; select < 6; ++select)
        if (name == names[select])
            return select;
    throw MeasureError("--tap must be one of vctrl, vacc_lo, vmid, vacc_hi, vtrim_lo, vtrim_hi, got '" + name + "'");
}

int run_handoff(const CommandLine& line)
{
    const auto cell = read_characterisation_file(line.positional(0));
    const int divide   = int(line.integer("n", divide_low, divide_high));
    const int band     = int(line.integer("band", 0, band_count - 1));
    const int code     = int(line.integer("code", 0, code_count - 1));
    const double vctrl = line.number("vctrl");
    const int tap      = source_select(line.text("tap"));
    const long cycles  = line.integer("cycles", 2, 1000000);
    const std::string path = line.text("series");
    program_pulse_swallow(divide, 4);
    if (line.has("start-code") != line.has("start-cycles"))
        throw MeasureError("--start-code and --start-cycles go together");
    const int start_code = line.has("start-code") ? int(line.integer("start-code", 0, code_count - 1)) : code;
    const long start_cycles = line.has("start-cycles") ? line.integer("start-cycles", 1, 1000000) : 0;

    // held: hold and div_rst high, the filter kept, vset on the tap
    const ControlPins closed = closed_loop_pins(divide, band, code);
    ControlPins held = closed;
    held.hold    = true;
    held.div_rst = true;
    held.sel     = tap;

    LoopModel model(cell, std::make_unique<HandoffController>(held, closed, start_code, start_cycles));
    model.preset(vctrl);
    const double vset_held = model.vset();
    model.run_cycles(1);
    const double handoff = model.time();
    model.reset_vctrl_range();
    if (line.has("first-divider")) {
        const double first = line.number("first-divider");
        if (!(first > 0.0 && first < 2.0 / cell.fref))
            throw MeasureError("--first-divider must lie within two reference periods of hold falling");
        model.align_divider(handoff + first, model.vco_frequency());
    }

    // The PFD stays held for any lag of hold behind rst, on top of the pins'
    // own delay.
    const double hold_delay = line.has("hold-delay") ? line.number("hold-delay") : 0.0;
    if (!(hold_delay >= 0.0 && hold_delay < 1.0 / cell.fref))
        throw MeasureError("--hold-delay must lie within a reference period");
    if (hold_delay > 0.0) {
        model.hold_pfd(true);
        model.run_for(hold_delay);
        model.hold_pfd(false);
    }
    model.run_cycles(cycles + 1);

    const auto phase = measure_phase(model.reference_edges(), model.divider_edges());
    std::ofstream series(path);
    if (!series)
        throw MeasureError("cannot write " + path);
    long written = 0;
    double last_error = 0.0;
    char row[80];
    for (const auto& cycle : phase.cycles) {
        if (written == cycles)
            break;
        if (cycle.reference_time <= handoff + 0.5 / cell.fref || !cycle.paired)
            continue;
        std::snprintf(row, sizeof row, "%.9e %.6e\n", cycle.reference_time - handoff, cycle.error);
        series << row;
        last_error = cycle.error;
        ++written;
    }
    if (!series || written == 0)
        throw MeasureError("cannot write " + path);

    // distance of vctrl outside the span from its released to its settled level
    const double settled = model.filter().v1;
    const double low     = std::min(vctrl, settled);
    const double high    = std::max(vctrl, settled);
    const double excursion = std::max({0.0, model.vctrl_high() - high, low - model.vctrl_low()});

    Figures figures;
    figures.add("cycles", double(written));
    figures.add("vset_held_v", vset_held);
    figures.add("final_error_s", last_error);
    figures.add("vctrl_excursion_mv", excursion * 1e3);
    // the model's lock point, where the band's curve gives N times fref, and
    // the level that C1 reached at the end of the run
    figures.add("vlock_v", cell.ring[band].inverse(divide * cell.fref));
    figures.add("vctrl_settled_v", settled);
    figures.print();
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fputs(usage_text, stderr);
        return 1;
    }
    const std::string command = argv[1];
    const std::vector<std::string> arguments(argv + 2, argv + argc);

    try {
        if (command == "figures")
            return run_figures(model_command(arguments, {"seed"}, {"loop-only"}));
        if (command == "search")
            return run_search(model_command(arguments, {"n"}));
        if (command == "calibrate")
            return run_calibrate(model_command(arguments, {"n"}));
        if (command == "cold")
            return run_cold(model_command(arguments, {"n", "trace"}));
        if (command == "noise")
            return run_noise(model_command(arguments, {"n", "out"}));
        if (command == "hold")
            return run_hold(arguments);
        if (command == "step")
            return run_step(model_command(arguments, {"n", "band", "code", "vctrl", "f-open", "step", "cycles",
                                                      "series"}));
        if (command == "handoff")
            return run_handoff(model_command(arguments, {"n", "band", "code", "vctrl", "tap", "first-divider",
                                                         "hold-delay", "start-code", "start-cycles", "cycles",
                                                         "series"}));
        std::fprintf(stderr, "pllmodel: unknown command '%s'\n%s", command.c_str(), usage_text);
        return 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pllmodel: %s\n", error.what());
        return 1;
    }
}
