#!/usr/bin/python3
# ---------------------------------------------------------------------------
# pump.py    reference spur of the trimmed pump at lock
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import characterise
import opcheck
import pllbench
import spur
import supply

FREF     = characterise.FREF
PERIOD   = 1.0 / FREF
N_DIV    = 16
TARGET   = N_DIV * FREF

# trim codes
# Codes are not switched inside one transient, because the trim mirrors of
# pll_cp take 15 to 17 reference cycles to settle after a switch, against
# two for a closed run that starts from its own operating point.
CODES      = range(8)
FIT_CODES  = [0, 4, 7]
TRIM_STEP  = 1.25
MARGIN_DB  = 1.0
DELAY_CODE = 2

# ring deck for Kvco, between the trim taps
# With mismatch at ff, -40 C the default gmin left the operating point of the
# ring deck unsolved, and ngspice's transient operating point then ran for
# over eight minutes without an end. gmin of 1e-15 solves it, as in the loop
# bench's whole-PLL deck.
KVCO_TAPS    = ["vtrim_lo", "vtrim_hi"]
KVCO_FMAX    = 1.2e9
KVCO_OPTIONS = "method=trap noopiter gmin=1e-15"

# The band scan's operating point at ff, -40 C with mismatch failed every
# gmin and source step, so the scan steps gmin down to 1e-15 as well.
SCAN_OPTIONS = "method=trap noopiter gmin=1e-15"

# closed runs: the first code starts at FIRST_OFFSET and FIRST_SPAN from it,
# every later code from the balances of the codes run before
FIRST_OFFSET   = 20e-12
FIRST_SPAN     = 12e-12
PROBE_SPAN     = 2.5e-12
SETTLE_CYCLES  = 2
MEASURE_CYCLES = 2
BRACKET_SPAN   = 6e-12
DRIFT_TOL      = 0.05e-6
SINGLE_TOL     = 0.25e-6
OVERSHOOT      = 0.25
LEAST_STEP     = 0.5e-12
STEP_LIMIT     = 30e-12
CLOSED_RUNS    = 6
OFFSET_LIMIT   = 150e-12
RIPPLE_STEP    = 100e-12
HOLD_FALL      = 2e-9
BIAS           = opcheck.Probe()


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------
def loop_lines():
    """Filter and pll_cal on vctrl, closed-loop select, with the vset loads of pll_top."""
    return ("* filter and calibration on vctrl, closed-loop select\n"
            + "xlf     vctrl 0 pll_lf\n"
            + "xcal    vdd 0 ib_cal pre s0 s1 s2 vctrl vset pll_cal\n"
            + "xcea    vset 0 cap_cmim w=2.6u l=2.6u $ error amplifier input gate\n"
            + "cw_vset  vset  0 10f $ 50 um, pll_cal to pll_ea\n"
            + characterise.pin("pre", "0") + characterise.select_pins("vctrl"))


