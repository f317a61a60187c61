#!/usr/bin/python3
# ---------------------------------------------------------------------------
# model.py    edge-jitter floor of PFD, pump and divider
# ---------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import pllbench

FREF = 50e6
N_FLOOR = 16

# jitter decks and the figure each must print, in femtoseconds
SOURCES = [
    ("pfd_jitter", ["sigma_pfd_fs", "sigma_cp_fs"]),
    ("div_jitter", ["sigma_div_fs"]),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    args = parser.parse_args()

    run = pllbench.signoff_run(os.path.join(pllbench.ROOT, "build", "runs", "model-" + args.corner),
                               args.corner)

    # edge jitter per source
    sigmas = []
    for deck, names in SOURCES:
        found = run.ngspice(os.path.basename(run.deck(deck + ".sp", pllbench.block_deck(deck))))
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


if __name__ == "__main__":
    main()
