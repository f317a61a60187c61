#!/usr/bin/python3
# ---------------------------------------------------------------------------
# powerup.py    the whole PLL from zero rails to a running ring
# ---------------------------------------------------------------------------
# Every node starts at 0 V (uic), so the deck needs no operating point and no
# node shunts. The logic's pins ride on vdd as the logic drives them: pd high
# until it falls into power_up, and from the start the power_up state (hold,
# pre and rst high; vmid on vset; band 4, the reset trim code 3 and N = 14).
import argparse
import concurrent.futures
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import characterise
import crossings
import opcheck
import pllbench

RAMP        = 20e-9       # each rail from 0 to its level
SECOND      = 40e-9       # vaux_first, start of vdd's ramp
PD_FALL     = 80e-9       # pd falls, the logic enters power_up
RUN         = 900e-9      # from the counted start to the stop; vring takes about 400 ns to rise at tt
STEPS_CYCLE = 20          # a start time to a nanosecond, not a frequency to 0.01%
PIN_EDGE    = 50e-12
FMAX        = 1.5e9       # band 4 above vmid at ff, -40 C is about 1.0 GHz; a start overshoot stays below
TOLERANCE   = 0.02        # a running ring: every later period within 2% of the settled one
SETTLED     = 20          # periods averaged at the end for the settled period
RAIL_BAND   = 0.05        # a rail is up within 5% of its level
CLK_LOAD    = 0.5e-12
BAND        = 4           # pll_sequencer's band in power_up
CODE        = 3           # pll_registers' reset trim code
M_COUNT, A_SWALLOW = 3, 2  # N = 14, the reset ratio
TOP         = opcheck.Probe(top="xdut", control=None)

# The logic runs on vdd and never sees vaux, so it can lower pd long before
# vaux arrives. vaux_late raises vaux 400 ns after pd falls, past the slowest
# bias start-up (0.38 us at 105 C), so the regulator and the ring meet a live
# bias on a rail that comes last.
VAUX_DELAY  = 400e-9

ORDERS = ("vaux_first", "vaux_late")

TIME, CLOCK, VDD, VAUX, PD, RST = "time", "v(clk_out)", "v(vdd)", "v(vaux)", "v(pd)", "v(rst)"
VRING, VSET, POUT, DIV = "v(xdut.vring)", "v(xdut.vset)", "v(xdut.pout)", "v(xdut.div)"
SAVES = [CLOCK, VDD, VAUX, PD, RST, VRING, VSET, POUT, DIV]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def ramps(order):
    """Start of each rail's ramp in an order: (vdd, vaux)."""
    if order == "vaux_first":
        return SECOND, 0.0
    if order == "vaux_late":
        return 0.0, PD_FALL + VAUX_DELAY
    pllbench.fail("no power-up order %s" % order)


def rail(start):
    """PWL of a rail as a fraction of its level, rising from start."""
    if start == 0:
        return "pwl(0 0 %.6g 1)" % RAMP
    return "pwl(0 0 %.6g 0 %.6g 1)" % (start, start + RAMP)


def fine_from(order):
    """Time from which the step is held to the ring's: pd low and both rails rising."""
    return max(PD_FALL, *ramps(order))


def stop_time(order):
    """RUN after the later of pd falling and both ramps ending."""
    return max(PD_FALL, max(ramps(order)) + RAMP) + RUN


def pin(name, level):
    """A logic pin through 1 kohm at level (0 or 1) times vdd."""
    return ("b_%s %s_src 0 v = v(vdd) * %d\nr_%s %s_src %s 1k\n" % (name, name, level, name, name, name))


