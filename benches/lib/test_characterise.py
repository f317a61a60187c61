# ---------------------------------------------------------------------------
# test_characterise.py    tests of the characterisation arithmetic
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchtest import FailureExpected, StandInRun, bias_figures, case, DIV8
import characterise
import opcheck
import pllbench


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
    def test_held_source(self):
        held = characterise.gain_deck(1.2, 0.5849, 160e-12, [3], [0.0, 1e-9], step=20e-12)
        self.assertIn("v_vc    vctrl 0 0.58490\n", held)
        self.assertIn("xcp     vdd 0 up upb dn dnb t0 t1 t2 ib_cp vctrl pll_cp\n", held)
        self.assertIn("meas tran q_c3_k1 integ i(v_vc) from=", held)
        self.assertIn("tran 2e-12 ", held)
        self.assertNotIn("pll_lf", held)

    def test_ammeter_between_pump_and_filter(self):
        wide = characterise.gain_deck(1.2, 0.5849, 160e-12, [3], [0.0, 1e-9], on_filter=True,
                                      step=20e-12)
        self.assertIn("xcp     vdd 0 up upb dn dnb t0 t1 t2 ib_cp cp_out pll_cp\n", wide)
        self.assertIn("v_am    cp_out vctrl 0\n", wide)
        self.assertIn("xlf     vctrl 0 pll_lf\n", wide)
        self.assertIn("v_vhold vhold 0 0.58490\nr_vhold vhold vctrl 1meg\n", wide)
        self.assertNotIn(".ic v(vctrl)", wide)
        self.assertIn("meas tran q_c3_k1 integ i(v_am) from=", wide)
        self.assertNotIn("v_vc", wide)
        self.assertNotIn("let q_", wide)
        self.assertIn("tran 2e-12 ", wide)

    def test_charge_window_is_one_period_about_the_edge(self):
        text = characterise.gain_deck(1.2, 0.6, 160e-12, [3], [0.0, 0.0, 1e-9], on_filter=True)
        line = next(l for l in text.splitlines() if l.startswith("meas tran q_c3_k2"))
        start = float(line.split("from=")[1].split()[0])
        stop = float(line.split("to=")[1].split()[0])
        t_ref = characterise.GAIN_LEAD + 2 / characterise.FREF
        self.assertAlmostEqual(start * characterise.FREF, t_ref * characterise.FREF - 0.25, places=6)
        self.assertAlmostEqual((stop - start) * characterise.FREF, 1, places=6)


class GainFigures(FailureExpected):
    """Figures of both gain decks made from known lines, as ngspice would print them."""

    def found(self, held_line, wide_line, codes=characterise.CODES, skew=0.0):
        held_errors, wide_errors = characterise.gain_errors()
        held, wide = {}, {}
        for code in codes:
            scale = 1.25 ** code
            for k, error in enumerate(held_errors):
                tag = "c%d_k%d" % (code, k)
                held["q_" + tag] = scale * held_line(error)
                held["dt_" + tag] = error + skew
                if error == 0.0:
                    held["overlap_" + tag] = 250e-12
            for k, error in enumerate(wide_errors):
                tag = "c%d_k%d" % (code, k)
                wide["q_" + tag] = scale * wide_line(error)
                wide["dt_" + tag] = error
        return held, wide

    def test_known_slopes_break_and_offset(self):
        gain, offset = 20e-6, 18e-12
        wide_slope, excess = 19e-6, 0.2e-15
        held, wide = self.found(lambda t: gain * (t - offset),
                                lambda t: wide_slope * t + excess * (t > 0) - excess * (t < 0) - 0.4e-15)
        result = characterise.gain_figures(held, wide)
        for code in characterise.CODES:
            scale = 1.25 ** code
            self.assertAlmostEqual(result["slopes"][code] / (gain * scale), 1, places=9)
            self.assertAlmostEqual(result["wide"][code] / (wide_slope * scale), 1, places=9)
            self.assertAlmostEqual(result["breaks"][code] / (excess / (gain - wide_slope)), 1, places=6)
        self.assertAlmostEqual(result["offset"] / offset, 1, places=6)
        self.assertAlmostEqual(result["reset"], 250e-12)

    def test_one_held_and_one_wide_deck_a_code(self):
        gain, wide_slope = 20e-6, 19e-6
        held, wide = self.found(lambda t: gain * (t - 18e-12), lambda t: wide_slope * t, codes=[2, 6])
        found = {}
        for code in (2, 6):
            tag = "c%d" % code
            held_name, wide_name = characterise.gain_names(code)
            found[held_name] = dict(bias_figures(tag, preset=0.6),
                                    **{k: v for k, v in held.items() if k.split("_")[1] == tag})
            found[wide_name] = dict(bias_figures(tag, preset=0.6),
                                    **{k: v for k, v in wide.items() if k.split("_")[1] == tag})
        run = StandInRun(tempfile.gettempdir(), found, by_deck=True)
        result = characterise.pump_gain(run, 0.6, codes=[6, 2], delay=150e-12)
        self.assertEqual(sorted(run.decks), ["gain_c2.sp", "gain_c6.sp", "gain_wide_c2.sp", "gain_wide_c6.sp"])
        self.assertIn("alter v_t1 dc = 1.14\n", run.decks["gain_c2.sp"])
        self.assertNotIn("alter v_t1 dc = 0\n", run.decks["gain_c2.sp"])
        self.assertIn("v_am", run.decks["gain_wide_c6.sp"])
        self.assertEqual(result["codes"], [2, 6])
        self.assertAlmostEqual(result["slopes"][1] / (gain * 1.25 ** 6), 1, places=9)
        self.assertAlmostEqual(result["wide"][0] / (wide_slope * 1.25 ** 2), 1, places=9)
        self.assertEqual(result["delay"], 150e-12)

        # a deck whose operating point left its preset fails, and so does an unknown code
        found["gain_wide_c6.sp"]["op_c6_vctrl_v"] = 0.2
        self.assertFails(characterise.pump_gain, run, 0.6, codes=[2, 6], delay=150e-12)
        self.assertFails(characterise.pump_gain, run, 0.6, codes=[8], delay=150e-12)
        self.assertFails(characterise.pump_gain, run, 0.6, codes=[], delay=150e-12)

    def test_wide_slope_taken_from_the_ammeter_charge_not_the_held_one(self):
        held, wide = self.found(lambda t: 20e-6 * t, lambda t: 15e-6 * t)
        result = characterise.gain_figures(held, wide)
        self.assertAlmostEqual(result["wide"][0] / 15e-6, 1, places=9)
        self.assertAlmostEqual(result["slopes"][0] / 20e-6, 1, places=9)
        self.assertLess(result["breaks"][0], 1e-15)

    def test_charge_of_the_wrong_sign_fails(self):
        held, wide = self.found(lambda t: 20e-6 * t, lambda t: -19e-6 * t)
        self.assertFails(characterise.gain_figures, held, wide)
        held, wide = self.found(lambda t: -20e-6 * t, lambda t: 19e-6 * t)
        self.assertFails(characterise.gain_figures, held, wide)

    def test_missing_charge_fails(self):
        held, wide = self.found(lambda t: 20e-6 * t, lambda t: 19e-6 * t)
        del wide["q_c5_k%d" % (len(characterise.gain_errors()[1]) - 1)]
        self.assertFails(characterise.gain_figures, held, wide)

    def test_cycle_off_its_error_fails(self):
        held, wide = self.found(lambda t: 20e-6 * t, lambda t: 19e-6 * t, skew=15e-12)
        self.assertFails(characterise.gain_figures, held, wide)

    def test_non_finite_charge_fails(self):
        held, wide = self.found(lambda t: 20e-6 * t, lambda t: 19e-6 * t)
        held["q_c2_k4"] = float("nan")
        self.assertFails(characterise.gain_figures, held, wide)


