// ---------------------------------------------------------------------------
// test_model_cli.cpp    pllmodel end to end on the synthetic corner
// ---------------------------------------------------------------------------
#include "harness.hpp"
#include "test_paths.hpp"
#include "tool_run.hpp"

#include "characterisation.hpp"
#include "scenarios.hpp"

#include <fstream>
#include <random>
#include <sstream>
#include <unistd.h>

using namespace pll;

namespace {

// Scratch names carry the process id, since two test runs can share the folder.
std::string scratch(const std::string& name)
{
    return test_paths().scratch + "/" + std::to_string(getpid()) + "_" + name;
}
std::string synthetic_file() { return test_paths().cases + "/char_synthetic.txt"; }

harness::ToolRun run_pllmodel(const std::vector<std::string>& arguments)
{
    return harness::run_tool(test_paths().pllmodel, arguments, scratch("model"));
}

const harness::ToolRun& synthetic_figures()
{
    static const harness::ToolRun run = run_pllmodel({"figures", synthetic_file()});
    return run;
}

}  // namespace

// ---------------------------------------------------------------------------
// figures
// ---------------------------------------------------------------------------

TEST(model_figures_complete)
{
    const auto& run = synthetic_figures();
    CHECK(run.status == 0);
    CHECK(run.unreadable_lines == 0);
    for (const char* name : {"bw_min_mhz", "bw_max_mhz", "pm_min_deg", "bw3db_max_mhz", "lock_time_us",
                             "monitor_error_counts", "monitor_missed", "floor_simulated_dbc",
                             "floor_predicted_dbc", "g_recentred"})
        CHECK(!std::isnan(run.figure(name)));
    for (int divide = 12; divide <= 16; ++divide)
        for (const std::string stem : {"band", "code", "ideal_code", "bw", "pm", "lock_time"}) {
            const std::string unit = stem == "bw" ? "_mhz" : stem == "pm" ? "_deg" : stem == "lock_time" ? "_us" : "";
            CHECK(!std::isnan(run.figure(stem + "_n" + std::to_string(divide) + unit)));
        }
}

TEST(model_figures_of_synthetic_corner)
{
    const auto& run = synthetic_figures();

    // bands whose vmid frequency lies nearest 8N, lock points near vmid
    CHECK_NEAR(run.figure("band_n12"), 1, 0);
    CHECK_NEAR(run.figure("band_n14"), 3, 0);
    for (int divide = 12; divide <= 16; ++divide) {
        const std::string tag = "_n" + std::to_string(divide);
        CHECK(std::fabs(run.figure("vlock" + tag + "_v") - 0.6) < 0.05);
        CHECK(std::fabs(run.figure("code" + tag) - run.figure("ideal_code" + tag)) < 1.5);
        CHECK(run.figure("locked" + tag) == 1);
    }

    // the worst is picked from unequal values
    double low = 1e9, high = 0.0;
    for (int divide = 12; divide <= 16; ++divide) {
        low  = std::min(low, run.figure("bw_n" + std::to_string(divide) + "_mhz"));
        high = std::max(high, run.figure("bw_n" + std::to_string(divide) + "_mhz"));
    }
    CHECK(high > low);
    CHECK_NEAR(run.figure("bw_min_mhz"), low, 1e-5);
    CHECK_NEAR(run.figure("bw_max_mhz"), high, 1e-5);
    CHECK(run.figure("bw3db_max_mhz") > run.figure("bw_max_mhz"));

    CHECK(run.figure("lock_time_us") > 5 && run.figure("lock_time_us") < 20);
    CHECK(run.figure("monitor_error_counts") <= 2);
    CHECK_NEAR(run.figure("monitor_missed"), 0, 0);
    CHECK_NEAR(run.figure("floor_simulated_dbc"), run.figure("floor_predicted_dbc"), 1.0);
}

TEST(model_floor_follows_sigma)
{
    // twice the jitter raises the in-band floor by 6 dB
    auto cell = read_characterisation_file(synthetic_file());
    const auto base = noise_floor(cell, 16, 4, 4, 2.5e6, 7);
    for (auto& entry : cell.sigma)
        entry.second *= 2;
    const auto doubled = noise_floor(cell, 16, 4, 4, 2.5e6, 7);
    CHECK_NEAR(doubled.predicted_dbc - base.predicted_dbc, 6.02, 0.01);
    CHECK_NEAR(doubled.simulated_dbc - base.simulated_dbc, 6.02, 0.3);
    CHECK_NEAR(base.simulated_dbc, base.predicted_dbc, 1.0);
}

TEST(periodogram_of_white_noise_and_tone)
{
    std::mt19937_64 random(3);
    std::normal_distribution<double> normal(0.0, 2.0);
    std::vector<double> noise(65536);
    for (auto& value : noise)
        value = normal(random);
    const auto density = periodogram(noise, 1e6);
    double sum = 0.0;
    for (size_t k = 1; k + 1 < density.size(); ++k)
        sum += density[k];
    CHECK_NEAR(sum / double(density.size() - 2), 2 * 4.0 / 1e6, 0.03 * 8e-6);

    // a tone of amplitude 1 on a bin, its power spread over three bins by the window
    std::vector<double> tone(4096);
    for (size_t k = 0; k < tone.size(); ++k)
        tone[k] = std::cos(2 * 3.14159265358979323846 * 64.0 * double(k) / 4096.0);
    const auto line = periodogram(tone, 4096.0);
    CHECK_NEAR(line[63] + line[64] + line[65], 0.5, 0.01);
}

