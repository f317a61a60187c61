#!/usr/bin/python3
# ---------------------------------------------------------------------------
# regnoise.py    regulator and bias noise on vring, referred to vset
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise
import pllbench

NOISE_BAND    = 4
SWEEP_POINTS  = 50          # per decade
SWEEP_MARGIN  = 1.25        # sweep reaches this factor beyond the asked frequencies
REPORT_FREQS  = [1e4, 1e5, 1e6, 1e7]

# ring current transient
LOAD_START    = 20e-9
LOAD_STOP     = 32e-9
LOAD_FMAX     = 1.5e9       # band 4 near vmid, ff, -40 C
LOAD_FMIN     = 100e6
VRING_AGREE   = 0.02        # operating point of the noise deck against the transient

# start-up after pd falls
START_PD      = 0.5e-6
START_STOP    = 30e-6
START_STEP    = 2e-9
START_TOL     = 1e-3

PASS_PORTS    = ("vaux", "vss", "gate", "vring")


# ---------------------------------------------------------------------------
# Netlist pieces
# ---------------------------------------------------------------------------
def subckt_lines(text, name):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        stripped = line.split("$")[0].strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    ports, body, inside = None, [], False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(line)
    pllbench.fail("no complete subcircuit %s in the cells" % name)


def element_nodes(line):
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        plain = [w for w in words[1:] if "=" not in w]
        return plain[:-1]
    if kind == "m":
        return words[1:5]
    return words[1:3]


def pass_lines(cells_text):
    """The elements of pll_vco that touch only vaux, vss, gate and vring, as a subcircuit."""
    ports, body = subckt_lines(cells_text, "pll_vco")
    for port in PASS_PORTS:
        if port not in ports:
            pllbench.fail("pll_vco has no port %s" % port)
    kept = [line for line in body if set(element_nodes(line)) <= set(PASS_PORTS)]
    if not any(element_nodes(line)[:3] == ["vaux", "gate", "vring"] and "sg13_hv_nmos" in line
               for line in kept):
        pllbench.fail("pll_vco holds no sg13_hv_nmos pass device from vaux to vring")
    return (".subckt regnoise_pass %s\n" % " ".join(PASS_PORTS)
            + "\n".join(kept) + "\n.ends regnoise_pass\n")


def regulator_lines():
    return (bias_block()
            + "xea     vaux 0 ib_ea vset vring gate pll_ea\n"
            + "cw_vset  vset  0 10f $ 50 um, pll_cal to pll_ea\n"
            + "cw_gate  gate  0 10f $ 50 um, pll_ea to pass device\n"
            + "cw_vring vring 0 20f $ 100 um, regulator sense line\n\n")


def bias_block():
    return "* bias, amplifier\n" + characterise.bias_lines(["ib_ea"])


# ---------------------------------------------------------------------------
# Ring current
# ---------------------------------------------------------------------------
def ring_load(run, vset, band):
    """Average current and supply of the running ring, from a transient."""
    step = 1.0 / (characterise.STEPS_CYCLE * LOAD_FMAX)
    half = run.vdd / 2
    text = (characterise.deck_head("ring current for the regulator noise load, band %d" % band)
            + regulator_lines()
            + "* ring on its own vaux source, so its current is read alone\n"
            + "v_vaux_ring vaux_ring 0 {vaux}\n"
            + "xvco    vaux_ring vdd 0 gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco\n"
            + "xbuf    vdd 0 ph0 clk_loc clk_out pll_outbuf\n"
            + "cw_ph0  ph0     0 10f $ 50 um, ring tap to buffer\n"
            + "cw_clk  clk_loc 0 40f $ 200 um, buffer to both dividers\n"
            + "cl_div  clk_loc 0 30f $ pll_presc and pll_div8 clock inputs\n"
            + "c_out   clk_out 0 %g\n" % characterise.CLK_LOAD
            + "i_kick  0 ph0 pulse(0 100u 1n 50p 50p 100p 1)\n\n"
            + "* vset and band\n"
            + "v_vset  vset 0 %.5f\n" % vset
            + characterise.code_pins("b", band, 3)
            + "\n.options method=trap\n"
            + ".control\n"
            + "tran %.4g %.6g 0 %.4g\n" % (step, LOAD_STOP, step) + characterise.RING.lines("tran")
            + "meas tran i_ring avg i(v_vaux_ring) from=%g to=%g\n" % (LOAD_START, LOAD_STOP)
            + "meas tran v_ring avg v(vring) from=%g to=%g\n" % (LOAD_START, LOAD_STOP)
            + "meas tran t_first when v(ph0)=%g rise=1 from=%g\n" % (half, LOAD_START)
            + "meas tran t_last when v(ph0)=%g rise=6 from=%g\n" % (half, LOAD_START)
            + "let ring_ma = -i_ring*1e3\n"
            + "let ring_v = v_ring\n"
            + "let ring_mhz = 5/(t_last - t_first)/1e6\n"
            + "echo \"ring_ma = $&ring_ma\"\necho \"ring_v = $&ring_v\"\n"
            + "echo \"ring_mhz = $&ring_mhz\"\n"
            + ".endc\n.end\n")
    run.deck("regnoise_load.sp", text)
    found = run.ngspice("regnoise_load.sp")
    characterise.RING.check(found, vset, source="regnoise_load.sp")
    current_ma, vring, mhz = characterise.need(found, ["ring_ma", "ring_v", "ring_mhz"],
                                               "regnoise_load.sp")
    if not LOAD_FMIN < mhz * 1e6 < LOAD_FMAX:
        pllbench.fail("the ring ran at %.1f MHz, outside the time step of the load run" % mhz)
    if not 0 < current_ma < 10 or not 0.3 < vring < run.vdd + 0.3:
        pllbench.fail("ring load %.3f mA at %.3f V is not plausible" % (current_ma, vring))
    return current_ma * 1e-3, vring, mhz * 1e6


