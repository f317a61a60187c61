// ---------------------------------------------------------------------------
// test_measure.cpp    library tests on synthetic edges
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include "bands.hpp"
#include "divider.hpp"
#include "edges.hpp"
#include "jitter.hpp"
#include "phase.hpp"
#include "trim.hpp"
#include "waveform.hpp"

#include <sstream>
#include <utility>

using namespace pll;

namespace {

constexpr double time_tolerance = 1e-15;

struct Signal {
    std::vector<double> time;
    std::vector<double> value;

    void add(double t, double v)
    {
        time.push_back(t);
        value.push_back(v);
    }
};

// Trapezoid clock, 0 to level, ramps of 100 ps centred on each edge time.
Signal clock_signal(const std::vector<double>& rise_times, double high_time, double level = 1.2)
{
    const double ramp = 100e-12;
    Signal signal;
    signal.add(0.0, 0.0);
    for (double rise : rise_times) {
        signal.add(rise - ramp / 2, 0.0);
        signal.add(rise + ramp / 2, level);
        signal.add(rise + high_time - ramp / 2, level);
        signal.add(rise + high_time + ramp / 2, 0.0);
    }
    signal.add(rise_times.back() + 2 * high_time + ramp, 0.0);
    return signal;
}

std::vector<double> edge_train(double first, double period, int count)
{
    std::vector<double> edges;
    for (int k = 0; k < count; ++k)
        edges.push_back(first + k * period);
    return edges;
}

std::vector<double> shifted(std::vector<double> edges, const std::vector<double>& offsets)
{
    for (size_t k = 0; k < edges.size(); ++k)
        edges[k] += offsets[k % offsets.size()];
    return edges;
}

Band band(long number, double f_low, double f_high, double v_low = 0.45, double v_high = 0.75)
{
    Band result;
    result.number = number;
    result.v_low  = v_low;
    result.v_high = v_high;
    result.f_low  = f_low;
    result.f_high = f_high;
    return result;
}

Waveform waveform_from(const std::string& text)
{
    std::istringstream input(text);
    return parse_waveform(input, "memory.txt");
}

}  // namespace

// -- Edges -------------------------------------------------------------------

TEST(edge_interpolates_between_samples)
{
    const std::vector<double> time  = {0.0, 100e-12, 200e-12};
    const std::vector<double> value = {0.0, 1.2, 1.2};
    const auto edges = find_edges(time, value, 0.3, Slope::rising);
    CHECK(edges.size() == 1);
    if (edges.size() == 1)
        CHECK_NEAR(edges[0], 25e-12, time_tolerance);
}

TEST(rising_and_falling_edges_differ)
{
    // 30% duty, so a swapped slope shows as a 6 ns shift
    const auto rises  = edge_train(5e-9, 20e-9, 4);
    const auto signal = clock_signal(rises, 6e-9);

    const auto rising  = find_edges(signal.time, signal.value, 0.6, Slope::rising);
    const auto falling = find_edges(signal.time, signal.value, 0.6, Slope::falling);
    CHECK(rising.size() == 4);
    CHECK(falling.size() == 4);
    for (size_t k = 0; k < rising.size() && k < falling.size(); ++k) {
        CHECK_NEAR(rising[k], rises[k], time_tolerance);
        CHECK_NEAR(falling[k], rises[k] + 6e-9, time_tolerance);
    }
}

TEST(edge_threshold_sets_crossing)
{
    // 25% of a 100 ps ramp is 25 ps ahead of its centre
    const auto signal = clock_signal({5e-9}, 4e-9, 1.2);
    const auto edges  = find_edges(signal.time, signal.value, 0.3, Slope::rising);
    CHECK(edges.size() == 1);
    if (!edges.empty())
        CHECK_NEAR(edges[0], 5e-9 - 25e-12, time_tolerance);
}

TEST(edge_window_limits)
{
    const auto signal = clock_signal(edge_train(5e-9, 10e-9, 6), 5e-9);
    TimeWindow window;
    window.from = 20e-9;
    window.to   = 45e-9;
    const auto edges = find_edges(signal.time, signal.value, 0.6, Slope::rising, window);
    CHECK(edges.size() == 3);
    if (edges.size() == 3) {
        CHECK_NEAR(edges.front(), 25e-9, time_tolerance);
        CHECK_NEAR(edges.back(), 45e-9, time_tolerance);
    }
}

