// ---------------------------------------------------------------------------
// test_tie.cpp    time-interval error and tone amplitude
// ---------------------------------------------------------------------------
#include "harness.hpp"
#include "test_paths.hpp"
#include "tool_run.hpp"

#include "tie.hpp"

#include <cmath>
#include <vector>

using namespace pll;

namespace {

constexpr double pi          = 3.14159265358979323846;
constexpr double vco_period  = 1.0 / 700e6;
constexpr double ripple_hz   = 20e6;

std::vector<double> regular_edges(double first, double period, int count)
{
    std::vector<double> edges;
    for (int k = 0; k < count; ++k)
        edges.push_back(first + k * period);
    return edges;
}

std::string case_file(const std::string& name) { return test_paths().cases + "/" + name; }

harness::ToolRun run_tie(const std::vector<std::string>& arguments)
{
    std::vector<std::string> all = {"tie"};
    all.insert(all.end(), arguments.begin(), arguments.end());
    return harness::run_tool(test_paths().pllmeas, all, test_paths().scratch + "/tie");
}

}  // namespace

// -- Library -----------------------------------------------------------------

TEST(tie_of_phase_modulation)
{
    // A cosine centred on the record is orthogonal to the fitted line, so the
    // residual keeps its full swing: 35 edges a period reach +1 and -0.996.
    const int count = 351;
    auto edges = regular_edges(2e-9, vco_period, count);
    for (int k = 0; k < count; ++k)
        edges[k] += 7e-12 * std::cos(2 * pi * ripple_hz * (k - (count - 1) / 2) * vco_period);
    const auto result = time_interval_error(edges);
    CHECK(result.edges == count);
    CHECK_NEAR(result.tie_pp, 14e-12, 0.02 * 14e-12);
    CHECK_NEAR(result.tie_rms, 7e-12 / std::sqrt(2.0), 0.02 * 7e-12);
    CHECK_NEAR(result.period, vco_period, 1e-16);
}

TEST(tie_removes_frequency_offset)
{
    const auto result = time_interval_error(regular_edges(1.234e-6, 1.0 / 693.1e6, 300));
    CHECK_NEAR(result.frequency, 693.1e6, 1.0);
    CHECK_NEAR(result.first, 1.234e-6, 1e-15);
    CHECK(result.tie_pp < 1e-16);
}

TEST(tie_signs_and_extremes)
{
    // k^2 - 4 is orthogonal to both terms of the fit, so it is the residual itself
    const std::vector<double> bowl = {5, 0, -3, -4, -3, 0, 5};
    for (double sign : {1.0, -1.0}) {
        auto edges = regular_edges(10e-9, vco_period, 7);
        for (size_t k = 0; k < edges.size(); ++k)
            edges[k] += sign * bowl[k] * 1e-12;
        const auto result = time_interval_error(edges);
        CHECK_NEAR(result.tie_pp, 9e-12, 1e-17);
        CHECK_NEAR(result.tie_max, sign > 0 ? 5e-12 : 4e-12, 1e-17);
        CHECK_NEAR(result.tie_min, sign > 0 ? -4e-12 : -5e-12, 1e-17);
        CHECK_NEAR(result.tie[0], sign * 5e-12, 1e-17);
        CHECK_NEAR(result.tie[3], sign * -4e-12, 1e-17);
        CHECK_NEAR(result.period, vco_period, 1e-18);
    }
}

TEST(tie_rejects_missed_edge_and_too_few)
{
    auto edges = regular_edges(0.0, vco_period, 40);
    edges.erase(edges.begin() + 20);
    CHECK_THROWS(time_interval_error(edges), "missed or extra edge");
    CHECK_THROWS(time_interval_error({1e-9, 2e-9}), "too few edges");
    CHECK_THROWS(time_interval_error(regular_edges(0.0, vco_period, 20), 21), "need at least 21");
    CHECK_THROWS(time_interval_error({1e-9, 3e-9, 2e-9, 4e-9}), "do not advance");
}

TEST(tone_amplitude_under_drift_and_carrier)
{
    // 3 mV at 20 MHz on a level drifting by 2 mV/us, with 20 mV at 700 MHz on top
    std::vector<double> time, value, quiet;
    for (int k = 0; k <= 60000; ++k) {
        const double t = k * 10e-12;
        const double rest = 0.6 + 2e3 * t + 20e-3 * std::sin(2 * pi * 700e6 * t);
        time.push_back(t);
        value.push_back(rest + 3e-3 * std::sin(2 * pi * ripple_hz * t + 0.4));
        quiet.push_back(rest);
    }
    const auto result = tone_amplitude(time, value, ripple_hz, 55e-9, 600e-9);
    CHECK(result.periods == 10);
    CHECK_NEAR(result.stop - result.start, 500e-9, 1e-15);
    CHECK_NEAR(result.amplitude, 3e-3, 0.01 * 3e-3);
    CHECK_NEAR(result.phase, 0.4, 0.01);
    // the carrier alone correlates with t by 12 a / (w L^2), 0.22 mV/us here
    CHECK_NEAR(result.slope, 2e3, 250.0);

    CHECK(tone_amplitude(time, quiet, ripple_hz, 55e-9, 600e-9).amplitude < 0.03e-3);
    CHECK_THROWS(tone_amplitude(time, value, ripple_hz, 100e-9, 140e-9), "no whole period");
}

// -- pllmeas tie -------------------------------------------------------------

TEST(cli_tie_of_phase_modulation)
{
    const auto run = run_tie({case_file("tie_pm.txt"), "v(clk_out)", "--vth", "0.6"});
    CHECK(run.status == 0);
    CHECK(run.unreadable_lines == 0);
    CHECK_NEAR(run.figure("edges"), 141, 0);
    CHECK_NEAR(run.figure("tie_pp_s"), 20e-12, 0.02 * 20e-12);
    CHECK_NEAR(run.figure("period_s"), vco_period, 1e-16);
}

TEST(cli_tie_of_frequency_offset)
{
    const auto run = run_tie({case_file("tie_offset.txt"), "v(clk_out)", "--vth", "0.6"});
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("freq_hz"), 703.5e6, 1.0);
    CHECK(run.figure("tie_pp_s") < 0.01e-12);
}

TEST(cli_tie_window_and_minimum)
{
    const auto run = run_tie({case_file("tie_pm.txt"), "v(clk_out)", "--vth", "0.6", "--from", "50e-9",
                              "--min-edges", "100"});
    CHECK(run.status == 0);
    CHECK(run.figure("edges") < 141);
    CHECK_FAILS(run_tie({case_file("tie_pm.txt"), "v(clk_out)", "--vth", "0.6", "--from", "150e-9",
                         "--min-edges", "100"}),
                "need at least 100");
}

TEST(cli_tie_failures)
{
    CHECK_FAILS(run_tie({case_file("tie_few.txt"), "v(clk_out)", "--vth", "0.6"}), "too few edges");
    CHECK_FAILS(run_tie({case_file("tie_missing.txt"), "v(clk_out)", "--vth", "0.6"}), "cannot open");
    CHECK_FAILS(run_tie({case_file("tie_garbled.txt"), "v(clk_out)", "--vth", "0.6"}), "cannot read 'O.000000e+00'");
    CHECK_FAILS(run_tie({case_file("tie_pm.txt"), "v(clk_out)"}), "vth");
}
