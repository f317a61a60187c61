#!/usr/bin/python3
# ---------------------------------------------------------------------------
# power.py    supply power of the locked PLL at N = 16
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import characterise
import loop
import pllbench
import supply

N_DIV          = 16
AVERAGE_CYCLES = 20
EXTRA_CYCLES   = 4


# ---------------------------------------------------------------------------
# Trim code from the trim taps
# ---------------------------------------------------------------------------
def trim_code(points, levels, divide):
    """The logic's trim code from the band's frequencies at vtrim_lo and vtrim_hi."""
    difference = tap_frequency(points, levels["vtrim_hi"]) - tap_frequency(points, levels["vtrim_lo"])
    gain_hz = supply.gain_counts() * supply.MON_DIVIDE * loop.FREF / supply.TRIM_WINDOW
    found = pllbench.pllmeas("trim", "--dfreq", difference, "--n", divide, "--g", gain_hz)
    if "code" not in found:
        pllbench.fail("pllmeas trim printed no code")
    return int(found["code"])


def tap_frequency(points, vset):
    """Frequency of the curve point taken at a tap level, within 1 mV of it."""
    near = min(points, key=lambda point: abs(point[0] - vset))
    if abs(near[0] - vset) > 1e-3:
        pllbench.fail("the curve has no point within 1 mV of %.4f V" % vset)
    return near[1]


def lock_vset(points, target):
    """vset at target on the line through the two points about it, and its slope."""
    pairs = list(zip(points, points[1:]))
    (v0, f0), (v1, f1) = next(((a, b) for a, b in pairs if a[1] <= target <= b[1]),
                              pairs[0] if target < points[0][1] else pairs[-1])
    kvco = (f1 - f0) / (v1 - v0)
    return v0 + (target - f0) / kvco, kvco


# ---------------------------------------------------------------------------
# Locked point
# ---------------------------------------------------------------------------
def lock_setup(run, corner):
    """Band, code and preset from the shared scan and the searched band's curve, then the divider edges."""
    target = N_DIV * loop.FREF
    levels = characterise.taps(run)
    scanned = characterise.scan(run, levels)
    for band, (_, freq) in sorted(scanned.items()):
        print("# band %d at vmid %.1f MHz" % (band, freq / 1e6))
    band = characterise.search(run, corner, levels, scanned, N_DIV)
    points = characterise.band_curve(run, band, levels, characterise.curve_bound(scanned, band))

    code = trim_code(points, levels, N_DIV)
    vctrl, kvco = lock_vset(points, target)
    if not math.isfinite(vctrl) or kvco <= 0:
        pllbench.fail("band %d gives no lock point at %.0f MHz" % (band, target / 1e6))
    print("# band %d, code %d, vset %.4f V, Kvco %.3f GHz/V" % (band, code, vctrl, kvco / 1e9))

    setup = dict(n=N_DIV, vdd=run.vdd, band=band, code=code, vctrl=vctrl, kvco=kvco,
                 holds=loop.operating_holds(run), opcheck=True)

    # open loop, preset refined once
    f_open, edges = loop.open_loop(run, setup, "open")
    if abs(f_open / target - 1) > loop.PRESET_TOL:
        setup["vctrl"] = setup["vctrl"] + (target - f_open) / kvco
        f_open, edges = loop.open_loop(run, setup, "open2")
    later = [t for t in edges if t > loop.HOLD_CYCLES / loop.FREF + 6e-9]
    if not later:
        pllbench.fail("no divider edge after the hold in the open-loop run")
    return setup, later[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    args = parser.parse_args()

    run = loop.run_folder("power", [], set(), args.corner)
    setup, first_ref = lock_setup(run, os.environ.get("SIGNOFF_CORNER", args.corner))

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
    found = loop.check_bias(run.ngspice("power.sp"), setup, "power.sp")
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
