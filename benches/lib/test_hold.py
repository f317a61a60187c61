#!/usr/bin/python3
# ---------------------------------------------------------------------------
# test_hold.py    known answers for the hold bench's measurements
# ---------------------------------------------------------------------------
import concurrent.futures
import contextlib
import io
import os
import shutil
import sys
import tempfile
import types
import unittest
import unittest.mock

LIB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LIB)
sys.path.insert(0, os.path.dirname(LIB))
from benchtest import QuietFailure as Failing, case
import characterise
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


# ---------------------------------------------------------------------------
# records, pump current and summary
# ---------------------------------------------------------------------------
class Records(Failing):
    records = [("tap", "vmid", 0.6), ("tap", "vacc_hi", 0.75), ("gain_vctrl", 0.58)]

    def test_single_record(self):
        self.assertEqual(hold.single(self.records, "tap", "vmid"), 0.6)
        self.assertEqual(hold.single(self.records, "gain_vctrl"), 0.58)

    def test_missing_or_repeated_record_fails(self):
        self.assertFails(hold.single, self.records, "tap", "vtrim_lo")
        self.assertFails(hold.single, self.records + [("gain_vctrl", 0.6)], "gain_vctrl")

    def test_band_with_fewer_points_than_a_curve_fails(self):
        curve = ring(3, [(0.45, 450e6), (0.54, 540e6), (0.60, 600e6), (0.66, 660e6), (0.75, 750e6)])
        self.assertEqual(len(hold.band_points(curve, 3, 5)), 5)
        self.assertFails(hold.band_points, curve[1:], 3, 5)
        self.assertFails(hold.band_points, ring(3, [(0.60, 600e6)]), 3, 5)

    def test_pick_of_a_calibration(self):
        found = dict(band=5.0, code=3.0, vlock_v=0.5849)
        self.assertEqual(hold.pick(found, 16), (5, 3, 0.5849))

    def test_pick_out_of_range_or_fractional_fails(self):
        self.assertFails(hold.pick, dict(band=4.5, code=3.0, vlock_v=0.6), 12)
        self.assertFails(hold.pick, dict(band=8.0, code=3.0, vlock_v=0.6), 12)
        self.assertFails(hold.pick, dict(band=4.0, code=-1.0, vlock_v=0.6), 12)


class PumpCurrent(Failing):
    rows = hold.pump_rows(flat_pump(4, 0.45, 0.75), 4)

    def test_between_sweep_points(self):
        up, down = hold.pump_current(self.rows, 0.775)
        self.assertAlmostEqual(up, 19.5e-6, places=12)
        self.assertAlmostEqual(down, 18e-6, places=12)

    def test_at_the_sweep_ends(self):
        self.assertAlmostEqual(hold.pump_current(self.rows, 0.30)[1], 18e-6 * 0.85, places=12)
        self.assertAlmostEqual(hold.pump_current(self.rows, 0.90)[0], 20e-6 * 0.85, places=12)

    def test_outside_the_sweep_fails(self):
        self.assertFails(hold.pump_current, self.rows, 0.29)
        self.assertFails(hold.pump_current, self.rows, 0.91)

    def test_change_keeps_its_sign_either_way(self):
        self.assertAlmostEqual(hold.pump_change(self.rows, 0.50, 0.775), 38 / 37.5 - 1, places=9)
        self.assertAlmostEqual(hold.pump_change(self.rows, 0.775, 0.50), 37.5 / 38 - 1, places=9)


