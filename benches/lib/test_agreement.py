# ---------------------------------------------------------------------------
# test_agreement.py    tests of the agreement bench's verdict
# ---------------------------------------------------------------------------
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benchtest import QuietFailure
import agreement


class Limits(QuietFailure):
    def test_locked_file(self):
        self.assertEqual(agreement.limits(), (20, 20))

    def test_row_without_bound_fails(self):
        path = self.write('[[spec]]\nname = "model_agreement"\nfigure = "loop.model_error_pct"\n'
                          '[[spec]]\nname = "lock_corners"\nmin = 20\n')
        self.assertFails(agreement.limits, path)

    def test_garbled_file_fails(self):
        self.assertFails(agreement.limits, self.write('[[spec]\nname = "model_agreement"\n'))

    def test_missing_file_fails(self):
        self.assertFails(agreement.limits, "/nonexistent/pll.limits.toml")


class Verdict(QuietFailure):
    def test_inside_both(self):
        self.assertEqual(agreement.verdict({"model_error_pct": 19.9, "lock_cycles": 20}, 20, 20), "met")

    def test_error_over_its_limit(self):
        self.assertEqual(agreement.verdict({"model_error_pct": 23.6, "lock_cycles": 27}, 20, 20), "miss")

    def test_too_few_held_cycles(self):
        self.assertEqual(agreement.verdict({"model_error_pct": 2.0, "lock_cycles": 19}, 20, 20), "miss")

    def test_limits_not_swapped(self):
        found = {"model_error_pct": 15.0, "lock_cycles": 25}
        self.assertEqual(agreement.verdict(found, 10, 20), "miss")
        self.assertEqual(agreement.verdict(found, 20, 30), "miss")
        self.assertEqual(agreement.verdict(found, 20, 20), "met")

    def test_missing_figure_fails(self):
        self.assertFails(agreement.verdict, {"lock_cycles": 27}, 20, 20)


if __name__ == "__main__":
    unittest.main()
