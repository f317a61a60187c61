// ---------------------------------------------------------------------------
// test_agreement.cpp    model against transistor phase-error agreement
// ---------------------------------------------------------------------------
#include "harness.hpp"
#include "test_paths.hpp"
#include "tool_run.hpp"

#include "agreement.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>

using namespace pll;

namespace {

constexpr double step = 1e-9;
constexpr double reference_period = 20e-9;
constexpr double pi = 3.14159265358979323846;

std::vector<double> picoseconds(const std::vector<double>& values)
{
    std::vector<double> seconds;
    for (double value : values)
        seconds.push_back(value * 1e-12);
    return seconds;
}

// Phase error after a step S into a type-II loop, E(s) = S s / (s^2 + (K / wz) s + K),
// sampled at the reference edges. Both roots are real for the values used here.
std::vector<double> second_order_response(double loop_gain, double zero, long cycles)
{
    const double b = loop_gain / zero;
    const double root = std::sqrt(b * b - 4.0 * loop_gain);
    const double r1 = (-b + root) / 2.0;
    const double r2 = (-b - root) / 2.0;
    std::vector<double> errors;
    for (long k = 0; k < cycles; ++k) {
        const double t = k * reference_period;
        errors.push_back(step * (r1 * std::exp(r1 * t) - r2 * std::exp(r2 * t)) / (r1 - r2));
    }
    return errors;
}

// -- Command line runs ---------------------------------------------------------

std::string scratch(const std::string& name) { return test_paths().scratch + "/" + name; }

void write_series(const std::string& path, const std::vector<double>& errors_ps)
{
    std::ofstream file(path);
    file << "# test series, t_ref and error\n";
    char line[64];
    for (size_t k = 0; k < errors_ps.size(); ++k) {
        std::snprintf(line, sizeof line, "%.9e %.9e\n", k * reference_period, errors_ps[k] * 1e-12);
        file << line;
    }
}

harness::ToolRun agreement(const std::string& model, const std::string& transistor, const std::string& step_text)
{
    std::vector<std::string> arguments = {"agreement", model, transistor};
    if (!step_text.empty()) {
        arguments.push_back("--step");
        arguments.push_back(step_text);
    }
    return harness::run_tool(test_paths().pllmeas, arguments, scratch("agreement"));
}

const std::vector<double> transistor_ps = {1000, 600, -400, 250, 199, 150, 50, -20};

}  // namespace

// -- Library -----------------------------------------------------------------

TEST(agreement_identical_series_is_zero)
{
    const auto errors = picoseconds(transistor_ps);
    const auto result = phase_agreement(errors, errors, step);
    CHECK_NEAR(result.error_pct, 0.0, 1e-12);
    CHECK(result.compared == 4);
}

TEST(agreement_known_offset)
{
    // 30 ps over every cycle: 3, 5, 7.5 and 12% on the cycles at or above 200 ps
    std::vector<double> model_ps;
    for (double value : transistor_ps)
        model_ps.push_back(value + 30.0);
    const auto result = phase_agreement(picoseconds(model_ps), picoseconds(transistor_ps), step);
    CHECK_NEAR(result.error_pct, 12.0, 1e-9);
    CHECK(result.worst_cycle == 3);
    CHECK(result.compared == 4);
}

TEST(agreement_ignores_cycles_below_share)
{
    // 199 ps and smaller errors lie under 20% of 1 ns, so their large misses do not count
    std::vector<double> model_ps = transistor_ps;
    model_ps[1] += 60.0;
    model_ps[4] = -199.0;
    model_ps[5] = 0.0;
    model_ps[7] = 500.0;
    const auto result = phase_agreement(picoseconds(model_ps), picoseconds(transistor_ps), step);
    CHECK_NEAR(result.error_pct, 10.0, 1e-9);
    CHECK(result.worst_cycle == 1);

    // a negative step of the same size keeps the same cycles
    const auto negative = phase_agreement(picoseconds(model_ps), picoseconds(transistor_ps), -step);
    CHECK_NEAR(negative.error_pct, 10.0, 1e-9);
}

TEST(agreement_worst_early_and_late)
{
    std::vector<double> early = transistor_ps;
    early[0] += 300.0;   // 30%
    early[3] += 50.0;    // 20%
    const auto first = phase_agreement(picoseconds(early), picoseconds(transistor_ps), step);
    CHECK_NEAR(first.error_pct, 30.0, 1e-9);
    CHECK(first.worst_cycle == 0);

    std::vector<double> late = transistor_ps;
    late[0] += 200.0;    // 20%
    late[3] -= 75.0;     // 30%
    const auto last = phase_agreement(picoseconds(late), picoseconds(transistor_ps), step);
    CHECK_NEAR(last.error_pct, 30.0, 1e-9);
    CHECK(last.worst_cycle == 3);
}

