// ---------------------------------------------------------------------------
// test_partial.cpp    partial characterisations and the gain's vctrl
// ---------------------------------------------------------------------------
#include "harness.hpp"
#include "test_paths.hpp"
#include "tool_run.hpp"

#include "characterisation.hpp"
#include "controller.hpp"
#include "loop_analysis.hpp"
#include "loop_model.hpp"

#include <fstream>
#include <functional>
#include <sstream>
#include <unistd.h>

using namespace pll;

namespace {

std::string scratch(const std::string& name)
{
    return test_paths().scratch + "/" + std::to_string(getpid()) + "_partial_" + name;
}
std::string synthetic_file() { return test_paths().cases + "/char_synthetic.txt"; }
std::string tt_file() { return test_paths().cases + "/char_tt.txt"; }
std::string tt_search_bands_file() { return test_paths().cases + "/char_tt_search_bands.txt"; }

harness::ToolRun run_pllmodel(const std::vector<std::string>& arguments)
{
    return harness::run_tool(test_paths().pllmodel, arguments, scratch("run"));
}

bool starts(const std::string& line, const std::string& prefix) { return line.rfind(prefix, 0) == 0; }

int ring_band_of(const std::string& line)
{
    std::istringstream fields(line);
    std::string keyword;
    int band = -1;
    fields >> keyword >> band;
    return keyword == "ring" ? band : -1;
}

// Synthetic text with only the lines for which keep() is true, and extra lines added.
std::string synthetic_text(const std::function<bool(const std::string&)>& keep, const std::string& extra = "")
{
    std::istringstream lines(harness::read_text(synthetic_file()));
    std::string text;
    for (std::string line; std::getline(lines, line);)
        if (keep(line))
            text += line + "\n";
    return text + extra;
}

// Every band at vmid only, apart from the bands given whole.
std::string synthetic_partial(const std::vector<int>& whole_bands)
{
    return synthetic_text([&](const std::string& line) {
        const int band = ring_band_of(line);
        if (band < 0)
            return true;
        for (int whole : whole_bands)
            if (band == whole)
                return true;
        return line.find(" 0.600 ") != std::string::npos;
    });
}

// The records that a search run needs, every band at vmid only.
std::string synthetic_search_only()
{
    return synthetic_text([](const std::string& line) {
        if (ring_band_of(line) >= 0)
            return line.find(" 0.600 ") != std::string::npos;
        return starts(line, "#") || starts(line, "corner") || starts(line, "fref") || starts(line, "vdd") ||
               starts(line, "tap");
    });
}

Characterisation read_text(const std::string& text, Required required = Required::loop)
{
    std::istringstream input(text);
    return read_characterisation(input, "partial.txt", required);
}

std::string write_scratch(const std::string& name, const std::string& text)
{
    const std::string path = scratch(name);
    std::ofstream(path) << text;
    return path;
}

ControlPins open_pins(int band, int select)
{
    ControlPins pins;
    pins.pd      = false;
    pins.hold    = true;
    pins.pre     = false;
    pins.sel     = select;
    pins.band    = band;
    pins.trim    = 0;
    pins.m       = 4;
    pins.a       = 0;
    pins.div_rst = true;
    return pins;
}

// Charge into the filter from one reference edge that leads div by step.
double pulse_charge(const Characterisation& cell, double step)
{
    ControlPins pins = open_pins(3, 0);
    pins.hold    = false;
    pins.div_rst = false;
    pins.m       = 3;
    pins.a       = 2;
    LoopModel model(cell, std::make_unique<ManualController>(pins));
    model.preset(0.6);
    model.force_vco_frequency(700e6);
    model.align_divider(0.5 / cell.fref + step, 700e6);
    model.run_for(25e-9);
    const auto& filter = model.filter();
    return cell.c1_f * (filter.v1 - 0.6) + cell.c2_f * (filter.v2 - 0.6);
}

}  // namespace

// ---------------------------------------------------------------------------
// Ring bands
// ---------------------------------------------------------------------------