def deck(order, step):
    vdd_start, vaux_start = ramps(order)
    stop = stop_time(order)
    text = "* whole PLL from zero rails, %s\n" % order.replace("_", " ")
    text += ".include header.spice\n.include cells.spice\n.include $ROOT/cells/pll_top.sp\n\n"
    text += "v_vdd_ramp vdd_ramp 0 %s\n" % rail(vdd_start)
    text += "v_vaux_ramp vaux_ramp 0 %s\n" % rail(vaux_start)
    text += "b_vdd  vdd  0 v = {vdd} * v(vdd_ramp)\n"
    text += "b_vaux vaux 0 v = {vaux} * v(vaux_ramp)\n\n"
    text += "xdut vdd vaux 0 ref pd hold pre s0 s1 s2 b0 b1 b2 t0 t1 t2\n"
    text += "+    m0 m1 m2 a0 a1 rst clk_out mon8 pll_top\n"
    text += "c_out clk_out 0 %g\nc_mon8 mon8 0 10f\n\n" % CLK_LOAD

    text += "* logic pins on vdd\n"
    text += "v_pd_ctl pd_ctl 0 pwl(0 1 %.6g 1 %.6g 0)\n" % (PD_FALL, PD_FALL + PIN_EDGE)
    text += "b_pd pd_src 0 v = v(vdd) * v(pd_ctl)\nr_pd pd_src pd 1k\n"
    text += "v_ref_ctl ref_ctl 0 pulse(0 1 10n 100p 100p 9.9n 20n)\n"
    text += "b_ref ref_src 0 v = v(vdd) * v(ref_ctl)\nr_ref ref_src ref 100\n"
    levels = dict(hold=1, pre=1, rst=1, s0=0, s1=1, s2=0)
    levels.update(("b%d" % k, (BAND >> k) & 1) for k in range(3))
    levels.update(("t%d" % k, (CODE >> k) & 1) for k in range(3))
    levels.update(("m%d" % k, (M_COUNT >> k) & 1) for k in range(3))
    levels.update(("a%d" % k, (A_SWALLOW >> k) & 1) for k in range(2))
    text += "".join(pin(name, level) for name, level in levels.items())

    # Until pd is low and both rails rise no ring can start, so the step is
    # left to the truncation error there and held to the ring's from then on.
    # The run pauses at that time and resumes with the limit back in place.
    text += "\n.options method=trap\n.control\nsave %s %s\n" % (" ".join(SAVES), TOP.saves())
    text += "set nostepsizelimit\nstop when time > %.6g\n" % (fine_from(order) - PIN_EDGE)
    text += "tran %.4g %.6g uic\n" % (step, stop)
    text += "unset nostepsizelimit\ndelete all\nresume\n"
    for key, node in TOP.nodes.items():
        text += "meas tran %s find v(%s) at=%.6g\n" % (TOP.figure(key, "end"), node, stop - step)
    text += "set wr_singlescale\nset wr_vecnames\n"
    text += "wrdata powerup_%s.txt %s\n.endc\n.end\n" % (order, " ".join(SAVES))
    return text


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------
def checked_wave(wave, source):
    """The deck's saved vectors, each present, finite and on one rising time scale."""
    missing = [name for name in [TIME] + SAVES if name not in wave]
    if missing:
        pllbench.fail("%s holds no %s" % (source, ", ".join(missing)))
    times = wave[TIME]
    if len(times) < 2:
        pllbench.fail("%s holds %d samples" % (source, len(times)))
    for name in [TIME] + SAVES:
        values = wave[name]
        if len(values) != len(times):
            pllbench.fail("%s: %s has %d samples against %d times" % (source, name, len(values), len(times)))
        if not all(math.isfinite(v) for v in values):
            pllbench.fail("%s: %s is not finite everywhere" % (source, name))
    if any(b < a for a, b in zip(times, times[1:])):
        pllbench.fail("%s: the time scale runs backwards" % source)
    return wave


def read_wave(path):
    return checked_wave(characterise.read_columns(path), path)


def crossing(t0, t1, v0, v1, level):
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settled_from(times, values, level, band=RAIL_BAND):
    """Time from which values stay within band x level of level to the end."""
    inside = [abs(v - level) <= band * level for v in values]
    if not inside[-1]:
        pllbench.fail("a rail ends at %.4f V, outside %.0f%% of its level %.4f V"
                      % (values[-1], band * 100, level))
    last = len(inside) - 1
    while last > 0 and inside[last - 1]:
        last -= 1
    if last == 0:
        return times[0]
    edge = level * (1 + band if values[last - 1] > level else 1 - band)
    return crossing(times[last - 1], times[last], values[last - 1], values[last], edge)


def last_fall(times, values, threshold):
    """Time of the last falling crossing of threshold; the signal must end below it."""
    if values[-1] >= threshold:
        pllbench.fail("pd ends at %.4f V, not below %.4f V" % (values[-1], threshold))
    for k in range(len(values) - 1, 0, -1):
        if values[k - 1] >= threshold > values[k]:
            return crossing(times[k - 1], times[k], values[k - 1], values[k], threshold)
    pllbench.fail("pd never falls through %.4f V" % threshold)


