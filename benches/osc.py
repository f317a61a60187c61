#!/usr/bin/python3
# ---------------------------------------------------------------------------
# osc.py    band coverage, overlap and Kvco over the acceptance taps
# ---------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import pllbench

# select codes of pll_cal (s2 s1 s0)
TAPS = {"lo": (0, 0, 1), "mid": (0, 1, 0), "hi": (0, 1, 1), "tlo": (1, 0, 0), "thi": (1, 0, 1)}
SETTLE = 10e-9
STOP = 35e-9

DECK = """\
* osc bench: pll_bias, pll_cal, pll_ea, pll_vco, pll_outbuf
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
%(runs)s
quit
.endc
.end
"""


def pin_lines(vdd):
    lines = []
    for name in ("s0", "s1", "s2", "b0", "b1", "b2"):
        lines.append("v%s %s_s 0 0" % (name, name))
        lines.append("r%s %s_s %s 1k" % (name, name, name))
    return "\n".join(lines)


def run_lines(points, vdd):
    lines = []
    for band, tap in points:
        bits = [(band >> k) & 1 for k in range(3)]
        s2, s1, s0 = TAPS[tap]
        for name, value in (("b0", bits[0]), ("b1", bits[1]), ("b2", bits[2]),
                            ("s0", s0), ("s1", s1), ("s2", s2)):
            lines.append("alter v%s dc = %g" % (name, value * vdd))
        lines.append("tran 20p %g 0 20p" % STOP)
        lines.append("wrdata osc_b%d_%s.txt v(clk_loc) v(vset) v(vring)" % (band, tap))
    return "\n".join(lines)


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
    points = [(b, t) for b in bands for t in taps]
    run.deck("osc.sp", DECK % {"pins": pin_lines(run.vdd), "runs": run_lines(points, run.vdd)})
    run.ngspice("osc.sp")

    # frequency and vset per band and tap
    vth = run.vdd / 2
    table = []
    for band in bands:
        result = {}
        for tap in taps:
            path = os.path.join(run.folder, "osc_b%d_%s.txt" % (band, tap))
            freq = pllbench.pllmeas("freq", path, "v(clk_loc)", "--vth", vth, "--from", SETTLE)
            result[tap] = (mean_column(path, "v(vset)", SETTLE), freq["freq_hz"],
                           mean_column(path, "v(vring)", SETTLE))
            print("f_b%d_%s_mhz = %.2f" % (band, tap, freq["freq_hz"] / 1e6))
            print("vset_b%d_%s = %.4f" % (band, tap, result[tap][0]))
            print("vring_b%d_%s = %.4f" % (band, tap, result[tap][2]))
        (v_lo, f_lo, _), (v_hi, f_hi, _) = result["lo"], result["hi"]
        print("kvco_b%d_ghz_v = %.3f" % (band, (f_hi - f_lo) / (v_hi - v_lo) / 1e9))
        if "tlo" in result and "thi" in result:
            (v_tlo, f_tlo, _), (v_thi, f_thi, _) = result["tlo"], result["thi"]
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
