#!/usr/bin/python3
# ---------------------------------------------------------------------------
# osc.py    band coverage, overlap and Kvco over the acceptance taps
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import characterise
import opcheck
import pllbench

# select codes of pll_cal (s2 s1 s0), from the highest tap down
TAPS = {"hi": (0, 1, 1), "thi": (1, 0, 1), "mid": (0, 1, 0), "tlo": (1, 0, 0), "lo": (0, 0, 1)}
SETTLE      = 40e-9        # vset's settling on its tap through the ladder, at every temperature
WINDOW      = 25e-9
STEPS_CYCLE = characterise.STEPS_CYCLE
FMAX        = characterise.RING_FMAX
BIAS        = opcheck.Probe()

DECK = """\
* osc bench: pll_bias, pll_cal, pll_ea, pll_vco, pll_outbuf, band %(band)d at %(tap)s
.include header.spice
.include cells.spice
.options method=trap

* The kit's OSDI devices have no Newton voltage limiting, and a direct
* iteration from the zero start diverges to NaN in pll_cal's select logic,
* which ngspice reports as a singular matrix on a ladder node. The operating
* point therefore starts from gmin stepping, and source stepping remains the
* fallback, so a circuit with no operating point still fails.
.options noopiter

* supplies
vdd  vdd  0 {vdd}
vaux vaux 0 {vaux}

* bias, pump input diode on ib_cp
xbias vdd vaux 0 pd ib_cp ib_cal ib_ea pll_bias
vpd   pd_s 0 0
rpd   pd_s pd 1k
xl_cp ib_cp ib_cp vdd vdd sg13_lv_pmos w=16u l=2u ng=16

* control pins through 1 kohm
vpre pre_s 0 0
rpre pre_s pre 1k
%(pins)s

* filter node held near vmid, unselected in this bench
vctl vctrl_s 0 {vdd/2}
rctl vctrl_s vctrl 10k
cctl vctrl 0 2p

xcal vdd 0 ib_cal pre s0 s1 s2 vctrl vset pll_cal
xea  vaux 0 ib_ea vset vring gate pll_ea
xvco vaux vdd 0 gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco
xbuf vdd 0 ph0 clk_loc clk_out pll_outbuf

* loads: clock spine, dividers, wires
cspine clk_out 0 0.5p
cloc   clk_loc 0 30f
cw_loc clk_loc 0 40f    $ 200 um, buffer to both dividers

* start the ring away from its balance point, where a silent ring rests
.ic v(ph0)=0
.control
set wr_singlescale
set wr_vecnames
tran %(step).4g %(stop).6g 0 %(step).4g
%(probe)swrdata %(name)s.txt v(clk_loc) v(vset) v(vring)
quit
.endc
.end
"""


def pin_lines(vdd, band, tap):
    values = dict(("b%d" % k, (band >> k) & 1) for k in range(3))
    values.update(zip(("s2", "s1", "s0"), TAPS[tap]))
    lines = []
    for name in ("s0", "s1", "s2", "b0", "b1", "b2"):
        lines.append("v%s %s_s 0 %g" % (name, name, values[name] * vdd))
        lines.append("r%s %s_s %s 1k" % (name, name, name))
    return "\n".join(lines)


def point_deck(run, band, tap, bound, start):
    """One band at one tap, STEPS_CYCLE steps a cycle up to bound."""
    step = 1.0 / (STEPS_CYCLE * bound)
    return DECK % {"band": band, "tap": tap, "pins": pin_lines(run.vdd, band, tap),
                   "step": step, "stop": start + WINDOW, "name": "osc_b%d_%s" % (band, tap),
                   "probe": BIAS.lines("tran")}


def mean_column(path, column, start):
    """Mean of one column after a start time; the file is wrdata output."""
    with open(path) as f:
        names = f.readline().split()
        if column not in names:
            pllbench.fail("%s has no column %s" % (path, column))
        index = names.index(column)
        total, count = 0.0, 0
        for line in f:
            fields = line.split()
            if float(fields[0]) >= start:
                total += float(fields[index])
                count += 1
    if count == 0:
        pllbench.fail("%s has no samples after %g s" % (path, start))
    return total / count


