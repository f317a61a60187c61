# ---------------------------------------------------------------------------
# test_handoff.py    lock point of the hand-off bench
# ---------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile
import types
import unittest

LIB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LIB)
sys.path.insert(0, os.path.dirname(LIB))
from benchtest import QuietFailure as Failing
import handoff

PERIOD = 20e-9
HOLDS = (".ic v(xdut.xbias.vbn)=0.439147 v(xdut.xbias.vbn_pump)=0.450367\n"
         ".ic v(xdut.xdiv8.o1)={vdd} v(xdut.xdiv8.o2)={vdd} v(xdut.xdiv8.o3)={vdd}\n")
SETUP = dict(case="tt", n=16, band=5, code=3, holds=HOLDS)


def series(errors, skip=()):
    """Series text of one error a reference cycle, cycles in skip left unpaired."""
    return "".join("%.9e %.6e\n" % (k * PERIOD, e) for k, e in enumerate(errors) if k not in skip)


class LockPoint(Failing):
    def test_known_lock_cycle(self):
        # slewing, a short run inside, a blip, then lock from cycle 17
        errors = [(-1) ** k * 1e-9 for k in range(10)] + [150e-12] + [90e-12] * 5 + [120e-12]
        errors += [-60e-12, 95e-12] + [40e-12] * 30
        self.assertAlmostEqual(handoff.lock_point(self.write(series(errors))), 17 * PERIOD, delta=1e-15)

    def test_sign_does_not_matter(self):
        errors = [2e-9] * 5 + [-99e-12] * 20
        self.assertAlmostEqual(handoff.lock_point(self.write(series(errors))), 5 * PERIOD, delta=1e-15)
        errors = [-2e-9] * 5 + [99e-12] * 20
        self.assertAlmostEqual(handoff.lock_point(self.write(series(errors))), 5 * PERIOD, delta=1e-15)

    def test_held_count_is_exact(self):
        errors = [1e-9] * 3 + [10e-12] * 19 + [1e-9] + [10e-12] * 20
        self.assertAlmostEqual(handoff.lock_point(self.write(series(errors))), 23 * PERIOD, delta=1e-15)

    def test_unpaired_cycle_breaks_the_run(self):
        errors = [1e-9] * 2 + [10e-12] * 40
        path = self.write(series(errors, skip={12}))
        self.assertAlmostEqual(handoff.lock_point(path), 13 * PERIOD, delta=1e-15)

    def test_never_locks_fails(self):
        errors = ([10e-12] * 19 + [101e-12]) * 5
        self.assertFails(handoff.lock_point, self.write(series(errors)))

    def test_missing_file_fails(self):
        self.assertFails(handoff.lock_point, os.path.join(LIB, "no_such_series.txt"))

    def test_garbled_or_empty_fails(self):
        self.assertFails(handoff.lock_point, self.write("2.0e-08 1.0e-11\n4.0e-08 l.0e-11\n"))
        self.assertFails(handoff.lock_point, self.write("2.0e-08\n"))
        self.assertFails(handoff.lock_point, self.write("# no rows\n"))


class Slips(Failing):
    def test_slips_counted_both_ways(self):
        errors = [-9e-9, -9.8e-9, 9.9e-9, 9e-9, 1e-9, -9.9e-9, 9.9e-9, 0.0]
        self.assertEqual(handoff.cycle_slips(self.write(series(errors))), 3)

    def test_no_slip_in_a_smooth_series(self):
        errors = [5e-9 - k * 0.4e-9 for k in range(25)]
        self.assertEqual(handoff.cycle_slips(self.write(series(errors))), 0)


