#!/usr/bin/python3
# ---------------------------------------------------------------------------
# supply.py    supply-ripple jitter of the PLL held at 700 MHz
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import characterise
import opcheck
import pllbench

ROOT = pllbench.ROOT

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
FREF           = 50e6
N_DIV          = 14
TARGET_HZ      = N_DIV * FREF
RIPPLE_PEAK    = 12e-3
RIPPLE_HZ      = 20e6
RIPPLE_PERIODS = 10
MAX_STEP       = 7e-12        # 204 steps a cycle at 700 MHz
SETTLE         = 120e-9       # ring start, then three time constants of the buffer's filtered rail
FREQ_TOL       = 0.01         # lock point against 700 MHz
CLK_LOAD       = 0.5e-12
BIAS           = opcheck.Probe()

# trim code from the loop gain at the lock point
TRIM_STEP      = 1.25
TRIM_WINDOW    = 128          # reference cycles of each trim count
MON_DIVIDE     = 8
RTL_TOP        = os.path.join(ROOT, "rtl", "pll_ctrl.sv")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------------------
# Band and lock point
# ---------------------------------------------------------------------------
def nearest_band(frequencies, target):
    """Band whose frequency at vmid is nearest target, the lower one on a tie, as pll_ctrl picks."""
    if len(frequencies) != 8 or not all(f > 0 for f in frequencies):
        pllbench.fail("the band scan gave %d frequencies, not eight positive ones" % len(frequencies))
    return min(range(8), key=lambda band: (abs(frequencies[band] - target), band))


