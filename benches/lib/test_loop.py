# ---------------------------------------------------------------------------
# test_loop.py    operating point of the whole-PLL decks
# ---------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile
import unittest

LIB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LIB)
sys.path.insert(0, os.path.dirname(LIB))
from benchtest import QuietFailure, StandInRun, bias_figures, CORE_FIGURES, DIV8
import loop

HOLDS = (".ic v(xdut.xbias.vbn)=0.439147 v(xdut.xbias.vbn_pump)=0.450367\n"
         ".ic v(xdut.xdiv8.o1)={vdd} v(xdut.xdiv8.o2)={vdd} v(xdut.xdiv8.o3)={vdd}\n")
SETUP = dict(n=16, vdd=1.14, band=5, code=3, vctrl=0.57, holds=HOLDS)
CORES = CORE_FIGURES


def deck(**changed):
    return loop.loop_deck(dict(SETUP, **changed), 140e-9, None, 5e-9, "open.txt",
                          ["v(xdut.div)", "v(clk_out)"])


class Deck(unittest.TestCase):
    def test_probe_follows_the_tran(self):
        lines = deck().splitlines()
        tran = next(k for k, line in enumerate(lines) if line.startswith("tran "))
        self.assertEqual(lines[tran + 1], "let op_vdd_v = v(vdd)[0]")
        self.assertIn("let op_vbp_v = v(xdut.xbias.vbp)[0]", lines)
        self.assertIn("let op_vctrl_v = v(xdut.vctrl)[0]", lines)

    def test_probe_saved_but_not_written(self):
        lines = deck().splitlines()
        save = next(line for line in lines if line.startswith("save "))
        wrdata = next(line for line in lines if line.startswith("wrdata "))
        self.assertTrue(save.startswith("save v(xdut.div) v(clk_out) v(vdd)"))
        self.assertIn("v(xdut.ib_ea)", save)
        self.assertEqual(wrdata, "wrdata open.txt v(xdut.div) v(clk_out)")

    def test_held_for_the_operating_point_without_shunts(self):
        text = deck()
        self.assertIn("\n" + HOLDS + ".options noopiter\n.options method=trap\n.control\n", text)
        self.assertNotIn("rshunt", text)
        self.assertNotIn("clk_loc", text)
        self.assertEqual(text.count(".ic "), 3)

    def test_rst_falls_after_the_operating_point(self):
        self.assertIn("v_rst  rst_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)\n", deck())

    def test_no_probe_on_a_behavioural_bias(self):
        text = deck(opcheck=False)
        self.assertNotIn("op_", text)
        self.assertIn("\nsave v(xdut.div) v(clk_out)\n", text)


class Holds(QuietFailure):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        with open(os.path.join(self.folder, "cells.spice"), "w") as f:
            f.write(DIV8)

    def test_cores_and_monitor_of_pll_top(self):
        run = StandInRun(self.folder, dict(CORES, **bias_figures(control=None)))
        self.assertEqual(loop.operating_holds(run), HOLDS)
        self.assertIn("bias_cores.sp", run.decks)

    def test_behavioural_cells_are_not_held(self):
        run = StandInRun(self.folder, dict(CORES, **bias_figures(control=None)))
        self.assertEqual(loop.operating_holds(run, {"pll_bias"}), HOLDS.splitlines(True)[1])
        self.assertNotIn("bias_cores.sp", run.decks)
        self.assertEqual(loop.operating_holds(run, {"pll_div8"}), HOLDS.splitlines(True)[0])
        self.assertEqual(loop.operating_holds(run, {"pll_bias", "pll_div8"}), "")

    def test_dead_bias_or_missing_monitor_fails(self):
        run = StandInRun(self.folder, dict(CORES, **bias_figures(control=None, vbn=0.0)))
        self.assertIn("bias_cores.sp: operating point rejected", self.message(loop.operating_holds, run))
        run = StandInRun(self.folder, dict(CORES, **bias_figures(control=None)))
        os.remove(os.path.join(self.folder, "cells.spice"))
        self.assertFails(loop.operating_holds, run)


class Check(QuietFailure):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_true_point_passes(self):
        found = bias_figures()
        self.assertIs(loop.check_bias(found, SETUP, "closed.sp"), found)

    def test_false_state_fails(self):
        message = self.message(loop.check_bias, bias_figures(vbp=0.0, vctrl=0.244), SETUP, "closed.sp")
        self.assertIn("closed.sp: operating point rejected", message)
        self.assertIn("xdut.xbias.vbp", message)
        self.assertIn("xdut.vctrl = 0.2440 V", message)

    def test_preset_is_the_setup_vctrl(self):
        self.assertFails(loop.check_bias, bias_figures(), dict(SETUP, vctrl=0.59), "open.sp")
        loop.check_bias(bias_figures(preset=0.59), dict(SETUP, vctrl=0.59), "open.sp")

    def test_behavioural_bias_is_not_checked(self):
        loop.check_bias({}, dict(SETUP, opcheck=False), "open.sp")
        self.assertFails(loop.check_bias, {}, SETUP, "open.sp")

    def test_open_loop_stops_before_its_figures(self):
        run = StandInRun(self.folder, bias_figures(vbp=0.0, vctrl=0.244))
        self.assertIn("open.sp: operating point rejected", self.message(loop.open_loop, run, SETUP, "open"))


if __name__ == "__main__":
    unittest.main()
