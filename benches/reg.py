#!/usr/bin/python3
# ---------------------------------------------------------------------------
# reg.py    regulator crossover and phase margin on every band
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import characterise
import ea_pulse
import opcheck
import pllbench

SEGMENT     = 12e-9        # a band's time in the transient
SETTLE      = 4e-9         # after the bank steps, before the current is read
CYCLES      = 2            # whole ring cycles read at the end of a segment, 5.7 ns at 350 MHz
STEPS_CYCLE = characterise.STEPS_CYCLE
FMAX        = characterise.SCAN_FMAX
AC_START    = 1e3
AC_STOP     = 1e10
AC_POINTS   = 40           # a decade
START_PHASE = (-120.0, 45.0)   # loop gain's phase at AC_START, deg, a negative-feedback loop
BIAS        = opcheck.Probe(control="vset")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def segment_end(band, first):
    return first + band * SEGMENT


def bank_pins(first):
    """Bank pins stepped through bands 0 to 7 in the transient, band 0 for the DC analyses."""
    lines = ""
    for bit in range(3):
        points = [(0.0, (0 >> bit) & 1)]
        for band in characterise.BANDS[1:]:
            at = segment_end(band - 1, first)
            points += [(at, points[-1][1]), (at + 50e-12, (band >> bit) & 1)]
        wave = characterise.pwl([(t, characterise.level(value)) for t, value in points])
        lines += characterise.pin("b%d" % bit, "dc 0 " + wave)
    return lines


def ac_lines(band, vdd, running):
    """One band's loop gain on the held ring.

    rload draws what the running ring's mean current leaves above the held
    ring's, at the held ring's vring.
    """
    lines = ["* band %d" % band]
    lines += ["alter v_b%d dc = %g" % (bit, vdd * ((band >> bit) & 1)) for bit in range(3)]
    lines += ["let r_fill = $held_v/(%.6e - $held_i)" % running,
              "alter rload = r_fill",
              'echo "rload_b%d = $&r_fill"' % band,
              "ac dec %d %g %g" % (AC_POINTS, AC_START, AC_STOP),
              "let loop_mag = mag(-v(vring)/v(vsense))",
              "let loop_ph = 180/pi*cph(-v(vring)/v(vsense))",
              "wrdata reg_loop_b%d.txt loop_mag loop_ph" % band]
    return "\n".join(lines) + "\n"


def circuit(title, vmid, first, presc_rst="0"):
    return (characterise.deck_head(title)
            + "* bias, the pump's input diode on ib_cp\n" + characterise.bias_lines(["ib_cal", "ib_ea"])
            + "\n* calibration, closed-loop select, vctrl at vmid\n"
            + "xcal    vdd 0 ib_cal pre s0 s1 s2 vctrl vset pll_cal\n"
            + "v_vc    vctrl 0 dc %.5f ac 0\n" % vmid
            + characterise.pin("pre", "0") + characterise.select_pins("vctrl")
            + "\n* regulator, the loop broken at the sense line for the loop gain\n"
            + "xea     vaux 0 ib_ea vset vsense gate pll_ea\n"
            + "v_inj   vsense vring dc 0 ac 0\n\n"
            + "* ring with an ammeter in the pass device's drain, buffer\n"
            + "v_ring  vaux vaux_ring 0    $ i(v_ring) is the pass device's current, positive\n"
            + "xvco    vaux_ring vdd 0 gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco\n"
            + "xbuf    vdd 0 ph0 clk_loc clk_out pll_outbuf\n\n"
            + characterise.top_loads(presc_rst)
            + "* Held ring for the AC runs: the taps are tied down at the balance point\n"
            + "* and rload draws the rest of the running ring's mean current.\n"
            + "chold0  ph0   0 1e-21\nchold1  ph1   0 1e-21\nchold2  ph2   0 1e-21\n"
            + "rload   vring 0 1e12\n\n"
            + "* The ring rests at its balance point after the operating point and\n"
            + "* needs a kick to start (loop bring-up notes, section 9).\n"
            + "i_kick  0 ph0 pulse(0 100u 1n 50p 50p 100p 1)\n\n"
            + "* bank pins\n" + bank_pins(first)
            + ".options method=trap\n" + characterise.NO_DIRECT)


