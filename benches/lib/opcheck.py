# ---------------------------------------------------------------------------
# opcheck.py    operating point of the bias and control voltage
# ---------------------------------------------------------------------------
import math
import re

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