class Summary(Failing):
    KEYS = [(12, "cold", "hot"), (12, "hot", "cold"), (16, "cold", "hot"), (16, "hot", "cold")]

    def cases(self, values):
        return dict(zip(self.KEYS, values))

    def test_extremes_in_either_order(self):
        values = [(0.080, 2.7), (0.050, 1.6), (0.120, 2.1), (0.090, 1.9)]
        for order in (values, values[::-1]):
            for expected in (self.KEYS, self.KEYS[::-1]):
                margin, low, high = hold.summary(self.cases(order), expected)
                self.assertAlmostEqual(margin, 0.050)
                self.assertAlmostEqual(low, 1.6)
                self.assertAlmostEqual(high, 2.7)

    def test_worst_at_a_middle_divide(self):
        keys = hold.case_keys(["cold", "hot"])
        values = {key: (0.1, 2.0) for key in keys}
        values[(14, "hot", "cold")] = (0.07, 1.4)
        values[(13, "cold", "hot")] = (0.09, 2.6)
        self.assertEqual(hold.summary(values, keys), (0.07, 1.4, 2.6))

    def test_negative_margin_is_the_least(self):
        values = [(0.030, 2.0), (-0.010, 2.0), (0.020, 2.0), (0.040, 2.0)]
        self.assertAlmostEqual(hold.summary(self.cases(values), self.KEYS)[0], -0.010)

    def test_every_divide_in_both_directions(self):
        keys = hold.case_keys(["cold", "hot"])
        self.assertEqual(len(keys), 10)
        self.assertEqual(keys[:3], [(12, "cold", "hot"), (12, "hot", "cold"), (13, "cold", "hot")])
        self.assertEqual(sorted(set(n for n, _, _ in keys)), [12, 13, 14, 15, 16])

    def test_no_case_fails(self):
        self.assertFails(hold.summary, {}, self.KEYS)
        self.assertFails(hold.summary, {}, [])

    def test_missing_case_fails(self):
        values = self.cases([(0.08, 2.0)] * 4)
        del values[(16, "hot", "cold")]
        self.assertFails(hold.summary, values, self.KEYS)

    def test_unexpected_case_fails(self):
        values = self.cases([(0.08, 2.0)] * 4)
        values[(13, "cold", "hot")] = (0.08, 2.0)
        self.assertFails(hold.summary, values, self.KEYS)

    def test_garbled_case_fails(self):
        for bad in ((0.08, float("nan")), (0.08, "2.0"), (float("inf"), 2.0), (0.08,)):
            values = self.cases([(0.08, 2.0)] * 3 + [bad])
            self.assertFails(hold.summary, values, self.KEYS)


class EveryDivide(Failing):
    def test_calibration_at_each_divide(self):
        asked = []

        def complete(run, records, notes, path, comments, args, expect, report):
            asked.append(args[3])
            return dict(band=args[3] - 11, code=3, vlock_v=0.6), records
        end = types.SimpleNamespace(run=None, records=[], notes={}, path="char.txt",
                                    comments=lambda: [], report=print, picks={})
        with unittest.mock.patch.object(characterise, "complete", complete):
            hold.calibrate(end)
        self.assertEqual(asked, [12, 13, 14, 15, 16])
        self.assertEqual(end.picks, {n: (n - 11, 3, 0.6) for n in range(12, 17)})

    def test_gain_level_from_the_searched_divides_only(self):
        run = types.SimpleNamespace(folder="unused")
        end = hold.End("cold", -40.0, run, "tt_cold")
        self.assertEqual(end.search.divides, [12, 16])


# ---------------------------------------------------------------------------
# curves of the bands picked at the other end
# ---------------------------------------------------------------------------
CURVE = [(0.448, 5.0e8), (0.537, 6.4e8), (0.5975, 7.4e8), (0.657, 8.3e8), (0.748, 9.8e8)]
SCAN = {band: (0.5975, 5.6e8 + 6e7 * band) for band in range(8)}
LEVELS = dict(vacc_lo=0.448, vtrim_lo=0.537, vmid=0.5975, vtrim_hi=0.657, vacc_hi=0.748, vclamp=0.78)


class FarCurves(Failing):
    def test_bands_of_the_other_end_not_yet_held(self):
        picks = {12: (1, 3, 0.60), 16: (5, 3, 0.58)}
        self.assertEqual(hold.missing_curves({1: CURVE, 4: CURVE}, picks), [5])
        self.assertEqual(hold.missing_curves({5: CURVE}, {16: picks[16], 12: picks[12]}), [1])
        self.assertEqual(hold.missing_curves({}, {12: (6, 2, 0.6), 16: (2, 3, 0.6)}), [2, 6])

    def test_one_band_picked_twice_is_asked_once(self):
        self.assertEqual(hold.missing_curves({}, {12: (7, 3, 0.55), 16: (7, 3, 0.61)}), [7])

    def test_nothing_when_every_band_is_held(self):
        self.assertEqual(hold.missing_curves({1: CURVE, 5: CURVE}, {12: (1, 3, 0.6), 16: (5, 3, 0.6)}), [])


