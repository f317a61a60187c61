#!/usr/bin/python3
# ---------------------------------------------------------------------------
# test_ea_pulse.py    known answers for vring against vset
# ---------------------------------------------------------------------------
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benchtest import QuietFailure
import ea_pulse

STEP     = 10e-12
STOP     = 60e-9
PERIOD   = 1e-9
VDD      = 1.2
EVENT    = 20e-9
VSET     = 0.60
VRING    = 1.00
RIPPLE   = 10e-3


def bump(t, centre, width=3e-9):
    return math.exp(-((t - centre) / width) ** 2)


def rise(t, at, tau=1e-9):
    return 0.0 if t < at else 1.0 - math.exp(-(t - at) / tau)


def wave(set_move, ring_move, stall=None):
    """Times, vset, vring and ph0 of a ring at 1 GHz with ripple on vring.

    set_move and ring_move give the moves from the rest values at time t;
    in the stall, a (start, stop) pair, ph0 stays low and vring has no ripple.
    """
    times = [k * STEP for k in range(int(STOP / STEP) + 1)]
    phase = [2 * math.pi * t / PERIOD for t in times]
    stopped = [stall is not None and stall[0] <= t < stall[1] for t in times]
    ph0 = [0.0 if still else VDD / 2 * (1 - math.cos(p)) for p, still in zip(phase, stopped)]
    ripple = [0.0 if still else RIPPLE * math.sin(2 * p) for p, still in zip(phase, stopped)]
    vset = [VSET + set_move(t) for t in times]
    vring = [VRING + ring_move(t) + r for t, r in zip(times, ripple)]
    return times, vset, vring, ph0


def judged(set_move, ring_move, stall=None, stop=STOP):
    times, vset, vring, ph0 = wave(set_move, ring_move, stall)
    edges = ea_pulse.rising(times, ph0, VDD / 2)
    series = ea_pulse.cycle_means(times, vring, edges)
    return ea_pulse.against(list(zip(times, vset)), series, EVENT, stop)


class Against(QuietFailure):
    def test_up_sense_dip_before_rise(self):
        move, excursion, _ = judged(lambda t: 0.08 * rise(t, EVENT),
                                    lambda t: -0.030 * bump(t, 26e-9) + 0.060 * rise(t, 32e-9))
        self.assertAlmostEqual(move, 0.030, delta=1e-3)
        self.assertAlmostEqual(excursion, 0.08, delta=1e-3)

    def test_up_sense_dip_after_rise(self):
        move, _, _ = judged(lambda t: 0.08 * rise(t, EVENT),
                            lambda t: 0.060 * bump(t, 26e-9) - 0.030 * bump(t, 40e-9))
        self.assertAlmostEqual(move, 0.030, delta=1e-3)

    def test_down_sense_rise_is_against(self):
        move, excursion, _ = judged(lambda t: -0.08 * rise(t, EVENT),
                                    lambda t: 0.020 * bump(t, 25e-9) - 0.050 * rise(t, 35e-9))
        self.assertAlmostEqual(move, 0.020, delta=1e-3)
        self.assertLess(excursion, -0.07)

    def test_down_sense_rise_after_fall(self):
        move, _, _ = judged(lambda t: -0.08 * rise(t, EVENT),
                            lambda t: -0.050 * bump(t, 26e-9) + 0.020 * bump(t, 40e-9))
        self.assertAlmostEqual(move, 0.020, delta=1e-3)

    def test_sense_from_the_larger_excursion(self):
        # vset dips 20 mV and then rises 80 mV: the sense is up, so a vring
        # dip of 30 mV counts and its rise of 50 mV does not
        move, excursion, _ = judged(lambda t: -0.02 * bump(t, 22e-9, 1e-9) + 0.08 * rise(t, 26e-9),
                                    lambda t: -0.030 * bump(t, 28e-9) + 0.050 * bump(t, 40e-9))
        self.assertAlmostEqual(excursion, 0.08, delta=2e-3)
        self.assertAlmostEqual(move, 0.030, delta=1e-3)

    def test_following_vring_gives_zero(self):
        move, _, _ = judged(lambda t: 0.08 * rise(t, EVENT), lambda t: 0.08 * rise(t, EVENT + 1e-9))
        self.assertLess(move, 0.5e-3)

    def test_ripple_is_removed(self):
        # the 10 mV ripple alone would read as a 10 mV move
        move, _, drift = judged(lambda t: 0.08 * rise(t, EVENT), lambda t: 0.0)
        self.assertLess(move, 0.5e-3)
        self.assertLess(drift, 0.5e-3)

    def test_dip_while_the_ring_stalls_is_kept(self):
        move, _, _ = judged(lambda t: 0.08 * rise(t, EVENT), lambda t: -0.040 * bump(t, 28e-9),
                            stall=(24e-9, 33e-9))
        self.assertAlmostEqual(move, 0.040, delta=1e-3)

    def test_vset_that_does_not_move_fails(self):
        self.assertFails(judged, lambda t: 0.002 * rise(t, EVENT), lambda t: -0.03 * bump(t, 26e-9))

    def test_unsettled_start_fails(self):
        self.assertFails(judged, lambda t: 0.08 * rise(t, EVENT), lambda t: -0.01 * rise(t, 15e-9))

    def test_window_past_the_wave_fails(self):
        times, vset, vring, ph0 = wave(lambda t: 0.08 * rise(t, EVENT), lambda t: 0.0)
        series = ea_pulse.cycle_means(times, vring, ea_pulse.rising(times, ph0, VDD / 2))
        self.assertFails(ea_pulse.against, list(zip(times, vset)), series, STOP + 10e-9, STOP + 20e-9)

    def test_value_not_finite_fails(self):
        times, vset, vring, ph0 = wave(lambda t: 0.08 * rise(t, EVENT), lambda t: 0.0)
        vset[int(30e-9 / STEP)] = float("nan")
        series = ea_pulse.cycle_means(times, vring, ea_pulse.rising(times, ph0, VDD / 2))
        self.assertFails(ea_pulse.against, list(zip(times, vset)), series, EVENT, STOP)


