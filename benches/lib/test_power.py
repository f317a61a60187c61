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
        levels = {"vtrim_lo": 0.5370, "vtrim_hi": 0.6571}
        wide = [(0.4481, 600e6), (0.5372, 700e6), (0.5975, 800e6), (0.6569, 700e6 + 16 * gain_hz),
                (0.7482, 1.1e9)]
        narrow = list(wide)
        narrow[3] = (0.6569, 700e6 + 16 * gain_hz / 1.25 ** 3)
        self.assertEqual(power.trim_code(wide, levels, 16), 0)
        self.assertEqual(power.trim_code(narrow, levels, 16), 3)

    def test_points_taken_at_the_taps_in_either_order(self):
        points = [(0.4481, 600e6), (0.5372, 700e6), (0.5975, 800e6), (0.6569, 900e6)]
        self.assertEqual(power.tap_frequency(points, 0.5370), 700e6)
        self.assertEqual(power.tap_frequency(list(reversed(points)), 0.6571), 900e6)

    def test_no_point_at_a_tap_fails(self):
        points = [(0.4481, 600e6), (0.5975, 800e6)]
        self.assertFails(power.tap_frequency, points, 0.5370)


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