# ---------------------------------------------------------------------------
# Noise and gain
# ---------------------------------------------------------------------------
def noise_deck(run, vset, current, vring, start, stop):
    cells = open(os.path.join(run.folder, "cells.spice")).read()
    sweep = "dec %d %.6g %.6g" % (SWEEP_POINTS, start, stop)
    return (characterise.deck_head("regulator and bias noise on vring")
            + pass_lines(cells) + "\n"
            + regulator_lines()
            + "* pass device of pll_vco\n"
            + "xpass   vaux 0 gate vring regnoise_pass\n\n"
            + "* The ring is replaced by a VCCS that draws its average current at its\n"
            + "* average supply. A controlled source is noiseless, so vring carries only\n"
            + "* the regulator and bias noise.\n"
            + "g_ring  vring 0 vring 0 %.6g\n\n" % (current / vring)
            + "v_vset  vset 0 dc %.5f ac 1\n\n" % vset
            + "* KLU breaks .noise, so the deck keeps the sparse solver.\n"
            + ".options sparse\n"
            + ".control\n"
            + "op\n" + characterise.RING.lines("op")
            + "let vring_op = v(vring)\necho \"vring_op = $&vring_op\"\n"
            + "ac %s\n" % sweep
            + "let gain = mag(v(vring))\n"
            + "set wr_singlescale\nset wr_vecnames\n"
            + "wrdata regnoise_gain.txt gain\n"
            + "noise v(vring) v_vset %s\n" % sweep
            + "setplot noise1\n"
            + "wrdata regnoise_noise.txt onoise_spectrum\n"
            + ".endc\n.end\n")


def rows(path, name):
    """(frequency, value) pairs of one wrdata column."""
    columns = characterise.read_columns(path)
    if "frequency" not in columns or name not in columns:
        pllbench.fail("%s holds no frequency and %s columns" % (path, name))
    return list(zip(columns["frequency"], columns[name]))


def checked(points, what):
    """(frequency, value) pairs, each positive and finite, in ascending frequency."""
    if len(points) < 2:
        pllbench.fail("the %s run gives %d points" % (what, len(points)))
    for k, (f, value) in enumerate(points):
        if not (math.isfinite(f) and math.isfinite(value) and f > 0 and value > 0):
            pllbench.fail("bad %s point at %g Hz: %g" % (what, f, value))
        if k and f <= points[k - 1][0]:
            pllbench.fail("%s frequencies do not ascend at %g Hz" % (what, f))
    return points


def loglog(points, f, what):
    if not points[0][0] <= f <= points[-1][0]:
        pllbench.fail("%g Hz lies outside the %s run, %g to %g Hz"
                      % (f, what, points[0][0], points[-1][0]))
    k = next(k for k in range(1, len(points)) if points[k][0] >= f)
    (f0, v0), (f1, v1) = points[k - 1], points[k]
    share = math.log(f / f0) / math.log(f1 / f0)
    return math.exp(math.log(v0) + share * math.log(v1 / v0))


def refer(noise_rows, gain_rows, frequencies):
    """vring noise over |vring/vset|, each log-log interpolated at the frequencies.

    The .noise and .ac sweeps of ngspice step their frequencies slightly
    differently, so the two are not taken point by point.
    """
    noise = checked(noise_rows, "noise")
    gain = checked(gain_rows, "gain")
    return [(f, loglog(noise, f, "noise") / loglog(gain, f, "gain")) for f in frequencies]


def vset_noise(run, frequencies, band=NOISE_BAND, vset=None, details=None):
    """Regulator and bias noise on vring referred to vset, as (Hz, V/sqrt(Hz)) pairs."""
    frequencies = list(frequencies)
    if not frequencies or not all(math.isfinite(f) and f > 0 for f in frequencies):
        pllbench.fail("frequencies must be positive: %s" % frequencies)
    vset = run.vdd / 2 if vset is None else vset

    current, vring, ring_hz = ring_load(run, vset, band)

    start, stop = min(frequencies) / SWEEP_MARGIN, max(frequencies) * SWEEP_MARGIN
    run.deck("regnoise.sp", noise_deck(run, vset, current, vring, start, stop))
    for name in ("regnoise_gain.txt", "regnoise_noise.txt"):
        path = os.path.join(run.folder, name)
        if os.path.exists(path):
            os.remove(path)
    found = run.ngspice("regnoise.sp")
    characterise.RING.check(found, vset, source="regnoise.sp")
    vring_op = characterise.need(found, ["vring_op"], "regnoise.sp")[0]
    if abs(vring_op - vring) > VRING_AGREE:
        pllbench.fail("noise deck settles vring at %.4f V, the running ring at %.4f V"
                      % (vring_op, vring))

    gain = rows(os.path.join(run.folder, "regnoise_gain.txt"), "gain")
    noise = rows(os.path.join(run.folder, "regnoise_noise.txt"), "onoise_spectrum")
    if details is not None:
        details.update(ring_a=current, ring_v=vring, ring_hz=ring_hz, vring_op=vring_op,
                       vset=vset, gain_low=gain[0][1])
    return refer(noise, gain, frequencies)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------
