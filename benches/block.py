#!/usr/bin/python3
# ---------------------------------------------------------------------------
# block.py    one block bench under sign-off
# ---------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import characterise
import opcheck
import pllbench

# ---------------------------------------------------------------------------
# Operating point of each deck
# ---------------------------------------------------------------------------
# A deck with its cores held takes their gates from pll_bias alone at the same
# corner, since vring_max at ss, -40 C, 1.14 V otherwise failed every gmin and
# source step (bias and calibration notes, section 10).
#
# deck         probe                                              bias    preset (V)                cores held
OPERATING = {
    "ea_off":    (opcheck.Probe(control="vset", ib_ea="ib"),      "down", lambda run: run.vdd / 2,  False),
    "vring_max": (opcheck.Probe(control="vctrl"),                 "live", lambda run: run.vdd,      True),
}

parser = argparse.ArgumentParser()
parser.add_argument("name", help="deck benches/blocks/NAME.sp")
parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
args = parser.parse_args()

run = pllbench.signoff_run(os.path.join(pllbench.ROOT, "build", "runs", "block-%s-%s"
                                        % (args.name, args.corner)), args.corner)
deck = pllbench.block_deck(args.name)
if args.name in OPERATING:
    probe, state, preset, held = OPERATING[args.name]
    deck = opcheck.with_lines(deck, probe)
    if held:
        deck = characterise.with_core_hold(deck, characterise.bias_cores(run))
found = run.ngspice(os.path.basename(run.deck(args.name + ".sp", deck)))
measured = found
if args.name in OPERATING:
    probe.check(found, preset(run), state, source=args.name)
    measured = set(found) - set(probe.figures())
if not measured:
    pllbench.fail("%s printed no figure" % args.name)

for key, value in found.items():
    print("%s = %.6g" % (key, value))
print("cpu_minutes = %.2f" % pllbench.cpu_minutes())