class Regulator(Failing):
    def wave(self, rows):
        names = ["time", "v(xdut.vset)", "v(xdut.vring)", "v(xdut.vctrl)", "v(xdut.gate)"]
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with open(os.path.join(folder, "handoff.txt"), "w") as f:
            f.write(" ".join(names) + "\n")
            for row in rows:
                f.write(" ".join("%.9e" % v for v in row) + "\n")
        return types.SimpleNamespace(folder=folder)

    def rows(self, trim_bump, closed_dip, against=None):
        e0, start = handoff.edge_time(0), handoff.hold_edge()
        rows = []
        for k in range(int((start + 200e-9) / 0.1e-9) + 1):
            t = k * 0.1e-9
            vring = 1.0
            if e0 + 4e-9 <= t < e0 + 10e-9:
                vring += trim_bump
            if start + 50e-9 <= t < start + 60e-9:
                vring += closed_dip
            vctrl = 0.6 - 0.1 * max(0.0, 1 - abs(t - start - 100e-9) / 50e-9)
            gate = 1.9 if start + 20e-9 <= t < start + 30e-9 else 1.8
            vset = 0.6
            if against is not None and t >= start + 70e-9:
                vset -= 0.02
                vring += against if t < start + 74e-9 else -0.02
            rows.append((t, vset, vring, vctrl, gate))
        return rows

    def test_known_excursions(self):
        found = dict(handoff.regulator_figures(self.wave(self.rows(20e-3, -30e-3))))
        self.assertAlmostEqual(found["offset_settled_v"], 0.4, delta=1e-6)
        self.assertAlmostEqual(found["offset_step_trim_mv"], 20.0, delta=0.1)
        self.assertAlmostEqual(found["offset_step_closed_mv"], 30.0, delta=0.1)
        self.assertAlmostEqual(found["vctrl_min_v"], 0.5, delta=1e-6)
        self.assertAlmostEqual(found["vctrl_min_us"], 0.1, delta=1e-3)
        self.assertAlmostEqual(found["gate_max_v"], 1.9, delta=1e-6)
        self.assertAlmostEqual(found["vset_move_max_mv"], 0.0, delta=1e-6)
        self.assertAlmostEqual(found["vring_against_mv"], 0.0, delta=1e-6)

    def test_ring_against_vset(self):
        # vset falls 20 mV while vring first rises 3 mV, then follows
        found = dict(handoff.regulator_figures(self.wave(self.rows(0.0, 0.0, 3e-3))))
        self.assertAlmostEqual(found["vset_move_max_mv"], 20.0, delta=0.6)
        self.assertAlmostEqual(found["vring_against_mv"], 3.0, delta=0.3)
        found = dict(handoff.regulator_figures(self.wave(self.rows(0.0, 0.0, -3e-3))))
        self.assertAlmostEqual(found["vring_against_mv"], 0.0, delta=1e-6)

    def test_steps_are_kept_apart(self):
        found = dict(handoff.regulator_figures(self.wave(self.rows(-40e-3, 10e-3))))
        self.assertAlmostEqual(found["offset_step_trim_mv"], 40.0, delta=0.1)
        self.assertAlmostEqual(found["offset_step_closed_mv"], 10.0, delta=0.1)

    def test_missing_wave_fails(self):
        self.assertFails(handoff.regulator_figures, types.SimpleNamespace(folder=tempfile.gettempdir() + "/none"))