TEST(flat_top_at_threshold_counts_once)
{
    const std::vector<double> time  = {0, 1, 2, 3, 4, 5};
    const std::vector<double> value = {0.0, 0.6, 0.6, 0.6, 1.2, 0.0};
    CHECK(find_edges(time, value, 0.6, Slope::rising).size() == 1);
    CHECK(find_edges(time, value, 0.6, Slope::falling).size() == 1);

    // dip to the threshold and back is not an edge pair
    const std::vector<double> dip = {1.2, 0.6, 1.2, 1.2, 1.2, 1.2};
    CHECK(find_edges(time, dip, 0.6, Slope::rising).empty());
}

TEST(periods_of_edges)
{
    const auto result = periods({1e-9, 3e-9, 6e-9});
    CHECK(result.size() == 2);
    if (result.size() == 2) {
        CHECK_NEAR(result[0], 2e-9, time_tolerance);
        CHECK_NEAR(result[1], 3e-9, time_tolerance);
    }
}

// -- Frequency ---------------------------------------------------------------

TEST(frequency_of_reference_clock)
{
    const auto signal = clock_signal(edge_train(3e-9, 20e-9, 11), 10e-9);
    const auto result = measure_frequency(find_edges(signal.time, signal.value, 0.6, Slope::rising));
    CHECK(result.cycles == 10);
    CHECK_NEAR(result.period, 20e-9, 1e-18);
    CHECK_NEAR(result.frequency, 50e6, 1e-3);
}

TEST(frequency_of_vco_clock)
{
    const double period = 1.0 / 700e6;
    const auto signal   = clock_signal(edge_train(1e-9, period, 30), period / 2);
    const auto result   = measure_frequency(find_edges(signal.time, signal.value, 0.6, Slope::rising));
    CHECK(result.cycles == 29);
    CHECK_NEAR(result.frequency, 700e6, 1.0);
}

TEST(frequency_needs_two_edges)
{
    CHECK_THROWS(measure_frequency({}), "too few edges");
    CHECK_THROWS(measure_frequency({1e-9}), "too few edges");
}

// -- Phase -------------------------------------------------------------------

TEST(lagging_divider_gives_positive_error)
{
    const auto reference = edge_train(10e-9, 20e-9, 10);
    const auto divider   = shifted(reference, {200e-12});
    const auto result    = measure_phase(reference, divider);
    CHECK(result.pairs == 10);
    CHECK_NEAR(result.final_error, 200e-12, time_tolerance);
    CHECK_NEAR(result.peak_error, 200e-12, time_tolerance);
    CHECK(result.lock_cycles == 0);
    CHECK(!result.settled);
}

TEST(leading_divider_gives_negative_error)
{
    const auto reference = edge_train(10e-9, 20e-9, 10);
    const auto divider   = shifted(reference, {-200e-12});
    const auto result    = measure_phase(reference, divider, 300e-12);
    CHECK_NEAR(result.final_error, -200e-12, time_tolerance);
    CHECK(result.lock_cycles == 10);
    CHECK(result.settled);
    CHECK_NEAR(result.settle_time, 10e-9, time_tolerance);
}

TEST(lock_cycles_count_final_run)
{
    const auto reference = edge_train(10e-9, 20e-9, 8);
    const std::vector<double> errors = {900e-12, -400e-12, 150e-12, 60e-12, 130e-12, 90e-12, -95e-12, 20e-12};
    const auto result = measure_phase(reference, shifted(reference, errors));
    CHECK(result.pairs == 8);
    CHECK(result.lock_cycles == 3);
    CHECK(result.settled);
    CHECK_NEAR(result.settle_time, reference[5], time_tolerance);
    CHECK_NEAR(result.final_error, 20e-12, time_tolerance);
    CHECK_NEAR(result.peak_error, 900e-12, time_tolerance);
}

TEST(peak_error_keeps_sign_either_order)
{
    const auto reference = edge_train(10e-9, 20e-9, 4);

    const auto negative = measure_phase(reference, shifted(reference, {500e-12, -800e-12, 10e-12, 0.0}));
    CHECK_NEAR(negative.peak_error, -800e-12, time_tolerance);

    const auto positive = measure_phase(reference, shifted(reference, {-500e-12, 800e-12, 10e-12, 0.0}));
    CHECK_NEAR(positive.peak_error, 800e-12, time_tolerance);

    const auto larger_first = measure_phase(reference, shifted(reference, {-800e-12, 500e-12, 10e-12, 0.0}));
    CHECK_NEAR(larger_first.peak_error, -800e-12, time_tolerance);
}

