#!/usr/bin/python3
# ---------------------------------------------------------------------------
# model.py    edge-jitter floor of PFD, pump and divider
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import pllbench

FREF = 50e6
N_FLOOR = 16

# jitter decks and the figure each must print, in femtoseconds
SOURCES = [
    ("pfd_jitter.sp", ["sigma_pfd_fs", "sigma_cp_fs"]),
    ("div_jitter.sp", ["sigma_div_fs"]),
]


def with_run_cells(text):
    """Point the block deck at the run's cells instead of cells/."""
    return re.sub(r"^\.include\s+\$ROOT/cells/pll_\w+\.sp\s*$", "", text, flags=re.M) \
        .replace(".include header.spice", ".include header.spice\n.include cells.spice", 1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    args = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        run = pllbench.Run(os.environ["SIGNOFF_DIR"], header=os.environ["SIGNOFF_HEADER"],
                           netlist=os.environ["SIGNOFF_NETLIST"])
    else:
        run = pllbench.Run(os.path.join(pllbench.ROOT, "build", "runs", "model-" + args.corner),
                           args.corner)

    # edge jitter per source
    sigmas = []
    for deck, names in SOURCES:
        text = open(os.path.join(pllbench.ROOT, "benches", "blocks", deck)).read()
        found = run.ngspice(os.path.basename(run.deck(deck, with_run_cells(text))))
        for name in names:
            if name not in found:
                pllbench.fail("%s printed no %s" % (deck, name))
            print("%s = %.1f" % (name, found[name]))
            sigmas += ["--sigma", "%.6e" % (found[name] * 1e-15)]

    # floor, summed in power
    floor = pllbench.pllmeas("l1hz", "--n", N_FLOOR, "--fref", FREF, *sigmas)
    for key in ("sigma_fs", "l1hz_dbc", "floor_predicted_dbc"):
        if key not in floor:
            pllbench.fail("pllmeas l1hz printed no %s" % key)
        print("%s = %.2f" % (key, floor[key]))


main()
