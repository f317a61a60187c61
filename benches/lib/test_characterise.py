# ---------------------------------------------------------------------------
# test_characterise.py    tests of the characterisation arithmetic
# ---------------------------------------------------------------------------
import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchtest import FailureExpected
import characterise


class RingDeck(FailureExpected):
    LEVELS = {"vacc_lo": 0.45, "vtrim_lo": 0.54, "vmid": 0.60, "vtrim_hi": 0.66, "vacc_hi": 0.75}

    def source(self, levels):
        text = characterise.ring_deck(1.2, 5, 8e-12, levels)
        line = next(l for l in text.splitlines() if l.startswith("v_vc"))
        values = line[line.index("pwl(") + 4:line.rindex(")")].split()
        return text, [(float(values[k]), float(values[k + 1])) for k in range(0, len(values), 2)]

    def test_vctrl_holds_each_level_over_its_window(self):
        _, points = self.source(self.LEVELS)
        for k, tap in enumerate(characterise.TAPS):
            stop = characterise.segment_end(k)
            start = stop - characterise.RING_SETTLE + characterise.RING_RAMP
            held = [v for t, v in points if start - 1e-15 <= t <= stop + 1e-15]
            before = [v for t, v in points if t <= start + 1e-15]
            self.assertAlmostEqual(before[-1], self.LEVELS[tap], places=5)
            self.assertTrue(all(abs(v - self.LEVELS[tap]) < 1e-6 for v in held), tap)

    def test_steps_are_ramps_of_ring_ramp(self):
        _, points = self.source(self.LEVELS)
        rises = [(t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]
        self.assertEqual(len(rises), len(characterise.TAPS) - 1)
        for rise in rises:
            self.assertAlmostEqual(rise / characterise.RING_RAMP, 1, places=6)

    def test_closed_loop_select_and_no_ladder_pins(self):
        text, _ = self.source(self.LEVELS)
        for name in ("s0", "s1", "s2"):
            self.assertIn("v_%s  %s_src 0 0\n" % (name, name), text)

    def test_later_first_level_shifts_every_step(self):
        text = characterise.ring_deck(1.2, 5, 8e-12, self.LEVELS, 100e-9)
        line = next(l for l in text.splitlines() if l.startswith("v_vc"))
        values = line[line.index("pwl(") + 4:line.rindex(")")].split()
        times = [float(values[k]) for k in range(0, len(values), 2)]
        self.assertAlmostEqual(times[1] / 100e-9, 1, places=9)
        self.assertAlmostEqual(times[-1] / (characterise.segment_end(3, 100e-9) + characterise.RING_RAMP), 1,
                               places=9)

    def test_two_levels_under_their_own_name(self):
        text = characterise.ring_deck(1.2, 5, 8e-12, self.LEVELS, taps=["vtrim_lo", "vtrim_hi"],
                                      name="kvco_b5", options="method=trap noopiter gmin=1e-15")
        line = next(l for l in text.splitlines() if l.startswith("v_vc"))
        values = [float(v) for v in line[line.index("pwl(") + 4:line.rindex(")")].split()]
        self.assertEqual(values[1::2], [0.54, 0.54, 0.66])
        self.assertIn("wrdata kvco_b5.txt", text)
        self.assertIn(".options method=trap noopiter gmin=1e-15\n", text)

    def test_missing_level_fails(self):
        levels = dict(self.LEVELS)
        del levels["vmid"]
        with self.assertRaises(KeyError):
            characterise.ring_deck(1.2, 5, 8e-12, levels)


class BandBound(FailureExpected):
    TOPS = {7: 1 / 0.754e-9, 6: 1 / 0.835e-9, 5: 1 / 0.919e-9}

    def test_period_extrapolated_from_two_nearest_above(self):
        bound = characterise.band_bound({7: self.TOPS[7], 6: self.TOPS[6]}, 4)
        self.assertAlmostEqual(bound * 0.997e-9 / characterise.BOUND_MARGIN, 1, places=9)

    def test_nearest_two_in_either_order(self):
        forward = characterise.band_bound(dict(self.TOPS), 3)
        backward = characterise.band_bound(dict(reversed(list(self.TOPS.items()))), 3)
        self.assertEqual(forward, backward)
        self.assertAlmostEqual(forward * (0.919e-9 + 2 * 0.084e-9) / characterise.BOUND_MARGIN, 1,
                               places=9)

    def test_one_band_above_gives_its_top(self):
        self.assertEqual(characterise.band_bound({7: 1.3e9}, 6), 1.3e9)

    def test_never_above_the_nearest_top(self):
        self.assertEqual(characterise.band_bound({7: 1.000e9, 6: 0.999e9}, 5), 0.999e9)

    def test_no_band_above_fails(self):
        self.assertFails(characterise.band_bound, {3: 1e9}, 5)

    def test_band_above_no_slower_fails(self):
        self.assertFails(characterise.band_bound, {7: 1.0e9, 6: 1.1e9}, 5)


class FilterFit(FailureExpected):
    def samples(self, r, c1, c2):
        return [(f, characterise.filter_admittance(r, c1, c2, f)) for f in characterise.FILTER_FREQS]

    def test_recovers_the_built_filter(self):
        r, c1, c2, worst = characterise.fit_filter(self.samples(4900, 304e-12, 2.3e-12))
        self.assertAlmostEqual(r / 4900, 1, places=4)
        self.assertAlmostEqual(c1 / 304e-12, 1, places=4)
        self.assertAlmostEqual(c2 / 2.3e-12, 1, places=4)
        self.assertLess(worst, 1e-6)

    def test_tells_c1_from_c2_in_any_order(self):
        samples = self.samples(2000, 100e-12, 5e-12)
        r, c1, c2, _ = characterise.fit_filter(list(reversed(samples)))
        self.assertAlmostEqual(c1 / 100e-12, 1, places=4)
        self.assertAlmostEqual(c2 / 5e-12, 1, places=4)
        self.assertAlmostEqual(r / 2000, 1, places=4)

    def test_plain_capacitor_does_not_fit(self):
        samples = [(f, complex(0, 2 * math.pi * f * 300e-12)) for f in characterise.FILTER_FREQS]
        self.assertFails(characterise.fit_filter, samples)

    def test_parallel_rc_does_not_fit(self):
        samples = [(f, complex(1 / 4900, 2 * math.pi * f * 300e-12)) for f in characterise.FILTER_FREQS]
        self.assertFails(characterise.fit_filter, samples)


class Slope(FailureExpected):
    def test_known_line(self):
        self.assertAlmostEqual(characterise.fit_slope([-2e-10, -1e-10, 0, 1e-10, 2e-10],
                                                      [-6e-15, -3e-15, 0, 3e-15, 6e-15]), 30e-6)

    def test_negative_slope_keeps_its_sign(self):
        self.assertAlmostEqual(characterise.fit_slope([1, 2, 3], [3, 2, 1]), -1)

    def test_one_point_fails(self):
        self.assertFails(characterise.fit_slope, [1.0], [2.0])

    def test_equal_x_fails(self):
        self.assertFails(characterise.fit_slope, [1.0, 1.0], [2.0, 3.0])


class WideFit(FailureExpected):
    ERRORS = [-1e-9, -7e-10, -4e-10, 4e-10, 7e-10, 1e-9]

    def charges(self, slope, excess):
        return [slope * t + excess * (1 if t > 0 else -1) for t in self.ERRORS]

    def test_known_slope_and_excess(self):
        slope, excess = characterise.fit_wide(self.ERRORS, self.charges(22e-6, 0.3e-15))
        self.assertAlmostEqual(slope / 22e-6, 1.0, places=9)
        self.assertAlmostEqual(excess / 0.3e-15, 1.0, places=6)

    def test_excess_keeps_its_sign(self):
        _, excess = characterise.fit_wide(self.ERRORS, self.charges(22e-6, -0.3e-15))
        self.assertLess(excess, 0)

    def test_one_sign_fails(self):
        self.assertFails(characterise.fit_wide, [4e-10, 7e-10], [9e-15, 15e-15])

    def test_break_where_the_lines_meet(self):
        self.assertAlmostEqual(characterise.pump_break(25e-6, 22e-6, 0.3e-15) / 100e-12, 1.0)

    def test_break_bounded(self):
        self.assertEqual(characterise.pump_break(25e-6, 24.9e-6, 0.3e-15), characterise.BREAK_MAX)
        self.assertEqual(characterise.pump_break(22e-6, 25e-6, 0.3e-15), 0.0)
        self.assertEqual(characterise.pump_break(25e-6, 22e-6, -0.3e-15), 0.0)


class GainDeck(FailureExpected):
    def test_held_source_or_filter(self):
        held = characterise.gain_deck(1.2, 0.6, 160e-12, [3], [0.0, 1e-9])
        self.assertIn("v_vc    vctrl 0 0.6000", held)
        self.assertIn("integ i(v_vc)", held)
        on_filter = characterise.gain_deck(1.2, 0.6, 160e-12, [3], [0.0, 1e-9],
                                           dict(c1_f=200e-12, c2_f=2.3e-12))
        self.assertNotIn("v_vc", on_filter)
        self.assertIn("xlf     vctrl 0 pll_lf", on_filter)
        self.assertIn("let q_c3_k1 = 2e-10 * (zb_c3_k1 - za_c3_k1) + 2.33e-12 * (vb_c3_k1 - va_c3_k1)",
                      on_filter)


class StepResponse(FailureExpected):
    def samples(self, size, tau):
        period, at = 1.3e-9, 20e-9
        result = []
        for k in range(40):
            t = k * period
            v = 1.0 if t <= at else 1.0 + size * (1 - math.exp(-(t - at) / tau))
            result.append((t, v))
        return result

    def test_first_order_step(self):
        step = characterise.step_response(self.samples(0.02, 2e-9), 20e-9, 52e-9, 0.02)
        self.assertAlmostEqual(step["rise_v"], 0.02, places=5)
        self.assertEqual(step["points"][0], (0.0, 0.0))
        for t, fraction in step["points"][1:]:
            self.assertAlmostEqual(fraction, 1 - math.exp(-t / 2e-9), places=3)
        self.assertAlmostEqual(step["settle_s"], 2e-9 * math.log(20), delta=1.3e-9)

    def test_slower_step_settles_later(self):
        fast = characterise.step_response(self.samples(0.02, 1e-9), 20e-9, 52e-9, 0.02)
        slow = characterise.step_response(self.samples(0.02, 2e-9), 20e-9, 52e-9, 0.02)
        self.assertGreater(slow["settle_s"], fast["settle_s"])

    def test_step_of_wrong_sign_fails(self):
        self.assertFails(characterise.step_response, self.samples(-0.02, 2e-9), 20e-9, 52e-9, 0.02)

    def test_step_of_twice_the_size_fails(self):
        self.assertFails(characterise.step_response, self.samples(0.05, 2e-9), 20e-9, 52e-9, 0.02)


class Settling(FailureExpected):
    def waveform(self, tau, stop):
        times = [k * 10e-9 for k in range(int(stop / 10e-9) + 1)]
        return times, [0.6 * (1 - math.exp(-t / tau)) for t in times]

    def test_exponential(self):
        times, values = self.waveform(2e-6, 24e-6)
        result = characterise.settling(times, values, 1e-3, 24)
        self.assertAlmostEqual(result["settle_s"], 2e-6 * math.log(600), delta=20e-9)
        self.assertEqual(len(result["points"]), 24)
        self.assertEqual(result["points"][0], (0.0, 0.0))
        for t, v in result["points"]:
            self.assertAlmostEqual(v, 0.6 * (1 - math.exp(-t / 2e-6)), places=4)

    def test_unsettled_run_fails(self):
        times, values = self.waveform(6e-6, 24e-6)
        self.assertFails(characterise.settling, times, values, 1e-3, 24)


class Files(FailureExpected):
    def test_columns(self):
        path = self.write("time v(a)\n0 1\n1e-9 2\n2e-9 4\n")
        columns = characterise.read_columns(path)
        self.assertEqual(columns["v(a)"], [1, 2, 4])
        self.assertAlmostEqual(characterise.mean_between(columns["time"], columns["v(a)"], 0, 2e-9), 2.25)

    def test_garbled_line_fails(self):
        self.assertFails(characterise.read_columns, self.write("time v(a)\n0 1\n1e-9 x\n"))

    def test_short_line_fails(self):
        self.assertFails(characterise.read_columns, self.write("time v(a)\n0 1\n1e-9\n"))

    def test_missing_file_fails(self):
        self.assertFails(characterise.read_columns, "/nonexistent/ring.txt")

    def test_window_without_samples_fails(self):
        self.assertFails(characterise.mean_between, [0, 1e-9], [1, 1], 5e-9, 6e-9)

    def test_record_lines(self):
        path = self.write("")
        characterise.write(path, [("corner", "ss"), ("tap", "vmid", 0.5712),
                                  ("ring", 3, 0.6, 6.5e8)], ["made by a test"])
        with open(path) as f:
            lines = f.read().splitlines()
        self.assertEqual(lines[0], "# made by a test")
        self.assertEqual(lines[1].split(), ["corner", "ss"])
        self.assertEqual(lines[2].split(), ["tap", "vmid", "0.5712"])
        self.assertEqual(lines[3].split(), ["ring", "3", "0.6", "6.5e+08"])


class BiasLines(FailureExpected):
    def test_ports_follow_the_cell(self):
        cell = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "cells", "pll_bias.sp")
        ports = next(l for l in open(cell) if l.startswith(".subckt")).split()[2:]
        line = characterise.bias_lines([]).splitlines()[0].split()
        self.assertEqual(line[-1], "pll_bias")
        self.assertEqual(len(line[1:-1]), len(ports))

    def test_loads_only_on_outputs_not_fed(self):
        text = characterise.bias_lines(["ib_cal", "ib_ea"])
        self.assertIn("xl_cp ", text)
        self.assertNotIn("xl_cal", text)
        self.assertNotIn("xl_ea", text)
        text = characterise.bias_lines(["ib_cp"])
        self.assertNotIn("xl_cp ", text)
        self.assertEqual(text.count("xl_cal"), 2)
        self.assertIn("xl_ea ", text)

    def test_loads_are_the_input_diodes(self):
        loads = {l.split()[0]: l for l in characterise.bias_lines([]).splitlines() if l.startswith("xl_")}
        self.assertIn("w=16u l=2u ng=16", loads["xl_cp"])
        self.assertIn("w=8u l=4u", loads["xl_cal1"])
        self.assertIn("sg13_hv_pmos w=8u l=1u", loads["xl_ea"])
        self.assertTrue(loads["xl_ea"].split()[3] == "vaux")

    def test_one_kick_in_the_ring_deck(self):
        text = characterise.ring_deck(1.2, 5, 8e-12, RingDeck.LEVELS)
        kicks = [l for l in text.splitlines() if l.startswith("i_")]
        self.assertEqual(len(kicks), 1)
        self.assertEqual(kicks[0].split()[1:3], ["0", "ph0"])