class ScanDeck(FailureExpected):
    def bank(self, text, bit):
        line = next(l for l in text.splitlines() if l.startswith("v_b%d " % bit))
        values = line[line.index("pwl(") + 4:line.rindex(")")].split()
        return [(float(values[k]), values[k + 1]) for k in range(0, len(values), 2)]

    def test_bank_steps_up_one_band_a_segment(self):
        text = characterise.scan_deck(12.5e-12, RingDeck.LEVELS, characterise.RING_START)
        segment = characterise.SCAN_SEGMENT
        for k in range(1, 8):
            t = characterise.segment_end(k - 1, segment=segment) + 1e-9
            code = 0
            for bit in range(3):
                points = self.bank(text, bit)
                value = [v for time, v in points if time <= t][-1]
                code |= (value == "{vdd}") << bit
            self.assertEqual(code, k)
        self.assertIn("tran 1.25e-11 %.6g 0 1.25e-11" % characterise.segment_end(7, segment=segment), text)

    def test_bank_held_until_each_segment_ends(self):
        text = characterise.scan_deck(12.5e-12, RingDeck.LEVELS, 100e-9, segment=12e-9)
        times = [t for t, _ in self.bank(text, 0)[1:]]
        self.assertAlmostEqual(times[0] / 100e-9, 1, places=9)
        self.assertAlmostEqual((times[2] - times[0]) / 12e-9, 1, places=9)

    def test_vctrl_at_vmid_through_the_closed_loop_select(self):
        text = characterise.scan_deck(12.5e-12, RingDeck.LEVELS, characterise.RING_START)
        self.assertIn("v_vc    vctrl 0 0.60000\n", text)
        for name in ("s0", "s1", "s2"):
            self.assertIn("v_%s  %s_src 0 0\n" % (name, name), text)


SCAN = {band: (0.5975, 560e6 + 64e6 * band) for band in range(8)}


class Scan(FailureExpected):
    def test_good_scan_passes(self):
        self.assertEqual(characterise.checked_scan(dict(SCAN), 0.5975), SCAN)

    def test_falling_band_fails(self):
        scanned = dict(SCAN)
        scanned[4], scanned[5] = scanned[5], scanned[4]
        self.assertFails(characterise.checked_scan, scanned, 0.5975)

    def test_missing_band_fails(self):
        scanned = dict(SCAN)
        del scanned[6]
        self.assertFails(characterise.checked_scan, scanned, 0.5975)

    def test_vset_off_vmid_fails(self):
        scanned = dict(SCAN)
        scanned[2] = (0.6000, scanned[2][1])
        self.assertFails(characterise.checked_scan, scanned, 0.5975)

    def test_curve_bound_follows_the_band(self):
        self.assertAlmostEqual(characterise.curve_bound(SCAN, 7), characterise.CURVE_TOP * 1008e6)


CURVE = [(0.448, 5.12e8), (0.537, 6.55e8), (0.5975, 7.53e8), (0.657, 8.49e8), (0.748, 9.95e8)]


