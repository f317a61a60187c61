#!/usr/bin/python3
# ---------------------------------------------------------------------------
# power_split.py    supply power of the locked PLL by block
# ---------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import netlist
import loop
import pllbench
import power

RAILS         = ("vdd", "vaux")
SUM_TOLERANCE = 0.01
NGSPICE_SLOTS = 2
TOP_CELL      = "pll_top"
SPLIT_CELL    = "pll_top_split"


# ---------------------------------------------------------------------------
# pll_top with an ammeter on every block supply pin
# ---------------------------------------------------------------------------
def cell_ports(text):
    """Port lists of the subcircuits in a netlist, by name."""
    ports = {}
    for line in netlist.joined_lines(text):
        fields = line.split("$")[0].split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                pllbench.fail("a .subckt line names no cell: %r" % line)
            ports[fields[1].lower()] = [f.lower() for f in fields[2:] if "=" not in f]
    return ports


def split_top(top_text, ports):
    """pll_top copied as pll_top_split, every block supply pin on a node of its own.

    Returns the subcircuit text and the (instance, cell, rail) of each pin,
    in the order of the new ports.
    """
    parsed = netlist.subcircuits(top_text)
    if parsed is None or TOP_CELL not in parsed[0]:
        pllbench.fail("no whole .subckt %s in the netlist" % TOP_CELL)
    lines = parsed[0][TOP_CELL]
    header = [f for f in lines[0].split("$")[0].split()[2:] if "=" not in f]
    body, supplies = [], []
    for line in lines[1:-1]:
        code = line.split("$")[0]
        fields = code.split()
        first = fields[0][0].lower()
        if first == "x":
            instance, nodes, cell = fields[0], fields[1:-1], fields[-1].lower()
            if cell not in ports:
                pllbench.fail("%s instantiates %s, which no cell netlist defines" % (instance, cell))
            if len(nodes) != len(ports[cell]):
                pllbench.fail("%s gives %d nodes to %s, which has %d ports"
                              % (instance, len(nodes), cell, len(ports[cell])))
            block = instance[1:].lower()
            for k, port in enumerate(ports[cell]):
                if port in RAILS:
                    if nodes[k].lower() != port:
                        pllbench.fail("%s ties its %s pin to %s, not to the rail" % (instance, port, nodes[k]))
                    nodes[k] = "%s_%s" % (port, block)
                    supplies.append((block, cell, port))
            body.append(" ".join([instance] + nodes + [cell]))
        elif first == "c":
            body.append(code.rstrip())
        else:
            pllbench.fail("pll_top holds a line that is neither block nor wire load: %r" % line)
    if not supplies:
        pllbench.fail("no block of %s has a vdd or vaux pin" % TOP_CELL)
    new_ports = ["%s_%s" % (rail, block) for block, _, rail in supplies]
    text = (".subckt %s %s\n+ %s\n" % (SPLIT_CELL, " ".join(header), " ".join(new_ports))
            + "\n".join(body) + "\n.ends %s\n" % SPLIT_CELL)
    return text, supplies


def ammeter(block, rail):
    return "va_%s_%s" % (block, rail)


def measure_name(block, rail):
    return "i_%s_%s" % (block, rail)


def split_deck(deck, subckt, supplies):
    """The power bench's locked deck with pll_top replaced by its split copy."""
    include = ".include $ROOT/cells/pll_top.sp\n"
    instance = "+       m0 m1 m2 a0 a1 rst clk_out mon8 pll_top\n"
    rail_line = "v_vaux  vaux 0 {vaux}\n"
    for text in (include, instance, rail_line):
        if deck.count(text) != 1:
            pllbench.fail("the locked deck does not hold %r exactly once" % text.strip())
    nodes = " ".join("%s_%s" % (rail, block) for block, _, rail in supplies)
    meters = "".join("%s  %s %s_%s 0\n" % (ammeter(block, rail), rail, rail, block)
                     for block, _, rail in supplies)
    deck = deck.replace(include, "\n" + subckt)
    deck = deck.replace(instance, instance.replace(" pll_top\n", "\n+       %s %s\n" % (nodes, SPLIT_CELL)))
    return deck.replace(rail_line, rail_line + "\n* block supply pins\n" + meters)


