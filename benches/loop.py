#!/usr/bin/python3
# ---------------------------------------------------------------------------
# loop.py    closed-loop phase-step bench of the whole PLL
# ---------------------------------------------------------------------------
import argparse
import os
import re
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import characterise
import opcheck
import pllbench

ROOT = pllbench.ROOT

# ---------------------------------------------------------------------------
# Loop constants
# ---------------------------------------------------------------------------
FREF          = 50e6
N_DIV         = 16
PRESCALE      = 4
PHASE_STEP    = 1e-9
LOCK_TOL      = 100e-12
HOLD_CYCLES   = 5          # reference cycles with hold high before the loop closes
SETTLE_CYCLES = 34         # settling (8 to 9 cycles at every corner), 20 held, 5 spare before a rerun
HELD_CYCLES   = 20
PRESET_TOL    = 0.001      # a 0.24% preset left a 73 ps tail at the end of the first closed run
STEPS_CYCLE   = 50
CLK_LOAD      = 0.5e-12

TOP = opcheck.Probe(top="xdut")

SOURCE_SETS = {
    "vctrl": (0, 0, 0), "vacc_lo": (0, 0, 1), "vmid": (0, 1, 0),
    "vacc_hi": (0, 1, 1), "vtrim_lo": (1, 0, 0), "vtrim_hi": (1, 0, 1),
}


# ---------------------------------------------------------------------------
# Measurement tool and model
# ---------------------------------------------------------------------------
measure = pllbench.pllmeas
model = pllbench.pllmodel


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------------------
# Netlist of leaf cells
# ---------------------------------------------------------------------------
def subckt_names(text):
    return set(m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I))


def build_cells(sources, behavioural):
    """One netlist with every leaf cell, each taken exactly once."""
    given = {}
    for path in sources:
        text = open(path).read()
        for name in subckt_names(text):
            given[name] = path
    parts = []
    for name in pllbench.LEAF_CELLS:
        if name in behavioural:
            path = os.path.join(ROOT, "benches", "behavioural", name + ".sp")
        elif name in given:
            path = given[name]
        else:
            path = os.path.join(ROOT, "cells", name + ".sp")
        if not os.path.exists(path):
            pllbench.fail("cell %s has no netlist (%s)" % (name, path))
        if path not in parts:
            parts.append(path)
    return "".join(open(p).read() + "\n" for p in parts)


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------
def pin(name, level, node=None):
    """A control pin driven from a source through 1 kohm."""
    node = node or name
    return ("v_%s  %s_src 0 %s\nr_%s  %s_src %s 1k\n" % (name, name, level, name, name, node))


def logic(bit):
    return "{vdd}" if bit else "0"


def code_pins(prefix, value, width):
    return "".join(pin("%s%d" % (prefix, k), logic((value >> k) & 1)) for k in range(width))


def source_pins(source):
    s2, s1, s0 = SOURCE_SETS[source]
    return pin("s0", logic(s0)) + pin("s1", logic(s1)) + pin("s2", logic(s2))


def tran_line(stop, fmax):
    step = 1.0 / (STEPS_CYCLE * fmax)
    return "tran %.4g %.6g 0 %.4g" % (step, stop, step)


# ---------------------------------------------------------------------------
# Whole PLL
# ---------------------------------------------------------------------------
def divider_program(n):
    """M and A of the pulse-swallow divider, N = 4M + A with A no larger than M."""
    m, a = divmod(n, PRESCALE)
    if not 1 <= m <= 4 or a > m:
        pllbench.fail("N = %d cannot be programmed (M = %d, A = %d)" % (n, m, a))
    return m, a


def operating_holds(run, behavioural=frozenset()):
    """.ic lines of both bias cores and of pll_div8, for the operating point of a whole-PLL deck.

    rst is high through the operating point, so pll_presc and pll_count hold
    their start state by their own devices. pll_div8 has no reset, and the
    ring and buffer rest at their trip point, so its stages sit on a mid-rail
    clock. A cell given as its behavioural stand-in is not held.
    """
    text = ""
    if "pll_bias" not in behavioural:
        text += characterise.core_hold(characterise.bias_cores(run), "xdut.xbias")
    if "pll_div8" not in behavioural:
        text += characterise.monitor_hold(run, "xdut.xdiv8")
    return text


