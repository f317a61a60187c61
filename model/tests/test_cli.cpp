// ---------------------------------------------------------------------------
// test_cli.cpp    pllmeas end to end on tests/cases
// ---------------------------------------------------------------------------
#include "harness.hpp"
#include "test_paths.hpp"
#include "tool_run.hpp"

#include <fstream>

namespace {

std::string case_file(const std::string& name) { return test_paths().cases + "/" + name; }
std::string scratch_file(const std::string& name) { return test_paths().scratch + "/" + name; }

harness::ToolRun run_pllmeas(const std::vector<std::string>& arguments)
{
    return harness::run_tool(test_paths().pllmeas, arguments, scratch_file("pllmeas"));
}

const std::string reference = "v(ref)";
const std::string divider   = "v(xdut.div)";

}  // namespace

// -- Waveform subcommands ----------------------------------------------------

TEST(cli_freq_of_vco_file)
{
    const auto run = run_pllmeas({"freq", case_file("vco.txt"), "V(XDUT.CLK_LOC)", "--vth", "0.6"});
    CHECK(run.status == 0);
    CHECK(run.unreadable_lines == 0);
    CHECK(run.error_text.empty());
    CHECK_NEAR(run.figure("freq_hz"), 700e6, 700.0);
    CHECK_NEAR(run.figure("period_s"), 1.0 / 700e6, 1e-15);
    CHECK_NEAR(run.figure("cycles"), 19, 0);
}

TEST(cli_freq_in_window)
{
    const auto run = run_pllmeas({"freq", case_file("lock.txt"), reference, "--vth", "0.6",
                                  "--from", "100e-9", "--to", "300e-9"});
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("freq_hz"), 50e6, 1.0);
    CHECK_NEAR(run.figure("cycles"), 9, 0);
}

TEST(cli_edges_rising_and_falling)
{
    const auto rising = run_pllmeas({"edges", case_file("lock.txt"), reference, "--vth", "0.6"});
    CHECK(rising.status == 0);
    CHECK(rising.count("edge") == 30);
    CHECK_NEAR(rising.figures.begin()->second, 15e-9, 1e-15);

    const auto falling = run_pllmeas({"edges", case_file("lock.txt"), reference, "--vth", "0.6", "--falling"});
    CHECK(falling.status == 0);
    CHECK(falling.count("edge") == 30);
    CHECK_NEAR(falling.figures.begin()->second, 25e-9, 1e-15);

    const auto window = run_pllmeas({"edges", case_file("lock.txt"), reference, "--vth", "0.6",
                                     "--from", "100e-9", "--to", "200e-9"});
    CHECK(window.count("edge") == 5);
    CHECK_NEAR(window.figures.begin()->second, 115e-9, 1e-15);
}

TEST(cli_phase_of_lock_file)
{
    const auto run = run_pllmeas({"phase", case_file("lock.txt"), reference, divider,
                                  "--vth", "0.6", "--vth-div", "0.5"});
    CHECK(run.status == 0);
    CHECK(run.unreadable_lines == 0);
    CHECK_NEAR(run.figure("pairs"), 30, 0);
    CHECK_NEAR(run.figure("lock_cycles"), 23, 0);
    CHECK_NEAR(run.figure("settled"), 1, 0);
    CHECK_NEAR(run.figure("settle_time_s"), 155e-9, 1e-15);
    CHECK_NEAR(run.figure("final_error_s"), 5e-12, 1e-14);
    CHECK_NEAR(run.figure("peak_error_s"), 1e-9, 1e-14);
}

TEST(cli_phase_tolerance_and_start)
{
    const auto tight = run_pllmeas({"phase", case_file("lock.txt"), reference, divider,
                                    "--vth", "0.6", "--vth-div", "0.5", "--tol", "50e-12"});
    CHECK_NEAR(tight.figure("lock_cycles"), 19, 0);
    CHECK_NEAR(tight.figure("settle_time_s"), 235e-9, 1e-15);

    const auto late = run_pllmeas({"phase", case_file("lock.txt"), reference, divider,
                                   "--vth", "0.6", "--vth-div", "0.5", "--from", "300e-9"});
    CHECK_NEAR(late.figure("pairs"), 15, 0);
    CHECK_NEAR(late.figure("lock_cycles"), 15, 0);
    CHECK_NEAR(late.figure("peak_error_s"), 10e-12, 1e-14);
}

TEST(cli_phase_divider_threshold)
{
    // 0.6 V on the 1.0 V divider swing crosses 10 ps late on its 100 ps ramp
    const auto run = run_pllmeas({"phase", case_file("lock.txt"), reference, divider, "--vth", "0.6"});
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("final_error_s"), 15e-12, 1e-14);
}

TEST(cli_phase_sign_follows_order)
{
    const auto run = run_pllmeas({"phase", case_file("lock.txt"), divider, reference,
                                  "--vth", "0.5", "--vth-div", "0.6"});
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("final_error_s"), -5e-12, 1e-14);
    CHECK_NEAR(run.figure("peak_error_s"), -1e-9, 1e-14);
}

TEST(cli_phase_unsettled)
{
    const auto run = run_pllmeas({"phase", case_file("lock.txt"), reference, divider,
                                  "--vth", "0.6", "--vth-div", "0.5", "--tol", "1e-12"});
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("lock_cycles"), 0, 0);
    CHECK_NEAR(run.figure("settled"), 0, 0);
    CHECK(run.count("settle_time_s") == 0);
}

