#!/usr/bin/python3
# ---------------------------------------------------------------------------
# edges.py    first divider edges after the release, on transistors
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import characterise
import pllbench

RUNS = os.path.join(pllbench.ROOT, "build", "runs")

# ---------------------------------------------------------------------------
# Cases and timing
# ---------------------------------------------------------------------------
FREF        = 50e6
PERIOD      = 1.0 / FREF
N_CASES     = (12, 13, 16)
OFFSETS     = 5            # release instants spread over one ring period
DUTIES      = (0.4, 0.6)
REF_FIRST   = 5e-9         # first reference edge before any offset
RELEASE     = 2            # reference edge on which hold and rst fall, at 45 ns
PIN_DELAY   = 200e-12      # logic clock to pin
PIN_EDGE    = 50e-12
REF_EDGE    = 100e-12
SPARE       = 4e-9         # after the second divider edge is due
STEPS_CYCLE = 50
RING_COUNT  = 4            # ring periods before the release that give its frequency
START_BOUND = 1.5e-9       # first error allowed beside the frequency error's share
TRIM_CODE   = 3            # pll_registers' reset trim code
TAP         = "vmid"
WIRES = [("cw_vset", "vset", "10f", "50 um, pll_cal to pll_ea"),
         ("cw_gate", "gate", "10f", "50 um, pll_ea to pass device"),
         ("cw_vring", "vring", "20f", "100 um, regulator sense line"),
         ("cw_clk_loc", "clk_loc", "40f", "200 um, buffer to both dividers"),
         ("cw_pout", "pout", "10f", "50 um, prescaler to counters"),
         ("cw_mc", "mc", "10f", "50 um, counters back to prescaler"),
         ("cw_rst_loc", "rst_loc", "10f", "50 um, retimed reset to counters"),
         ("cw_div", "div", "30f", "150 um, counters to PFD"),
         ("cw_ph0", "ph0", "10f", "50 um, ring tap to buffer")]
SIGNALS = ["ref", "div", "clk_loc", "pout", "rst", "hold", "up", "dn"]


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def crossings(times, values, level, rising=True):
    """Interpolated times at which a sampled signal crosses level, one direction."""
    if len(times) != len(values) or len(times) < 2:
        pllbench.fail("a waveform needs matching times and values, at least two samples")
    if any(t1 <= t0 for t0, t1 in zip(times, times[1:])):
        pllbench.fail("waveform times do not rise")
    found = []
    for k in range(1, len(times)):
        v0, v1 = values[k - 1], values[k]
        if not (math.isfinite(v0) and math.isfinite(v1)):
            pllbench.fail("waveform holds a value that is not a number at %.6g s" % times[k])
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            t0, t1 = times[k - 1], times[k]
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def first_after(edges, at, what):
    later = [t for t in edges if t > at]
    if not later:
        pllbench.fail("no %s after %.4g s" % (what, at))
    return later[0]


def ring_error(clock, release, n, count=RING_COUNT):
    """Ring period over the last count periods before release, and its error against n x FREF."""
    before = [t for t in clock if t <= release]
    if len(before) < count + 1:
        pllbench.fail("fewer than %d ring periods before the release at %.4g s" % (count, release))
    period = (before[-1] - before[-count - 1]) / count
    return period, 1.0 / (period * n * FREF) - 1.0


def start_error(reference, divider, release):
    """First divider edge after the release minus the first reference edge after it."""
    first_ref = first_after(reference, release, "reference edge")
    first_div = first_after(divider, release, "divider edge")
    return first_div, first_div - first_ref


def counted(clock, start, stop):
    """Ring edges from start up to stop, the count of one divider period."""
    if not stop > start:
        pllbench.fail("a divider period must end after it starts")
    return sum(1 for t in clock if start <= t < stop)


def shortest_pulse(rises, falls, after):
    """Shortest high and shortest low time of the whole pulses that begin after a time."""
    rises = [t for t in rises if t > after]
    falls = [t for t in falls if t > after]
    highs = [first_after(falls, t, "falling edge") - t for t in rises if any(f > t for f in falls)]
    lows = [first_after(rises, t, "rising edge") - t for t in falls if any(r > t for r in rises)]
    if not highs or not lows:
        pllbench.fail("no whole pulse after %.4g s" % after)
    return min(highs), min(lows)