TEST(ring_band_point_within_reach)
{
    const RingBand band(3, {0.6021}, {700e6}, "char.txt");
    CHECK(!band.has_curve());
    CHECK_NEAR(band.value(0.6021), 700e6, 0);
    CHECK_NEAR(band.value(0.6021 + 0.9e-3), 700e6, 0);
    CHECK_NEAR(band.value(0.6021 - 0.9e-3), 700e6, 0);
    CHECK_THROWS(band.value(0.6021 + 1.1e-3),
                 "char.txt: band 3 has no ring curve (points at 0.6021 V only), needed at vset = 0.6032 V");
    CHECK_THROWS(band.value(0.6021 - 1.1e-3), "needed at vset = 0.6010 V");
    CHECK_THROWS(band.slope(0.6021), "band 3 has no ring curve (points at 0.6021 V only), needed for its Kvco");
    CHECK_THROWS(band.inverse(700e6), "needed for its vset at 700 MHz");
}

TEST(ring_band_nearest_point_and_curve)
{
    // points 1.5 mV apart, each answers for its own side
    const RingBand pair(5, {0.6000, 0.6015}, {800e6, 803e6});
    CHECK_NEAR(pair.value(0.6006), 800e6, 0);
    CHECK_NEAR(pair.value(0.6009), 803e6, 0);
    CHECK_THROWS(pair.value(0.6030), "points at 0.6000, 0.6015 V only");

    // four points give no curve, five do
    const RingBand four(1, {0.45, 0.54, 0.60, 0.66}, {5e8, 6e8, 6.6e8, 7.2e8});
    CHECK(!four.has_curve());
    CHECK_THROWS(four.value(0.57), "band 1 has no ring curve");
    const RingBand five(1, {0.45, 0.54, 0.60, 0.66, 0.75}, {5e8, 6e8, 6.6e8, 7.2e8, 8.1e8});
    CHECK(five.has_curve());
    CHECK_NEAR(five.value(0.60), 6.6e8, 1e-3);
    CHECK_NEAR(five.inverse(6.6e8), 0.60, 1e-9);
}

TEST(ring_band_falling_or_repeated_fails)
{
    CHECK_THROWS(RingBand(2, {0.5, 0.6}, {7e8, 6e8}), "does not rise");
    CHECK_THROWS(RingBand(2, {0.6, 0.5}, {7e8, 8e8}), "does not rise");
    CHECK_THROWS(RingBand(2, {0.6, 0.6}, {7e8, 7e8}), "two ring points");
    CHECK_THROWS(read_text(synthetic_partial({4}) + "ring 2 0.600 6.5e8\n"), "two ring points");
    CHECK_THROWS(read_text(synthetic_partial({4}) + "ring 2 0.700 6.0e8\n"), "band 2 does not rise");
}

TEST(ring_band_in_the_loop_model)
{
    // vset on the vmid tap (0.6 V), the band's one point 0.9 mV and 1.1 mV away
    auto cell = read_text(synthetic_partial({4}));
    cell.ring[3] = RingBand(3, {0.6009}, {705e6}, "partial.txt");
    LoopModel inside(cell, std::make_unique<ManualController>(open_pins(3, 2)));
    inside.run_for(100e-9);
    CHECK_NEAR(inside.vco_frequency(), 705e6, 0);
    CHECK_NEAR(inside.mon8_rising_count(), 705e6 * 100e-9 / 8, 1.5);

    cell.ring[3] = RingBand(3, {0.6011}, {705e6}, "partial.txt");
    LoopModel outside(cell, std::make_unique<ManualController>(open_pins(3, 2)));
    CHECK_THROWS(outside.run_for(100e-9), "partial.txt: band 3 has no ring curve (points at 0.6011 V only), "
                                          "needed at vset = 0.6000 V");
}

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