class AddCurves(Failing):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        with open(os.path.join(self.folder, "cells.spice"), "w") as f:
            f.write("* pll_vco.sp schematic\n.subckt pll_vco a b\n.ends\n")
        run = types.SimpleNamespace(folder=self.folder, vdd=1.2)
        self.end = hold.End("hot", 105.0, run, "tt_hot")
        self.end.notes = dict(taps=LEVELS, scan=dict(SCAN), curves={2: CURVE}, gain=dict(codes=[3]))
        self.end.records = ([("corner", "tt_hot")] + characterise.ring_records(SCAN, {2: CURVE})
                            + [("gain_vctrl", 0.6)])
        self.asked = []

        def curve(run, band, levels, bound):
            self.asked.append((band, bound))
            return [(v, f * (1 + band / 10)) for v, f in CURVE]
        patcher = unittest.mock.patch.object(characterise, "band_curve", curve)
        patcher.start()
        self.addCleanup(patcher.stop)

    def test_curve_replaces_the_scan_point(self):
        with contextlib.redirect_stdout(io.StringIO()):
            hold.add_picks(self.end, [5], [])
        self.assertEqual(self.asked, [(5, characterise.curve_bound(SCAN, 5))])
        self.assertEqual(hold.band_points(self.end.records, 5, 5), [(v, f * 1.5) for v, f in CURVE])
        self.assertEqual(len(hold.band_points(self.end.records, 2, 5)), 5)
        self.assertEqual(len([r for r in self.end.records if r[:2] == ("ring", 4)]), 1)
        self.assertEqual(self.end.records[-1], ("gain_vctrl", 0.6))
        with open(self.end.path) as f:
            written = f.read()
        self.assertEqual(written.count("\nring       5 "), 5)
        self.assertIn("full ring curves of bands 2 5,", written)

    def test_codes_add_their_gain_records(self):
        asked = []

        def add(run, records, notes, codes):
            asked.append(codes)
            return records + [("pump_gain", code, 2e-5) for code in codes]
        with unittest.mock.patch.object(characterise, "add_gain_codes", add), \
                contextlib.redirect_stdout(io.StringIO()) as printed:
            hold.add_picks(self.end, [], [2, 6])
        self.assertEqual((asked, self.asked), ([[2, 6]], []))
        self.assertEqual(self.end.records[-2:], [("pump_gain", 2, 2e-5), ("pump_gain", 6, 2e-5)])
        self.assertIn("codes 2 6 picked at the other end", printed.getvalue())
        with open(self.end.path) as f:
            self.assertEqual(f.read().count("\npump_gain  "), 2)

    def test_band_without_a_scan_point_fails(self):
        del self.end.notes["scan"][6]
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertFails(hold.add_picks, self.end, [6], [])
        self.assertEqual(self.asked, [])


class ShareBands(Failing):
    def end(self, name, curves, picks, codes=(2, 3, 4)):
        return types.SimpleNamespace(name=name, notes=dict(curves=dict.fromkeys(curves, CURVE),
                                                           gain=dict(codes=list(codes))),
                                     picks=dict(picks))

    def share(self, ends, moves=None):
        """share_bands with curves added at once and calibrate moving picks as moves gives."""
        added, calibrated = [], []

        def add(end, bands, codes):
            added.append((end.name, bands) + ((codes,) if codes else ()))
            end.notes["curves"].update(dict.fromkeys(bands, CURVE))
            end.notes["gain"]["codes"] = sorted(end.notes["gain"]["codes"] + codes)

        def calibrate(end):
            calibrated.append(end.name)
            end.picks.update((moves or {}).pop(end.name, {}))

        with unittest.mock.patch.object(hold, "add_picks", add), \
                unittest.mock.patch.object(hold, "calibrate", calibrate), \
                concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            hold.share_bands(ends, pool)
        return sorted(added), sorted(calibrated)

    def test_each_end_gets_the_other_ends_bands(self):
        cold = self.end("cold", [0, 4], {12: (0, 4, 0.61), 16: (4, 4, 0.61)})
        hot = self.end("hot", [2, 5], {12: (2, 2, 0.60), 16: (5, 3, 0.62)})
        added, calibrated = self.share([cold, hot])
        self.assertEqual(added, [("cold", [2, 5]), ("hot", [0, 4])])
        self.assertEqual(calibrated, ["cold", "hot"])

    def test_only_the_end_that_lacks_a_band(self):
        cold = self.end("cold", [3, 5], {12: (3, 3, 0.6), 16: (5, 3, 0.6)})
        hot = self.end("hot", [3], {12: (3, 2, 0.6), 16: (3, 3, 0.6)})
        added, _ = self.share([hot, cold])
        self.assertEqual(added, [("hot", [5])])

    def test_nothing_to_add_runs_nothing(self):
        cold = self.end("cold", [1, 5], {12: (1, 3, 0.6), 16: (5, 3, 0.6)})
        hot = self.end("hot", [1, 5], {12: (1, 2, 0.6), 16: (5, 2, 0.6)})
        self.assertEqual(self.share([cold, hot]), ([], []))

    def test_a_pick_moved_by_a_new_curve_is_followed(self):
        cold = self.end("cold", [0, 4], {12: (0, 4, 0.61), 16: (4, 4, 0.61)})
        hot = self.end("hot", [0, 2, 4], {12: (2, 2, 0.60), 16: (4, 3, 0.62)})
        added, calibrated = self.share([cold, hot], moves={"hot": {16: (5, 3, 0.58)}})
        self.assertEqual(added, [("cold", [2]), ("cold", [5])])
        self.assertEqual(calibrated, ["cold", "cold", "hot", "hot"])

    def test_each_end_gets_the_other_ends_codes(self):
        cold = self.end("cold", [1, 5], {12: (1, 3, 0.6), 16: (5, 4, 0.6)}, codes=[3, 4])
        hot = self.end("hot", [1, 5], {12: (1, 2, 0.6), 16: (5, 3, 0.6)}, codes=[2, 3])
        added, calibrated = self.share([cold, hot])
        self.assertEqual(added, [("cold", [], [2]), ("hot", [], [4])])
        self.assertEqual(calibrated, ["cold", "hot"])
        self.assertEqual((cold.notes["gain"]["codes"], hot.notes["gain"]["codes"]), ([2, 3, 4], [2, 3, 4]))

    def test_missing_codes_in_order_and_once(self):
        picks = {12: (1, 5, 0.6), 13: (2, 2, 0.6), 16: (5, 5, 0.6)}
        self.assertEqual(hold.missing_codes(dict(codes=[3]), picks), [2, 5])
        self.assertEqual(hold.missing_codes(dict(codes=[2, 3, 5]), picks), [])

    def test_a_band_that_is_never_added_fails(self):
        cold = self.end("cold", [0], {12: (0, 4, 0.61), 16: (0, 4, 0.61)})
        hot = self.end("hot", [2], {12: (2, 2, 0.60), 16: (2, 3, 0.62)})
        with unittest.mock.patch.object(hold, "add_picks", lambda end, bands, codes: None), \
                unittest.mock.patch.object(hold, "calibrate", lambda end: None), \
                concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            self.assertFails(hold.share_bands, [cold, hot], pool)


