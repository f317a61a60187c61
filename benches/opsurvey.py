#!/usr/bin/python3
# ---------------------------------------------------------------------------
# opsurvey.py    true operating points of the bias and its consumers
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import characterise
import opcheck
import pllbench
from characterise import code_pins, pin

# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------
TEMPS   = (-40, 27, 105)
SUPPLY  = {"low": (1.14, 2.375), "high": (1.26, 2.625)}
BAND    = 5
CODE    = 3

# The blocks deck is tried with the node shunt of the characterisation, then
# with gmin stepping first as well. The pll_top deck holds its bias cores and
# pll_div8 as the whole-PLL decks do and has no shunt. A point that no solver
# settles is reported.
SOLVERS = {"blocks": ("rshunt=1e12", "rshunt=1e12 noopiter"), "top": ("noopiter",)}

# passives of the other process end, as the crossing corners take them
SWAPPED = {"wcs": "bcs", "bcs": "wcs", "typ": "typ"}


def blocks_deck(run, state, vctrl, options):
    pd = "{vdd}" if state == "down" else "0"
    return (
        "* operating point survey, blocks at top level, bias %s\n" % state
        + ".include header.spice\n.include cells.spice\n.options %s\n\n" % options
        + "v_vdd   vdd  0 {vdd}\nv_vaux  vaux 0 {vaux}\n\n"
        + "xbias   vdd vaux 0 pd ib_cp ib_cal ib_ea pll_bias\n" + pin("pd", pd)
        + "xcp     vdd 0 up upb dn dnb t0 t1 t2 ib_cp vctrl pll_cp\n"
        + pin("up", "0") + pin("upb", "{vdd}") + pin("dn", "0") + pin("dnb", "{vdd}")
        + code_pins("t", CODE, 3)
        + "xlf     vctrl 0 pll_lf\n"
        + "xcal    vdd 0 ib_cal pre s0 s1 s2 vctrl vset pll_cal\n"
        + pin("pre", "0") + pin("s0", "0") + pin("s1", "0") + pin("s2", "0")
        + "xea     vaux 0 ib_ea vset vring gate pll_ea\n"
        + "xvco    vaux vdd 0 gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco\n"
        + code_pins("b", BAND, 3)
        + "xbuf    vdd 0 ph0 clk_loc clk_out pll_outbuf\n"
        + "c_out   clk_out 0 0.5p\n\n"
        + ".ic v(vctrl)=%.5f v(xlf.vz)=%.5f\n" % (vctrl, vctrl))


def top_holds(run, state):
    """.ic lines of pll_top's bias cores (live bias only) and pll_div8, for the operating point."""
    text = characterise.monitor_hold(run, "xdut.xdiv8")
    if state == "live":
        text = characterise.core_hold(characterise.bias_cores(run), "xdut.xbias") + text
    return text


def top_deck(run, state, vctrl, options):
    pd = "{vdd}" if state == "down" else "0"
    return (
        "* operating point survey, pll_top, bias %s\n" % state
        + ".include header.spice\n.include cells.spice\n.include $ROOT/cells/pll_top.sp\n"
        + ".options %s\n\n" % options
        + "v_vdd   vdd  0 {vdd}\nv_vaux  vaux 0 {vaux}\n\n"
        + "xdut    vdd vaux 0 ref pd hold pre s0 s1 s2 b0 b1 b2 t0 t1 t2\n"
        + "+       m0 m1 m2 a0 a1 rst clk_out mon8 pll_top\n"
        + "c_out   clk_out 0 0.5p\nc_mon8  mon8 0 10f\n"
        + pin("ref", "0") + pin("pd", pd) + pin("pre", "0") + pin("hold", "{vdd}")
        + pin("s0", "0") + pin("s1", "0") + pin("s2", "0") + pin("rst", "{vdd}")
        + code_pins("b", BAND, 3) + code_pins("t", CODE, 3)
        + code_pins("m", 4, 3) + code_pins("a", 0, 2) + "\n"
        + ".ic v(xdut.vctrl)=%.5f v(xdut.xlf.vz)=%.5f\n" % (vctrl, vctrl)
        + "* bias cores and pll_div8 held, as the whole-PLL decks hold them\n"
        + top_holds(run, state))


