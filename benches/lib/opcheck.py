# ---------------------------------------------------------------------------
# opcheck.py    operating point of the bias and control voltage
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import os
import re
import sys

import pllbench

# ---------------------------------------------------------------------------
# Ranges
# ---------------------------------------------------------------------------
# Each figure is a node voltage taken from its rail, so one range holds at
# both supply ends. The live ranges hold every true point of the survey with
# at least 60 mV to spare (ns, a current through rs, with 27%). The down
# limits hold pll_bias with pd high, where only leakage flows.
#
# figure     rail    live (V)        down, at most (V)
CHECKS = [
    ("vbp",    "vdd",  (0.43, 0.78),   0.05),
    ("vbn",    None,   (0.30, 0.64),   0.05),
    ("ns",     None,   (0.06, 0.24),   0.01),
    ("ib_cp",  "vdd",  (0.37, 0.64),   0.25),
    ("ib_cal", "vdd",  (0.44, 0.77),   0.25),
    ("ib_ea",  "vaux", (0.77, 1.09),   0.55),
]
TOLERANCE = 0.010          # control voltage against its preset
STATES = ("live", "down")


# ---------------------------------------------------------------------------
# Probe
# ---------------------------------------------------------------------------
class Probe:
    """Nodes that tell a live bias, in a deck of the blocks or of pll_top.

    With top=None pll_bias is the instance xbias at top level, as
    characterise.bias_lines writes it. With top="xdut" every node but the
    rails lies inside that pll_top instance. control is the node that the
    deck presets (vctrl or vset, or None where the deck sets neither), and
    renamed gives a deck's own names.
    """

    def __init__(self, top=None, control="vctrl", **renamed):
        if control not in ("vctrl", "vset", None):
            pllbench.fail("opcheck: control must be vctrl, vset or None, not %r" % control)
        self.control = control
        nodes = dict(vbp="xbias.vbp", vbn="xbias.vbn", ns="xbias.ns",
                     ib_cp="ib_cp", ib_cal="ib_cal", ib_ea="ib_ea")
        if control:
            nodes[control] = control
        unknown = set(renamed) - set(nodes) - {"vdd", "vaux"}
        if unknown:
            pllbench.fail("opcheck: no node %s to rename" % ", ".join(sorted(unknown)))
        nodes.update((key, value) for key, value in renamed.items() if key in nodes)
        if top:
            nodes = {key: "%s.%s" % (top, node) for key, node in nodes.items()}
        self.nodes = dict(vdd=renamed.get("vdd", "vdd"), vaux=renamed.get("vaux", "vaux"))
        self.nodes.update(nodes)

    @staticmethod
    def figure(key, tag=""):
        return "op_%s%s_v" % (tag + "_" if tag else "", key)

    def figures(self, tag=""):
        return [self.figure(key, tag) for key in self.nodes]

    def saves(self):
        """Vectors to add to a deck's save line, which would otherwise drop them."""
        return " ".join("v(%s)" % node for node in self.nodes.values())

    def lines(self, analysis="tran", tag=""):
        """Control lines placed right after the op, tran or dc whose first point they read.

        A deck that runs several analyses gives each its own tag.
        """
        if analysis not in ("op", "tran", "dc"):
            pllbench.fail("opcheck: analysis must be op, tran or dc, not %r" % analysis)
        if tag and not re.match(r"^\w+$", tag):
            pllbench.fail("opcheck: tag %r is not a plain name" % tag)
        index = "" if analysis == "op" else "[0]"
        text = ""
        for key, node in self.nodes.items():
            text += "let %s = v(%s)%s\n" % (self.figure(key, tag), node, index)
        for name in self.figures(tag):
            text += 'echo "%s = $&%s"\n' % (name, name)
        return text

    def values(self, found, source="deck", tag=""):
        """Node voltages by key, failing on a missing or non-finite figure."""
        values = {}
        for key, node in self.nodes.items():
            name = self.figure(key, tag)
            if name not in found:
                pllbench.fail("%s printed no operating point figure %s (%s)" % (source, name, node))
            value = found[name]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                pllbench.fail("%s printed %s = %r for %s" % (source, name, value, node))
            values[key] = float(value)
        return values

    def check(self, found, preset=None, state="live", tolerance=TOLERANCE, source="deck", tag=""):
        """Fail unless the printed figures show the bias state and the control voltage at its preset."""
        if state not in STATES:
            pllbench.fail("opcheck: state must be live or down, not %r" % state)
        if self.control and not (isinstance(preset, (int, float)) and math.isfinite(preset)):
            pllbench.fail("opcheck: preset of %s is %r" % (self.control, preset))
        if not self.control and preset is not None:
            pllbench.fail("opcheck: a preset was given to a probe without a control node")
        values = self.values(found, source, tag)

        errors = []
        for key, rail, live, down in CHECKS:
            node = self.nodes[key]
            what = "%s = %.4f V" % (node, values[key])
            figure = values[key]
            if rail:
                figure = values[rail] - values[key]
                what = "%s - %s = %.4f V (%s)" % (self.nodes[rail], node, figure, what)
            if state == "live" and not live[0] <= figure <= live[1]:
                errors.append("%s, outside %.2f to %.2f V of a live bias" % (what, live[0], live[1]))
            if state == "down" and not figure <= down:
                errors.append("%s, above the %.2f V of a bias held down" % (what, down))

        if self.control:
            control = values[self.control]
            if abs(control - preset) > tolerance:
                errors.append("%s = %.4f V, %.1f mV from its preset %.4f V, more than %.1f mV"
                              % (self.nodes[self.control], control, (control - preset) * 1e3,
                                 preset, tolerance * 1e3))
        if errors:
            where = "%s (%s)" % (source, tag) if tag else source
            pllbench.fail("%s: operating point rejected: %s" % (where, "; ".join(errors)))
        return values


