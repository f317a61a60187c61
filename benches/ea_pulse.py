#!/usr/bin/python3
# ---------------------------------------------------------------------------
# ea_pulse.py    vring against vset on pump pulses and select steps
# ---------------------------------------------------------------------------
import argparse
import bisect
import concurrent.futures
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import characterise
import opcheck
import pllbench

BAND          = 0          # every band draws the same mean current, band 0 runs slowest
CODE          = 7
PULSE         = 10e-9
PIN_EDGE      = 50e-12
FIRST         = 100e-9     # vset on a trim tap settles 75 ns after the start at ss, -40 C
STEP_WINDOW   = 30e-9      # hand-off to the pulse
PULSE_WINDOW  = 50e-9      # pulse start to the stop, 40 ns after the pulse
BASELINE      = 5e-9       # before each event
VSET_MIN      = 5e-3       # an event that moves vset less has failed
DRIFT_MAX     = 3e-3       # vring over the baseline, more and the start has not settled
STALL         = 4e-9       # longer than any ring cycle of the bench
STEPS_CYCLE   = characterise.STEPS_CYCLE
FMAX          = 1.0e9      # band 0 with vset 0.15 V above vacc_hi, ff, -40 C
BIAS          = opcheck.Probe(control="vset")

CASES = ("select_lo", "up", "select_hi", "down")


# ---------------------------------------------------------------------------
# Pin sequence
# ---------------------------------------------------------------------------
# Each side starts on its trim tap with the precharge on, hands off to vctrl
# at the end of the first level, then gives one pump pulse.
#
# side    tap        select     pulse   pump input
SIDES = {
    "lo": ("vtrim_lo", (1, 0, 0), "up",   "up"),
    "hi": ("vtrim_hi", (1, 0, 1), "down", "dn"),
}


def events(first):
    """Hand-off, pulse and stop times of one deck."""
    return dict(select=first, pulse=first + STEP_WINDOW, stop=first + STEP_WINDOW + PULSE_WINDOW)


def stepped(times, levels):
    """PWL of a logic pin: levels[0] from zero, then levels[k] from times[k - 1]."""
    points = [(0.0, levels[0])]
    for at, level in zip(times, levels[1:]):
        points += [(at, points[-1][1]), (at + PIN_EDGE, level)]
    return characterise.pwl([(t, characterise.level(bit)) for t, bit in points])


def pin_lines(side, at):
    """Select, precharge and pump pins as the logic and the PFD drive them."""
    _, select, _, pulsed = SIDES[side]
    hand_off = [at["select"]]
    pulse_edges = [at["pulse"], at["pulse"] + PULSE]
    lines = ""
    for name, bit in zip(("s2", "s1", "s0"), select):
        lines += characterise.pin(name, stepped(hand_off, [bit, 0]))
    lines += characterise.pin("pre", stepped(hand_off, [1, 0]))
    for name in ("up", "dn"):
        if name == pulsed:
            lines += characterise.pin(name, stepped(pulse_edges, [0, 1, 0]))
            lines += characterise.pin(name + "b", stepped(pulse_edges, [1, 0, 1]))
        else:
            lines += characterise.pin(name, "0") + characterise.pin(name + "b", "{vdd}")
    return lines + characterise.code_pins("t", CODE, 3) + characterise.code_pins("b", BAND, 3)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def deck(side, levels, first, step):
    tap, _, pulse, _ = SIDES[side]
    at = events(first)
    return (characterise.deck_head("ea_pulse: hand-off from %s and a code-%d %s pulse, band %d"
                                   % (tap, CODE, pulse, BAND))
            + "* bias, every output to its block\n"
            + characterise.bias_lines(["ib_cp", "ib_cal", "ib_ea"])
            + "\n* pump and filter\n"
            + "xcp     vdd 0 up upb dn dnb t0 t1 t2 ib_cp vctrl pll_cp\n"
            + "xlf     vctrl 0 pll_lf\n\n"
            + "* calibration, regulator, ring, buffer\n"
            + "xcal    vdd 0 ib_cal pre s0 s1 s2 vctrl vset pll_cal\n"
            + "xea     vaux 0 ib_ea vset vring gate pll_ea\n"
            + "xvco    vaux vdd 0 gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco\n"
            + "xbuf    vdd 0 ph0 clk_loc clk_out pll_outbuf\n\n"
            + characterise.top_loads()
            + "* The ring rests at its balance point after the operating point and\n"
            + "* needs a kick to start (loop bring-up notes, section 9).\n"
            + "i_kick  0 ph0 pulse(0 100u 1n 50p 50p 100p 1)\n\n"
            + "* pins\n" + pin_lines(side, at)
            + "\n* The precharge holds the filter at vmid through the operating point. An\n"
            + "* .ic on the filter as well left no operating point at ff, -40 C.\n"
            + ".options method=trap\n" + characterise.NO_DIRECT
            + ".control\nsave v(vset) v(vring) v(ph0) v(vctrl) %s\n" % BIAS.saves()
            + "tran %.4g %.6g 0 %.4g\n" % (step, at["stop"], step)
            + BIAS.lines("tran")
            + "let op_filter_v = v(vctrl)[0]\necho \"op_filter_v = $&op_filter_v\"\n"
            + "set wr_singlescale\nset wr_vecnames\n"
            + "wrdata ea_pulse_%s.txt v(vset) v(vring) v(ph0)\n" % side
            + ".endc\n.end\n")


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def rising(times, values, level):
    """Times at which values rise through level, by linear interpolation."""
    found = []
    for k in range(1, len(times)):
        v0, v1 = values[k - 1], values[k]
        if v0 < level <= v1:
            found.append(times[k - 1] + (level - v0) * (times[k] - times[k - 1]) / (v1 - v0))
    return found