def first_pulse(up, down, after):
    """("up" or "dn", width) of the PFD output that rises first after a time.

    up and down are (rises, falls) pairs. An exact tie names no first pulse.
    """
    starts = {}
    for name, (rises, falls) in (("up", up), ("dn", down)):
        later = [t for t in rises if t > after]
        if later:
            starts[name] = later[0]
    if not starts:
        pllbench.fail("no PFD pulse after %.4g s" % after)
    if len(starts) == 2 and starts["up"] == starts["dn"]:
        pllbench.fail("up and dn rise together at %.4g s" % starts["up"])
    name = min(starts, key=starts.get)
    falls = (up if name == "up" else down)[1]
    return name, first_after(falls, starts[name], "end of the first %s pulse" % name) - starts[name]


def within(error, frequency_error):
    """True if the first error lies inside the start bound for its frequency error."""
    return abs(error) <= START_BOUND + abs(frequency_error) * PERIOD


def case_figures(columns, vdd, n):
    """Figures of one case from its waveforms."""
    missing = [s for s in ["time"] + SIGNALS if s not in columns]
    if missing:
        pllbench.fail("the waveform holds no %s" % ", ".join(missing))
    times = columns["time"]
    level = vdd / 2
    edges = {s: crossings(times, columns[s], level) for s in SIGNALS}
    falls = {s: crossings(times, columns[s], level, rising=False) for s in ("rst", "hold", "pout", "up", "dn")}
    if not falls["rst"] or not falls["hold"]:
        pllbench.fail("rst or hold never falls")
    release = falls["rst"][0]
    period, frequency_error = ring_error(edges["clk_loc"], release, n)
    first_div, error = start_error(edges["ref"], edges["div"], release)
    second_div = first_after(edges["div"], first_div, "second divider edge")
    count = counted(edges["clk_loc"], first_div, second_div)
    high, low = shortest_pulse(edges["pout"], falls["pout"], release)
    pulse, width = first_pulse((edges["up"], falls["up"]), (edges["dn"], falls["dn"]), falls["hold"][0])
    return dict(period=period, frequency_error=frequency_error, error=error,
                inside=within(error, frequency_error), count=count, counts=(count == n),
                runt=min(high, low) < period / 2, pulse=pulse, width=width)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def nearest_band(scanned, n):
    """Band whose frequency at vmid lies nearest n x FREF."""
    return min(scanned, key=lambda band: abs(scanned[band][1] - n * FREF))


def release_time(n, offset):
    return REF_FIRST + offset / (OFFSETS * n * FREF) + RELEASE * PERIOD + PIN_DELAY


def case_deck(n, band, duty, offset, vctrl):
    """Ring chain, dividers and PFD joined as in pll_top, vset on vmid."""
    m_count, a_swallow = divmod(n, 4)
    delay = REF_FIRST + offset / (OFFSETS * n * FREF)
    release = release_time(n, offset)
    stop = release + 2 * PERIOD + SPARE
    step = 1.0 / (STEPS_CYCLE * 1.05 * n * FREF)
    held = "pwl(0 {vdd} %.6g {vdd} %.6g 0)" % (release, release + PIN_EDGE)
    return (characterise.deck_head("first divider edges, N = %d, band %d, duty %.0f%%, offset %d of %d"
                                   % (n, band, duty * 100, offset, OFFSETS))
            + "* bias, calibration, regulator, ring, buffer\n"
            + characterise.bias_lines(["ib_cp", "ib_cal", "ib_ea"])
            + "xcal    vdd 0 ib_cal pre s0 s1 s2 vctrl vset pll_cal\n"
            + "xea     vaux 0 ib_ea vset vring gate pll_ea\n"
            + "xvco    vaux vdd 0 gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco\n"
            + "xbuf    vdd 0 ph0 clk_loc clk_out pll_outbuf\n\n"
            + "* dividers, phase detector and pump\n"
            + "xpresc  vdd 0 clk_loc rst mc pout rst_loc pll_presc\n"
            + "xcount  vdd 0 pout m0 m1 m2 a0 a1 rst_loc mc div pll_count\n"
            + "xdiv8   vdd 0 clk_loc mon8 pll_div8\n"
            + "xpfd    vdd 0 ref div hold up upb dn dnb pll_pfd\n"
            + "xcp     vdd 0 up upb dn dnb t0 t1 t2 ib_cp vctrl pll_cp\n"
            + "v_vc    vctrl 0 %.5f\n" % vctrl
            + "c_out   clk_out 0 %g\n" % characterise.CLK_LOAD
            + "c_mon8  mon8 0 10f\n\n"
            + "* wire loads of pll_top\n"
            + "".join("%-11s %-7s 0 %s $ %s\n" % wire for wire in WIRES)
            + "\n* reference, 100 ps edges through 100 ohm\n"
            + "v_ref   ref_src 0 pulse(0 {vdd} %.6g %g %g %.6g %g)\n"
            % (delay, REF_EDGE, REF_EDGE, duty * PERIOD - REF_EDGE, PERIOD)
            + "r_ref   ref_src ref 100\n\n"
            + "* logic pins, hold and rst falling 200 ps after the same reference edge\n"
            + characterise.pin("pre", "0")
            + characterise.select_pins(TAP)
            + characterise.code_pins("b", band, 3) + characterise.code_pins("t", TRIM_CODE, 3)
            + characterise.code_pins("m", m_count, 3) + characterise.code_pins("a", a_swallow, 2)
            + characterise.pin("hold", held) + characterise.pin("rst", held)
            + "\n* the ring rests at its balance point after the operating point (loop bring-up notes, section 9)\n"
            + "i_kick  0 ph0 pulse(0 100u 1n 50p 50p 100p 1)\n\n"
            + characterise.NO_DIRECT
            + ".options method=trap\n"
            + ".control\n"
            + "save %s %s\n" % (" ".join("v(%s)" % s for s in SIGNALS), characterise.RING.saves())
            + "tran %.4g %.6g 0 %.4g\n" % (step, stop, step)
            + characterise.RING.lines("tran")
            + "set wr_singlescale\nset wr_vecnames\n"
            + "wrdata edges.txt %s\n" % " ".join("v(%s)" % s for s in SIGNALS)
            + ".endc\n.end\n")


