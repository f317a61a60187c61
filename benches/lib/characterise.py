# ---------------------------------------------------------------------------
# characterise.py    block characterisation of one corner for the loop model
# ---------------------------------------------------------------------------
import concurrent.futures
import math
import os
import re
import resource
import statistics
import subprocess

import opcheck
import pllbench

FREF       = 50e6
BANDS      = range(8)
CODES      = range(8)
CLK_LOAD   = 0.5e-12

# pll_cal select codes (s2, s1, s0), taps in ascending order
SELECT = {
    "vctrl":    (0, 0, 0),
    "vacc_lo":  (0, 0, 1),
    "vtrim_lo": (1, 0, 0),
    "vmid":     (0, 1, 0),
    "vtrim_hi": (1, 0, 1),
    "vacc_hi":  (0, 1, 1),
}
TAPS = ["vacc_lo", "vtrim_lo", "vmid", "vtrim_hi", "vacc_hi"]

# ring sweep, one transient a band
RING_START    = 40e-9      # start-up and vset's settling on the first level, at every temperature
RING_SETTLE   = 22e-9      # a 10 ns ramp to the next tap level, then 12 ns
RING_RAMP     = 10e-9      # about 10 mV/ns, which pll_ea follows at -40 C
RING_MEASURE  = 4e-9
RING_FMAX     = 2.5e9      # above band 7 with vset at the clamp, ff, -40 C
STEPS_CYCLE   = 50
TOP_STEPS     = 20         # band 7's top scan, a bound only
TOP_MARGIN    = 1.05       # over the top scan, which reads low at 20 steps a cycle
BOUND_MARGIN  = 1.03       # over the period extrapolated from the two bands above

# band scan at vmid and single-band curves
SCAN_FMAX     = 1.45e9     # band 7 runs at 1376 MHz at vmid, ff, -40 C
SCAN_SEGMENT  = 12e-9      # 8 ns after the bank steps, then the window; 26 ns read within 0.012%
CURVE_TOP     = 1.38       # vacc_hi against vmid, 1.31 to 1.33 at tt
VMID_MATCH    = 1e-3       # pllmodel search's f_vmid against the scan

# pump sweep
PUMP_VCTRL    = [0.30 + 0.05 * k for k in range(13)]

# PFD and pump charge per cycle
GAIN_ERRORS   = [0.0, -200e-12, -100e-12, 0.0, 100e-12, 200e-12]   # first cycle settles
GAIN_WIDE     = [-1000e-12, -700e-12, -400e-12, 400e-12, 700e-12, 1000e-12]
GAIN_LEAD     = 5e-9
GAIN_STEP     = 100e-12    # the delay deck only
GAIN_FINE     = 20e-12     # 100 ps moved the -200 ps cycle by up to 10% at ff, unevenly between codes
DIV_DELAY     = 160e-12    # source to div crossing at tt, measured again at each corner
GAIN_FIRST    = [3]        # pll_registers' reset trim code, on which every model run starts
WIRE_VCTRL    = 30e-15
BREAK_MAX     = 400e-12    # the narrow gain ends before the smallest wide error
GAIN_SETTLE   = 2          # zero-error cycles added before the first measured one

# filter fit frequencies
FILTER_FREQS  = [1e3, 1e6, 300e6]

# precharge
PRECHARGE_AT     = 0.2e-6
PRECHARGE_STOP   = 30e-6
PRECHARGE_TOL    = 1e-3
PRECHARGE_POINTS = 24

# regulator step
REGULATOR_BAND   = 4
REGULATOR_STEP   = 20e-3
REGULATOR_AT     = RING_START
REGULATOR_SPAN   = 32e-9      # step to the end of the run
REGULATOR_FMAX   = 1.5e9      # band 4 near vmid, ff, -40 C

# jitter decks and their figures in fs
SIGMA_DECKS = [
    ("pfd_jitter", [("pfd", "sigma_pfd_fs"), ("cp", "sigma_cp_fs")]),
    ("div_jitter", [("div", "sigma_div_fs")]),
]

# ---------------------------------------------------------------------------
# Operating point probes
# ---------------------------------------------------------------------------
# The taps deck leaves vctrl to the closed-loop select until the push, so it
# has no control preset. The ring chain decks drive vctrl from a source and
# are checked on vset, which shows pll_cal passing it.
BIAS = opcheck.Probe(control=None)
RING = opcheck.Probe(control="vset")
PUMP = opcheck.Probe()

# pfd_jitter holds a bias of its own for each pump copy, both at 0.6 V
JITTER_VCTRL = 0.6
JITTER_PROBES = [
    ("", opcheck.Probe(ib_cp="ib")),
    ("noise", opcheck.Probe(vbp="xbiasn.vbp", vbn="xbiasn.vbn", ns="xbiasn.ns", ib_cp="ibn",
                            ib_cal="ibn_cal", ib_ea="ibn_ea", vctrl="vctrln")),
]


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def need(found, names, deck):
    """The named figures of one deck, failing on a missing or non-finite one."""
    values = []
    for name in names:
        if name not in found:
            pllbench.fail("%s printed no %s" % (deck, name))
        if not math.isfinite(found[name]):
            pllbench.fail("%s printed %s = %s" % (deck, name, found[name]))
        values.append(found[name])
    return values


def read_columns(path):
    """wrdata output with vector names: a dict of name to list of floats."""
    if not os.path.exists(path):
        pllbench.fail("%s was not written" % path)
    with open(path) as f:
        names = f.readline().split()
        columns = {name: [] for name in names}
        for number, line in enumerate(f, 2):
            fields = line.split()
            if len(fields) != len(names):
                pllbench.fail("%s line %d has %d fields, expected %d"
                              % (path, number, len(fields), len(names)))
            try:
                for name, text in zip(names, fields):
                    columns[name].append(float(text))
            except ValueError:
                pllbench.fail("%s line %d is not numeric" % (path, number))
    if not names or not columns[names[0]]:
        pllbench.fail("%s holds no samples" % path)
    return columns


def mean_between(times, values, start, stop):
    """Time-weighted mean of a sampled signal over [start, stop]."""
    total, span = 0.0, 0.0
    for k in range(1, len(times)):
        t0, t1 = max(times[k - 1], start), min(times[k], stop)
        if t1 > t0:
            total += 0.5 * (values[k - 1] + values[k]) * (t1 - t0)
            span += t1 - t0
    if span < 0.9 * (stop - start):
        pllbench.fail("no samples over %.4g to %.4g s" % (start, stop))
    return total / span


def level(bit):
    return "{vdd}" if bit else "0"


def pin(name, source):
    """A control pin driven through 1 kohm, as the logic drives it."""
    return "v_%s  %s_src 0 %s\nr_%s  %s_src %s 1k\n" % (name, name, source, name, name, name)


def code_pins(prefix, value, width):
    return "".join(pin("%s%d" % (prefix, k), level((value >> k) & 1)) for k in range(width))


def select_pins(source):
    s2, s1, s0 = SELECT[source]
    return pin("s0", level(s0)) + pin("s1", level(s1)) + pin("s2", level(s2))


def bias_lines(fed):
    """pll_bias, with the input diode of its consumer on every output that no block of the deck takes."""
    lines = ["xbias   vdd vaux 0 pd ib_cp ib_cal ib_ea pll_bias",
             pin("pd", "0").rstrip()]
    loads = {
        "ib_cp":  ["xl_cp   ib_cp  ib_cp  vdd  vdd  sg13_lv_pmos w=16u l=2u ng=16 $ pll_cp input"],
        "ib_cal": ["xl_cal1 ib_cal ib_cal vdd  vdd  sg13_lv_pmos w=8u l=4u $ pll_cal input, two units",
                   "xl_cal2 ib_cal ib_cal vdd  vdd  sg13_lv_pmos w=8u l=4u"],
        "ib_ea":  ["xl_ea   ib_ea  ib_ea  vaux vaux sg13_hv_pmos w=8u l=1u $ pll_ea input"],
    }
    for port, load in loads.items():
        if port not in fed:
            lines += load
    return "\n".join(lines) + "\n"


def deck_head(title):
    return ("* %s\n.include header.spice\n.include cells.spice\n\n"
            "v_vdd   vdd  0 {vdd}\nv_vaux  vaux 0 {vaux}\n\n" % title)


# ---------------------------------------------------------------------------
# Bias cores held for a transient's operating point
# ---------------------------------------------------------------------------
# Under ngspice's gmin steps each core of pll_bias passes from a half-started
# state to its live one at about 0.9 uS (main core) and 0.5 uS (pump core) a
# node, and in a deck of the whole PLL the Newton step across that jump can
# fail (bias and calibration notes, section 10).
CORE_GATES = ("vbn", "vbn_pump")


