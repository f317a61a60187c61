// ---------------------------------------------------------------------------
// test_hold.cpp    loop gain after a temperature swing
// ---------------------------------------------------------------------------
#include "harness.hpp"
#include "test_paths.hpp"

#include "characterisation.hpp"
#include "hold.hpp"

#include <cmath>

using namespace pll;

namespace {

constexpr double pi = 3.14159265358979323846;

// Synthetic corner with a flat pump, straight rings, no C2 and no regulator lag.
Characterisation straight_cell(double pump_amps, double kvco, double v_700)
{
    Characterisation cell = read_characterisation_file(test_paths().cases + "/char_synthetic.txt");
    cell.c2_f = 0.0;
    cell.regulator_tau = 0.0;
    for (int code = 0; code < code_count; ++code) {
        cell.pump_gain[code]  = pump_amps;
        cell.pump_wide[code]  = pump_amps;
        cell.pump_break[code] = 0.0;
    }
    for (int band = 0; band < band_count; ++band) {
        std::vector<double> vset, hz;
        for (double away : {-0.3, -0.15, 0.0, 0.15, 0.3}) {
            vset.push_back(v_700 + away);
            hz.push_back(700e6 + away * kvco);
        }
        cell.ring[band] = RingBand(band, vset, hz);
    }
    return cell;
}

// Crossover and phase margin of Icp Kvco (1 + s R C1) / (N C1 s^2) with half a period of delay.
void closed_form(const Characterisation& cell, double pump_amps, double kvco, int divide, double& crossover_hz,
                 double& margin_deg)
{
    const double a = pump_amps * kvco / (divide * cell.c1_f);
    const double t = cell.r_ohm * cell.c1_f;
    const double w2 = 0.5 * (a * a * t * t + std::sqrt(std::pow(a * t, 4) + 4 * a * a));
    const double w = std::sqrt(w2);
    crossover_hz = w / (2 * pi);
    margin_deg = (std::atan(w * t) - w * 0.5 / cell.fref) * 180.0 / pi;
}

}  // namespace

// ---------------------------------------------------------------------------
// hold after a swing
// ---------------------------------------------------------------------------
TEST(hold_same_end_keeps_the_loop)
{
    const auto cell = straight_cell(30e-6, 1.5e9, 0.6);
    const auto figures = hold_after_swing(cell, cell, 14, 3, 4);
    CHECK_NEAR(figures.after.crossover_hz, figures.before.crossover_hz, 1.0);
    CHECK_NEAR(figures.after.phase_margin_deg, figures.before.phase_margin_deg, 1e-9);
    CHECK_NEAR(figures.vlock_run, figures.vlock_cal, 1e-12);
}

TEST(hold_matches_the_closed_form_at_both_ends)
{
    // the run end has twice the Kvco and 1.5 times the pump, and runs 50 mV higher
    const auto cal = straight_cell(30e-6, 1.0e9, 0.60);
    const auto run = straight_cell(45e-6, 2.0e9, 0.65);
    const int divide = 12;
    const auto figures = hold_after_swing(cal, run, divide, 2, 5);

    double crossover = 0.0, margin = 0.0;
    closed_form(cal, 30e-6, 1.0e9, divide, crossover, margin);
    CHECK_NEAR(figures.before.crossover_hz, crossover, 1e-6 * crossover);
    CHECK_NEAR(figures.before.phase_margin_deg, margin, 1e-6);
    CHECK(figures.before.crossover_hz > 1.0e6 && figures.before.crossover_hz < 3.0e6);

    closed_form(run, 45e-6, 2.0e9, divide, crossover, margin);
    CHECK_NEAR(figures.after.crossover_hz, crossover, 1e-6 * crossover);
    CHECK_NEAR(figures.after.phase_margin_deg, margin, 1e-6);

    // 600 MHz lies 100 MHz below 700 MHz
    CHECK_NEAR(figures.vlock_cal, 0.60 - 0.1, 1e-9);
    CHECK_NEAR(figures.vlock_run, 0.65 - 0.05, 1e-9);
    CHECK(figures.band == 2 && figures.code == 5);
}

TEST(hold_swapped_ends_swap_the_figures)
{
    const auto cold = straight_cell(25e-6, 2.2e9, 0.50);
    const auto hot  = straight_cell(40e-6, 1.4e9, 0.70);
    const auto forward  = hold_after_swing(cold, hot, 16, 4, 3);
    const auto backward = hold_after_swing(hot, cold, 16, 4, 3);
    CHECK_NEAR(forward.after.crossover_hz, backward.before.crossover_hz, 1.0);
    CHECK_NEAR(forward.before.crossover_hz, backward.after.crossover_hz, 1.0);
    CHECK(std::fabs(forward.after.crossover_hz - forward.before.crossover_hz) > 1e4);
}

// ---------------------------------------------------------------------------
// command line
// ---------------------------------------------------------------------------
TEST(hold_command_rejects_bad_arguments)
{
    const std::string file = test_paths().cases + "/char_synthetic.txt";
    CHECK_THROWS(run_hold({file, "--n", "12"}), "two characterisation files");
    CHECK_THROWS(run_hold({file, file, "--n", "12", "--band", "3"}), "go together");
    CHECK_THROWS(run_hold({file, file, "--n", "11", "--band", "3", "--code", "2"}), "--n must be");
    CHECK_THROWS(run_hold({file, file, "--n", "12", "--speed", "3"}), "unknown option");
    CHECK_THROWS(run_hold({file, test_paths().cases + "/no_such_file.txt", "--n", "12"}), "no_such_file");
    CHECK_THROWS(run_hold({file, test_paths().cases + "/garbled.txt", "--n", "12"}), "garbled");
}