class WaveFile(QuietFailure):
    AT = dict(select=EVENT, pulse=40e-9, stop=STOP)

    def text(self, rows):
        lines = [" time v(vset) v(vring) v(ph0)"]
        lines += [" %.9e %.9e %.9e %.9e" % row for row in rows]
        return "\n".join(lines) + "\n"

    def rows(self):
        # hand-off from vtrim_lo at 20 ns: vset up 60 mV, vring dips 15 mV;
        # up pulse at 40 ns: vset up 80 mV, vring dips 25 mV
        times, vset, vring, ph0 = wave(
            lambda t: 0.06 * rise(t, EVENT) + 0.08 * bump(t, 45e-9),
            lambda t: -0.015 * bump(t, 24e-9) + 0.06 * rise(t, 27e-9) - 0.025 * bump(t, 46e-9))
        return list(zip(times, vset, vring, ph0))

    def test_both_events_of_a_side(self):
        results, top = ea_pulse.measure(self.write(self.text(self.rows())), VDD, "lo", self.AT)
        self.assertAlmostEqual(top / 1e9, 1, delta=0.01)
        self.assertEqual(sorted(results), ["select_lo", "up"])
        self.assertAlmostEqual(results["select_lo"][0], 0.015, delta=1e-3)
        self.assertAlmostEqual(results["up"][0], 0.025, delta=1e-3)

    def test_ringing_before_the_pulse_is_measured(self):
        # vring overshoots after the hand-off and falls 35 mV below its base
        # through the pulse's baseline: the hand-off's span holds the fall,
        # and the pulse is measured from its moving base
        times, vset, vring, ph0 = wave(
            lambda t: 0.06 * rise(t, EVENT) + 0.08 * bump(t, 45e-9),
            lambda t: 0.09 * bump(t, 28e-9) - 0.035 * bump(t, 39e-9, 2e-9))
        rows = list(zip(times, vset, vring, ph0))
        results, _ = ea_pulse.measure(self.write(self.text(rows)), VDD, "lo", self.AT)
        self.assertAlmostEqual(results["select_lo"][0], 0.035, delta=3e-3)
        self.assertGreater(results["up"][2], 0.01)

    def test_missing_column_fails(self):
        text = self.text(self.rows()).replace("v(ph0)", "v(ph1)", 1)
        self.assertFails(ea_pulse.measure, self.write(text), VDD, "lo", self.AT)

    def test_garbled_line_fails(self):
        lines = self.text(self.rows()).splitlines()
        lines[300] = lines[300][:20]
        self.assertFails(ea_pulse.measure, self.write("\n".join(lines) + "\n"), VDD, "lo", self.AT)

    def test_missing_file_fails(self):
        self.assertFails(ea_pulse.measure, self.write("") + ".absent", VDD, "lo", self.AT)

    def test_ring_that_never_ran_fails(self):
        rows = [(t, s, r, 0.0) for t, s, r, _ in self.rows()]
        self.assertFails(ea_pulse.measure, self.write(self.text(rows)), VDD, "lo", self.AT)


class Fastest(QuietFailure):
    def test_shortest_cycle_wins_in_either_order(self):
        self.assertAlmostEqual(ea_pulse.fastest([0, 1e-9, 1.8e-9, 3e-9]) / 1.25e9, 1)
        self.assertAlmostEqual(ea_pulse.fastest([0, 1.2e-9, 2e-9, 3e-9]) / 1.25e9, 1)

    def test_one_edge_fails(self):
        self.assertFails(ea_pulse.fastest, [1e-9])


class Worst(QuietFailure):
    def test_largest_in_either_order(self):
        low = dict(select_lo=(0.002, 0, 0), up=(0.009, 0, 0), select_hi=(0.0, 0, 0), down=(0.004, 0, 0))
        self.assertEqual(ea_pulse.worst(low), ("up", 0.009))
        high = dict(low, up=(0.004, 0, 0), down=(0.009, 0, 0))
        self.assertEqual(ea_pulse.worst(high), ("down", 0.009))

    def test_missing_case_fails(self):
        self.assertFails(ea_pulse.worst, dict(select_lo=(0.002, 0, 0), up=(0.009, 0, 0)))


class Pins(unittest.TestCase):
    def test_each_side_pulses_its_own_pump_input(self):
        at = ea_pulse.events(100e-9)
        low = ea_pulse.pin_lines("lo", at)
        high = ea_pulse.pin_lines("hi", at)
        self.assertIn("v_up  up_src 0 pwl(", low)
        self.assertIn("v_dn  dn_src 0 0", low)
        self.assertIn("v_dn  dn_src 0 pwl(", high)
        self.assertIn("v_up  up_src 0 0", high)

    def test_hand_off_before_the_pulse(self):
        at = ea_pulse.events(16e-9)
        self.assertLess(at["select"] + ea_pulse.BASELINE, at["pulse"])
        self.assertLess(at["pulse"] + ea_pulse.PULSE, at["stop"])


if __name__ == "__main__":
    unittest.main()
