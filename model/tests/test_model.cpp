// ---------------------------------------------------------------------------
// test_model.cpp    loop model tests with known answers
// ---------------------------------------------------------------------------
#include "harness.hpp"
#include "test_paths.hpp"

#include "characterisation.hpp"
#include "controller.hpp"
#include "loop_analysis.hpp"
#include "loop_model.hpp"
#include "phase.hpp"
#include "scenarios.hpp"

#include <fstream>
#include <sstream>

using namespace pll;

namespace {

constexpr double pi = 3.14159265358979323846;

std::string synthetic_text()
{
    std::ifstream file(test_paths().cases + "/char_synthetic.txt");
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

Characterisation synthetic()
{
    std::istringstream input(synthetic_text());
    return read_characterisation(input, "char_synthetic.txt");
}

// Text with every line for which keep() is false left out, and extra lines added.
Characterisation edited(const std::function<bool(const std::string&)>& keep, const std::string& extra = "")
{
    std::istringstream lines(synthetic_text());
    std::string text, line;
    while (std::getline(lines, line))
        if (keep(line))
            text += line + "\n";
    std::istringstream input(text + extra);
    return read_characterisation(input, "edited.txt");
}

bool starts(const std::string& line, const std::string& prefix) { return line.rfind(prefix, 0) == 0; }

// Linear loop: flat pump, gain scale 1, no reset, offset, regulator or C2.
Characterisation linear_cell(double pump_amps, double kvco, double c2)
{
    Characterisation cell = edited([](const std::string& line) {
        return !starts(line, "pfd") && !starts(line, "regulator") &&
               !starts(line, "filter   c2_f");
    },
        "pfd reset_s 0\npfd offset_s 0\nregulator 0 1\nregulator 1e-9 1\nfilter c2_f " + std::to_string(c2) + "\n");
    for (int code = 0; code < code_count; ++code) {
        cell.pump_up[code]   = LinearCurve({0.0, 1.2}, {pump_amps, pump_amps});
        cell.pump_down[code] = LinearCurve({0.0, 1.2}, {pump_amps, pump_amps});
        cell.pump_gain[code]  = pump_amps;
        cell.pump_wide[code]  = pump_amps;
        cell.pump_break[code] = 0.0;
    }
    for (int band = 0; band < band_count; ++band)
        cell.ring[band] = RingBand(band, {0.3, 0.45, 0.6, 0.75, 0.9},
                                   {700e6 - 0.3 * kvco, 700e6 - 0.15 * kvco, 700e6, 700e6 + 0.15 * kvco,
                                    700e6 + 0.3 * kvco});
    return cell;
}

ControlPins closed_pins(int divide)
{
    ControlPins pins;
    pins.pd = false;
    pins.hold = false;
    pins.pre = false;
    pins.sel = 0;
    pins.band = 3;
    pins.trim = 0;
    pins.m = divide / 4;
    pins.a = divide % 4;
    pins.div_rst = false;
    return pins;
}

}  // namespace

// ---------------------------------------------------------------------------
// Characterisation file
// ---------------------------------------------------------------------------

TEST(char_synthetic_reads)
{
    const auto cell = synthetic();
    CHECK(cell.corner == "synthetic");
    CHECK_NEAR(cell.fref, 50e6, 0);
    CHECK_NEAR(cell.taps.vtrim_hi, 0.66, 1e-12);
    CHECK_NEAR(cell.ring[7].value(0.6), 1000e6, 1.0);
    CHECK_NEAR(cell.ring[7].slope(0.63), 2.2e9, 1e3);
    CHECK_NEAR(cell.ring[0].inverse(600e6), 0.6 + (600.0 / 540.0 - 1) / 2.2, 1e-9);
    CHECK_NEAR(cell.pump_up[3].value(0.7), 12e-6 * 1.953125, 1e-12);
    CHECK_NEAR(cell.pump_gain[0], 12.72e-6, 1e-12);
    CHECK_NEAR(cell.pump_wide[0], 11.28e-6, 1e-12);
    CHECK_NEAR(cell.pump_break[7], 150e-12, 1e-18);
    CHECK_NEAR(cell.r_ohm, 4900, 0);
    CHECK_NEAR(cell.regulator_tau, 4e-9, 0.05e-9);
    CHECK_NEAR(cell.sigma_total(), std::sqrt(578e-15 * 578e-15 + 6573e-15 * 6573e-15 + 300e-15 * 300e-15), 1e-18);
}

TEST(char_missing_record_fails)
{
    CHECK_THROWS(edited([](const std::string& l) { return !starts(l, "pump_gain 5"); }), "pump_gain record of code 5");
    CHECK_THROWS(edited([](const std::string& l) { return !starts(l, "pump_wide 2"); }), "pump_wide record of code 2");
    CHECK_THROWS(edited([](const std::string& l) { return !starts(l, "filter   c1_f"); }), "filter c1_f");
    CHECK_THROWS(edited([](const std::string& l) { return !starts(l, "ring     6"); }), "band 6");
    CHECK_THROWS(edited([](const std::string& l) { return !starts(l, "gain_vctrl"); }), "record 'gain_vctrl'");
    CHECK_THROWS(edited([](const std::string& l) { return !starts(l, "tap      vclamp"); }), "edited.txt: missing");
}

TEST(char_garbled_record_fails)
{
    const auto all = [](const std::string&) { return true; };
    CHECK_THROWS(edited(all, "pump 2 0.6 1.2O-5 1.2e-5\n"), "cannot read '1.2O-5'");
    CHECK_THROWS(edited(all, "filter r_ohm 49OO\n"), "cannot read '49OO'");
    CHECK_THROWS(edited(all, "ring 8 0.6 7e8\n"), "not a band");
    CHECK_THROWS(edited(all, "pump_gian 2 1e-5\n"), "unknown record 'pump_gian'");
    CHECK_THROWS(edited(all, "tap vhigh 0.9\n"), "unknown tap 'vhigh'");
    CHECK_THROWS(edited(all, "filter r_ohm\n"), "takes 2 values");
    CHECK_THROWS(edited(all, "filter r_ohm 5000\n"), "record 'filter r_ohm' given twice");
    CHECK_THROWS(edited(all, "pump_gain 3 2e-5\n"), "given twice");
    CHECK_THROWS(edited(all, "pump_wide 3 2e-5 1e-10\n"), "given twice");
    CHECK_THROWS(edited(all, "pump_wide 3 2e-5\n"), "takes 3 values");
    CHECK_THROWS(edited(all, "pump_wide 3 2e-5 -1e-10\n"), "break must lie");

    // the message names the line
    std::istringstream lines(synthetic_text());
    long count = 0;
    for (std::string line; std::getline(lines, line);)
        ++count;
    CHECK_THROWS(edited(all, "vdd 1.2x\n"), "edited.txt:" + std::to_string(count + 1) + ":");
}

TEST(char_falling_ring_fails)
{
    CHECK_THROWS(edited([](const std::string&) { return true; }, "ring 2 0.95 1e8\n"), "does not rise");
}

TEST(char_file_missing_fails)
{
    CHECK_THROWS(read_characterisation_file(test_paths().scratch + "/no_such_char.txt"), "cannot open");
}

TEST(step_response_area_of_exponential)
{
    std::vector<double> time, fraction;
    for (int k = 0; k <= 4000; ++k) {
        time.push_back(k * 0.1e-9);
        fraction.push_back(1 - std::exp(-k * 0.1e-9 / 25e-9));
    }
    CHECK_NEAR(step_response_area(time, fraction), 25e-9, 0.01e-9);

    // a pure delay of 3 ns gives 3 ns
    CHECK_NEAR(step_response_area({0, 3e-9, 3.000001e-9, 10e-9}, {0, 0, 1, 1}), 3e-9, 1e-14);
}

TEST(monotone_curve_keeps_order_and_extrapolates)
{
    const MonotoneCurve curve({0.3, 0.5, 0.6, 0.9}, {1.0, 2.0, 2.05, 4.0});
    double previous = curve.value(0.3);
    for (double v = 0.301; v < 0.9; v += 0.001) {
        CHECK(curve.value(v) >= previous);
        previous = curve.value(v);
    }
    CHECK_NEAR(curve.value(1.0), 4.0 + 0.1 * curve.slope(0.9), 1e-12);
    CHECK_NEAR(curve.value(0.2), 1.0 - 0.1 * (2.0 - 1.0) / 0.2, 1e-12);
    CHECK_NEAR(curve.inverse(2.0), 0.5, 1e-9);
}

// ---------------------------------------------------------------------------
// Filter
// ---------------------------------------------------------------------------

TEST(filter_step_without_c2)
{
    LoopFilter filter{4900, 304e-12, 0.0};
    filter.advance(20e-6, 100e-9);
    CHECK_NEAR(filter.v2, 20e-6 * 4900 + 20e-6 * 100e-9 / 304e-12, 1e-12);
    CHECK_NEAR(filter.v1, 20e-6 * 100e-9 / 304e-12, 1e-12);
}

TEST(filter_step_against_integration)
{
    // fourth-order Runge-Kutta of the two node equations on a fine grid
    const double r = 4900, c1 = 304e-12, c2 = 2.3e-12, current = 25e-6;
    double v1 = 0.1, v2 = 0.3;
    const double dt = 1e-12;
    auto derivative = [&](double a, double b, double& da, double& db) {
        const double through_r = (b - a) / r;
        da = through_r / c1;
        db = (current - through_r) / c2;
    };
    for (int k = 0; k < 40000; ++k) {
        double k1a, k1b, k2a, k2b, k3a, k3b, k4a, k4b;
        derivative(v1, v2, k1a, k1b);
        derivative(v1 + dt / 2 * k1a, v2 + dt / 2 * k1b, k2a, k2b);
        derivative(v1 + dt / 2 * k2a, v2 + dt / 2 * k2b, k3a, k3b);
        derivative(v1 + dt * k3a, v2 + dt * k3b, k4a, k4b);
        v1 += dt / 6 * (k1a + 2 * k2a + 2 * k3a + k4a);
        v2 += dt / 6 * (k1b + 2 * k2b + 2 * k3b + k4b);
    }

    LoopFilter whole{r, c1, c2, 0.1, 0.3};
    whole.advance(current, 40e-9);
    CHECK_NEAR(whole.v2, v2, 1e-9);
    CHECK_NEAR(whole.v1, v1, 1e-9);

    LoopFilter pieces{r, c1, c2, 0.1, 0.3};
    for (int k = 0; k < 7; ++k)
        pieces.advance(current, 40e-9 / 7);
    CHECK_NEAR(pieces.v2, whole.v2, 1e-12);

    // discharged the other way the charge leaves
    LoopFilter negative{r, c1, c2, 0.5, 0.5};
    negative.advance(-current, 1e-6);
    CHECK_NEAR(c1 * negative.v1 + c2 * negative.v2, (c1 + c2) * 0.5 - current * 1e-6, 1e-18);
}

// ---------------------------------------------------------------------------
// Loop analysis
// ---------------------------------------------------------------------------

TEST(second_order_crossover_and_margin)
{
    LoopParameters loop;
    loop.pump_gain = 30e-6;
    loop.kvco      = 1.5e9;
    loop.divide    = 14;
    loop.r_ohm     = 4900;
    loop.c1_f      = 304e-12;

    // |G| = K sqrt(1 + (w R C1)^2) / w^2 = 1 with K = Ip Kvco / (N C1)
    const double k = loop.pump_gain * loop.kvco / (loop.divide * loop.c1_f);
    const double rc = loop.r_ohm * loop.c1_f;
    const double w2 = 0.5 * (k * k * rc * rc + std::sqrt(std::pow(k * rc, 4) + 4 * k * k));
    const double wc = std::sqrt(w2);

    const auto figures = analyse_loop(loop);
    CHECK_NEAR(figures.crossover_hz, wc / (2 * pi), 1.0);
    CHECK_NEAR(figures.phase_margin_deg, std::atan(wc * rc) * 180 / pi, 1e-6);

    // half the delay of a reference period takes w Td
    loop.delay = 10e-9;
    const auto delayed = analyse_loop(loop);
    CHECK_NEAR(delayed.crossover_hz, wc / (2 * pi), 1.0);
    CHECK_NEAR(delayed.phase_margin_deg, (std::atan(wc * rc) - wc * 10e-9) * 180 / pi, 1e-6);

    // -3 dB of the closed loop lies above the crossover
    CHECK(figures.closed_3db_hz > figures.crossover_hz);
    const auto g = open_loop_gain(loop, delayed.closed_3db_hz);
    CHECK_NEAR(std::abs(g / (1.0 + g)), 1 / std::sqrt(2.0), 1e-6);
}

TEST(ideal_code_hits_target)
{
    const auto cell = synthetic();
    const double code = ideal_code(cell, 16, 5, 1.94e6);
    const auto point = operating_point(cell, 16, 5, code);
    CHECK_NEAR(analyse_loop(loop_parameters(cell, 16, point)).crossover_hz, 1.94e6, 10.0);
    CHECK_NEAR(pump_gain_at(cell, 2.5), 12.72e-6 * std::pow(1.25, 2.5), 1e-12);
    CHECK_NEAR(point.vlock, 0.6 + (800.0 / 840.0 - 1) / 2.2, 1e-9);
    CHECK_NEAR(point.kvco, 840e6 * 2.2, 1e3);
}

// ---------------------------------------------------------------------------
// Event-driven loop
// ---------------------------------------------------------------------------

TEST(step_response_matches_second_order)
{
    // fn = 0.25 MHz and zeta = 0.5, far below the reference
    const int divide = 14;
    const double kvco = 1.5e9, c1 = 300e-12;
    const double wn = 2 * pi * 0.25e6;
    const double pump = wn * wn * divide * c1 / kvco;
    const double zeta = 0.5;
    const double r = 2 * zeta * wn * divide / (pump * kvco);

    auto cell = linear_cell(pump, kvco, 0.0);
    cell.r_ohm = r;
    cell.c1_f  = c1;

    LoopModel model(cell, std::make_unique<ManualController>(closed_pins(divide)));
    const double step = 1e-9;
    model.preset(0.6);
    model.align_divider(0.5 / cell.fref + step, 700e6);
    model.run_cycles(800);

    const auto phase = measure_phase(model.reference_edges(), model.divider_edges());
    const double wd = wn * std::sqrt(1 - zeta * zeta);
    double worst = 0.0;
    for (const auto& cycle : phase.cycles) {
        if (!cycle.paired)
            continue;
        const double t = cycle.reference_time - 0.5 / cell.fref;
        const double expected = step * std::exp(-zeta * wn * t) *
                                (std::cos(wd * t) - zeta / std::sqrt(1 - zeta * zeta) * std::sin(wd * t));
        worst = std::max(worst, std::fabs(cycle.error - expected));
    }
    CHECK(phase.pairs > 790);
    CHECK(worst < 0.04 * step);
}

TEST(mon8_counts_32n_over_256_cycles)
{
    const auto cell = synthetic();
    for (int divide = 12; divide <= 16; ++divide) {
        LoopModel model(cell, std::make_unique<ManualController>(closed_pins(divide)));
        model.hold_pfd(true);
        model.force_vco_frequency(divide * cell.fref);
        model.align_divider(0.37e-9, divide * cell.fref);
        model.run_cycles(3);
        const long before = model.mon8_rising_count();
        model.run_cycles(256);
        CHECK(model.mon8_rising_count() - before == 32 * divide);
    }
}

TEST(divider_edge_every_4m_plus_a_cycles)
{
    const auto cell = synthetic();
    const double frequency = 731e6;
    for (int divide = 12; divide <= 16; ++divide) {
        LoopModel model(cell, std::make_unique<ManualController>(closed_pins(divide)));
        model.hold_pfd(true);
        model.force_vco_frequency(frequency);
        model.run_cycles(50);
        const auto& edges = model.divider_edges();
        CHECK(edges.size() > 40);
        double worst = 0.0;
        for (size_t k = 1; k < edges.size(); ++k)
            worst = std::max(worst, std::fabs(edges[k] - edges[k - 1] - divide / frequency));
        CHECK_NEAR(worst, 0.0, 1e-15);
    }
}

TEST(pump_charges_with_the_error_sign)
{
    // div lagging pumps vctrl up, div leading pumps it down
    const auto cell = synthetic();
    const double beyond = cell.pump_break[0] * cell.pump_gain[0];
    for (double step : {2e-9, -2e-9}) {
        auto pins = closed_pins(14);
        LoopModel model(cell, std::make_unique<ManualController>(pins));
        model.preset(0.6);
        model.force_vco_frequency(700e6);
        model.align_divider(0.5 / cell.fref + step, 700e6);
        model.run_for(25e-9);
        const auto& filter = model.filter();
        const double charge = cell.c1_f * (filter.v1 - 0.6) + cell.c2_f * (filter.v2 - 0.6);
        const double expected = std::copysign(beyond + (std::fabs(step) - cell.pump_break[0]) * cell.pump_wide[0], step);
        CHECK_NEAR(charge, expected, 0.005 * std::fabs(expected));
    }
}

TEST(pump_gain_narrow_before_the_break)
{
    // 100 ps lies inside the 150 ps break, so the narrow gain alone applies
    const auto cell = synthetic();
    for (double step : {100e-12, -100e-12, 1e-9, -1e-9}) {
        auto pins = closed_pins(14);
        LoopModel model(cell, std::make_unique<ManualController>(pins));
        model.preset(0.6);
        model.force_vco_frequency(700e6);
        model.align_divider(0.5 / cell.fref + step, 700e6);
        model.run_for(25e-9);
        const auto& filter = model.filter();
        const double charge = cell.c1_f * (filter.v1 - 0.6) + cell.c2_f * (filter.v2 - 0.6);
        const double size = std::fabs(step);
        const double expected = size < cell.pump_break[0]
            ? size * cell.pump_gain[0]
            : cell.pump_break[0] * cell.pump_gain[0] + (size - cell.pump_break[0]) * cell.pump_wide[0];
        CHECK_NEAR(std::fabs(charge), expected, 0.01 * expected);
        CHECK((charge > 0) == (step > 0));
    }
}

TEST(precharge_follows_its_curve)
{
    const auto cell = synthetic();
    auto pins = closed_pins(14);
    pins.pre  = true;
    pins.hold = true;
    pins.sel  = 2;
    LoopModel model(cell, std::make_unique<ManualController>(pins));
    model.run_for(2e-6);
    CHECK_NEAR(model.vctrl(), 0.6 * (1 - std::exp(-2e-6 / 1.4e-6)), 1e-6);

    // with pre low the filter holds, a later rise carries on along the curve
    auto& controller = static_cast<ManualController&>(model.controller());
    pins.pre = false;
    controller.set_pins(pins);
    model.run_cycles(5);
    model.preset(0.3);
    model.run_for(1e-6);
    CHECK_NEAR(model.vctrl(), 0.3, 1e-12);

    pins.pre = true;
    controller.set_pins(pins);
    model.run_cycles(1);
    const double start = model.time() - cell.precharge.first_reach(0.3);
    model.run_for(0.7e-6);
    CHECK_NEAR(model.vctrl(), cell.precharge.value(model.time() - start), 1e-6);
    CHECK(model.vctrl() > 0.4);
}

TEST(regulator_lags_by_its_step_area)
{
    const auto cell = synthetic();
    auto pins = closed_pins(14);
    pins.hold = true;
    pins.sel  = 1;
    LoopModel model(cell, std::make_unique<ManualController>(pins));
    model.run_for(200e-9);
    const double low = cell.ring[3].value(cell.taps.vacc_lo);
    const double high = cell.ring[3].value(cell.taps.vacc_hi);
    CHECK_NEAR(model.vco_frequency(), low, 1.0);

    pins.sel = 3;
    static_cast<ManualController&>(model.controller()).set_pins(pins);
    model.run_cycles(1);
    model.run_for(cell.regulator_tau);
    CHECK_NEAR(model.vco_frequency(), low + (high - low) * (1 - std::exp(-1.0)), 1e-4 * (high - low));
}

TEST(forced_ring_and_silence)
{
    const auto cell = synthetic();
    LoopModel model(cell, std::make_unique<ManualController>(closed_pins(15)));
    model.preset(0.6);
    model.silence_ring_until(1e-6);
    model.run_for(0.9e-6);
    CHECK(model.mon8_rising_count() == 0);
    CHECK(model.divider_edges().empty());

    model.run_for(0.2e-6);
    CHECK(model.mon8_rising_count() > 0);
    model.force_vco_to_target(1.02);
    model.run_for(50e-9);
    CHECK_NEAR(model.vco_frequency(), 1.02 * 750e6, 1e-3);
    auto charge = [&] { return cell.c1_f * model.filter().v1 + cell.c2_f * model.filter().v2; };
    const double held = charge();
    model.run_for(1e-6);
    CHECK_NEAR(charge(), held, 1e-20);

    model.force_vco_to_target(0.0);
    model.set_ring_table(0.5, 0.0);
    model.run_for(50e-9);
    CHECK_NEAR(model.vco_frequency(), 0.5 * cell.ring[3].value(model.vring_equivalent()), 1e-3);
}

TEST(locked_error_settles_on_static_offset)
{
    // pump mismatch either way, the loop must still settle at offset_s
    for (double mismatch : {1.08, 0.92}) {
        auto cell = synthetic();
        cell.pfd_offset = 20e-12;
        for (int code = 0; code < code_count; ++code)
            cell.pump_up[code] = LinearCurve({0.3, 0.9}, {mismatch * cell.pump_up[code].value(0.6),
                                                          mismatch * cell.pump_up[code].value(0.6)});
        const int divide = 14;
        auto pins = closed_pins(divide);
        pins.trim = 4;
        LoopModel model(cell, std::make_unique<ManualController>(pins));
        const double vlock = cell.ring[3].inverse(divide * cell.fref);
        model.preset(vlock);
        model.align_divider(0.5 / cell.fref, divide * cell.fref);
        model.run_cycles(1500);
        const auto phase = measure_phase(model.reference_edges(), model.divider_edges());
        CHECK_NEAR(phase.cycles[phase.cycles.size() - 2].error, 20e-12, 1e-12);
    }
}

TEST(lock_time_runs_to_the_last_entry)
{
    // critically damped loop with the lock pin high from the start: the error of a
    // 1 ns step undershoots to -135 ps and comes back inside -100 ps at wn t = 2.99
    const int divide = 14;
    const double kvco = 1.5e9, c1 = 300e-12;
    const double wn = 2 * pi * 0.25e6;
    const double pump = wn * wn * divide * c1 / kvco;
    auto cell = linear_cell(pump, kvco, 0.0);
    cell.r_ohm = 2 * 1.0 * wn * divide / (pump * kvco);
    cell.c1_f  = c1;

    auto pins = closed_pins(divide);
    pins.lock = true;
    LoopModel model(cell, std::make_unique<ManualController>(pins));
    model.preset(0.6);
    model.align_divider(0.5 / cell.fref + 1e-9, 700e6);
    const auto start = cold_start(model, divide);

    double x = 3.0;   // (1 - x) exp(-x) = -0.1 near 3
    for (int k = 0; k < 50; ++k)
        x -= ((1 - x) * std::exp(-x) + 0.1) / ((x - 2) * std::exp(-x));
    CHECK(start.locked);
    CHECK(start.left_window);
    CHECK_NEAR(start.flag_time, 30e-9, 1e-12);
    CHECK_NEAR(start.lock_time, 0.5 / cell.fref + x / wn, 0.1e-6);
}
