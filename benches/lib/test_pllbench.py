# ---------------------------------------------------------------------------
# test_pllbench.py    figure lines and the tool and model calls
# ---------------------------------------------------------------------------
import contextlib
import io
import os
import shutil
import sys
import tempfile
import threading
import time
import unittest.mock

LIB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LIB)
from benchtest import QuietFailure as Failing
import pllbench

MEAS_LOG = """
Circuit: ring band 3

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tperiod             =  1.614040e-09 targ=  1.711550e-08 trig=  1.550146e-08
ring_mhz = 619.58
xbias.vbp = 0.7342
No. of Data Rows : 1203
Total analysis time (seconds) = 0.052
Stack = 0 bytes.
"""


# ---------------------------------------------------------------------------
# Figure lines
# ---------------------------------------------------------------------------
class Figures(Failing):
    def test_ngspice_log(self):
        found = pllbench.figures(MEAS_LOG)
        self.assertAlmostEqual(found["tperiod"], 1.61404e-9)
        self.assertAlmostEqual(found["ring_mhz"], 619.58)
        self.assertAlmostEqual(found["xbias.vbp"], 0.7342)
        self.assertNotIn("TEMP", found)
        self.assertNotIn("targ", found)

    def test_pairs_keep_order_and_repeats(self):
        text = "edge = 2e-9\nedge = 1e-9\ncount = 2\n"
        self.assertEqual(pllbench.figure_pairs(text), [("edge", 2e-9), ("edge", 1e-9), ("count", 2.0)])
        self.assertEqual(pllbench.figures(text)["edge"], 1e-9)

    def test_signs_and_exponents(self):
        found = pllbench.figures("a = -1.5e-3\nb = +.25\nc = 7\nd = 3.E+2\n")
        self.assertEqual((found["a"], found["b"], found["c"], found["d"]), (-1.5e-3, 0.25, 7.0, 300.0))

    def test_other_lines_are_not_figures(self):
        self.assertEqual(pllbench.figures("# a = b\n.param vdd = 1.2\nif x == 1\nv(out) = 0.6\n"), {})

    def test_garbled_lines_fail(self):
        for line in ("bw_min_mhz = nan", "bw_min_mhz = inf", "bw_min_mhz = -inf", "tperiod = failed",
                     "bw_min_mhz =", "bw_min_mhz = 1.9.3", "bw_min_mhz = 1.9x", "bw_min_mhz = $&bw",
                     "xbias.vbp = e"):
            self.assertFails(pllbench.figures, "ring_mhz = 619.58\n%s\n" % line)
            self.assertFails(pllbench.figure_pairs, "%s\nring_mhz = 619.58\n" % line)


