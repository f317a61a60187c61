// ---------------------------------------------------------------------------
// test_handoff.cpp    pllmodel handoff on the synthetic corner
// ---------------------------------------------------------------------------
#include "harness.hpp"
#include "test_paths.hpp"
#include "tool_run.hpp"

#include <cmath>
#include <sstream>
#include <unistd.h>
#include <vector>

namespace {

std::string scratch(const std::string& name)
{
    return test_paths().scratch + "/" + std::to_string(getpid()) + "_handoff_" + name;
}

harness::ToolRun run_handoff(const std::vector<std::string>& options)
{
    std::vector<std::string> arguments = {"handoff", test_paths().cases + "/char_synthetic.txt",
                                          "--n", "16", "--band", "4", "--code", "4"};
    arguments.insert(arguments.end(), options.begin(), options.end());
    return harness::run_tool(test_paths().pllmodel, arguments, scratch("run"));
}

struct Series {
    std::vector<double> times;
    std::vector<double> errors;
};

Series read_series(const std::string& path)
{
    Series series;
    std::istringstream lines(harness::read_text(path));
    double time, error;
    while (lines >> time >> error) {
        series.times.push_back(time);
        series.errors.push_back(error);
    }
    return series;
}

}  // namespace

// ---------------------------------------------------------------------------
// Acquisition from the precharge
// ---------------------------------------------------------------------------

TEST(handoff_acquires_from_vmid)
{
    const std::string path = scratch("vmid.txt");
    const auto run = run_handoff({"--vctrl", "0.60", "--tap", "vctrl", "--cycles", "400", "--series", path});
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("cycles"), 400, 0);
    CHECK_NEAR(run.figure("vset_held_v"), 0.60, 1e-9);

    const auto series = read_series(path);
    CHECK(series.errors.size() == 400);
    CHECK_NEAR(series.times.front(), 20e-9, 1e-15);
    CHECK_NEAR(series.times[1] - series.times[0], 20e-9, 1e-15);
    CHECK(std::fabs(series.errors.back()) < 100e-12);
}

TEST(handoff_first_divider_sets_the_start_phase)
{
    // the first pair is the next reference edge, 20 ns after hold falls, and
    // the divider edge placed 1 ns after or before it
    const std::string path = scratch("divider.txt");
    CHECK(run_handoff({"--vctrl", "0.60", "--tap", "vctrl", "--first-divider", "21e-9", "--cycles", "5",
                       "--series", path}).status == 0);
    const double late = read_series(path).errors.front();
    CHECK(run_handoff({"--vctrl", "0.60", "--tap", "vctrl", "--first-divider", "19e-9", "--cycles", "5",
                       "--series", path}).status == 0);
    const double early = read_series(path).errors.front();
    CHECK_NEAR(late, 1e-9, 5e-12);   // the up pulse speeds the ring a little before the divider edge
    CHECK_NEAR(early, -1e-9, 1e-12);
}

TEST(handoff_release_ignores_the_handoff_edge)
{
    // The hand-off edge reaches the PFD 1 ps late through its offset shift,
    // before hold falls 225 ps after the edge, so it is never counted. A
    // divider edge 1 ns after hold falls then meets a released PFD alone: its
    // 19 ns down pulse slows the ring, and the next divider edge lags the
    // reference edge by more than 2 ns. A further hold delay changes nothing.
    const std::string path = scratch("ignored.txt");
    CHECK(run_handoff({"--vctrl", "0.60", "--tap", "vctrl", "--first-divider", "1e-9", "--cycles", "3",
                       "--series", path}).status == 0);
    const auto pins_only = read_series(path);
    CHECK(run_handoff({"--vctrl", "0.60", "--tap", "vctrl", "--first-divider", "1e-9", "--hold-delay", "2e-10",
                       "--cycles", "3", "--series", path}).status == 0);
    const auto delayed = read_series(path);
    CHECK(!pins_only.errors.empty() && !delayed.errors.empty());
    CHECK(pins_only.errors.front() > 2e-9);
    CHECK_NEAR(delayed.errors.front(), pins_only.errors.front(), 1e-15);
}

TEST(handoff_release_is_phase_aligned)
{
    // The ring runs at 770 MHz from time 0 and rst falls 225 ps after the
    // edge at 10 ns, at VCO phase 7.873. The retimer samples it on the rising
    // clk_loc edge at 8 and passes it on at 8.5, edge 1 is at 9, and the 15th
    // rising edge from it (phase 23, 29.870 ns) gives the first divider edge,
    // 0.130 ns before the next reference edge at 30 ns.
    const double f = 770e6;
    const double release = f * (10e-9 + 225e-12);
    const double first = (std::floor(release) + 2.0 + 14.0) / f - 30e-9;
    const std::string path = scratch("aligned.txt");
    CHECK(run_handoff({"--vctrl", "0.60", "--tap", "vctrl", "--cycles", "3", "--series", path}).status == 0);
    const auto aligned = read_series(path);
    CHECK(!aligned.errors.empty());
    CHECK_NEAR(aligned.times.front(), 20e-9, 1e-15);
    CHECK_NEAR(aligned.errors.front(), first, 2e-12);
    CHECK_NEAR(first, -0.1299e-9, 1e-12);
}