def ripple_deck(vdd, vlock, delay, error, code, name):
    cycles = SETTLE_CYCLES + MEASURE_CYCLES
    points = characterise.divider_points([error] * cycles, delay)
    stop = characterise.GAIN_LEAD + cycles * PERIOD
    last = characterise.GAIN_LEAD + (cycles - 1) * PERIOD
    vh = vdd / 2
    return (characterise.deck_head("PFD, pump and filter closed on vctrl at the lock level, code %d"
                                   % code)
            + "* bias, PFD, pump\n" + characterise.bias_lines(["ib_cp", "ib_cal"])
            + "xpfd    vdd 0 ref div hold up upb dn dnb pll_pfd\n"
            + "xcp     vdd 0 up upb dn dnb t0 t1 t2 ib_cp vctrl pll_cp\n"
            + loop_lines()
            + "cw_vctrl vctrl 0 30f $ 150 um, pump to filter and pll_cal\n"
            + "cw_div   div   0 30f $ 150 um, counters to PFD\n\n"
            + characterise.clock_lines(points)
            + "* control pins, both flip-flops reset until before the first edge\n"
            + characterise.pin("hold", characterise.pwl([(0, "{vdd}"), (HOLD_FALL, "{vdd}"),
                                                         (HOLD_FALL + 50e-12, "0")]))
            + characterise.code_pins("t", code, 3)
            + "\n* filter at the lock level, released at the start\n"
            + ".ic v(vctrl)=%.5f v(xlf.vz)=%.5f\n" % (vlock, vlock)
            + ".options method=trap reltol=1e-4\n" + characterise.NO_DIRECT
            + ".control\nsave v(vset) v(vctrl) v(xlf.vz) v(ref) v(div) %s\n" % BIAS.saves()
            + "tran %.4g %.6g 0 %.4g\n" % (RIPPLE_STEP / 10, stop, RIPPLE_STEP) + BIAS.lines("tran")
            + "meas tran tr_last when v(ref)=%.4f rise=1 from=%.6g\n" % (vh, last - 2e-9)
            + "meas tran td_last when v(div)=%.4f rise=1 from=%.6g\n" % (vh, last - 2e-9)
            + "let dt_last = td_last - tr_last\necho \"dt_last = $&dt_last\"\n"
            + "set wr_singlescale\nset wr_vecnames\n"
            + "wrdata %s.txt v(vset) v(vctrl) v(xlf.vz)\n" % name
            + ".endc\n.end\n")


# ---------------------------------------------------------------------------
# Kvco and lock level
# ---------------------------------------------------------------------------
def kvco(run, band, taps):
    points = characterise.ring_band(run, band, KVCO_FMAX, taps, characterise.RING_START,
                                    KVCO_TAPS, "kvco_b%d" % band, KVCO_OPTIONS)
    low, high = sorted(f for _, f in points)
    if not low <= TARGET <= high:
        pllbench.fail("%.0f MHz lies outside band %d between its trim taps (%.1f to %.1f MHz)"
                      % (TARGET / 1e6, band, low / 1e6, high / 1e6))
    vlock, gain = spur.lock_point(points, TARGET)
    return dict(points=points, vlock=vlock, kvco=gain)


# ---------------------------------------------------------------------------
# Closed runs and spur
# ---------------------------------------------------------------------------
def divider_delay(run, vlock):
    """Delay of the divider copy at this corner, from the pump gain deck at zero error.

    The copy runs about 60 ps slower at ss than at tt, so without it the
    first closed run at ss started 60 ps from the balance.
    """
    name = "delay.sp"
    characterise.write_deck(run, name, characterise.gain_deck(run.vdd, vlock, characterise.DIV_DELAY,
                                                              [DELAY_CODE], [0.0, 0.0]))
    found = characterise.check_gain(run.ngspice(name), [DELAY_CODE], vlock, name)
    delay = characterise.DIV_DELAY + characterise.need(found, ["dt_c%d_k1" % DELAY_CODE], name)[0]
    if not 0 < delay < 1e-9:
        pllbench.fail("the divider copy's delay of %.3g s is out of range" % delay)
    return delay


def closed(run, vlock, delay, code, programmed, tag):
    """One closed run: measured offset, vset and vctrl phasors, drift of the C1 node."""
    name = "ripple_c%d_%s" % (code, tag)
    characterise.write_deck(run, name + ".sp",
                            ripple_deck(run.vdd, vlock, delay, programmed, code, name))
    found = run.ngspice(name + ".sp")
    BIAS.check(found, vlock, source=name + ".sp")
    offset = characterise.need(found, ["dt_last"], name + ".sp")[0]
    wave = characterise.read_columns(os.path.join(run.folder, name + ".txt"))
    for column in ("time", "v(vset)", "v(vctrl)", "v(xlf.vz)"):
        if column not in wave:
            pllbench.fail("%s.txt holds no %s" % (name, column))

    # whole periods from the quiet middle of a cycle
    start = characterise.GAIN_LEAD + (SETTLE_CYCLES - 0.5) * PERIOD
    phasor, _ = spur.tone(wave["time"], wave["v(vset)"], FREF, start, MEASURE_CYCLES)
    ctrl, _ = spur.tone(wave["time"], wave["v(vctrl)"], FREF, start, MEASURE_CYCLES)
    _, drift = spur.tone(wave["time"], wave["v(xlf.vz)"], FREF, start, MEASURE_CYCLES)
    return dict(programmed=programmed, offset=offset, phasor=phasor, ctrl=ctrl, drift=drift)


