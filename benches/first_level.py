#!/usr/bin/python3
# ---------------------------------------------------------------------------
# first_level.py    ring points against the first level's length
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import characterise
import crossings
import pllbench

RUNS  = os.path.join(pllbench.ROOT, "build", "runs")
SLOTS = 2


def case_run(tag, name, corner, temp, netlist):
    return pllbench.Run(os.path.join(RUNS, "first_level-" + tag, name), corner, temp, netlist=netlist)


def points(run, first, band):
    """The five tap points of one band, its first level ending at first."""
    levels = characterise.taps(run)
    bound = characterise.RING_FMAX if band >= 6 else characterise.SCAN_FMAX
    return characterise.ring_points(run, band, bound, levels, first)


def regulator(run, first):
    """Settling of vring after the characterisation's vset step, taken at first."""
    return characterise.regulator(run, characterise.taps(run)["vmid"], first)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--first", default="16,40,100", help="first levels in ns")
    parser.add_argument("--bands", default="0")
    parser.add_argument("--regulator", action="store_true", help="the regulator step instead")
    parser.add_argument("--extracted", default=crossings.EXTRACTED, help="pll_vco from signoff extract")
    args = parser.parse_args()

    firsts = [float(value) * 1e-9 for value in args.first.split(",")]
    bands = [int(value) for value in args.bands.split(",")]
    if not firsts or min(firsts) <= 0 or not set(bands) <= set(characterise.BANDS):
        pllbench.fail("--first must hold lengths above 0 ns and --bands bands 0 to 7")
    tag = "%s_%g" % (args.corner, args.temp)
    netlist = os.path.join(RUNS, "first_level-" + tag, "cells.source.spice")
    os.makedirs(os.path.dirname(netlist), exist_ok=True)
    with open(netlist, "w") as f:
        f.write(crossings.cells_netlist(args.extracted))

    def run_of(name):
        return case_run(tag, name, args.corner, args.temp, netlist)

    # one regulator deck a length
    if args.regulator:
        with concurrent.futures.ThreadPoolExecutor(max_workers=SLOTS) as pool:
            found = list(pool.map(lambda first: regulator(run_of("f%g_regulator" % (first * 1e9)),
                                                          first), firsts))
        print("# %s, %g C, regulator step of %.0f mV in band %d"
              % (args.corner, args.temp, characterise.REGULATOR_STEP * 1e3, characterise.REGULATOR_BAND))
        for first, step in zip(firsts, found):
            print("first %3.0f ns  rise %.3f mV  settled within 5%% after %.2f ns"
                  % (first * 1e9, step["rise_v"] * 1e3, step["settle_s"] * 1e9))
        return

    # one ring deck a length and band
    cases = [(first, band) for band in bands for first in firsts]
    with concurrent.futures.ThreadPoolExecutor(max_workers=SLOTS) as pool:
        found = list(pool.map(lambda case: points(run_of("f%g_b%d" % (case[0] * 1e9, case[1])), *case),
                              cases))

    print("# %s, %g C, vset (V) and frequency (MHz) at vacc_lo, vtrim_lo, vmid, vtrim_hi, vacc_hi"
          % (args.corner, args.temp))
    for (first, band), rows in zip(cases, found):
        print("first %3.0f ns  band %d  " % (first * 1e9, band)
              + "  ".join("%.5f %.3f" % (vset, freq / 1e6) for vset, freq in rows))


if __name__ == "__main__":
    main()