def bias_cores(run):
    """Gate voltages of both cores of pll_bias, from pll_bias alone with its consumers' diodes."""
    names = ["core_%s_v" % gate for gate in CORE_GATES]
    text = (deck_head("pll_bias alone, gates of both cores")
            + "* bias, input diodes of every consumer\n" + bias_lines([])
            + ".control\nop\n" + BIAS.lines("op")
            + "".join("let %s = v(xbias.%s)\n" % (name, gate) for name, gate in zip(names, CORE_GATES))
            + "".join('echo "%s = $&%s"\n' % (name, name) for name in names)
            + ".endc\n.end\n")
    run.deck("bias_cores.sp", text)
    found = run.ngspice("bias_cores.sp")
    BIAS.check(found, None, source="bias_cores.sp")
    return dict(zip(CORE_GATES, need(found, names, "bias_cores.sp")))


def core_hold(cores, instance="xbias"):
    """.ic line that holds both core gates of pll_bias instance through the operating point."""
    if sorted(cores) != sorted(CORE_GATES):
        pllbench.fail("the core voltages name %s, not %s" % (", ".join(sorted(cores)), ", ".join(CORE_GATES)))
    for gate in CORE_GATES:
        if not (isinstance(cores[gate], (int, float)) and 0 < cores[gate] < 1.5):
            pllbench.fail("core gate %s = %r V is no live level" % (gate, cores[gate]))
    return ".ic " + " ".join("v(%s.%s)=%.6g" % (instance, gate, cores[gate]) for gate in CORE_GATES) + "\n"


def with_core_hold(deck, cores, instance="xbias"):
    """A deck with both core gates held for its operating point, placed ahead of its .control block."""
    if deck.count("\n.control\n") != 1:
        pllbench.fail("the deck has no single .control block to place the core hold ahead of")
    return deck.replace("\n.control\n", "\n* both bias cores held for the operating point only\n"
                        + core_hold(cores, instance) + "\n.control\n", 1)


# ---------------------------------------------------------------------------
# pll_div8 held for a transient's operating point
# ---------------------------------------------------------------------------
# pll_div8 has no reset, and its TSPC stages are held by leakage alone on a
# stopped or mid-rail clock, so the last gmin step can fail on them (bias and
# calibration notes, section 10.3).
MONITOR_NODES = ("o1", "o2", "o3")


def monitor_hold(run, instance="xdiv8"):
    """.ic line of pll_div8 instance with every stage precharged, the state that it keeps on a low clock."""
    path = os.path.join(run.folder, "cells.spice")
    if not os.path.exists(path):
        pllbench.fail("%s is missing" % path)
    with open(path) as f:
        cells = f.read()
    body = re.search(r"^\.subckt\s+pll_div8\b(.*?)^\.ends", cells, re.M | re.S | re.I)
    if not body:
        pllbench.fail("the run's cells hold no pll_div8")
    missing = [name for name in MONITOR_NODES if not re.search(r"\b%s\b" % name, body.group(1))]
    if missing:
        pllbench.fail("pll_div8 has no net %s" % ", ".join(missing))
    return ".ic " + " ".join("v(%s.%s)={vdd}" % (instance, name) for name in MONITOR_NODES) + "\n"


SHUNT = ".option rshunt=1e12\n"


def write_deck(run, name, text):
    """A characterisation deck in the run folder, every node shunted by 1 Tohm.

    Without the shunt the taps deck at ss, -40 C, 1.14 V reached its second
    point only through source stepping, with singular steps in pll_cal's
    ladder, and the chain's operating point failed every gmin and source step.
    It draws under 1.3 pA a node.
    """
    if SHUNT not in text:
        text = text.replace(".include cells.spice\n", ".include cells.spice\n" + SHUNT, 1)
    if SHUNT not in text:
        pllbench.fail("deck %s includes no cells.spice" % name)
    return run.deck(name, with_monitor_hold(run, name, text))


MONITOR_LINE = re.compile(r"^xdiv8\s+\S+\s+\S+\s+\S+\s+\S+\s+pll_div8\s*$", re.M)


def with_monitor_hold(run, name, text):
    """A deck that loads clk_loc with pll_div8 holds its stages for the operating point.

    The scan deck of pll_top's loads, at ss, -40 C, failed its operating
    point with the rst-held prescaler in the loads: every gmin and source
    step ended in NaN, and holding pll_div8 alone (or both bias cores alone)
    let it converge (bias and calibration notes, section 10.5). An .ic acts
    on a transient's operating point alone, so a deck with no transient, one
    that already holds pll_div8, or one without it, is written as it is.
    """
    if not MONITOR_LINE.search(text) or ".ic v(xdiv8." in text or not re.search(r"^tran ", text, re.M):
        return text
    if text.count("\n.control\n") != 1:
        pllbench.fail("deck %s has no single .control block to place pll_div8's hold ahead of" % name)
    return text.replace("\n.control\n", "\n* pll_div8 held for the operating point only\n"
                        + monitor_hold(run) + ".control\n", 1)


# A direct Newton start from zero runs pll_cal's select logic to NaN, because
# the kit's OSDI models have no voltage limiting, so decks that hold pll_cal
# start from gmin stepping (bias and calibration notes, section 5).
NO_DIRECT = ".options noopiter\n"


def pwl(points):
    return "pwl(" + " ".join("%.6g %s" % (t, v) for t, v in points) + ")"


# ---------------------------------------------------------------------------
# Taps and clamp
# ---------------------------------------------------------------------------
def taps(run):
    """pll_cal taps with its real bias, and vset held by the clamp."""
    text = (deck_head("pll_cal taps and clamp level")
            + "* bias\n" + bias_lines(["ib_cal"])
            + "\n* calibration, closed-loop select\n"
            + "xcal    vdd 0 ib_cal pre s0 s1 s2 vctrl vset pll_cal\n"
            + pin("pre", "0") + select_pins("vctrl")
            + "cw_vctrl vctrl 0 30f $ 150 um, pump to filter and pll_cal\n"
            + "cw_vset  vset  0 10f $ 50 um, pll_cal to pll_ea\n\n"
            + "* The pump at code 7 pushes vctrl into the clamp. The push is swept up\n"
            + "* from zero, because a plain operating point at ss, -40 C settles with\n"
            + "* vctrl above vdd and the clamp amplifier cut off. Without the node shunt,\n"
            + "* steps of 19 uA gave a singular Newton step in pll_cal's ladder at ff, -40 C.\n"
            + "i_push  0 vctrl 57u\n\n"
            + NO_DIRECT
            + ".control\ndc i_push 0 57u 3u\n" + BIAS.lines("dc")
            + "".join("let tap_%s = v(xcal.%s)[19]\n" % (t, t) for t in TAPS)
            + "let tap_vclamp = v(vset)[19]\nlet tap_vclamp_ref = v(xcal.vclamp)[19]\n"
            + "print " + " ".join("tap_" + t for t in TAPS + ["vclamp", "vclamp_ref"]) + "\n"
            + ".endc\n.end\n")
    write_deck(run, "taps.sp", text)
    found = run.ngspice("taps.sp")
    BIAS.check(found, None, source="taps.sp")
    names = TAPS + ["vclamp"]
    values = need(found, ["tap_" + t for t in names], "taps.sp")
    result = dict(zip(names, values))
    ordered = [result[t] for t in TAPS]
    if ordered != sorted(ordered) or not 0 < ordered[0] < ordered[-1] < run.vdd:
        pllbench.fail("taps out of order: %s" % ", ".join("%.4f" % v for v in ordered))
    if not result["vacc_hi"] < result["vclamp"] < run.vdd:
        pllbench.fail("clamp level %.4f V is not between vacc_hi and vdd" % result["vclamp"])
    return result


# ---------------------------------------------------------------------------
# Ring frequency against vset
# ---------------------------------------------------------------------------
def top_loads(presc_rst="0"):
    """The dividers on clk_loc, clk_out's load and the estimated wires of pll_top.

    presc_rst is the prescaler's rst node: 0 for a running ring, which the
    prescaler counts as in the closed loop, and vdd for a deck whose clk_loc
    stands still, on which the prescaler's dynamic nodes have no level of
    their own until rst holds them.
    """
    if presc_rst not in ("0", "vdd"):
        pllbench.fail("the prescaler's rst is 0 or vdd, not %r" % (presc_rst,))
    return ("* next stages and wires of pll_top\n"
            + "xpresc  vdd 0 clk_loc %s mc pout rst_loc pll_presc\n" % presc_rst
            + "xdiv8   vdd 0 clk_loc mon8 pll_div8\n"
            + pin("mc", "0")
            + "c_out   clk_out 0 %g\n" % CLK_LOAD
            + "cw_vctrl vctrl   0 30f $ 150 um, pump to filter and pll_cal\n"
            + "cw_vset  vset    0 10f $ 50 um, pll_cal to pll_ea\n"
            + "cw_gate  gate    0 10f $ 50 um, pll_ea to pass device\n"
            + "cw_vring vring   0 20f $ 100 um, regulator sense line\n"
            + "cw_clk   clk_loc 0 40f $ 200 um, buffer to both dividers\n"
            + "cw_pout  pout    0 10f $ 50 um, prescaler to counters\n"
            + "cw_ph0   ph0     0 10f $ 50 um, ring tap to buffer\n\n")