def loop_deck(setup, stop, hold_fall, ref_delay, wave, saves):
    vctrl = setup["vctrl"]
    probe = setup.get("opcheck", True)
    m_count, a_swallow = divider_program(setup["n"])
    hold = ("{vdd}" if hold_fall is None else
            "pwl(0 {vdd} %.6g {vdd} %.6g 0)" % (hold_fall, hold_fall + 50e-12))
    return (
        "* whole PLL, band %d, code %d\n" % (setup["band"], setup["code"])
        + ".include header.spice\n.include cells.spice\n"
        + ".include $ROOT/cells/pll_top.sp\n\n"
        + "v_vdd   vdd  0 {vdd}\nv_vaux  vaux 0 {vaux}\n\n"
        + "xdut    vdd vaux 0 ref pd hold pre s0 s1 s2 b0 b1 b2 t0 t1 t2\n"
        + "+       m0 m1 m2 a0 a1 rst clk_out mon8 pll_top\n"
        + "c_out   clk_out 0 %g\n" % CLK_LOAD
        + "c_mon8  mon8 0 10f\n\n"
        + "* reference, 100 ps edges through 100 ohm\n"
        + "v_ref   ref_src 0 pulse(0 {vdd} %.6g 100p 100p 9.9n 20n)\n" % ref_delay
        + "r_ref   ref_src ref 100\n\n"
        + "* control pins\n"
        + pin("pd", "0") + pin("pre", "0") + pin("hold", hold) + source_pins("vctrl")
        + code_pins("b", setup["band"], 3) + code_pins("t", setup["code"], 3)
        + code_pins("m", m_count, 3) + code_pins("a", a_swallow, 2)
        + pin("rst", "pwl(0 {vdd} 10n {vdd} 10.05n 0)")
        + "\n* The preset stands for the precharge and band search, which are not simulated.\n"
        + ".ic v(xdut.vctrl)=%.5f v(xdut.xlf.vz)=%.5f\n" % (vctrl, vctrl)
        + "\n* Both bias cores and pll_div8 are held for the operating point only, and the\n"
        + "* point starts from gmin stepping. Without either, it failed at ff, -40 C or at\n"
        + "* ss, -40 C (power-up notes, section 3).\n"
        + setup["holds"] + characterise.NO_DIRECT
        + ".options method=trap\n"
        + ".control\n"
        + "save %s\n" % " ".join(saves + ([TOP.saves()] if probe else []))
        + tran_line(stop, 1.02 * setup["n"] * FREF) + "\n"
        + (TOP.lines("tran") if probe else "")
        + "set wr_singlescale\nset wr_vecnames\n"
        + "wrdata %s %s\n" % (wave, " ".join(saves))
        + ".endc\n.end\n")


def check_bias(found, setup, deck):
    """The operating point of a whole-PLL deck, vctrl at its preset, unless pll_bias is behavioural."""
    if setup.get("opcheck", True):
        TOP.check(found, setup["vctrl"], source=deck)
    return found


def open_loop(run, setup, tag):
    """Loop held open: divider edges and the free-running frequency."""
    stop = (HOLD_CYCLES + 2) / FREF
    wave = tag + ".txt"
    run.deck(tag + ".sp", loop_deck(setup, stop, None, 5e-9, wave, ["v(xdut.div)", "v(clk_out)"]))
    check_bias(run.ngspice(tag + ".sp"), setup, tag + ".sp")
    path = os.path.join(run.folder, wave)
    freq = measure("freq", path, "v(clk_out)", "--vth", run.vdd / 2,
                   "--from", HOLD_CYCLES / FREF / 2)["freq_hz"]
    edges = [v for k, v in pllbench.pllmeas_pairs("edges", path, "v(xdut.div)", "--vth", run.vdd / 2)
             if k == "edge"]
    return freq, edges


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def run_folder(name, cells, behavioural, corner, out=None):
    """The sign-off run folder, or OUT (build/runs/NAME-CORNER by default) with its own cells."""
    unknown = behavioural - set(pllbench.LEAF_CELLS)
    if unknown:
        pllbench.fail("not a leaf cell: %s" % ", ".join(sorted(unknown)))
    if "SIGNOFF_DIR" in os.environ:
        return pllbench.signoff_run(None)
    transistor = [n[4:] for n in pllbench.LEAF_CELLS if n not in behavioural]
    tag = ("-behavioural" if not transistor else
           "-t-" + "-".join(transistor) if behavioural else "")
    folder = out or os.path.join(ROOT, "build", "runs", "%s-%s%s" % (name, corner, tag))
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, "cells.source.spice")
    with open(netlist, "w") as f:
        f.write(build_cells(cells, behavioural))
    return pllbench.Run(folder, corner, netlist=netlist)


