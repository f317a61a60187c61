# ---------------------------------------------------------------------------
# test_supply.py    band and trim code choice of the supply bench
# ---------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benchtest import QuietFailure as Failing, StandInRun, bias_figures, DIV8 as BASE_DIV8
import characterise
import supply

BANDS = [420e6, 500e6, 580e6, 660e6, 740e6, 820e6, 900e6, 980e6]


# ---------------------------------------------------------------------------
# Band
# ---------------------------------------------------------------------------
class Band(Failing):
    def test_nearest_band(self):
        self.assertEqual(supply.nearest_band(BANDS, 700e6 + 1e6), 4)
        self.assertEqual(supply.nearest_band(BANDS, 800e6), 5)
        self.assertEqual(supply.nearest_band(BANDS, 300e6), 0)
        self.assertEqual(supply.nearest_band(BANDS, 1.2e9), 7)

    def test_tie_takes_the_lower_band(self):
        self.assertEqual(supply.nearest_band(BANDS, 700e6), 3)

    def test_short_or_garbled_scan_fails(self):
        self.assertFails(supply.nearest_band, BANDS[:7], 700e6)
        self.assertFails(supply.nearest_band, BANDS[:7] + [0.0], 700e6)


# ---------------------------------------------------------------------------
# Lock point on the band's curve
# ---------------------------------------------------------------------------
def parabola(v):
    return 700e6 + 1.5e9 * (v - 0.6) + 2e9 * (v - 0.6) ** 2


CURVE = [(v, parabola(v)) for v in (0.448, 0.537, 0.5975, 0.657, 0.748)]


class LockPoint(Failing):
    def test_known_vset_and_slope(self):
        vset, slope = supply.lock_point(CURVE, 700e6)
        self.assertAlmostEqual(vset, 0.6, places=9)
        self.assertAlmostEqual(slope / 1.5e9, 1, places=6)

    def test_either_order_of_points(self):
        self.assertEqual(supply.lock_point(list(reversed(CURVE)), 760e6), supply.lock_point(CURVE, 760e6))

    def test_target_near_either_end(self):
        for v in (0.46, 0.74):
            self.assertAlmostEqual(supply.lock_point(CURVE, parabola(v))[0], v, places=9)

    def test_outside_the_band_gives_none(self):
        self.assertIsNone(supply.lock_point(CURVE, 1.2e9))
        self.assertIsNone(supply.lock_point(CURVE, 400e6))

    def test_falling_curve_fails(self):
        bad = list(CURVE)
        bad[3] = (0.657, 600e6)
        self.assertFails(supply.lock_point, bad, 700e6)

    def test_frequency_at_the_trim_taps(self):
        for v in (0.537, 0.5371, 0.657, 0.6569):
            self.assertAlmostEqual(supply.frequency_at(CURVE, v) / parabola(v), 1, places=12)

    def test_frequency_off_the_curve_fails(self):
        self.assertFails(supply.frequency_at, CURVE, 0.80)


class ScaledToScan(Failing):
    def test_curve_meets_the_scan_at_vmid(self):
        scaled, scale = supply.scaled_to_scan(CURVE, 0.5975, parabola(0.5975) * 1.004)
        self.assertAlmostEqual(scale, 1.004, places=12)
        self.assertAlmostEqual(supply.frequency_at(scaled, 0.5975) / (parabola(0.5975) * 1.004), 1,
                               places=12)
        self.assertEqual([v for v, _ in scaled], [v for v, _ in CURVE])

    def test_lock_point_moves_down_when_the_scan_reads_higher(self):
        scaled, _ = supply.scaled_to_scan(CURVE, 0.5975, parabola(0.5975) * 1.004)
        self.assertLess(supply.lock_point(scaled, 700e6)[0], supply.lock_point(CURVE, 700e6)[0])

    def test_scan_far_off_the_curve_fails(self):
        self.assertFails(supply.scaled_to_scan, CURVE, 0.5975, parabola(0.5975) * 1.03)
        self.assertFails(supply.scaled_to_scan, CURVE, 0.5975, 0.0)


# ---------------------------------------------------------------------------
# Trim code
# ---------------------------------------------------------------------------
def geometric(unit, step=1.25):
    return {code: unit * step ** code for code in range(8)}


class Target(Failing):
    def test_known_target(self):
        # 7.6953125 counts x 14 x 8 x 50 MHz / (128 x 0.12 V), times 10 uA
        target = supply.trim_target(10e-6, 0.12, 1970 / 256, 14)
        self.assertAlmostEqual(target / (10e-6 * 1970 / 256 * 14 * 400e6 / 15.36), 1, places=12)
        self.assertAlmostEqual(target / 28.05e3, 1, delta=1e-3)

    def test_target_halves_with_twice_the_span(self):
        narrow = supply.trim_target(10e-6, 0.10, 7.7, 14)
        wide = supply.trim_target(10e-6, 0.20, 7.7, 14)
        self.assertAlmostEqual(narrow / wide, 2, places=12)

    def test_non_positive_input_fails(self):
        self.assertFails(supply.trim_target, 0.0, 0.12, 7.7, 14)
        self.assertFails(supply.trim_target, 10e-6, -0.12, 7.7, 14)

    def test_gain_read_from_the_registers(self):
        self.assertEqual(supply.gain_counts(), 1970 / 256)

    def test_registers_without_the_gain_fail(self):
        self.assertFails(supply.gain_counts, os.path.join(os.path.dirname(supply.RTL_TOP), "nokit.sv"))
        self.assertFails(supply.gain_counts, os.path.join(supply.ROOT, "rtl", "pll_sequencer.sv"))