def quadratic(points, v):
    """Lagrange quadratic through three (vset, frequency) points."""
    (x0, y0), (x1, y1), (x2, y2) = points
    return (y0 * (v - x1) * (v - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (v - x0) * (v - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (v - x0) * (v - x1) / ((x2 - x0) * (x2 - x1)))


def nearest_three(points, value, column):
    """The three neighbouring points centred on the one nearest value in column (0 vset, 1 frequency)."""
    points = sorted(points)
    if len(points) < 3:
        pllbench.fail("a band curve needs three points or more, not %d" % len(points))
    centre = min(range(len(points)), key=lambda k: abs(points[k][column] - value))
    first = min(max(centre - 1, 0), len(points) - 3)
    return points[first:first + 3]


def frequency_at(points, vset):
    """Frequency on the quadratic through the three curve points about vset."""
    points = sorted(points)
    if not points[0][0] - 1e-3 <= vset <= points[-1][0] + 1e-3:
        pllbench.fail("%.4f V lies outside the curve (%.4f to %.4f V)" % (vset, points[0][0], points[-1][0]))
    return quadratic(nearest_three(points, vset, 0), vset)


def lock_point(points, target):
    """vset of target on the quadratic through the three curve points about it, and the local slope."""
    points = sorted(points)
    if any(f1 <= f0 or v1 <= v0 for (v0, f0), (v1, f1) in zip(points, points[1:])):
        pllbench.fail("the band's frequency does not rise with vset: %s" % points)
    if not points[0][1] <= target <= points[-1][1]:
        return None
    three = nearest_three(points, target, 1)
    low, high = three[0][0], three[-1][0]
    if not quadratic(three, low) <= target <= quadratic(three, high):
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        if quadratic(three, middle) < target:
            low = middle
        else:
            high = middle
    vset = 0.5 * (low + high)
    slope = (quadratic(three, vset + 1e-3) - quadratic(three, vset - 1e-3)) / 2e-3
    if slope <= 0:
        pllbench.fail("Kvco at %.4f V is not positive" % vset)
    return vset, slope


def scaled_to_scan(points, vmid, f_vmid):
    """The curve scaled so that it gives the scan's frequency at vmid.

    A curve reads vmid 12 ns after a ramp, 0.3 to 0.5% below the scan, which
    holds vset for the whole run, and the held PLL at tt then ran at 703.2
    MHz instead of 700.
    """
    if not f_vmid > 0:
        pllbench.fail("the scan gave %g Hz at vmid" % f_vmid)
    scale = f_vmid / frequency_at(points, vmid)
    if abs(scale - 1) > 0.02:
        pllbench.fail("the curve reads %.2f%% off the scan at vmid" % ((1 / scale - 1) * 100))
    return [(vset, freq * scale) for vset, freq in points], scale


def find_lock(run, levels):
    """Band nearest 700 MHz at vmid, vset of 700 MHz inside it, Kvco there and the band's curve."""
    scanned = characterise.scan(run, levels)
    frequencies = [scanned[band][1] for band in range(8)]
    print("# bands at vmid (MHz): %s" % " ".join("%.1f" % (f / 1e6) for f in frequencies))
    band = nearest_band(frequencies, TARGET_HZ)
    tried = []
    while band not in tried and 0 <= band <= 7:
        tried.append(band)
        measured = characterise.band_curve(run, band, levels, characterise.curve_bound(scanned, band))
        points, scale = scaled_to_scan(measured, levels["vmid"], scanned[band][1])
        print("# band %d curve, scaled by %.5f to the scan: %s"
              % (band, scale, ", ".join("%.4f V %.1f MHz" % (v, f / 1e6) for v, f in points)))
        found = lock_point(points, TARGET_HZ)
        if found:
            return band, found[0], found[1], points
        band += 1 if points[-1][1] < TARGET_HZ else -1
    pllbench.fail("no band holds %.0f MHz between vacc_lo and vacc_hi (tried %s)"
                  % (TARGET_HZ / 1e6, ", ".join(map(str, tried))))


# ---------------------------------------------------------------------------
# Trim code
# ---------------------------------------------------------------------------
def gain_counts(path=RTL_TOP):
    """Reset value of the trim constant G in counts of one trim window (UQ8.8).

    It is read from pll_ctrl, whose parameter sets the register block's.
    """
    if not os.path.exists(path):
        pllbench.fail("%s is missing" % path)
    with open(path) as f:
        found = re.findall(r"\bGAIN_DEFAULT\s*=\s*16'd(\d+)\b", f.read())
    if len(found) != 1:
        pllbench.fail("%s gives no single GAIN_DEFAULT" % path)
    return int(found[0]) / 256.0


def trim_target(unit_current, trim_span, gain, divide, fref=FREF):
    """Loop gain (A Hz/V) that the trim aims at, as the sequencer's count comparison sets it.

    The sequencer picks the code whose 1.25^code x dcount is nearest G x N,
    dcount being the mon8 count difference between the trim taps over 128
    cycles, Kvco x span x 128 / (8 fref). It takes the pump as unit x
    1.25^code, so the product pump current x Kvco that it aims at is
    unit x G x N x 8 fref / (128 x span).
    """
    if not (unit_current > 0 and trim_span > 0 and gain > 0 and divide > 0):
        pllbench.fail("the trim target needs a positive unit current, trim span, G and N")
    return unit_current * gain * divide * MON_DIVIDE * fref / (TRIM_WINDOW * trim_span)


def nearest_code(currents, kvco, target):
    """(code, ratio) of the code whose current x kvco is nearest target in log, the lower on a tie."""
    if sorted(currents) != list(range(8)):
        pllbench.fail("the pump gave currents for codes %s, not 0 to 7" % sorted(currents))
    if not (kvco > 0 and target > 0) or min(currents.values()) <= 0:
        pllbench.fail("the loop gain needs positive currents, Kvco and target")
    code = min(range(8), key=lambda c: (abs(math.log(currents[c] * kvco / target)), c))
    return code, currents[code] * kvco / target


def logic_code(count_difference, gain, divide):
    """The sequencer's own code from its trim count difference: thresholds 1.25^(k + 0.5)."""
    if not count_difference > 0:
        pllbench.fail("the trim taps gave a count difference of %.4g" % count_difference)
    return sum(1 for k in range(7) if count_difference * TRIM_STEP ** (k + 0.5) < gain * divide)


def trim_code(run, levels, points, vlock, kvco):
    """Trim code at the lock point, from the pump's DC currents and the trim taps of this run.

    Returns the code, the ratio of its loop gain to the target, the code that
    the sequencer's count comparison gives on the band's curve, and the
    currents.
    """
    records = characterise.pump(run)
    currents = {code: characterise.pump_at(records, code, vlock) for code in characterise.CODES}
    span = levels["vtrim_hi"] - levels["vtrim_lo"]
    gain = gain_counts()
    code, ratio = nearest_code(currents, kvco,
                               trim_target(currents[0], span, gain, N_DIV))
    difference = ((frequency_at(points, levels["vtrim_hi"]) - frequency_at(points, levels["vtrim_lo"]))
                  * TRIM_WINDOW / (MON_DIVIDE * FREF))
    return code, ratio, logic_code(difference, gain, N_DIV), currents


# ---------------------------------------------------------------------------
# Rippled PLL, pump held off
# ---------------------------------------------------------------------------
def chain_operating_point(run):
    """Operating point of the open chain in band 4 at vmid, whose vring and vset plate_levels reads."""
    text = (characterise.deck_head("regulator and ring chain, band 4 at vmid, operating point")
            + characterise.chain_lines()
            + "* filter side of pll_cal held at vmid\n"
            + "v_vc    vc_src 0 %.4f\nr_vc    vc_src vctrl 1k\n\n" % (run.vdd / 2)
            + "* control pins\n" + characterise.pin("pre", "0") + characterise.select_pins("vmid")
            + characterise.code_pins("b", 4, 3) + "\n" + characterise.NO_DIRECT
            + ".control\nop\n" + BIAS.lines("op") + "print vring vset\n.endc\n.end\n")
    characterise.write_deck(run, "chain_op.sp", text)
    BIAS.check(run.ngspice("chain_op.sp"), run.vdd / 2, source="chain_op.sp")


def plate_levels(run, band, vlock):
    """.ic line for the bottom plates of the band capacitors whose switches are off.

    From the operating point an off plate sits near 0 V, and the ring then
    charges it through its switch's drain junction for microseconds, so the
    frequency creeps by about 0.03% over the window at ss. In lock the plate
    swings from just below 0 V to about 0.94 vring. It is started at 0.4 vring,
    its settled level, since the taps rest near 0.45 vring at the operating point.
    """
    log = open(os.path.join(run.folder, "chain_op.log")).read()
    found = {name: float(value) for name, value
             in re.findall(r"^(vring|vset) = ([-+0-9.eE]+)\s*$", log, re.M)}
    if set(found) != {"vring", "vset"}:
        pllbench.fail("the chain's operating point gave no vring or vset")
    level = 0.4 * (vlock + found["vring"] - found["vset"])
    cells = open(os.path.join(run.folder, "cells.spice")).read()
    plates = ["k%d%d" % (node, bit) for bit in range(3) if band >> bit & 1 for node in range(3)]
    missing = [name for name in plates if not re.search(r"\b%s\b" % name, cells)]
    if missing:
        pllbench.fail("pll_vco has no net %s" % ", ".join(missing))
    if not plates:
        return ""
    return ".ic " + " ".join("v(xvco.%s)=%.4f" % (name, level) for name in plates) + "\n"


def window():
    """Start and end of the measured part of the rippled run."""
    return SETTLE, SETTLE + (RIPPLE_PERIODS + 0.2) / RIPPLE_HZ


def supply_deck(band, code, vctrl, plates, cores, monitor, wave, saves, stop):
    return (
        "* vdd ripple of 12 mV at 20 MHz, band %d, code %d, vctrl %.5f V\n" % (band, code, vctrl)
        + ".include header.spice\n.include cells.spice\n\n"
        + "* supplies, ripple on vdd alone\n"
        + "v_vdd   vdd  0 sin({vdd} %g %g 0 0 0)\n" % (RIPPLE_PEAK, RIPPLE_HZ)
        + "v_vaux  vaux 0 {vaux}\n\n"
        + "* bias, phase detector held, pump, filter\n"
        + "xbias   vdd vaux 0 pd ib_cp ib_cal ib_ea pll_bias\n"
        + "xpfd    vdd 0 ref div hold up upb dn dnb pll_pfd\n"
        + "xcp     vdd 0 up upb dn dnb t0 t1 t2 ib_cp vctrl pll_cp\n"
        + "xlf     vctrl 0 pll_lf\n\n"
        + "* calibration, regulator, oscillator, buffer\n"
        + "xcal    vdd 0 ib_cal pre s0 s1 s2 vctrl vset pll_cal\n"
        + "xea     vaux 0 ib_ea vset vring gate pll_ea\n"
        + "xvco    vaux vdd 0 gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco\n"
        + "xbuf    vdd 0 ph0 clk_loc clk_out pll_outbuf\n\n"
        + "* divider load on clk_loc\n"
        + "xpresc  vdd 0 clk_loc 0 mc pout rst_loc pll_presc\n"
        + "xdiv8   vdd 0 clk_loc mon8 pll_div8\n"
        + "c_count pout 0 10f $ clock inputs of the six counter stages\n"
        + "c_out   clk_out 0 %g\n" % CLK_LOAD
        + "c_mon8  mon8 0 10f\n\n"
        + "* wire loads of pll_top\n"
        + "cw_vctrl    vctrl   0 30f $ 150 um, pump to filter and pll_cal\n"
        + "cw_vset     vset    0 10f $ 50 um, pll_cal to pll_ea\n"
        + "cw_gate     gate    0 10f $ 50 um, pll_ea to pass device\n"
        + "cw_vring    vring   0 20f $ 100 um, regulator sense line\n"
        + "cw_clk_loc  clk_loc 0 40f $ 200 um, buffer to both dividers\n"
        + "cw_pout     pout    0 10f $ 50 um, prescaler to counters\n"
        + "cw_mc       mc      0 10f $ 50 um, counters back to prescaler\n"
        + "cw_div      div     0 30f $ 150 um, counters to PFD\n"
        + "cw_ph0      ph0     0 10f $ 50 um, ring tap to buffer\n\n"
        + "* clean reference, 100 ps edges through 100 ohm\n"
        + "v_ref   ref_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)\n"
        + "r_ref   ref_src ref 100\n\n"
        + "* control pins, hold high and the counter output at rest\n"
        + characterise.pin("pd", "0") + characterise.pin("pre", "0")
        + characterise.pin("hold", "{vdd}") + characterise.pin("div", "0")
        + characterise.pin("mc", "0") + characterise.select_pins("vctrl")
        + characterise.code_pins("b", band, 3) + characterise.code_pins("t", code, 3)
        + "\n* filter at the lock point, clock low for the operating point, ring kick\n"
        + ".ic v(vctrl)=%.5f v(xlf.vz)=%.5f v(clk_loc)=0\n" % (vctrl, vctrl)
        + "\n* off band plates at their settled level\n" + plates
        + "i_kick  0 ph0 pulse(0 100u 1n 50p 50p 100p 1)\n\n"
        + "* Both bias cores are held at the gates that pll_bias alone gives, for the\n"
        + "* operating point only, since at ss, -40 C, 1.14 V the gmin steps stopped\n"
        + "* where the cores jump from a half-started state to their live one.\n"
        + characterise.core_hold(cores)
        + "* pll_div8 is held in the state that it keeps with clk_loc low, every stage\n"
        + "* precharged, because its TSPC outputs are otherwise held by leakage alone.\n"
        + monitor + "\n"
        + ".options method=trap\n"
        + ".control\n"
        + "save %s %s\n" % (" ".join(saves), BIAS.saves())
        + "tran %.4g %.6g 0 %.4g\n" % (MAX_STEP, stop, MAX_STEP) + BIAS.lines("tran")
        + "set wr_singlescale\nset wr_vecnames\n"
        + "wrdata %s %s\n" % (wave, " ".join(saves))
        + ".endc\n.end\n")


def tone_mv(path, signal, settle, stop):
    found = pllbench.pllmeas("tone", path, signal, "--freq", RIPPLE_HZ, "--from", settle, "--to", stop)
    if "amplitude" not in found or found.get("periods", 0) < RIPPLE_PERIODS:
        pllbench.fail("pllmeas tone gave no %d-period ripple on %s" % (RIPPLE_PERIODS, signal))
    return found["amplitude"] * 1e3, found["mean"]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    parser.add_argument("--lock-only", action="store_true", help="find the band and lock point, then stop")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    run = pllbench.signoff_run(os.path.join(ROOT, "build", "runs", "supply-" + corner), corner)
    cpu_start = cpu_seconds()

    # band and lock point
    levels = characterise.taps(run)
    band, vlock, kvco, points = find_lock(run, levels)
    print("# lock point: band %d, vset %.4f V, Kvco %.3f GHz/V" % (band, vlock, kvco / 1e9))
    code, ratio, logic, currents = trim_code(run, levels, points, vlock, kvco)
    print("# pump at %.4f V (uA): %s" % (vlock, " ".join("%.2f" % (currents[c] * 1e6)
                                                       for c in sorted(currents))))
    print("# code %d, loop gain %.3f of the trim target, sequencer's count comparison %d"
          % (code, ratio, logic))
    if args.lock_only:
        print("cpu_minutes = %.2f" % ((cpu_seconds() - cpu_start) / 60))
        return
    chain_operating_point(run)
    cores = characterise.bias_cores(run)
    cpu_setup = cpu_seconds() - cpu_start

    # rippled run
    saves = ["v(clk_out)", "v(vset)", "v(vctrl)", "v(vring)"]
    plates = plate_levels(run, band, vlock)
    settle, stop = window()
    run.deck("supply.sp", supply_deck(band, code, vlock, plates, cores, characterise.monitor_hold(run),
                                      "supply.txt", saves, stop))
    BIAS.check(run.ngspice("supply.sp"), vlock, source="supply.sp")
    path = os.path.join(run.folder, "supply.txt")
    tie = pllbench.pllmeas("tie", path, "v(clk_out)", "--vth", run.vdd / 2, "--from", settle,
                           "--series", os.path.join(run.folder, "tie.txt"))
    for name in ("edges", "period_s", "tie_pp_s"):
        if name not in tie:
            pllbench.fail("pllmeas tie printed no %s" % name)
    periods = (tie["edges"] - 1) * tie["period_s"] * RIPPLE_HZ
    if periods < RIPPLE_PERIODS:
        pllbench.fail("the edges span %.2f ripple periods, fewer than %d" % (periods, RIPPLE_PERIODS))
    f_mhz = 1e-6 / tie["period_s"]
    if abs(f_mhz * 1e6 / TARGET_HZ - 1) > FREQ_TOL:
        pllbench.fail("the held PLL ran at %.2f MHz, more than %.0f%% from %.0f MHz"
                      % (f_mhz, FREQ_TOL * 100, TARGET_HZ / 1e6))
    vset_mv, vset_mean = tone_mv(path, "v(vset)", settle, stop)
    vctrl_mv, vctrl_mean = tone_mv(path, "v(vctrl)", settle, stop)
    vring_mv, vring_mean = tone_mv(path, "v(vring)", settle, stop)

    # figures
    print("jitter_pp_ps = %.2f" % (tie["tie_pp_s"] * 1e12))
    print("jitter_rms_ps = %.3f" % (tie["tie_rms_s"] * 1e12))
    print("f_mhz = %.3f" % f_mhz)
    print("edges = %d" % tie["edges"])
    print("ripple_periods = %.2f" % periods)
    print("vset_ripple_mv = %.4f" % vset_mv)
    print("vctrl_ripple_mv = %.4f" % vctrl_mv)
    print("vring_ripple_mv = %.4f" % vring_mv)
    print("vset_v = %.4f" % vset_mean)
    print("vctrl_v = %.4f" % vctrl_mean)
    print("vring_v = %.4f" % vring_mean)
    print("band = %d" % band)
    print("code = %d" % code)
    print("logic_code = %d" % logic)
    print("loop_gain_ratio = %.4f" % ratio)
    print("vlock_v = %.4f" % vlock)
    print("kvco_ghz_v = %.4f" % (kvco / 1e9))
    print("cpu_setup_min = %.2f" % (cpu_setup / 60))
    print("cpu_minutes = %.2f" % ((cpu_seconds() - cpu_start) / 60))


if __name__ == "__main__":
    main()
