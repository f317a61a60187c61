# ---------------------------------------------------------------------------
# test_crossings.py    crossing headers, derived figures and report
# ---------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile
import unittest

LIB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LIB)
sys.path.insert(0, os.path.dirname(LIB))
from benchtest import CASES, QuietFailure as Failing
import crossings
import pllbench


# ---------------------------------------------------------------------------
# Headers
# ---------------------------------------------------------------------------
class Header(Failing):
    def lines(self, name):
        return crossings.crossing_header(name).splitlines()

    def libs(self, name):
        return [line.split()[1:] for line in self.lines(name) if line.startswith(".lib")]

    def assertCorner(self, name, mos, passive, temp, vdd, vaux):
        expected = [[os.path.join(pllbench.MODELS, "cornerMOSlv.lib"), "mos_" + mos],
                    [os.path.join(pllbench.MODELS, "cornerMOShv.lib"), "mos_" + mos],
                    [os.path.join(pllbench.MODELS, "cornerRES.lib"), "res_" + passive],
                    [os.path.join(pllbench.MODELS, "cornerCAP.lib"), "cap_" + passive],
                    [os.path.join(pllbench.MODELS, "cornerHBT.lib"), "hbt_" + passive],
                    [os.path.join(pllbench.MODELS, "cornerDIO.lib"), "dio_" + mos]]
        self.assertEqual(self.libs(name), expected)
        lines = self.lines(name)
        self.assertIn(".temp %s" % temp, lines)
        self.assertIn(".param vdd=%s" % vdd, lines)
        self.assertIn(".param vaux=%s" % vaux, lines)

    def test_slow_cold(self):
        self.assertCorner("slow_cold", "ss", "wcs", -40, 1.14, 2.375)

    def test_fast_hot_at_low_supply(self):
        self.assertCorner("fast_hot_low", "ff", "bcs", 105, 1.14, 2.375)

    def test_passives_against_transistors(self):
        self.assertCorner("ss_bcs", "ss", "bcs", 105, 1.14, 2.375)
        self.assertCorner("ff_wcs", "ff", "wcs", -40, 1.26, 2.625)

    def test_ci_corners_keep_their_header(self):
        for name, row in pllbench.CORNERS.items():
            self.assertEqual(pllbench.header_text(name), pllbench.corner_header(name, row))
        self.assertIn(".temp 105", pllbench.header_text("ss").splitlines())

    def test_unknown_crossing_fails(self):
        self.assertFails(crossings.crossing_header, "nokit")

    def test_section_missing_from_the_kit_fails(self):
        crossings.CROSSINGS["nokit"] = dict(crossings.SLOW, process="nokit")
        self.addCleanup(crossings.CROSSINGS.pop, "nokit")
        self.assertFails(crossings.crossing_header, "nokit")

    def test_missing_library_fails(self):
        self.assertFails(crossings.lib_sections, os.path.join(CASES, "nokit.lib"))


# ---------------------------------------------------------------------------
# Derived figures and the report
# ---------------------------------------------------------------------------
CAL = {"vacc_lo": 0.45, "vmid": 0.60, "vacc_hi": 0.75, "vtrim_lo": 0.54, "vtrim_hi": 0.66,
       "vset_001": 0.45, "vset_010": 0.60, "vset_011": 0.75, "vset_100": 0.54,
       "vset_101": 0.66, "vset_110": 0.60, "vset_111": 0.60, "vclamp_ref": 0.775,
       "settle_ctl_lo_ns": 20, "settle_lo_hi_ns": 30, "settle_trim_ns": 25, "settle_mid_ctl_ns": 2}


