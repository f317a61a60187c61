// ---------------------------------------------------------------------------
// pllmeas.cpp    PLL waveform and table measurements
// ---------------------------------------------------------------------------
#include "agreement.hpp"
#include "bands.hpp"
#include "command_line.hpp"
#include "divider.hpp"
#include "edges.hpp"
#include "jitter.hpp"
#include "measure_error.hpp"
#include "numbers.hpp"
#include "phase.hpp"
#include "tie.hpp"
#include "trim.hpp"
#include "waveform.hpp"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace pll;

namespace {

const char* const usage_text =
    "usage:\n"
    "  pllmeas edges FILE SIGNAL --vth V [--falling] [--from T] [--to T]\n"
    "  pllmeas freq FILE SIGNAL --vth V [--from T] [--to T]\n"
    "  pllmeas phase FILE REF DIV --vth V [--vth-div V] [--from T] [--tol S] [--series OUT]\n"
    "  pllmeas bands TABLE\n"
    "  pllmeas program N --modulus P\n"
    "  pllmeas trim --dfreq HZ --n N --g HZ\n"
    "  pllmeas l1hz --n N --fref HZ --sigma S [--sigma S ...]\n"
    "  pllmeas agreement MODEL_SERIES TRANSISTOR_SERIES --step S\n"
    "  pllmeas tie FILE SIGNAL --vth V [--from T] [--to T] [--min-edges N] [--series OUT]\n"
    "  pllmeas tone FILE SIGNAL --freq HZ [--from T] [--to T]\n";

// -- Command line ------------------------------------------------------------

CommandLine parse_command(const std::vector<std::string>& arguments, size_t positional_count,
                          const std::set<std::string>& value_options, const std::set<std::string>& flag_options)
{
    CommandLine command(arguments, value_options, flag_options, CommandLine::Repeats::kept);
    if (command.positional_count() != positional_count)
        throw MeasureError("expected " + std::to_string(positional_count) + " arguments, got " +
                           std::to_string(command.positional_count()));
    return command;
}

std::string format_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

void print_figure(const char* name, double value) { std::printf("%s = %.9g\n", name, value); }
void print_count(const char* name, long value) { std::printf("%s = %ld\n", name, value); }

TimeWindow window_from(const CommandLine& command)
{
    TimeWindow window;
    window.from = command.number_or("from", window.from);
    window.to   = command.number_or("to", window.to);
    if (window.to < window.from)
        throw MeasureError("--to lies before --from");
    return window;
}

// -- Subcommands -------------------------------------------------------------

void run_edges(const std::vector<std::string>& arguments)
{
    const auto command = parse_command(arguments, 2, {"vth", "from", "to"}, {"falling"});
    const auto waveform = read_waveform(command.positional(0));
    const auto& signal  = command.positional(1);
    const Slope slope   = command.flag("falling") ? Slope::falling : Slope::rising;
    const double vth    = command.number("vth");

    const auto edges = find_edges(waveform.time(), waveform.column(signal), vth, slope, window_from(command));
    if (edges.empty())
        throw MeasureError(waveform.source + ": " + signal + " has no " +
                           (slope == Slope::rising ? "rising" : "falling") +
                           " crossing of " + format_number(vth) + " V in the window");

    for (double edge : edges)
        print_figure("edge", edge);
}

void run_freq(const std::vector<std::string>& arguments)
{
    const auto command = parse_command(arguments, 2, {"vth", "from", "to"}, {});
    const auto waveform = read_waveform(command.positional(0));
    const auto& signal  = command.positional(1);

    const auto edges = find_edges(waveform.time(), waveform.column(signal), command.number("vth"),
                                  Slope::rising, window_from(command));
    FrequencyResult result;
    try {
        result = measure_frequency(edges);
    } catch (const MeasureError& error) {
        throw MeasureError(waveform.source + ": " + signal + ": " + error.what());
    }

    print_figure("freq_hz", result.frequency);
    print_figure("period_s", result.period);
    print_count("cycles", result.cycles);
}

void run_phase(const std::vector<std::string>& arguments)
{
    const auto command = parse_command(arguments, 3, {"vth", "vth-div", "from", "tol", "series"}, {});
    const auto waveform      = read_waveform(command.positional(0));
    const auto& reference    = command.positional(1);
    const auto& divider      = command.positional(2);
    const double vth         = command.number("vth");
    const double vth_divider = command.number_or("vth-div", vth);
    const double tolerance   = command.number_or("tol", default_phase_tolerance);

    TimeWindow after_start;
    after_start.from = command.number_or("from", after_start.from);

    const auto reference_edges = find_edges(waveform.time(), waveform.column(reference), vth,
                                            Slope::rising, after_start);
    const auto divider_edges   = find_edges(waveform.time(), waveform.column(divider), vth_divider,
                                            Slope::rising);

    PhaseResult result;
    try {
        result = measure_phase(reference_edges, divider_edges, tolerance, waveform.start(), waveform.end());
    } catch (const MeasureError& error) {
        throw MeasureError(waveform.source + ": " + error.what());
    }

    if (command.has("series")) {
        const std::string path = command.text("series");
        std::ofstream series(path);
        if (!series)
            throw MeasureError(path + ": cannot write series file");
        char line[64];
        for (const auto& cycle : result.cycles) {
            if (!cycle.paired)
                continue;
            std::snprintf(line, sizeof line, "%.9e %.9e\n", cycle.reference_time, cycle.error);
            series << line;
        }
        if (!series)
            throw MeasureError(path + ": write failed");
    }

    print_count("pairs", result.pairs);
    print_count("lock_cycles", result.lock_cycles);
    print_count("settled", result.settled ? 1 : 0);
    if (result.settled)
        print_figure("settle_time_s", result.settle_time);
    print_figure("final_error_s", result.final_error);
    print_figure("peak_error_s", result.peak_error);
}

void run_bands(const std::vector<std::string>& arguments)
{
    const auto command = parse_command(arguments, 1, {}, {});
    const auto& path = command.positional(0);

    BandFigures figures;
    try {
        figures = band_figures(read_band_table(path));
    } catch (const MeasureError& error) {
        const std::string message = error.what();
        throw MeasureError(message.rfind(path, 0) == 0 ? message : path + ": " + message);
    }

    print_figure("cover_low_mhz", figures.cover_low / 1e6);
    print_figure("cover_high_mhz", figures.cover_high / 1e6);
    print_figure("overlap_pct", figures.overlap_pct);
    print_figure("kvco_max_ghz_v", figures.kvco_max / 1e9);
    print_figure("kvco_min_ghz_v", figures.kvco_min / 1e9);
}

void run_program(const std::vector<std::string>& arguments)
{
    const auto command = parse_command(arguments, 1, {"modulus"}, {});
    const long divide_ratio = CommandLine::to_integer("N", command.positional(0));
    if (!command.has("modulus"))
        throw MeasureError("option --modulus is required");
    const long modulus = CommandLine::to_integer("--modulus", command.text("modulus"));

    const auto program = program_pulse_swallow(divide_ratio, modulus);
    print_count("m", program.program_count);
    print_count("a", program.swallow_count);
}

void run_trim(const std::vector<std::string>& arguments)
{
    const auto command = parse_command(arguments, 0, {"dfreq", "n", "g"}, {});
    const auto choice = choose_trim_code(command.number("dfreq"), command.number("n"), command.number("g"));
    print_count("code", choice.code);
    print_figure("ratio_error_pct", choice.ratio_error_pct);
}

void run_l1hz(const std::vector<std::string>& arguments)
{
    const auto command = parse_command(arguments, 0, {"n", "fref", "sigma"}, {});
    const double sigma = sum_in_power(command.numbers("sigma"));
    const double l1hz  = l1hz_dbc(sigma);
    const double floor = floor_predicted_dbc(l1hz, command.number("n"), command.number("fref"));

    print_figure("sigma_fs", sigma * 1e15);
    print_figure("l1hz_dbc", l1hz);
    print_figure("floor_predicted_dbc", floor);
}

void run_agreement(const std::vector<std::string>& arguments)
{
    const auto command = parse_command(arguments, 2, {"step"}, {});
    const double step     = command.number("step");
    const auto model      = read_phase_series(command.positional(0));
    const auto transistor = read_phase_series(command.positional(1));

    AgreementResult result;
    try {
        result = phase_agreement(model.errors, transistor.errors, step);
    } catch (const MeasureError& error) {
        throw MeasureError(model.source + " against " + transistor.source + ": " + error.what());
    }

    print_figure("model_error_pct", result.error_pct);
    print_count("compared_cycles", result.compared);
    print_count("worst_cycle", result.worst_cycle);
}

void run_tie(const std::vector<std::string>& arguments)
{
    const auto command = parse_command(arguments, 2, {"vth", "from", "to", "min-edges", "series"}, {});
    const auto waveform = read_waveform(command.positional(0));
    const auto& signal  = command.positional(1);
    const long minimum  = command.has("min-edges")
                              ? CommandLine::to_integer("--min-edges", command.text("min-edges"))
                              : tie_minimum_edges;

    const auto edges = find_edges(waveform.time(), waveform.column(signal), command.number("vth"),
                                  Slope::rising, window_from(command));
    TieResult result;
    try {
        result = time_interval_error(edges, minimum);
    } catch (const MeasureError& error) {
        throw MeasureError(waveform.source + ": " + signal + ": " + error.what());
    }

    if (command.has("series")) {
        const std::string path = command.text("series");
        std::ofstream series(path);
        if (!series)
            throw MeasureError(path + ": cannot write series file");
        char line[64];
        for (size_t k = 0; k < edges.size(); ++k) {
            std::snprintf(line, sizeof line, "%.12e %.6e\n", edges[k], result.tie[k]);
            series << line;
        }
        if (!series)
            throw MeasureError(path + ": write failed");
    }

    print_count("edges", result.edges);
    print_figure("period_s", result.period);
    print_figure("freq_hz", result.frequency);
    print_figure("tie_pp_s", result.tie_pp);
    print_figure("tie_max_s", result.tie_max);
    print_figure("tie_min_s", result.tie_min);
    print_figure("tie_rms_s", result.tie_rms);
}

void run_tone(const std::vector<std::string>& arguments)
{
    const auto command = parse_command(arguments, 2, {"freq", "from", "to"}, {});
    const auto waveform = read_waveform(command.positional(0));
    const auto& signal  = command.positional(1);
    const auto window   = window_from(command);

    ToneResult result;
    try {
        result = tone_amplitude(waveform.time(), waveform.column(signal), command.number("freq"),
                                window.from, window.to);
    } catch (const MeasureError& error) {
        throw MeasureError(waveform.source + ": " + signal + ": " + error.what());
    }

    print_figure("amplitude", result.amplitude);
    print_figure("mean", result.mean);
    print_figure("slope_per_s", result.slope);
    print_count("periods", result.periods);
}

}  // namespace