def chain_lines():
    """Bias, calibration, regulator, ring and buffer with the loads of pll_top."""
    return ("* bias, calibration, regulator, ring, buffer\n" + bias_lines(["ib_cal", "ib_ea"])
            + "xcal    vdd 0 ib_cal pre s0 s1 s2 vctrl vset pll_cal\n"
            + "xea     vaux 0 ib_ea vset vring gate pll_ea\n"
            + "xvco    vaux vdd 0 gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco\n"
            + "xbuf    vdd 0 ph0 clk_loc clk_out pll_outbuf\n\n"
            + top_loads()
            + "* The ring rests at its balance point after the operating point, and\n"
            + "* without this 10 fC kick band 4 at tt first switched after 15 ns,\n"
            + "* too late for the first level (loop bring-up notes, section 9).\n"
            + "i_kick  0 ph0 pulse(0 100u 1n 50p 50p 100p 1)\n\n")


def segment_end(k, first=RING_START, segment=RING_SETTLE + RING_MEASURE):
    return first + k * segment


def ring_deck(vdd, band, step, levels, first=RING_START, taps=TAPS, name=None,
              options="method=trap noopiter"):
    """One band, vctrl ramped through the tap levels in ascending order in one transient.

    pll_cal passes vctrl (closed-loop select), driven by a source, because
    vset then has the low impedance that the loop filter gives it in the
    loop. Selected from the ladder itself, vset sits on a tap of about
    30 kohm, and the kick of the regulator's input pair had not died out
    12 ns after each step: its mean read up to 5.5 mV high, the frequency
    up to 2% low and the band's slope 6% steep. Each step is a ramp of
    RING_RAMP, because a 100 mV step in 50 ps slewed pll_ea's first stage
    past its gate drive at ff, -40 C and pulled vring down by 0.19 V, and
    a 4 ns ramp still slowed the ring at tt, -40 C (loop bring-up notes,
    section 7).
    """
    name = name or "ring_b%d" % band
    edge = RING_RAMP
    points = []
    for k, tap in enumerate(taps):
        start = segment_end(k - 1, first) if k else 0.0
        value = "%.5f" % levels[tap]
        if not points:
            points.append((0.0, value))
        else:
            points += [(start, points[-1][1]), (start + edge, value)]
    stop = segment_end(len(taps) - 1, first)
    where = "the five tap levels" if list(taps) == TAPS else ", ".join(taps)
    return (deck_head("ring frequency against vset, band %d at %s" % (band, where))
            + chain_lines()
            + "* vctrl at the tap levels through the closed-loop select\n"
            + "v_vc    vctrl 0 %s\n\n" % pwl(points)
            + "* control pins\n" + pin("pre", "0") + code_pins("b", band, 3) + select_pins("vctrl")
            + "\n* the default start gave a point the transient could not leave at ff, -40 C, band 5\n"
            + ".options %s\n" % options
            + ".control\nsave v(clk_out) v(vset) %s\n" % RING.saves()
            + "tran %.4g %.6g 0 %.4g\n" % (step, stop, step) + RING.lines("tran")
            + "set wr_singlescale\nset wr_vecnames\nwrdata %s.txt v(clk_out) v(vset)\n" % name
            + ".endc\n.end\n")


def segment_points(run, path, count, first=RING_START, what="segment",
                   segment=RING_SETTLE + RING_MEASURE):
    """(mean vset, frequency) at the end of each of count segments of a ring wave."""
    wave = read_columns(path)
    edges = [t for key, t in edges_of(path, "v(clk_out)", run) if key == "edge"]
    points = []
    for k in range(count):
        stop = segment_end(k, first, segment)

        # at least one whole period, which reaches back past the window below 500 MHz
        before = [t for t in edges if t < stop]
        if len(before) < 2:
            pllbench.fail("%s %d gave fewer than two edges" % (what, k))
        start = min(stop - RING_MEASURE, before[-2] - 1e-12)
        if start < stop - RING_MEASURE - (segment - RING_MEASURE) / 3:
            pllbench.fail("%s %d runs too slowly for its segment" % (what, k))
        freq = pllbench.pllmeas("freq", path, "v(clk_out)", "--vth", run.vdd / 2,
                                "--from", start, "--to", stop)
        if "freq_hz" not in freq:
            pllbench.fail("pllmeas freq gave no frequency for %s %d" % (what, k))
        points.append((mean_between(wave["time"], wave["v(vset)"], start, stop), freq["freq_hz"]))
    return points


def ring_points(run, band, fmax, levels, first=RING_START, taps=TAPS, name=None,
                options="method=trap noopiter", steps=STEPS_CYCLE):
    """(vset, frequency) at the tap levels of one band, steps a cycle at fmax."""
    step = 1.0 / (steps * fmax)
    name = name or "ring_b%d" % band
    write_deck(run, name + ".sp", ring_deck(run.vdd, band, step, levels, first, taps, name, options))
    RING.check(run.ngspice(name + ".sp"), levels[taps[0]], source=name + ".sp")
    points = segment_points(run, os.path.join(run.folder, name + ".txt"), len(taps), first,
                            "band %d level" % band)
    if any(f1 <= f0 or v1 <= v0 for (v0, f0), (v1, f1) in zip(points, points[1:])):
        pllbench.fail("band %d frequency does not rise with vset" % band)
    return points


def ring_band(run, band, fmax, levels, first=RING_START, taps=TAPS, name=None,
              options="method=trap noopiter"):
    """(vset, frequency) at the tap levels of one band, the time step set for fmax."""
    points = ring_points(run, band, fmax, levels, first, taps, name, options)
    if points[-1][1] > fmax:
        pllbench.fail("band %d ran at %.0f MHz, above the %.0f MHz its time step allows"
                      % (band, points[-1][1] / 1e6, fmax / 1e6))
    return points


def band_bound(tops, band):
    """Highest frequency that band can reach, from the tops of the bands above it.

    The period falls nearly in a line with the bank code, so it is extrapolated
    from the two nearest bands above and given BOUND_MARGIN. The top of the
    nearest band above is never exceeded, because no band is faster than it.
    """
    above = sorted(b for b in tops if b > band)[:2]
    if not above:
        pllbench.fail("band %d has no measured band above it" % band)
    nearest = tops[above[0]]
    if len(above) < 2:
        return nearest
    near, far = 1.0 / nearest, 1.0 / tops[above[1]]
    if not far < near:
        pllbench.fail("band %d runs no slower than band %d" % (above[0], above[1]))
    period = near + (above[0] - band) * (near - far) / (above[1] - above[0])
    return min(nearest, BOUND_MARGIN / period)


def band_curve(run, band, levels, bound, first=RING_START):
    """(vset, frequency) of one band at the five tap levels, in one transient.

    The band runs at the step for bound, and again at BOUND_MARGIN over its
    own top where it ran faster.
    """
    points = ring_points(run, band, bound, levels, first)
    if points[-1][1] > bound:
        points = ring_band(run, band, BOUND_MARGIN * points[-1][1], levels, first)
    return points


def ring(run, levels, first=RING_START):
    """Records (band, vset, frequency) over every band and tap level.

    Band 7 runs first at the step for its own top, which a short coarse run
    at vacc_hi gives, and band 6 at the step for band 7's top. The other
    bands then run in two chains side by side, the odd bands and the even
    ones, each band at the step for the bound that band_bound gives from
    bands 7 and 6 and the bands before it in its chain.
    """
    scan = ring_points(run, 7, RING_FMAX, levels, first, ["vacc_hi"], "ring_top", steps=TOP_STEPS)
    points = {7: band_curve(run, 7, levels, TOP_MARGIN * scan[0][1], first)}
    points[6] = band_curve(run, 6, levels, band_bound({7: points[7][-1][1]}, 6), first)

    def chain(bands):
        tops = {band: points[band][-1][1] for band in (7, 6)}
        for band in bands:
            points[band] = band_curve(run, band, levels, band_bound(tops, band), first)
            tops[band] = points[band][-1][1]

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        chains = [pool.submit(chain, [5, 3, 1]), pool.submit(chain, [4, 2, 0])]
        for future in chains:
            future.result()
    if sorted(points) != list(BANDS):
        pllbench.fail("the ring sweep missed bands %s" % sorted(set(BANDS) - set(points)))
    return sorted((band, vset, freq) for band, rows in points.items() for vset, freq in rows)