# ---------------------------------------------------------------------------
# one case
# ---------------------------------------------------------------------------
class HoldCase(Failing):
    # band 3 runs at 1 GHz/V + 100 MHz, so N = 12 locks at 0.50 V, 50 mV above vacc_lo
    BAND = [(0.45, 550e6), (0.53, 630e6), (0.60, 700e6), (0.67, 770e6), (0.75, 850e6)]
    OUTPUT = ("band = 3\ncode = 4\nvlock_cal_v = 0.61\nbw_before_mhz = 1.8\nbw_after_mhz = 2.1\n"
              "pm_after_deg = 66.0\n")

    def setUp(self):
        records = ([("tap", "vmid", 0.60), ("gain_vctrl", 0.775)] + ring(3, self.BAND)
                   + ring(2, [(0.60, 640e6)]) + flat_pump(4, 0.45, 0.75))
        self.cal = types.SimpleNamespace(name="cold", path="cold/char.txt", picks={12: (3, 4, 0.61)})
        self.run = types.SimpleNamespace(name="hot", path="hot/char.txt", records=records)

    def model(self, text):
        script = "[ \"$1\" = hold ] || exit 1\ncat <<'EOF'\n%sEOF\n" % text
        return unittest.mock.patch.object(pllbench, "PLLMODEL", self.executable(script))

    def test_known_case(self):
        printed = io.StringIO()
        with self.model(self.OUTPUT), contextlib.redirect_stdout(printed):
            value, bw = hold.hold_case(12, self.cal, self.run)
        self.assertAlmostEqual(value, 0.050, places=9)
        self.assertEqual(bw, 2.1)
        figures = dict(pllbench.figure_pairs(printed.getvalue()))
        self.assertEqual(figures["vset_n12_cold_hot_v"], 0.5)
        self.assertEqual(figures["compliance_low_n12_cold_hot_v"], 0.4)
        self.assertEqual(figures["compliance_high_n12_cold_hot_v"], 0.8)
        self.assertEqual(figures["margin_n12_cold_hot_mv"], 50.0)
        self.assertEqual(figures["pump_change_n12_cold_hot_pct"], 1.33)
        self.assertEqual(figures["locked_n12_cold_hot"], 1)
        self.assertEqual(figures["bw_before_n12_cold_hot_mhz"], 1.8)
        self.assertEqual(figures["bw_after_n12_cold_hot_mhz"], 2.1)

    def test_band_only_scanned_at_the_far_end_fails(self):
        self.cal.picks = {12: (2, 4, 0.61)}
        with self.model(self.OUTPUT.replace("band = 3", "band = 2")), \
                contextlib.redirect_stdout(io.StringIO()):
            self.assertFails(hold.hold_case, 12, self.cal, self.run)

    def test_hold_picking_another_band_fails(self):
        with self.model(self.OUTPUT.replace("band = 3", "band = 4")), \
                contextlib.redirect_stdout(io.StringIO()):
            self.assertFails(hold.hold_case, 12, self.cal, self.run)

    def test_garbled_hold_output_fails(self):
        with self.model(self.OUTPUT.replace("2.1", "2.l")), contextlib.redirect_stdout(io.StringIO()):
            self.assertFails(hold.hold_case, 12, self.cal, self.run)