def reference_delay(edge):
    """Delay of the reference pulse source whose edge lands on edge, within one period."""
    delay = edge - 50e-12
    return delay - int(delay * FREF) / FREF


# ---------------------------------------------------------------------------
# Start from the model's calibration
# ---------------------------------------------------------------------------
def characterisation(run, corner, n=N_DIV):
    """The corner's partial characterisation in its own folder of the run, and the calibration at N.

    Only the band that pllmodel search picks gets its full curve, and both
    gain decks hold vctrl at its lock point. A band or trim code that the
    calibration needs beyond them is added, and when the logic settles in
    another band the gain decks of the same codes run again at that band's
    lock point.
    """
    folder = os.path.join(run.folder, "char")
    char_run = pllbench.Run(folder, header=os.path.join(run.folder, "header.spice"),
                            netlist=os.path.join(run.folder, "cells.spice"))
    plan = characterise.Search(char_run, corner, [n])
    records, notes = characterise.characterise(char_run, corner, bands=plan.bands,
                                               gain_vctrl=plan.gain_vctrl)
    path = os.path.join(folder, "char.txt")
    comments = ["written by benches/loop.py, corner %s, N = %d" % (corner, n)]
    calibrate = ["calibrate", path, "--n", n]
    expect = ("band", "code", "vlock_v")
    found, records = characterise.complete(char_run, records, notes, path, comments, calibrate, expect)

    band = int(found["band"])
    if band != plan.picks[n]:
        vhold = characterise.lock_point(notes["curves"][band], n * FREF)
        print("# the logic settled in band %d, not the searched band %d: gain decks again at %.4f V"
              % (band, plan.picks[n], vhold))
        gain = notes["gain"]
        notes["gain"] = characterise.pump_gain(char_run, vhold, codes=gain["codes"], delay=gain["delay"])
        notes["gain_vctrl"] = vhold
        records = characterise.replace_records(records, ["pump_gain", "pump_wide", "pfd", "gain_vctrl"],
                                               characterise.gain_records(notes["gain"], vhold))
        found, records = characterise.complete(char_run, records, notes, path, comments, calibrate,
                                               expect)
    notes.update(search_band=plan.picks[n], calibration=found)
    return path, notes


def local_kvco(points, vset):
    """Slope of the band's ring points on either side of vset."""
    if len(points) < 2:
        pllbench.fail("the characterisation holds fewer than two ring points in the band")
    below = [p for p in points if p[0] <= vset] or points[:1]
    above = [p for p in points if p[0] > vset] or points[-1:]
    (v0, f0), (v1, f1) = below[-1], above[0]
    if (v0, f0) == (v1, f1):
        (v0, f0), (v1, f1) = points[:2] if vset < points[0][0] else points[-2:]
    kvco = (f1 - f0) / (v1 - v0)
    if kvco <= 0:
        pllbench.fail("Kvco at %.3f V is not positive (%.3g Hz/V)" % (vset, kvco))
    return kvco


