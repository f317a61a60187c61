#!/usr/bin/python3
# ---------------------------------------------------------------------------
# power.py    supply power of the locked PLL at N = 16
# ---------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import loop
import pllbench

AVERAGE_CYCLES = 20
EXTRA_CYCLES = 4


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    args = parser.parse_args()

    run = loop.run_folder("power", [], set(), args.corner)

    # band, code and preset, as the loop bench finds them
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    setup, first_ref = loop.lock_setup(run, corner=corner)

    # locked run, reference on the divider edges
    ref_delay = loop.reference_delay(first_ref)
    start = first_ref + EXTRA_CYCLES / loop.FREF
    stop = start + AVERAGE_CYCLES / loop.FREF
    deck = loop.loop_deck(setup, stop, first_ref - 5e-9, ref_delay, "power.txt",
                          ["v(ref)", "v(xdut.div)", "i(v_vdd)", "i(v_vaux)"])
    measures = ("meas tran i_vdd avg i(v_vdd) from=%.6g to=%.6g\n"
                "meas tran i_vaux avg i(v_vaux) from=%.6g to=%.6g\n" % (start, stop, start, stop))
    deck = deck.replace("set wr_singlescale", measures + "set wr_singlescale", 1)
    run.deck("power.sp", deck)
    found = run.ngspice("power.sp")
    for name in ("i_vdd", "i_vaux"):
        if name not in found:
            pllbench.fail("power run measured no %s" % name)

    # locked throughout the window
    phase = loop.measure("phase", os.path.join(run.folder, "power.txt"), "v(ref)", "v(xdut.div)",
                         "--vth", run.vdd / 2, "--from", first_ref - 2e-9, "--tol", loop.LOCK_TOL)
    if phase["lock_cycles"] < AVERAGE_CYCLES:
        pllbench.fail("the loop held lock for only %d cycles in the power run" % phase["lock_cycles"])

    vdd_mw = -found["i_vdd"] * run.vdd * 1e3
    vaux_mw = -found["i_vaux"] * run.vaux * 1e3
    print("band = %d" % setup["band"])
    print("code = %d" % setup["code"])
    print("lock_cycles = %d" % phase["lock_cycles"])
    print("vdd_mw = %.3f" % vdd_mw)
    print("vaux_mw = %.3f" % vaux_mw)
    print("total_mw = %.3f" % (vdd_mw + vaux_mw))
    print("cpu_minutes = %.2f" % pllbench.cpu_minutes())


if __name__ == "__main__":
    main()
