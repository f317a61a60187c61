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
VDD, VAUX = 1.2, 2.5
NS = 1e-9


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


def ramp(t, start, level, length=20e-9):
    return level * min(max((t - start) / length, 0.0), 1.0)


def square(t, start, period, level):
    """0 before start, then level for the first half of every period."""
    if t < start:
        return level
    return level if (t - start) % period < period / 2 else 0.0


def wave(order="vaux_late", stop=1000e-9, step=0.1e-9, pout=None, div=None, rst=None):
    """Saved vectors of a deck: rails, pd falling at 80 ns, held dividers unless given."""
    vdd_start, vaux_start = (40e-9, 0.0) if order == "vaux_first" else (0.0, 480e-9)
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    vdd = [ramp(t, vdd_start, VDD) for t in times]
    columns = {
        powerup.TIME:  times,
        powerup.VDD:   vdd,
        powerup.VAUX:  [ramp(t, vaux_start, VAUX) for t in times],
        powerup.PD:    [v if t < 80e-9 else 0.0 for t, v in zip(times, vdd)],
        powerup.RST:   [rst(t, v) if rst else v for t, v in zip(times, vdd)],
        powerup.POUT:  [pout(t, v) if pout else v for t, v in zip(times, vdd)],
        powerup.DIV:   [div(t) if div else 0.0 for t in times],
        powerup.CLOCK: [0.0] * len(times),
        powerup.VRING: [0.0] * len(times),
        powerup.VSET:  [0.0] * len(times),
    }
    return columns


def text(columns, names=None):
    names = names or list(columns)
    lines = [" ".join(names)]
    lines += [" ".join("%.9e" % columns[name][k] for name in names) for k in range(len(columns[names[0]]))]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Ring start
# ---------------------------------------------------------------------------
class RingStart(QuietFailure):
    def test_settled_clock_starts_after_its_slow_periods(self):
        # the first edge 30 ns after the counted start, ten slow periods of 2 ns, then 800 MHz
        start, frequency = powerup.ring_start(clock(SINCE + 30e-9, 10), SINCE)
        self.assertAlmostEqual(start, 30e-9 + 10 * 2e-9, delta=1e-13)
        self.assertAlmostEqual(frequency, 800e6, delta=1.0)

    def test_edges_before_the_counted_start_are_left_out(self):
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


# ---------------------------------------------------------------------------
# Counted start
# ---------------------------------------------------------------------------
class CountedStart(QuietFailure):
    def test_rail_within_five_percent(self):
        # 1.2 V over 20 ns from 40 ns reaches 1.14 V at 59 ns
        times = [k * 1e-9 for k in range(101)]
        values = [ramp(t, 40e-9, VDD) for t in times]
        self.assertAlmostEqual(powerup.settled_from(times, values, VDD), 59e-9, delta=1e-15)
        self.assertAlmostEqual(powerup.settled_from(times, values, VDD, band=0.1), 58e-9, delta=1e-15)

    def test_rail_settling_from_above(self):
        # 1.5 V until 10 ns, then 1.2 V: leaves 1.26 V at 9.8 ns on a 1 ns sample
        times = [k * 1e-9 for k in range(21)]
        values = [1.5 if k <= 9 else 1.2 for k in range(21)]
        self.assertAlmostEqual(powerup.settled_from(times, values, VDD), 9.8e-9, delta=1e-15)

    def test_rail_in_band_from_the_first_sample(self):
        self.assertEqual(powerup.settled_from([0.0, 1e-9], [1.19, 1.2], VDD), 0.0)

    def test_rail_that_ends_outside_fails(self):
        self.assertFails(powerup.settled_from, [0.0, 1e-9, 2e-9], [0.0, 1.2, 1.1], VDD)

    def test_pd_fall_is_its_last_falling_crossing(self):
        # pd rises with vdd, dips at 20 ns, falls at 80 ns in 1 ns
        times = [k * 0.5e-9 for k in range(401)]
        values = [0.0 if 20e-9 <= t < 22e-9 else ramp(t, 0.0, VDD) for t in times]
        values = [v if t < 80e-9 else max(0.0, VDD * (81e-9 - t) / 1e-9) for t, v in zip(times, values)]
        self.assertAlmostEqual(powerup.last_fall(times, values, VDD / 2), 80.5e-9, delta=1e-15)

    def test_pd_that_never_falls_or_ends_high_fails(self):
        times = [k * 1e-9 for k in range(100)]
        self.assertFails(powerup.last_fall, times, [0.0] * 100, VDD / 2)
        self.assertFails(powerup.last_fall, times, [VDD] * 100, VDD / 2)

    def test_later_of_pd_and_both_rails_in_either_order(self):
        since, marks = powerup.counted_from(wave("vaux_late"), VDD, VAUX)
        self.assertAlmostEqual(since, 499e-9, delta=1e-12)
        self.assertAlmostEqual(marks["vdd"], 19e-9, delta=1e-12)
        self.assertAlmostEqual(marks["pd"], 80e-9, delta=0.1e-9)
        since, marks = powerup.counted_from(wave("vaux_first"), VDD, VAUX)
        self.assertAlmostEqual(since, 80e-9, delta=0.1e-9)
        self.assertAlmostEqual(marks["vdd"], 59e-9, delta=1e-12)
        self.assertAlmostEqual(marks["vaux"], 19e-9, delta=1e-12)


