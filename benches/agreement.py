#!/usr/bin/python3
# ---------------------------------------------------------------------------
# agreement.py    model against transistors over N and corner
# ---------------------------------------------------------------------------
import argparse
import contextlib
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import loop
import pllbench

ROOT      = pllbench.ROOT
EXTRACTED = os.path.join(ROOT, "build", "extracted", "pll_vco.spice")
DIVIDES = [12, 13, 14, 15, 16]
CORNERS = ["tt", "ss", "ff"]
FIGURES = ["model_error_pct", "model_worst_cycle", "lock_cycles", "band", "code",
           "kvco_ghz_v", "gain_vctrl_v", "curve_bands", "final_error_ps", "cpu_minutes"]


# ---------------------------------------------------------------------------
# One case
# ---------------------------------------------------------------------------
def run_case(folder, n, corner, extracted):
    """The loop bench at one N and corner in its own folder; its figures, or None."""
    os.makedirs(folder, exist_ok=True)
    log = os.path.join(folder, "loop.log")
    sys.argv = ["loop.py", "--corner", corner, "--n", str(n), "--out", folder,
                "--cells", extracted]
    status = 0
    with open(log, "w") as out, contextlib.redirect_stdout(out), contextlib.redirect_stderr(out):
        try:
            loop.main()
        except SystemExit as stop:
            status = stop.code if isinstance(stop.code, int) else 1
    found = pllbench.figures(open(log).read())
    missing = [name for name in FIGURES if name not in found]
    if status or missing:
        return None
    return found


def model_bench(folder, corner, extracted):
    """The model bench at one corner, with the cells and header that sign-off would give it."""
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "corner.spice")
    netlist = os.path.join(folder, "cells.source.spice")
    with open(header, "w") as f:
        f.write(pllbench.header_text(corner))
    with open(netlist, "w") as f:
        f.write(loop.build_cells([extracted], set()))
    os.environ.update(SIGNOFF_DIR=folder, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist,
                      SIGNOFF_CORNER=corner)
    sys.argv = ["model.py", "--corner", corner]
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import model
    model.main()


def commit():
    result = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        pllbench.fail("no commit: %s" % result.stderr.strip())
    dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + ("-dirty" if dirty else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--n", type=int, nargs="+", default=DIVIDES)
    parser.add_argument("--corner", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "agreement"))
    parser.add_argument("--processes", type=int, default=2)
    parser.add_argument("--extracted", default=EXTRACTED, metavar="NETLIST")
    parser.add_argument("--model-bench", action="store_true",
                        help="run the model bench at the first corner instead of the cases")
    args = parser.parse_args()

    if not os.path.exists(args.extracted):
        pllbench.fail("%s is missing: run signoff extract signoff/pll_vco.toml pll_vco" % args.extracted)

    for n in args.n:
        loop.divider_program(n)
    pllbench.limit_ngspice(args.processes)
    if args.model_bench:
        model_bench(os.path.join(args.out, "model-" + args.corner[0]), args.corner[0], args.extracted)
        return
    revision = commit()
    table = os.path.join(args.out, "agreement.txt")
    os.makedirs(args.out, exist_ok=True)

    # cases, one folder each, a table row as each ends
    failed = []
    for corner in args.corner:
        for n in args.n:
            case = "n%d-%s" % (n, corner)
            found = run_case(os.path.join(args.out, case), n, corner, args.extracted)
            if found is None:
                failed.append(case)
                row = "%-9s %-14s did not run (see %s/loop.log)" % (case, revision, case)
            else:
                missing = [name for name in FIGURES if name not in found]
                if missing:
                    pllbench.fail("%s printed no %s" % (case, ", ".join(missing)))
                row = "%-9s %-14s " % (case, revision) + " ".join(
                    "%s=%g" % (name, found[name]) for name in FIGURES)
            print(row, flush=True)
            with open(table, "a") as f:
                f.write(row + "\n")

    print("cases_run = %d" % (len(args.n) * len(args.corner) - len(failed)))
    print("cases_failed = %d" % len(failed))
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