# ---------------------------------------------------------------------------
# Band scan at vmid
# ---------------------------------------------------------------------------
def scan_deck(step, levels, first, options="method=trap noopiter", segment=SCAN_SEGMENT):
    """Every band in one transient, vctrl at vmid, the bank stepped up at each segment end."""
    bands = list(BANDS)
    stop = segment_end(len(bands) - 1, first, segment)
    pins = ""
    for bit in range(3):
        points = [(0.0, level(bands[0] >> bit & 1))]
        for k in range(1, len(bands)):
            start = segment_end(k - 1, first, segment)
            points += [(start, points[-1][1]), (start + 50e-12, level(bands[k] >> bit & 1))]
        pins += pin("b%d" % bit, pwl(points))
    return (deck_head("ring frequency at vmid, bands 0 to 7 in one transient")
            + chain_lines()
            + "* vctrl at vmid through the closed-loop select\n"
            + "v_vc    vctrl 0 %.5f\n\n" % levels["vmid"]
            + "* control pins\n" + pin("pre", "0") + pins + select_pins("vctrl")
            + "\n.options %s\n" % options
            + ".control\nsave v(clk_out) v(vset) %s\n" % RING.saves()
            + "tran %.4g %.6g 0 %.4g\n" % (step, stop, step) + RING.lines("tran")
            + "set wr_singlescale\nset wr_vecnames\nwrdata scan.txt v(clk_out) v(vset)\n"
            + ".endc\n.end\n")


def scan_points(run, bound, levels, first, options, segment=None):
    segment = segment or SCAN_SEGMENT
    step = 1.0 / (STEPS_CYCLE * bound)
    write_deck(run, "scan.sp", scan_deck(step, levels, first, options, segment))
    RING.check(run.ngspice("scan.sp"), levels["vmid"], source="scan.sp")
    return segment_points(run, os.path.join(run.folder, "scan.txt"), len(BANDS), first, "band",
                          segment)


def scan(run, levels, first=RING_START, options="method=trap noopiter"):
    """{band: (vset, frequency)} of every band at vmid, from one transient.

    Band 7 is read at STEPS_CYCLE steps a cycle of SCAN_FMAX, and the scan
    runs again at BOUND_MARGIN over band 7 where band 7 ran faster.
    """
    points = scan_points(run, SCAN_FMAX, levels, first, options)
    if points[-1][1] > SCAN_FMAX:
        bound = BOUND_MARGIN * points[-1][1]
        points = scan_points(run, bound, levels, first, options)
        if points[-1][1] > bound:
            pllbench.fail("band 7 ran at %.0f MHz at vmid, above the %.0f MHz its time step allows"
                          % (points[-1][1] / 1e6, bound / 1e6))
    return checked_scan(dict(zip(BANDS, points)), levels["vmid"])


def checked_scan(scanned, vmid):
    """The scan, failing on a missing band, vset off vmid or a frequency that falls with the band."""
    if sorted(scanned) != list(BANDS):
        pllbench.fail("the scan holds bands %s, not 0 to 7" % sorted(scanned))
    for band, (vset, freq) in sorted(scanned.items()):
        if abs(vset - vmid) > 1e-3:
            pllbench.fail("band %d was scanned at vset = %.4f V, not vmid (%.4f V)" % (band, vset, vmid))
        if not freq > 0:
            pllbench.fail("band %d gave %g Hz in the scan" % (band, freq))
    freqs = [scanned[band][1] for band in BANDS]
    if any(f1 <= f0 for f0, f1 in zip(freqs, freqs[1:])):
        pllbench.fail("the band scan at vmid does not rise with the band: %s MHz"
                      % ", ".join("%.1f" % (f / 1e6) for f in freqs))
    return scanned


def curve_bound(scanned, band):
    """Time-step bound of a band's curve from its frequency at vmid."""
    return CURVE_TOP * scanned[band][1]


# ---------------------------------------------------------------------------
# Band search and lock point
# ---------------------------------------------------------------------------
def head_records(corner, vdd, levels):
    return ([("corner", corner), ("fref", FREF), ("vdd", vdd)]
            + [("tap", name, levels[name]) for name in TAPS + ["vclamp"]])


def ring_records(scanned, curves):
    """Ring records: a band's curve where it has one, else its scan point at vmid.

    A scan point is never added to a band with a curve, because it lies
    within a fraction of a millivolt of the curve's vmid point at a frequency
    0.3 to 0.5% higher, which the model would read as a falling curve or as
    a slope many times too steep.
    """
    records = []
    for band in BANDS:
        if band in curves:
            records += [("ring", band, vset, freq) for vset, freq in curves[band]]
        elif band in scanned:
            records.append(("ring", band) + tuple(scanned[band]))
        else:
            pllbench.fail("band %d has neither a curve nor a scan point" % band)
    return records


def search(run, corner, levels, scanned, n):
    """Band that pll_ctrl's band search hands to its acceptance test at N, from the scan alone."""
    path = write(os.path.join(run.folder, "search.txt"),
                 head_records(corner, run.vdd, levels) + ring_records(scanned, {}),
                 ["taps and band scan for pllmodel search, corner %s" % corner])
    found = pllbench.pllmodel("search", path, "--n", n, expect=("band", "f_vmid_mhz"))
    return searched_band(found, scanned, n)


def searched_band(found, scanned, n):
    """The band of a pllmodel search, checked against the scan's frequency at vmid."""
    band = found["band"]
    if band != int(band) or int(band) not in scanned:
        pllbench.fail("pllmodel search gave band %g at N = %d" % (band, n))
    band = int(band)
    expected = scanned[band][1] / 1e6
    if abs(found["f_vmid_mhz"] / expected - 1) > VMID_MATCH:
        pllbench.fail("pllmodel search gave %.2f MHz for band %d at vmid, the scan %.2f MHz"
                      % (found["f_vmid_mhz"], band, expected))
    return band


def lock_point(points, target):
    """vset at which a curve gives target, on the segment about it."""
    points = sorted(points)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if not (v1 > v0 and f1 > f0):
            pllbench.fail("the curve does not rise with vset near %.4f V" % v1)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 <= target <= f1:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    pllbench.fail("%.1f MHz lies outside the curve (%.1f to %.1f MHz)"
                  % (target / 1e6, points[0][1] / 1e6, points[-1][1] / 1e6))


class Search:
    """Bands that pllmodel search picks at each N, and one pump-gain level for them.

    bands and gain_vctrl are the arguments of characterise. The level is the
    median over N of the lock points, each on the curve of its own band.
    """

    def __init__(self, run, corner, divides):
        self.run, self.corner, self.divides = run, corner, list(divides)
        self.picks, self.locks = {}, {}

    def bands(self, levels, scanned):
        for n in self.divides:
            self.picks[n] = search(self.run, self.corner, levels, scanned, n)
        return sorted(set(self.picks.values()))

    def gain_vctrl(self, levels, curves):
        for n in self.divides:
            band = self.picks[n]
            if band not in curves:
                pllbench.fail("band %d of N = %d has no curve" % (band, n))
            self.locks[n] = lock_point(curves[band], n * FREF)
        return statistics.median(self.locks.values())


# ---------------------------------------------------------------------------
# Pump current against vctrl
# ---------------------------------------------------------------------------
def pump(run):
    """Records (code, vctrl, iup, idn), magnitudes from a DC sweep."""
    lines = []
    for code in CODES:
        for k in range(3):
            lines.append("alter v_t%d dc = %g" % (k, run.vdd * ((code >> k) & 1)))
        for side, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            lines += ["alter v_up dc = %g" % (run.vdd * up), "alter v_upb dc = %g" % (run.vdd * (1 - up)),
                      "alter v_dn dc = %g" % (run.vdd * dn), "alter v_dnb dc = %g" % (run.vdd * (1 - dn)),
                      "dc v_vc %.3f %.3f %.3f" % (PUMP_VCTRL[0], PUMP_VCTRL[-1] + 1e-6,
                                                  PUMP_VCTRL[1] - PUMP_VCTRL[0]),
                      PUMP.lines("dc", pump_tag(code, side)).rstrip("\n"),
                      "wrdata pump_c%d_%s.txt i(v_vc)" % (code, side)]
    text = (deck_head("pump current against vctrl, every trim code")
            + "* bias and pump\n" + bias_lines(["ib_cp"])
            + "xcp     vdd 0 up upb dn dnb t0 t1 t2 ib_cp vctrl pll_cp\n"
            + "cw_vctrl vctrl 0 30f $ 150 um, pump to filter and pll_cal\n"
            + "v_vc    vctrl 0 0.6\n\n"
            + "* steering and trim pins\n"
            + pin("up", "0") + pin("upb", "{vdd}") + pin("dn", "0") + pin("dnb", "{vdd}")
            + code_pins("t", 0, 3)
            + "\n.control\nset wr_singlescale\nset wr_vecnames\n"
            + "\n".join(lines) + "\n.endc\n.end\n")
    write_deck(run, "pump.sp", text)
    found = run.ngspice("pump.sp")
    for code in CODES:
        for side in ("up", "dn"):
            PUMP.check(found, PUMP_VCTRL[0], source="pump.sp", tag=pump_tag(code, side))
    records = []
    for code in CODES:
        currents = {}
        for side, sign in (("up", 1.0), ("dn", -1.0)):
            wave = read_columns(os.path.join(run.folder, "pump_c%d_%s.txt" % (code, side)))
            if "i(v_vc)" not in wave or len(wave["i(v_vc)"]) != len(PUMP_VCTRL):
                pllbench.fail("pump sweep of code %d %s is incomplete" % (code, side))
            current = wave["i(v_vc)"]
            # i(v_vc) is the current into vctrl's source, positive while up sources
            currents[side] = [sign * i for i in current]
            if min(currents[side]) <= 0:
                pllbench.fail("pump %s current of code %d has the wrong sign" % (side, code))
        for k, vctrl in enumerate(PUMP_VCTRL):
            records.append((code, vctrl, currents["up"][k], currents["dn"][k]))
    return records