# ---------------------------------------------------------------------------
# Currents by block
# ---------------------------------------------------------------------------
def block_split(found, supplies):
    """Rail currents and each block's current per rail, in A, from the measures.

    ngspice gives a source's current flowing into its positive terminal, so the
    rail sources read negative and the ammeters positive.
    """
    rails = {}
    for rail in RAILS:
        name = "i_" + rail
        if name not in found:
            pllbench.fail("the run measured no %s" % name)
        rails[rail] = -found[name]
        if rails[rail] <= 0:
            pllbench.fail("%s rail delivers no current (%g A)" % (rail, rails[rail]))
    blocks = {}
    for block, cell, rail in supplies:
        name = measure_name(block, rail)
        if name not in found:
            pllbench.fail("the run measured no current of %s on %s" % (cell, rail))
        blocks.setdefault(cell, {})[rail] = found[name]
    for rail in RAILS:
        total = sum(currents.get(rail, 0.0) for currents in blocks.values())
        if abs(total - rails[rail]) > SUM_TOLERANCE * rails[rail]:
            pllbench.fail("the blocks draw %.6g A from %s against %.6g A from the rail"
                          % (total, rail, rails[rail]))
    return rails, blocks


def report(rails, blocks, volts):
    """name = number lines: current in uA and power in mW of every block."""
    lines = []
    for cell in blocks:
        power_mw = 0.0
        for rail in RAILS:
            if rail in blocks[cell]:
                lines.append("%s_%s_ua = %.3f" % (cell, rail, blocks[cell][rail] * 1e6))
                power_mw += blocks[cell][rail] * volts[rail] * 1e3
        lines.append("%s_mw = %.4f" % (cell, power_mw))
    total = 0.0
    for rail in RAILS:
        rail_mw = rails[rail] * volts[rail] * 1e3
        total += rail_mw
        share = sum(c.get(rail, 0.0) for c in blocks.values()) / rails[rail] - 1
        lines.append("%s_mw = %.4f" % (rail, rail_mw))
        lines.append("%s_sum_error_pct = %.4f" % (rail, share * 100))
    lines.append("total_mw = %.4f" % total)
    return lines


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    parser.add_argument("--cells", nargs="+", default=[], metavar="SOURCE",
                        help="netlists taken in place of cells/, such as the extracted pll_vco")
    args = parser.parse_args()
    pllbench.limit_ngspice(NGSPICE_SLOTS)
    cpu_start = loop.cpu_seconds()

    # split copy of pll_top
    cells_text = "".join(open(os.path.join(pllbench.ROOT, "cells", name + ".sp")).read() + "\n"
                         for name in pllbench.LEAF_CELLS)
    subckt, supplies = split_top(open(os.path.join(pllbench.ROOT, "cells", TOP_CELL + ".sp")).read(),
                                 cell_ports(cells_text))

    # band, code and preset, as the power bench finds them
    run = loop.run_folder("power_split", args.cells, set(), args.corner)
    setup, first_ref = loop.lock_setup(run, corner=args.corner)

    # locked run over the power bench's window
    ref_delay = loop.reference_delay(first_ref)
    start = first_ref + power.EXTRA_CYCLES / loop.FREF
    stop = start + power.AVERAGE_CYCLES / loop.FREF
    saves = (["v(ref)", "v(xdut.div)", "i(v_vdd)", "i(v_vaux)"]
             + ["i(%s)" % ammeter(block, rail) for block, _, rail in supplies])
    deck = loop.loop_deck(setup, stop, first_ref - 5e-9, ref_delay, "power_split.txt", saves)
    deck = split_deck(deck, subckt, supplies)
    names = [("i_vdd", "v_vdd"), ("i_vaux", "v_vaux")]
    names += [(measure_name(block, rail), ammeter(block, rail)) for block, _, rail in supplies]
    measures = "".join("meas tran %s avg i(%s) from=%.6g to=%.6g\n" % (name, source, start, stop)
                       for name, source in names)
    deck = deck.replace("set wr_singlescale", measures + "set wr_singlescale", 1)
    run.deck("power_split.sp", deck)
    found = run.ngspice("power_split.sp")

    # locked throughout the window
    phase = loop.measure("phase", os.path.join(run.folder, "power_split.txt"), "v(ref)", "v(xdut.div)",
                         "--vth", run.vdd / 2, "--from", first_ref - 2e-9, "--tol", loop.LOCK_TOL)
    if phase["lock_cycles"] < power.AVERAGE_CYCLES:
        pllbench.fail("the loop held lock for only %d cycles in the split run" % phase["lock_cycles"])

    rails, blocks = block_split(found, supplies)
    print("band = %d" % setup["band"])
    print("code = %d" % setup["code"])
    print("lock_cycles = %d" % phase["lock_cycles"])
    for line in report(rails, blocks, {"vdd": run.vdd, "vaux": run.vaux}):
        print(line)
    print("cpu_minutes = %.2f" % ((loop.cpu_seconds() - cpu_start) / 60))


if __name__ == "__main__":
    main()
