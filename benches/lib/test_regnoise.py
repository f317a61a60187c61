# ---------------------------------------------------------------------------
# test_regnoise.py    tests of the regulator noise referral
# ---------------------------------------------------------------------------
import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchtest import FailureExpected, StandInRun, bias_figures
import regnoise

VCO = """
.subckt pll_vco vaux vdd vss gate b0 b1 b2 vring ph0 ph1 ph2
XMpass  vaux  gate vring vring sg13_hv_nmos w=200u      $ pass device
+ l=0.45u ng=40
Xcdec1  vring vss  cap_cmim w=40u l=40u
XMn0    ph1 ph0 vss   vss   sg13_lv_nmos w=12u l=0.26u ng=3
XMp0    ph1 ph0 vring vring sg13_lv_pmos w=24u l=0.26u ng=6
XMbp0   sw0 b0 vdd vdd sg13_lv_pmos w=1u   l=0.13u
cw_pass vring vss 10f    $ 50 um
.ends pll_vco
"""


def flicker(frequencies, white, corner):
    return [(f, white * math.sqrt(1 + corner / f)) for f in frequencies]


class Referral(FailureExpected):
    grid = [10 ** (3 + k / 10) for k in range(51)]

    def test_divides_by_the_gain(self):
        noise = [(f, 40e-9) for f in self.grid]
        gain = [(f, 0.5) for f in self.grid]
        (f, value), = regnoise.refer(noise, gain, [1e5])
        self.assertEqual(f, 1e5)
        self.assertAlmostEqual(value / 80e-9, 1, places=9)

    def test_gain_below_one_raises_the_figure(self):
        noise = [(f, 10e-9) for f in self.grid]
        gain = [(f, 1 / (1 + f / 1e6)) for f in self.grid]
        low, high = regnoise.refer(noise, gain, [1e3, 1e8])
        self.assertAlmostEqual(low[1] / (10e-9 * 1.001), 1, places=6)
        self.assertAlmostEqual(high[1] / (10e-9 * 101), 1, places=2)

    def test_flicker_slope_between_points(self):
        noise = [(f, 1e-6 / math.sqrt(f)) for f in self.grid]
        gain = [(f, 1.0) for f in self.grid]
        for f, value in regnoise.refer(noise, gain, [1.5e4, 3.3e5, 7.7e7]):
            self.assertAlmostEqual(value * math.sqrt(f) / 1e-6, 1, places=9)

    def test_grids_may_differ(self):
        shifted = [f * 1.0002 for f in self.grid[:-1]] + [self.grid[-1]]
        noise = flicker(self.grid, 8e-9, 1e5)
        gain = [(f, 2.0) for f in shifted]
        (_, value), = regnoise.refer(noise, gain, [1e5])
        self.assertAlmostEqual(value / (4e-9 * math.sqrt(2)), 1, places=6)

    def test_outside_the_run_fails(self):
        noise = [(f, 1e-8) for f in self.grid]
        gain = [(f, 1.0) for f in self.grid]
        self.assertFails(regnoise.refer, noise, gain, [1e9])
        self.assertFails(regnoise.refer, noise, gain, [500])

    def test_bad_points_fail(self):
        gain = [(f, 1.0) for f in self.grid]
        for bad in (float("nan"), 0.0, -1e-9, float("inf")):
            noise = [(f, 1e-8) for f in self.grid]
            noise[7] = (noise[7][0], bad)
            self.assertFails(regnoise.refer, noise, gain, [1e5])
        zero_gain = [(f, 0.0 if k == 20 else 1.0) for k, f in enumerate(self.grid)]
        self.assertFails(regnoise.refer, [(f, 1e-8) for f in self.grid], zero_gain, [1e5])

    def test_unordered_or_short_run_fails(self):
        noise = [(f, 1e-8) for f in reversed(self.grid)]
        gain = [(f, 1.0) for f in self.grid]
        self.assertFails(regnoise.refer, noise, gain, [1e5])
        self.assertFails(regnoise.refer, [(1e5, 1e-8)], gain, [1e5])