TEST(cli_phase_series_file)
{
    const std::string series = scratch_file("series.txt");
    const auto run = run_pllmeas({"phase", case_file("lock.txt"), reference, divider,
                                  "--vth", "0.6", "--vth-div", "0.5", "--series", series});
    CHECK(run.status == 0);

    std::ifstream file(series);
    std::vector<std::pair<double, double>> rows;
    double time = 0.0, error = 0.0;
    while (file >> time >> error)
        rows.emplace_back(time, error);
    CHECK(rows.size() == 30);
    if (rows.size() == 30) {
        CHECK_NEAR(rows.front().first, 15e-9, 1e-15);
        CHECK_NEAR(rows.front().second, 1e-9, 1e-14);
        CHECK_NEAR(rows[1].second, -700e-12, 1e-14);
    }
}

// -- Table and arithmetic subcommands ----------------------------------------

TEST(cli_bands)
{
    const auto run = run_pllmeas({"bands", case_file("bands.txt")});
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("cover_low_mhz"), 520, 1e-6);
    CHECK_NEAR(run.figure("cover_high_mhz"), 1260, 1e-6);
    CHECK_NEAR(run.figure("overlap_pct"), 100.0 * 50.0 / 210.0, 1e-6);
    CHECK_NEAR(run.figure("kvco_max_ghz_v"), 1.2, 1e-9);
    CHECK_NEAR(run.figure("kvco_min_ghz_v"), 0.6, 1e-9);

    const auto gap = run_pllmeas({"bands", case_file("bands_gap.txt")});
    CHECK(gap.status == 0);
    CHECK_NEAR(gap.figure("cover_low_mhz"), 800, 1e-6);
    CHECK_NEAR(gap.figure("cover_high_mhz"), 1000, 1e-6);
    CHECK_NEAR(gap.figure("overlap_pct"), -100.0 * 40.0 / 110.0, 1e-6);
    CHECK_NEAR(gap.figure("kvco_max_ghz_v"), 200.0 / 400.0, 1e-9);
    CHECK_NEAR(gap.figure("kvco_min_ghz_v"), 100.0 / 300.0, 1e-9);
}

TEST(cli_program)
{
    const auto run = run_pllmeas({"program", "14", "--modulus", "4"});
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("m"), 3, 0);
    CHECK_NEAR(run.figure("a"), 2, 0);

    const auto large = run_pllmeas({"program", "2110", "--modulus", "32"});
    CHECK_NEAR(large.figure("m"), 65, 0);
    CHECK_NEAR(large.figure("a"), 30, 0);

    CHECK_FAILS(run_pllmeas({"program", "11", "--modulus", "4"}), "A = 3 exceeds M = 2");
    CHECK_FAILS(run_pllmeas({"program", "14.5", "--modulus", "4"}), "as an integer");
}

TEST(cli_trim)
{
    const double difference = 14e6 / std::pow(1.25, 4);
    const auto run = run_pllmeas({"trim", "--dfreq", harness::describe(difference), "--n", "14", "--g", "1e6"});
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("code"), 4, 0);
    CHECK_NEAR(run.figure("ratio_error_pct"), 0.0, 1e-6);
}

TEST(cli_l1hz)
{
    const auto run = run_pllmeas({"l1hz", "--n", "16", "--fref", "50e6", "--sigma", "3e-12", "--sigma", "4e-12"});
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("sigma_fs"), 5000.0, 1e-3);
    CHECK_NEAR(run.figure("l1hz_dbc"), -224.0364 + 20.0 * std::log10(5.0), 1e-3);
    CHECK_NEAR(run.figure("floor_predicted_dbc"), -224.0364 + 20.0 * std::log10(5.0) + 24.0824 + 76.9897, 1e-3);
}

// -- Failures ----------------------------------------------------------------

TEST(cli_garbled_file_fails)
{
    CHECK_FAILS(run_pllmeas({"freq", case_file("garbled.txt"), reference, "--vth", "0.6"}), "garbled.txt:5:");
    CHECK_FAILS(run_pllmeas({"phase", case_file("garbled.txt"), reference, divider, "--vth", "0.6"}),
                "cannot read '1.2000O000e+00'");
}

TEST(cli_bad_input_fails)
{
    const std::string lock = case_file("lock.txt");
    CHECK_FAILS(run_pllmeas({"freq", case_file("absent.txt"), reference, "--vth", "0.6"}), "cannot open file");
    CHECK_FAILS(run_pllmeas({"freq", lock, "v(div)", "--vth", "0.6"}), "no column named 'v(div)'");
    CHECK_FAILS(run_pllmeas({"freq", lock, reference, "--vth", "0.6", "--from", "590e-9"}), "too few edges");
    CHECK_FAILS(run_pllmeas({"edges", lock, reference, "--vth", "5"}), "no rising crossing");
    CHECK_FAILS(run_pllmeas({"phase", lock, reference, divider, "--vth", "0.6", "--from", "580e-9"}),
                "too few reference edges");
    CHECK_FAILS(run_pllmeas({"freq", lock, reference}), "--vth is required");
    CHECK_FAILS(run_pllmeas({"freq", lock, reference, "--vth", "0.6V"}), "cannot read '0.6V'");
    CHECK_FAILS(run_pllmeas({"freq", lock, reference, "--vth", "0.6", "--rising"}), "unknown option --rising");
    CHECK_FAILS(run_pllmeas({"freq", lock, "--vth", "0.6"}), "expected 2 arguments");
    CHECK_FAILS(run_pllmeas({"period", lock}), "unknown subcommand");
    CHECK_FAILS(run_pllmeas({"bands", case_file("garbled.txt")}), "garbled.txt:");
    CHECK_FAILS(run_pllmeas({"l1hz", "--n", "16", "--fref", "50e6"}), "--sigma is required");
}
