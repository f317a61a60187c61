// ---------------------------------------------------------------------------
// test_noise.cpp    phase noise transfers and integrated jitter
// ---------------------------------------------------------------------------
#include "harness.hpp"
#include "test_paths.hpp"
#include "tool_run.hpp"

#include "characterisation.hpp"
#include "jitter.hpp"
#include "loop_analysis.hpp"
#include "noise.hpp"

#include <fstream>
#include <sstream>
#include <unistd.h>

using namespace pll;

namespace {

constexpr double pi        = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

std::string synthetic_file() { return test_paths().cases + "/char_synthetic.txt"; }

std::string scratch(const std::string& name)
{
    return test_paths().scratch + "/" + std::to_string(getpid()) + "_noise_" + name;
}

harness::ToolRun run_pllmodel(const std::vector<std::string>& arguments)
{
    return harness::run_tool(test_paths().pllmodel, arguments, scratch("model"));
}

// Flat density over 1 kHz to 100 MHz, enough points for the reader's check
NoiseSpectrum flat(double density)
{
    std::vector<double> offsets, values;
    for (int k = 0; k <= 25; ++k) {
        offsets.push_back(std::pow(10.0, 3 + k / 5.0));
        values.push_back(density);
    }
    return NoiseSpectrum(offsets, values);
}

// Second-order type-II loop: C2 = 0, no regulator, no delay, so that
// H(s) = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
LoopParameters second_order_loop(double natural_hz, double zeta, double divide)
{
    const double wn = 2 * pi * natural_hz;
    LoopParameters loop;
    loop.divide    = divide;
    loop.kvco      = 1e9;
    loop.c1_f      = 100e-12;
    loop.c2_f      = 0.0;
    loop.tau_reg   = 0.0;
    loop.delay     = 0.0;
    loop.pump_gain = wn * wn * divide * loop.c1_f / loop.kvco;
    loop.r_ohm     = 2 * zeta / (wn * loop.c1_f);
    return loop;
}

// Loop of the synthetic corner at N = 14 in band 3, code 3
LoopParameters synthetic_loop(const Characterisation& cell)
{
    return loop_parameters(cell, 14, operating_point(cell, 14, 3, 3));
}

std::string text_without(const std::string& prefix, const std::string& extra = "")
{
    std::istringstream lines(harness::read_text(synthetic_file()));
    std::string text;
    for (std::string line; std::getline(lines, line);)
        if (line.rfind(prefix, 0) != 0)
            text += line + "\n";
    return text + extra;
}

}  // namespace

// ---------------------------------------------------------------------------
// Known loops
// ---------------------------------------------------------------------------

TEST(noise_white_input_gives_loop_noise_bandwidth)
{
    // white reference through N H(f): integral N^2 S0 B_L, B_L = wn (1 + 4 zeta^2) / (8 zeta)
    const auto cell = read_characterisation_file(synthetic_file());
    const double natural = 0.5e6, zeta = 0.7, divide = 14;
    const auto loop = second_order_loop(natural, zeta, divide);
    const double wn = 2 * pi * natural;

    const double bandwidth = wn * (1 + 4 * zeta * zeta) / (8 * zeta);
    const double below     = jitter_low_hz;
    const double above     = std::pow(2 * zeta * wn, 2) / (4 * pi * pi * jitter_high_hz);
    const double s0        = 2 * std::pow(10.0, reference_noise_dbc / 10);
    const double expected  = std::sqrt(divide * divide * s0 * (bandwidth - below - above)) /
                             (2 * pi * divide * cell.fref);

    const auto jitter = integrate_jitter(cell, loop);
    CHECK_NEAR(jitter.source_s[reference_source], expected, 0.01 * expected);
}

TEST(noise_white_vco_input_through_high_pass)
{
    // white v_n at the VCO input: integral (Kvco v_n)^2 (pi^2 / (2 zeta wn) - 1 / f_high)
    auto cell = read_characterisation_file(synthetic_file());
    const double natural = 0.5e6, zeta = 0.7, divide = 14, volts = 20e-9;
    const auto loop = second_order_loop(natural, zeta, divide);
    const double wn = 2 * pi * natural;
    cell.vset_noise = flat(volts);

    const double variance = std::pow(loop.kvco * volts, 2) * (pi * pi / (2 * zeta * wn) - 1 / jitter_high_hz);
    const double expected = std::sqrt(variance) / (2 * pi * divide * cell.fref);
    const auto jitter = integrate_jitter(cell, loop);
    CHECK_NEAR(jitter.source_s[regulator_source], expected, 0.01 * expected);

    // with C2 = 0 the resistor takes the same path with 4 k T R in place of v_n^2
    const double resistor = std::sqrt(4 * boltzmann * (cell.temperature_c + 273.15) * loop.r_ohm);
    CHECK_NEAR(jitter.source_s[resistor_source] / jitter.source_s[regulator_source], resistor / volts,
               1e-9 * resistor / volts);
}