def pump_tag(code, side):
    return "c%d_%s" % (code, side)


def pump_at(records, code, vctrl):
    """Mean of up and down current of one code at the sweep point nearest vctrl."""
    rows = [r for r in records if r[0] == code]
    row = min(rows, key=lambda r: abs(r[1] - vctrl))
    return 0.5 * (row[2] + row[3])


# ---------------------------------------------------------------------------
# PFD and pump charge against phase error
# ---------------------------------------------------------------------------
def divider_points(errors, delay):
    """Divider source points, one cycle an error; div rises as the source falls."""
    period = 1.0 / FREF
    edge = 40e-12
    points = [(0.0, "{vdd}")]
    for k, error in enumerate(errors):
        rise = GAIN_LEAD + k * period + error - delay
        points += [(rise, "{vdd}"), (rise + edge, "0"),
                   (rise + period / 2, "0"), (rise + period / 2 + edge, "{vdd}")]
    return points


def clock_lines(points):
    """Reference pulse through 100 ohm, and div from a copy of the last stages of pll_count."""
    return ("* reference, 100 ps edges through 100 ohm as in the loop bench\n"
            + "v_ref   ref_src 0 pulse(0 {vdd} %.6g 100p 100p 9.9n 20n)\n" % (GAIN_LEAD - 50e-12)
            + "r_ref   ref_src ref 100\n\n"
            + "* divider output of pll_count, its od stage copied as an inverter\n"
            + "v_ds    div_src 0 %s\n" % pwl(points)
            + "xmd1p   od    div_src vdd vdd sg13_lv_pmos w=1.0u l=0.13u\n"
            + "xmd1n   od    div_src 0   0   sg13_lv_nmos w=0.4u l=0.13u\n"
            + "xmd2p   odb   od      vdd vdd sg13_lv_pmos w=0.8u l=0.13u\n"
            + "xmd2n   odb   od      0   0   sg13_lv_nmos w=0.4u l=0.13u\n"
            + "xmd3p   div   odb     vdd vdd sg13_lv_pmos w=3.2u l=0.13u\n"
            + "xmd3n   div   odb     0   0   sg13_lv_nmos w=1.6u l=0.13u\n\n")