def measure(run, band, tap, bound, start):
    """(vset, frequency, vring) of one band at one tap, the step set for bound."""
    name = "osc_b%d_%s" % (band, tap)
    run.deck(name + ".sp", point_deck(run, band, tap, bound, start))
    BIAS.check(run.ngspice(name + ".sp"), run.vdd / 2, source=name + ".sp")
    path = os.path.join(run.folder, name + ".txt")
    freq = pllbench.pllmeas("freq", path, "v(clk_loc)", "--vth", run.vdd / 2, "--from", start,
                            expect=("freq_hz",))["freq_hz"]
    return mean_column(path, "v(vset)", start), freq, mean_column(path, "v(vring)", start)


def bounded(measure_point, band, tap, bound):
    """A point at the step for bound, run again at its own frequency if it ran faster."""
    point = measure_point(band, tap, bound)
    if point[1] > bound:
        bound = characterise.BOUND_MARGIN * point[1]
        point = measure_point(band, tap, bound)
        if point[1] > bound:
            pllbench.fail("band %d at %s ran at %.0f MHz, above the %.0f MHz its time step allows"
                          % (band, tap, point[1] / 1e6, bound / 1e6))
    return point


def sweep(measure_point, bands, taps):
    """Every band at every tap, each point at the step for a bound on its own frequency.

    The top band at hi runs first at the step for FMAX. The other taps of that
    band are bounded by its frequency at hi, and each lower band by the bands
    above it at the same tap (characterise.band_bound). Each tap is a chain of
    its own, and two chains run side by side.
    """
    order = sorted(bands, reverse=True)
    top = order[0]
    points = {(top, "hi"): bounded(measure_point, top, "hi", FMAX)}

    def chain(tap):
        tops = {}
        for band in order:
            if (band, tap) not in points:
                bound = characterise.band_bound(tops, band) if tops else points[(top, "hi")][1]
                points[(band, tap)] = bounded(measure_point, band, tap, bound)
            tops[band] = points[(band, tap)][1]

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for future in [pool.submit(chain, tap) for tap in taps]:
            future.result()
    return points


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--bands", default="0,1,2,3,4,5,6,7")
    parser.add_argument("--taps", default="lo,hi", help="add mid,tlo,thi for the trim taps")
    args = parser.parse_args()

    tag = args.corner if args.temp is None else "%s_%g" % (args.corner, args.temp)
    run = pllbench.signoff_run(os.path.join(pllbench.ROOT, "build", "runs", "osc-" + tag),
                               args.corner, args.temp)

    bands = [int(b) for b in args.bands.split(",")]
    taps = args.taps.split(",")
    if "lo" not in taps or "hi" not in taps or not set(taps) <= set(TAPS):
        pllbench.fail("--taps must hold lo and hi, from %s" % ",".join(TAPS))
    if not set(bands) <= set(characterise.BANDS) or len(set(bands)) != len(bands):
        pllbench.fail("--bands must list bands 0 to 7 once each")

    # frequency and vset per band and tap
    start = SETTLE
    points = sweep(lambda band, tap, bound: measure(run, band, tap, bound, start), bands, taps)

    table = []
    for band in bands:
        for tap in taps:
            vset, freq, vring = points[(band, tap)]
            print("f_b%d_%s_mhz = %.2f" % (band, tap, freq / 1e6))
            print("vset_b%d_%s = %.4f" % (band, tap, vset))
            print("vring_b%d_%s = %.4f" % (band, tap, vring))
        (v_lo, f_lo, _), (v_hi, f_hi, _) = points[(band, "lo")], points[(band, "hi")]
        print("kvco_b%d_ghz_v = %.3f" % (band, (f_hi - f_lo) / (v_hi - v_lo) / 1e9))
        if "tlo" in taps and "thi" in taps:
            (v_tlo, f_tlo, _), (v_thi, f_thi, _) = points[(band, "tlo")], points[(band, "thi")]
            print("kvco_trim_b%d_ghz_v = %.3f" % (band, (f_thi - f_tlo) / (v_thi - v_tlo) / 1e9))
        table.append("%d %.6f %.6f %.6e %.6e" % (band, v_lo, v_hi, f_lo, f_hi))

    path = os.path.join(run.folder, "bands.txt")
    with open(path, "w") as f:
        f.write("# band v_lo v_hi f_lo_hz f_hi_hz\n" + "\n".join(table) + "\n")
    for key, value in pllbench.pllmeas("bands", path).items():
        print("%s = %.4f" % (key, value))
    print("cpu_minutes = %.2f" % pllbench.cpu_minutes())


if __name__ == "__main__":
    main()