TEST(char_partial_reads)
{
    const auto cell = read_text(synthetic_partial({4}));
    CHECK(cell.loop_blocks);
    CHECK(cell.ring[4].has_curve());
    CHECK_NEAR(cell.ring[4].slope(0.63), 2.2 * 770e6, 1e3);
    for (int band : {0, 1, 2, 3, 5, 6, 7})
        CHECK(!cell.ring[band].has_curve() && cell.ring[band].points().size() == 1);
    CHECK_NEAR(cell.ring[2].value(0.6), 645e6, 0);
    CHECK_THROWS(read_text(synthetic_text([](const std::string& l) { return ring_band_of(l) != 6; })),
                 "partial.txt: missing ring points of band 6 (at least 1)");
}

TEST(char_search_reads_only_its_records)
{
    const auto cell = read_text(synthetic_search_only(), Required::search);
    CHECK(!cell.loop_blocks);
    CHECK_NEAR(cell.taps.vmid, 0.6, 1e-12);
    CHECK_NEAR(cell.ring[7].value(0.6), 1000e6, 0);

    // the same text lacks the loop records for every other command
    CHECK_THROWS(read_text(synthetic_search_only()), "partial.txt: missing record 'pfd reset_s'");

    // a search still needs its own records, read whole
    auto without = [](const std::string& prefix) {
        std::istringstream lines(synthetic_search_only());
        std::string text;
        for (std::string line; std::getline(lines, line);)
            if (!starts(line, prefix))
                text += line + "\n";
        return text;
    };
    CHECK_THROWS(read_text(without("tap      vmid"), Required::search), "missing record 'tap vmid'");
    CHECK_THROWS(read_text(without("ring     5"), Required::search), "missing ring points of band 5");
    CHECK_THROWS(read_text(without("fref"), Required::search), "missing record 'fref'");
    CHECK_THROWS(read_text(synthetic_search_only() + "pump 2 0.6 1.2O-5 1.2e-5\n", Required::search),
                 "cannot read '1.2O-5'");
}

TEST(char_without_sigma_reads)
{
    const auto cell = read_text(synthetic_text([](const std::string& l) { return !starts(l, "sigma"); }));
    CHECK(cell.sigma.empty());
    CHECK_THROWS(require_jitter_records(cell, 1e4, 25e6), "partial.txt: missing sigma records");
}

// ---------------------------------------------------------------------------
// Pump gain at gain_vctrl
// ---------------------------------------------------------------------------

TEST(gain_vctrl_scales_by_the_dc_current)
{
    // a pump current that rises as vctrl, 100 ps inside the 150 ps break, no offset
    auto cell = read_text(synthetic_partial({0, 1, 2, 3, 4, 5, 6, 7}));
    cell.pfd_offset = 0.0;
    const double unit = 12e-6;
    for (int code = 0; code < code_count; ++code) {
        cell.pump_up[code]   = LinearCurve({0.3, 0.9}, {0.5 * unit, 1.5 * unit});
        cell.pump_down[code] = cell.pump_up[code];
    }
    const double narrow = 100e-12 * cell.pump_gain[0];

    // measured at vmid the gain is taken as it stands
    cell.gain_vctrl = 0.60;
    CHECK_NEAR(pulse_charge(cell, 100e-12), narrow, 0.002 * narrow);

    // measured where the pump gives 1.25 times, and 0.8 times, its current at 0.6 V
    cell.gain_vctrl = 0.75;
    CHECK_NEAR(pulse_charge(cell, 100e-12), narrow / 1.25, 0.002 * narrow);
    CHECK_NEAR(pulse_charge(cell, -100e-12), -narrow / 1.25, 0.002 * narrow);
    cell.gain_vctrl = 0.48;
    CHECK_NEAR(pulse_charge(cell, 100e-12), narrow / 0.8, 0.002 * narrow);
}