def start_up(run, band=NOISE_BAND, vset=None):
    """Time from pd falling until vring stays within START_TOL of its final value."""
    vset = run.vdd / 2 if vset is None else vset
    current, vring, _ = ring_load(run, vset, band)
    cells = open(os.path.join(run.folder, "cells.spice")).read()
    bias = characterise.bias_lines(["ib_ea"]).replace(
        'v_pd  pd_src 0 0', 'v_pd  pd_src 0 pwl(0 {vdd} %g {vdd} %g 0)' % (START_PD, START_PD + 1e-9))
    if "pwl(" not in bias:
        pllbench.fail("the bias lines hold no pd source to step")
    text = (characterise.deck_head("regulator start-up after pd falls")
            + pass_lines(cells) + "\n"
            + "* bias, amplifier\n" + bias
            + "xea     vaux 0 ib_ea vset vring gate pll_ea\n"
            + "cw_vset  vset  0 10f $ 50 um, pll_cal to pll_ea\n"
            + "cw_gate  gate  0 10f $ 50 um, pll_ea to pass device\n"
            + "cw_vring vring 0 20f $ 100 um, regulator sense line\n"
            + "xpass   vaux 0 gate vring regnoise_pass\n"
            + "g_ring  vring 0 vring 0 %.6g\n" % (current / vring)
            + "v_vset  vset 0 %.5f\n\n" % vset
            + ".options method=trap\n"
            + ".control\nsave v(vring) %s\n" % characterise.RING.saves()
            + "tran %g %g 0 %g\n" % (START_STEP, START_STOP, START_STEP)
            + characterise.RING.lines("tran")
            + "set wr_singlescale\nset wr_vecnames\nwrdata regnoise_start.txt v(vring)\n"
            + ".endc\n.end\n")
    path = os.path.join(run.folder, "regnoise_start.txt")
    if os.path.exists(path):
        os.remove(path)
    run.deck("regnoise_start.sp", text)

    # pd is high at t = 0, so the first point must show the bias held down
    characterise.RING.check(run.ngspice("regnoise_start.sp"), vset, state="down",
                            source="regnoise_start.sp")
    wave = characterise.read_columns(path)
    return settle_time(wave["time"], wave["v(vring)"], START_PD, START_TOL)


def settle_time(times, values, start, tolerance):
    """Last time after start at which the wave lies outside tolerance of its final value.

    The final value is the mean of the last 2 us, which must itself hold
    still within the tolerance.
    """
    stop = times[-1]
    final = characterise.mean_between(times, values, stop - 2e-6, stop)
    early = characterise.mean_between(times, values, stop - 6e-6, stop - 4e-6)
    if abs(final - early) > tolerance:
        pllbench.fail("vring still moves %.2f mV at the end of the run" % ((final - early) * 1e3))
    outside = [t for t, v in zip(times, values) if t > start and abs(v - final) > tolerance]
    if not outside:
        pllbench.fail("vring never left the tolerance after start")
    return outside[-1] - start, final


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--band", type=int, default=NOISE_BAND, choices=range(8))
    parser.add_argument("--folder", help="run folder, build/runs/regnoise-CORNER by default")
    parser.add_argument("--start-up", action="store_true", help="also time vring after pd falls")
    args = parser.parse_args()

    folder = args.folder or os.path.join(pllbench.ROOT, "build", "runs", "regnoise-" + args.corner)
    run = pllbench.Run(folder, args.corner, args.temp)
    details = {}
    points = vset_noise(run, REPORT_FREQS, band=args.band, details=details)
    print("ring_ma = %.4f" % (details["ring_a"] * 1e3))
    print("ring_v = %.4f" % details["ring_v"])
    print("ring_mhz = %.1f" % (details["ring_hz"] / 1e6))
    print("vset_gain = %.4f" % details["gain_low"])
    for f, value in points:
        print("vset_noise_nv_%s = %.2f" % (label(f), value * 1e9))
    if args.start_up:
        settle, final = start_up(run, band=args.band)
        print("start_settle_us = %.3f" % (settle * 1e6))
        print("start_vring_v = %.4f" % final)


def label(frequency):
    for unit, scale in (("mhz", 1e6), ("khz", 1e3)):
        if frequency >= scale:
            return "%g%s" % (frequency / scale, unit)
    return "%ghz" % frequency


if __name__ == "__main__":
    main()
