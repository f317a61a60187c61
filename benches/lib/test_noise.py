# ---------------------------------------------------------------------------
# test_noise.py    tests of the ring noise arithmetic
# ---------------------------------------------------------------------------
import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchtest import FailureExpected, StandInRun, bias_figures
import noise

PERIOD = 1.4e-9


# ---------------------------------------------------------------------------
# Edges and phase shifts
# ---------------------------------------------------------------------------
def edge_series(cycles, steps):
    """Rising and falling edges of ph0 with delay steps (time, delay) after the given times."""
    series = {}
    for key, offset in ((("ph0", "rise"), 0.1e-9), (("ph0", "fall"), 0.8e-9)):
        times = []
        for n in range(cycles):
            t = offset + n * PERIOD
            times.append(t + sum(d for at, d in steps if t > at + 0.3 * PERIOD))
        series[key] = times
    return series


class Shifts(FailureExpected):
    def shifts(self, steps):
        reference = edge_series(60, [])
        kicked = edge_series(60, steps)
        edges = noise.deviations(kicked, reference, PERIOD)
        return noise.kick_shifts(edges, [at for at, _ in steps], PERIOD, 0.0, 60 * PERIOD)

    def test_known_delays_in_both_orders(self):
        for first, second in ((2e-12, -0.5e-12), (-0.5e-12, 2e-12)):
            shifts, drift = self.shifts([(10 * PERIOD, first), (20 * PERIOD, second)])
            self.assertAlmostEqual(shifts[0] / first, 1, places=9)
            self.assertAlmostEqual(shifts[1] / second, 1, places=9)
            self.assertLess(drift, 1e-18)

    def test_later_edge_is_a_phase_lag_of_exact_size(self):
        self.assertAlmostEqual(noise.phase_shift(PERIOD / 100, PERIOD), -2 * math.pi / 100)
        self.assertAlmostEqual(noise.phase_shift(-PERIOD / 100, PERIOD), 2 * math.pi / 100)

    def test_window_without_edges_fails(self):
        reference = edge_series(30, [])
        edges = noise.deviations(reference, reference, PERIOD)
        self.assertFails(noise.kick_shifts, edges, [10 * PERIOD, 10.5 * PERIOD], PERIOD,
                         0.0, 30 * PERIOD)

    def test_kicks_out_of_order_fail(self):
        reference = edge_series(30, [])
        edges = noise.deviations(reference, reference, PERIOD)
        self.assertFails(noise.kick_shifts, edges, [20 * PERIOD, 10 * PERIOD], PERIOD,
                         0.0, 30 * PERIOD)

    def test_missing_reference_series_fails(self):
        reference = edge_series(30, [])
        kicked = dict(reference)
        kicked[("ph1", "rise")] = list(reference[("ph0", "rise")])
        self.assertFails(noise.deviations, kicked, reference, PERIOD)

    def test_short_reference_fails(self):
        reference = edge_series(20, [])
        self.assertFails(noise.deviations, edge_series(30, []), reference, PERIOD)

    def test_crossings(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        rising, falling = noise.crossings(times, [0.0, 1.0, 0.0, 0.0, 1.0], 0.25)
        self.assertEqual(rising, [0.25, 3.25])
        self.assertEqual(falling, [1.75])


# ---------------------------------------------------------------------------
# Cyclostationary sum
# ---------------------------------------------------------------------------
def entries(white, flicker, instants=64):
    """Noise entries at uniform instants; white(p) in A^2/Hz, flicker(p, f) of one device."""
    return [dict(white=white(k / instants),
                 flicker={"device": [flicker(k / instants, f) for f in noise.OFFSETS]},
                 capacitance=1e-15)
            for k in range(instants)]


def samples(function, count=60):
    return [(k / count, function(k / count)) for k in range(count)]


class PhaseNoise(FailureExpected):
    def test_white_noise_on_a_sine_sensitivity(self):
        h0, w0 = 3e12, 1e-22
        h = samples(lambda p: h0 * math.sin(2 * math.pi * p))
        node = entries(lambda p: w0, lambda p, f: 0.0)
        total, _ = noise.phase_psd({"ph0": h}, {"ph0": node}, noise.OFFSETS)
        for f, s in zip(noise.OFFSETS, total):
            expected = h0 * h0 / 2 * w0 / (2 * math.pi * f) ** 2
            self.assertAlmostEqual(s / expected, 1, delta=0.01)

    def test_modulated_white_noise(self):
        h0, w0 = 3e12, 1e-22
        h = samples(lambda p: h0 * math.cos(2 * math.pi * p))
        node = entries(lambda p: w0 * (1 + math.cos(2 * math.pi * p)), lambda p, f: 0.0)
        total, _ = noise.phase_psd({"ph0": h}, {"ph0": node}, noise.OFFSETS)
        expected = h0 * h0 * w0 / 2 / (2 * math.pi * 1e6) ** 2
        self.assertAlmostEqual(total[noise.OFFSETS.index(1e6)] / expected, 1, delta=0.01)

    def test_flicker_takes_only_the_mean(self):
        mean, swing, k0 = 0.5e12, 3e12, 1e-18
        h = samples(lambda p: mean + swing * math.sin(2 * math.pi * p))
        node = entries(lambda p: 0.0, lambda p, f: k0 * 1e3 / f)
        total, parts = noise.phase_psd({"ph1": h}, {"ph1": node}, noise.OFFSETS)
        for f, s in zip(noise.OFFSETS, total):
            expected = mean * mean * k0 * 1e3 / f / (2 * math.pi * f) ** 2
            self.assertAlmostEqual(s / expected, 1, delta=0.01)
        self.assertEqual(sum(parts["ph1"][0]), 0.0)

    def test_modulated_flicker(self):
        h0, k0 = 2e12, 1e-18
        h = samples(lambda p: h0 * math.cos(2 * math.pi * p))
        root = lambda p: 1 + math.cos(2 * math.pi * p)
        node = entries(lambda p: 0.0, lambda p, f: k0 * root(p) ** 2)
        total, _ = noise.phase_psd({"ph2": h}, {"ph2": node}, noise.OFFSETS)
        expected = (h0 / 2) ** 2 * k0 / (2 * math.pi * 1e5) ** 2
        self.assertAlmostEqual(total[noise.OFFSETS.index(1e5)] / expected, 1, delta=0.01)

    def test_nodes_add_in_power(self):
        h = samples(lambda p: 1e12)
        node = entries(lambda p: 1e-22, lambda p, f: 0.0)
        one, _ = noise.phase_psd({"ph0": h}, {"ph0": node}, noise.OFFSETS)
        two, _ = noise.phase_psd({"ph0": h, "ph1": h}, {"ph0": node, "ph1": node}, noise.OFFSETS)
        self.assertAlmostEqual(two[0] / one[0], 2, places=9)

    def test_different_nodes_fail(self):
        h = samples(lambda p: 1e12)
        node = entries(lambda p: 1e-22, lambda p, f: 0.0)
        self.assertFails(noise.phase_psd, {"ph0": h}, {"ph1": node}, noise.OFFSETS)

    def test_short_flicker_fails(self):
        h = samples(lambda p: 1e12)
        node = entries(lambda p: 1e-22, lambda p, f: 0.0)
        node[3]["flicker"]["device"] = node[3]["flicker"]["device"][:-1]
        self.assertFails(noise.phase_psd, {"ph0": h}, {"ph0": node}, noise.OFFSETS)

    def test_gamma_figures(self):
        h = samples(lambda p: 1 + 2 * math.sin(2 * math.pi * p))
        rms, mean = noise.gamma_figures(h, 0.5)
        self.assertAlmostEqual(mean, 0.5, places=6)
        self.assertAlmostEqual(rms, math.sqrt(0.25 + 0.5), delta=0.005)

    def test_device_groups(self):
        size = len(noise.OFFSETS)
        names = ["onoise_n.xvco.x%d.nsg13_lv_nmos" % k for k in range(6)]
        groups = dict(zip(names, ["nmos", "pmos", "band", "buffer", "other", "nmos"]))
        devices = {name: [float(k + 2)] * size for k, name in enumerate(names)}
        result = noise.flicker_groups({"ph0": ([1.0] * size, [0.0] * size, devices)}, groups, 1e6)
        self.assertEqual(result, dict(white=1.0, nmos=9.0, pmos=3.0, band=4.0, buffer=5.0,
                                      other=6.0))

    def test_device_without_group_fails(self):
        size = len(noise.OFFSETS)
        devices = {"onoise_n.xvco.x0.nsg13_lv_nmos": [1.0] * size}
        self.assertFails(noise.flicker_groups, {"ph0": ([1.0] * size, [0.0] * size, devices)},
                         {}, 1e6)

    def test_groups_from_a_netlist(self):
        cells = (".subckt pll_vco vaux vdd vss gate b0 b1 b2 vring ph0 ph1 ph2\n"
                 "X0 vaux gate vring vring sg13_hv_nmos w=5u l=0.45u\n"
                 "X1 ph1 ph0 vss vss sg13_lv_nmos w=4u l=0.26u\n"
                 "X2 ph1 ph0 vring vring sg13_lv_pmos w=4u l=0.26u\n"
                 "X3 k00 sw0 vss vss sg13_lv_nmos w=1.5u l=0.13u\n"
                 "X4 ph0 k00 cap_cmim w=5u l=5u\n"
                 ".ends pll_vco\n"
                 ".subckt pll_outbuf vdd vss in clk_loc clk_out\n"
                 "XMn1 o1 x1 vss vss sg13_lv_nmos w=1u l=0.13u\n"
                 ".ends pll_outbuf\n")
        groups = noise.device_vectors(cells)
        self.assertEqual(groups, {"onoise_n.xvco.x0.nsg13_hv_nmos": "other",
                                  "onoise_n.xvco.x1.nsg13_lv_nmos": "nmos",
                                  "onoise_n.xvco.x2.nsg13_lv_pmos": "pmos",
                                  "onoise_n.xvco.x3.nsg13_lv_nmos": "band",
                                  "onoise_n.xbuf.xmn1.nsg13_lv_nmos": "buffer"})

    def test_white_and_flicker_split(self):
        power = [1e-22 + 1e-18 * 1e3 / f for f in noise.OFFSETS]
        white, flicker = noise.split_flicker(power)
        self.assertAlmostEqual(white / 1e-22, 1, places=6)
        self.assertAlmostEqual(flicker[0] / 1e-18, 1, places=6)


# ---------------------------------------------------------------------------
# Lock point and files
# ---------------------------------------------------------------------------
RINGS = [(3, 0.45, 4.67e8), (3, 0.54, 5.86e8), (3, 0.60, 6.74e8), (3, 0.66, 7.59e8),
         (3, 0.75, 8.92e8), (4, 0.45, 5.08e8), (4, 0.54, 6.38e8), (4, 0.60, 7.32e8),
         (4, 0.66, 8.25e8), (4, 0.75, 9.68e8)]


class LockPoint(FailureExpected):
    def test_band_nearest_at_the_middle_tap(self):
        band, vset = noise.lock_point(RINGS, 700e6)
        self.assertEqual(band, 3)
        self.assertAlmostEqual(vset, 0.60 + (700 - 674) / (759 - 674) * 0.06, places=6)

    def test_order_of_records_does_not_matter(self):
        self.assertEqual(noise.lock_point(list(reversed(RINGS)), 700e6),
                         noise.lock_point(RINGS, 700e6))

    def test_unreachable_frequency_fails(self):
        self.assertFails(noise.lock_point, RINGS, 1.2e9)

    def test_no_records_fail(self):
        self.assertFails(noise.lock_point, [], 700e6)


class Files(FailureExpected):
    VECTORS = ["onoise_n.xvco.xmn0.nsg13_lv_nmos", "onoise_n.xvco.xmp0.nsg13_lv_pmos"]

    def table(self, total_scale=1.0, garble=False):
        lines = ["frequency onoise_spectrum " + " ".join(self.VECTORS)]
        for f in noise.OFFSETS:
            a, b = 3e-11, 4e-11
            total = 5e-11 * total_scale
            lines.append("%.8e %.8e %.8e %.8e" % (f, total, a, b))
        if garble:
            lines[5] = lines[5].replace("e", "x", 1)
        return self.write("\n".join(lines) + "\n")

    def test_powers(self):
        powers = noise.read_noise(self.table(), self.VECTORS)
        self.assertAlmostEqual(powers[self.VECTORS[0]][0] / 9e-22, 1, places=6)
        self.assertAlmostEqual(powers[self.VECTORS[1]][-1] / 16e-22, 1, places=6)

    def test_devices_short_of_the_total_fail(self):
        self.assertFails(noise.read_noise, self.table(total_scale=1.2), self.VECTORS)

    def test_garbled_file_fails(self):
        self.assertFails(noise.read_noise, self.table(garble=True), self.VECTORS)

    def test_missing_device_fails(self):
        self.assertFails(noise.read_noise, self.table(), self.VECTORS + ["onoise_n.xbuf.xmn1.x"])

    def test_missing_file_fails(self):
        self.assertFails(noise.read_noise, "/nonexistent/noise_i0_ph0.txt", self.VECTORS)

    def test_records_check(self):
        good = [(f, 1e-8) for f in noise.OFFSETS]
        noise.check_pairs("vset_noise", good)
        self.assertFails(noise.check_pairs, "vset_noise", good[:-1])
        bad = list(good)
        bad[4] = (bad[4][0], float("nan"))
        self.assertFails(noise.check_pairs, "vset_noise", bad)


class PumpOperatingPoint(FailureExpected):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_op_read_before_the_noise(self):
        run = StandInRun(self.folder, bias_figures(preset=0.6))
        self.assertNotIn("operating point", self.message(noise.pump_noise, run, 0.6, 3))
        text = run.decks["noise_pump.sp"]
        self.assertLess(text.index("\nop\nlet op_vdd_v = v(vdd)\n"), text.index("\nnoise "))

    def test_dead_bias_or_vctrl_off_its_preset_fails(self):
        run = StandInRun(self.folder, bias_figures(preset=0.6, vbn=0.0))
        self.assertIn("noise_pump.sp: operating point rejected", self.message(noise.pump_noise, run, 0.6, 3))
        run = StandInRun(self.folder, bias_figures(preset=0.6))
        self.assertIn("from its preset 0.6500 V", self.message(noise.pump_noise, run, 0.65, 3))

if __name__ == "__main__":
    unittest.main()
