# ---------------------------------------------------------------------------
# test_pump.py    operating point of the pump bench's decks
# ---------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile
import unittest

LIB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LIB)
sys.path.insert(0, os.path.dirname(LIB))
from benchtest import QuietFailure, StandInRun, bias_figures
import pump


class OperatingPoint(QuietFailure):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_ripple_deck_reads_the_bias_after_the_tran(self):
        lines = pump.ripple_deck(1.2, 0.6, 160e-12, 20e-12, 3, "ripple_c3_1").splitlines()
        tran = next(k for k, line in enumerate(lines) if line.startswith("tran "))
        self.assertEqual(lines[tran + 1], "let op_vdd_v = v(vdd)[0]")
        self.assertIn("v(xbias.ns)", lines[tran - 1])
        self.assertIn("wrdata ripple_c3_1.txt v(vset) v(vctrl) v(xlf.vz)", lines)

    def test_closed_run_on_a_dead_bias_fails(self):
        run = StandInRun(self.folder, dict(bias_figures(preset=0.6, vbn=0.0), dt_last=2e-11))
        message = self.message(pump.closed, run, 0.6, 160e-12, 3, 20e-12, "1")
        self.assertIn("ripple_c3_1.sp: operating point rejected", message)

    def test_closed_run_preset_is_the_lock_level(self):
        run = StandInRun(self.folder, dict(bias_figures(preset=0.6), dt_last=2e-11))
        self.assertNotIn("operating point", self.message(pump.closed, run, 0.6, 160e-12, 3, 20e-12, "1"))
        self.assertIn("from its preset 0.6200 V",
                      self.message(pump.closed, run, 0.62, 160e-12, 3, 20e-12, "1"))

    def test_delay_deck_checks_its_code(self):
        run = StandInRun(self.folder, dict(bias_figures("c%d" % pump.DELAY_CODE, preset=0.6,
                                                        vbp=0.0), dt_c2_k1=1e-12))
        self.assertIn("delay.sp (c2): operating point rejected",
                      self.message(pump.divider_delay, run, 0.6))
        run.found = dict(bias_figures("c%d" % pump.DELAY_CODE, preset=0.6), dt_c2_k1=1e-12)
        self.assertAlmostEqual(pump.divider_delay(run, 0.6), 161e-12)


if __name__ == "__main__":
    unittest.main()