TEST(missing_divider_edge_breaks_lock_run)
{
    const auto reference = edge_train(10e-9, 20e-9, 10);
    auto divider = shifted(reference, {10e-12});
    divider.erase(divider.begin() + 6);

    const auto result = measure_phase(reference, divider);
    CHECK(result.pairs == 9);
    CHECK(result.lock_cycles == 3);
    CHECK_NEAR(result.settle_time, reference[7], time_tolerance);
}

TEST(divider_beyond_half_period_is_unpaired)
{
    const auto reference = edge_train(10e-9, 20e-9, 6);
    const auto divider   = shifted(reference, {0.0, 0.0, 0.0, 0.0, 0.0, 30e-12});
    auto late = divider;
    late[2] += 10.5e-9;

    const auto result = measure_phase(reference, late);
    CHECK(result.cycles.size() == 6);
    CHECK(!result.cycles[2].paired);
    CHECK(result.pairs == 5);
    CHECK(result.lock_cycles == 3);
}

TEST(edges_near_record_ends_are_skipped)
{
    // the last divider edge falls after the record ends
    const auto reference = edge_train(15e-9, 20e-9, 6);
    auto divider = shifted(reference, {50e-12});
    divider.pop_back();

    const double record_end = reference.back() + 2e-9;
    const auto result = measure_phase(reference, divider, default_phase_tolerance, 0.0, record_end);
    CHECK(result.cycles.size() == 5);
    CHECK(result.lock_cycles == 5);
    CHECK_NEAR(result.final_error, 50e-12, time_tolerance);
}

TEST(phase_rejects_bad_input)
{
    CHECK_THROWS(measure_phase({10e-9}, {10e-9}), "too few reference edges");
    CHECK_THROWS(measure_phase({10e-9, 30e-9}, {}), "no divider edges");
    CHECK_THROWS(measure_phase({10e-9, 30e-9, 50e-9}, {200e-9}), "no divider edge within");
}

// -- Divider programming -----------------------------------------------------

TEST(four_five_prescaler_table)
{
    const long expected[][3] = {
        // N   M  A
        {12, 3, 0},
        {13, 3, 1},
        {14, 3, 2},
        {15, 3, 3},
        {16, 4, 0},
    };
    for (const auto& row : expected) {
        const auto program = program_pulse_swallow(row[0], 4);
        CHECK(program.program_count == row[1]);
        CHECK(program.swallow_count == row[2]);
    }
}

TEST(thirty_two_prescaler)
{
    const auto low = program_pulse_swallow(2038, 32);
    CHECK(low.program_count == 63);
    CHECK(low.swallow_count == 22);

    const auto high = program_pulse_swallow(2110, 32);
    CHECK(high.program_count == 65);
    CHECK(high.swallow_count == 30);
}

TEST(unreachable_ratio_rejected)
{
    CHECK_THROWS(program_pulse_swallow(11, 4), "A = 3 exceeds M = 2");
    CHECK_THROWS(program_pulse_swallow(3, 4), "cannot be programmed");
    CHECK_THROWS(program_pulse_swallow(0, 4), "must be positive");
    CHECK_THROWS(program_pulse_swallow(14, 1), "modulus");

    // A equal to M is the edge of the valid range
    const auto edge = program_pulse_swallow(15, 4);
    CHECK(edge.swallow_count == edge.program_count);
}

// -- Band table --------------------------------------------------------------

TEST(band_figures_of_overlapping_bands)
{
    const auto figures = band_figures({band(2, 760e6, 1000e6), band(0, 520e6, 700e6),
                                       band(3, 900e6, 1260e6), band(1, 600e6, 810e6)});
    CHECK_NEAR(figures.cover_low, 520e6, 1.0);
    CHECK_NEAR(figures.cover_high, 1260e6, 1.0);
    CHECK_NEAR(figures.overlap_pct, 100.0 * 50.0 / 210.0, 1e-9);
    CHECK_NEAR(figures.kvco_max, 1.2e9, 1.0);
    CHECK_NEAR(figures.kvco_min, 0.6e9, 1.0);
}

