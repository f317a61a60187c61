// ---------------------------------------------------------------------------
// test_handoff.cpp    pllmodel handoff on the synthetic corner
// ---------------------------------------------------------------------------
#include "harness.hpp"
#include "test_paths.hpp"
#include "tool_run.hpp"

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
    // first divider edge 5 ns after hold falls: it lags the next reference edge
    // by about 5 ns; at 15 ns it leads by about 5 ns
    const std::string path = scratch("divider.txt");
    CHECK(run_handoff({"--vctrl", "0.60", "--tap", "vctrl", "--first-divider", "5e-9", "--cycles", "5",
                       "--series", path}).status == 0);
    const double late = read_series(path).errors.front();
    CHECK(run_handoff({"--vctrl", "0.60", "--tap", "vctrl", "--first-divider", "15e-9", "--cycles", "5",
                       "--series", path}).status == 0);
    const double early = read_series(path).errors.front();
    CHECK_NEAR(late, 5e-9, 1.5e-9);
    CHECK_NEAR(early, -5e-9, 1.5e-9);
}

TEST(handoff_hold_delay_misses_the_handoff_edge)
{
    // the divider's first edge 1 ns after hold falls: counted against the
    // hand-off edge it gives a short pulse, missed it leaves the divider ahead
    // of the next reference edge, whose down pulse slows the ring
    const std::string path = scratch("delay.txt");
    CHECK(run_handoff({"--vctrl", "0.60", "--tap", "vctrl", "--first-divider", "1e-9", "--cycles", "3",
                       "--series", path}).status == 0);
    const auto counted = read_series(path);
    CHECK(run_handoff({"--vctrl", "0.60", "--tap", "vctrl", "--first-divider", "1e-9", "--hold-delay", "2e-10",
                       "--cycles", "3", "--series", path}).status == 0);
    const auto missed = read_series(path);
    CHECK(missed.errors.front() > counted.errors.front() + 2e-9);
}

TEST(handoff_release_pairs_the_next_reference_edge)
{
    // div_rst falls on the hand-off edge and the prescaler's next pout edge,
    // at most four VCO cycles (about 5 ns at N = 16) later, gives the first
    // divider edge. hold falls half a period and 0.2 ns after the edge, so the
    // PFD's first pair is the next reference edge and the divider edge one
    // count after that first one: the divider lags by under 6 ns, no slip.
    const std::string path = scratch("release.txt");
    CHECK(run_handoff({"--vctrl", "0.60", "--tap", "vctrl", "--hold-delay", "10.2e-9", "--cycles", "3",
                       "--series", path}).status == 0);
    const auto paired = read_series(path);
    CHECK(!paired.errors.empty());
    CHECK(paired.errors.front() > 0.0 && paired.errors.front() < 6e-9);
    CHECK(std::fabs(paired.times.front() - 20e-9) < 1e-9);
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
}