def gain_deck(vdd, vhold, delay, codes, errors, on_filter=False, step=GAIN_STEP):
    """PFD and pump over cycles of set error, into a held vctrl or through an ammeter into pll_lf."""
    period = 1.0 / FREF
    cycles = len(errors)
    points = divider_points(errors, delay)
    stop = GAIN_LEAD + cycles * period - GAIN_LEAD / 2
    vh = vdd / 2
    meter = "v_am" if on_filter else "v_vc"
    lines = []
    for code in codes:
        for k in range(3):
            lines.append("alter v_t%d dc = %g" % (k, vdd * ((code >> k) & 1)))
        lines.append("tran %.4g %.6g 0 %.4g" % (step / 10, stop, step))
        lines.append(PUMP.lines("tran", gain_tag(code)).rstrip("\n"))
        for k in range(1, cycles):
            t_ref = GAIN_LEAD + k * period
            tag = "c%d_k%d" % (code, k)
            start, stop_q = t_ref - period / 4, t_ref + 3 * period / 4
            lines += [
                "meas tran q_%s integ i(%s) from=%.6g to=%.6g" % (tag, meter, start, stop_q),
                "meas tran tr_%s when v(ref)=%.4f rise=1 from=%.6g" % (tag, vh, t_ref - 2e-9),
                "meas tran td_%s when v(div)=%.4f rise=1 from=%.6g" % (tag, vh, t_ref - 2e-9),
                "echo \"q_%s = $&q_%s\"" % (tag, tag),
                "let dt_%s = td_%s - tr_%s" % (tag, tag, tag),
                "echo \"dt_%s = $&dt_%s\"" % (tag, tag),
            ]
            if errors[k] == 0.0:
                lines += [
                    "meas tran ur_%s when v(up)=%.4f rise=1 from=%.6g" % (tag, vh, t_ref - 2e-9),
                    "meas tran uf_%s when v(up)=%.4f fall=1 from=%.6g" % (tag, vh, t_ref - 2e-9),
                    "meas tran dr_%s when v(dn)=%.4f rise=1 from=%.6g" % (tag, vh, t_ref - 2e-9),
                    "meas tran df_%s when v(dn)=%.4f fall=1 from=%.6g" % (tag, vh, t_ref - 2e-9),
                    "let ov_%s = min(uf_%s, df_%s) - max(ur_%s, dr_%s)" % ((tag,) * 5),
                    "echo \"overlap_%s = $&ov_%s\"" % (tag, tag),
                ]
    if on_filter:
        # The ammeter counts the charge into the filter and the vctrl wire, as the loop sees it.
        # vctrl is held at vhold through 1 Mohm, whose time constant with C1 is
        # about 0.3 ms. With .ic alone the operating point at ff, -40 C failed
        # every gmin and source step, and the transient fallback left vctrl at
        # 0.234 V in place of 0.573 V.
        output = ("xcp     vdd 0 up upb dn dnb t0 t1 t2 ib_cp cp_out pll_cp\n"
                  + "v_am    cp_out vctrl 0\n"
                  + "xlf     vctrl 0 pll_lf\n"
                  + "v_vhold vhold 0 %.5f\n" % vhold
                  + "r_vhold vhold vctrl 1meg\n")
    else:
        output = ("xcp     vdd 0 up upb dn dnb t0 t1 t2 ib_cp vctrl pll_cp\n"
                  + "v_vc    vctrl 0 %.5f\n" % vhold)
    text = (deck_head("PFD and pump charge per reference cycle against phase error")
            + "* bias, PFD, pump\n" + bias_lines(["ib_cp"])
            + "xpfd    vdd 0 ref div hold up upb dn dnb pll_pfd\n"
            + output
            + "cw_vctrl vctrl 0 %g $ 150 um, pump to filter and pll_cal\n" % WIRE_VCTRL
            + "cw_div   div   0 30f $ 150 um, counters to PFD\n\n"
            + clock_lines(points)
            + "* control pins\n" + pin("hold", "0") + code_pins("t", 0, 3)
            + "\n* With hold low the PFD can also rest with up latched on. At tt, -40 C the\n"
            + "* wide deck's operating point failed gmin and source stepping, and ngspice's\n"
            + "* transient operating point ended there with vctrl at 0.75 to 1.18 V, so both\n"
            + "* flip-flops start reset.\n"
            + ".ic v(xpfd.qu)=0 v(xpfd.qd)=0\n"
            + ".options method=trap reltol=1e-4\n"
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    return text


def gain_tag(code):
    return "c%d" % code


def check_gain(found, codes, vhold, deck):
    """The operating point of every code's transient in a gain deck, vctrl at vhold."""
    for code in codes:
        PUMP.check(found, vhold, source=deck, tag=gain_tag(code))
    return found


def fit_slope(x, y):
    """Least-squares slope of y against x."""
    if len(x) < 2 or len(x) != len(y):
        pllbench.fail("a slope needs two or more points")
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    spread = sum((a - mean_x) ** 2 for a in x)
    if spread == 0:
        pllbench.fail("a slope needs two distinct x values")
    return sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread


def fit_wide(errors, charges):
    """Slope and excess charge of q = slope t + excess sign(t), least squares."""
    signs = [1.0 if t > 0 else -1.0 for t in errors]
    if len(errors) < 2 or len(set(signs)) < 2 or len(errors) != len(charges):
        pllbench.fail("the wide fit needs errors of both signs")
    stt = sum(t * t for t in errors)
    sts = sum(t * g for t, g in zip(errors, signs))
    sss = float(len(errors))
    sqt = sum(q * t for q, t in zip(charges, errors))
    sqs = sum(q * g for q, g in zip(charges, signs))
    det = stt * sss - sts * sts
    if det <= 0:
        pllbench.fail("the wide fit is singular")
    return (sqt * sss - sqs * sts) / det, (stt * sqs - sts * sqt) / det


def pump_break(narrow, wide, excess):
    """Single-sided time at which the narrow line meets the wide one, within 0 to BREAK_MAX."""
    if narrow <= wide or excess <= 0:
        return 0.0
    return min(excess / (narrow - wide), BREAK_MAX)


def gain_cycles(found, code, errors, first, deck):
    """Charge and measured error of every cycle from first on, each within 10 ps of its nominal."""
    charge, error = {}, {}
    for k in range(first, len(errors)):
        tag = "c%d_k%d" % (code, k)
        charge[k], error[k] = need(found, ["q_" + tag, "dt_" + tag], deck)
        if abs(error[k] - errors[k]) > 10e-12:
            pllbench.fail("code %d cycle %d of %s ran at %.1f ps, not %.0f ps"
                          % (code, k, deck, error[k] * 1e12, errors[k] * 1e12))
    return charge, error


def pump_gain(run, vhold, pool=None, codes=GAIN_FIRST, delay=None):
    """Charge per cycle against t_div - t_ref for the codes given, offset and reset overlap, at vhold.

    Both decks hold vctrl at vhold, the lock point of the band in use, and
    run at a 20 ps step, one deck of each kind a code. The held deck gives
    the narrow slope, the offset and the reset overlap. The wide deck drives
    pll_lf through an ammeter over errors of 0.4 to 1 ns, where a held vctrl
    gave 3 to 6% more charge than the filter takes. The divider buffer delay
    is measured first unless given. With a pool, the decks run on it side by
    side.
    """
    codes = sorted(set(codes))
    if not codes or not set(codes) <= set(CODES):
        pllbench.fail("no gain decks can be made of codes %s" % codes)
    if delay is None:
        write_deck(run, "gain_delay.sp", gain_deck(run.vdd, vhold, DIV_DELAY, [3], [0.0, 0.0]))
        found = check_gain(simulate(run, ["gain_delay.sp"], pool)[0], [3], vhold, "gain_delay.sp")
        delay = DIV_DELAY + need(found, ["dt_c3_k1"], "gain_delay.sp")[0]
    if not 0 < delay < 1e-9:
        pllbench.fail("the divider buffer delay of %.3g s is out of range" % delay)

    # the first cycles after the start carried up to 1 fC of their own, so both decks wait longer
    held_errors, wide_errors = gain_errors()
    names = []
    for code in codes:
        held_name, wide_name = gain_names(code)
        write_deck(run, held_name, gain_deck(run.vdd, vhold, delay, [code], held_errors, step=GAIN_FINE))
        write_deck(run, wide_name, gain_deck(run.vdd, vhold, delay, [code], wide_errors,
                                             on_filter=True, step=GAIN_FINE))
        names += [held_name, wide_name]
    results = simulate(run, names, pool)
    held, wide = {}, {}
    for code, held_found, wide_found in zip(codes, results[0::2], results[1::2]):
        held_name, wide_name = gain_names(code)
        held.update(check_gain(held_found, [code], vhold, held_name))
        wide.update(check_gain(wide_found, [code], vhold, wide_name))
    gain = gain_figures(held, wide, codes)
    gain["delay"] = delay
    return gain


def gain_names(code):
    """The held and the wide gain deck of one code."""
    return "gain_c%d.sp" % code, "gain_wide_c%d.sp" % code


def merge_gain(gain, added):
    """The figures of two gain runs at one vctrl, per code, with offset and reset over every code."""
    if set(gain["codes"]) & set(added["codes"]):
        pllbench.fail("codes %s have gain figures already" % sorted(set(gain["codes"]) & set(added["codes"])))
    per_code = {}
    for part in (gain, added):
        for k, code in enumerate(part["codes"]):
            per_code[code] = [part[key][k] for key in GAIN_LISTS]
    codes = sorted(per_code)
    merged = {key: [per_code[code][j] for code in codes] for j, key in enumerate(GAIN_LISTS)}
    merged.update(codes=codes, delay=gain["delay"])
    return with_means(merged)


def with_means(gain):
    """gain with offset and reset, the means of its per-code offsets and overlaps."""
    gain.update(offset=sum(gain["offsets"]) / len(gain["offsets"]),
                reset=sum(gain["overlaps"]) / len(gain["overlaps"]))
    return gain


def gain_errors():
    """Nominal errors of every cycle of the held and the wide deck."""
    return [0.0] * GAIN_SETTLE + GAIN_ERRORS, [0.0] * (GAIN_SETTLE + 2) + GAIN_WIDE


GAIN_LISTS = ("slopes", "wide", "excess", "breaks", "offsets", "overlaps", "detail")


def gain_figures(held, wide_found, codes=CODES):
    """Slopes, break, offset and overlap per code from the figures of both gain decks.

    Each list follows codes. offset and reset are the means over these codes.
    """
    held_errors, wide_errors = gain_errors()
    lead = GAIN_SETTLE
    slopes, wides, excesses, breaks, offsets, overlaps, detail = [], [], [], [], [], [], []
    zero = lead + GAIN_ERRORS.index(0.0, 1)
    narrow_cycles = range(lead + 1, len(held_errors))
    wide_zero = lead + 1
    wide_cycles = range(lead + 2, len(wide_errors))
    codes = list(codes)
    if not codes:
        pllbench.fail("the gain figures need at least one code")
    for code in codes:
        held_name, wide_name = gain_names(code)
        charge, error = gain_cycles(held, code, held_errors, lead + 1, held_name)
        near = [k for k in narrow_cycles if abs(held_errors[k]) == 100e-12]
        low, high = sorted(near, key=lambda k: error[k])
        narrow = (charge[high] - charge[low]) / (error[high] - error[low])
        slope = fit_slope([error[k] for k in narrow_cycles], [charge[k] for k in narrow_cycles])

        on_filter, filter_error = gain_cycles(wide_found, code, wide_errors, wide_zero, wide_name)
        wide, excess = fit_wide([filter_error[k] for k in wide_cycles],
                                [on_filter[k] - on_filter[wide_zero] for k in wide_cycles])
        if slope <= 0 or narrow <= 0 or wide <= 0:
            pllbench.fail("code %d: charge does not rise with t_div - t_ref" % code)
        offset = error[zero] - charge[zero] / slope
        overlap = need(held, ["overlap_c%d_k%d" % (code, zero)], held_name)[0]
        if not 0 < overlap < 2e-9:
            pllbench.fail("code %d: up and dn overlap of %.3g s at zero error" % (code, overlap))
        slopes.append(slope)
        wides.append(wide)
        excesses.append(excess)
        breaks.append(pump_break(slope, wide, excess))
        offsets.append(offset)
        overlaps.append(overlap)
        detail.append((code, slope, narrow, charge[zero], offset, overlap))
    return with_means(dict(codes=codes, slopes=slopes, wide=wides, excess=excesses, breaks=breaks,
                           offsets=offsets, overlaps=overlaps, detail=detail))


# ---------------------------------------------------------------------------
# Loop filter
# ---------------------------------------------------------------------------
def filter_admittance(r, c1, c2, freq):
    w = 2 * math.pi * freq
    return 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))


def fit_filter(samples):
    """R, C1, C2 of the series R-C1 with shunt C2, from admittances at low, middle and high frequency.

    The low point gives C1 + C2, the high point C2 and the middle one R and C1.
    Each pass removes the branch that the others give, and three to four
    passes settle to machine precision for a filter of this shape.
    """
    (f_lo, y_lo), (f_mid, y_mid), (f_hi, y_hi) = sorted(samples, key=lambda sample: sample[0])
    if y_hi.real <= 0 or y_lo.imag <= 0:
        pllbench.fail("the filter admittance has no series resistor or no capacitance")
    total = y_lo.imag / (2 * math.pi * f_lo)
    c2 = y_hi.imag / (2 * math.pi * f_hi)
    r = 1 / y_hi.real
    c1 = total - c2
    try:
        for _ in range(50):
            w = 2 * math.pi * f_hi
            branch = 1 / (r + 1 / (1j * w * c1))
            c2 = (y_hi - branch).imag / w
            w = 2 * math.pi * f_mid
            series = 1 / (y_mid - 1j * w * c2)
            r = series.real
            c1 = -1 / (w * series.imag)
        worst = max(abs(filter_admittance(r, c1, c2, f) / y - 1) for f, y in samples)
    except ZeroDivisionError:
        pllbench.fail("the filter admittance does not fit a series R and C1 with a shunt C2")
    if not (r > 0 and c1 > 0 and c2 > 0) or worst > 0.02:
        pllbench.fail("the filter does not fit R, C1, C2 (R %.4g, C1 %.4g, C2 %.4g, error %.3g)"
                      % (r, c1, c2, worst))
    return r, c1, c2, worst