class Records(FailureExpected):
    def test_curve_replaces_the_scan_point(self):
        records = characterise.ring_records(SCAN, {4: CURVE})
        rows = [r for r in records if r[1] == 4]
        self.assertEqual(rows, [("ring", 4) + point for point in CURVE])
        self.assertEqual([r for r in records if r[1] == 3], [("ring", 3) + SCAN[3]])
        self.assertEqual(len(records), 7 + len(CURVE))
        self.assertEqual([r[1] for r in records], sorted(r[1] for r in records))

    def test_band_without_either_fails(self):
        scanned = dict(SCAN)
        del scanned[0]
        self.assertFails(characterise.ring_records, scanned, {4: CURVE})

    def test_gain_records_name_their_level(self):
        gain = dict(codes=[1, 3], slopes=[1e-5, 2e-5], wide=[9e-6, 1.8e-5], breaks=[8e-11, 7e-11],
                    reset=2.7e-10, offset=1.8e-11)
        records = characterise.gain_records(gain, 0.5849)
        self.assertEqual(records[-1], ("gain_vctrl", 0.5849))
        self.assertEqual(records[:4], [("pump_gain", 1, 1e-5), ("pump_gain", 3, 2e-5),
                                       ("pump_wide", 1, 9e-6, 8e-11), ("pump_wide", 3, 1.8e-5, 7e-11)])

    def test_replace_keeps_the_place(self):
        records = [("corner", "tt"), ("ring", 0, 0.6, 5e8), ("ring", 1, 0.6, 6e8), ("pump", 0, 0.6, 1, 1)]
        replaced = characterise.replace_records(records, ["ring"], [("ring", 1, 0.5, 5.5e8)])
        self.assertEqual(replaced, [("corner", "tt"), ("ring", 1, 0.5, 5.5e8), ("pump", 0, 0.6, 1, 1)])

    def test_replace_of_absent_records_fails(self):
        self.assertFails(characterise.replace_records, [("corner", "tt")], ["ring"], [])


class SearchedBand(FailureExpected):
    def test_band_and_its_vmid_frequency(self):
        self.assertEqual(characterise.searched_band({"band": 3.0, "f_vmid_mhz": 752.0}, SCAN, 15), 3)

    def test_frequency_of_another_band_fails(self):
        self.assertFails(characterise.searched_band, {"band": 3.0, "f_vmid_mhz": 816.0}, SCAN, 15)

    def test_band_out_of_range_or_fractional_fails(self):
        self.assertFails(characterise.searched_band, {"band": 8.0, "f_vmid_mhz": 1072.0}, SCAN, 16)
        self.assertFails(characterise.searched_band, {"band": 2.5, "f_vmid_mhz": 720.0}, SCAN, 14)


class LockPoint(FailureExpected):
    def test_on_the_segment_about_the_target(self):
        vset = characterise.lock_point(CURVE, 800e6)
        self.assertAlmostEqual(vset, 0.5975 + (800e6 - 7.53e8) / (8.49e8 - 7.53e8) * (0.657 - 0.5975))

    def test_at_a_point_and_in_either_order(self):
        self.assertAlmostEqual(characterise.lock_point(CURVE, 6.55e8), 0.537)
        self.assertEqual(characterise.lock_point(list(reversed(CURVE)), 700e6),
                         characterise.lock_point(CURVE, 700e6))

    def test_outside_the_curve_fails(self):
        self.assertFails(characterise.lock_point, CURVE, 1.0e9)
        self.assertFails(characterise.lock_point, CURVE, 5.0e8)

    def test_falling_curve_fails(self):
        bad = list(CURVE)
        bad[2] = (0.5975, 6.0e8)
        self.assertFails(characterise.lock_point, bad, 700e6)


class SearchLevel(FailureExpected):
    def curves(self):
        # band b gives (13 + b) x 50 MHz at 0.58 + 0.01 b V
        return {b: [(0.45, 5e8 + 5e7 * b), (0.58 + 0.01 * b, (13 + b) * 5e7), (0.75, 1.2e9 + 5e7 * b)]
                for b in range(8)}

    def test_median_over_n(self):
        plan = characterise.Search(None, "tt", [12, 13, 14, 15, 16])
        plan.picks = {12: 0, 13: 0, 14: 1, 15: 2, 16: 3}
        level = plan.gain_vctrl(None, self.curves())
        self.assertAlmostEqual(plan.locks[13], 0.58)
        self.assertAlmostEqual(plan.locks[16], 0.61)
        self.assertAlmostEqual(level, 0.59)

    def test_same_level_in_either_order_of_n(self):
        forward = characterise.Search(None, "tt", [12, 14, 16])
        backward = characterise.Search(None, "tt", [16, 14, 12])
        for plan in (forward, backward):
            plan.picks = {12: 0, 14: 1, 16: 3}
        self.assertEqual(forward.gain_vctrl(None, self.curves()),
                         backward.gain_vctrl(None, self.curves()))

    def test_band_without_curve_fails(self):
        plan = characterise.Search(None, "tt", [14])
        plan.picks = {14: 1}
        curves = self.curves()
        del curves[1]
        self.assertFails(plan.gain_vctrl, None, curves)


class Patched(FailureExpected):
    """Functions of characterise replaced for one test."""

    def patch(self, **replacements):
        for name, value in replacements.items():
            self.addCleanup(setattr, characterise, name, getattr(characterise, name))
            setattr(characterise, name, value)

    def patch_model(self, script):
        self.addCleanup(setattr, characterise.pllbench, "PLLMODEL", characterise.pllbench.PLLMODEL)
        characterise.pllbench.PLLMODEL = self.executable(script)