# ---------------------------------------------------------------------------
# Fixed decks
# ---------------------------------------------------------------------------
ANALYSIS = re.compile(r"^\s*(op|tran|dc)\b", re.I)


def with_lines(deck, probe, tag=""):
    """A deck with the probe's lines after the first op, tran or dc of its .control block."""
    lines = deck.splitlines(True)
    inside = False
    for index, line in enumerate(lines):
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif inside and re.match(r"^save\b", word):
            lines[index] = line.rstrip("\n") + " " + probe.saves() + "\n"
        elif inside:
            match = ANALYSIS.match(line)
            if match:
                if not line.endswith("\n"):
                    line += "\n"
                return "".join(lines[:index] + [line, probe.lines(match.group(1).lower(), tag)]
                               + lines[index + 1:])
    pllbench.fail("opcheck: the deck has no op, tran or dc in a .control block")


# ---------------------------------------------------------------------------
# Survey of true operating points
# ---------------------------------------------------------------------------
TEMPS   = (-40, 27, 105)
SUPPLY  = {"low": (1.14, 2.375), "high": (1.26, 2.625)}
BAND    = 5
CODE    = 3

# Each deck is tried with the node shunt of the characterisation, then with
# gmin stepping first as well, and a point that neither solves is reported.
SOLVERS = ("rshunt=1e12", "rshunt=1e12 noopiter")

# passives of the other process end, as the crossing corners take them
SWAPPED = {"wcs": "bcs", "bcs": "wcs", "typ": "typ"}


def pin(name, level, node=None):
    node = node or name
    return "v_%s  %s_src 0 %s\nr_%s  %s_src %s 1k\n" % (name, name, level, name, name, node)


def code_pins(prefix, value, width):
    return "".join(pin("%s%d" % (prefix, k), "{vdd}" if (value >> k) & 1 else "0")
                   for k in range(width))


def blocks_deck(state, vctrl, options):
    pd = "{vdd}" if state == "down" else "0"
    return (
        "* opcheck survey, blocks at top level, bias %s\n" % state
        + ".include header.spice\n.include cells.spice\n.options %s\n\n" % options
        + "v_vdd   vdd  0 {vdd}\nv_vaux  vaux 0 {vaux}\n\n"
        + "xbias   vdd vaux 0 pd ib_cp ib_cal ib_ea pll_bias\n" + pin("pd", pd)
        + "xcp     vdd 0 up upb dn dnb t0 t1 t2 ib_cp vctrl pll_cp\n"
        + pin("up", "0") + pin("upb", "{vdd}") + pin("dn", "0") + pin("dnb", "{vdd}")
        + code_pins("t", CODE, 3)
        + "xlf     vctrl 0 pll_lf\n"
        + "xcal    vdd 0 ib_cal pre s0 s1 s2 vctrl vset pll_cal\n"
        + pin("pre", "0") + pin("s0", "0") + pin("s1", "0") + pin("s2", "0")
        + "xea     vaux 0 ib_ea vset vring gate pll_ea\n"
        + "xvco    vaux vdd 0 gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco\n"
        + code_pins("b", BAND, 3)
        + "xbuf    vdd 0 ph0 clk_loc clk_out pll_outbuf\n"
        + "c_out   clk_out 0 0.5p\n\n"
        + ".ic v(vctrl)=%.5f v(xlf.vz)=%.5f\n" % (vctrl, vctrl))