def loop_filter(run):
    """R, C1 and C2 of pll_lf from its admittance at three frequencies."""
    sweeps = "\n".join(
        "ac lin 1 %g %g\nlet yre = real(-i(v_lf))\nlet yim = imag(-i(v_lf))\n"
        "echo \"yre_%d = $&yre\"\necho \"yim_%d = $&yim\"" % (f, f, k, k)
        for k, f in enumerate(FILTER_FREQS))
    text = (".title pll_lf admittance at three frequencies\n"
            ".include header.spice\n.include cells.spice\n\n"
            "xlf     vctrl 0 pll_lf\n"
            "v_lf    vctrl 0 dc 0.6 ac 1\n\n"
            ".control\n" + sweeps + "\n.endc\n.end\n")
    write_deck(run, "filter.sp", text)
    found = run.ngspice("filter.sp")
    samples = []
    for k, f in enumerate(FILTER_FREQS):
        re_y, im_y = need(found, ["yre_%d" % k, "yim_%d" % k], "filter.sp")
        samples.append((f, complex(re_y, im_y)))
    r, c1, c2, worst = fit_filter(samples)
    return dict(r_ohm=r, c1_f=c1, c2_f=c2, fit_error=worst)


# ---------------------------------------------------------------------------
# Filter precharge
# ---------------------------------------------------------------------------
def precharge(run):
    """vctrl against time after pre rises, the filter starting at 0 V."""
    text = (deck_head("filter precharge from 0 V")
            + "* bias, calibration, filter, idle pump\n" + bias_lines(["ib_cal", "ib_cp"])
            + "xcal    vdd 0 ib_cal pre s0 s1 s2 vctrl vset pll_cal\n"
            + "xlf     vctrl 0 pll_lf\n"
            + "xcp     vdd 0 up upb dn dnb t0 t1 t2 ib_cp vctrl pll_cp\n"
            + "xcea    vset 0 cap_cmim w=2.6u l=2.6u $ error amplifier input gate\n"
            + "cw_vctrl vctrl 0 30f $ 150 um, pump to filter and pll_cal\n"
            + "cw_vset  vset  0 10f $ 50 um, pll_cal to pll_ea\n\n"
            + "* vmid selected, pump idle at code 3, pre rising\n"
            + select_pins("vmid") + code_pins("t", 3, 3)
            + pin("up", "0") + pin("upb", "{vdd}") + pin("dn", "0") + pin("dnb", "{vdd}")
            + pin("pre", pwl([(0, "0"), (PRECHARGE_AT, "0"), (PRECHARGE_AT + 50e-12, "{vdd}")]))
            + "\n.ic v(vctrl)=0 v(xlf.vz)=0\n"
            + ".options method=trap\n" + NO_DIRECT
            + ".control\nsave v(vctrl) %s\n" % PUMP.saves()
            + "tran 2n %.6g 0 10n\n" % PRECHARGE_STOP + PUMP.lines("tran")
            + "set wr_singlescale\nset wr_vecnames\nwrdata precharge.txt v(vctrl)\n"
            + ".endc\n.end\n")
    write_deck(run, "precharge.sp", text)
    PUMP.check(run.ngspice("precharge.sp"), 0.0, source="precharge.sp")
    wave = read_columns(os.path.join(run.folder, "precharge.txt"))
    times = [t - PRECHARGE_AT for t in wave["time"]]
    return settling(times, wave["v(vctrl)"], PRECHARGE_TOL, PRECHARGE_POINTS)


def settling(times, values, tolerance, count):
    """Points of a settling waveform from t = 0 until it stays within tolerance of its end.

    The points are spaced geometrically from 10 ns, so the fast start is
    resolved. The last 2 us of the run must not move by more than the
    tolerance, which is taken as settled.
    """
    final = mean_between(times, values, times[-1] - 0.5e-6, times[-1])
    drift = abs(final - mean_between(times, values, times[-1] - 2.5e-6, times[-1] - 2e-6))
    if drift > tolerance:
        pllbench.fail("vctrl still moves %.2f mV over the last 2 us of the run" % (drift * 1e3))
    outside = [t for t, v in zip(times, values) if t > 0 and abs(v - final) > tolerance]
    if not outside:
        pllbench.fail("the waveform never left the settling tolerance")
    settled = outside[-1]
    if settled > times[-1] - 2.5e-6:
        pllbench.fail("the waveform is not settled before the end of the run")
    grid = [0.0] + [10e-9 * (settled * 1.1 / 10e-9) ** (k / (count - 2)) for k in range(count - 1)]
    points = [(t, interpolate(times, values, t)) for t in grid]
    return dict(points=points, settle_s=settled, final_v=final)


def interpolate(times, values, t):
    for k in range(1, len(times)):
        if times[k] >= t:
            t0, t1 = times[k - 1], times[k]
            share = 0.0 if t1 == t0 else (t - t0) / (t1 - t0)
            return values[k - 1] + share * (values[k] - values[k - 1])
    pllbench.fail("time %.4g s lies after the run" % t)


# ---------------------------------------------------------------------------
# Regulator step
# ---------------------------------------------------------------------------
def regulator(run, vmid, at=REGULATOR_AT):
    """vring against time after a small vset step at vmid, sampled once a ring cycle."""
    low, high = vmid - REGULATOR_STEP / 2, vmid + REGULATOR_STEP / 2
    step = 1.0 / (STEPS_CYCLE * REGULATOR_FMAX)
    stop = at + REGULATOR_SPAN
    source = pwl([(0, "%.5f" % low), (at, "%.5f" % low), (at + 50e-12, "%.5f" % high)])
    text = (deck_head("regulator step of vring, band %d" % REGULATOR_BAND)
            + chain_lines()
            + "* vctrl stepped through the closed-loop switch\n"
            + "v_vc    vctrl 0 %s\n\n" % source
            + "* control pins\n" + pin("pre", "0") + select_pins("vctrl")
            + code_pins("b", REGULATOR_BAND, 3)
            + "\n.options method=trap\n" + NO_DIRECT
            + ".control\nsave v(vring) v(ph0) %s\n" % RING.saves()
            + "tran %.4g %.6g 0 %.4g\n" % (step, stop, step) + RING.lines("tran")
            + "set wr_singlescale\nset wr_vecnames\nwrdata regulator.txt v(vring) v(ph0)\n"
            + ".endc\n.end\n")
    write_deck(run, "regulator.sp", text)
    RING.check(run.ngspice("regulator.sp"), low, source="regulator.sp")
    path = os.path.join(run.folder, "regulator.txt")
    wave = read_columns(path)

    # vring at every rising crossing of ph0, where the ring's ripple repeats
    edges = [t for name, t in edges_of(path, "v(ph0)", run) if name == "edge"]
    if len(edges) < 2 or (len(edges) - 1) / (edges[-1] - edges[0]) > REGULATOR_FMAX:
        pllbench.fail("the ring ran outside the time step of the regulator run")
    samples = [(t, interpolate(wave["time"], wave["v(vring)"], t)) for t in edges]
    return step_response(samples, at, stop, REGULATOR_STEP)


def step_response(samples, at, stop, size):
    """(t, v) samples of a step at time at, normalised 0 to 1 by the means before and at the end."""
    before = [v for t, v in samples if at - 10e-9 <= t < at]
    after = [v for t, v in samples if t >= stop - 10e-9]
    if len(before) < 4 or len(after) < 4:
        pllbench.fail("too few samples around the step")
    v_before, v_after = sum(before) / len(before), sum(after) / len(after)
    rise = v_after - v_before
    if not 0.5 * size < rise < 2 * size:
        pllbench.fail("the output moved %.2f mV for a %.0f mV step" % (rise * 1e3, size * 1e3))
    points = [(0.0, 0.0)]
    points += [(t - at, (v - v_before) / rise) for t, v in samples if at < t <= stop - 10e-9]
    settle = max((t for t, f in points if abs(f - 1) > 0.05), default=0.0)
    return dict(points=points, rise_v=rise, settle_s=settle)


def edges_of(path, signal, run):
    """Rising threshold crossings from pllmeas, as (name, time) pairs."""
    return pllbench.pllmeas_pairs("edges", path, signal, "--vth", run.vdd / 2)


# ---------------------------------------------------------------------------
# Edge jitter
# ---------------------------------------------------------------------------
def sigmas(run):
    """Edge jitter of PFD, pump and dividers in seconds, from the jitter decks."""
    result = []
    for deck, figures in SIGMA_DECKS:
        text = pllbench.block_deck(deck)
        probes = JITTER_PROBES if deck == "pfd_jitter" else []
        for tag, probe in probes:
            text = opcheck.with_lines(text, probe, tag)
        found = run.ngspice(os.path.basename(write_deck(run, deck + ".sp", text)))
        for tag, probe in probes:
            probe.check(found, JITTER_VCTRL, source=deck + ".sp", tag=tag)
        for name, figure in figures:
            value = need(found, [figure], deck)[0]
            if value <= 0:
                pllbench.fail("%s printed %s = %g" % (deck, figure, value))
            result.append((name, value * 1e-15))
    return result


