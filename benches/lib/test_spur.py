# ---------------------------------------------------------------------------
# test_spur.py    known answers for the reference spur arithmetic
# ---------------------------------------------------------------------------
import cmath
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benchtest import FailureExpected
import pump
import spur

FREF   = 50e6
PERIOD = 1 / FREF


def samples(function, start=0.0, stop=6 * PERIOD):
    """Uneven time points, 200 to 400 a period, as a transient with a 100 ps limit gives them."""
    times, t, k = [], start, 0
    while t < stop:
        times.append(t)
        t += PERIOD / (200 + 200 * (k % 7) / 6)
        k += 1
    times.append(stop)
    return times, [function(t) for t in times]


# ---------------------------------------------------------------------------
# tone
# ---------------------------------------------------------------------------
class Tone(FailureExpected):
    def measure(self, function, start=PERIOD, count=4):
        times, values = samples(function)
        return spur.tone(times, values, FREF, start, count)

    def test_known_amplitude_and_phase(self):
        phasor, drift = self.measure(lambda t: 0.6 + 10e-6 * math.cos(2 * math.pi * FREF * t + 0.7))
        self.assertAlmostEqual(abs(phasor) / 10e-6, 1, delta=2e-3)
        self.assertAlmostEqual(cmath.phase(phasor), 0.7, delta=2e-3)
        self.assertAlmostEqual(drift, 0, delta=1e-10)

    def test_twice_the_amplitude_reads_twice(self):
        single, _ = self.measure(lambda t: 5e-6 * math.sin(2 * math.pi * FREF * t))
        double, _ = self.measure(lambda t: 10e-6 * math.sin(2 * math.pi * FREF * t))
        self.assertAlmostEqual(abs(single) / 5e-6, 1, delta=2e-3)
        self.assertAlmostEqual(abs(double) / abs(single), 2, delta=1e-3)

    def test_harmonics_and_level_do_not_count(self):
        def wave(t):
            w = 2 * math.pi * FREF * t
            return 0.6 + 1e-3 * math.cos(2 * w) + 5e-4 * math.sin(3 * w + 0.3) + 3e-6 * math.cos(w)
        phasor, _ = self.measure(wave)
        self.assertAlmostEqual(abs(phasor) / 3e-6, 1, delta=1e-2)

    def test_another_frequency_alone_reads_nothing(self):
        phasor, _ = self.measure(lambda t: 1e-3 * math.cos(2 * math.pi * 2 * FREF * t))
        self.assertLess(abs(phasor), 1e-8)

    def test_drift_is_removed_and_reported(self):
        slope = 0.5e-6 / PERIOD
        phasor, drift = self.measure(
            lambda t: 0.6 + slope * t + 2e-6 * math.cos(2 * math.pi * FREF * t))
        self.assertAlmostEqual(abs(phasor) / 2e-6, 1, delta=1e-2)
        self.assertAlmostEqual(drift / 0.5e-6, 1, delta=1e-3)

    def test_falling_drift_keeps_its_sign(self):
        _, drift = self.measure(lambda t: 0.6 - 0.5e-6 * t / PERIOD)
        self.assertAlmostEqual(drift / -0.5e-6, 1, delta=1e-3)

    def test_window_past_the_waveform_fails(self):
        self.assertFails(self.measure, lambda t: 0.6, 3 * PERIOD, 4)

    def test_missing_and_garbled_columns_fail(self):
        times, values = samples(lambda t: 0.6)
        self.assertFails(spur.tone, [], [], FREF, PERIOD, 2)
        self.assertFails(spur.tone, times, values[:-1], FREF, PERIOD, 2)
        self.assertFails(spur.tone, times, values[:5] + [float("nan")] + values[6:], FREF, PERIOD, 2)
        self.assertFails(spur.tone, times[::-1], values, FREF, PERIOD, 2)

    def test_sparse_samples_fail(self):
        times = [k * PERIOD / 10 for k in range(61)]
        self.assertFails(spur.tone, times, [0.6] * len(times), FREF, PERIOD, 2)


