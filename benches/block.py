#!/usr/bin/python3
# ---------------------------------------------------------------------------
# block.py    one block bench under sign-off
# ---------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import pllbench

parser = argparse.ArgumentParser()
parser.add_argument("name", help="deck benches/blocks/NAME.sp")
parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
args = parser.parse_args()

run = pllbench.signoff_run(os.path.join(pllbench.ROOT, "build", "runs", "block-%s-%s"
                                        % (args.name, args.corner)), args.corner)
found = run.ngspice(os.path.basename(run.deck(args.name + ".sp", pllbench.block_deck(args.name))))
if not found:
    pllbench.fail("%s printed no figure" % args.name)
for key, value in found.items():
    print("%s = %.6g" % (key, value))
print("cpu_minutes = %.2f" % pllbench.cpu_minutes())