def counted_from(wave, vdd, vaux):
    """The later of pd falling and both rails settling within 5%, and the three times."""
    times = wave[TIME]
    marks = dict(pd=last_fall(times, wave[PD], vdd / 2),
                 vdd=settled_from(times, wave[VDD], vdd),
                 vaux=settled_from(times, wave[VAUX], vaux))
    return max(marks.values()), marks


def step_limit(times, since, step):
    """Fail unless every step after since is at most step (1% allowed)."""
    steps = [b - a for a, b in zip(times, times[1:]) if a >= since]
    if not steps:
        pllbench.fail("no samples after %.1f ns" % (since * 1e9))
    if max(steps) > 1.01 * step:
        pllbench.fail("the run took steps of up to %.1f ps after %.1f ns, above its %.1f ps limit"
                      % (max(steps) * 1e12, since * 1e9, step * 1e12))


def peak(times, values):
    """Largest value and its time."""
    if not values:
        pllbench.fail("no samples for a peak")
    k = max(range(len(values)), key=values.__getitem__)
    return values[k], times[k]


def held(wave, vdd, since):
    """What the dividers did from since to the end, with rst high throughout.

    pout may rest on either side of half vdd but must not cross it, and div
    must stay below it.
    """
    times = wave[TIME]
    window = [k for k, t in enumerate(times) if t >= since]
    if len(window) < 2:
        pllbench.fail("no samples after %.1f ns to read the dividers from" % (since * 1e9))
    half = vdd / 2
    low = min(window, key=lambda k: wave[RST][k])
    if wave[RST][low] <= half:
        pllbench.fail("rst fell to %.4f V at %.1f ns, so the held dividers cannot be read"
                      % (wave[RST][low], times[low] * 1e9))
    pout = wave[POUT]
    edges = [crossing(times[j], times[k], pout[j], pout[k], half)
             for j, k in zip(window, window[1:]) if (pout[j] - half) * (pout[k] - half) < 0]
    div = wave[DIV]
    high = [times[k] for k in window if div[k] >= half]
    return dict(pout_edges=len(edges), first_edge=edges[0] if edges else None,
                div_peak=max(div[k] for k in window), div_high=high[0] if high else None)


def held_faults(state, vdd):
    """Plain messages for a held state that is broken; empty when the dividers were held."""
    faults = []
    if state["pout_edges"]:
        faults.append("pout toggled %d times while rst was high, first at %.1f ns"
                      % (state["pout_edges"], state["first_edge"] * 1e9))
    if state["div_high"] is not None:
        faults.append("div was high while rst was high, first at %.1f ns, peak %.3f V"
                      % (state["div_high"] * 1e9, state["div_peak"]))
    return faults


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def ring_start(edges, since, tolerance=TOLERANCE, settled=SETTLED):
    """Time after since at which the ring first runs, and the settled frequency.

    edges are the rising edges of the clock. The settled period is the mean of
    the last settled periods; the ring runs from the start of the first period
    after since from which every period to the end lies within tolerance of it.
    """
    edges = [t for t in edges if t >= since]
    periods = [b - a for a, b in zip(edges, edges[1:])]
    if len(periods) < 2 * settled:
        pllbench.fail("the clock gave %d periods after the counted start, fewer than %d"
                      % (len(periods), 2 * settled))
    if any(p <= 0 for p in periods):
        pllbench.fail("the clock edges are not in time order")
    final = sum(periods[-settled:]) / settled
    start = len(periods)
    while start > 0 and abs(periods[start - 1] - final) <= tolerance * final:
        start -= 1
    if len(periods) - start < settled:
        pllbench.fail("the clock did not settle: only the last %d periods lie within %.0f%% of their mean"
                      % (len(periods) - start, tolerance * 100))
    return edges[start] - since, 1.0 / final


def worst(results):
    """The order with the largest figure, and that figure; the first order wins a tie."""
    if not results:
        pllbench.fail("no power-up order gave a figure")
    order = max(results, key=results.get)
    return order, results[order]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def corner_header(corner):
    """Header of a CI corner or of a crossing (slow_cold and the others)."""
    if corner in pllbench.CORNERS:
        return pllbench.header_text(corner)
    return crossings.crossing_header(corner)