class NearestCode(Failing):
    def test_known_code(self):
        currents = geometric(10e-6)
        target = currents[3] * 1.5e9
        code, ratio = supply.nearest_code(currents, 1.5e9, target)
        self.assertEqual(code, 3)
        self.assertAlmostEqual(ratio, 1, places=12)

    def test_nearest_in_log_on_both_sides(self):
        currents = geometric(10e-6)
        below = currents[3] * 1.5e9 * 1.25 ** 0.45
        above = currents[3] * 1.5e9 * 1.25 ** 0.55
        self.assertEqual(supply.nearest_code(currents, 1.5e9, below)[0], 3)
        self.assertEqual(supply.nearest_code(currents, 1.5e9, above)[0], 4)

    def test_same_pick_in_both_orders(self):
        currents = geometric(10e-6)
        backward = dict(reversed(list(currents.items())))
        target = currents[5] * 2e9 * 1.1
        self.assertEqual(supply.nearest_code(currents, 2e9, target),
                         supply.nearest_code(backward, 2e9, target))

    def test_missing_or_negative_current_fails(self):
        currents = geometric(10e-6)
        del currents[7]
        self.assertFails(supply.nearest_code, currents, 1.5e9, 1e5)
        negative = geometric(10e-6)
        negative[2] = -1e-6
        self.assertFails(supply.nearest_code, negative, 1.5e9, 1e5)


class LogicCode(Failing):
    def test_thresholds_between_codes(self):
        target = 7.6953125 * 14
        for code in range(8):
            centre = target / 1.25 ** code
            self.assertEqual(supply.logic_code(centre, 7.6953125, 14), code)
        self.assertEqual(supply.logic_code(target / 1.25 ** 2.49, 7.6953125, 14), 2)
        self.assertEqual(supply.logic_code(target / 1.25 ** 2.51, 7.6953125, 14), 3)

    def test_ends_hold_at_zero_and_seven(self):
        self.assertEqual(supply.logic_code(1e6, 7.7, 14), 0)
        self.assertEqual(supply.logic_code(1e-3, 7.7, 14), 7)

    def test_no_difference_fails(self):
        self.assertFails(supply.logic_code, 0.0, 7.7, 14)


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------
CORES = {"vbn": 0.439147, "vbn_pump": 0.450367}
MONITOR = ".ic v(xdiv8.o1)={vdd} v(xdiv8.o2)={vdd} v(xdiv8.o3)={vdd}\n"
DIV8 = (BASE_DIV8
        + ".subckt pll_outbuf vdd vss in o3 out\n.ends pll_outbuf\n")


class OperatingPoint(Failing):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_chain_op_with_vctrl_at_half_vdd(self):
        run = StandInRun(self.folder, bias_figures(preset=0.57))
        supply.chain_operating_point(run)
        self.assertIn("\nop\nlet op_vdd_v = v(vdd)\n", run.decks["chain_op.sp"])
        run = StandInRun(self.folder, bias_figures(preset=0.57, ib_cal=0.9))
        self.assertIn("chain_op.sp: operating point rejected", self.message(supply.chain_operating_point, run))

    def deck(self):
        return supply.supply_deck(3, 3, 0.6, "", CORES, MONITOR, "supply.txt",
                                  ["v(clk_out)", "v(vset)"], 250e-9)

    def test_rippled_deck_reads_the_bias_at_its_start(self):
        lines = self.deck().splitlines()
        tran = next(k for k, line in enumerate(lines) if line.startswith("tran "))
        self.assertEqual(lines[tran + 1], "let op_vdd_v = v(vdd)[0]")
        self.assertIn("v(xbias.vbp)", lines[tran - 1])
        self.assertIn("wrdata supply.txt v(clk_out) v(vset)", lines)

    def test_rippled_deck_holds_cores_and_monitor_without_shunts(self):
        text = self.deck()
        self.assertIn("\n.ic v(xbias.vbn)=0.439147 v(xbias.vbn_pump)=0.450367\n", text)
        self.assertIn("\n" + MONITOR, text)
        self.assertIn("\n.options method=trap\n", text)
        self.assertNotIn("rshunt", text)
        options = [line for line in text.splitlines() if line.startswith(".option")]
        self.assertEqual(options, [".options method=trap"])

    def test_monitor_held_with_every_stage_precharged(self):
        with open(os.path.join(self.folder, "cells.spice"), "w") as f:
            f.write(DIV8)
        run = StandInRun(self.folder, {})
        self.assertEqual(characterise.monitor_hold(run), MONITOR)

    def test_monitor_without_its_nets_fails(self):
        run = StandInRun(self.folder, {})
        with open(os.path.join(self.folder, "cells.spice"), "w") as f:
            f.write(DIV8.replace(" o3 ", " q3 "))
        self.assertIn("no net o3", self.message(characterise.monitor_hold, run))
        with open(os.path.join(self.folder, "cells.spice"), "w") as f:
            f.write(DIV8.replace("pll_div8", "pll_div4"))
        self.assertIn("no pll_div8", self.message(characterise.monitor_hold, run))
        os.remove(os.path.join(self.folder, "cells.spice"))
        self.assertFails(characterise.monitor_hold, run)

if __name__ == "__main__":
    unittest.main()
