# ---------------------------------------------------------------------------
# test_edges.py    measurements of the first divider edges
# ---------------------------------------------------------------------------
import math
import os
import sys
import unittest

LIB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LIB)
sys.path.insert(0, os.path.dirname(LIB))
from benchtest import QuietFailure as Failing
import edges

VDD = 1.2
NS = 1e-9


def square(times, rises, falls, low=0.0, high=VDD, start_high=False, edge=100e-12):
    """Samples of a square wave with 100 ps ramps centred on the given edges."""
    events = sorted([(t, high) for t in rises] + [(t, low) for t in falls])
    values, level = [], high if start_high else low
    for t in times:
        value = level
        for at, target in events:
            if t >= at + edge / 2:
                value = target
            elif t > at - edge / 2:
                before = value
                value = before + (target - before) * (t - (at - edge / 2)) / edge
                break
        values.append(value)
    return values


def clock(period, start, stop, duty=0.5):
    rises = [start + k * period for k in range(int((stop - start) / period) + 1)]
    return rises, [t + duty * period for t in rises]


class Crossings(Failing):
    def test_ramp_crossing_is_interpolated(self):
        times = [0.0, 1 * NS, 2 * NS, 3 * NS]
        values = [0.0, 0.4, 0.8, 0.0]
        self.assertAlmostEqual(edges.crossings(times, values, 0.6)[0], 1.5 * NS, delta=1e-15)
        self.assertAlmostEqual(edges.crossings(times, values, 0.6, rising=False)[0], 2.25 * NS, delta=1e-15)

    def test_directions_are_kept_apart(self):
        times = [k * 0.1 * NS for k in range(200)]
        rises, falls = [3 * NS, 11 * NS], [7 * NS, 15 * NS]
        values = square(times, rises, falls)
        found = edges.crossings(times, values, VDD / 2)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0], 3 * NS, delta=1e-13)
        self.assertAlmostEqual(found[1], 11 * NS, delta=1e-13)
        down = edges.crossings(times, values, VDD / 2, rising=False)
        self.assertAlmostEqual(down[0], 7 * NS, delta=1e-13)

    def test_garbled_waveform_fails(self):
        self.assertFails(edges.crossings, [0.0, 1.0], [0.0], 0.6)
        self.assertFails(edges.crossings, [0.0], [0.0], 0.6)
        self.assertFails(edges.crossings, [0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.6)
        self.assertFails(edges.crossings, [0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.6)


class Ring(Failing):
    def test_known_frequency_error(self):
        period = 1.0 / (13 * 50e6 * 1.02)
        rises = [k * period for k in range(40)]
        found, error = edges.ring_error(rises, 30 * period + 1e-12, 13)
        self.assertAlmostEqual(found, period, delta=1e-16)
        self.assertAlmostEqual(error, 0.02, delta=1e-9)
        slow = [k * period * 1.04 for k in range(40)]
        self.assertLess(edges.ring_error(slow, 30 * period, 13)[1], 0)

    def test_only_edges_before_the_release_count(self):
        period = 1.5 * NS
        rises = [k * period for k in range(10)] + [10 * period + 0.7 * NS + k * period for k in range(10)]
        found, _ = edges.ring_error(rises, 9.5 * period, 13)
        self.assertAlmostEqual(found, period, delta=1e-16)

    def test_too_few_periods_fail(self):
        self.assertFails(edges.ring_error, [0.0, 1 * NS, 2 * NS], 5 * NS, 13)


class Start(Failing):
    REF = [5 * NS, 25 * NS, 45 * NS, 65 * NS, 85 * NS]

    def test_late_and_early_divider(self):
        div, error = edges.start_error(self.REF, [26 * NS, 66.2 * NS, 86.2 * NS], 45.2 * NS)
        self.assertAlmostEqual(div, 66.2 * NS, delta=1e-15)
        self.assertAlmostEqual(error, 1.2 * NS, delta=1e-15)
        _, error = edges.start_error(self.REF, [64.3 * NS], 45.2 * NS)
        self.assertAlmostEqual(error, -0.7 * NS, delta=1e-15)

    def test_no_edge_after_the_release_fails(self):
        self.assertFails(edges.start_error, self.REF, [26 * NS], 45.2 * NS)
        self.assertFails(edges.start_error, [5 * NS], [66 * NS], 45.2 * NS)

    def test_count_of_one_period(self):
        period = 20 * NS / 13
        rises = [k * period for k in range(60)]
        self.assertEqual(edges.counted(rises, 3 * period + 0.5 * NS, 16 * period + 0.5 * NS), 13)
        self.assertEqual(edges.counted(rises, 3 * period + 0.5 * NS, 15 * period + 0.5 * NS), 12)
        self.assertFails(edges.counted, rises, 5 * NS, 5 * NS)


class Pulses(Failing):
    def test_short_high_or_short_low_is_found(self):
        rises = [1 * NS, 5 * NS, 9 * NS]
        falls = [2 * NS, 7.5 * NS, 11 * NS]
        high, low = edges.shortest_pulse(rises, falls, 0.5 * NS)
        self.assertAlmostEqual(high, 1 * NS, delta=1e-15)
        self.assertAlmostEqual(low, 1.5 * NS, delta=1e-15)

        # the same widths in the other order
        rises = [1 * NS, 4.5 * NS, 9 * NS]
        falls = [3 * NS, 5.5 * NS, 11 * NS]
        high, low = edges.shortest_pulse(rises, falls, 0.5 * NS)
        self.assertAlmostEqual(high, 1 * NS, delta=1e-15)
        self.assertAlmostEqual(low, 1.5 * NS, delta=1e-15)

    def test_pulses_before_the_release_are_left_out(self):
        rises = [1 * NS, 2 * NS, 10 * NS, 14 * NS]
        falls = [1.1 * NS, 12 * NS, 16 * NS]
        high, low = edges.shortest_pulse(rises, falls, 5 * NS)
        self.assertAlmostEqual(high, 2 * NS, delta=1e-15)
        self.assertAlmostEqual(low, 2 * NS, delta=1e-15)

    def test_no_whole_pulse_fails(self):
        self.assertFails(edges.shortest_pulse, [6 * NS], [], 5 * NS)
        self.assertFails(edges.shortest_pulse, [1 * NS], [2 * NS], 5 * NS)

    def test_first_pulse_in_both_orders(self):
        up = ([65.0 * NS], [65.6 * NS])
        down = ([65.3 * NS], [65.6 * NS])
        name, width = edges.first_pulse(up, down, 45 * NS)
        self.assertEqual(name, "up")
        self.assertAlmostEqual(width, 0.6 * NS, delta=1e-15)
        name, width = edges.first_pulse(down, up, 45 * NS)
        self.assertEqual(name, "dn")
        self.assertAlmostEqual(width, 0.6 * NS, delta=1e-15)

    def test_pulses_while_held_are_left_out(self):
        up = ([10 * NS, 65.4 * NS], [10.2 * NS, 65.7 * NS])
        down = ([65.1 * NS], [65.7 * NS])
        name, width = edges.first_pulse(up, down, 45 * NS)
        self.assertEqual(name, "dn")
        self.assertAlmostEqual(width, 0.6 * NS, delta=1e-15)

    def test_missing_or_tied_pulse_fails(self):
        self.assertFails(edges.first_pulse, ([], []), ([], []), 45 * NS)
        self.assertFails(edges.first_pulse, ([65 * NS], [65.5 * NS]), ([65 * NS], [65.5 * NS]), 45 * NS)
        self.assertFails(edges.first_pulse, ([65 * NS], []), ([], []), 45 * NS)


class Bound(unittest.TestCase):
    def test_bound_grows_with_the_frequency_error(self):
        self.assertTrue(edges.within(1.4 * NS, 0.0))
        self.assertFalse(edges.within(1.6 * NS, 0.0))
        self.assertFalse(edges.within(-1.6 * NS, 0.0))
        self.assertTrue(edges.within(-1.6 * NS, -0.01))
        self.assertTrue(edges.within(1.85 * NS, 0.02))
        self.assertFalse(edges.within(1.95 * NS, 0.02))


class Case(Failing):
    def waves(self, n=13, ring_error=0.02, div_shift=0.4 * NS, second=13, runt=False):
        period = 1.0 / (n * 50e6 * (1 + ring_error))
        times = [k * 20e-12 for k in range(int(90 * NS / 20e-12))]
        clock_rises, clock_falls = clock(period, 0.3 * NS, 90 * NS)
        ref_rises, ref_falls = clock(20 * NS, 5 * NS, 90 * NS, duty=0.4)
        first = 65 * NS + div_shift
        div = [first, first + second * period]
        pout_rises, pout_falls = clock(4 * period, 46 * NS, 90 * NS)
        if runt:
            pout_rises.append(pout_falls[3] + 0.2 * period)
            pout_falls.append(pout_falls[3] + 0.4 * period)
        columns = {
            "time": times,
            "clk_loc": square(times, clock_rises, clock_falls),
            "ref": square(times, ref_rises, ref_falls),
            "div": square(times, div, [t + 4 * period for t in div]),
            "pout": square(times, sorted(pout_rises), sorted(pout_falls), start_high=True),
            "rst": square(times, [], [45.2 * NS], start_high=True),
            "hold": square(times, [], [45.2 * NS], start_high=True),
            "up": square(times, [65 * NS], [65 * NS + div_shift + 0.3 * NS]),
            "dn": square(times, [65 * NS + div_shift], [65 * NS + div_shift + 0.3 * NS]),
        }
        return columns, period

    def test_known_case(self):
        columns, period = self.waves()
        found = edges.case_figures(columns, VDD, 13)
        self.assertAlmostEqual(found["period"], period, delta=1e-14)
        self.assertAlmostEqual(found["frequency_error"], 0.02, delta=1e-4)
        self.assertAlmostEqual(found["error"], 0.4 * NS, delta=2e-12)
        self.assertTrue(found["inside"])
        self.assertEqual(found["count"], 13)
        self.assertTrue(found["counts"])
        self.assertFalse(found["runt"])
        self.assertEqual(found["pulse"], "up")
        self.assertAlmostEqual(found["width"], 0.7 * NS, delta=2e-12)

    def test_extra_count_late_start_and_runt_are_flagged(self):
        columns, _ = self.waves(div_shift=2.5 * NS, second=14, runt=True)
        found = edges.case_figures(columns, VDD, 13)
        self.assertFalse(found["inside"])
        self.assertEqual(found["count"], 14)
        self.assertFalse(found["counts"])
        self.assertTrue(found["runt"])

    def test_missing_signal_fails(self):
        columns, _ = self.waves()
        del columns["dn"]
        self.assertFails(edges.case_figures, columns, VDD, 13)

    def test_reset_that_never_falls_fails(self):
        columns, _ = self.waves()
        columns["rst"] = [VDD] * len(columns["time"])
        self.assertFails(edges.case_figures, columns, VDD, 13)

    def test_missing_second_divider_edge_fails(self):
        columns, _ = self.waves()
        times = columns["time"]
        columns["div"] = square(times, [65.4 * NS], [67 * NS])
        self.assertFails(edges.case_figures, columns, VDD, 13)


class Band(unittest.TestCase):
    def test_nearest_band_either_side(self):
        scanned = {0: (0.6, 574e6), 1: (0.6, 615e6), 2: (0.6, 663e6), 3: (0.6, 718e6), 4: (0.6, 785e6)}
        self.assertEqual(edges.nearest_band(scanned, 12), 1)
        self.assertEqual(edges.nearest_band(scanned, 13), 2)
        self.assertEqual(edges.nearest_band(scanned, 16), 4)


if __name__ == "__main__":
    unittest.main()