def run_case(corner, n, band, duty, offset, vmid):
    name = "n%d_d%02.0f_o%d" % (n, duty * 100, offset)
    run = pllbench.Run(os.path.join(RUNS, "edges-%s" % corner, name), corner)
    characterise.write_deck(run, "edges.sp", case_deck(n, band, duty, offset, vmid))
    characterise.RING.check(run.ngspice("edges.sp"), vmid, source="%s edges.sp" % name)
    columns = characterise.read_columns(os.path.join(run.folder, "edges.txt"))
    columns = {key[2:-1] if key.startswith("v(") else key: value for key, value in columns.items()}
    return case_figures(columns, run.vdd, n)


def line(n, band, duty, offset, found):
    return ("N %2d  band %d  duty %2.0f%%  offset %d/%d  first %+6.3f ns  ring %+6.2f%%  "
            "inside %-3s  count %2d %-3s  runt %-3s  pfd %s %.3f ns"
            % (n, band, duty * 100, offset, OFFSETS, found["error"] * 1e9,
               found["frequency_error"] * 100, "yes" if found["inside"] else "no",
               found["count"], "yes" if found["counts"] else "no",
               "yes" if found["runt"] else "no", found["pulse"], found["width"] * 1e9))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    parser.add_argument("--n", default=",".join(str(n) for n in N_CASES))
    parser.add_argument("--offsets", default=",".join(str(k) for k in range(OFFSETS)))
    parser.add_argument("--duties", default=",".join("%g" % d for d in DUTIES))
    args = parser.parse_args()
    try:
        ns = [int(x) for x in args.n.split(",")]
        offsets = [int(x) for x in args.offsets.split(",")]
        duties = [float(x) for x in args.duties.split(",")]
    except ValueError:
        pllbench.fail("--n, --offsets and --duties take comma-separated numbers")
    if not (set(ns) <= set(range(12, 17)) and set(offsets) <= set(range(OFFSETS))
            and all(0 < d < 1 for d in duties)):
        pllbench.fail("N must lie in 12 to 16, offsets in 0 to %d and duties between 0 and 1" % (OFFSETS - 1))

    # band at vmid nearest each N
    scan_run = pllbench.Run(os.path.join(RUNS, "edges-%s" % args.corner, "scan"), args.corner)
    levels = characterise.taps(scan_run)
    scanned = characterise.scan(scan_run, levels)
    bands = {n: nearest_band(scanned, n) for n in ns}

    pllbench.limit_ngspice(2)
    cases = [(n, duty, offset) for n in ns for duty in duties for offset in offsets]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(run_case, args.corner, n, bands[n], duty, offset, levels[TAP])
                for n, duty, offset in cases]
        results = [job.result() for job in jobs]

    misses = 0
    print("# %s, pll_vco schematic, vset on %s" % (args.corner, TAP))
    for (n, duty, offset), found in zip(cases, results):
        print(line(n, bands[n], duty, offset, found))
        misses += not (found["inside"] and found["counts"]) or found["runt"]
    print("edge_misses = %d" % misses)
    print("cpu_minutes = %.2f" % pllbench.cpu_minutes())
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