def lock_setup(run, n=N_DIV, behavioural=frozenset(), corner="tt"):
    """Band, code and preset from the model's calibration, then the divider edges with the loop open."""
    target = n * FREF
    cpu_start = cpu_seconds()
    char, notes = characterisation(run, corner, n)
    cpu_char = cpu_seconds() - cpu_start
    found = notes["calibration"]
    band, code, vctrl = int(found["band"]), int(found["code"]), found["vlock_v"]
    kvco = local_kvco(notes["curves"].get(band, []), vctrl)
    print("# calibrated: band %d, code %d, vlock %.4f V, Kvco %.3f GHz/V"
          % (band, code, vctrl, kvco / 1e9))
    setup = dict(n=n, vdd=run.vdd, band=band, code=code, vctrl=vctrl, vlock=vctrl, kvco=kvco,
                 char=char, cpu_char=cpu_char, holds=operating_holds(run, behavioural),
                 opcheck="pll_bias" not in behavioural,
                 search_band=notes["search_band"], gain_vctrl=notes["gain_vctrl"],
                 curve_bands=sorted(notes["curves"]))

    # open loop, preset refined once
    f_open, edges = open_loop(run, setup, "open")
    if abs(f_open / target - 1) > PRESET_TOL:
        setup["vctrl"] = vctrl = vctrl + (target - f_open) / kvco
        f_open, edges = open_loop(run, setup, "open2")
    setup["f_open"] = f_open
    hold_nominal = HOLD_CYCLES / FREF
    later = [t for t in edges if t > hold_nominal + 6e-9]
    if not later:
        pllbench.fail("no divider edge after %.3g s in the open-loop run" % hold_nominal)
    return setup, later[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    parser.add_argument("--cells", nargs="+", default=[], metavar="SOURCE")
    parser.add_argument("--behavioural", default="", metavar="NAME,NAME")
    parser.add_argument("--n", type=int, default=N_DIV, help="division ratio, 12 to 16")
    parser.add_argument("--out", metavar="FOLDER", help="run folder outside sign-off")
    args = parser.parse_args()

    behavioural = set(n.strip() for n in args.behavioural.split(",") if n.strip())
    divider_program(args.n)
    name = "loop" if args.n == N_DIV else "loop%d" % args.n
    run = run_folder(name, args.cells, behavioural, args.corner, args.out)
    cpu_start = cpu_seconds()

    # band, code, preset and divider edges
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    setup, div_edge = lock_setup(run, args.n, behavioural, corner)
    band, code, kvco, vctrl, f_open = (setup[k] for k in ("band", "code", "kvco", "vctrl", "f_open"))
    first_ref = div_edge - PHASE_STEP
    hold_fall = first_ref - 5e-9
    ref_delay = reference_delay(first_ref)
    cpu_setup = cpu_seconds() - cpu_start

    # closed loop from the phase step, lengthened while it has not held lock
    stop = first_ref + SETTLE_CYCLES / FREF
    for attempt in range(2):
        run.deck("closed.sp", loop_deck(setup, stop, hold_fall, ref_delay, "closed.txt",
                                        ["v(ref)", "v(xdut.div)", "v(xdut.vctrl)"]))
        check_bias(run.ngspice("closed.sp"), setup, "closed.sp")
        path = os.path.join(run.folder, "closed.txt")
        phase = measure("phase", path, "v(ref)", "v(xdut.div)", "--vth", run.vdd / 2,
                        "--from", first_ref - 2e-9, "--tol", LOCK_TOL,
                        "--series", os.path.join(run.folder, "phase_error.txt"))
        if phase["lock_cycles"] >= HELD_CYCLES:
            break
        if phase.get("settled"):
            stop = phase["settle_time_s"] + (HELD_CYCLES + 4) / FREF
        else:
            stop += SETTLE_CYCLES / FREF
    cpu_closed = cpu_seconds() - cpu_start - cpu_setup

    # model from the same start, compared cycle by cycle
    transistor_series = os.path.join(run.folder, "phase_error.txt")
    model_series = os.path.join(run.folder, "model_phase_error.txt")
    cycles = int(phase["pairs"])
    model("step", setup["char"], "--n", args.n, "--band", band, "--code", code,
          "--vctrl", "%.6f" % vctrl, "--f-open", "%.6e" % f_open, "--step", PHASE_STEP,
          "--cycles", cycles, "--series", model_series, expect=("cycles",))
    agreement = measure("agreement", model_series, transistor_series, "--step", PHASE_STEP)
    if "model_error_pct" not in agreement:
        pllbench.fail("pllmeas agreement printed no model_error_pct")

    # figures
    print("lock_cycles = %d" % phase["lock_cycles"])
    print("settled = %d" % phase["settled"])
    if phase.get("settled"):
        print("settle_time_ns = %.1f" % ((phase["settle_time_s"] - first_ref) * 1e9))
    print("final_error_ps = %.1f" % (phase["final_error_s"] * 1e12))
    print("peak_error_ps = %.1f" % (phase["peak_error_s"] * 1e12))
    print("model_error_pct = %.1f" % agreement["model_error_pct"])
    print("model_worst_cycle = %d" % agreement["worst_cycle"])
    print("n = %d" % args.n)
    print("band = %d" % band)
    print("code = %d" % code)
    print("search_band = %d" % setup["search_band"])
    print("curve_bands = %d" % len(setup["curve_bands"]))
    print("gain_vctrl_v = %.4f" % setup["gain_vctrl"])
    print("kvco_ghz_v = %.4f" % (kvco / 1e9))
    print("vlock_model_v = %.4f" % setup["vlock"])
    print("vctrl_preset_v = %.4f" % vctrl)
    print("f_open_mhz = %.3f" % (f_open / 1e6))
    print("cpu_char_min = %.2f" % (setup["cpu_char"] / 60))
    print("cpu_setup_min = %.2f" % (cpu_setup / 60))
    print("cpu_closed_min = %.2f" % (cpu_closed / 60))
    print("cpu_minutes = %.2f" % ((cpu_seconds() - cpu_start) / 60))


if __name__ == "__main__":
    main()