TEST(least_overlap_either_order)
{
    // 40% between bands 0 and 1, 20% between 1 and 2, then reversed
    const auto last_worst = band_figures({band(0, 600e6, 700e6), band(1, 660e6, 760e6), band(2, 740e6, 840e6)});
    CHECK_NEAR(last_worst.overlap_pct, 20.0, 1e-9);

    const auto first_worst = band_figures({band(0, 600e6, 700e6), band(1, 680e6, 780e6), band(2, 740e6, 840e6)});
    CHECK_NEAR(first_worst.overlap_pct, 20.0, 1e-9);
}

TEST(overlap_uses_narrower_band)
{
    // 50 MHz shared, 100 MHz narrower, 400 MHz wider
    CHECK_NEAR(overlap_percent(band(0, 600e6, 700e6), band(1, 650e6, 1050e6)), 50.0, 1e-9);
    CHECK_NEAR(overlap_percent(band(1, 650e6, 1050e6), band(0, 600e6, 700e6)), 50.0, 1e-9);
}

TEST(band_gap_is_negative)
{
    const auto figures = band_figures({band(0, 600e6, 700e6), band(1, 650e6, 760e6),
                                       band(2, 800e6, 1000e6, 0.40, 0.80)});
    CHECK_NEAR(figures.overlap_pct, -100.0 * 40.0 / 110.0, 1e-9);
    CHECK_NEAR(figures.cover_low, 800e6, 1.0);
    CHECK_NEAR(figures.cover_high, 1000e6, 1.0);
}

TEST(widest_stretch_either_order)
{
    const auto wide_low  = band_figures({band(0, 500e6, 700e6), band(1, 650e6, 800e6), band(2, 900e6, 1000e6)});
    CHECK_NEAR(wide_low.cover_low, 500e6, 1.0);
    CHECK_NEAR(wide_low.cover_high, 800e6, 1.0);

    const auto wide_high = band_figures({band(0, 500e6, 600e6), band(1, 700e6, 850e6), band(2, 800e6, 1000e6)});
    CHECK_NEAR(wide_high.cover_low, 700e6, 1.0);
    CHECK_NEAR(wide_high.cover_high, 1000e6, 1.0);
}

TEST(kvco_extremes_either_order)
{
    // 0.8 and 1.6 GHz/V over a 0.3 V window
    const auto rising  = band_figures({band(0, 600e6, 840e6), band(1, 700e6, 1180e6)});
    CHECK_NEAR(rising.kvco_max, 1.6e9, 1.0);
    CHECK_NEAR(rising.kvco_min, 0.8e9, 1.0);

    const auto falling = band_figures({band(0, 600e6, 1080e6), band(1, 700e6, 940e6)});
    CHECK_NEAR(falling.kvco_max, 1.6e9, 1.0);
    CHECK_NEAR(falling.kvco_min, 0.8e9, 1.0);
}

TEST(band_table_parsing)
{
    std::istringstream good("# band v_lo v_hi f_lo f_hi\n\n 1 0.45 0.75 6e8 7e8  # slow\n0 0.45 0.75 5e8 6.5e8\n");
    const auto bands = parse_band_table(good, "good.txt");
    CHECK(bands.size() == 2);

    std::istringstream short_line("0 0.45 0.75 5e8\n");
    CHECK_THROWS(parse_band_table(short_line, "short.txt"), "short.txt:1:");

    std::istringstream garbled("0 0.45 0.75 5e8 6e8\n1 0.45 0.7x 6e8 7e8\n");
    CHECK_THROWS(parse_band_table(garbled, "garbled.txt"), "garbled.txt:2: cannot read '0.7x'");

    std::istringstream reversed("0 0.75 0.45 5e8 6e8\n");
    CHECK_THROWS(parse_band_table(reversed, "reversed.txt"), "v_hi must be above v_lo");

    CHECK_THROWS(band_figures({band(0, 5e8, 6e8), band(0, 6e8, 7e8)}), "listed twice");
    CHECK_THROWS(band_figures({band(0, 5e8, 6e8)}), "at least 2 bands");
    CHECK_THROWS(band_figures({band(0, 5e8, 5e8), band(1, 5e8, 6e8)}), "no frequency range");
    CHECK_THROWS(read_band_table("no/such/table.txt"), "no/such/table.txt: cannot open");
}

// -- Pump trim ---------------------------------------------------------------