TEST(gain_vctrl_missing_or_garbled_fails)
{
    const auto text = synthetic_text([](const std::string& l) { return !starts(l, "gain_vctrl"); });
    CHECK_THROWS(read_text(text), "partial.txt: missing record 'gain_vctrl'");
    CHECK_THROWS(read_text(text + "gain_vctrl 0.6O\n"), "cannot read '0.6O'");
    CHECK_THROWS(read_text(text + "gain_vctrl\n"), "'gain_vctrl' takes 1 values");
    CHECK_THROWS(read_text(text + "gain_vctrl 0.6 0.7\n"), "'gain_vctrl' takes 1 values");
    CHECK_THROWS(read_text(text + "gain_vctrl -0.6\n"), "gain_vctrl must be positive");
    CHECK_THROWS(read_text(text + "gain_vctrl 0.6\ngain_vctrl 0.6\n"), "record 'gain_vctrl' given twice");
    CHECK_THROWS(read_text(text + "gain_vctrl 0.95\n"), "gain_vctrl 0.95 V lies outside the pump records of code 0");

    // a search needs none
    const auto search = read_text(text, Required::search);
    CHECK_NEAR(search.ring[4].value(0.6), 770e6, 0);
    CHECK_FAILS(run_pllmodel({"calibrate", write_scratch("no_gain_vctrl.txt", text), "--n", "16"}),
                "missing record 'gain_vctrl'");
}

// ---------------------------------------------------------------------------
// Commands on partial files
// ---------------------------------------------------------------------------

TEST(search_command_gives_the_band_at_vmid)
{
    // 800 MHz lies between 770 and 840 MHz at vmid, 600 MHz nearest 590 MHz
    const std::string files[] = {synthetic_file(), write_scratch("search_only.txt", synthetic_search_only()),
                                 write_scratch("band4.txt", synthetic_partial({4}))};
    for (const auto& file : files) {
        const auto high = run_pllmodel({"search", file, "--n", "16"});
        CHECK(high.status == 0);
        CHECK(high.unreadable_lines == 0);
        CHECK_NEAR(high.figure("band"), 4, 0);
        CHECK_NEAR(high.figure("f_vmid_mhz"), 770, 1e-9);
        CHECK(high.figures.size() == 2);

        const auto low = run_pllmodel({"search", file, "--n", "12"});
        CHECK_NEAR(low.figure("band"), 1, 0);
        CHECK_NEAR(low.figure("f_vmid_mhz"), 590, 1e-9);
    }

    CHECK_FAILS(run_pllmodel({"search", synthetic_file()}), "--n is required");
    CHECK_FAILS(run_pllmodel({"search", synthetic_file(), "--n", "11"}), "from 12 to 16");
    CHECK_FAILS(run_pllmodel({"search", scratch("absent.txt"), "--n", "14"}), "cannot open");
    CHECK_FAILS(run_pllmodel({"calibrate", files[1], "--n", "16"}), "missing record 'pfd reset_s'");
}

TEST(calibrate_reads_a_partial_file)
{
    const auto whole = run_pllmodel({"calibrate", synthetic_file(), "--n", "16"});
    const auto partial = run_pllmodel({"calibrate", write_scratch("band4.txt", synthetic_partial({4})), "--n", "16"});
    CHECK(whole.status == 0 && partial.status == 0);
    for (const char* name : {"band", "code", "vlock_v", "lock_time_us"})
        CHECK_NEAR(partial.figure(name), whole.figure(name), 0);
    CHECK_NEAR(partial.figure("band"), 4, 0);
}

TEST(calibrate_fails_naming_the_band_without_its_curve)
{
    // the search at N = 16 hands band 4 on, known only at vmid
    const auto file = write_scratch("no_band4.txt", synthetic_partial({0, 1, 2, 3, 5, 6, 7}));
    const auto search = run_pllmodel({"search", file, "--n", "16"});
    CHECK_NEAR(search.figure("band"), 4, 0);
    CHECK_FAILS(run_pllmodel({"calibrate", file, "--n", "16"}),
                "no_band4.txt: band 4 has no ring curve (points at 0.6000 V only), needed at vset = 0.");
    CHECK_FAILS(run_pllmodel({"figures", file, "--loop-only"}), "band 4 has no ring curve");
    CHECK_FAILS(run_pllmodel({"step", file, "--n", "16", "--band", "4", "--code", "4", "--vctrl", "0.6177",
                              "--f-open", "800e6", "--step", "1e-9", "--cycles", "5", "--series",
                              scratch("step.txt")}),
                "band 4 has no ring curve (points at 0.6000 V only), needed at vset = 0.6177 V");
    CHECK_FAILS(run_pllmodel({"hold", file, file, "--n", "16", "--band", "4", "--code", "4"}),
                "band 4 has no ring curve (points at 0.6000 V only), needed for its vset at 800 MHz");
}