def integral(times, values):
    """Running trapezoid integral at every sample."""
    total = [0.0]
    for k in range(1, len(times)):
        total.append(total[-1] + 0.5 * (values[k] + values[k - 1]) * (times[k] - times[k - 1]))
    return total


def integral_at(times, values, running, t):
    k = min(bisect.bisect_right(times, t), len(times) - 1) - 1
    if k < 0 or t > times[-1]:
        pllbench.fail("time %.4g s lies outside the wave" % t)
    share = (t - times[k]) / (times[k + 1] - times[k])
    v = values[k] + share * (values[k + 1] - values[k])
    return running[k] + 0.5 * (values[k] + v) * (t - times[k])


def cycle_means(times, values, edges, stall=STALL):
    """(t, v) of a rail with the ring's ripple removed.

    Each ring cycle between two rising edges gives its mean at its middle. A
    gap longer than stall is no cycle, since the ring stood still, so its own
    samples are kept, because a mean over it would hide a dip.
    """
    running = integral(times, values)
    series = []
    for t0, t1 in zip(edges, edges[1:]):
        if t1 - t0 <= stall:
            mean = (integral_at(times, values, running, t1)
                    - integral_at(times, values, running, t0)) / (t1 - t0)
            series.append((0.5 * (t0 + t1), mean))
        else:
            series += [(t, v) for t, v in zip(times, values) if t0 <= t <= t1]
    return series


def fastest(edges):
    """Highest frequency of any one ring cycle."""
    if len(edges) < 2:
        pllbench.fail("fewer than two ring edges")
    return 1.0 / min(t1 - t0 for t0, t1 in zip(edges, edges[1:]))


def window(series, start, stop):
    return [v for t, v in series if start <= t < stop]


def against(vset, vring, at, stop, baseline=BASELINE, name="event", start=True):
    """Largest move of vring against the sense of vset after an event, in V.

    vset and vring are (t, v) series. The sense is the sign of vset's largest
    excursion from its mean over baseline before at, and the move is taken
    from vring's mean over the same time. Returns (move, excursion, drift),
    drift being vring's span over the baseline.

    Only the first event of a deck follows the start, so only there does a
    drift fail. Before a later event vring may still be moving from the
    earlier one, which that event's own span has measured.
    """
    set_before = window(vset, at - baseline, at)
    ring_before = window(vring, at - baseline, at)
    set_after = window(vset, at, stop)
    ring_after = window(vring, at, stop)
    for what, values in (("vset before", set_before), ("vring before", ring_before),
                         ("vset after", set_after), ("vring after", ring_after)):
        if len(values) < 2:
            pllbench.fail("%s: too few samples of %s" % (name, what))
        if not all(math.isfinite(v) for v in values):
            pllbench.fail("%s: %s holds a value that is not finite" % (name, what))
    set_base = sum(set_before) / len(set_before)
    ring_base = sum(ring_before) / len(ring_before)
    drift = max(ring_before) - min(ring_before)
    if start and drift > DRIFT_MAX:
        pllbench.fail("%s: vring moved %.1f mV before it, so it starts unsettled"
                      % (name, drift * 1e3))
    excursion = max((v - set_base for v in set_after), key=abs)
    if abs(excursion) < VSET_MIN:
        pllbench.fail("%s: vset moved only %.2f mV" % (name, excursion * 1e3))
    sense = 1.0 if excursion > 0 else -1.0
    move = max(0.0, max(-sense * (v - ring_base) for v in ring_after))
    return move, excursion, drift