# ---------------------------------------------------------------------------
# calibration and case against the built pllmodel
# ---------------------------------------------------------------------------
class RealModel(Failing):
    """Both ends given the tt case, whose searched bands 1 and 5 hold curves."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        with open(os.path.join(self.folder, "cells.spice"), "w") as f:
            f.write("* pll_vco.sp schematic\n.subckt pll_vco a b\n.ends\n")
        self.records = []
        for line in case("char_tt_search_bands.txt").splitlines():
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            values = [fields[0]] + [v if v.isalpha() or "_" in v else float(v) for v in fields[1:]]
            if fields[0] in ("ring", "pump"):
                values[1] = int(values[1])
            self.records.append(tuple(values))
        bands = {}
        for record in self.records:
            if record[0] == "ring":
                bands.setdefault(record[1], []).append(record[2:])
        self.curves = {band: points for band, points in bands.items() if len(points) >= 5}
        vmid = hold.single(self.records, "tap", "vmid")
        self.scan = {band: min(points, key=lambda p: abs(p[0] - vmid)) for band, points in bands.items()}
        patcher = unittest.mock.patch.object(characterise, "band_curve",
                                             lambda run, band, levels, bound: self.curves[band])
        patcher.start()
        self.addCleanup(patcher.stop)

    def end(self, name, curves):
        folder = os.path.join(self.folder, name)
        os.makedirs(folder)
        shutil.copy(os.path.join(self.folder, "cells.spice"), folder)
        end = hold.End(name, 27.0, types.SimpleNamespace(folder=folder, vdd=1.2), "tt")
        kept = {band: self.curves[band] for band in curves}
        end.notes = dict(taps={r[1]: r[2] for r in self.records if r[0] == "tap"},
                         scan=dict(self.scan), curves=kept, gain=dict(codes=list(characterise.CODES)))
        end.records = characterise.replace_records(self.records, ["ring"],
                                                   characterise.ring_records(self.scan, kept))
        characterise.write(end.path, end.records, end.comments())
        return end

    def test_calibration_adds_its_own_band(self):
        end = self.end("cold", [5])
        with contextlib.redirect_stdout(io.StringIO()):
            hold.calibrate(end)
        self.assertEqual({n: pick[:2] for n, pick in end.picks.items()},
                         {12: (1, 3), 13: (2, 3), 14: (3, 3), 15: (4, 3), 16: (5, 3)})
        self.assertAlmostEqual(end.picks[16][2], 0.5849, places=3)
        self.assertAlmostEqual(end.picks[13][2], 0.6043, places=3)
        self.assertEqual(sorted(end.notes["curves"]), [1, 2, 3, 4, 5])

    def test_far_end_gets_the_band_and_its_margin(self):
        cold, hot = self.end("cold", [1, 5]), self.end("hot", [1])
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed), \
                concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            hold.calibrate(cold)
            hot.picks = dict(cold.picks)
            hold.share_bands([cold, hot], pool)
            value, bw = hold.hold_case(16, cold, hot)
        self.assertEqual(sorted(hot.notes["curves"]), [1, 2, 3, 4, 5])

        # 800 MHz on band 5 between 0.536976 V (716.142 MHz) and 0.597513 V (822.09 MHz),
        # 136.7 mV above the band's lowest point at 0.448203 V, the pump flat within 5%
        vset = 0.536976 + (800 - 716.142) / (822.09 - 716.142) * (0.597513 - 0.536976)
        self.assertAlmostEqual(value, vset - 0.448203, places=6)
        self.assertAlmostEqual(bw, 2.08093, places=4)


if __name__ == "__main__":
    unittest.main()