# ---------------------------------------------------------------------------
# spur, lock point, secant and balance
# ---------------------------------------------------------------------------
class Spur(FailureExpected):
    def test_known_sideband(self):
        # beta = 1.8 GHz/V x 10 uV / 50 MHz = 3.6e-4, sideband beta / 2
        self.assertAlmostEqual(spur.spur_dbc(1.8e9, 10e-6, FREF), 20 * math.log10(1.8e-4), places=9)
        self.assertAlmostEqual(spur.spur_dbc(1.8e9, 10e-6, FREF), -74.89, places=2)

    def test_twice_the_ripple_is_six_db_up(self):
        step = spur.spur_dbc(1.8e9, 20e-6, FREF) - spur.spur_dbc(1.8e9, 10e-6, FREF)
        self.assertAlmostEqual(step, 20 * math.log10(2), places=9)

    def test_no_ripple_or_no_gain_fails(self):
        self.assertFails(spur.spur_dbc, 1.8e9, 0.0, FREF)
        self.assertFails(spur.spur_dbc, -1.8e9, 10e-6, FREF)
        self.assertFails(spur.spur_dbc, 1.8e9, float("nan"), FREF)

    def test_wide_modulation_fails(self):
        self.assertFails(spur.spur_dbc, 1.8e9, 10e-3, FREF)


class LockPoint(FailureExpected):
    def test_chord_in_both_orders(self):
        points = [(0.54, 700e6), (0.66, 916e6)]
        for order in (points, points[::-1]):
            vset, kvco = spur.lock_point(order, 800e6)
            self.assertAlmostEqual(kvco / 1.8e9, 1, places=9)
            self.assertAlmostEqual(vset, 0.54 + 100e6 / 1.8e9, places=9)

    def test_target_outside_the_band_fails(self):
        self.assertFails(spur.lock_point, [(0.54, 820e6), (0.66, 1030e6)], 800e6)

    def test_falling_band_or_one_point_fails(self):
        self.assertFails(spur.lock_point, [(0.54, 916e6), (0.66, 700e6)], 800e6)
        self.assertFails(spur.lock_point, [(0.54, 700e6)], 800e6)


class Balance(FailureExpected):
    def entry(self, offset, drift, phasor):
        return dict(offset=offset, drift=drift, phasor=phasor)

    def test_zero_drift_between_two_runs_in_both_orders(self):
        low = self.entry(16e-12, -0.3e-6, complex(6e-6, -9e-6))
        high = self.entry(21e-12, 0.2e-6, complex(-14e-6, -8e-6))
        for first, second in ((low, high), (high, low)):
            offset, phasor, _ = spur.balanced(first, second)
            self.assertAlmostEqual(offset / 19e-12, 1, places=9)
            self.assertAlmostEqual(abs(phasor - complex(-6e-6, -8.4e-6)), 0, places=15)

    def test_balance_outside_the_runs_is_extrapolated(self):
        offset, _, share = spur.balanced(self.entry(10e-12, -0.9e-6, 0j), self.entry(12e-12, -0.6e-6, 0j))
        self.assertAlmostEqual(offset / 16e-12, 1, places=9)
        self.assertAlmostEqual(share, 3, places=9)

    def test_equal_drift_or_missing_key_fails(self):
        self.assertFails(spur.balanced, self.entry(1e-12, 0.1e-6, 0j), self.entry(2e-12, 0.1e-6, 0j))
        self.assertFails(spur.balanced, dict(offset=1e-12, drift=0.1e-6), self.entry(2e-12, 0.2e-6, 0j))

    def test_secant(self):
        self.assertAlmostEqual(spur.secant(10e-12, -2e-16, 30e-12, 3e-16) / 18e-12, 1, places=9)
        self.assertFails(spur.secant, 10e-12, 1e-16, 10e-12, 2e-16)


class NearestPair(FailureExpected):
    def entry(self, offset, drift):
        return dict(offset=offset, drift=drift, phasor=0j)

    def test_nearest_on_each_side_in_both_orders(self):
        runs = [self.entry(10e-12, -0.9e-6), self.entry(18e-12, -0.1e-6),
                self.entry(22e-12, 0.3e-6), self.entry(30e-12, 1.5e-6)]
        for order in (runs, runs[::-1]):
            first, second, sides = spur.nearest_pair(order)
            self.assertEqual((first["offset"], second["offset"], sides), (18e-12, 22e-12, True))

    def test_one_side_takes_the_two_least_drifts(self):
        runs = [self.entry(30e-12, 1.5e-6), self.entry(22e-12, 0.3e-6), self.entry(25e-12, 0.6e-6)]
        first, second, sides = spur.nearest_pair(runs)
        self.assertEqual((first["offset"], second["offset"], sides), (22e-12, 25e-12, False))

    def test_one_run_fails(self):
        self.assertFails(spur.nearest_pair, [self.entry(20e-12, 0.1e-6)])