def ring_deck(vmid, first, step):
    """Every band at vmid in one transient, the bank stepped at each segment end."""
    stop = segment_end(len(characterise.BANDS) - 1, first)
    return (circuit("reg: ring current at vmid, bands 0 to 7 in one transient", vmid, first)
            + ".control\nsave v(ph0) i(v_ring) v(vring) v(vset) %s\n" % BIAS.saves()
            + "tran %.4g %.6g 0 %.4g\n" % (step, stop, step) + BIAS.lines("tran")
            + "set wr_singlescale\nset wr_vecnames\nwrdata reg_ring.txt v(ph0) i(v_ring) v(vring)\n"
            + ".endc\n.end\n")


def ac_deck(vmid, vdd, first, currents):
    """Loop gain of every band on the held ring.

    The bank holds no DC path, so the held ring's operating point is the
    same in every band and is solved once, in band 0. The held ring stops
    clk_loc, so the prescaler is held by rst: with it counting, the operating
    point at ss, -40 C failed every gmin and source step and ended in a false
    state, the taps at 0.27 V in place of 0.46 V and the held ring drawing
    0.89 mA (bias and calibration notes, section 10.5).
    """
    return (circuit("reg: regulator loop gain at vmid, bands 0 to 7", vmid, first, "vdd")
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + "alter chold0 = 1\nalter chold1 = 1\nalter chold2 = 1\n"
            + "op\n" + BIAS.lines("op")
            + "let i_bal = i(v_ring)\nlet v_bal = v(vring)\n"
            + 'echo "held_a = $&i_bal"\necho "held_vring = $&v_bal"\n'
            + "* kept as variables, since each ac run opens a plot of its own\n"
            + 'set held_i = "$&i_bal"\nset held_v = "$&v_bal"\n'
            + "alter @v_inj[acmag] = 1\n"
            + "".join(ac_lines(band, vdd, currents[band]) for band in characterise.BANDS)
            + ".endc\n.end\n")


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
def unwrapped(phases):
    """Phases in degrees with jumps of more than 180 removed."""
    result = [phases[0]]
    for value in phases[1:]:
        value += 360.0 * round((result[-1] - value) / 360.0)
        result.append(value)
    return result


def log_point(f0, f1, share):
    return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))


def crossings(freqs, mags, phases):
    """(frequency, phase, falling) at every point where the gain passes 1, log-log interpolated."""
    found = []
    for k in range(1, len(freqs)):
        g0, g1 = math.log(mags[k - 1]), math.log(mags[k])
        if (g0 >= 0) != (g1 >= 0):
            share = g0 / (g0 - g1)
            found.append((log_point(freqs[k - 1], freqs[k], share),
                          phases[k - 1] + share * (phases[k] - phases[k - 1]), g1 < g0))
    return found


def loop_margin(freqs, mags, phases, source="loop gain"):
    """(crossover in Hz, phase margin in degrees) of a negative-feedback loop gain.

    The crossover is the highest frequency at which the gain falls through 1,
    and the margin the least over every crossing. The gain must start above 1
    with its phase near 0 and end below 1 within the sweep.
    """
    if not (len(freqs) == len(mags) == len(phases)) or len(freqs) < 2:
        pllbench.fail("%s: %d frequencies, %d gains and %d phases"
                      % (source, len(freqs), len(mags), len(phases)))
    for values in (freqs, mags, phases):
        if not all(math.isfinite(v) for v in values):
            pllbench.fail("%s holds a value that is not finite" % source)
    if any(f1 <= f0 for f0, f1 in zip(freqs, freqs[1:])) or freqs[0] <= 0:
        pllbench.fail("%s: the frequencies do not rise from above 0" % source)
    if any(m <= 0 for m in mags):
        pllbench.fail("%s holds a gain of 0 or less" % source)
    if mags[0] <= 1:
        pllbench.fail("%s is %.3g at %.3g Hz, below 1, so it never crosses over" % (source, mags[0], freqs[0]))
    if mags[-1] >= 1:
        pllbench.fail("%s is still %.3g at %.3g Hz, above 1" % (source, mags[-1], freqs[-1]))
    phases = unwrapped(phases)
    if not START_PHASE[0] < phases[0] < START_PHASE[1]:
        pllbench.fail("%s has a phase of %.1f deg at %.3g Hz, so the loop is not negative feedback"
                      % (source, phases[0], freqs[0]))
    found = crossings(freqs, mags, phases)
    crossover = max(f for f, _, falling in found if falling)
    margin = min(180.0 + phase for _, phase, _ in found)
    return crossover, margin


def read_sweep(path, names):
    """Columns of one wrdata sweep: frequency then the named ones."""
    wave = characterise.read_columns(path)
    for name in ["frequency"] + names:
        if name not in wave:
            pllbench.fail("%s has no column %s" % (path, name))
    return [wave["frequency"]] + [wave[name] for name in names]


