// ---------------------------------------------------------------------------
// hold.cpp    loop gain after a temperature swing
// ---------------------------------------------------------------------------
#include "hold.hpp"

#include "command_line.hpp"
#include "measure_error.hpp"
#include "scenarios.hpp"

#include <cstdio>

namespace pll {

HoldFigures hold_after_swing(const Characterisation& cal, const Characterisation& run, int divide, int band,
                             int code)
{
    HoldFigures figures;
    figures.band = band;
    figures.code = code;

    const OperatingPoint start = operating_point(cal, divide, band, code);
    figures.vlock_cal = start.vlock;
    figures.before    = analyse_loop(loop_parameters(cal, divide, start));

    const OperatingPoint swung = operating_point(run, divide, band, code);
    figures.vlock_run = swung.vlock;
    figures.after     = analyse_loop(loop_parameters(run, divide, swung));
    return figures;
}

int run_hold(const std::vector<std::string>& arguments)
{
    // arguments
    const CommandLine line(arguments, {"n", "band", "code"});
    if (line.positional_count() != 2)
        throw MeasureError("expected two characterisation files, got " + std::to_string(line.positional_count()));
    if (line.has("band") != line.has("code"))
        throw MeasureError("--band and --code go together");

    const auto cal = read_characterisation_file(line.positional(0));
    const auto run = read_characterisation_file(line.positional(1));
    const int divide = int(line.integer("n", 12, 16));

    // band and code, from the logic's cold start at the calibration end unless given
    int band = 0, code = 0;
    if (line.has("band")) {
        band = int(line.integer("band", 0, band_count - 1));
        code = int(line.integer("code", 0, code_count - 1));
    } else {
        auto model = make_logic_model(cal);
        const auto start = cold_start(*model, divide);
        if (!start.locked)
            throw MeasureError("no lock at the calibration end at N = " + std::to_string(divide));
        band = start.band;
        code = start.code;
    }

    const HoldFigures figures = hold_after_swing(cal, run, divide, band, code);
    std::printf("band = %d\ncode = %d\n", figures.band, figures.code);
    std::printf("vlock_cal_v = %.6g\nvlock_run_v = %.6g\n", figures.vlock_cal, figures.vlock_run);
    std::printf("bw_before_mhz = %.6g\npm_before_deg = %.6g\n", figures.before.crossover_hz * 1e-6,
                figures.before.phase_margin_deg);
    std::printf("bw_after_mhz = %.6g\npm_after_deg = %.6g\n", figures.after.crossover_hz * 1e-6,
                figures.after.phase_margin_deg);
    return 0;
}

}  // namespace pll