class NextRun(FailureExpected):
    def entry(self, offset, drift, phasor=0j):
        return dict(offset=offset, drift=drift, phasor=phasor, ctrl=phasor)

    def next(self, runs):
        return spur.balance_or_next(runs, 0.02e-6, 6e-12, 0.25, 0.5e-12, 30e-12)

    def test_run_within_the_tolerance_is_the_balance(self):
        balance, target = self.next([self.entry(12e-12, 0.3e-6), self.entry(9.9e-12, 0.01e-6, 5e-6j)])
        self.assertIsNone(target)
        self.assertEqual((balance["offset"], balance["phasor"]), (9.9e-12, 5e-6j))

    def test_narrow_bracket_is_read_between_its_runs(self):
        balance, target = self.next([self.entry(24e-12, 0.3e-6, 3e-6), self.entry(20e-12, -0.1e-6, -1e-6)])
        self.assertIsNone(target)
        self.assertAlmostEqual(balance["offset"] / 21e-12, 1, places=9)
        self.assertAlmostEqual(abs(balance["phasor"]), 0, places=15)

    def test_one_side_steps_past_the_secant_zero(self):
        # runs at 36 and 44 ps above the balance, secant zero 34 ps
        _, target = self.next([self.entry(44e-12, 1.0e-6), self.entry(36e-12, 0.2e-6)])
        self.assertAlmostEqual(target / 33.5e-12, 1, places=9)
        _, target = self.next([self.entry(4e-12, -1.0e-6), self.entry(12e-12, -0.2e-6)])
        self.assertAlmostEqual(target / 14.5e-12, 1, places=9)

    def test_wide_bracket_steps_to_its_zero(self):
        _, target = self.next([self.entry(10e-12, -0.4e-6), self.entry(20e-12, 0.6e-6)])
        self.assertAlmostEqual(target / 14e-12, 1, places=9)

    def test_falling_pair_takes_the_slope_of_the_widest_pair(self):
        # 0.1 uV/ps from the runs at 15 and 35 ps, stepped 25% past 15 ps from 16 ps
        runs = [self.entry(15e-12, 0.12e-6), self.entry(16e-12, 0.1e-6), self.entry(35e-12, 2.12e-6)]
        _, target = self.next(runs)
        self.assertAlmostEqual(target / 14.75e-12, 1, places=9)

    def test_drift_that_never_rises_fails(self):
        self.assertFails(self.next, [self.entry(10e-12, 0.4e-6), self.entry(20e-12, 0.2e-6)])

    def test_step_is_held_between_its_least_and_its_limit(self):
        _, target = self.next([self.entry(10.1e-12, 0.03e-6), self.entry(12e-12, 1.0e-6)])
        self.assertAlmostEqual(target / 9.6e-12, 1, places=9)
        _, target = self.next([self.entry(0.0, -4.0e-6), self.entry(1e-12, -3.9e-6)])
        self.assertAlmostEqual(target / 31e-12, 1, places=9)


class Worst(FailureExpected):
    def test_highest_spur_in_both_orders(self):
        results = [dict(code=2, spur=-76.5), dict(code=4, spur=-74.9)]
        self.assertEqual(spur.worst(results, "spur")["code"], 4)
        self.assertEqual(spur.worst(results[::-1], "spur")["code"], 4)

    def test_nothing_to_pick_fails(self):
        self.assertFails(spur.worst, [], "spur")