# ---------------------------------------------------------------------------
# Held dividers
# ---------------------------------------------------------------------------
class Held(QuietFailure):
    def test_held_dividers_have_no_fault(self):
        state = powerup.held(wave(), VDD, 19e-9)
        self.assertEqual(state["pout_edges"], 0)
        self.assertAlmostEqual(state["div_peak"], 0.0)
        self.assertEqual(powerup.held_faults(state, VDD), [])

    def test_toggling_prescaler_is_counted_and_fails(self):
        # 5 ns periods from 500.05 ns to 1000 ns, two crossings a period
        columns = wave(pout=lambda t, v: square(t, 500.05e-9, 5e-9, v))
        state = powerup.held(columns, VDD, 19e-9)
        self.assertEqual(state["pout_edges"], 2 * 100 - 1)
        self.assertAlmostEqual(state["first_edge"], 502.55e-9, delta=0.1e-9)
        faults = powerup.held_faults(state, VDD)
        self.assertEqual(len(faults), 1)
        self.assertIn("pout toggled 199 times", faults[0])

    def test_edges_before_the_window_do_not_count(self):
        columns = wave(pout=lambda t, v: VDD if t > 10.05e-9 else square(t, 0.05e-9, 2e-9, VDD),
                       rst=lambda t, v: VDD)
        self.assertEqual(powerup.held(columns, VDD, 19e-9)["pout_edges"], 0)
        self.assertEqual(powerup.held(columns, VDD, 0.0)["pout_edges"], 10)

    def test_pout_resting_low_is_held(self):
        columns = wave(pout=lambda t, v: 0.0)
        self.assertEqual(powerup.held_faults(powerup.held(columns, VDD, 19e-9), VDD), [])

    def test_div_rising_fails_and_a_low_bump_does_not(self):
        columns = wave(div=lambda t: 1.1 if 600e-9 <= t < 601e-9 else 0.0)
        state = powerup.held(columns, VDD, 19e-9)
        self.assertAlmostEqual(state["div_high"], 600e-9, delta=0.05e-9)
        faults = powerup.held_faults(state, VDD)
        self.assertEqual(len(faults), 1)
        self.assertIn("div was high while rst was high, first at 600.0 ns, peak 1.100 V", faults[0])
        columns = wave(div=lambda t: 0.55 if 600e-9 <= t < 601e-9 else 0.0)
        self.assertEqual(powerup.held_faults(powerup.held(columns, VDD, 19e-9), VDD), [])

    def test_div_high_from_power_up_fails_at_the_window_start(self):
        columns = wave(div=lambda t: ramp(t, 0.0, VDD) if t < 300e-9 else 0.0)
        state = powerup.held(columns, VDD, 19e-9)
        self.assertAlmostEqual(state["div_high"], 19e-9, delta=0.05e-9)
        self.assertAlmostEqual(state["div_peak"], VDD)
        self.assertEqual(powerup.held(columns, VDD, 300e-9)["div_high"], None)

    def test_both_faults_are_given(self):
        columns = wave(pout=lambda t, v: square(t, 500.05e-9, 5e-9, v), div=lambda t: VDD)
        self.assertEqual(len(powerup.held_faults(powerup.held(columns, VDD, 19e-9), VDD)), 2)

    def test_rst_falling_or_no_window_fails(self):
        columns = wave(rst=lambda t, v: 0.0 if t > 700e-9 else v)
        self.assertFails(powerup.held, columns, VDD, 19e-9)
        self.assertFails(powerup.held, wave(), VDD, 2e-6)