DECKS = {"blocks": (blocks_deck, opcheck.Probe()), "top": (top_deck, opcheck.Probe(top="xdut"))}


def survey_point(folder, corner, temp, supply, kind, state, swap_rc=False):
    setting = dict(pllbench.CORNERS[corner])
    setting["vdd"], setting["vaux"] = SUPPLY[supply]
    name = "%s_%g_%s" % (corner, temp, supply)
    if swap_rc:
        setting["rc"] = SWAPPED[setting["rc"]]
        name += "_" + setting["rc"]
    os.makedirs(os.path.join(folder, name), exist_ok=True)
    header = os.path.join(folder, name, "corner.spice")
    with open(header, "w") as f:
        f.write(pllbench.corner_header(name, setting, temp))
    run = pllbench.Run(os.path.join(folder, name), header=header)
    make, probe = DECKS[kind]
    vctrl = setting["vdd"] / 2
    result = dict(corner=corner, temp=temp, supply=supply, kind=kind, state=state,
                  values=None, solver="none")
    for number, options in enumerate(SOLVERS[kind]):
        deck = "%s_%s_%d.sp" % (kind, state, number)
        try:
            run.deck(deck, make(run, state, vctrl, options) + "\n.control\ntran 1p 10p\n"
                     + probe.lines("tran") + ".endc\n.end\n")
            result["values"] = probe.values(run.ngspice(deck), "%s %s" % (name, deck))
        except SystemExit:
            continue
        result["solver"] = options
        break
    return result


def figure_of(values, key, rail):
    return values[rail] - values[key] if rail else values[key]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="operating points of pll_bias and its consumers")
    parser.add_argument("--corners", nargs="+", default=sorted(pllbench.CORNERS))
    parser.add_argument("--temps", nargs="+", type=float, default=TEMPS)
    parser.add_argument("--kinds", nargs="+", default=sorted(DECKS), choices=sorted(DECKS))
    parser.add_argument("--states", nargs="+", default=opcheck.STATES, choices=opcheck.STATES)
    parser.add_argument("--swap-rc", action="store_true", help="resistors and capacitors of the other end")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=os.path.join(pllbench.ROOT, "build", "runs", "opsurvey"))
    args = parser.parse_args(arguments)

    points = [(corner, temp, supply, kind, state) for corner in args.corners for temp in args.temps
              for supply in SUPPLY for kind in args.kinds for state in args.states]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda point: survey_point(args.out, *point, args.swap_rc), points))

    keys = [key for key, _, _, _ in opcheck.CHECKS] + ["control"]
    print("%-6s %5s %-5s %-7s %-5s " % ("corner", "temp", "vdd", "deck", "bias")
          + " ".join("%8s" % key for key in keys) + "  solver")
    for result in results:
        values = result["values"]
        head = "%-6s %5g %-5s %-7s %-5s " % (result["corner"], result["temp"], result["supply"],
                                             result["kind"], result["state"])
        if values is None:
            print(head + "no operating point")
            continue
        row = [figure_of(values, key, rail) for key, rail, _, _ in opcheck.CHECKS]
        row.append(values[DECKS[result["kind"]][1].control] - SUPPLY[result["supply"]][0] / 2)
        print(head + " ".join("%8.4f" % value for value in row) + "  " + result["solver"])
    for state in args.states:
        for key, rail, live, down in opcheck.CHECKS:
            seen = [figure_of(r["values"], key, rail) for r in results
                    if r["state"] == state and r["values"]]
            if seen:
                print("%s %s: %.4f to %.4f V" % (state, key, min(seen), max(seen)))
    print("cpu_minutes = %.2f" % pllbench.cpu_minutes())


if __name__ == "__main__":
    main()
