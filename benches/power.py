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
SCAN_FMAX      = 1.25 * N_DIV * loop.FREF    # 50 steps a cycle up to 1 GHz
TRIM_BOUND     = 1.3                          # vtrim_hi against vmid, Kvco up to 2.8 GHz/V
TRIM_TAPS      = ["vtrim_lo", "vmid", "vtrim_hi"]


# ---------------------------------------------------------------------------
# Band scan at vmid
# ---------------------------------------------------------------------------
def scan_deck(run, step, levels, first):
    """Every band in one transient, vctrl at vmid, the bank stepped up at each segment end."""
    bands = list(characterise.BANDS)
    stop = characterise.segment_end(len(bands) - 1, first)
    pins = ""
    for bit in range(3):
        points = [(0.0, characterise.level(bands[0] >> bit & 1))]
        for k in range(1, len(bands)):
            start = characterise.segment_end(k - 1, first)
            points += [(start, points[-1][1]),
                       (start + 50e-12, characterise.level(bands[k] >> bit & 1))]
        pins += characterise.pin("b%d" % bit, characterise.pwl(points))
    return (characterise.deck_head("ring frequency at vmid, bands 0 to 7 in one transient")
            + characterise.chain_lines()
            + "* vctrl at vmid through the closed-loop select\n"
            + "v_vc    vctrl 0 %.5f\n\n" % levels["vmid"]
            + "* control pins\n" + characterise.pin("pre", "0") + pins
            + characterise.select_pins("vctrl")
            + "\n.options method=trap noopiter\n"
            + ".control\nsave v(clk_out) v(vset)\n"
            + "tran %.4g %.6g 0 %.4g\n" % (step, stop, step)
            + "set wr_singlescale\nset wr_vecnames\nwrdata scan.txt v(clk_out) v(vset)\n"
            + ".endc\n.end\n")


def scan_bands(run, levels, first):
    """Frequency of every band at vmid, from a slow band to a fast one."""
    characterise.write_deck(run, "scan.sp", scan_deck(run, 1.0 / (characterise.STEPS_CYCLE * SCAN_FMAX),
                                                      levels, first))
    run.ngspice("scan.sp")
    points = characterise.segment_points(run, os.path.join(run.folder, "scan.txt"),
                                         len(characterise.BANDS), first, "band")
    freqs = [f for _, f in points]
    if any(f1 <= f0 for f0, f1 in zip(freqs, freqs[1:])):
        pllbench.fail("the band scan at vmid does not rise with the band: %s"
                      % ", ".join("%.0f" % (f / 1e6) for f in freqs))
    return freqs


def pick_band(freqs, target):
    """The highest band at or below target at vmid, or the one above it if that is nearer.

    The calibration's search ends on this pair, and counts of 16 cycles
    then take the one whose count is nearer 2N.
    """
    below = [band for band, f in enumerate(freqs) if f <= target]
    low = below[-1] if below else 0
    high = min(low + 1, len(freqs) - 1)
    band = high if abs(freqs[high] - target) < abs(freqs[low] - target) else low
    if freqs[band] > SCAN_FMAX:
        pllbench.fail("band %d runs at %.0f MHz at vmid, above the scan's time step"
                      % (band, freqs[band] / 1e6))
    return band


# ---------------------------------------------------------------------------
# Trim code from the trim taps
# ---------------------------------------------------------------------------
def trim_code(points, divide):
    """The logic's trim code from the frequencies at vtrim_lo and vtrim_hi."""
    difference = points[-1][1] - points[0][1]
    gain_hz = supply.gain_counts() * supply.MON_DIVIDE * loop.FREF / supply.TRIM_WINDOW
    found = pllbench.pllmeas("trim", "--dfreq", difference, "--n", divide, "--g", gain_hz)
    if "code" not in found:
        pllbench.fail("pllmeas trim printed no code")
    return int(found["code"])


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
def lock_setup(run):
    """Band, code and preset from the bench's own ring runs, then the divider edges open-loop."""
    target = N_DIV * loop.FREF
    first = characterise.first_level(run)
    levels = characterise.taps(run)
    freqs = scan_bands(run, levels, first)
    for band, freq in enumerate(freqs):
        print("# band %d at vmid %.1f MHz" % (band, freq / 1e6))
    band = pick_band(freqs, target)

    points = characterise.ring_band(run, band, TRIM_BOUND * freqs[band], levels, first,
                                    taps=TRIM_TAPS, name="trim_b%d" % band)
    code = trim_code(points, N_DIV)
    vctrl, kvco = lock_vset(points, target)
    if not math.isfinite(vctrl) or kvco <= 0:
        pllbench.fail("band %d gives no lock point at %.0f MHz" % (band, target / 1e6))
    print("# band %d, code %d, vset %.4f V, Kvco %.3f GHz/V" % (band, code, vctrl, kvco / 1e9))

    setup = dict(n=N_DIV, vdd=run.vdd, band=band, code=code, vctrl=vctrl, kvco=kvco,
                 counter_ic=True)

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
    setup, first_ref = lock_setup(run)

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