TEST(noise_resistor_divider_and_temperature)
{
    LoopParameters loop;
    loop.r_ohm = 5e3;
    loop.c1_f  = 200e-12;
    loop.c2_f  = 2e-12;
    const double share = 200.0 / 202.0;
    const double pole  = 1 / (2 * pi * 5e3 * 200e-12 * 2e-12 / 202e-12);
    CHECK_NEAR(std::abs(resistor_to_control(loop, 1.0)), share, 1e-9);
    CHECK_NEAR(std::abs(resistor_to_control(loop, pole)), share / std::sqrt(2.0), 1e-9);

    // 4 k T R in kelvin: 105 C against 27 C
    auto cell = read_characterisation_file(synthetic_file());
    const auto synthetic = synthetic_loop(cell);
    cell.temperature_c = 27;
    const auto cool = output_phase_noise(cell, noise_conditions(cell), synthetic, 1e6);
    cell.temperature_c = 105;
    const auto hot = output_phase_noise(cell, noise_conditions(cell), synthetic, 1e6);
    CHECK_NEAR(hot[resistor_source] / cool[resistor_source], 378.15 / 300.15, 1e-9);
    CHECK_NEAR(hot[ring_source] / cool[ring_source], 1.0, 1e-12);
}

// ---------------------------------------------------------------------------
// Paths of the sources
// ---------------------------------------------------------------------------

TEST(noise_ring_high_pass_and_reference_low_pass)
{
    auto cell = read_characterisation_file(synthetic_file());
    const auto loop = synthetic_loop(cell);
    const double level = 1e-12;
    cell.ring_noise      = flat(level);
    cell.ring_carrier_hz = 14 * cell.fref;
    const auto conditions = noise_conditions(cell);
    const double reference = 2 * std::pow(10.0, reference_noise_dbc / 10);

    // inside the 2 MHz loop the ring is suppressed and the reference passes N times
    const auto low = output_phase_noise(cell, conditions, loop, 20e3);
    CHECK(low[ring_source] < 1e-3 * level);
    CHECK_NEAR(low[reference_source] / (196 * reference), 1.0, 0.02);

    // far outside it the ring passes and the reference is suppressed
    const auto high = output_phase_noise(cell, conditions, loop, 20e6);
    CHECK_NEAR(high[ring_source] / level, 1.0, 0.1);
    CHECK(high[reference_source] < 0.05 * 196 * reference);

    // the regulator follows the ring, the pump and floor the reference
    const double open = std::pow(loop.kvco / 20e3 * cell.vset_noise.value(20e3), 2);
    CHECK(low[regulator_source] < 1e-3 * open);
    CHECK(low[pump_source] / high[pump_source] > 20);
    CHECK(low[floor_source] / high[floor_source] > 20);
}

TEST(noise_ring_scales_with_square_of_carrier)
{
    auto cell = read_characterisation_file(synthetic_file());
    const auto loop = synthetic_loop(cell);
    const double output = 14 * cell.fref;

    cell.ring_carrier_hz = output;
    const auto same = output_phase_noise(cell, noise_conditions(cell), loop, 3e6);
    cell.ring_carrier_hz = output / 2;
    const auto half = output_phase_noise(cell, noise_conditions(cell), loop, 3e6);
    CHECK_NEAR(half[ring_source] / same[ring_source], 4.0, 1e-9);
    CHECK_NEAR(half[floor_source] / same[floor_source], 1.0, 1e-12);
}

TEST(noise_phase_density_is_twice_l)
{
    CHECK_NEAR(phase_noise_dbc(2e-15), -150.0, 1e-9);

    // in band the reference reads -150 + 20 lg N and the floor its predicted level
    const auto cell = read_characterisation_file(synthetic_file());
    const auto loop = synthetic_loop(cell);
    const auto noise = output_phase_noise(cell, noise_conditions(cell), loop, 10e3);
    CHECK_NEAR(phase_noise_dbc(noise[reference_source]), -150.0 + 20 * std::log10(14.0), 0.1);
    const double floor = floor_predicted_dbc(l1hz_dbc(cell.sigma_total()), 14, cell.fref);
    CHECK_NEAR(phase_noise_dbc(noise[floor_source]), floor, 0.1);
}

TEST(noise_pump_weighted_by_on_time)
{
    auto cell = read_characterisation_file(synthetic_file());
    const auto loop = synthetic_loop(cell);
    const double amps = 3e-12;
    cell.pump_noise = flat(amps);
    const auto base = output_phase_noise(cell, noise_conditions(cell), loop, 10e3);

    // referred to the input by Kpd = pump_gain / 2 pi, passed N times in band
    const double kpd = loop.pump_gain / (2 * pi);
    const double expected = 196 * amps * amps * cell.pfd_reset * cell.fref / (kpd * kpd);
    CHECK_NEAR(base[pump_source] / expected, 1.0, 0.02);

    cell.pfd_reset *= 2;
    const auto doubled = output_phase_noise(cell, noise_conditions(cell), loop, 10e3);
    CHECK_NEAR(doubled[pump_source] / base[pump_source], 2.0, 1e-9);
}

