// ---------------------------------------------------------------------------
// test_divider.cpp    phase-aligned start of the divider chain
// ---------------------------------------------------------------------------
#include "harness.hpp"
#include "test_paths.hpp"

#include "characterisation.hpp"
#include "controller.hpp"
#include "divider.hpp"
#include "loop_model.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <vector>

using namespace pll;

namespace {

// ---------------------------------------------------------------------------
// Chain helpers
// ---------------------------------------------------------------------------
struct Program {
    int divide;
    int m;
    int a;
};

std::vector<Program> programs()
{
    std::vector<Program> list;
    for (int divide = 12; divide <= 16; ++divide) {
        const auto program = program_pulse_swallow(divide, 4);
        list.push_back({divide, int(program.program_count), int(program.swallow_count)});
    }
    return list;
}

// clk_loc rises at whole phases and falls half-way. The chain runs from phase
// 0 with rst low, rst is high from rise_at to fall_at, and the phases of the
// rising edges on which div rises after rise_at are returned.
std::vector<double> div_phases(const Program& program, double rise_at, double fall_at, double end)
{
    DividerChain chain(program.m, program.a);
    chain.edge(false, false);
    std::vector<double> rises;
    for (int k = 1; 0.5 * k <= end; ++k) {
        const double phase = 0.5 * k;
        const bool rst = phase >= rise_at && phase <= fall_at;
        if (chain.edge(k % 2 == 0, rst) && phase > rise_at)
            rises.push_back(phase);
    }
    return rises;
}

}  // namespace

// ---------------------------------------------------------------------------
// Chain
// ---------------------------------------------------------------------------

TEST(divider_held_state)
{
    for (const auto& program : programs()) {
        DividerChain chain(program.m, program.a);
        chain.edge(false, false);
        for (int k = 0; k < 3 * program.divide; ++k)
            chain.edge(k % 2 == 0, false);
        chain.edge(true, true);
        chain.edge(false, true);
        CHECK(chain.q1() == (program.a == 0) && !chain.q2() && !chain.q3());
        CHECK(chain.count() == program.m && !chain.div() && chain.pout());
        CHECK(chain.swallow() == (program.a > 0));

        // the rising edge that samples rst low and the first prescaler cycle,
        // one gated clock short of 4 + [A > 0], take 4 + [A > 0] clocks
        chain.edge(false, false);
        int clocks = 0;
        bool pout_was = chain.pout();
        for (int k = 1; k <= 8; ++k) {
            chain.edge(true, false);
            chain.edge(false, false);
            if (chain.pout() && !pout_was) {
                clocks = k;
                break;
            }
            pout_was = chain.pout();
        }
        CHECK(clocks == 4 + (program.a > 0 ? 1 : 0));
        CHECK(chain.count() == program.m - 1);
    }
}

TEST(divider_first_edge_on_the_nth_clock)
{
    for (const auto& program : programs()) {
        const auto count = divider_count(program.m, program.a);
        CHECK(count.first == program.divide - 1);
        CHECK(count.period == program.divide);
    }

    // the programs of the logic's neighbours count their own N
    CHECK(divider_count(4, 3).first == 18);
    CHECK(divider_count(2, 1).first == 8);
    CHECK_THROWS(divider_count(0, 0), "M of 1 or more");
}

