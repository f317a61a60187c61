#!/usr/bin/python3
# ---------------------------------------------------------------------------
# test_power.py    known answers for the power bench's band and trim
# ---------------------------------------------------------------------------
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benchtest import QuietFailure
import power

TARGET = 800e6


class PickBand(QuietFailure):
    FREQS = [560e6, 610e6, 660e6, 720e6, 790e6, 850e6, 930e6, 1010e6]

    def test_nearer_of_the_pair_about_target(self):
        self.assertEqual(power.pick_band(self.FREQS, TARGET), 4)
        above = list(self.FREQS)
        above[4] = 740e6
        self.assertEqual(power.pick_band(above, TARGET), 5)

    def test_band_at_target_passes(self):
        freqs = list(self.FREQS)
        freqs[5] = TARGET
        self.assertEqual(power.pick_band(freqs, TARGET), 5)

    def test_ends_saturate(self):
        self.assertEqual(power.pick_band([820e6, 870e6, 930e6], TARGET), 0)
        self.assertEqual(power.pick_band([f - 300e6 for f in self.FREQS], TARGET), 7)

    def test_band_beyond_the_scan_step_fails(self):
        self.assertFails(power.pick_band, [1.2e9, 1.3e9], 1.1e9)


class Trim(QuietFailure):
    def test_missing_or_doubled_gain_fails(self):
        path = self.write("parameter logic [15:0] GAIN_DEFAULT = 16'd1970\n"
                          "parameter logic [15:0] GAIN_DEFAULT = 16'd1970\n")
        self.assertFails(power.supply.gain_counts, path)
        self.assertFails(power.supply.gain_counts, self.write("module pll_ctrl;\nendmodule\n"))
        self.assertFails(power.supply.gain_counts, path + ".absent")

    def test_code_rises_as_the_tap_difference_falls(self):
        gain_hz = (power.supply.gain_counts() * power.supply.MON_DIVIDE * power.loop.FREF
                   / power.supply.TRIM_WINDOW)
        wide = [(0.54, 700e6), (0.60, 800e6), (0.66, 700e6 + 16 * gain_hz)]
        narrow = [(0.54, 700e6), (0.60, 800e6), (0.66, 700e6 + 16 * gain_hz / 1.25 ** 3)]
        self.assertEqual(power.trim_code(wide, 16), 0)
        self.assertEqual(power.trim_code(narrow, 16), 3)


class LockVset(QuietFailure):
    POINTS = [(0.54, 700e6), (0.60, 780e6), (0.66, 880e6)]

    def test_interpolated_on_the_segment_about_target(self):
        vset, kvco = power.lock_vset(self.POINTS, TARGET)
        self.assertAlmostEqual(kvco / (100e6 / 0.06), 1, places=9)
        self.assertAlmostEqual(vset, 0.60 + 20e6 / kvco, places=9)

    def test_extended_past_the_ends(self):
        vset, kvco = power.lock_vset(self.POINTS, 900e6)
        self.assertAlmostEqual(vset, 0.66 + 20e6 / kvco, places=9)
        vset, kvco = power.lock_vset(self.POINTS, 650e6)
        self.assertAlmostEqual(kvco / (80e6 / 0.06), 1, places=9)
        self.assertLess(vset, 0.54)


if __name__ == "__main__":
    unittest.main()
