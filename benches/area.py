#!/usr/bin/python3
# ---------------------------------------------------------------------------
# area.py    device area of the schematic cells
# ---------------------------------------------------------------------------
import argparse
import glob
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import netlist
import pllbench

KINDS = {
    "sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "sg13_hv_nmos": "mos", "sg13_hv_pmos": "mos",
    "rppd": "resistor", "rsil": "resistor", "rhigh": "resistor",
    "cap_cmim": "capacitor",
}
SUFFIXES = [("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
            ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12)]
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$")
DRAWN_VCO = "pll_vco"
TOP_CELL  = "pll_top"


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------
def value(text, where):
    """A SPICE number with its scale suffix, such as 4u or 71.13u."""
    match = NUMBER.match(text.lower())
    if not match:
        pllbench.fail("%s: cannot read the value %r" % (where, text))
    number, suffix = float(match.group(1)), match.group(2)
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return number * scale
    if suffix:
        pllbench.fail("%s: unknown scale %r in %r" % (where, suffix, text))
    return number


def device_area(fields, where):
    """W x L x m of one kit device in um2."""
    params = {}
    for field in fields:
        if "=" in field:
            key, _, text = field.partition("=")
            params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            pllbench.fail("%s has no %s" % (where, key.upper()))
    width = value(params["w"], where)
    length = value(params["l"], where)
    count = value(params.get("m", "1"), where)
    if width <= 0 or length <= 0 or count < 1 or count != int(count):
        pllbench.fail("%s has W = %g, L = %g, m = %g" % (where, width, length, count))
    return width * length * count * 1e12


def subcircuit_lines(text, source):
    """Lines of every subcircuit in a netlist, by cell name."""
    parsed = netlist.subcircuits(text)
    if parsed is None:
        pllbench.fail("%s: a .subckt is not closed, or an .ends has none open" % source)
    bodies, top = parsed
    for line in top:
        if not line.lstrip().startswith("."):
            pllbench.fail("%s: a line stands outside every subcircuit: %r" % (source, line))
    return bodies


def read_cells(paths):
    bodies = {}
    for path in paths:
        if not os.path.isfile(path):
            pllbench.fail("%s is missing" % path)
        with open(path) as f:
            for name, lines in subcircuit_lines(f.read(), path).items():
                if name in bodies:
                    pllbench.fail("%s defines %s a second time" % (path, name))
                bodies[name] = lines
    if not bodies:
        pllbench.fail("no subcircuit in %s" % ", ".join(paths))
    return bodies


# ---------------------------------------------------------------------------
# Areas
# ---------------------------------------------------------------------------
def cell_area(name, bodies, done=None, path=()):
    """Area of a cell in um2 by kind, with the devices of every subcircuit it holds."""
    done = {} if done is None else done
    if name in done:
        return done[name]
    if name in path:
        pllbench.fail("%s instantiates itself" % name)
    total = {"mos": 0.0, "resistor": 0.0, "capacitor": 0.0, "devices": 0}
    for line in bodies[name][1:-1]:
        fields = line.split("$")[0].split()
        if not fields:
            continue
        where = "%s, %s" % (name, fields[0])
        first = fields[0][0].lower()
        if first == "c":
            continue
        if first != "x":
            pllbench.fail("%s is neither a kit device nor a subcircuit" % where)
        model = [f for f in fields if "=" not in f][-1].lower()
        if model in KINDS:
            total[KINDS[model]] += device_area(fields[1:], where)
            total["devices"] += 1
        elif model in bodies:
            if any(f.lower().startswith("m=") for f in fields):
                pllbench.fail("%s repeats a subcircuit with m=, which ngspice can drop" % where)
            inner = cell_area(model, bodies, done, path + (name,))
            for key in total:
                total[key] += inner[key]
        else:
            pllbench.fail("%s uses %s, which is no kit device and no cell" % (where, model))
    total["area"] = total["mos"] + total["resistor"] + total["capacitor"]
    done[name] = total
    return total


def areas(bodies):
    done = {}
    for name in sorted(bodies):
        cell_area(name, bodies, done)
    return done


def report(found):
    lines = []
    for name in sorted(found):
        if name == TOP_CELL:
            continue
        cell = found[name]
        lines.append("%s_um2 = %.1f" % (name, cell["area"]))
        for kind in ("mos", "resistor", "capacitor"):
            lines.append("%s_%s_um2 = %.1f" % (name, kind, cell[kind]))
    leaves = [name for name in found if name != TOP_CELL]
    rest = sum(found[name]["area"] for name in leaves if name != DRAWN_VCO)
    lines.append("rest_um2 = %.1f" % rest)
    if TOP_CELL in found:
        lines.append("pll_top_um2 = %.1f" % found[TOP_CELL]["area"])
        lines.append("pll_top_devices = %d" % found[TOP_CELL]["devices"])
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlists", nargs="*", metavar="SOURCE",
                        help="cell netlists, cells/*.sp when none is given")
    args = parser.parse_args()
    paths = args.netlists or sorted(glob.glob(os.path.join(pllbench.ROOT, "cells", "*.sp")))
    for line in report(areas(read_cells(paths))):
        print(line)


if __name__ == "__main__":
    main()
