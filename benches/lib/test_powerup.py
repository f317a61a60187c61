#!/usr/bin/python3
# ---------------------------------------------------------------------------
# test_powerup.py    known answers for the ring's start after power-up
# ---------------------------------------------------------------------------
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benchtest import QuietFailure
import powerup

SINCE = 100e-9


def clock(start, slow_periods, slow=2e-9, period=1.25e-9, count=200):
    """Rising edges from start: slow_periods periods of slow, then count periods of period."""
    edges, t = [], start
    for _ in range(slow_periods):
        edges.append(t)
        t += slow
    for _ in range(count + 1):
        edges.append(t)
        t += period
    return edges


class RingStart(QuietFailure):
    def test_settled_clock_starts_after_its_slow_periods(self):
        # the first edge 30 ns after pd falls, ten slow periods of 2 ns, then 800 MHz
        start, frequency = powerup.ring_start(clock(SINCE + 30e-9, 10), SINCE)
        self.assertAlmostEqual(start, 30e-9 + 10 * 2e-9, delta=1e-13)
        self.assertAlmostEqual(frequency, 800e6, delta=1.0)

    def test_edges_before_pd_falls_are_left_out(self):
        edges = [96e-9, 97.25e-9, 98.5e-9, 99.75e-9] + clock(SINCE + 1e-9, 0)
        start, _ = powerup.ring_start(edges, SINCE)
        self.assertAlmostEqual(start, 1e-9, delta=1e-13)

    def test_period_just_outside_the_tolerance_is_not_running(self):
        # 1.03 x the settled period is outside 2%, 1.01 x is inside
        start, _ = powerup.ring_start(clock(SINCE, 4, slow=1.03 * 1.25e-9), SINCE)
        self.assertAlmostEqual(start, 4 * 1.03 * 1.25e-9, delta=1e-13)
        start, _ = powerup.ring_start(clock(SINCE, 4, slow=1.01 * 1.25e-9), SINCE)
        self.assertAlmostEqual(start, 0.0, delta=1e-13)

    def test_clock_that_never_settles_fails(self):
        edges, t, period = [], SINCE, 1e-9
        for _ in range(200):
            edges.append(t)
            t += period
            period *= 1.03
        self.assertFails(powerup.ring_start, edges, SINCE)

    def test_too_few_or_unordered_edges_fail(self):
        self.assertFails(powerup.ring_start, clock(SINCE, 0, count=10), SINCE)
        edges = clock(SINCE, 0)
        edges[50], edges[51] = edges[51], edges[50]
        self.assertFails(powerup.ring_start, edges, SINCE)
        self.assertFails(powerup.ring_start, [], SINCE)


class Worst(QuietFailure):
    def test_longest_start_in_either_order(self):
        self.assertEqual(powerup.worst({"vaux_first": 40e-9, "vdd_first": 90e-9}), ("vdd_first", 90e-9))
        self.assertEqual(powerup.worst({"vaux_first": 90e-9, "vdd_first": 40e-9}), ("vaux_first", 90e-9))
        self.assertEqual(powerup.worst({"vdd_first": 40e-9, "vaux_first": 90e-9}), ("vaux_first", 90e-9))

    def test_no_order_fails(self):
        self.assertFails(powerup.worst, {})


class Deck(unittest.TestCase):
    def test_rails_rise_in_the_order_named(self):
        text = powerup.deck("vaux_first", 600e-9, 13e-12)
        self.assertIn("v_vaux_ramp vaux_ramp 0 pwl(0 0 2e-08 1)", text)
        self.assertIn("v_vdd_ramp vdd_ramp 0 pwl(0 0 4e-08 0 6e-08 1)", text)
        text = powerup.deck("vdd_first", 600e-9, 13e-12)
        self.assertIn("v_vdd_ramp vdd_ramp 0 pwl(0 0 2e-08 1)", text)
        self.assertIn("v_vaux_ramp vaux_ramp 0 pwl(0 0 4e-08 0 6e-08 1)", text)
        self.assertIn(" uic\n", text)
        self.assertNotIn("rshunt", text)


if __name__ == "__main__":
    unittest.main()