TEST(divider_release_in_any_phase)
{
    // rst rises after the chain has run for 0 to 2N + 1 half cycles, so in every
    // state of the prescaler and counter, and falls at 20 phases across two
    // clk_loc cycles. The first div edge comes on the (N - 1)-th rising edge
    // from edge 1, the first rising edge after the falling edge that passes
    // rst on, so N rising edges after the one that samples rst low, and the
    // next ones every N clocks. rst falling exactly on a rising edge is taken
    // as still high there, 2 cycles before edge 1.
    for (const auto& program : programs()) {
        int cases = 0, wrong = 0;
        for (int running = 0; running <= 2 * program.divide + 1; ++running) {
            const double rise_at = 0.5 * running + 0.25;
            for (int step = 0; step < 20; ++step) {
                const double fall_at = rise_at + 3.0 + 0.1 * step + 0.05;
                const auto rises = div_phases(program, rise_at, fall_at, fall_at + 5.0 * program.divide);
                const double edge1 = first_clock_phase(fall_at);
                const bool right = rises.size() >= 4 && rises[0] == edge1 + program.divide - 2 &&
                                   rises[1] - rises[0] == program.divide && rises[2] - rises[1] == program.divide &&
                                   rises[3] - rises[2] == program.divide;
                const bool inside = edge1 - fall_at > 1.0 && edge1 - fall_at <= 2.0;
                wrong += !(right && inside);
                ++cases;
            }
        }
        CHECK(cases == 20 * (2 * program.divide + 2));
        CHECK(wrong == 0);
    }

    // rst falling anywhere in a clk_loc cycle is sampled on the next rising
    // edge, and edge 1 is the rising edge after that
    CHECK_NEAR(first_clock_phase(0.1), 2.0, 0.0);
    CHECK_NEAR(first_clock_phase(0.4), 2.0, 0.0);
    CHECK_NEAR(first_clock_phase(0.6), 2.0, 0.0);
    CHECK_NEAR(first_clock_phase(0.9), 2.0, 0.0);
    CHECK_NEAR(first_clock_phase(1.2), 3.0, 0.0);
}

TEST(divider_no_edge_while_rst_is_high)
{
    // none while rst is high, and edges again once it falls
    for (const auto& program : programs()) {
        CHECK(div_phases(program, 10.25, 200.0, 190.0).empty());
        CHECK(div_phases(program, 60.25, 200.0, 190.0).empty());
        CHECK(div_phases(program, 0.25, 5.0, 60.0).size() >= 3);
    }
}

// ---------------------------------------------------------------------------
// Loop model release
// ---------------------------------------------------------------------------

TEST(model_release_on_the_nth_clock)
{
    // ring forced to 781 MHz with the PFD held, div_rst released on a
    // reference edge with the ring's phase there moved across one cycle; the
    // pins reach the chain 225 ps later
    std::ifstream file(test_paths().cases + "/char_synthetic.txt");
    std::stringstream text;
    text << file.rdbuf();
    std::istringstream input(text.str());
    const auto cell = read_characterisation(input, "char_synthetic.txt");
    const double frequency = 781e6;
    const double pin_delay = 225e-12;

    for (int divide : {12, 13, 16}) {
        for (double offset : {0.05, 0.3, 0.55, 0.8}) {
            ControlPins pins;
            pins.pd = false;
            pins.hold = true;
            pins.sel = 0;
            pins.trim = 3;
            pins.m = divide / 4;
            pins.a = divide % 4;
            pins.div_rst = true;
            auto controller = std::make_unique<ManualController>(pins);
            auto& manual = *controller;
            LoopModel model(cell, std::move(controller));
            model.hold_pfd(true);
            model.force_vco_frequency(frequency);
            model.run_cycles(5);
            CHECK(model.divider_edges().empty());

            pins.div_rst = false;
            manual.set_pins(pins);
            model.run_cycles(1);
            const double edge = model.time();
            model.move_vco_phase(offset);
            model.run_cycles(4);

            const double at_release = offset + frequency * pin_delay;
            const double first = edge + (std::floor(at_release) + divide - offset) / frequency;
            const auto& edges = model.divider_edges();
            CHECK(edges.size() >= 3);
            if (edges.size() < 3)
                continue;
            CHECK_NEAR(edges[0], first, 1e-13);
            CHECK_NEAR(edges[1] - edges[0], divide / frequency, 1e-13);
            CHECK_NEAR(edges[2] - edges[1], divide / frequency, 1e-13);

            // rst high again stops the chain at once
            pins.div_rst = true;
            manual.set_pins(pins);
            model.run_cycles(1);
            const double held_at = model.time();
            model.run_cycles(3);
            CHECK(model.divider_edges().back() < held_at);
        }
    }
}