TEST(trim_code_hits_exact_ratio)
{
    const double target = 1e6;
    const double n      = 14;
    for (int code = 0; code <= trim_code_max; ++code) {
        const double difference = target * n / std::pow(1.25, code);
        const auto choice = choose_trim_code(difference, n, target);
        CHECK(choice.code == code);
        CHECK_NEAR(choice.ratio_error_pct, 0.0, 1e-9);
    }
}

TEST(trim_code_chooses_by_log_ratio)
{
    // 0.891 at code 2 and 1.114 at code 3: nearer 1 by difference at code 2, by ratio at code 3
    const double target     = 1e6;
    const double n          = 12;
    const double difference = 0.891 * target * n / std::pow(1.25, 2);
    const auto choice = choose_trim_code(difference, n, target);
    CHECK(choice.code == 3);
    CHECK_NEAR(choice.ratio_error_pct, 100.0 * (0.891 * 1.25 - 1.0), 1e-9);
}

TEST(trim_code_saturates)
{
    const auto high = choose_trim_code(100e6, 12, 1e6);
    CHECK(high.code == 0);
    CHECK_NEAR(high.ratio_error_pct, 100.0 * (100.0 / 12.0 - 1.0), 1e-9);

    const auto low = choose_trim_code(1e6, 16, 1e6);
    CHECK(low.code == 7);
    CHECK_NEAR(low.ratio_error_pct, 100.0 * (std::pow(1.25, 7) / 16.0 - 1.0), 1e-9);

    CHECK_THROWS(choose_trim_code(0.0, 12, 1e6), "must be positive");
}

// -- Jitter floor ------------------------------------------------------------

TEST(sigmas_add_in_power)
{
    CHECK_NEAR(sum_in_power({3e-15, 4e-15}), 5e-15, 1e-27);
    CHECK_NEAR(sum_in_power({2e-12}), 2e-12, 1e-24);
    CHECK_THROWS(sum_in_power({}), "no jitter sigma");
    CHECK_THROWS(sum_in_power({1e-12, -1e-12}), "negative");
}

TEST(l1hz_and_predicted_floor)
{
    // 20 lg(2 pi x 1 ps) = -224.036 dB
    const double l1hz = l1hz_dbc(1e-12);
    CHECK_NEAR(l1hz, -224.0364, 1e-3);
    CHECK_NEAR(l1hz_dbc(2e-12) - l1hz, 6.0206, 1e-3);

    const double floor = floor_predicted_dbc(l1hz, 16, 50e6);
    CHECK_NEAR(floor, -224.0364 + 24.0824 + 76.9897, 1e-3);
    CHECK_THROWS(l1hz_dbc(0.0), "positive");
}

// -- Waveform files ----------------------------------------------------------

TEST(waveform_columns_by_name)
{
    const auto waveform = waveform_from(" time  v(ref)  V(XDUT.DIV) \n 0 0 1\n 1e-9 1.2 0.5\n 2e-9 0.0 0.25\n");
    CHECK(waveform.names.size() == 3);
    CHECK(waveform.time().size() == 3);
    CHECK_NEAR(waveform.column("v(xdut.div)")[1], 0.5, 0.0);
    CHECK_NEAR(waveform.column("V(REF)")[1], 1.2, 0.0);
    CHECK_NEAR(waveform.end(), 2e-9, 0.0);
    CHECK_THROWS(waveform.column("ref"), "no column named 'ref'");
    CHECK_THROWS(waveform.column("v(div)"), "(columns: time v(ref) V(XDUT.DIV))");
}

TEST(waveform_rejects_bad_files)
{
    CHECK_THROWS(read_waveform("no/such/wave.txt"), "no/such/wave.txt: cannot open file");
    CHECK_THROWS(waveform_from(""), "empty file");
    CHECK_THROWS(waveform_from("time v(a)\n"), "fewer than two data rows");
    CHECK_THROWS(waveform_from("0 0\n1 1\n"), "header");
    CHECK_THROWS(waveform_from("time v(a)\n0 0\n1e-9 1.2 7\n"), "memory.txt:3: expected 2 numbers");
    CHECK_THROWS(waveform_from("time v(a)\n0 0\n1e-9 1.2\n2e-9 nan\n"), "memory.txt:4: cannot read 'nan'");
    CHECK_THROWS(waveform_from("time v(a)\n0 0\n1e-9 1..2\n"), "memory.txt:3: cannot read '1..2'");
    CHECK_THROWS(waveform_from("time v(a)\n0 0\n2e-9 1\n1e-9 0\n"), "time runs backwards");
}