class Run:
    vdd = 1.2

    def __init__(self, folder):
        self.folder = folder


LEVELS = dict(RingDeck.LEVELS, vmid=0.5975, vclamp=0.78)


class Characterise(Patched):
    def setUp(self):
        self.asked = []
        self.patch(band_curve=lambda run, band, levels, bound: self.asked.append((band, bound)) or CURVE,
                   pump_gain=lambda run, vhold, pool=None, codes=None: self.gain(vhold, codes),
                   side_decks=lambda run, levels, jitter, report=print: dict(
                       pump=[(c, 0.6, 1e-5, 1e-5) for c in range(8)],
                       filter=dict(r_ohm=4900.0, c1_f=2e-10, c2_f=2.3e-12),
                       precharge=dict(points=[(0.0, 0.0), (1e-6, 0.6)]),
                       regulator=dict(points=[(0.0, 0.0), (5e-9, 1.0)]),
                       sigma=[("pfd", 5e-16)] if jitter else []))
        self.held = []

    def gain(self, vhold, codes):
        self.held.append(vhold)
        self.codes = codes
        count = len(codes)
        return dict(codes=list(codes), slopes=[1e-5] * count, wide=[9e-6] * count, breaks=[8e-11] * count,
                    reset=2.7e-10, offset=1.8e-11)

    def run_it(self, **keywords):
        return characterise.characterise(Run(tempfile.gettempdir()), "tt", levels=LEVELS,
                                         scanned=dict(SCAN), report=lambda text: None, **keywords)

    def test_every_band_and_vmid_by_default(self):
        records, notes = self.run_it()
        self.assertEqual(sorted(band for band, _ in self.asked), list(range(8)))
        self.assertEqual(self.held, [LEVELS["vmid"]])
        self.assertIn(("gain_vctrl", LEVELS["vmid"]), records)
        self.assertEqual(len([r for r in records if r[0] == "ring"]), 8 * len(CURVE))
        self.assertEqual(self.codes, [3])
        self.assertEqual([r[:2] for r in records if r[0].startswith("pump")],
                         [("pump", c) for c in range(8)] + [("pump_gain", 3), ("pump_wide", 3)])

    def test_gain_codes_asked_for(self):
        records, notes = self.run_it(bands=[4], gain_codes=[2, 6])
        self.assertEqual(self.codes, [2, 6])
        self.assertEqual([r[:2] for r in records if r[0] in ("pump_gain", "pump_wide")],
                         [("pump_gain", 2), ("pump_gain", 6), ("pump_wide", 2), ("pump_wide", 6)])

    def test_chosen_bands_and_level(self):
        seen = {}

        def bands(levels, scanned):
            seen["scan"] = scanned
            return [5, 3, 5]

        def level(levels, curves):
            seen["curves"] = sorted(curves)
            return 0.5849

        records, notes = self.run_it(bands=bands, gain_vctrl=level)
        self.assertEqual(seen["scan"], SCAN)
        self.assertEqual(seen["curves"], [3, 5])
        self.assertEqual(sorted(self.asked), [(3, characterise.curve_bound(SCAN, 3)),
                                              (5, characterise.curve_bound(SCAN, 5))])
        self.assertEqual(self.held, [0.5849])
        self.assertEqual([r for r in records if r[0] == "gain_vctrl"], [("gain_vctrl", 0.5849)])
        rings = [r for r in records if r[0] == "ring"]
        self.assertEqual(len(rings), 6 + 2 * len(CURVE))

    def test_sigma_only_with_jitter(self):
        records, _ = self.run_it(bands=[4])
        self.assertFalse([r for r in records if r[0] == "sigma"])
        records, _ = self.run_it(bands=[4], jitter=True)
        self.assertEqual([r for r in records if r[0] == "sigma"], [("sigma", "pfd", 5e-16)])

    def test_level_outside_the_window_fails(self):
        self.assertFails(self.run_it, bands=[4], gain_vctrl=0.80)
        self.assertFails(self.run_it, bands=[4], gain_vctrl=0.40)

    def test_no_band_or_a_band_out_of_range_fails(self):
        self.assertFails(self.run_it, bands=[])
        self.assertFails(self.run_it, bands=[8])


class SideDecks(Patched):
    def test_sigma_decks_only_with_jitter(self):
        calls = []
        self.patch(pump=lambda run: calls.append("pump") or [],
                   loop_filter=lambda run: calls.append("filter") or {},
                   precharge=lambda run: calls.append("precharge") or {},
                   regulator=lambda run, vmid: calls.append("regulator") or {},
                   sigmas=lambda run: calls.append("sigma") or [("pfd", 1e-15)])
        plain = characterise.side_decks(None, LEVELS, False, lambda text: None)
        self.assertEqual(calls, ["pump", "filter", "precharge", "regulator"])
        self.assertEqual(plain["sigma"], [])
        del calls[:]
        with_jitter = characterise.side_decks(None, LEVELS, True, lambda text: None)
        self.assertEqual(calls[-1], "sigma")
        self.assertEqual(with_jitter["sigma"], [("pfd", 1e-15)])