def locked_ripple(run, vlock, delay, code, begin):
    """Locked static phase offset, and the vset and vctrl phasors there.

    In lock the net charge of a cycle is zero, leakage included, and the
    drift of the C1 node (xlf.vz) of a closed run gives that charge. begin is
    what start() gives, or None for the first code. The first code starts
    with two runs 12 ps apart, the second on the side to which the first
    one's drift points. A later code starts with one run at the offset of
    begin, or with two about it where begin has no charge gain.
    spur.balance_or_next then gives the balance or sets the next run, with
    at most CLOSED_RUNS runs a code. Before a further run, the run of least
    drift is taken as the balance when that drift is within SINGLE_TOL, its
    phasors moved to zero drift along the code's own charge gain, or along
    begin's while the code has one run. Offsets are measured at the PFD
    inputs, and shift is the measured less the programmed offset.
    """
    gain = None
    if begin is None:
        first = closed(run, vlock, delay, code, FIRST_OFFSET, "1")
        side = -1 if first["drift"] > 0 else 1
        runs = [first, closed(run, vlock, delay, code, FIRST_OFFSET + side * FIRST_SPAN, "2")]
    elif begin["gain"] is None:
        runs = [closed(run, vlock, delay, code, begin["programmed"] - PROBE_SPAN, "1"),
                closed(run, vlock, delay, code, begin["programmed"] + PROBE_SPAN, "2")]
    else:
        gain = spur.scaled_gain(begin["gain"], TRIM_STEP ** (code - begin["code"]))
        runs = [closed(run, vlock, delay, code, begin["programmed"], "1")]

    while True:
        if len(runs) > 1:
            balance, target = spur.balance_or_next(runs, DRIFT_TOL, BRACKET_SPAN, OVERSHOOT,
                                                   LEAST_STEP, STEP_LIMIT)
            if balance:
                break
            gain = spur.charge_gain(runs) or gain
        least = min(runs, key=lambda entry: abs(entry["drift"]))
        if gain is not None and abs(least["drift"]) <= SINGLE_TOL:
            balance = spur.single_balance(least, gain)
            break
        if len(runs) == CLOSED_RUNS:
            pllbench.fail("code %d: %d closed runs found no balance" % (code, len(runs)))
        if len(runs) == 1:
            step = -least["drift"] / gain["slope"]
            target = least["offset"] + math.copysign(min(max(abs(step), LEAST_STEP), STEP_LIMIT), step)
        nearest = min(runs, key=lambda entry: abs(entry["offset"] - target))
        programmed = nearest["programmed"] + target - nearest["offset"]
        runs.append(closed(run, vlock, delay, code, programmed, str(len(runs) + 1)))
    if len(runs) > 1:
        gain = spur.charge_gain(runs) or gain
    if abs(balance["offset"]) > OFFSET_LIMIT:
        pllbench.fail("code %d: closed offset of %.1f ps" % (code, balance["offset"] * 1e12))
    last = runs[-1]
    return dict(code=code, offset=balance["offset"], phasor=balance["phasor"],
                amplitude=abs(balance["phasor"]),
                ctrl_amplitude=abs(balance["ctrl"]), share=balance["share"], runs=len(runs),
                shift=last["offset"] - last["programmed"], gain=gain)


def start(results, code):
    """Programmed offset and charge gain for the first run of code, or None before any code.

    The offset is the programmed balance of the nearest code run before, or
    the straight line between the nearest codes on either side where both
    have run. The gain is the nearest code's, the latest one on a tie.
    """
    if not results:
        return None
    distance = min(abs(entry["code"] - code) for entry in results)
    near = [entry for entry in results if abs(entry["code"] - code) == distance][-1]
    below = [entry for entry in results if entry["code"] < code]
    above = [entry for entry in results if entry["code"] > code]
    if below and above:
        low = max(below, key=lambda entry: entry["code"])
        high = min(above, key=lambda entry: entry["code"])
        share = (code - low["code"]) / (high["code"] - low["code"])
        programmed = ((1 - share) * (low["offset"] - low["shift"])
                      + share * (high["offset"] - high["shift"]))
    else:
        programmed = near["offset"] - near["shift"]
    return dict(programmed=programmed, code=near["code"], gain=near.get("gain"))