TEST(handoff_start_code)
{
    // A first pair 2 ns late at start code 0 (12.72 uA narrow, 11.28 uA
    // wide) moves vctrl by 9.04 mV instead of code 4's 22.05 mV, and the
    // slower pairs after it add under 1 mV as C1 charges. With the start code
    // held for one pair, code 4 takes the second pair, which is still nearly
    // 2 ns late, and the excursion comes back just under 22 mV.
    const std::string path = scratch("start.txt");
    auto run = [&](const std::string& cycles) {
        const auto result = run_handoff({"--vctrl", "0.61771", "--tap", "vctrl", "--first-divider", "22e-9",
                                         "--start-code", "0", "--start-cycles", cycles, "--cycles", "400",
                                         "--series", path});
        CHECK(result.status == 0);
        return result.figure("vctrl_excursion_mv");
    };
    const double whole = run("400");
    CHECK(whole > 9.0 && whole < 10.0);
    const double one = run("1");
    CHECK(one > 15.0 && one < 21.95);
    const auto after_one = read_series(path);
    CHECK(std::fabs(after_one.errors.back()) < 100e-12);

    // the first pair is the same, the later ones are pulled in more slowly
    run("8");
    const auto after_eight = read_series(path);
    CHECK_NEAR(after_one.errors.front(), after_eight.errors.front(), 1e-15);
    CHECK(after_eight.errors[4] > after_one.errors[4]);
}

TEST(handoff_vctrl_excursion)
{
    // Started at the lock point, a first pair 2 ns late gives an up pulse of
    // 150 ps at code 4's narrow gain (31.05 uA) and 1.84 ns at its wide one
    // (27.54 uA) into R = 4.9 kohm, C1 = 304 pF, C2 = 2.3 pF: vctrl peaks
    // 22.05 mV above the level it settles back to. 2 ns early gives the same
    // dip below it, and a first pair on time none.
    const std::string path = scratch("excursion.txt");
    auto excursion = [&](const std::string& first) {
        const auto run = run_handoff({"--vctrl", "0.61771", "--tap", "vctrl", "--first-divider", first,
                                      "--hold-delay", "2.25e-10", "--cycles", "400", "--series", path});
        CHECK(run.status == 0);
        return run.figure("vctrl_excursion_mv");
    };
    CHECK_NEAR(excursion("22e-9"), 22.05, 0.3);
    CHECK_NEAR(excursion("18e-9"), 22.05, 0.3);
    CHECK(excursion("20e-9") < 0.1);
}

TEST(handoff_lock_point_and_settled_level)
{
    // The synthetic band runs at N times fref at 0.61771 V. Started there with
    // the first pair on time, C1 stays on it; started 17.7 mV low, C1 reaches
    // it within 0.2 mV after 400 cycles, and the lock point does not move.
    const std::string path = scratch("settled.txt");
    auto run = [&](const std::string& vctrl) {
        const auto result = run_handoff({"--vctrl", vctrl, "--tap", "vctrl", "--cycles", "400", "--series", path});
        CHECK(result.status == 0);
        return result;
    };
    const auto on = run("0.61771");
    CHECK_NEAR(on.figure("vlock_v"), 0.61771, 1e-4);
    CHECK_NEAR(on.figure("vctrl_settled_v"), 0.61771, 2e-4);
    const auto low = run("0.60");
    CHECK_NEAR(low.figure("vlock_v"), on.figure("vlock_v"), 1e-9);
    CHECK_NEAR(low.figure("vctrl_settled_v"), on.figure("vlock_v"), 2e-4);
}

TEST(handoff_tap_holds_vset)
{
    const auto run = run_handoff({"--vctrl", "0.60", "--tap", "vtrim_hi", "--cycles", "5",
                                  "--series", scratch("tap.txt")});
    CHECK(run.status == 0);
    CHECK(std::fabs(run.figure("vset_held_v") - 0.60) > 0.02);
}

TEST(handoff_bad_input_fails)
{
    CHECK_FAILS(run_handoff({"--vctrl", "0.60", "--tap", "vtrim", "--cycles", "5", "--series", scratch("s.txt")}),
                "--tap must be one of");
    CHECK_FAILS(run_handoff({"--vctrl", "0.60", "--tap", "vmid", "--first-divider", "0", "--cycles", "5",
                             "--series", scratch("s.txt")}),
                "--first-divider must lie");
    CHECK_FAILS(run_handoff({"--vctrl", "0.60", "--tap", "vmid", "--hold-delay", "-1e-10", "--cycles", "5",
                             "--series", scratch("s.txt")}),
                "--hold-delay must lie");
    CHECK_FAILS(run_handoff({"--vctrl", "0.60", "--tap", "vmid", "--hold-delay", "20e-9", "--cycles", "5",
                             "--series", scratch("s.txt")}),
                "--hold-delay must lie");
    CHECK_FAILS(run_handoff({"--vctrl", "0.60", "--tap", "vmid", "--cycles", "5"}), "--series is required");
    CHECK_FAILS(run_handoff({"--vctrl", "0.60", "--tap", "vmid", "--start-code", "1", "--cycles", "5",
                             "--series", scratch("s.txt")}),
                "--start-code and --start-cycles go together");
    CHECK_FAILS(run_handoff({"--vctrl", "0.60", "--tap", "vmid", "--start-code", "8", "--start-cycles", "4",
                             "--cycles", "5", "--series", scratch("s.txt")}),
                "--start-code");
    CHECK_FAILS(run_handoff({"--vctrl", "0.60", "--tap", "vmid", "--start-code", "1", "--start-cycles", "0",
                             "--cycles", "5", "--series", scratch("s.txt")}),
                "--start-cycles");
}