def gain_of(codes, slope, offset=2e-11, overlap=2.5e-10):
    """Gain figures of the codes given, each with the same slope, offset and overlap."""
    count = len(codes)
    return dict(codes=list(codes), slopes=[slope] * count, wide=[0.9 * slope] * count,
                excess=[1e-16] * count, breaks=[8e-11] * count, offsets=[offset] * count,
                overlaps=[overlap] * count, detail=[(c, slope, slope, 0.0, offset, overlap) for c in codes],
                offset=offset, reset=overlap, delay=150e-12)


GAIN_3 = gain_of([3], 1e-5)


class MergeGain(FailureExpected):
    def test_codes_in_order_and_means_over_all(self):
        low = gain_of([4, 1], 1e-5, offset=10e-12, overlap=200e-12)
        high = gain_of([6], 3e-5, offset=40e-12, overlap=290e-12)
        for first, second in ((low, high), (high, low)):
            merged = characterise.merge_gain(first, second)
            self.assertEqual(merged["codes"], [1, 4, 6])
            self.assertEqual(merged["slopes"], [1e-5, 1e-5, 3e-5])
            self.assertAlmostEqual(merged["offset"], 20e-12, places=18)
            self.assertAlmostEqual(merged["reset"], 230e-12, places=18)
            self.assertEqual(merged["delay"], 150e-12)
            self.assertEqual([d[0] for d in merged["detail"]], [1, 4, 6])

    def test_a_code_given_twice_fails(self):
        self.assertFails(characterise.merge_gain, gain_of([2, 3], 1e-5), gain_of([3], 2e-5))


class Complete(Patched):
    # a stand-in for pllmodel that wants five ring points in band 2
    MODEL = ("n=$(grep -c '^ring  *2 ' \"$2\")\n"
             "if [ \"$n\" -lt 5 ]; then\n"
             "  echo \"$2: band 2 has no ring curve (points at 0.5975 V only), needed at vset = 0.6512 V\" >&2\n"
             "  exit 1\nfi\necho 'band = 2'\necho 'code = 3'\n")

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.path = os.path.join(self.folder, "char.txt")
        self.added = []
        self.patch(band_curve=lambda run, band, levels, bound: self.added.append(band) or CURVE)

    def start(self, curves):
        records = [("corner", "tt")] + characterise.ring_records(SCAN, curves) + [("gain_vctrl", 0.6)]
        return records, dict(taps=LEVELS, scan=dict(SCAN), curves=dict(curves))

    def test_missing_band_is_added_once(self):
        self.patch_model(self.MODEL)
        records, notes = self.start({4: CURVE})
        found, records = characterise.complete(Run(self.folder), records, notes, self.path, [],
                                               ["calibrate", self.path, "--n", 13], ("band", "code"),
                                               report=lambda text: None)
        self.assertEqual(self.added, [2])
        self.assertEqual(found["band"], 2)
        self.assertEqual(len([r for r in records if r[:2] == ("ring", 2)]), len(CURVE))
        self.assertEqual(records[-1], ("gain_vctrl", 0.6))
        written = open(self.path).read()
        self.assertEqual(written.count("\nring       2 "), len(CURVE))

    def test_nothing_added_when_the_band_is_there(self):
        self.patch_model(self.MODEL)
        records, notes = self.start({2: CURVE})
        found, _ = characterise.complete(Run(self.folder), records, notes, self.path, [],
                                         ["calibrate", self.path], ("band",), report=lambda text: None)
        self.assertEqual(self.added, [])
        self.assertEqual(found["code"], 3)

    def test_asking_again_for_a_given_band_fails(self):
        self.patch_model("echo 'char.txt: band 2 has no ring curve (points at 0.5975 V only)' >&2\nexit 1\n")
        records, notes = self.start({2: CURVE})
        self.assertFails(characterise.complete, Run(self.folder), records, notes, self.path, [],
                         ["calibrate", self.path], report=lambda text: None)

    def test_other_failure_fails(self):
        self.patch_model("echo 'char.txt: missing gain_vctrl record' >&2\nexit 1\n")
        records, notes = self.start({2: CURVE})
        self.assertFails(characterise.complete, Run(self.folder), records, notes, self.path, [],
                         ["calibrate", self.path], report=lambda text: None)
        self.assertEqual(self.added, [])

    # a stand-in for pllmodel that wants the gain of code 5
    CODE_MODEL = ("if ! grep -q '^pump_gain  *5 ' \"$2\"; then\n"
                  "  echo \"pllmodel: $2: code 5 has no pump gain records (given for codes 3)\" >&2\n"
                  "  exit 1\nfi\necho 'band = 2'\necho 'code = 5'\n")

    def gain_start(self):
        gain = characterise.merge_gain(GAIN_3, dict(codes=[], **{k: [] for k in characterise.GAIN_LISTS}))
        records = ([("corner", "tt")] + characterise.ring_records(SCAN, {2: CURVE})
                   + characterise.gain_records(gain, 0.6))
        notes = dict(taps=LEVELS, scan=dict(SCAN), curves={2: CURVE}, gain=gain, gain_vctrl=0.6)
        return records, notes

    def test_missing_code_is_added_once(self):
        self.patch_model(self.CODE_MODEL)
        asked = []

        def gain(run, vhold, pool=None, codes=None, delay=None):
            asked.append((vhold, codes, delay, pool is not None))
            return gain_of(codes, 2e-5)
        self.patch(pump_gain=gain)
        records, notes = self.gain_start()
        found, records = characterise.complete(Run(self.folder), records, notes, self.path, [],
                                               ["calibrate", self.path, "--n", 16], ("band", "code"),
                                               report=lambda text: None)
        self.assertEqual(asked, [(0.6, [5], 150e-12, True)])
        self.assertEqual((found["band"], found["code"]), (2, 5))
        self.assertEqual(notes["gain"]["codes"], [3, 5])
        self.assertEqual([r for r in records if r[0] == "pump_gain"], [("pump_gain", 3, 1e-5), ("pump_gain", 5, 2e-5)])
        self.assertEqual(len([r for r in records if r[0] == "pfd"]), 2)
        self.assertEqual(records[-1], ("gain_vctrl", 0.6))
        self.assertEqual(self.added, [])
        self.assertEqual(open(self.path).read().count("\npump_wide  "), 2)

    def test_asking_again_for_a_given_code_fails(self):
        self.patch_model("echo 'char.txt: code 3 has no pump gain records (given for codes 3)' >&2\nexit 1\n")
        records, notes = self.gain_start()
        self.assertFails(characterise.complete, Run(self.folder), records, notes, self.path, [],
                         ["calibrate", self.path], report=lambda text: None)

    def test_garbled_or_short_output_fails(self):
        self.patch_model("echo 'band = two'\n")
        self.assertFails(characterise.model_or_missing, "calibrate", self.path)
        self.patch_model("echo 'code = 3'\n")
        self.assertFails(characterise.model_or_missing, "calibrate", self.path, expect=("band",))

    def test_missing_tool_fails(self):
        self.addCleanup(setattr, characterise.pllbench, "PLLMODEL", characterise.pllbench.PLLMODEL)
        characterise.pllbench.PLLMODEL = os.path.join(self.folder, "absent")
        self.assertFails(characterise.model_or_missing, "calibrate", self.path)