class StartFigures(Failing):
    def test_settled_level_is_the_mean_of_the_last_periods(self):
        times = [k * 1e-9 for k in range(1001)]
        values = [0.5 if t < 1e-6 - 100e-9 else 0.6 for t in times]
        self.assertAlmostEqual(handoff.settled_level(times, values), 0.55, delta=5e-4)
        self.assertAlmostEqual(handoff.settled_level(times, values, periods=5), 0.6, places=6)
        self.assertFails(handoff.settled_level, times[:150], values[:150])

    def test_excursion_past_the_path_either_way(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        peak = [0.600, 0.600, 0.650, 0.620, 0.620]
        self.assertAlmostEqual(handoff.excursion_past_path(times, peak, 1.0, 0.60, 0.62), 0.030, places=9)
        self.assertAlmostEqual(handoff.excursion_past_path(times, peak, 1.0, 0.62, 0.60), 0.030, places=9)
        dip = [0.600, 0.600, 0.580, 0.620, 0.620]
        self.assertAlmostEqual(handoff.excursion_past_path(times, dip, 1.0, 0.60, 0.62), 0.020, places=9)
        inside = [0.600, 0.600, 0.610, 0.620, 0.620]
        self.assertEqual(handoff.excursion_past_path(times, inside, 1.0, 0.60, 0.62), 0.0)
        # before the release does not count
        early = [0.700, 0.600, 0.610, 0.620, 0.620]
        self.assertEqual(handoff.excursion_past_path(times, early, 1.0, 0.60, 0.62), 0.0)
        self.assertFails(handoff.excursion_past_path, times, peak, 5.0, 0.60, 0.62)

    def test_release_frequency_from_the_period_before(self):
        start = 330e-9
        edges = [start - 25e-9 + k / 700e6 for k in range(30)]
        self.assertAlmostEqual(handoff.release_frequency(edges, start) / 1e6, 700.0, places=6)
        slow = [t for t in edges if t <= start] + [start + k / 350e6 for k in range(1, 20)]
        self.assertAlmostEqual(handoff.release_frequency(slow, start) / 1e6, 700.0, places=6)
        self.assertFails(handoff.release_frequency, [start - 1e-9, start - 0.5e-9], start)

    def test_first_error_is_the_next_reference_edge(self):
        start = 330e-9
        path = self.write("%.9e %.6e\n%.9e %.6e\n" % (start + 20e-9, 0.5e-9, start + 40e-9, -0.2e-9))
        self.assertAlmostEqual(handoff.first_error(path, start), 0.5e-9, delta=1e-15)
        late = self.write("%.9e %.6e\n" % (start + 45e-9, 0.1e-9))
        self.assertFails(handoff.first_error, late, start)
        self.assertFails(handoff.first_error, self.write("330e-9 x\n"), start)

    def test_first_error_bound_grows_with_the_frequency_error(self):
        self.assertAlmostEqual(handoff.first_error_bound(800e6, 16), 1.5e-9, delta=1e-15)
        self.assertAlmostEqual(handoff.first_error_bound(816e6, 16), 1.9e-9, delta=1e-15)
        self.assertAlmostEqual(handoff.first_error_bound(784e6, 16), 1.9e-9, delta=1e-15)
        self.assertAlmostEqual(handoff.first_error_bound(663e6, 13), 1.5e-9 + 0.02 * 20e-9, delta=1e-15)


class LockLevel(Failing):
    RECORDS = [["corner", "tt"], ["ring", "1", "0.597528", "5.98938e+08"],
               ["ring", "2", "0.657506", "7.23446e+08"], ["ring", "2", "0.597545", "6.40392e+08"],
               ["ring", "2", "0.536619", "5.55933e+08"], ["ring", "3", "0.597541", "6.94172e+08"]]

    def test_band_rows_in_ascending_vset(self):
        rows = handoff.band_rows(self.RECORDS, 2)
        self.assertEqual([v for v, _ in rows], [0.536619, 0.597545, 0.657506])
        self.assertFails(handoff.band_rows, self.RECORDS, 3)
        self.assertFails(handoff.band_rows, self.RECORDS, 5)

    def test_curve_between_its_points(self):
        rows = handoff.band_rows(self.RECORDS, 2)
        self.assertAlmostEqual(handoff.curve_at(rows, 0.597545), 6.40392e8, delta=1.0)
        middle = 0.5 * (0.597545 + 0.657506)
        self.assertAlmostEqual(handoff.curve_at(rows, middle), 0.5 * (6.40392e8 + 7.23446e8), delta=1.0)
        self.assertFails(handoff.curve_at, rows, 0.70)
        self.assertFails(handoff.curve_at, rows, 0.50)

    def test_ratio_of_the_held_level(self):
        rows = handoff.band_rows(self.RECORDS, 2)
        vlock = 0.597545 + 9.608e6 / (83.054e6 / 0.059961)
        at = handoff.curve_at(rows, vlock)
        self.assertAlmostEqual(handoff.lock_ratio(rows, (vlock, 1.004 * at), vlock), 1.004, places=9)
        self.assertAlmostEqual(handoff.lock_ratio(rows, (vlock, 0.996 * at), vlock), 0.996, places=9)
        self.assertFails(handoff.lock_ratio, rows, (vlock + 1e-3, at), vlock)
        self.assertFails(handoff.lock_ratio, rows, (vlock - 1e-3, at), vlock)

    def test_only_the_band_is_scaled(self):
        scaled = handoff.scaled_records(self.RECORDS, 2, 1.004)
        self.assertEqual(scaled[1], self.RECORDS[1])
        self.assertEqual(scaled[5], self.RECORDS[5])
        self.assertAlmostEqual(float(scaled[3][3]), 1.004 * 6.40392e8, delta=1e3)
        self.assertEqual(scaled[3][2], "0.597545")

    def test_garbled_ring_record_fails(self):
        self.assertFails(handoff.band_rows, self.RECORDS + [["ring", "2", "0.6"]], 2)
        self.assertFails(handoff.band_rows, self.RECORDS + [["ring", "2", "x", "6e8"]], 2)

    def test_taps_from_the_records(self):
        path = self.write("tap        vmid      0.597526\ntap        vtrim_hi  0.657494\nring 2 0.6 6.4e8\n")
        self.assertEqual(handoff.char_taps(path), {"vmid": 0.597526, "vtrim_hi": 0.657494})
        self.assertFails(handoff.char_taps, self.write("tap        vmid      0.597526\n"))
        self.assertFails(handoff.read_records, "/nonexistent/char.txt")

    def test_records_and_comments_read_back(self):
        path = self.write("# written here\ncorner     tt\nring       2 0.597545 6.40392e+08\n\n")
        comments, records = handoff.read_records(path)
        self.assertEqual(comments, ["written here"])
        self.assertEqual(records, [["corner", "tt"], ["ring", "2", "0.597545", "6.40392e+08"]])

    def test_deck_choice_from_its_title(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        run = types.SimpleNamespace(folder=folder)
        self.assertFails(handoff.deck_choice, run)
        with open(os.path.join(folder, "handoff.sp"), "w") as f:
            f.write(handoff.handoff_deck(SETUP, 400e-9, "handoff.txt", handoff.SAVES))
        self.assertEqual(handoff.deck_choice(run), (5, 3))
        with open(os.path.join(folder, "handoff.sp"), "w") as f:
            f.write("* some other deck\n")
        self.assertFails(handoff.deck_choice, run)

    def test_stop_leaves_room_for_slower_transistors(self):
        setup = dict(model_first=2.0e-6)
        self.assertAlmostEqual(handoff.stop_time(setup, None) - handoff.hold_edge(),
                               2.5e-6 + handoff.SPARE_CYCLES * PERIOD, delta=1e-15)
        self.assertEqual(handoff.stop_time(setup, 420e-9), 420e-9)
        self.assertAlmostEqual(handoff.stop_time(dict(model_first=10e-6), None) - handoff.hold_edge(),
                               handoff.STOP_CAP, delta=1e-15)


class Pins(unittest.TestCase):
    def test_select_follows_the_logic(self):
        text = handoff.select_pins()
        e0 = handoff.edge_time(0) + handoff.PIN_DELAY
        e7 = handoff.edge_time(handoff.CODE_CYCLES) + handoff.PIN_DELAY
        # s2 s1 s0 = 101 (vtrim_hi), 010 (vmid) from e0, 000 (vctrl) from e7
        self.assertIn("v_s0  s0_src 0 pwl(0 {vdd} %.6g {vdd} %.6g 0 %.6g 0 %.6g 0)"
                      % (e0, e0 + handoff.PIN_EDGE, e7, e7 + handoff.PIN_EDGE), text)
        self.assertIn("v_s1  s1_src 0 pwl(0 0 %.6g 0 %.6g {vdd} %.6g {vdd} %.6g 0)"
                      % (e0, e0 + handoff.PIN_EDGE, e7, e7 + handoff.PIN_EDGE), text)

    def test_hold_falls_one_cycle_after_vctrl(self):
        self.assertAlmostEqual(handoff.hold_edge() - handoff.edge_time(handoff.CODE_CYCLES), PERIOD,
                               delta=1e-15)

    def test_hold_pre_and_rst_fall_together(self):
        text = handoff.handoff_deck(SETUP, 400e-9, "handoff.txt", handoff.SAVES)
        release = handoff.hold_edge() + handoff.PIN_DELAY
        level = "pwl(0 {vdd} %.6g {vdd} %.6g 0)" % (release, release + handoff.PIN_EDGE)
        for name in ("hold", "pre", "rst"):
            self.assertIn("v_%s  %s_src 0 %s\n" % (name, name, level), text)

    def test_model_held_for_the_pin_delay(self):
        calls = []
        original = (handoff.loop.model, handoff.lock_point)
        handoff.loop.model = lambda *args, **keywords: calls.append(args)
        handoff.lock_point = lambda path: 1e-6
        try:
            handoff.model_lock(types.SimpleNamespace(folder=tempfile.gettempdir()),
                               dict(SETUP, char="char.txt", model_cycles=10), 0.6, "model")
        finally:
            handoff.loop.model, handoff.lock_point = original
        args = list(calls[0])
        self.assertAlmostEqual(args[args.index("--hold-delay") + 1], 225e-12, delta=1e-15)
        self.assertNotIn("--first-divider", args)


class Deck(unittest.TestCase):
    def test_held_for_the_operating_point_without_shunts(self):
        text = handoff.handoff_deck(SETUP, 400e-9, "handoff.txt", handoff.SAVES)
        self.assertIn("\n" + HOLDS + ".options noopiter\n.options method=trap\n.control\n", text)
        self.assertNotIn("rshunt", text)
        self.assertNotIn("v(xdut.clk_loc)=", text)
        self.assertEqual(text.count(".ic "), 2)

    def test_bias_read_at_the_start(self):
        lines = handoff.handoff_deck(SETUP, 400e-9, "handoff.txt", handoff.SAVES).splitlines()
        tran = next(k for k, line in enumerate(lines) if line.startswith("tran "))
        self.assertEqual(lines[tran + 1], "let op_vdd_v = v(vdd)[0]")
        self.assertIn("v(xdut.xbias.vbp)", lines[tran - 1])
        self.assertNotIn("op_vctrl_v", "\n".join(lines))
        self.assertIn("wrdata handoff.txt " + " ".join(handoff.SAVES), lines)


if __name__ == "__main__":
    unittest.main()