# ---------------------------------------------------------------------------
# Whole characterisation
# ---------------------------------------------------------------------------
def simulate(run, names, pool=None):
    """Figures of the named decks, on the pool side by side when one is given."""
    if pool is None:
        return [run.ngspice(name) for name in names]
    futures = [pool.submit(run.ngspice, name) for name in names]
    return [future.result() for future in futures]


def side_decks(run, levels, jitter, report=print):
    """Pump, filter, precharge, regulator and, with jitter, the sigma decks, one after another."""
    result = dict(pump=pump(run), filter=loop_filter(run))
    report("# pump and filter done, %.2f CPU minutes" % cpu_minutes())
    result.update(precharge=precharge(run), regulator=regulator(run, levels["vmid"]))
    report("# precharge and regulator done, %.2f CPU minutes" % cpu_minutes())
    result["sigma"] = sigmas(run) if jitter else []
    if jitter:
        report("# sigma done, %.2f CPU minutes" % cpu_minutes())
    return result


def characterise(run, corner, bands=None, jitter=False, gain_vctrl=None, levels=None,
                 scanned=None, report=print, workers=2, gain_codes=GAIN_FIRST):
    """Records of the characterisation file but noise, and the details behind them.

    bands lists the bands whose full curve is simulated (every band when
    None), or is a function of the taps and the scan that returns them.
    gain_vctrl is the level at which both gain decks hold vctrl (vmid when
    None), or a function of the taps and the curves that returns it. Taps
    and scan are simulated unless given. The sigma decks run only with
    jitter. The gain decks run for gain_codes, and complete adds any other
    code that a model run uses. No more than workers simulators run at once:
    one worker takes pump, filter, precharge, regulator and sigma in turn,
    and the scan, curves and gain decks take the others.
    """
    levels = levels or taps(run)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        scan_future = pool.submit(scan, run, levels) if scanned is None else None
        side_future = pool.submit(side_decks, run, levels, jitter, report)
        if scan_future:
            scanned = scan_future.result()
        scanned = checked_scan(scanned, levels["vmid"])
        report("# scan done, %.2f CPU minutes" % cpu_minutes())

        chosen = list(BANDS) if bands is None else bands(levels, scanned) if callable(bands) else bands
        chosen = sorted(set(chosen))
        if not chosen or not set(chosen) <= set(BANDS):
            pllbench.fail("no curve can be made of bands %s" % chosen)
        futures = {band: pool.submit(band_curve, run, band, levels, curve_bound(scanned, band))
                   for band in chosen}
        curves = {band: future.result() for band, future in futures.items()}
        report("# curves done (bands %s), %.2f CPU minutes"
               % (" ".join(map(str, chosen)), cpu_minutes()))

        if gain_vctrl is None:
            vhold = levels["vmid"]
        else:
            vhold = gain_vctrl(levels, curves) if callable(gain_vctrl) else gain_vctrl
        if not levels["vacc_lo"] <= vhold <= levels["vacc_hi"]:
            pllbench.fail("gain_vctrl %.4f V lies outside vacc_lo to vacc_hi (%.4f to %.4f V)"
                          % (vhold, levels["vacc_lo"], levels["vacc_hi"]))
        gain = pump_gain(run, vhold, pool, gain_codes)
        report("# gain decks at %.4f V done (codes %s), %.2f CPU minutes"
               % (vhold, " ".join(map(str, gain["codes"])), cpu_minutes()))
        side = side_future.result()

    records = head_records(corner, run.vdd, levels)
    records += ring_records(scanned, curves)
    records += [("pump",) + row for row in side["pump"]]
    records += gain_records(gain, vhold)
    records += [("filter", name, side["filter"][name]) for name in ("r_ohm", "c1_f", "c2_f")]
    records += [("precharge", t, v) for t, v in side["precharge"]["points"]]
    records += [("regulator", t, fraction) for t, fraction in side["regulator"]["points"]]
    records += [("sigma", name, value) for name, value in side["sigma"]]

    notes = dict(taps=levels, scan=scanned, curves=curves, gain=gain, gain_vctrl=vhold,
                 filter=side["filter"], precharge=side["precharge"], regulator=side["regulator"])
    return records, notes


def gain_wide_records(gain):
    return [("pump_wide", code, wide, after)
            for code, wide, after in zip(gain["codes"], gain["wide"], gain["breaks"])]


def gain_records(gain, vhold):
    """pump_gain, pump_wide, pfd and gain_vctrl records of gain decks held at vhold."""
    return ([("pump_gain", code, slope) for code, slope in zip(gain["codes"], gain["slopes"])]
            + gain_wide_records(gain)
            + [("pfd", "reset_s", gain["reset"]), ("pfd", "offset_s", gain["offset"]),
               ("gain_vctrl", vhold)])


def replace_records(records, names, new):
    """records with every record named in names removed and new put where the first of them was."""
    places = [k for k, record in enumerate(records) if record[0] in names]
    if not places:
        pllbench.fail("no %s records to replace" % " or ".join(names))
    kept = [record for record in records if record[0] not in names]
    first = places[0]
    return kept[:first] + list(new) + kept[first:]


# ---------------------------------------------------------------------------
# Model runs on a partial characterisation
# ---------------------------------------------------------------------------
MISSING_CURVE = re.compile(r"\bband (\d+) has no ring curve\b")
MISSING_GAIN = re.compile(r"\bcode (\d+) has no pump gain records\b")


def model_or_missing(*args, expect=()):
    """pllmodel's figures and None, or None and what it lacks: ("band", B) or ("code", C).

    Any other failure stops the bench.
    """
    command = "pllmodel %s" % " ".join(map(str, args))
    if not os.path.exists(pllbench.PLLMODEL):
        pllbench.fail("%s is missing: run make build first" % pllbench.PLLMODEL)
    result = subprocess.run([pllbench.PLLMODEL] + [str(a) for a in args],
                            capture_output=True, text=True)
    if result.returncode != 0:
        for kind, pattern in (("band", MISSING_CURVE), ("code", MISSING_GAIN)):
            match = pattern.search(result.stderr)
            if match:
                return None, (kind, int(match.group(1)))
        pllbench.fail("%s exited %d: %s" % (command, result.returncode, result.stderr.strip()))
    found = dict(pllbench.figure_pairs(result.stdout, command, only_figures=True))
    missing = [name for name in expect if name not in found]
    if missing:
        pllbench.fail("%s printed no %s" % (command, ", ".join(missing)))
    return found, None


def add_gain_codes(run, records, notes, codes):
    """Records with the gain decks of further codes at the level of the first ones.

    The held and the wide deck of each code run side by side.
    """
    gain = notes["gain"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        added = pump_gain(run, notes["gain_vctrl"], pool, codes, delay=gain["delay"])
    notes["gain"] = merge_gain(gain, added)
    return replace_records(records, ["pump_gain", "pump_wide", "pfd", "gain_vctrl"],
                           gain_records(notes["gain"], notes["gain_vctrl"]))


def complete(run, records, notes, path, comments, args, expect=(), report=print):
    """pllmodel ARGS on the file at path, after adding each band curve and gain code it asks for.

    Returns the figures and the records as last written. A band or code
    asked for twice, or more asks than bands and codes, stops the bench.
    """
    for _ in range(len(BANDS) + len(CODES)):
        write(path, records, comments)
        found, lack = model_or_missing(*args, expect=expect)
        if lack is None:
            return found, records
        kind, index = lack
        if kind == "code":
            if index in notes["gain"]["codes"] or index not in CODES:
                pllbench.fail("pllmodel %s asks for the gain of code %d, which it was given"
                              % (args[0], index))
            report("# pllmodel %s needs code %d, whose gain decks are added" % (args[0], index))
            records = add_gain_codes(run, records, notes, [index])
            continue
        if index in notes["curves"] or index not in notes["scan"]:
            pllbench.fail("pllmodel %s asks for the curve of band %d, which it was given"
                          % (args[0], index))
        report("# pllmodel %s needs band %d, whose curve is added" % (args[0], index))
        notes["curves"][index] = band_curve(run, index, notes["taps"], curve_bound(notes["scan"], index))
        records = replace_records(records, ["ring"], ring_records(notes["scan"], notes["curves"]))
    pllbench.fail("pllmodel %s asked for more curves and codes than there are" % args[0])


def format_record(record):
    fields = [record[0].ljust(10)]
    for value in record[1:]:
        if isinstance(value, str):
            fields.append(value.ljust(9))
        elif isinstance(value, int):
            fields.append("%d" % value)
        else:
            fields.append("%.6g" % value)
    return " ".join(fields).rstrip()


def write(path, records, comments=()):
    """The characterisation file, comment lines first."""
    with open(path, "w") as f:
        for line in comments:
            f.write("# %s\n" % line)
        for record in records:
            f.write(format_record(record) + "\n")
    return path