class WrdataFile(FailureExpected):
    def test_reads_a_column(self):
        path = self.write(" frequency onoise_spectrum\n 1.0e+03 2.5e-08\n 1.0e+04 1.5e-08\n")
        self.assertEqual(regnoise.rows(path, "onoise_spectrum"), [(1e3, 2.5e-8), (1e4, 1.5e-8)])

    def test_garbled_line_fails(self):
        path = self.write(" frequency onoise_spectrum\n 1.0e+03 2.5e-08\n 1.0e+04 x1.5e-08\n")
        self.assertFails(regnoise.rows, path, "onoise_spectrum")

    def test_short_line_fails(self):
        path = self.write(" frequency onoise_spectrum\n 1.0e+03 2.5e-08\n 1.0e+04\n")
        self.assertFails(regnoise.rows, path, "onoise_spectrum")

    def test_wrong_column_fails(self):
        path = self.write(" frequency gain\n 1.0e+03 1.0\n 1.0e+04 1.0\n")
        self.assertFails(regnoise.rows, path, "onoise_spectrum")

    def test_missing_file_fails(self):
        self.assertFails(regnoise.rows, "/nonexistent/regnoise_noise.txt", "onoise_spectrum")


class PassDevice(FailureExpected):
    def test_keeps_pass_device_and_decoupling_only(self):
        text = regnoise.pass_lines(VCO)
        self.assertIn("XMpass", text)
        self.assertIn("ng=40", text)
        self.assertIn("Xcdec1", text)
        self.assertIn("cw_pass", text)
        for name in ("XMn0", "XMp0", "XMbp0"):
            self.assertNotIn(name, text)

    def test_keeps_extracted_fingers_either_way_round(self):
        extracted = VCO.replace("XMpass  vaux  gate vring vring sg13_hv_nmos w=200u      $ pass device\n+ l=0.45u ng=40",
                                "X0 vring gate vaux vring sg13_hv_nmos ad=0.95p pd=5.38u w=5u l=0.45u\n"
                                "X2 vaux gate vring vring sg13_hv_nmos ad=0.95p pd=5.38u w=5u l=0.45u\n"
                                "C7 vring ph0 1.1f")
        text = regnoise.pass_lines(extracted)
        self.assertIn("X0 vring gate vaux", text)
        self.assertIn("X2 vaux gate vring", text)
        self.assertNotIn("C7", text)

    def test_missing_pass_device_fails(self):
        self.assertFails(regnoise.pass_lines, VCO.replace("XMpass  vaux  gate", "XMpass  vdd  gate"))

    def test_missing_cell_fails(self):
        self.assertFails(regnoise.pass_lines, VCO.replace(".ends pll_vco", ""))
        self.assertFails(regnoise.pass_lines, "")


RING_LOAD = dict(ring_ma=1.2, ring_v=0.95, ring_mhz=700.0)

# pd high, leakage only
DOWN = dict(vbp=1.14, vbn=0.0, ns=0.0001, ib_cp=1.0144, ib_cal=0.9893, ib_ea=1.993)


class OperatingPoint(FailureExpected):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        with open(os.path.join(self.folder, "cells.spice"), "w") as f:
            f.write(VCO)

    def test_ring_load_on_a_live_bias(self):
        run = StandInRun(self.folder, dict(RING_LOAD, **bias_figures(control="vset", preset=0.6)))
        self.assertEqual(regnoise.ring_load(run, 0.6, 4), (1.2e-3, 0.95, 700e6))
        self.assertRegex(run.decks["regnoise_load.sp"], r"\ntran [^\n]+\nlet op_vdd_v = v\(vdd\)\[0\]\n")

    def test_ring_load_on_a_dead_bias_fails(self):
        run = StandInRun(self.folder, dict(RING_LOAD, **bias_figures(control="vset", preset=0.6, ns=0.0)))
        self.assertIn("regnoise_load.sp: operating point rejected",
                      self.message(regnoise.ring_load, run, 0.6, 4))

    def test_noise_deck_reads_the_op(self):
        run = StandInRun(self.folder, {})
        text = regnoise.noise_deck(run, 0.6, 1.2e-3, 0.95, 1e4, 1e7)
        self.assertIn("\nop\nlet op_vdd_v = v(vdd)\n", text)
        self.assertIn("let op_vset_v = v(vset)\n", text)

    def test_start_up_begins_with_the_bias_held_down(self):
        load = dict(RING_LOAD, **bias_figures(control="vset", preset=0.6))
        live = {"regnoise_load.sp": load, "regnoise_start.sp": load}
        run = StandInRun(self.folder, live, by_deck=True)
        self.assertIn("regnoise_start.sp: operating point rejected", self.message(regnoise.start_up, run, vset=0.6))
        self.assertIn("save v(vring) v(vdd)", run.decks["regnoise_start.sp"])
        down = dict(live, **{"regnoise_start.sp": bias_figures(control="vset", preset=0.6, **DOWN)})
        run = StandInRun(self.folder, down, by_deck=True)
        self.assertNotIn("operating point", self.message(regnoise.start_up, run, vset=0.6))

if __name__ == "__main__":
    unittest.main()