class RealModel(Patched):
    """characterise's search and completion against the built pllmodel on the tt case."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.records = []
        for line in case("char_tt_search_bands.txt").splitlines():
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            values = [fields[0]] + [v if v.isalpha() or "_" in v else float(v) for v in fields[1:]]
            if fields[0] == "ring":
                values[1] = int(values[1])
            self.records.append(tuple(values))
        self.levels = {r[1]: r[2] for r in self.records if r[0] == "tap"}
        bands = {}
        for record in self.records:
            if record[0] == "ring":
                bands.setdefault(record[1], []).append(record[2:])
        self.curves = {band: points for band, points in bands.items() if len(points) >= 5}
        self.scanned = {band: min(points, key=lambda p: abs(p[0] - self.levels["vmid"]))
                        for band, points in bands.items()}

    def test_search_gives_bands_one_to_five(self):
        plan = characterise.Search(Run(self.folder), "tt", [16, 12, 14])
        self.assertEqual(plan.bands(self.levels, self.scanned), [1, 3, 5])
        self.assertEqual(plan.picks, {12: 1, 14: 3, 16: 5})
        written = open(os.path.join(self.folder, "search.txt")).read()
        self.assertEqual(written.count("\nring "), 8)
        self.assertNotIn("pump", written)

    def test_missing_curve_of_the_calibrated_band_is_added(self):
        curves = {band: points for band, points in self.curves.items() if band != 1}
        records = characterise.replace_records(self.records, ["ring"],
                                               characterise.ring_records(self.scanned, curves))
        notes = dict(taps=self.levels, scan=self.scanned, curves=curves)
        self.patch(band_curve=lambda run, band, levels, bound: self.curves[band])
        path = os.path.join(self.folder, "char.txt")
        found, records = characterise.complete(Run(self.folder), records, notes, path, [],
                                               ["calibrate", path, "--n", 12], ("band", "code"),
                                               report=lambda text: None)
        self.assertEqual((found["band"], found["code"]), (1, 3))
        self.assertEqual(sorted(notes["curves"]), [1, 2, 3, 4, 5])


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

    DIV8 = DIV8
    MONITOR = "xdiv8   vdd 0 clk_loc mon8 pll_div8\n"
    CONTROL = ".control\ntran 1p 1n\n.endc\n.end\n"

    def cells(self, text):
        with open(os.path.join(self.run.folder, "cells.spice"), "w") as f:
            f.write(text)

    def test_monitor_held_ahead_of_control(self):
        self.cells(self.DIV8)
        text = characterise.deck_head("t") + self.MONITOR + self.CONTROL
        written = open(characterise.write_deck(self.run, "m.sp", text)).read()
        hold = ".ic v(xdiv8.o1)={vdd} v(xdiv8.o2)={vdd} v(xdiv8.o3)={vdd}\n"
        self.assertEqual(written.count(hold), 1)
        self.assertLess(written.index(self.MONITOR), written.index(hold))
        self.assertLess(written.index(hold), written.index(".control\n"))
        again = open(characterise.write_deck(self.run, "m2.sp", written)).read()
        self.assertEqual(again, written)

    def test_deck_without_monitor_is_not_held(self):
        text = characterise.deck_head("t") + "xdiv8x  vdd 0 clk_loc mon8 pll_div8x\n" + self.CONTROL
        written = open(characterise.write_deck(self.run, "n.sp", text)).read()
        self.assertNotIn(".ic", written)

    def test_deck_without_transient_is_not_held(self):
        text = characterise.deck_head("t") + self.MONITOR + self.CONTROL.replace("tran 1p 1n", "op")
        written = open(characterise.write_deck(self.run, "r.sp", text)).read()
        self.assertNotIn(".ic", written)

    def test_monitor_hold_needs_one_control_block(self):
        self.cells(self.DIV8)
        text = characterise.deck_head("t") + self.MONITOR + self.CONTROL + self.CONTROL
        self.assertFails(characterise.write_deck, self.run, "o.sp", text)

    def test_monitor_hold_needs_the_cells(self):
        text = characterise.deck_head("t") + self.MONITOR + self.CONTROL
        self.assertFails(characterise.write_deck, self.run, "p.sp", text)
        self.cells(self.DIV8.replace("o3", "q3"))
        self.assertFails(characterise.write_deck, self.run, "q.sp", text)


# ---------------------------------------------------------------------------
# Operating point of the decks
# ---------------------------------------------------------------------------
TAP_FIGURES = dict(tap_vacc_lo=0.43, tap_vtrim_lo=0.51, tap_vmid=0.57, tap_vtrim_hi=0.63,
                   tap_vacc_hi=0.71, tap_vclamp=0.74)


class OperatingPoint(FailureExpected):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_taps_read_the_bias_after_the_sweep(self):
        run = StandInRun(self.folder, dict(TAP_FIGURES, **bias_figures(control=None)))
        self.assertAlmostEqual(characterise.taps(run)["vmid"], 0.57)
        self.assertIn("dc i_push 0 57u 3u\nlet op_vdd_v = v(vdd)[0]\n", run.decks["taps.sp"])
        self.assertNotIn("op_vctrl_v", run.decks["taps.sp"])

    def test_taps_on_a_dead_bias_fail(self):
        run = StandInRun(self.folder, dict(TAP_FIGURES, **bias_figures(control=None, vbp=0.0)))
        self.assertIn("taps.sp: operating point rejected", self.message(characterise.taps, run))
        del run.found["op_ns_v"]
        self.assertIn("op_ns_v", self.message(characterise.taps, run))

    def test_bias_cores_read_from_pll_bias_alone(self):
        cores = dict(core_vbn_v=0.439147, core_vbn_pump_v=0.450367)
        run = StandInRun(self.folder, dict(cores, **bias_figures(control=None)))
        self.assertEqual(characterise.bias_cores(run), {"vbn": 0.439147, "vbn_pump": 0.450367})
        text = run.decks["bias_cores.sp"]
        self.assertIn("\nop\nlet op_vdd_v = v(vdd)\n", text)
        self.assertIn("let core_vbn_pump_v = v(xbias.vbn_pump)\n", text)
        self.assertIn("xl_cp ", text)
        self.assertNotIn("rshunt", text)

    def test_bias_cores_on_a_dead_bias_or_without_a_gate_fail(self):
        cores = dict(core_vbn_v=0.439147, core_vbn_pump_v=0.450367)
        run = StandInRun(self.folder, dict(cores, **bias_figures(control=None, vbn=0.0)))
        self.assertIn("bias_cores.sp: operating point rejected", self.message(characterise.bias_cores, run))
        run = StandInRun(self.folder, dict(core_vbn_v=0.439147, **bias_figures(control=None)))
        self.assertIn("core_vbn_pump_v", self.message(characterise.bias_cores, run))
        run = StandInRun(self.folder, dict(core_vbn_v=0.439147, core_vbn_pump_v=math.nan,
                                           **bias_figures(control=None)))
        self.assertFails(characterise.bias_cores, run)

    def test_core_hold_names_each_gate_once(self):
        line = characterise.core_hold({"vbn_pump": 0.450367, "vbn": 0.439147})
        self.assertEqual(line, ".ic v(xbias.vbn)=0.439147 v(xbias.vbn_pump)=0.450367\n")
        line = characterise.core_hold({"vbn": 0.4, "vbn_pump": 0.5}, instance="xdut.xbias")
        self.assertEqual(line, ".ic v(xdut.xbias.vbn)=0.4 v(xdut.xbias.vbn_pump)=0.5\n")

    def test_core_hold_without_a_gate_or_level_fails(self):
        self.assertFails(characterise.core_hold, {"vbn": 0.44})
        self.assertFails(characterise.core_hold, {"vbn": 0.44, "vbn_pump": 0.45, "vbp": 0.6})
        self.assertFails(characterise.core_hold, {"vbn": 0.44, "vbn_pump": 0.0})
        self.assertFails(characterise.core_hold, {"vbn": math.nan, "vbn_pump": 0.45})
        self.assertFails(characterise.core_hold, {"vbn": "0.44", "vbn_pump": 0.45})

    def test_core_hold_ahead_of_the_control_block(self):
        deck = "* t\n.include header.spice\nr1 a 0 1k\n.control\ntran 1p 2p\n.endc\n.end\n"
        held = characterise.with_core_hold(deck, {"vbn": 0.44, "vbn_pump": 0.45})
        lines = held.splitlines()
        hold = lines.index(".ic v(xbias.vbn)=0.44 v(xbias.vbn_pump)=0.45")
        self.assertEqual(lines[hold + 2], ".control")
        self.assertEqual(lines.index("r1 a 0 1k"), hold - 2)
        self.assertFails(characterise.with_core_hold, deck.replace(".control\n", ""), {"vbn": 0.44, "vbn_pump": 0.45})
        self.assertFails(characterise.with_core_hold, deck + deck, {"vbn": 0.44, "vbn_pump": 0.45})

    def test_ring_deck_saves_and_reads_the_bias(self):
        text = characterise.ring_deck(1.2, 5, 8e-12, RingDeck.LEVELS)
        lines = text.splitlines()
        tran = next(k for k, line in enumerate(lines) if line.startswith("tran "))
        self.assertEqual(lines[tran + 1], "let op_vdd_v = v(vdd)[0]")
        self.assertIn("let op_vset_v = v(vset)[0]", lines)
        self.assertNotIn("op_vctrl_v", text)
        save = next(line for line in lines if line.startswith("save "))
        self.assertIn("v(xbias.vbp)", save)
        self.assertIn("v(ib_ea)", save)
        wrdata = next(line for line in lines if line.startswith("wrdata "))
        self.assertNotIn("xbias", wrdata)

    def test_ring_preset_is_the_first_level(self):
        levels = dict(RingDeck.LEVELS)
        run = StandInRun(self.folder, bias_figures(control="vset", preset=levels["vtrim_lo"]))
        run.folder = os.path.join(self.folder, "no_waves")
        os.mkdir(run.folder)
        with open(os.path.join(run.folder, "cells.spice"), "w") as f:
            f.write(DIV8)
        taps = ["vtrim_lo", "vtrim_hi"]
        message = self.message(characterise.ring_points, run, 5, 1e9, levels, taps=taps, name="kvco")
        self.assertNotIn("operating point", message)
        self.assertIn("was not written", message)
        message = self.message(characterise.ring_points, run, 5, 1e9, levels, name="ring_b5")
        self.assertIn("ring_b5.sp: operating point rejected", message)
        self.assertIn("from its preset 0.4500 V", message)

    def test_scan_deck_reads_the_bias(self):
        text = characterise.scan_deck(10e-12, RingDeck.LEVELS, 16e-9)
        self.assertRegex(text, r"\ntran [^\n]+\nlet op_vdd_v = v\(vdd\)\[0\]\n")
        self.assertIn("v(xbias.ns)", next(l for l in text.splitlines() if l.startswith("save ")))

    def test_gain_deck_reads_each_code(self):
        text = characterise.gain_deck(1.2, 0.6, 160e-12, [2, 5], [0.0, 0.0])
        blocks = re.split(r"^tran .*$", text, flags=re.M)
        self.assertEqual(len(blocks), 3)
        self.assertTrue(blocks[1].startswith("\nlet op_c2_vdd_v = v(vdd)[0]\n"))
        self.assertIn("let op_c2_vctrl_v = v(vctrl)[0]\n", blocks[1])
        self.assertNotIn("op_c5_", blocks[1])
        self.assertTrue(blocks[2].startswith("\nlet op_c5_vdd_v = v(vdd)[0]\n"))

    def test_gain_deck_starts_with_the_pfd_reset(self):
        cell = open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "cells",
                                 "pll_pfd.sp")).read()
        for on_filter in (False, True):
            text = characterise.gain_deck(1.2, 0.6, 160e-12, [2], [0.0, 0.0], on_filter=on_filter)
            self.assertIn("\n.ic v(xpfd.qu)=0 v(xpfd.qd)=0\n", text)
            self.assertIn("xpfd    vdd 0 ref div hold ", text)
        for node in ("qu", "qd"):
            self.assertRegex(cell, r"\nXM\w+\s+%s\s" % node)

    def test_gain_check_of_every_code(self):
        found = {}
        for code in characterise.CODES:
            found.update(bias_figures("c%d" % code, preset=0.6))
        characterise.check_gain(found, characterise.CODES, 0.6, "gain.sp")
        self.assertFails(characterise.check_gain, found, characterise.CODES, 0.62, "gain.sp")
        shifted = dict(found, op_c6_vctrl_v=0.58)
        self.assertIn("gain.sp (c6)", self.message(characterise.check_gain, shifted,
                                                   characterise.CODES, 0.6, "gain.sp"))
        missing = dict(found)
        del missing["op_c0_ib_cp_v"]
        self.assertFails(characterise.check_gain, missing, characterise.CODES, 0.6, "gain.sp")
        characterise.check_gain(missing, [3], 0.6, "gain_delay.sp")

    def test_pump_sweep_checked_for_every_code_and_side(self):
        found = {}
        for code in characterise.CODES:
            for side in ("up", "dn"):
                found.update(bias_figures("c%d_%s" % (code, side), preset=characterise.PUMP_VCTRL[0]))
        del found["op_c7_dn_vbn_v"]
        run = StandInRun(self.folder, found)
        self.assertIn("printed no operating point figure op_c7_dn_vbn_v",
                      self.message(characterise.pump, run))
        text = run.decks["pump.sp"]
        self.assertEqual(text.count("let op_"), 16 * 9)
        self.assertIn("\nlet op_c0_up_vdd_v = v(vdd)[0]\n", text)

    def test_jitter_presets_follow_the_block_deck(self):
        text = pllbench.block_deck("pfd_jitter").lower()
        self.assertRegex(text, r"\nvctl\s+vctrl\s+0\s+%g\n" % characterise.JITTER_VCTRL)
        self.assertRegex(text, r"\nvn\s+vctrln\s+0\s+dc\s+%g\s" % characterise.JITTER_VCTRL)
        for tag, probe in characterise.JITTER_PROBES:
            for node in probe.nodes.values():
                if "." in node:
                    self.assertRegex(text, r"\n%s\s" % node.split(".")[0])
                else:
                    self.assertRegex(text, r"\s%s\s" % node)
            deck = opcheck.with_lines(text, probe, tag)
            self.assertIn("\nop\n", deck)


if __name__ == "__main__":
    unittest.main()
