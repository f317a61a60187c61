#!/usr/bin/python3
# ---------------------------------------------------------------------------
# test_reg.py    known answers for the regulator's loop gain reading
# ---------------------------------------------------------------------------
import cmath
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benchtest import QuietFailure
import reg

FREQS = [10 ** (3 + k / 40) for k in range(281)]


def sweep(gain, freqs=FREQS):
    """Magnitudes and phases in degrees of a transfer function at freqs."""
    values = [gain(f) for f in freqs]
    return [abs(v) for v in values], [math.degrees(cmath.phase(v)) for v in values]


def two_pole(dc, first, second):
    return lambda f: dc / ((1 + 1j * f / first) * (1 + 1j * f / second))


def two_pole_answer(dc, first, second):
    """Crossover and margin of two_pole from |T| = 1, a quadratic in f squared."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - dc ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return crossover, margin


class LoopMargin(QuietFailure):
    def check(self, dc, first, second):
        mags, phases = sweep(two_pole(dc, first, second))
        crossover, margin = reg.loop_margin(FREQS, mags, phases)
        expected, expected_margin = two_pole_answer(dc, first, second)
        self.assertAlmostEqual(crossover / expected, 1, delta=0.003)
        self.assertAlmostEqual(margin, expected_margin, delta=0.3)
        return crossover, margin

    def test_two_pole_known_answer(self):
        crossover, margin = self.check(1000, 50e3, 80e6)
        self.assertTrue(35e6 < crossover < 45e6)
        self.assertTrue(60 < margin < 70)

    def test_double_gain_moves_the_crossover(self):
        low, _ = self.check(500, 50e3, 80e6)
        high, _ = self.check(1000, 50e3, 80e6)
        self.assertGreater(high / low, 1.4)

    def test_phase_wrapped_past_minus_180(self):
        # a third pole takes the phase past -180 above the crossover, where
        # a wrapped phase jumps to +180
        third = lambda f: two_pole(1000, 50e3, 80e6)(f) / (1 + 1j * f / 300e6) ** 2
        mags, phases = sweep(third)
        self.assertTrue(any(p > 90 for p in phases[180:]))
        crossover, margin = reg.loop_margin(FREQS, mags, phases)
        expected = 180 + math.degrees(cmath.phase(third(crossover)))
        self.assertAlmostEqual(margin, expected, delta=0.5)
        self.assertTrue(0 < margin < 60)

    def test_inverted_loop_fails(self):
        mags, phases = sweep(lambda f: -two_pole(1000, 50e3, 80e6)(f))
        self.assertFails(reg.loop_margin, FREQS, mags, phases)
        mags, phases = sweep(lambda f: -two_pole(1000, 50e3, 80e6)(f), FREQS[80:])
        self.assertFails(reg.loop_margin, FREQS[80:], mags, phases)

    def test_sweep_started_above_the_dominant_pole(self):
        mags, phases = sweep(two_pole(1000, 50e3, 80e6), FREQS[80:])
        self.assertLess(phases[0], -60)
        crossover, _ = reg.loop_margin(FREQS[80:], mags, phases)
        self.assertAlmostEqual(crossover / two_pole_answer(1000, 50e3, 80e6)[0], 1, delta=0.003)

    def test_gain_below_one_fails(self):
        mags, phases = sweep(two_pole(0.5, 50e3, 80e6))
        self.assertFails(reg.loop_margin, FREQS, mags, phases)

    def test_gain_above_one_at_the_end_fails(self):
        mags, phases = sweep(two_pole(1e9, 1e3, 1e12))
        self.assertFails(reg.loop_margin, FREQS, mags, phases)

    def test_least_margin_over_every_crossing(self):
        freqs = [1e5, 1e6, 1e7, 1e8]
        mags = [10.0, 0.5, 2.0, 0.1]
        phases = [0.0, -100.0, -150.0, -120.0]
        found = reg.crossings(freqs, mags, phases)
        self.assertEqual([falling for _, _, falling in found], [True, False, True])
        crossover, margin = reg.loop_margin(freqs, mags, phases)
        self.assertAlmostEqual(crossover, found[2][0])
        self.assertTrue(1e7 < crossover < 1e8)
        self.assertAlmostEqual(margin, 180 + min(p for _, p, _ in found))
        self.assertLess(margin, 40)

    def test_garbled_sweep_fails(self):
        mags, phases = sweep(two_pole(1000, 50e3, 80e6))
        self.assertFails(reg.loop_margin, FREQS, mags[:-1], phases)
        self.assertFails(reg.loop_margin, FREQS, mags[:50] + [float("nan")] + mags[51:], phases)
        self.assertFails(reg.loop_margin, list(reversed(FREQS)), mags, phases)
        self.assertFails(reg.loop_margin, FREQS, mags[:50] + [0.0] + mags[51:], phases)


class SweepFile(QuietFailure):
    def test_columns_read_by_name(self):
        mags, phases = sweep(two_pole(1000, 50e3, 80e6))
        text = " frequency loop_mag loop_ph\n" + "".join(
            " %.9e %.9e %.9e\n" % row for row in zip(FREQS, mags, phases))
        freqs, read_mags, read_phases = reg.read_sweep(self.write(text), ["loop_mag", "loop_ph"])
        self.assertEqual(len(freqs), len(FREQS))
        self.assertAlmostEqual(read_phases[100], phases[100], places=6)

    def test_missing_column_or_file_fails(self):
        path = self.write(" frequency loop_mag\n 1e5 10\n 1e6 1\n")
        self.assertFails(reg.read_sweep, path, ["loop_mag", "loop_ph"])
        self.assertFails(reg.read_sweep, path + ".absent", ["loop_mag"])


class Least(QuietFailure):
    def test_least_in_either_order(self):
        self.assertEqual(reg.least({0: 41e6, 3: 37e6, 7: 44e6}), (3, 37e6))
        self.assertEqual(reg.least({0: 37e6, 3: 41e6, 7: 44e6}), (0, 37e6))
        self.assertEqual(reg.least({0: 44e6, 3: 41e6, 7: 37e6}), (7, 37e6))

    def test_no_band_fails(self):
        self.assertFails(reg.least, {})


class RingCurrents(QuietFailure):
    FIRST = 16e-9

    def text(self, currents, ripple=0.3e-3):
        step, period = 10e-12, 1e-9
        stop = reg.segment_end(7, self.FIRST)
        lines = [" time v(ph0) i(v_ring) v(vring)"]
        for k in range(int(stop / step) + 1):
            t = k * step
            band = min(7, max(0, math.ceil((t - self.FIRST) / reg.SEGMENT)))
            phase = 2 * math.pi * t / period
            lines.append(" %.9e %.9e %.9e %.9e" % (t, 0.6 * (1 - math.cos(phase)),
                                                   currents[band] + ripple * math.sin(phase), 1.0))
        return "\n".join(lines) + "\n"

    def test_each_segment_gives_its_own_current(self):
        currents = [1.0e-3 + 0.1e-3 * band for band in range(8)]
        found = reg.ring_currents(self.write(self.text(currents)), 1.2, self.FIRST)
        for band in range(8):
            self.assertAlmostEqual(found[band][0] / currents[band], 1, delta=0.002)
            self.assertAlmostEqual(found[band][1] / 1e9, 1, delta=0.002)

    def test_current_out_of_the_ring_fails(self):
        self.assertFails(reg.ring_currents, self.write(self.text([-1e-3] * 8)), 1.2, self.FIRST)

    def test_ring_that_stopped_fails(self):
        text = self.text([1e-3] * 8).splitlines()
        rows = [line.split() for line in text[1:]]
        flat = [text[0]] + [" %s 0 %s %s" % (r[0], r[2], r[3]) for r in rows]
        self.assertFails(reg.ring_currents, self.write("\n".join(flat) + "\n"), 1.2, self.FIRST)


class Decks(QuietFailure):
    LEVELS = 0.5683

    def presc_line(self, text):
        lines = [line for line in text.splitlines() if line.startswith("xpresc ")]
        self.assertEqual(len(lines), 1)
        return lines[0].split()

    def test_running_ring_counts_and_held_ring_holds_the_prescaler(self):
        running = self.presc_line(reg.ring_deck(self.LEVELS, 40e-9, 8e-12))
        held = self.presc_line(reg.ac_deck(self.LEVELS, 1.14, 40e-9, {b: 0.84e-3 for b in range(8)}))
        self.assertEqual(running[1:8], ["vdd", "0", "clk_loc", "0", "mc", "pout", "rst_loc"])
        self.assertEqual(held[1:8], ["vdd", "0", "clk_loc", "vdd", "mc", "pout", "rst_loc"])

    def test_prescaler_rst_other_than_a_rail_fails(self):
        self.assertFails(reg.characterise.top_loads, "rst")
        self.assertFails(reg.characterise.top_loads, 0)


if __name__ == "__main__":
    unittest.main()
