# ---------------------------------------------------------------------------
# test_osc.py    time steps, reading window and deck of the osc bench
# ---------------------------------------------------------------------------
import os
import re
import shutil
import sys
import tempfile
import types
import unittest

LIB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(LIB))
sys.path.insert(0, LIB)
from benchtest import QuietFailure, StandInRun, bias_figures
import characterise
import osc

# period linear in the bank code, lo at 0.52 of hi as at ff, -40 C
RATIO = {"hi": 1.0, "thi": 0.86, "mid": 0.76, "tlo": 0.66, "lo": 0.52}


def frequency(band, tap):
    return RATIO[tap] / (545e-12 + 57e-12 * (7 - band))


class StandIn:
    """Known frequencies in place of ngspice, every call kept."""

    def __init__(self, faster=None):
        self.calls = []
        self.faster = faster or {}

    def __call__(self, band, tap, bound):
        self.calls.append((band, tap, bound))
        return 0.4 + band * 0.01, self.faster.get((band, tap), frequency(band, tap)), 1.0


class Sweep(QuietFailure):
    def test_every_point_once_at_50_steps_a_cycle(self):
        measure = StandIn()
        points = osc.sweep(measure, list(range(8)), ["lo", "hi"])
        self.assertEqual(sorted(points), sorted((b, t) for b in range(8) for t in ("lo", "hi")))
        self.assertEqual(len(measure.calls), 16)
        for band, tap, bound in measure.calls:
            self.assertGreaterEqual(bound, frequency(band, tap))
            self.assertAlmostEqual(points[(band, tap)][1], frequency(band, tap))

    def test_bounds_follow_each_band(self):
        measure = StandIn()
        osc.sweep(measure, list(range(8)), ["lo", "hi"])
        bounds = {(band, tap): bound for band, tap, bound in measure.calls}
        self.assertEqual(measure.calls[0], (7, "hi", osc.FMAX))
        self.assertAlmostEqual(bounds[(7, "lo")], frequency(7, "hi"))
        self.assertAlmostEqual(bounds[(6, "hi")], frequency(7, "hi"))
        self.assertAlmostEqual(bounds[(6, "lo")], frequency(7, "lo"))
        for band in range(6):
            for tap in ("lo", "hi"):
                self.assertAlmostEqual(bounds[(band, tap)] / frequency(band, tap),
                                       characterise.BOUND_MARGIN, places=6)

    def test_trim_taps_have_chains_of_their_own(self):
        measure = StandIn()
        osc.sweep(measure, [0, 3, 7], ["lo", "tlo", "mid", "thi", "hi"])
        bounds = {(band, tap): bound for band, tap, bound in measure.calls}
        self.assertEqual(len(bounds), 15)
        for tap in ("lo", "tlo", "mid", "thi"):
            self.assertAlmostEqual(bounds[(7, tap)], frequency(7, "hi"))
            self.assertAlmostEqual(bounds[(3, tap)], frequency(7, tap))
        for band, tap, bound in measure.calls:
            self.assertGreaterEqual(bound, frequency(band, tap))

    def test_point_faster_than_its_bound_runs_again(self):
        fast = 1.05 * frequency(3, "lo")
        measure = StandIn({(3, "lo"): fast})
        points = osc.sweep(measure, list(range(8)), ["lo", "hi"])
        again = [call for call in measure.calls if call[:2] == (3, "lo")]
        self.assertEqual(len(again), 2)
        self.assertLess(again[0][2], fast)
        self.assertAlmostEqual(again[1][2], characterise.BOUND_MARGIN * fast)
        self.assertEqual(points[(3, "lo")][1], fast)

    def test_point_still_faster_fails(self):
        def runaway(band, tap, bound):
            return 0.5, 1.2 * bound, 1.0
        self.assertFails(osc.sweep, runaway, list(range(8)), ["lo", "hi"])

    def test_top_band_faster_than_fmax_fails(self):
        def runaway(band, tap, bound):
            return 0.5, 1.05 * max(bound, osc.FMAX), 1.0
        self.assertFails(osc.bounded, runaway, 7, "hi", osc.FMAX)


