#!/usr/bin/python3
# ---------------------------------------------------------------------------
# test_hold.py    known answers for the hold bench's measurements
# ---------------------------------------------------------------------------
import os
import sys
import unittest
import unittest.mock

LIB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LIB)
sys.path.insert(0, os.path.dirname(LIB))
from benchtest import QuietFailure as Failing
import hold
import pllbench


def ring(band, points):
    return [("ring", band, v, f) for v, f in points]


def flat_pump(code, low_edge, high_edge):
    """20 uA up and 18 uA down, each falling 1% per 10 mV beyond its own edge."""
    rows = []
    for k in range(13):
        v = 0.30 + 0.05 * k
        up = 20e-6 * (1 - max(0.0, v - high_edge))
        down = 18e-6 * (1 - max(0.0, low_edge - v))
        rows.append(("pump", code, v, up, down))
    return rows


# ---------------------------------------------------------------------------
# lock point
# ---------------------------------------------------------------------------
class LockPoint(Failing):
    points = [(0.45, 450e6), (0.60, 600e6), (0.75, 900e6)]

    def test_first_segment(self):
        vset, inside = hold.lock_point(self.points, 500e6)
        self.assertAlmostEqual(vset, 0.50, places=9)
        self.assertTrue(inside)

    def test_second_segment(self):
        vset, inside = hold.lock_point(self.points, 800e6)
        self.assertAlmostEqual(vset, 0.70, places=9)
        self.assertTrue(inside)

    def test_above_band(self):
        vset, inside = hold.lock_point(self.points, 1000e6)
        self.assertAlmostEqual(vset, 0.80, places=9)
        self.assertFalse(inside)

    def test_below_band(self):
        vset, inside = hold.lock_point(self.points, 400e6)
        self.assertAlmostEqual(vset, 0.40, places=9)
        self.assertFalse(inside)

    def test_points_sorted_from_any_order(self):
        records = ring(3, [(0.75, 900e6), (0.45, 450e6), (0.60, 600e6)]) + ring(2, [(0.5, 1e6)])
        self.assertEqual(hold.band_points(records, 3), self.points)

    def test_falling_band_fails(self):
        self.assertFails(hold.band_points, ring(1, [(0.45, 700e6), (0.60, 650e6)]), 1)

    def test_missing_band_fails(self):
        self.assertFails(hold.band_points, ring(1, [(0.45, 700e6), (0.60, 750e6)]), 2)


# ---------------------------------------------------------------------------
# compliance and margin
# ---------------------------------------------------------------------------
class Compliance(Failing):
    def test_edges(self):
        # down leaves 5% at 0.40 V, up at 0.80 V, each 50 mV past its edge
        rows = hold.pump_rows(flat_pump(4, 0.45, 0.75), 4)
        lower, upper = hold.compliance(rows, 0.60)
        self.assertAlmostEqual(lower, 0.40, places=6)
        self.assertAlmostEqual(upper, 0.80, places=6)

    def test_edges_off_centre(self):
        rows = hold.pump_rows(flat_pump(4, 0.55, 0.70), 4)
        lower, upper = hold.compliance(rows, 0.62)
        self.assertAlmostEqual(lower, 0.50, places=6)
        self.assertAlmostEqual(upper, 0.75, places=6)

    def test_range_cut_at_sweep_end(self):
        rows = hold.pump_rows(flat_pump(0, 0.0, 2.0), 0)
        lower, upper = hold.compliance(rows, 0.60)
        self.assertAlmostEqual(lower, 0.30, places=9)
        self.assertAlmostEqual(upper, 0.90, places=9)

    def test_vmid_outside_sweep_fails(self):
        self.assertFails(hold.compliance, hold.pump_rows(flat_pump(0, 0.45, 0.75), 0), 0.95)

    def test_sign_error_fails(self):
        rows = flat_pump(2, 0.45, 0.75)
        rows[3] = ("pump", 2, rows[3][2], -rows[3][3], rows[3][4])
        self.assertFails(hold.pump_rows, rows, 2)

    def test_nearer_compliance_edge_either_side(self):
        points = [(0.30, 1.0), (0.90, 2.0)]
        self.assertAlmostEqual(hold.margin(0.70, points, (0.40, 0.80)), 0.10)
        self.assertAlmostEqual(hold.margin(0.48, points, (0.40, 0.80)), 0.08)

    def test_nearer_band_end_either_side(self):
        points = [(0.45, 1.0), (0.75, 2.0)]
        self.assertAlmostEqual(hold.margin(0.72, points, (0.30, 0.90)), 0.03)
        self.assertAlmostEqual(hold.margin(0.49, points, (0.30, 0.90)), 0.04)

    def test_outside_compliance_is_negative(self):
        points = [(0.45, 1.0), (0.90, 2.0)]
        self.assertAlmostEqual(hold.margin(0.83, points, (0.40, 0.80)), -0.03)

    def test_outside_band_is_negative(self):
        # inside the compliance, but past the band's last point
        points = [(0.45, 1.0), (0.75, 2.0)]
        self.assertAlmostEqual(hold.margin(0.77, points, (0.40, 0.80)), -0.02)
        self.assertAlmostEqual(hold.margin(0.41, points, (0.30, 0.90)), -0.04)


# ---------------------------------------------------------------------------
# header and model output
# ---------------------------------------------------------------------------
class Inputs(Failing):
    def test_temperature_replaced(self):
        text = "* tt\n.lib x mos_tt\n.temp 27\n.param vdd=1.2\n"
        self.assertEqual(hold.header_at(text, -40), "* tt\n.lib x mos_tt\n.temp -40\n.param vdd=1.2\n")

    def test_header_without_temperature_fails(self):
        self.assertFails(hold.header_at, "* tt\n.param vdd=1.2\n", 105)

    def model(self, text):
        script = "cat <<'EOF'\n%sEOF\n" % text
        return unittest.mock.patch.object(pllbench, "PLLMODEL", self.executable(script))

    def test_model_figures_in_order(self):
        with self.model("code = 4\nvlock_v = 0.61\nband = 3\n"):
            self.assertEqual(hold.model(["band", "code", "vlock_v"], "calibrate", "char.txt", "--n", 12),
                             [3.0, 4.0, 0.61])

    def test_missing_model_figure_fails(self):
        with self.model("band = 3\ncode = 4\n"):
            self.assertFails(hold.model, ["band", "code", "vlock_v"], "calibrate", "char.txt")

    def test_garbled_model_figure_fails(self):
        with self.model("band = 3\ncode = 4\nvlock_v = O.61\n"):
            self.assertFails(hold.model, ["band", "code", "vlock_v"], "calibrate", "char.txt")


if __name__ == "__main__":
    unittest.main()
