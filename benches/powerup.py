#!/usr/bin/python3
# ---------------------------------------------------------------------------
# powerup.py    the whole PLL from zero rails to a running ring
# ---------------------------------------------------------------------------
# Every node starts at 0 V (uic), so the deck needs no operating point and no
# node shunts. One rail rises, then the other, with the logic's pins riding
# on vdd as the logic drives them: pd high through the rails, then the
# power_up state (pd low; hold, pre and rst high; vmid on vset; band 4, the
# reset trim code 3 and N = 14). The bench reads how long after pd falls the
# ring runs within 2% of its settled frequency, and checks the bias at the
# end against the live ranges of every other bench.
import argparse
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import opcheck
import pllbench

RAMP        = 20e-9       # each rail from 0 to its level
SECOND      = 40e-9       # start of the second rail's ramp
PD_FALL     = 100e-9      # pd falls, the logic enters power_up
RUN         = 900e-9      # from pd falling to the stop; vring takes about 400 ns to rise at tt
STEPS_CYCLE = 20          # a start time to a nanosecond, not a frequency to 0.01%
PIN_EDGE    = 50e-12
FMAX        = 1.5e9       # band 4 above vmid at ff, -40 C is about 1.0 GHz; a start overshoot stays below
TOLERANCE   = 0.02        # a running ring: every later period within 2% of the settled one
SETTLED     = 20          # periods averaged at the end for the settled period
CLK_LOAD    = 0.5e-12
BAND        = 4           # pll_sequencer's band in power_up
CODE        = 3           # pll_registers' reset trim code
M_COUNT, A_SWALLOW = 3, 2  # N = 14, the reset ratio
TOP         = opcheck.Probe(top="xdut", control=None)

ORDERS = ("vaux_first", "vdd_first")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def rail(first):
    """PWL of a rail as a fraction of its level: first rises from 0, the other from SECOND."""
    if first:
        return "pwl(0 0 %.6g 1)" % RAMP
    return "pwl(0 0 %.6g 0 %.6g 1)" % (SECOND, SECOND + RAMP)


def pin(name, level):
    """A logic pin through 1 kohm at level (0 or 1) times vdd."""
    return ("b_%s %s_src 0 v = v(vdd) * %d\nr_%s %s_src %s 1k\n" % (name, name, level, name, name, name))


def deck(order, stop, step):
    vaux_first = order == "vaux_first"
    text = "* whole PLL from zero rails, %s\n" % order.replace("_", " ")
    text += ".include header.spice\n.include cells.spice\n.include $ROOT/cells/pll_top.sp\n\n"
    text += "v_vdd_ramp vdd_ramp 0 %s\n" % rail(not vaux_first)
    text += "v_vaux_ramp vaux_ramp 0 %s\n" % rail(vaux_first)
    text += "b_vdd  vdd  0 v = {vdd} * v(vdd_ramp)\n"
    text += "b_vaux vaux 0 v = {vaux} * v(vaux_ramp)\n\n"
    text += "xdut vdd vaux 0 ref pd hold pre s0 s1 s2 b0 b1 b2 t0 t1 t2\n"
    text += "+    m0 m1 m2 a0 a1 rst clk_out mon8 pll_top\n"
    text += "c_out clk_out 0 %g\nc_mon8 mon8 0 10f\n\n" % CLK_LOAD
    text += "* logic pins on vdd: pd high through the rails, then power_up\n"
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
    saves = ["v(clk_out)", "v(vdd)", "v(xdut.vring)", "v(xdut.vset)"]
    text += "\n.options method=trap\n.control\nsave %s %s\n" % (" ".join(saves), TOP.saves())
    text += "tran %.4g %.6g 0 %.4g uic\n" % (step, stop, step)
    for key, node in TOP.nodes.items():
        text += "meas tran %s find v(%s) at=%.6g\n" % (TOP.figure(key, "end"), node, stop - step)
    text += "set wr_singlescale\nset wr_vecnames\n"
    text += "wrdata powerup_%s.txt %s\n.endc\n.end\n" % (order, " ".join(saves))
    return text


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
        pllbench.fail("the clock gave %d periods after pd fell, fewer than %d" % (len(periods), 2 * settled))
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
    """The order with the longest start, and that start; the first order wins a tie."""
    if not results:
        pllbench.fail("no power-up order gave a figure")
    order = max(results, key=results.get)
    return order, results[order]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    args = parser.parse_args()
    run = pllbench.signoff_run(os.path.join(pllbench.ROOT, "build", "runs", "powerup-" + args.corner),
                               args.corner)
    stop = PD_FALL + RUN
    step = 1.0 / (STEPS_CYCLE * FMAX)

    def simulate(order):
        name = "powerup_%s.sp" % order
        found = run.ngspice(os.path.basename(run.deck(name, deck(order, stop, step))))
        TOP.check(found, None, "live", source=name, tag="end")
        path = os.path.join(run.folder, "powerup_%s.txt" % order)
        edges = [v for k, v in pllbench.pllmeas_pairs("edges", path, "v(clk_out)", "--vth", run.vdd / 2)
                 if k == "edge"]
        start, frequency = ring_start(edges, PD_FALL)
        if frequency > FMAX:
            pllbench.fail("%s: the ring settled at %.0f MHz, above the %.0f MHz its step allows"
                          % (name, frequency / 1e6, FMAX / 1e6))
        return found, start, frequency

    starts = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(simulate, ORDERS))
    for order, (found, start, frequency) in zip(ORDERS, results):
        starts[order] = start
        print("ring_start_%s_ns = %.3f" % (order, start * 1e9))
        print("ring_%s_mhz = %.2f" % (order, frequency / 1e6))
        for key in TOP.nodes:
            print("%s = %.6g" % (TOP.figure(key, order), found[TOP.figure(key, "end")]))
    order, start = worst(starts)
    print("# worst order %s, %s" % (order, pllbench.vco_source(run)))
    print("ring_start_ns = %.3f" % (start * 1e9))
    print("cpu_minutes = %.2f" % pllbench.cpu_minutes())


if __name__ == "__main__":
    main()