def least(figures):
    """(band, value) of the least value; a tie keeps the lowest band."""
    if not figures:
        pllbench.fail("no band gave a figure")
    return min(sorted(figures.items()), key=lambda item: item[1])


# ---------------------------------------------------------------------------
# Ring currents
# ---------------------------------------------------------------------------
def cycle_average(times, values, edges, start, stop, cycles=CYCLES):
    """Mean over the last whole ring cycles between start and stop."""
    inside = [t for t in edges if start <= t <= stop]
    if len(inside) < cycles + 1:
        pllbench.fail("fewer than %d whole ring cycles between %.4g and %.4g s" % (cycles, start, stop))
    running = ea_pulse.integral(times, values)
    t0, t1 = inside[-cycles - 1], inside[-1]
    return (ea_pulse.integral_at(times, values, running, t1)
            - ea_pulse.integral_at(times, values, running, t0)) / (t1 - t0)


def ring_currents(path, vdd, first):
    """{band: (mean current of the pass device in A, frequency in Hz)} at the end of each segment."""
    wave = characterise.read_columns(path)
    for name in ("time", "v(ph0)", "i(v_ring)"):
        if name not in wave:
            pllbench.fail("%s has no column %s" % (path, name))
    times = wave["time"]
    edges = ea_pulse.rising(times, wave["v(ph0)"], vdd / 2)
    found = {}
    for band in characterise.BANDS:
        end = segment_end(band, first)
        start = end - SEGMENT + SETTLE
        current = cycle_average(times, wave["i(v_ring)"], edges, start, end)
        if not current > 0:
            pllbench.fail("band %d draws %.3g A through the pass device" % (band, current))
        inside = [t for t in edges if start <= t <= end]
        found[band] = (current, (len(inside) - 1) / (inside[-1] - inside[0]))
    return found


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    parser.add_argument("--temp", type=float)
    args = parser.parse_args()

    tag = args.corner if args.temp is None else "%s_%g" % (args.corner, args.temp)
    run = pllbench.signoff_run(os.path.join(pllbench.ROOT, "build", "runs", "reg-" + tag),
                               args.corner, args.temp)
    vmid = characterise.taps(run)["vmid"]
    first = characterise.RING_START
    step = 1.0 / (STEPS_CYCLE * FMAX)

    # ring currents from the running ring
    characterise.write_deck(run, "reg_ring.sp", ring_deck(vmid, first, step))
    BIAS.check(run.ngspice("reg_ring.sp"), vmid, source="reg_ring.sp")
    running = ring_currents(os.path.join(run.folder, "reg_ring.txt"), run.vdd, first)
    currents = {band: current for band, (current, _) in running.items()}

    # loop gain and closed loop on the held ring
    characterise.write_deck(run, "reg_ac.sp", ac_deck(vmid, run.vdd, first, currents))
    found = run.ngspice("reg_ac.sp")
    BIAS.check(found, vmid, source="reg_ac.sp")
    held = characterise.need(found, ["held_a"], "reg_ac.sp")[0]
    crossover, margin = {}, {}
    for band in characterise.BANDS:
        if not characterise.need(found, ["rload_b%d" % band], "reg_ac.sp")[0] > 0:
            pllbench.fail("band %d: the held ring draws %.3f mA, the running ring %.3f mA"
                          % (band, held * 1e3, currents[band] * 1e3))
        freqs, mags, phases = read_sweep(os.path.join(run.folder, "reg_loop_b%d.txt" % band),
                                         ["loop_mag", "loop_ph"])
        crossover[band], margin[band] = loop_margin(freqs, mags, phases, "band %d loop gain" % band)
        print("ring_mhz_b%d = %.1f" % (band, running[band][1] / 1e6))
        print("ring_ma_b%d = %.4f" % (band, currents[band] * 1e3))
        print("ugf_mhz_b%d = %.3f" % (band, crossover[band] / 1e6))
        print("pm_deg_b%d = %.2f" % (band, margin[band]))
    print("held_ma = %.4f" % (held * 1e3))

    low_band, low = least(crossover)
    margin_band, margin_low = least(margin)
    print("# vset at vmid %.4f V, least crossover in band %d, least margin in band %d, %s"
          % (vmid, low_band, margin_band, pllbench.vco_source(run)))
    print("ugf_min_mhz = %.3f" % (low / 1e6))
    print("pm_min_deg = %.2f" % margin_low)
    print("cpu_minutes = %.2f" % pllbench.cpu_minutes())


if __name__ == "__main__":
    main()