// -- Entry -------------------------------------------------------------------

int main(int argc, char** argv)
{
    const std::vector<std::string> all(argv + 1, argv + argc);
    if (all.empty()) {
        std::cerr << usage_text;
        return 1;
    }

    const std::string subcommand = all.front();
    const std::vector<std::string> arguments(all.begin() + 1, all.end());
    const std::map<std::string, void (*)(const std::vector<std::string>&)> subcommands = {
        {"edges", run_edges}, {"freq", run_freq},   {"phase", run_phase}, {"bands", run_bands},
        {"program", run_program}, {"trim", run_trim}, {"l1hz", run_l1hz},
        {"agreement", run_agreement}, {"tie", run_tie}, {"tone", run_tone},
    };

    if (subcommand == "help" || subcommand == "--help" || subcommand == "-h") {
        std::cout << usage_text;
        return 0;
    }

    const auto found = subcommands.find(subcommand);
    if (found == subcommands.end()) {
        std::cerr << "pllmeas: unknown subcommand '" << subcommand << "'\n" << usage_text;
        return 1;
    }

    try {
        found->second(arguments);
    } catch (const std::exception& error) {
        std::fflush(stdout);
        std::cerr << "pllmeas " << subcommand << ": " << error.what() << "\n";
        return 1;
    }
    return 0;
}