TEST(noise_spectrum_interpolates_in_log)
{
    const NoiseSpectrum spectrum({1e3, 1e5}, {1e-10, 1e-14});
    CHECK_NEAR(spectrum.value(1e4) / 1e-12, 1.0, 1e-9);
    CHECK_NEAR(spectrum.value(1e2) / 1e-10, 1.0, 1e-12);
    CHECK_NEAR(spectrum.value(1e7) / 1e-14, 1.0, 1e-12);
    CHECK_THROWS(NoiseSpectrum({1e3, 1e3}, {1.0, 2.0}), "two points");
}

// ---------------------------------------------------------------------------
// pllmodel
// ---------------------------------------------------------------------------

TEST(noise_figures_take_worst_divide)
{
    const auto run = run_pllmodel({"figures", synthetic_file()});
    CHECK(run.status == 0);

    double worst = 0.0, least = 1e9;
    for (int divide = 12; divide <= 16; ++divide) {
        const double value = run.figure("jitter_n" + std::to_string(divide) + "_ps");
        worst = std::max(worst, value);
        least = std::min(least, value);
    }
    CHECK(worst > least);
    CHECK(run.figure("jitter_n12_ps") < worst && run.figure("jitter_n16_ps") < worst);
    CHECK_NEAR(run.figure("jitter_rms_ps"), worst, 1e-5 * worst);

    double power = 0.0;
    for (const char* name : source_names) {
        const double share = run.figure(std::string("jitter_") + name + "_ps");
        CHECK(share > 0.0);
        power += share * share;
    }
    CHECK_NEAR(std::sqrt(power), worst, 1e-4 * worst);
    CHECK(worst > 1.0 && worst < 20.0);
}

TEST(noise_table_by_source)
{
    const std::string table = scratch("table.txt");
    const auto run = run_pllmodel({"noise", synthetic_file(), "--n", "14", "--out", table});
    CHECK(run.status == 0);

    std::istringstream lines(harness::read_text(table));
    std::string line;
    long rows = 0;
    double first = 0.0, last = 0.0;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        double offset, total = 0.0, value;
        std::vector<double> levels;
        CHECK(bool(fields >> offset));
        while (fields >> value)
            levels.push_back(value);
        CHECK(levels.size() == source_count + 1);
        if (levels.size() != source_count + 1)
            break;
        for (int source = 0; source < source_count; ++source)
            total += std::pow(10.0, levels[source] / 10);
        CHECK_NEAR(10 * std::log10(total), levels.back(), 0.01);
        first = rows == 0 ? offset : first;
        last  = offset;
        ++rows;
    }
    CHECK(rows > 100);
    CHECK_NEAR(first, jitter_low_hz, 1e-3);
    CHECK_NEAR(last, jitter_high_hz, 1.0);

    const auto figures = run_pllmodel({"figures", synthetic_file()});
    CHECK_NEAR(run.figure("jitter_ps"), figures.figure("jitter_n14_ps"), 1e-4);
}

TEST(noise_records_missing_or_garbled_fail)
{
    std::ofstream(scratch("no_temperature.txt")) << text_without("temperature");
    CHECK_FAILS(run_pllmodel({"figures", scratch("no_temperature.txt")}), "missing record 'temperature'");
    CHECK_FAILS(run_pllmodel({"noise", scratch("no_temperature.txt"), "--n", "14", "--out", scratch("t.txt")}),
                "missing record 'temperature'");

    for (const std::string record : {"ring_noise", "vset_noise", "pump_noise"}) {
        std::ofstream(scratch("no_" + record + ".txt")) << text_without(record);
        CHECK_FAILS(run_pllmodel({"figures", scratch("no_" + record + ".txt")}), "missing " + record + " records");
    }

    std::ofstream(scratch("garbled.txt")) << harness::read_text(synthetic_file()) << "vset_noise 1.5e5 8.2e-O9\n";
    CHECK_FAILS(run_pllmodel({"figures", scratch("garbled.txt")}), "cannot read '8.2e-O9'");
    CHECK_FAILS(run_pllmodel({"noise", scratch("garbled.txt"), "--n", "14", "--out", scratch("t.txt")}),
                "cannot read '8.2e-O9'");

    std::ofstream(scratch("two_carriers.txt")) << harness::read_text(synthetic_file())
                                               << "ring_noise 8e8 2e5 1e-12\n";
    CHECK_FAILS(run_pllmodel({"figures", scratch("two_carriers.txt")}), "differs from the first");

    std::ofstream(scratch("short_field.txt")) << harness::read_text(synthetic_file()) << "pump_noise 2e5\n";
    CHECK_FAILS(run_pllmodel({"figures", scratch("short_field.txt")}), "'pump_noise' takes 2 values");

    // calibration alone still reads a file written before the noise records
    const auto calibrate = run_pllmodel({"calibrate", scratch("no_temperature.txt"), "--n", "14"});
    CHECK(calibrate.status == 0);
}