def bench_run(corner, extracted):
    """The sign-off folder, or build/runs/powerup-CORNER with a corner or crossing header."""
    if "SIGNOFF_DIR" in os.environ:
        return pllbench.signoff_run(None)
    folder = os.path.join(pllbench.ROOT, "build", "runs", "powerup-" + corner)
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.source.spice")
    with open(header, "w") as f:
        f.write(corner_header(corner))
    netlist = None
    if extracted:
        netlist = os.path.join(folder, "cells.source.spice")
        with open(netlist, "w") as f:
            f.write(crossings.cells_netlist(extracted))
    return pllbench.Run(folder, header=header, netlist=netlist)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt",
                        choices=sorted(pllbench.CORNERS) + sorted(crossings.CROSSINGS))
    parser.add_argument("--extracted", default=None, metavar="SPICE", help="pll_vco from signoff extract")
    args = parser.parse_args()
    run = bench_run(args.corner, args.extracted)
    step = 1.0 / (STEPS_CYCLE * FMAX)

    def simulate(order):
        name = "powerup_%s.sp" % order
        found = run.ngspice(os.path.basename(run.deck(name, deck(order, step))))
        TOP.check(found, None, "live", source=name, tag="end")
        path = os.path.join(run.folder, "powerup_%s.txt" % order)
        wave = read_wave(path)
        times = wave[TIME]
        step_limit(times, fine_from(order), step)
        since, marks = counted_from(wave, run.vdd, run.vaux)
        edges = [v for k, v in pllbench.pllmeas_pairs("edges", path, CLOCK, "--vth", run.vdd / 2)
                 if k == "edge"]
        start, frequency = ring_start(edges, since)
        if frequency > FMAX:
            pllbench.fail("%s: the ring settled at %.0f MHz, above the %.0f MHz its step allows"
                          % (name, frequency / 1e6, FMAX / 1e6))
        vring = peak(times, wave[VRING])
        state = held(wave, run.vdd, marks["vdd"])
        return dict(found=found, since=since, marks=marks, start=start, frequency=frequency,
                    vring=vring, vring_end=wave[VRING][-1], held=state, samples=len(times))

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(ORDERS, pool.map(simulate, ORDERS)))

    # every figure first, so a deck that was not held still shows its start
    faults = []
    for order, result in results.items():
        marks, state = result["marks"], result["held"]
        print("# %s: counted from %.1f ns (pd %.1f, vdd %.1f, vaux %.1f ns), %d samples"
              % (order, result["since"] * 1e9, marks["pd"] * 1e9, marks["vdd"] * 1e9,
                 marks["vaux"] * 1e9, result["samples"]))
        print("# %s: vring peak at %.1f ns, %.4f V at the end"
              % (order, result["vring"][1] * 1e9, result["vring_end"]))
        print("ring_start_%s_ns = %.3f" % (order, result["start"] * 1e9))
        print("ring_from_pd_%s_ns = %.3f" % (order, (result["since"] + result["start"] - marks["pd"]) * 1e9))
        print("ring_%s_mhz = %.2f" % (order, result["frequency"] / 1e6))
        print("vring_peak_%s_v = %.4f" % (order, result["vring"][0]))
        print("pout_edges_%s = %d" % (order, state["pout_edges"]))
        print("div_peak_%s_v = %.4f" % (order, state["div_peak"]))
        for key in TOP.nodes:
            print("%s = %.6g" % (TOP.figure(key, order), result["found"][TOP.figure(key, "end")]))
        faults += ["%s: %s" % (order, fault) for fault in held_faults(state, run.vdd)]
    order, start = worst({order: result["start"] for order, result in results.items()})
    print("# worst start %s, %s" % (order, pllbench.vco_source(run)))
    print("ring_start_ns = %.3f" % (start * 1e9))
    order, vring = worst({order: result["vring"][0] for order, result in results.items()})
    print("# worst vring peak %s" % order)
    print("vring_peak_v = %.4f" % vring)
    print("cpu_minutes = %.2f" % pllbench.cpu_minutes())
    sys.stdout.flush()
    if faults:
        pllbench.fail("the dividers were not held by rst: " + "; ".join(faults))


if __name__ == "__main__":
    main()
