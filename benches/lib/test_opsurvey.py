# ---------------------------------------------------------------------------
# test_opsurvey.py    decks of the operating point survey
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
import opsurvey

CORES = CORE_FIGURES
MONITOR = ".ic v(xdut.xdiv8.o1)={vdd} v(xdut.xdiv8.o2)={vdd} v(xdut.xdiv8.o3)={vdd}\n"
CORE_HOLD = ".ic v(xdut.xbias.vbn)=0.439147 v(xdut.xbias.vbn_pump)=0.450367\n"


class TopDeck(QuietFailure):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        with open(os.path.join(self.folder, "cells.spice"), "w") as f:
            f.write(DIV8)

    def run_of(self, **changed):
        return StandInRun(self.folder, dict(CORES, **bias_figures(control=None, **changed)))

    def test_live_bias_holds_cores_and_monitor_without_shunts(self):
        text = opsurvey.top_deck(self.run_of(), "live", 0.6, opsurvey.SOLVERS["top"][0])
        self.assertTrue(text.endswith(".ic v(xdut.vctrl)=0.60000 v(xdut.xlf.vz)=0.60000\n"
                                      "* bias cores and pll_div8 held, as the whole-PLL decks hold them\n"
                                      + CORE_HOLD + MONITOR))
        self.assertIn("\n.options noopiter\n", text)
        self.assertNotIn("rshunt", text)
        self.assertNotIn("clk_loc", text)
        self.assertIn("v_rst  rst_src 0 {vdd}\n", text)

    def test_bias_held_down_keeps_its_cores_free(self):
        run = self.run_of()
        text = opsurvey.top_deck(run, "down", 0.6, opsurvey.SOLVERS["top"][0])
        self.assertNotIn("xbias.vbn", text)
        self.assertTrue(text.endswith(MONITOR))
        self.assertIn("v_pd  pd_src 0 {vdd}\n", text)
        self.assertNotIn("bias_cores.sp", run.decks)

    def test_dead_bias_fails(self):
        self.assertFails(opsurvey.top_deck, self.run_of(vbn=0.0), "live", 0.6, "noopiter")

    def test_only_the_blocks_deck_keeps_the_shunt(self):
        self.assertTrue(all("rshunt" in options for options in opsurvey.SOLVERS["blocks"]))
        self.assertFalse(any("rshunt" in options for options in opsurvey.SOLVERS["top"]))
        text = opsurvey.blocks_deck(self.run_of(), "live", 0.6, opsurvey.SOLVERS["blocks"][0])
        self.assertIn("\n.options rshunt=1e12\n", text)


if __name__ == "__main__":
    unittest.main()