class Derived(unittest.TestCase):
    def test_worst_select_error_in_both_orders(self):
        first = dict(CAL, vset_001=0.448, vset_101=0.6605)
        second = dict(CAL, vset_001=0.4495, vset_101=0.658)
        self.assertAlmostEqual(crossings.derived("cal", first)["select_error_mv"], 2.0, places=6)
        self.assertAlmostEqual(crossings.derived("cal", second)["select_error_mv"], 2.0, places=6)

    def test_clamp_headroom_sign(self):
        self.assertAlmostEqual(crossings.derived("cal", CAL)["clamp_headroom_mv"], 25.0, places=6)
        low = dict(CAL, vclamp_ref=0.74)
        self.assertAlmostEqual(crossings.derived("cal", low)["clamp_headroom_mv"], -10.0, places=6)

    def test_slowest_settling_in_both_orders(self):
        self.assertEqual(crossings.derived("cal", CAL)["select_settle_ns"], 30)
        late = dict(CAL, settle_ctl_lo_ns=30, settle_lo_hi_ns=20)
        self.assertEqual(crossings.derived("cal", late)["select_settle_ns"], 30)

    def test_reset_margin_sign(self):
        found = crossings.derived("deadzone", {"reset_pulse_ps": 300, "pump_switch_ps": 100})
        self.assertEqual(found["reset_margin_ps"], 200)

    def test_least_crossover_in_both_orders(self):
        first = {"ea_ugf_mhz_b0": 37.0, "ea_ugf_mhz_b7": 68.5, "ea_ugf_mhz": 99.0}
        second = {"ea_ugf_mhz_b0": 68.5, "ea_ugf_mhz_b7": 37.0}
        self.assertEqual(crossings.derived("regulator", first)["ea_ugf_min_mhz"], 37.0)
        self.assertEqual(crossings.derived("regulator", second)["ea_ugf_min_mhz"], 37.0)
        self.assertNotIn("ea_ugf_min_mhz", crossings.derived("regulator", {"ea_pm_deg": 60}))

    def test_missing_input_leaves_no_figure(self):
        found = dict(CAL)
        del found["vset_100"]
        self.assertNotIn("select_error_mv", crossings.derived("cal", found))


class Status(Failing):
    def test_status(self):
        self.assertEqual(crossings.read_status(os.path.join(CASES, "crossings_status.txt")), (0, 0.42))
        self.assertIsNone(crossings.read_status(os.path.join(CASES, "nokit_status.txt")))
        self.assertFails(crossings.read_status, os.path.join(CASES, "crossings_status_garbled.txt"))

    def test_every_bench_names_its_figures(self):
        self.assertEqual(sorted(crossings.FIGURES), sorted(bench for bench, _ in crossings.BENCHES))


class Report(Failing):
    def runs(self, cal_status):
        runs = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, runs)
        cal = os.path.join(runs, "crossings-slow_cold", "cal")
        deadzone = os.path.join(runs, "crossings-slow_cold", "deadzone")
        os.makedirs(cal)
        os.makedirs(deadzone)
        shutil.copy(os.path.join(CASES, "crossings_cal_figures.txt"), os.path.join(cal, "figures.txt"))
        shutil.copy(os.path.join(CASES, cal_status), os.path.join(cal, "status.txt"))
        with open(os.path.join(deadzone, "status.txt"), "w") as f:
            f.write("exit = 1\ncpu_minutes = 0.1\n")
        return runs

    def bench(self, runs, bench, figures):
        folder = os.path.join(runs, "crossings-slow_cold", bench)
        os.makedirs(folder)
        with open(os.path.join(folder, "status.txt"), "w") as f:
            f.write("exit = 0\ncpu_minutes = 10\n")
        with open(os.path.join(folder, "figures.txt"), "w") as f:
            f.write(figures)

    def test_figures_are_printed_without_a_verdict(self):
        lines, faults = crossings.report(["slow_cold"], ["cal"], self.runs("crossings_status.txt"))
        text = "\n".join(lines)
        self.assertRegex(text, r"select_error_mv\s+2\n")
        self.assertRegex(text, r"clamp_headroom_mv\s+25\n")
        self.assertRegex(text, r"select_settle_ns\s+30\n")
        self.assertNotRegex(text, r"\b(met|missed|min|max)\b")
        self.assertEqual(faults, 0)
        self.assertEqual(lines[-1], "cpu_minutes = 0.42")

    def test_failed_and_not_run_are_counted(self):
        lines, faults = crossings.report(["slow_cold"], ["cal", "deadzone", "bias"],
                                         self.runs("crossings_status.txt"))
        text = "\n".join(lines)
        self.assertIn("deadzone   failed, exit 1", text)
        self.assertIn("bias       not run", text)
        self.assertEqual(faults, 2)
        self.assertEqual(lines[-1], "cpu_minutes = 0.52")

    def test_missing_figure_is_counted(self):
        runs = self.runs("crossings_status.txt")
        self.bench(runs, "supply", "jitter_pp_ps = 24.6\nband = 5\ncode = 3\nvlock_v = 0.57\n"
                                   "kvco_ghz_v = 1.8\n")
        lines, faults = crossings.report(["slow_cold"], ["supply"], runs)
        text = "\n".join(lines)
        self.assertRegex(text, r"jitter_pp_ps\s+24.6\n")
        self.assertRegex(text, r"f_mhz\s+no figure")
        self.assertEqual(faults, 1)

    def test_garbled_status_fails(self):
        self.assertFails(crossings.report, ["slow_cold"], ["cal"], self.runs("crossings_status_garbled.txt"))


if __name__ == "__main__":
    unittest.main()