TEST(model_seed_changes_floor_only_slightly)
{
    const auto other = run_pllmodel({"figures", synthetic_file(), "--seed", "99"});
    CHECK(other.status == 0);
    CHECK(other.figure("floor_simulated_dbc") != synthetic_figures().figure("floor_simulated_dbc"));
    CHECK_NEAR(other.figure("floor_simulated_dbc"), synthetic_figures().figure("floor_simulated_dbc"), 1.0);
    CHECK_NEAR(other.figure("bw_max_mhz"), synthetic_figures().figure("bw_max_mhz"), 0);
}

// ---------------------------------------------------------------------------
// calibrate, cold and step
// ---------------------------------------------------------------------------

TEST(model_calibrate_picks_logic_band)
{
    const auto run = run_pllmodel({"calibrate", synthetic_file(), "--n", "16"});
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("band"), synthetic_figures().figure("band_n16"), 0);
    CHECK_NEAR(run.figure("code"), synthetic_figures().figure("code_n16"), 0);
    CHECK_NEAR(run.figure("vlock_v"), 0.6 + (800.0 / 770.0 - 1) / 2.2, 1e-4);
    CHECK_NEAR(run.figure("lock_time_us"), synthetic_figures().figure("lock_time_n16_us"), 1e-3);
}

TEST(model_cold_trace)
{
    const auto run = run_pllmodel({"cold", synthetic_file(), "--n", "13", "--trace", scratch("cold.txt")});
    CHECK(run.status == 0);
    std::istringstream lines(harness::read_text(scratch("cold.txt")));
    std::string line;
    long rows = 0, locked_rows = 0;
    double last_frequency = 0.0;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        double time, state, sel, band, code, vctrl, vset, frequency, lock;
        CHECK(bool(fields >> time >> state >> sel >> band >> code >> vctrl >> vset >> frequency >> lock));
        ++rows;
        locked_rows += lock > 0.5;
        last_frequency = frequency;
    }
    CHECK(rows > 500);
    CHECK(locked_rows > 50);
    CHECK_NEAR(last_frequency, 13 * 50e6, 0.001 * 650e6);
}

TEST(model_step_series)
{
    const std::string series = scratch("step.txt");
    const auto run = run_pllmodel({"step", synthetic_file(), "--n", "16", "--band", "4", "--code", "4",
                                   "--vctrl", "0.6177", "--f-open", "800e6", "--step", "1e-9", "--cycles", "80",
                                   "--series", series});
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("cycles"), 80, 0);

    std::istringstream lines(harness::read_text(series));
    std::vector<double> times, errors;
    double t, e;
    while (lines >> t >> e) {
        times.push_back(t);
        errors.push_back(e);
    }
    CHECK(errors.size() == 80);
    CHECK_NEAR(times.front(), 0.0, 1e-15);
    CHECK_NEAR(times[1], 20e-9, 1e-15);
    CHECK_NEAR(errors.front(), 1e-9, 2e-12);
    CHECK(errors[3] < 0.8e-9);                 // correction has the right sign
    CHECK(std::fabs(errors.back()) < 100e-12);

    // the same step from the other side
    const auto negative = run_pllmodel({"step", synthetic_file(), "--n", "16", "--band", "4", "--code", "4",
                                        "--vctrl", "0.6177", "--f-open", "800e6", "--step", "-1e-9",
                                        "--cycles", "5", "--series", series});
    CHECK(negative.status == 0);
    std::istringstream other(harness::read_text(series));
    other >> t >> e;
    CHECK_NEAR(e, -1e-9, 2e-12);
}

// ---------------------------------------------------------------------------
// bad input
// ---------------------------------------------------------------------------

TEST(model_bad_input_fails)
{
    CHECK_FAILS(run_pllmodel({"figures", scratch("absent_char.txt")}), "cannot open");
    CHECK_FAILS(run_pllmodel({"calibrate", synthetic_file()}), "--n is required");
    CHECK_FAILS(run_pllmodel({"calibrate", synthetic_file(), "--n", "17"}), "from 12 to 16");
    CHECK_FAILS(run_pllmodel({"figures", synthetic_file(), "--speed", "2"}), "unknown option --speed");
    CHECK_FAILS(run_pllmodel({"wobble", synthetic_file()}), "unknown command");
    CHECK_FAILS(run_pllmodel({"step", synthetic_file(), "--n", "16", "--band", "4", "--code", "4",
                              "--vctrl", "0.6x", "--f-open", "800e6", "--step", "1e-9", "--cycles", "5",
                              "--series", scratch("s.txt")}),
                "cannot read '0.6x'");

    // garbled and incomplete characterisation files
    const std::string text = harness::read_text(synthetic_file());
    std::ofstream(scratch("char_garbled.txt")) << text << "filter r_ohm 49OO\n";
    CHECK_FAILS(run_pllmodel({"figures", scratch("char_garbled.txt")}), "cannot read '49OO'");

    std::string partial;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("regulator", 0) != 0)
            partial += line + "\n";
    std::ofstream(scratch("char_partial.txt")) << partial;
    CHECK_FAILS(run_pllmodel({"figures", scratch("char_partial.txt")}), "missing regulator points");
}