# ---------------------------------------------------------------------------
# estimates between the simulated codes
# ---------------------------------------------------------------------------
class Quadratic(FailureExpected):
    def curve(self, x):
        return complex(2 - 3 * x + 0.5 * x * x, 1 + 0.25 * x * x)

    def test_known_curve_in_both_orders(self):
        points = [(1.0, self.curve(1.0)), (2.5, self.curve(2.5)), (4.0, self.curve(4.0))]
        for order in (points, points[::-1]):
            for x in (1.5, 3.2, 5.0):
                self.assertAlmostEqual(abs(spur.quadratic(order, x) - self.curve(x)), 0, places=12)

    def test_points_repeated_missing_or_garbled_fail(self):
        self.assertFails(spur.quadratic, [(1.0, 1j), (2.0, 2j)], 1.5)
        self.assertFails(spur.quadratic, [(1.0, 1j), (1.0, 2j), (3.0, 0j)], 1.5)
        self.assertFails(spur.quadratic, [(1.0, 1j), (2.0, complex(float("nan"), 0)), (3.0, 0j)], 1.5)
        self.assertFails(spur.quadratic, [(1.0, 1j), (float("inf"), 2j), (3.0, 0j)], 1.5)


class TrimEstimates(FailureExpected):
    def test_affine_in_the_pump_current_is_exact(self):
        # 12 uV at code 0 falling by 3 uV for each unit of 1.25^code
        def phasor(code):
            return complex(15e-6 - 3e-6 * 1.25 ** code, 2e-6)
        estimates = spur.trim_estimates({k: phasor(k) for k in (7, 0, 4)}, 1.25, range(8))
        for code in range(8):
            self.assertAlmostEqual(abs(estimates[code] - phasor(code)) * 1e6, 0, places=9)
        self.assertAlmostEqual(abs(estimates[2]) * 1e6, abs(complex(10.3125, 2)), places=9)

    def test_two_codes_or_a_flat_step_fail(self):
        self.assertFails(spur.trim_estimates, {0: 1e-6, 7: 2e-6}, 1.25, range(8))
        self.assertFails(spur.trim_estimates, {0: 1e-6, 4: 3e-6, 7: 2e-6}, 1.0, range(8))


class NextCode(FailureExpected):
    def test_highest_estimate_within_the_margin_in_both_orders(self):
        estimates = {1: 9.5e-6, 2: 9.0e-6, 3: 8.0e-6, 5: 11e-6, 6: 4e-6}
        simulated = {0: 10e-6, 4: 3e-6, 7: 6e-6}
        self.assertEqual(spur.next_code(estimates, simulated, 1.0), 5)
        reverse = dict(reversed(list(estimates.items())))
        self.assertEqual(spur.next_code(reverse, dict(reversed(list(simulated.items()))), 1.0), 5)

    def test_simulated_codes_are_never_picked_again(self):
        estimates = {0: 20e-6, 1: 9.5e-6, 4: 30e-6, 7: 30e-6}
        simulated = {0: 10e-6, 4: 3e-6, 7: 6e-6}
        self.assertEqual(spur.next_code(estimates, simulated, 1.0), 1)

    def test_margin_is_in_db_of_amplitude(self):
        # 1 dB below 10 uV is 8.913 uV
        simulated = {0: 10e-6}
        self.assertEqual(spur.next_code({2: 8.92e-6}, simulated, 1.0), 2)
        self.assertIsNone(spur.next_code({2: 8.90e-6}, simulated, 1.0))
        self.assertEqual(spur.next_code({2: 5.1e-6}, simulated, 6.0), 2)

    def test_equal_estimates_take_the_lower_code(self):
        self.assertEqual(spur.next_code({6: 9.5e-6, 2: 9.5e-6}, {0: 10e-6}, 1.0), 2)

    def test_nothing_simulated_or_garbled_amplitude_fails(self):
        self.assertFails(spur.next_code, {2: 9e-6}, {}, 1.0)
        self.assertFails(spur.next_code, {2: float("nan")}, {0: 10e-6}, 1.0)
        self.assertFails(spur.next_code, {2: 9e-6}, {0: -10e-6}, 1.0)


