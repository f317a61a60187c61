// ---------------------------------------------------------------------------
// hold.cpp    loop gain after a temperature swing
// ---------------------------------------------------------------------------
#include "hold.hpp"

#include "measure_error.hpp"
#include "numbers.hpp"
#include "scenarios.hpp"

#include <cstdio>
#include <map>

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

namespace {

long integer_option(const std::map<std::string, std::string>& options, const std::string& name, long low,
                    long high)
{
    long value = 0;
    const auto found = options.find(name);
    if (found == options.end())
        throw MeasureError("option --" + name + " is required");
    if (!parse_integer(found->second, value) || value < low || value > high)
        throw MeasureError("--" + name + " must be an integer from " + std::to_string(low) + " to " +
                           std::to_string(high) + ", got '" + found->second + "'");
    return value;
}

}  // namespace

int run_hold(const std::vector<std::string>& arguments)
{
    // arguments
    std::vector<std::string> files;
    std::map<std::string, std::string> options;
    for (size_t i = 0; i < arguments.size(); ++i) {
        const std::string& argument = arguments[i];
        if (argument.rfind("--", 0) != 0) {
            files.push_back(argument);
            continue;
        }
        const std::string name = argument.substr(2);
        if (name != "n" && name != "band" && name != "code")
            throw MeasureError("unknown option " + argument);
        if (i + 1 >= arguments.size())
            throw MeasureError("option " + argument + " needs a value");
        if (!options.emplace(name, arguments[++i]).second)
            throw MeasureError("option " + argument + " given more than once");
    }
    if (files.size() != 2)
        throw MeasureError("expected two characterisation files, got " + std::to_string(files.size()));
    if (options.count("band") != options.count("code"))
        throw MeasureError("--band and --code go together");

    const auto cal = read_characterisation_file(files[0]);
    const auto run = read_characterisation_file(files[1]);
    const int divide = int(integer_option(options, "n", 12, 16));

    // band and code, from the logic's cold start at the calibration end unless given
    int band = 0, code = 0;
    if (options.count("band")) {
        band = int(integer_option(options, "band", 0, band_count - 1));
        code = int(integer_option(options, "code", 0, code_count - 1));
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