TEST(agreement_normalises_by_transistor)
{
    // swapping the roles moves the share: 100 of 500 is 20%, 100 of 400 is 25%
    const auto model      = picoseconds({1000, 400});
    const auto transistor = picoseconds({1000, 500});
    CHECK_NEAR(phase_agreement(model, transistor, step).error_pct, 20.0, 1e-9);
    CHECK_NEAR(phase_agreement(transistor, model, step).error_pct, 25.0, 1e-9);
}

TEST(agreement_loop_gain_error_of_1_3)
{
    // 2 MHz crossover with the zero a factor of 7 below it, as in the loop
    const double crossover = 2.0 * pi * 2e6;
    const double zero      = crossover / 7.0;
    const double gain      = crossover * zero;
    const auto transistor  = second_order_response(gain, zero, 40);
    const auto model       = second_order_response(1.3 * gain, zero, 40);
    CHECK_NEAR(transistor[0], step, 1e-15);

    const auto result = phase_agreement(model, transistor, step);
    CHECK(result.error_pct > 30.0 && result.error_pct < 45.0);
    CHECK(result.worst_cycle > 2);

    const auto matched = phase_agreement(transistor, transistor, step);
    CHECK_NEAR(matched.error_pct, 0.0, 1e-12);
}

TEST(agreement_bad_input)
{
    const auto errors = picoseconds(transistor_ps);
    CHECK_THROWS(phase_agreement(errors, errors, 0.0), "non-zero");
    CHECK_THROWS(phase_agreement(errors, picoseconds({150, 100, 50}), step), "nothing is compared");
    CHECK_THROWS(phase_agreement(picoseconds({1000, 600, -400}), errors, step),
                 "model series ends at cycle 3");
}

// -- Command line ------------------------------------------------------------

TEST(cli_agreement_known_answers)
{
    const std::string transistor = scratch("agreement_transistor.txt");
    const std::string model      = scratch("agreement_model.txt");
    std::vector<double> model_ps;
    for (double value : transistor_ps)
        model_ps.push_back(value + 30.0);
    write_series(transistor, transistor_ps);
    write_series(model, model_ps);

    const auto same = agreement(transistor, transistor, "1e-9");
    CHECK(same.status == 0);
    CHECK(same.error_text.empty());
    CHECK_NEAR(same.figure("model_error_pct"), 0.0, 1e-6);
    CHECK_NEAR(same.figure("compared_cycles"), 4, 0);

    const auto offset = agreement(model, transistor, "1e-9");
    CHECK(offset.status == 0);
    CHECK_NEAR(offset.figure("model_error_pct"), 12.0, 1e-5);
    CHECK_NEAR(offset.figure("worst_cycle"), 3, 0);

    // in the other order the shifted series decides, so 229 ps now counts
    const auto swapped = agreement(transistor, model, "1e-9");
    CHECK(swapped.status == 0);
    CHECK_NEAR(swapped.figure("model_error_pct"), 100.0 * 30.0 / 229.0, 1e-5);
    CHECK_NEAR(swapped.figure("worst_cycle"), 4, 0);
    CHECK_NEAR(swapped.figure("compared_cycles"), 5, 0);
}

TEST(cli_agreement_failures)
{
    const std::string transistor = scratch("agreement_transistor.txt");
    write_series(transistor, transistor_ps);

    CHECK_FAILS(agreement(scratch("no_such_series.txt"), transistor, "1e-9"), "cannot open");
    CHECK_FAILS(agreement(transistor, scratch("no_such_series.txt"), "1e-9"), "cannot open");
    CHECK_FAILS(agreement(transistor, transistor, ""), "--step is required");

    const std::string garbled = scratch("agreement_garbled.txt");
    {
        std::ofstream file(garbled);
        file << "0 1.0e-9\n2e-8 6.0e-1O\n";
    }
    CHECK_FAILS(agreement(garbled, transistor, "1e-9"), "agreement_garbled.txt:2: cannot read");

    const std::string short_line = scratch("agreement_short.txt");
    {
        std::ofstream file(short_line);
        file << "0 1.0e-9\n2e-8\n";
    }
    CHECK_FAILS(agreement(transistor, short_line, "1e-9"), "agreement_short.txt:2: expected");

    const std::string empty = scratch("agreement_empty.txt");
    {
        std::ofstream file(empty);
        file << "# nothing\n\n";
    }
    CHECK_FAILS(agreement(empty, transistor, "1e-9"), "no cycles");
}