class Deck(unittest.TestCase):
    def deck(self, band, tap, bound=1.25e9, start=osc.SETTLE):
        return osc.point_deck(types.SimpleNamespace(vdd=1.2), band, tap, bound, start)

    def source(self, text, name):
        return float(re.search(r"^v%s %s_s 0 (\S+)$" % (name, name), text, re.M).group(1))

    def test_step_and_stop(self):
        text = self.deck(7, "hi", bound=2e9, start=100e-9)
        step, stop, begin, most = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", text, re.M).groups()
        self.assertAlmostEqual(float(step), 1 / (50 * 2e9), delta=1e-15)
        self.assertEqual(step, most)
        self.assertAlmostEqual(float(stop), 125e-9, delta=1e-15)
        self.assertEqual(float(begin), 0.0)
        self.assertIn("wrdata osc_b7_hi.txt v(clk_loc) v(vset) v(vring)", text)

    def test_bank_and_select_pins(self):
        text = self.deck(6, "lo")
        self.assertEqual([self.source(text, "b%d" % k) for k in range(3)], [0.0, 1.2, 1.2])
        self.assertEqual([self.source(text, "s%d" % k) for k in range(3)], [1.2, 0.0, 0.0])
        text = self.deck(1, "hi")
        self.assertEqual([self.source(text, "b%d" % k) for k in range(3)], [1.2, 0.0, 0.0])
        self.assertEqual([self.source(text, "s%d" % k) for k in range(3)], [1.2, 1.2, 0.0])
        text = self.deck(0, "thi")
        self.assertEqual([self.source(text, "s%d" % k) for k in range(3)], [1.2, 0.0, 1.2])

    def test_title_line_first(self):
        self.assertTrue(self.deck(3, "mid").startswith("* osc bench"))

    def test_bias_read_after_the_tran(self):
        text = self.deck(3, "lo")
        self.assertRegex(text, r"\ntran [^\n]+\nlet op_vdd_v = v\(vdd\)\[0\]\n")
        self.assertIn("let op_vctrl_v = v(vctrl)[0]\n", text)
        self.assertLess(text.index("op_ib_ea_v"), text.index("wrdata "))


class OperatingPoint(QuietFailure):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_dead_bias_stops_the_point(self):
        run = StandInRun(self.folder, bias_figures(vbp=0.0))
        message = self.message(osc.measure, run, 4, "lo", 1e9, osc.SETTLE)
        self.assertIn("osc_b4_lo.sp: operating point rejected", message)

    def test_vctrl_held_at_half_vdd(self):
        run = StandInRun(self.folder, bias_figures(preset=0.57))
        self.assertNotIn("operating point", self.message(osc.measure, run, 4, "lo", 1e9, osc.SETTLE))
        run = StandInRun(self.folder, bias_figures(preset=0.60))
        self.assertIn("from its preset 0.5700 V", self.message(osc.measure, run, 4, "lo", 1e9, osc.SETTLE))


class MeanColumn(QuietFailure):
    WAVE = ("time v(clk_loc) v(vset)\n"
            "0 0 9\n5e-9 1 9\n1e-8 0 0.7\n2e-8 1 0.8\n3e-8 0 0.9\n")

    def test_mean_after_the_start(self):
        path = self.write(self.WAVE)
        self.assertAlmostEqual(osc.mean_column(path, "v(vset)", 10e-9), 0.8)
        self.assertAlmostEqual(osc.mean_column(path, "v(vset)", 15e-9), 0.85)

    def test_missing_column_or_samples_fails(self):
        path = self.write(self.WAVE)
        self.assertFails(osc.mean_column, path, "v(vring)", 10e-9)
        self.assertFails(osc.mean_column, path, "v(vset)", 40e-9)