# ---------------------------------------------------------------------------
# Waveform file, step and peak
# ---------------------------------------------------------------------------
class Waveform(QuietFailure):
    def test_written_file_reads_back(self):
        columns = wave(stop=100e-9, step=1e-9)
        read = powerup.read_wave(self.write(text(columns)))
        self.assertEqual(len(read[powerup.TIME]), 101)
        self.assertAlmostEqual(read[powerup.VAUX][-1], 0.0)

    def test_missing_file_fails(self):
        self.assertFails(powerup.read_wave, os.path.join(os.path.dirname(__file__), "no_such_wave.txt"))

    def test_missing_or_garbled_vectors_fail(self):
        columns = wave(stop=100e-9, step=1e-9)
        names = [name for name in columns if name != powerup.POUT]
        self.assertFails(powerup.read_wave, self.write(text(columns, names)))
        garbled = text(columns).replace("e-08 ", "e-O8 ", 1)
        self.assertFails(powerup.read_wave, self.write(garbled))
        self.assertFails(powerup.read_wave, self.write(text(columns).splitlines()[0] + "\n"))
        cut = text(columns).splitlines()
        self.assertFails(powerup.read_wave, self.write("\n".join(cut[:40] + [cut[40][:30]]) + "\n"))

    def test_non_finite_or_backward_samples_fail(self):
        columns = wave(stop=100e-9, step=1e-9)
        columns[powerup.DIV][50] = float("nan")
        self.assertFails(powerup.checked_wave, columns, "deck")
        columns = wave(stop=100e-9, step=1e-9)
        columns[powerup.TIME][50], columns[powerup.TIME][51] = columns[powerup.TIME][51], columns[powerup.TIME][50]
        self.assertFails(powerup.checked_wave, columns, "deck")

    def test_step_limit_holds_only_after_its_start(self):
        times = [0.0, 20e-9, 40e-9] + [40e-9 + k * 33e-12 for k in range(1, 100)]
        powerup.step_limit(times, 40e-9, 33e-12)
        self.assertFails(powerup.step_limit, times, 20e-9, 33e-12)
        self.assertFails(powerup.step_limit, times, 40e-9, 16e-12)
        self.assertFails(powerup.step_limit, times, 1e-6, 33e-12)

    def test_peak_and_its_time(self):
        times = [k * 1e-9 for k in range(10)]
        self.assertEqual(powerup.peak(times, [0, 1, 3, 2, 1.5, 1, 1, 1, 1, 1]), (3, 2e-9))
        self.assertFails(powerup.peak, [], [])


class Worst(QuietFailure):
    def test_largest_figure_in_either_order(self):
        self.assertEqual(powerup.worst({"vaux_first": 40e-9, "vaux_late": 90e-9}), ("vaux_late", 90e-9))
        self.assertEqual(powerup.worst({"vaux_first": 90e-9, "vaux_late": 40e-9}), ("vaux_first", 90e-9))
        self.assertEqual(powerup.worst({"vaux_late": 40e-9, "vaux_first": 90e-9}), ("vaux_first", 90e-9))
        self.assertEqual(powerup.worst({"vaux_first": 1.1, "vaux_late": 1.9}), ("vaux_late", 1.9))
        self.assertEqual(powerup.worst({"vaux_late": 1.1, "vaux_first": 1.9}), ("vaux_first", 1.9))

    def test_no_order_fails(self):
        self.assertFails(powerup.worst, {})


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
class Deck(QuietFailure):
    def test_rails_rise_in_the_order_named(self):
        text = powerup.deck("vaux_first", 33e-12)
        self.assertIn("v_vaux_ramp vaux_ramp 0 pwl(0 0 2e-08 1)", text)
        self.assertIn("v_vdd_ramp vdd_ramp 0 pwl(0 0 4e-08 0 6e-08 1)", text)
        self.assertIn("v_pd_ctl pd_ctl 0 pwl(0 1 8e-08 1 8.005e-08 0)", text)
        text = powerup.deck("vaux_late", 33e-12)
        self.assertIn("v_vdd_ramp vdd_ramp 0 pwl(0 0 2e-08 1)", text)
        self.assertIn("v_vaux_ramp vaux_ramp 0 pwl(0 0 4.8e-07 0 5e-07 1)", text)
        self.assertIn(" uic\n", text)
        self.assertNotIn("rshunt", text)
        self.assertFails(powerup.ramps, "vdd_first")

    def test_step_limit_returns_when_the_ring_can_start(self):
        text = powerup.deck("vaux_first", 33e-12)
        self.assertIn("stop when time > 7.995e-08\ntran 3.3e-11 9.8e-07 uic\n", text)
        text = powerup.deck("vaux_late", 33e-12)
        self.assertIn("stop when time > 4.7995e-07\ntran 3.3e-11 1.4e-06 uic\n", text)
        self.assertIn("unset nostepsizelimit\ndelete all\nresume\n", text)

    def test_crossing_header(self):
        text = powerup.corner_header("slow_cold")
        self.assertIn(".temp -40\n", text)
        self.assertIn(".param vdd=1.14\n", text)
        self.assertIn("mos_ss", text)
        self.assertIn(".temp 27\n", powerup.corner_header("tt"))
        self.assertFails(powerup.corner_header, "slow_hot")

    def test_every_saved_vector_is_written(self):
        text = powerup.deck("vaux_late", 33e-12)
        written = text.split("wrdata powerup_vaux_late.txt ")[1].split("\n")[0].split()
        self.assertEqual(written, powerup.SAVES)
        for name in powerup.SAVES:
            self.assertIn(name, text.split("save ")[1].split("\n")[0])


if __name__ == "__main__":
    unittest.main()