# ---------------------------------------------------------------------------
# Tool and model calls
# ---------------------------------------------------------------------------
class Tools(Failing):
    def tool(self, script):
        return unittest.mock.patch.object(pllbench, "PLLMODEL", self.executable(script))

    def test_figures_and_arguments(self):
        with self.tool('echo "band = 5"\necho "code = 3"\necho "args = $#"\n'):
            found = pllbench.pllmodel("calibrate", "char.txt", "--n", 14, expect=("band", "code"))
        self.assertEqual(found, {"band": 5.0, "code": 3.0, "args": 4.0})

    def test_missing_figure_fails(self):
        with self.tool('echo "band = 5"\n'):
            self.assertFails(pllbench.pllmodel, "calibrate", expect=("band", "code"))

    def test_failed_exit_fails(self):
        with self.tool('echo "band = 5"\necho "code = 3"\necho "no lock" >&2\nexit 1\n'):
            self.assertFails(pllbench.pllmodel, "calibrate", expect=("band",))

    def test_garbled_line_fails(self):
        with self.tool('echo "band = 5"\necho "code = nan"\n'):
            self.assertFails(pllbench.pllmodel, "calibrate", expect=("band",))

    def test_missing_tool_fails(self):
        with unittest.mock.patch.object(pllbench, "PLLMODEL", "/nonexistent/pllmodel"):
            self.assertFails(pllbench.pllmodel, "figures", "char.txt")
        with unittest.mock.patch.object(pllbench, "PLLMEAS", "/nonexistent/pllmeas"):
            self.assertFails(pllbench.pllmeas, "freq", "wave.txt", "v(clk_out)")

    def test_pllmeas_takes_the_same_checks(self):
        with unittest.mock.patch.object(pllbench, "PLLMEAS", self.executable('echo "freq_hz = 7e8"\n')):
            self.assertEqual(pllbench.pllmeas("freq", expect=("freq_hz",)), {"freq_hz": 7e8})
            self.assertFails(pllbench.pllmeas, "freq", expect=("period_s",))

    def test_line_that_is_no_figure_fails(self):
        with self.tool('echo "band = 5"\necho "code 3"\n'):
            self.assertFails(pllbench.pllmodel, "calibrate")
        with self.tool('echo "band = 5"\necho\n'):
            self.assertEqual(pllbench.pllmodel("calibrate"), {"band": 5.0})
        self.assertEqual(pllbench.figures("band = 5\ncode 3\n"), {"band": 5.0})
        self.assertFails(pllbench.figure_pairs, "band = 5\ncode 3\n", "case", True)

    def test_echo_prints_the_output_as_given(self):
        printed = io.StringIO()
        with self.tool('echo "bw_min_mhz = 1.98600"\necho "pm_min_deg = 67.7"\n'), \
                contextlib.redirect_stdout(printed):
            found = pllbench.pllmodel("figures", "char.txt", expect=("bw_min_mhz",), echo=True)
        self.assertEqual(printed.getvalue(), "bw_min_mhz = 1.98600\npm_min_deg = 67.7\n")
        self.assertEqual(found["pm_min_deg"], 67.7)

    def test_nothing_echoed_on_a_missing_figure(self):
        printed = io.StringIO()
        with self.tool('echo "pm_min_deg = 67.7"\n'), contextlib.redirect_stdout(printed):
            self.assertFails(pllbench.pllmodel, "figures", expect=("bw_min_mhz",), echo=True)
        self.assertEqual(printed.getvalue(), "")

    def test_pairs_keep_every_edge(self):
        script = 'echo "edge = 1.5e-9"\necho "edge = 2.5e-9"\necho "edge = 3.5e-9"\n'
        with unittest.mock.patch.object(pllbench, "PLLMEAS", self.executable(script)):
            edges = [t for name, t in pllbench.pllmeas_pairs("edges", "wave.txt", "v(div)") if name == "edge"]
        self.assertEqual(edges, [1.5e-9, 2.5e-9, 3.5e-9])


# ---------------------------------------------------------------------------
# Source of pll_vco
# ---------------------------------------------------------------------------
class VcoSource(Failing):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def cells(self, text):
        with open(os.path.join(self.folder, "cells.spice"), "w") as f:
            f.write(text)
        return pllbench.vco_source(unittest.mock.Mock(folder=self.folder))

    def test_extracted_and_schematic(self):
        extracted = "* pll_vco, extracted by Magic\n.subckt pll_vco vaux vdd vss\n.ends pll_vco\n"
        schematic = "* pll_vco.sp    pass device and ring\n.subckt pll_vco vaux vdd vss\n.ends pll_vco\n"
        self.assertEqual(self.cells(extracted), "pll_vco extracted from its layout")
        self.assertEqual(self.cells(schematic), "pll_vco schematic")

    def test_missing_cell_or_unknown_source_fails(self):
        self.assertFails(self.cells, "* pll_vco, extracted by Magic\n.subckt pll_ea vaux vss\n.ends\n")
        self.assertFails(self.cells, "* pll_vco\n.subckt pll_vco vaux vdd vss\n.ends pll_vco\n")
        self.assertFails(self.cells, "* pll_vco.sp    ring\n* pll_vco, extracted by Magic\n"
                                     ".subckt pll_vco vaux vdd vss\n.ends pll_vco\n")


class NgspiceSlots(unittest.TestCase):
    def test_runs_wait_for_a_slot(self):
        busy, most, lock = [0], [0], threading.Lock()

        def fake(self, deck_name, timeout=None):
            with lock:
                busy[0] += 1
                most[0] = max(most[0], busy[0])
            time.sleep(0.02)
            with lock:
                busy[0] -= 1
            return {"deck": deck_name}

        with unittest.mock.patch.object(pllbench.Run, "ngspice", fake):
            pllbench.limit_ngspice(2)
            threads = [threading.Thread(target=pllbench.Run.ngspice, args=(None, "d%d.sp" % k))
                       for k in range(6)]
            for thread in threads:
                thread.start()
            for thread in threads:
                thread.join()
            self.assertEqual(most[0], 2)
            self.assertEqual(pllbench.Run.ngspice(None, "x.sp"), {"deck": "x.sp"})