TEST(commands_without_sigma_records)
{
    const auto file = write_scratch("no_sigma.txt",
                                    synthetic_text([](const std::string& l) { return !starts(l, "sigma"); }));
    CHECK(run_pllmodel({"calibrate", file, "--n", "14"}).status == 0);
    CHECK(run_pllmodel({"cold", file, "--n", "14", "--trace", scratch("cold.txt")}).status == 0);
    CHECK(run_pllmodel({"hold", file, file, "--n", "14", "--band", "3", "--code", "3"}).status == 0);
    CHECK(run_pllmodel({"step", file, "--n", "16", "--band", "4", "--code", "4", "--vctrl", "0.6177", "--f-open",
                        "800e6", "--step", "1e-9", "--cycles", "5", "--series", scratch("step.txt")})
              .status == 0);
    CHECK(run_pllmodel({"handoff", file, "--n", "16", "--band", "4", "--code", "4", "--vctrl", "0.6", "--tap",
                        "vmid", "--cycles", "5", "--series", scratch("handoff.txt")})
              .status == 0);
    CHECK_FAILS(run_pllmodel({"figures", file}), "no_sigma.txt: missing sigma records");
    CHECK_FAILS(run_pllmodel({"noise", file, "--n", "14", "--out", scratch("noise.txt")}), "missing sigma records");

    // the loop figures alone, equal to those of the whole command
    const auto loop = run_pllmodel({"figures", file, "--loop-only"});
    const auto whole = run_pllmodel({"figures", synthetic_file()});
    CHECK(loop.status == 0);
    CHECK(loop.unreadable_lines == 0);
    std::size_t kept = 0;
    for (const auto& figure : whole.figures) {
        const std::string& name = figure.first;
        const bool jitter = starts(name, "jitter") || starts(name, "floor_") || starts(name, "l1hz");
        CHECK(loop.count(name) == (jitter ? 0u : 1u));
        if (!jitter) {
            CHECK_NEAR(loop.figure(name), figure.second, 0);
            ++kept;
        }
    }
    CHECK(kept == loop.figures.size());
    CHECK(kept > 80);
    CHECK_FAILS(run_pllmodel({"figures", file, "--loop-only", "--seed", "3"}), "--loop-only leaves out");
}

// ---------------------------------------------------------------------------
// tt corner reduced to its search bands
// ---------------------------------------------------------------------------

TEST(tt_search_bands_give_the_whole_figures)
{
    for (int divide = 12; divide <= 16; ++divide) {
        const auto whole = run_pllmodel({"search", tt_file(), "--n", std::to_string(divide)});
        const auto reduced = run_pllmodel({"search", tt_search_bands_file(), "--n", std::to_string(divide)});
        CHECK_NEAR(whole.figure("band"), divide - 11, 0);
        CHECK_NEAR(reduced.figure("band"), divide - 11, 0);
        CHECK_NEAR(reduced.figure("f_vmid_mhz"), whole.figure("f_vmid_mhz"), 0);
    }

    const auto whole = run_pllmodel({"figures", tt_file()});
    const auto reduced = run_pllmodel({"figures", tt_search_bands_file()});
    CHECK(whole.status == 0 && reduced.status == 0);
    CHECK(whole.figures.size() == reduced.figures.size());
    CHECK(whole.figures.size() > 90);
    for (const auto& figure : whole.figures)
        CHECK_NEAR(reduced.figure(figure.first), figure.second, 0);
}

// ---------------------------------------------------------------------------
// Gain records of some codes only
// ---------------------------------------------------------------------------

// The tt file with the pump_gain and pump_wide records of the codes given only.
std::string tt_gain_codes(const std::vector<int>& codes)
{
    std::istringstream lines(harness::read_text(tt_file()));
    std::string text;
    for (std::string line; std::getline(lines, line);) {
        bool keep = true;
        if (starts(line, "pump_gain") || starts(line, "pump_wide")) {
            std::istringstream fields(line);
            std::string keyword;
            int code = -1;
            fields >> keyword >> code;
            keep = false;
            for (int given : codes)
                keep = keep || code == given;
        }
        if (keep)
            text += line + "\n";
    }
    return text;
}

