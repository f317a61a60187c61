# ---------------------------------------------------------------------------
# test_rows.py    bounds of locked rows and their judgement
# ---------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

LIB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LIB)
from benchtest import QuietFailure
import rows

LIMITS = """kind = "models"

[[spec]]
name   = "bandwidth_low"
figure = "model.bw_min_mhz"
min    = 1.5

[[spec]]
name   = "bandwidth_high"
figure = "model.bw_max_mhz"
max    = 2.5
"""


class Rows(QuietFailure):
    def setUp(self):
        super().setUp()
        self.folder = tempfile.mkdtemp()
        self.path = self.write_named("limits.toml", LIMITS)

    def write_named(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as f:
            f.write(text)
        return path

    def test_bounds_of_both_kinds(self):
        self.assertEqual(rows.bound("bandwidth_low", "min", self.path), 1.5)
        self.assertEqual(rows.bound("bandwidth_high", "max", self.path), 2.5)

    def test_min_row_met_above_and_missed_below(self):
        self.assertEqual(rows.judge({"bw": 1.77}, "bw", "bandwidth_low", "min", self.path),
                         (1.77, 1.5, True))
        self.assertEqual(rows.judge({"bw": 0.75}, "bw", "bandwidth_low", "min", self.path),
                         (0.75, 1.5, False))

    def test_max_row_met_below_and_missed_above(self):
        self.assertTrue(rows.judge({"bw": 2.08}, "bw", "bandwidth_high", "max", self.path)[2])
        self.assertFalse(rows.judge({"bw": 5.0}, "bw", "bandwidth_high", "max", self.path)[2])

    def test_the_real_limits_file_gives_the_bandwidth_rows(self):
        self.assertEqual(rows.bound("bandwidth_low", "min"), 1.5)
        self.assertEqual(rows.bound("bandwidth_high", "max"), 2.5)

    def test_missing_figure_fails(self):
        self.assertFails(rows.judge, {"other": 2.0}, "bw", "bandwidth_low", "min", self.path)

    def test_unknown_row_or_bound_fails(self):
        self.assertFails(rows.bound, "no_such_row", "min", self.path)
        self.assertFails(rows.bound, "bandwidth_low", "max", self.path)
        self.assertFails(rows.bound, "bandwidth_low", "mean", self.path)

    def test_missing_or_garbled_file_fails(self):
        self.assertFails(rows.bound, "bandwidth_low", "min", os.path.join(self.folder, "none.toml"))
        garbled = self.write_named("garbled.toml", LIMITS.replace("min    = 1.5", "min    = 1.5O"))
        self.assertFails(rows.bound, "bandwidth_low", "min", garbled)
        text = self.write_named("text.toml", LIMITS.replace("min    = 1.5", 'min    = "1.5"'))
        self.assertFails(rows.bound, "bandwidth_low", "min", text)


if __name__ == "__main__":
    unittest.main()