# ---------------------------------------------------------------------------
# code order and starts
# ---------------------------------------------------------------------------
class Codes(unittest.TestCase):
    def test_fit_codes_are_the_ends_and_a_middle_code(self):
        self.assertEqual(sorted(pump.FIT_CODES), [0, 4, 7])
        self.assertEqual(list(pump.CODES), list(range(8)))

    def test_first_code_has_no_start(self):
        self.assertIsNone(pump.start([], 0))

    def test_start_is_the_nearest_code_the_latest_on_a_tie(self):
        gains = [dict(slope=k) for k in range(3)]
        done = [dict(code=0, shift=1e-12, offset=11e-12, gain=gains[0]),
                dict(code=4, shift=-2e-12, offset=28e-12, gain=gains[1])]
        begin = pump.start(done[:1], 4)
        self.assertEqual((begin["code"], begin["gain"]), (0, gains[0]))
        self.assertAlmostEqual(begin["programmed"] / 10e-12, 1, places=9)
        begin = pump.start(done, 7)
        self.assertEqual((begin["code"], begin["gain"]), (4, gains[1]))
        self.assertAlmostEqual(begin["programmed"] / 30e-12, 1, places=9)
        self.assertEqual(pump.start(done, 2)["code"], 4)
        self.assertEqual(pump.start(done[::-1], 2)["code"], 0)

    def test_start_between_two_codes_is_on_their_line(self):
        # programmed balances 10 ps at code 0 and 30 ps at code 4, whichever ran first
        done = [dict(code=0, shift=1e-12, offset=11e-12, gain=None),
                dict(code=4, shift=-2e-12, offset=28e-12, gain=None),
                dict(code=7, shift=0.0, offset=90e-12, gain=None)]
        for order in (done, done[::-1]):
            self.assertAlmostEqual(pump.start(order, 1)["programmed"] / 15e-12, 1, places=9)
            self.assertAlmostEqual(pump.start(order, 3)["programmed"] / 25e-12, 1, places=9)
            self.assertAlmostEqual(pump.start(order, 6)["programmed"] / 70e-12, 1, places=9)
        self.assertIsNone(pump.start(done, 6)["gain"])


class Sweep(unittest.TestCase):
    """The sweep on made-up balances, amplitude in uV against the code."""

    def run_sweep(self, profile):
        calls = []

        def simulate(code, results):
            calls.append(code)
            phasor = complex(profile[code], 0) * 1e-6
            return dict(code=code, phasor=phasor, amplitude=abs(phasor))
        results, estimates = pump.sweep(simulate)
        return calls, results, estimates

    def test_convex_profile_runs_the_fit_codes_alone(self):
        # 12 - 9 s + 2 s^2 uV with s = 1.25^code: 5 at code 0, least near code 4
        profile = [12 - 9 * 1.25 ** k + 2 * 1.25 ** (2 * k) for k in range(8)]
        calls, results, estimates = self.run_sweep(profile)
        self.assertEqual(calls, [0, 4, 7])
        self.assertEqual(spur.worst(results, "amplitude")["code"], 7)
        self.assertAlmostEqual(abs(estimates[2]) * 1e6, profile[2], places=9)

    def test_codes_near_the_worst_are_simulated(self):
        # flat near code 0, the estimate of code 1 within 1 dB of it
        profile = [14.1, 14.0, 13.8, 13.6, 13.3, 12.8, 11.9, 10.6]
        calls, results, _ = self.run_sweep(profile)
        self.assertEqual(calls[:3], [0, 4, 7])
        self.assertIn(1, calls)
        self.assertNotIn(6, calls)
        self.assertEqual(spur.worst(results, "amplitude")["code"], 0)

    def test_interior_peak_is_found_and_is_the_worst(self):
        # 12 - (s - 1.25^3)^2 uV, highest at code 3 and shown by code 4 above both ends
        profile = [12 - (1.25 ** k - 1.25 ** 3) ** 2 for k in range(8)]
        calls, results, _ = self.run_sweep(profile)
        self.assertEqual(sorted(calls), [0, 1, 2, 3, 4, 5, 7])
        self.assertEqual(spur.worst(results, "amplitude")["code"], 3)


class BandCheck(FailureExpected):
    def kvco(self, points):
        saved = pump.characterise.ring_band
        self.addCleanup(setattr, pump.characterise, "ring_band", saved)
        pump.characterise.ring_band = lambda *args: points
        return pump.kvco(None, 5, {})

    def test_lock_level_inside_the_trim_taps(self):
        ring = self.kvco([(0.54, 700e6), (0.66, 900e6)])
        self.assertAlmostEqual(ring["vlock"], 0.60, places=9)
        self.assertAlmostEqual(ring["kvco"] / 1e9, 1.6667, places=3)

    def test_target_outside_the_trim_taps_fails(self):
        self.assertFails(self.kvco, [(0.54, 810e6), (0.66, 990e6)])
        self.assertFails(self.kvco, [(0.54, 610e6), (0.66, 790e6)])