def sweep(simulate):
    """Every simulated code's result, and the estimated phasor of every code.

    simulate(code, results) gives the result of one code from those before.
    FIT_CODES run first and set the estimates, then spur.next_code picks the
    further codes one at a time.
    """
    results = []
    for code in FIT_CODES:
        results.append(simulate(code, results))
    estimates = spur.trim_estimates({entry["code"]: entry["phasor"] for entry in results},
                                    TRIM_STEP, CODES)
    while True:
        code = spur.next_code({k: abs(estimates[k]) for k in CODES},
                              {entry["code"]: entry["amplitude"] for entry in results}, MARGIN_DB)
        if code is None:
            return results, estimates
        results.append(simulate(code, results))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    args = parser.parse_args()

    run = pllbench.signoff_run(os.path.join(pllbench.ROOT, "build", "runs", "pump-" + args.corner),
                               args.corner)

    # band for N = 16, as the band search picks it at vmid
    taps = characterise.taps(run)
    scanned = characterise.scan(run, taps, options=SCAN_OPTIONS)
    frequencies = [scanned[band][1] for band in characterise.BANDS]
    band = supply.nearest_band(frequencies, TARGET)
    print("# bands at vmid (MHz): %s, %.2f CPU minutes"
          % (" ".join("%.1f" % (f / 1e6) for f in frequencies), characterise.cpu_minutes()))

    ring = kvco(run, band, taps)
    print("# band %d, vlock %.4f V, Kvco %.3f GHz/V, %.2f CPU minutes"
          % (band, ring["vlock"], ring["kvco"] / 1e9, characterise.cpu_minutes()))

    # ends and middle of the trim, then any code estimated near the worst
    delay = divider_delay(run, ring["vlock"])

    def simulate(code, results):
        result = locked_ripple(run, ring["vlock"], delay, code, start(results, code))
        result["spur"] = spur.spur_dbc(ring["kvco"], result["amplitude"], FREF)
        print("# code %d: balance at %.2f ps (share %.2f, %d closed runs), vset %.3f uV, "
              "vctrl %.3f uV, spur %.2f dBc, %.2f CPU minutes"
              % (code, result["offset"] * 1e12, result["share"], result["runs"],
                 result["amplitude"] * 1e6, result["ctrl_amplitude"] * 1e6, result["spur"],
                 characterise.cpu_minutes()))
        return result

    results, estimates = sweep(simulate)
    results.sort(key=lambda entry: entry["code"])
    top = spur.worst(results, "spur")

    for result in results:
        print("spur_c%d_dbc = %.2f" % (result["code"], result["spur"]))
        print("offset_c%d_ps = %.3f" % (result["code"], result["offset"] * 1e12))
        print("closed_runs_c%d = %d" % (result["code"], result["runs"]))
    for k in CODES:
        print("estimate_c%d_dbc = %.2f" % (k, spur.spur_dbc(ring["kvco"], abs(estimates[k]), FREF)))
    print("codes_simulated = %d" % len(results))
    print("spur_dbc = %.2f" % top["spur"])
    print("offset_ps = %.3f" % (top["offset"] * 1e12))
    print("code = %d" % top["code"])
    print("band = %d" % band)
    print("band_vmid_mhz = %.2f" % (frequencies[band] / 1e6))
    print("vlock_v = %.4f" % ring["vlock"])
    print("kvco_ghz_v = %.4f" % (ring["kvco"] / 1e9))
    print("vset_ripple_uv = %.4f" % (top["amplitude"] * 1e6))
    print("vctrl_ripple_uv = %.4f" % (top["ctrl_amplitude"] * 1e6))
    print("cpu_minutes = %.2f" % characterise.cpu_minutes())


if __name__ == "__main__":
    main()