TEST(char_gain_of_some_codes_reads)
{
    const auto whole = read_text(harness::read_text(tt_file()));
    const auto cell = read_text(tt_gain_codes({3, 5}));
    CHECK(cell.has_gain(3) && cell.has_gain(5));
    CHECK(!cell.has_gain(0) && !cell.has_gain(4) && !cell.has_gain(7));
    CHECK(!cell.has_gain(-1) && !cell.has_gain(8));

    // a whole code reads its own record, equal to the whole file's
    CHECK_NEAR(pump_gain_at(cell, 3), whole.pump_gain[3], 0);
    CHECK_NEAR(pump_gain_at(cell, 5), whole.pump_gain[5], 0);
    CHECK_NEAR(pump_gain_at(whole, 7), whole.pump_gain[7], 1e-18);

    // any code or neighbour without records fails, naming it and the codes given
    CHECK_THROWS(pump_gain_at(cell, 4), "partial.txt: code 4 has no pump gain records (given for codes 3 5)");
    CHECK_THROWS(pump_gain_at(cell, 3.5), "code 4 has no pump gain records");
    CHECK_THROWS(pump_gain_at(cell, 2.5), "code 2 has no pump gain records");
    CHECK_THROWS(ideal_code(cell, 16, 5, 1.94e6), "has no pump gain records");
}

TEST(char_gain_records_missing_or_unpaired_fail)
{
    CHECK_THROWS(read_text(tt_gain_codes({})), "partial.txt: missing pump_gain and pump_wide records (at least one code)");
    CHECK_THROWS(read_text(tt_gain_codes({3}) + "pump_gain  6 2e-5\n"), "missing pump_wide record of code 6");
    CHECK_THROWS(read_text(tt_gain_codes({3}) + "pump_wide  1 2e-5 1e-10\n"), "missing pump_gain record of code 1");
    CHECK_THROWS(read_text(tt_gain_codes({3}) + "pump_gain  3 2.O5e-5\n"), "cannot read '2.O5e-5'");
}

TEST(commands_on_the_codes_the_loop_uses)
{
    // every N calibrates to code 3 at tt, so its records alone give the same loop figures
    const auto file = write_scratch("code3.txt", tt_gain_codes({3}));
    const auto whole = run_pllmodel({"figures", tt_file(), "--loop-only"});
    const auto reduced = run_pllmodel({"figures", file, "--loop-only"});
    CHECK(whole.status == 0 && reduced.status == 0);
    for (int divide = 12; divide <= 16; ++divide)
        CHECK_NEAR(reduced.figure("code_n" + std::to_string(divide)), 3, 0);
    std::size_t compared = 0;
    for (const auto& figure : whole.figures) {
        const bool interpolated = starts(figure.first, "ideal_code") || starts(figure.first, "g_recentred");
        CHECK(reduced.count(figure.first) == (interpolated ? 0u : 1u));
        if (!interpolated) {
            CHECK_NEAR(reduced.figure(figure.first), figure.second, 0);
            ++compared;
        }
    }
    CHECK(compared == reduced.figures.size());
    CHECK(compared == 77);   // 14 for each divide ratio and 7 over all of them

    // a file whose only code is another one fails, naming the code the logic starts on
    const auto other = write_scratch("code5.txt", tt_gain_codes({5}));
    CHECK_FAILS(run_pllmodel({"calibrate", other, "--n", "16"}), "code5.txt: code 3 has no pump gain records (given for codes 5)");
    CHECK_FAILS(run_pllmodel({"hold", file, other, "--n", "16", "--band", "5", "--code", "3"}),
                "code5.txt: code 3 has no pump gain records");
    CHECK(run_pllmodel({"hold", file, file, "--n", "16", "--band", "5", "--code", "3"}).status == 0);
}