# ---------------------------------------------------------------------------
# balance search of the bench on made-up closed runs
# ---------------------------------------------------------------------------
class Search(FailureExpected):
    NULL = 19e-12
    SHAPE = complex(-3e-6, -8.5e-6)
    GAIN = dict(vset=40.0, ctrl=0.0, slope=1e5)

    def setUp(self):
        self.saved = pump.closed
        self.addCleanup(setattr, pump, "closed", self.saved)
        self.calls = []

        # drift 0.1 uV/ps and vset 40 V/V of drift about the balance, measured 2 ps late
        def closed(run, vlock, delay, code, programmed, tag):
            offset = programmed + 2e-12
            self.calls.append(tag)
            return dict(programmed=programmed, offset=offset, drift=1e5 * (offset - self.NULL),
                        phasor=self.SHAPE + 4e6 * (offset - self.NULL), ctrl=self.SHAPE)
        pump.closed = closed

    def near(self, offset, gain=None, code=3):
        """The start that pump.start gives after a code whose measured balance is offset."""
        return dict(programmed=offset - 2e-12, code=code, gain=gain)

    def test_start_near_the_balance_takes_two_runs(self):
        result = pump.locked_ripple(None, 0.56, 160e-12, 3, self.near(18e-12))
        self.assertEqual(self.calls, ["1", "2"])
        self.assertAlmostEqual(result["offset"] / self.NULL, 1, places=9)
        self.assertAlmostEqual(result["amplitude"] / abs(self.SHAPE), 1, places=9)
        self.assertAlmostEqual(result["shift"] / 2e-12, 1, places=9)
        self.assertAlmostEqual(result["gain"]["vset"], 40, places=6)
        self.assertAlmostEqual(result["gain"]["slope"] / 1e5, 1, places=9)

    def test_first_code_steps_toward_its_drift(self):
        result = pump.locked_ripple(None, 0.56, 160e-12, 3, None)
        self.assertEqual(self.calls, ["1", "2", "3"])
        self.assertAlmostEqual(result["offset"] / self.NULL, 1, places=9)

    def test_far_start_is_bracketed_then_narrowed(self):
        result = pump.locked_ripple(None, 0.56, 160e-12, 3, self.near(5e-12))
        self.assertEqual(self.calls, ["1", "2", "3", "4"])
        self.assertAlmostEqual(result["offset"] / self.NULL, 1, places=9)
        self.assertAlmostEqual(result["amplitude"] / abs(self.SHAPE), 1, places=9)
        self.assertEqual(result["runs"], 4)

    def test_one_run_within_the_tolerance_is_read_along_the_gain(self):
        # 1.5 ps past the balance: 0.15 uV of drift and 6 uV off in vset
        result = pump.locked_ripple(None, 0.56, 160e-12, 3, self.near(20.5e-12, self.GAIN))
        self.assertEqual(self.calls, ["1"])
        self.assertEqual(result["runs"], 1)
        self.assertAlmostEqual(result["offset"] / self.NULL, 1, places=9)
        self.assertAlmostEqual(abs(result["phasor"] - self.SHAPE), 0, places=15)

    def test_slope_of_a_neighbour_scales_with_the_pump_current(self):
        # near is code 2, so the slope is read as 1.25e5 and the offset 0.3 ps short of the 1.5 ps
        result = pump.locked_ripple(None, 0.56, 160e-12, 3, self.near(20.5e-12, self.GAIN, code=2))
        self.assertEqual(result["runs"], 1)
        self.assertAlmostEqual(result["offset"] / (self.NULL + 0.3e-12), 1, places=9)

    def test_one_run_past_the_tolerance_aims_its_second_at_the_balance(self):
        result = pump.locked_ripple(None, 0.56, 160e-12, 3, self.near(25e-12, self.GAIN))
        self.assertEqual(self.calls, ["1", "2"])
        self.assertAlmostEqual(result["offset"] / self.NULL, 1, places=9)
        self.assertAlmostEqual(result["amplitude"] / abs(self.SHAPE), 1, places=9)

    def test_one_sided_pair_within_the_tolerance_is_read_along_its_own_gain(self):
        # probes 1.5 and 6.5 ps past the balance
        result = pump.locked_ripple(None, 0.56, 160e-12, 3, self.near(23e-12))
        self.assertEqual(self.calls, ["1", "2"])
        self.assertAlmostEqual(result["offset"] / self.NULL, 1, places=9)
        self.assertAlmostEqual(abs(result["phasor"] - self.SHAPE), 0, places=15)
        self.assertAlmostEqual(result["gain"]["slope"] / 1e5, 1, places=9)

    def test_runs_that_never_balance_fail(self):
        def flat(run, vlock, delay, code, programmed, tag):
            return dict(programmed=programmed, offset=programmed, drift=1e-7 + 1e-3 * programmed,
                        phasor=0j, ctrl=0j)
        pump.closed = flat
        self.assertFails(pump.locked_ripple, None, 0.56, 160e-12, 3, self.near(18e-12))