class DeckShunt(FailureExpected):
    class Folder:
        def __init__(self, folder):
            self.folder = folder

        def deck(self, name, text):
            with open(os.path.join(self.folder, name), "w") as f:
                f.write(text)
            return os.path.join(self.folder, name)

    def setUp(self):
        self.run = self.Folder(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.run.folder)

    def header(self, text):
        with open(os.path.join(self.run.folder, "header.spice"), "w") as f:
            f.write(text)

    def test_one_shunt_after_the_cells(self):
        text = characterise.deck_head("t") + "r1 a 0 1k\n.end\n"
        path = characterise.write_deck(self.run, "a.sp", text)
        written = open(path).read()
        self.assertEqual(written.count(characterise.SHUNT), 1)
        self.assertLess(written.index(".include cells.spice"), written.index(characterise.SHUNT))
        again = characterise.write_deck(self.run, "b.sp", written)
        self.assertEqual(open(again).read(), written)

    def test_deck_without_cells_fails(self):
        self.assertFails(characterise.write_deck, self.run, "c.sp", "* t\nr1 a 0 1k\n.end\n")

    def test_first_level_later_only_below_zero(self):
        self.header(".temp -40\n")
        self.assertEqual(characterise.first_level(self.run), characterise.RING_COLD)
        self.header(".temp 27\n")
        self.assertEqual(characterise.first_level(self.run), characterise.RING_START)
        self.header(".temp 105\n")
        self.assertEqual(characterise.first_level(self.run), characterise.RING_START)

    def test_header_without_temperature_fails(self):
        self.header(".param vdd=1.2\n")
        self.assertFails(characterise.first_level, self.run)


if __name__ == "__main__":
    unittest.main()