def measure(path, vdd, side, at):
    """({case: (move, excursion, drift)}, fastest cycle in Hz) of one side's wave file."""
    wave = characterise.read_columns(path)
    for name in ("time", "v(vset)", "v(vring)", "v(ph0)"):
        if name not in wave:
            pllbench.fail("%s has no column %s" % (path, name))
    times = wave["time"]
    edges = rising(times, wave["v(ph0)"], vdd / 2)
    if len(edges) < 2:
        pllbench.fail("%s: the ring never ran" % path)
    vring = cycle_means(times, wave["v(vring)"], edges)
    vset = list(zip(times, wave["v(vset)"]))
    pulse = SIDES[side][2]
    results = {"select_" + side: against(vset, vring, at["select"], at["pulse"], name="select_" + side),
               pulse: against(vset, vring, at["pulse"], at["stop"], name=pulse, start=False)}
    return results, fastest([t for t in edges if t >= at["select"] - BASELINE])


def worst(results):
    """(case, move) of the largest move; a tie keeps the first case in CASES."""
    if sorted(results) != sorted(CASES):
        pllbench.fail("cases %s measured, not %s" % (sorted(results), list(CASES)))
    return max(((case, results[case][0]) for case in CASES), key=lambda item: item[1])


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    parser.add_argument("--temp", type=float)
    args = parser.parse_args()

    tag = args.corner if args.temp is None else "%s_%g" % (args.corner, args.temp)
    run = pllbench.signoff_run(os.path.join(pllbench.ROOT, "build", "runs", "ea_pulse-" + tag),
                               args.corner, args.temp)
    levels = characterise.taps(run)
    first = FIRST
    at = events(first)

    def simulate(side, bound):
        name = "ea_pulse_%s.sp" % side
        characterise.write_deck(run, name, deck(side, levels, first, 1.0 / (STEPS_CYCLE * bound)))
        found = run.ngspice(name)
        BIAS.check(found, levels[SIDES[side][0]], source=name)
        filter_v = characterise.need(found, ["op_filter_v"], name)[0]
        if abs(filter_v - levels["vmid"]) > opcheck.TOLERANCE:
            pllbench.fail("%s: the filter starts at %.4f V, not at vmid (%.4f V)"
                          % (name, filter_v, levels["vmid"]))
        return measure(os.path.join(run.folder, "ea_pulse_%s.txt" % side), run.vdd, side, at)

    def side_run(side):
        """One side at the step for FMAX, again at its own top where it ran faster."""
        results, top = simulate(side, FMAX)
        if top > FMAX:
            bound = characterise.BOUND_MARGIN * top
            results, top = simulate(side, bound)
            if top > bound:
                pllbench.fail("side %s ran at %.0f MHz, above the %.0f MHz its time step allows"
                              % (side, top / 1e6, bound / 1e6))
        print("# side %s: fastest ring cycle %.1f MHz" % (side, top / 1e6))
        return results

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for found in pool.map(side_run, SIDES):
            results.update(found)
    for case in CASES:
        move, excursion, drift = results[case]
        print("against_%s_mv = %.3f" % (case, move * 1e3))
        print("vset_%s_mv = %.3f" % (case, excursion * 1e3))
        print("drift_%s_mv = %.3f" % (case, drift * 1e3))
    case, move = worst(results)
    print("# worst case %s, band %d, %s" % (case, BAND, pllbench.vco_source(run)))
    print("against_mv = %.3f" % (move * 1e3))
    print("cpu_minutes = %.2f" % pllbench.cpu_minutes())


if __name__ == "__main__":
    main()