def top_deck(state, vctrl, options):
    pd = "{vdd}" if state == "down" else "0"
    return (
        "* opcheck survey, pll_top, bias %s\n" % state
        + ".include header.spice\n.include cells.spice\n.include $ROOT/cells/pll_top.sp\n"
        + ".options %s\n\n" % options
        + "v_vdd   vdd  0 {vdd}\nv_vaux  vaux 0 {vaux}\n\n"
        + "xdut    vdd vaux 0 ref pd hold pre s0 s1 s2 b0 b1 b2 t0 t1 t2\n"
        + "+       m0 m1 m2 a0 a1 rst clk_out mon8 pll_top\n"
        + "c_out   clk_out 0 0.5p\nc_mon8  mon8 0 10f\n"
        + pin("ref", "0") + pin("pd", pd) + pin("pre", "0") + pin("hold", "{vdd}")
        + pin("s0", "0") + pin("s1", "0") + pin("s2", "0") + pin("rst", "{vdd}")
        + code_pins("b", BAND, 3) + code_pins("t", CODE, 3)
        + code_pins("m", 4, 3) + code_pins("a", 0, 2) + "\n"
        + "* a low clock, as the whole-PLL decks hold it\n"
        + ".ic v(xdut.vctrl)=%.5f v(xdut.xlf.vz)=%.5f\n" % (vctrl, vctrl)
        + ".ic v(xdut.clk_loc)=0\n")


DECKS = {"blocks": (blocks_deck, Probe()), "top": (top_deck, Probe(top="xdut"))}


def survey_point(folder, corner, temp, supply, kind, state, swap_rc=False):
    setting = dict(pllbench.CORNERS[corner])
    setting["vdd"], setting["vaux"] = SUPPLY[supply]
    name = "%s_%g_%s" % (corner, temp, supply)
    if swap_rc:
        setting["rc"] = SWAPPED[setting["rc"]]
        name += "_" + setting["rc"]
    os.makedirs(os.path.join(folder, name), exist_ok=True)
    header = os.path.join(folder, name, "corner.spice")
    with open(header, "w") as f:
        f.write(pllbench.corner_header(name, setting, temp))
    run = pllbench.Run(os.path.join(folder, name), header=header)
    make, probe = DECKS[kind]
    vctrl = setting["vdd"] / 2
    result = dict(corner=corner, temp=temp, supply=supply, kind=kind, state=state,
                  values=None, solver="none")
    for number, options in enumerate(SOLVERS):
        deck = "%s_%s_%d.sp" % (kind, state, number)
        run.deck(deck, make(state, vctrl, options) + "\n.control\ntran 1p 10p\n"
                 + probe.lines("tran") + ".endc\n.end\n")
        try:
            result["values"] = probe.values(run.ngspice(deck), "%s %s" % (name, deck))
        except SystemExit:
            continue
        result["solver"] = options
        break
    return result


def figure_of(values, key, rail):
    return values[rail] - values[key] if rail else values[key]


def survey(arguments=None):
    parser = argparse.ArgumentParser(description="operating points of pll_bias and its consumers")
    parser.add_argument("--corners", nargs="+", default=sorted(pllbench.CORNERS))
    parser.add_argument("--temps", nargs="+", type=float, default=TEMPS)
    parser.add_argument("--kinds", nargs="+", default=sorted(DECKS), choices=sorted(DECKS))
    parser.add_argument("--states", nargs="+", default=STATES, choices=STATES)
    parser.add_argument("--swap-rc", action="store_true", help="resistors and capacitors of the other end")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=os.path.join(pllbench.ROOT, "build", "runs", "opcheck-survey"))
    args = parser.parse_args(arguments)

    points = [(corner, temp, supply, kind, state) for corner in args.corners for temp in args.temps
              for supply in SUPPLY for kind in args.kinds for state in args.states]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda point: survey_point(args.out, *point, args.swap_rc), points))

    keys = [key for key, _, _, _ in CHECKS] + ["control"]
    print("%-6s %5s %-5s %-7s %-5s " % ("corner", "temp", "vdd", "deck", "bias")
          + " ".join("%8s" % key for key in keys) + "  solver")
    for result in results:
        values = result["values"]
        head = "%-6s %5g %-5s %-7s %-5s " % (result["corner"], result["temp"], result["supply"],
                                             result["kind"], result["state"])
        if values is None:
            print(head + "no operating point")
            continue
        row = [figure_of(values, key, rail) for key, rail, _, _ in CHECKS]
        row.append(values[DECKS[result["kind"]][1].control] - SUPPLY[result["supply"]][0] / 2)
        print(head + " ".join("%8.4f" % value for value in row) + "  " + result["solver"])
    for state in args.states:
        for key, rail, live, down in CHECKS:
            seen = [figure_of(r["values"], key, rail) for r in results
                    if r["state"] == state and r["values"]]
            if seen:
                print("%s %s: %.4f to %.4f V" % (state, key, min(seen), max(seen)))
    print("cpu_minutes = %.2f" % pllbench.cpu_minutes())


if __name__ == "__main__":
    survey()