class ChargeGain(FailureExpected):
    def entry(self, offset, drift, phasor, ctrl=0j):
        return dict(offset=offset, drift=drift, phasor=phasor, ctrl=ctrl)

    def test_known_gain_in_both_orders(self):
        runs = [self.entry(16e-12, -0.3e-6, complex(6e-6, -9e-6), 2e-6),
                self.entry(21e-12, 0.2e-6, complex(-14e-6, -8e-6), -3e-6),
                self.entry(40e-12, 2.0e-6, 0j)]
        for order in (runs, runs[::-1]):
            gain = spur.charge_gain(order)
            self.assertAlmostEqual(abs(gain["vset"] - complex(-40, 2)), 0, places=9)
            self.assertAlmostEqual(abs(gain["ctrl"] + 10), 0, places=9)
            self.assertAlmostEqual(gain["slope"] / 1e5, 1, places=9)

    def test_falling_or_flat_drift_gives_no_gain(self):
        self.assertIsNone(spur.charge_gain([self.entry(16e-12, 0.3e-6, 0j), self.entry(21e-12, -0.2e-6, 0j)]))
        self.assertIsNone(spur.charge_gain([self.entry(16e-12, 0.3e-6, 0j), self.entry(21e-12, 0.3e-6, 0j)]))

    def test_one_run_or_a_missing_key_fails(self):
        self.assertFails(spur.charge_gain, [self.entry(16e-12, 0.3e-6, 0j)])
        self.assertFails(spur.charge_gain, [self.entry(16e-12, -0.3e-6, 0j),
                                            dict(offset=21e-12, drift=0.2e-6, phasor=0j)])

    def test_scaled_slope(self):
        gain = spur.scaled_gain(dict(vset=-24 + 0j, ctrl=-24 + 0j, slope=1e5), 1.25 ** 3)
        self.assertAlmostEqual(gain["slope"] / 1.953125e5, 1, places=12)
        self.assertEqual(gain["vset"], -24)
        self.assertFails(spur.scaled_gain, gain, 0.0)

    def test_single_balance_known_answer(self):
        run = self.entry(21e-12, 0.2e-6, complex(-14e-6, -8e-6), 5e-6)
        balance = spur.single_balance(run, dict(vset=complex(-40, 2), ctrl=10.0, slope=1e5))
        self.assertAlmostEqual(balance["offset"] / 19e-12, 1, places=9)
        self.assertAlmostEqual(abs(balance["phasor"] - complex(-6e-6, -8.4e-6)), 0, places=15)
        self.assertAlmostEqual(abs(balance["ctrl"] - 3e-6), 0, places=15)

    def test_single_balance_without_gain_or_drift_fails(self):
        run = self.entry(21e-12, 0.2e-6, 0j)
        self.assertFails(spur.single_balance, run, None)
        self.assertFails(spur.single_balance, run, dict(vset=1.0, ctrl=1.0, slope=0.0))
        self.assertFails(spur.single_balance, dict(offset=21e-12, phasor=0j, ctrl=0j),
                         dict(vset=1.0, ctrl=1.0, slope=1e5))


if __name__ == "__main__":
    unittest.main()
