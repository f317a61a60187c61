#!/usr/bin/python3
# ---------------------------------------------------------------------------
# handoff.py    whole PLL from the logic's hand-off to lock
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import characterise
import crossings
import loop
import opcheck
import pllbench

ROOT      = pllbench.ROOT
RUNS      = os.path.join(ROOT, "build", "runs")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "pll_vco.spice")

# ---------------------------------------------------------------------------
# Hand-off constants
# ---------------------------------------------------------------------------
FREF             = loop.FREF
PERIOD           = 1.0 / FREF
N_DIV            = loop.N_DIV
LOCK_TOL         = loop.LOCK_TOL
HELD_CYCLES      = loop.HELD_CYCLES
TRIM_START       = 3           # trim pins from reset until the trim code is loaded
REF_DELAY        = 10e-9       # first reference rising edge
START_CYCLES     = 8           # ring start and regulator settling on vtrim_hi before the trim ends
CODE_CYCLES      = 7           # trim code steps on vmid, then one cycle on vctrl before hold falls
PIN_DELAY        = 200e-12     # logic clock to pin
HOLD_LAG         = 0.0         # hold falls with rst (pll_sequencer)
PIN_EDGE         = 50e-12
REGULATOR_WINDOW = 2e-9        # about two ring cycles
SPARE_CYCLES     = 25          # after the model's lock point
STOP_CAP         = 6e-6        # after hold falls, about 70 CPU minutes
MODEL_CYCLES     = 1000
SETTLED_PERIODS  = 10          # last reference periods of a run, read for the settled vctrl
LOCK_SLOWER      = 1.25        # the run lasts this times the model's lock time, plus the spare cycles
LOCK_LEVEL_TOL   = 0.5e-3      # the held level's vset within this of the model's lock point
START_DELAY      = 1.5e-9      # the first error's bound less the frequency error (edge decks, dividers notes)
CASES            = ("slow_cold", "tt")

SELECT = {"vctrl": (0, 0, 0), "vmid": (0, 1, 0), "vtrim_hi": (1, 0, 1)}


# ---------------------------------------------------------------------------
# Lock point
# ---------------------------------------------------------------------------
def read_series(path):
    """(reference time, phase error) rows of a phase-error series."""
    if not os.path.exists(path):
        pllbench.fail("no phase-error series %s" % path)
    rows = []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            try:
                if len(fields) != 2:
                    raise ValueError
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError:
                pllbench.fail("%s:%d is not a time and an error: %s" % (path, number, line.strip()))
    if not rows:
        pllbench.fail("%s holds no phase error" % path)
    return rows


def lock_point(path, tolerance=LOCK_TOL, held=HELD_CYCLES, period=PERIOD):
    """Reference edge that begins the first run of held cycles inside tolerance.

    An unpaired cycle is missing from the series and breaks the run, so a gap
    of more than 1.5 periods ends it.
    """
    rows = read_series(path)
    start, count, previous = None, 0, None
    for time, error in rows:
        if previous is not None and time - previous > 1.5 * period:
            count = 0
        previous = time
        if abs(error) <= tolerance:
            if count == 0:
                start = time
            count += 1
            if count >= held:
                return start
        else:
            count = 0
    pllbench.fail("%s never stays within %.0f ps for %d cycles (last error %.0f ps)"
                  % (path, tolerance * 1e12, held, rows[-1][1] * 1e12))


# ---------------------------------------------------------------------------
# Run folder of a case
# ---------------------------------------------------------------------------
def case_header(case):
    if case in pllbench.CORNERS:
        return pllbench.header_text(case)
    return crossings.crossing_header(case)


def case_tag(case, n):
    """The case's name in folders and figures: CASE at N = 16, CASE_nN otherwise."""
    return case if n == N_DIV else "%s_n%d" % (case, n)


def case_run(case, n, extracted):
    """build/runs/handoff-TAG with its header and cells, pll_vco extracted when given."""
    folder = os.path.join(RUNS, "handoff-" + case_tag(case, n))
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.source.spice")
    netlist = os.path.join(folder, "cells.source.spice")
    with open(header, "w") as f:
        f.write(case_header(case))
    with open(netlist, "w") as f:
        f.write(crossings.cells_netlist(extracted) if extracted else loop.build_cells([], set()))
    return pllbench.Run(folder, header=header, netlist=netlist)


def last_run(case, n):
    """The case's folder as its last run left it, header and cells unchanged."""
    folder = os.path.join(RUNS, "handoff-" + case_tag(case, n))
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.spice")
    for path in (header, netlist):
        if not os.path.exists(path):
            pllbench.fail("%s is missing: the case has not been run" % path)
    return pllbench.Run(folder, header=header, netlist=netlist)


def char_taps(path):
    taps = {record[1]: float(record[2]) for record in read_records(path)[1]
            if record[0] == "tap" and len(record) == 3}
    missing = [name for name in ("vmid", "vtrim_hi") if name not in taps]
    if missing:
        pllbench.fail("%s gives no tap %s" % (path, ", ".join(missing)))
    return taps


def precharge_end(path):
    """Last point of the characterised precharge, the filter state the logic leaves."""
    points = []
    with open(path) as f:
        for line in f:
            m = re.match(r"^precharge\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", line)
            if m:
                points.append((float(m.group(1)), float(m.group(2))))
    if not points:
        pllbench.fail("%s gives no precharge point" % path)
    return max(points)[1]


# ---------------------------------------------------------------------------
# Pin sequence of the logic
# ---------------------------------------------------------------------------
def edge_time(index):
    """Reference edge index, counted from the first trim-code cycle (e0)."""
    return REF_DELAY + (START_CYCLES + index) * PERIOD


def stepped(name, levels, node=None, lag=0.0):
    """A pin through 1 kohm, stepping at reference edges, or lag after them."""
    points = ["0 %s" % loop.logic(levels[0][1])]
    for (_, before), (index, after) in zip(levels, levels[1:]):
        at = edge_time(index) + lag + PIN_DELAY
        points.append("%.6g %s" % (at, loop.logic(before)))
        points.append("%.6g %s" % (at + PIN_EDGE, loop.logic(after)))
    return loop.pin(name, "pwl(%s)" % " ".join(points), node)


def select_pins():
    """vtrim_hi through the operating point, vmid from e0, vctrl from the last code cycle."""
    order = [(None, "vtrim_hi"), (0, "vmid"), (CODE_CYCLES, "vctrl")]
    text = ""
    for bit, name in ((0, "s0"), (1, "s1"), (2, "s2")):
        levels = [(index, SELECT[source][2 - bit]) for index, source in order]
        text += stepped(name, levels)
    return text


def trim_pins(code):
    text = ""
    for k in range(3):
        levels = [(None, (TRIM_START >> k) & 1), (CODE_CYCLES, (code >> k) & 1)]
        text += stepped("t%d" % k, levels)
    return text


def handoff_deck(setup, stop, wave, saves):
    m_count, a_swallow = loop.divider_program(setup["n"])
    released = [(None, 1), (CODE_CYCLES + 1, 0)]
    return (
        "* whole PLL from the hand-off, band %d, code %d\n" % (setup["band"], setup["code"])
        + ".include header.spice\n.include cells.spice\n"
        + ".include $ROOT/cells/pll_top.sp\n\n"
        + "v_vdd   vdd  0 {vdd}\nv_vaux  vaux 0 {vaux}\n\n"
        + "xdut    vdd vaux 0 ref pd hold pre s0 s1 s2 b0 b1 b2 t0 t1 t2\n"
        + "+       m0 m1 m2 a0 a1 rst clk_out mon8 pll_top\n"
        + "c_out   clk_out 0 %g\n" % loop.CLK_LOAD
        + "c_mon8  mon8 0 10f\n\n"
        + "* reference, 100 ps edges through 100 ohm\n"
        + "v_ref   ref_src 0 pulse(0 {vdd} %.6g 100p 100p 9.9n 20n)\n" % REF_DELAY
        + "r_ref   ref_src ref 100\n\n"
        + "* logic pins from the end of the trim windows\n"
        + "* Reset, hold and precharge are high through the operating point.\n"
        + loop.pin("pd", "0") + select_pins() + trim_pins(setup["code"])
        + loop.code_pins("b", setup["band"], 3)
        + loop.code_pins("m", m_count, 3) + loop.code_pins("a", a_swallow, 2)
        + stepped("hold", released, lag=HOLD_LAG) + stepped("pre", released) + stepped("rst", released)
        + "\n* both bias cores and pll_div8 held for the operating point only\n"
        + setup["holds"] + characterise.NO_DIRECT
        + ".options method=trap\n"
        + ".control\n"
        + "save %s %s\n" % (" ".join(saves), BIAS.saves())
        + loop.tran_line(stop, 1.02 * setup["n"] * FREF) + "\n"
        + BIAS.lines("tran")
        + "set wr_singlescale\nset wr_vecnames\n"
        + "wrdata %s %s\n" % (wave, " ".join(saves))
        + ".endc\n.end\n")


def hold_edge():
    """The reference edge on which hold, pre and rst fall, taken as the start."""
    return edge_time(CODE_CYCLES + 1)


# The filter follows the precharge buffer, so the check has no control preset.
BIAS = opcheck.Probe(top="xdut", control=None)

SAVES = ["v(ref)", "v(xdut.div)", "v(xdut.vctrl)", "v(xdut.vset)", "v(xdut.vring)", "v(xdut.gate)",
         "v(clk_out)", "v(xdut.xlf.vz)", "v(xdut.clk_loc)", "v(rst)"]


# ---------------------------------------------------------------------------
# Model from the hand-off
# ---------------------------------------------------------------------------
def model_lock(run, setup, vctrl, tag, first_divider=None):
    """Model run from hold falling; returns the series path, its lock time and its figures."""
    series = os.path.join(run.folder, tag + "_phase_error.txt")
    args = ["handoff", setup["char"], "--n", setup["n"], "--band", setup["band"],
            "--code", setup["code"], "--vctrl", "%.6f" % vctrl, "--tap", "vctrl",
            "--hold-delay", HOLD_LAG + PIN_DELAY + 0.5 * PIN_EDGE, "--cycles", setup["model_cycles"], "--series", series]
    if first_divider is not None:
        args += ["--first-divider", "%.6e" % first_divider]
    found = loop.model(*args, expect=("cycles", "vlock_v", "vctrl_settled_v"))
    return series, lock_point(series), found


# ---------------------------------------------------------------------------
# Case set-up
# ---------------------------------------------------------------------------
def prepare(case, n, extracted, band=None, code=None, simulate=True, correct=False):
    """Run folder, characterisation, the logic's band and code, and the model's lock time."""
    if simulate:
        run = case_run(case, n, extracted)
    else:
        run = last_run(case, n)
    setup = dict(case=case_tag(case, n), run=run, n=n, model_cycles=MODEL_CYCLES)
    if simulate:
        setup["holds"] = loop.operating_holds(run)
    if band is not None:
        setup.update(band=band, code=code, char=None)
        return setup

    cpu_start = loop.cpu_seconds()
    if simulate:
        char, _ = loop.characterisation(run, case, n)
    else:
        char = os.path.join(run.folder, "char", "char.txt")
        if not os.path.exists(char):
            pllbench.fail("%s is missing: the case has not been run" % char)
    found = loop.model("calibrate", char, "--n", n, expect=("band", "code", "lock_time_us", "vlock_v"))
    corrected = os.path.join(os.path.dirname(char), "char_lock.txt")
    if simulate or correct:
        corrected = lock_level(run, char, int(found["band"]), found["vlock_v"], n)
    elif not os.path.exists(corrected):
        pllbench.fail("%s is missing: run the case, or its lock level with --correct" % corrected)
    raw = found
    found = loop.model("calibrate", corrected, "--n", n, expect=("band", "code", "lock_time_us", "vlock_v"))
    if (int(found["band"]), int(found["code"])) != (int(raw["band"]), int(raw["code"])):
        pllbench.fail("the scaled curve moves the calibration from band %d, code %d to band %d, code %d"
                      % (raw["band"], raw["code"], found["band"], found["code"]))
    if not simulate and deck_choice(run) != (int(found["band"]), int(found["code"])):
        pllbench.fail("the case's run used band %d, code %d, and its calibration gives band %d, code %d"
                      % (deck_choice(run) + (found["band"], found["code"])))
    char = corrected
    taps = char_taps(char)
    setup.update(char=char, band=int(found["band"]), code=int(found["code"]),
                 cold_lock_us=found["lock_time_us"], taps=taps, vprecharge=precharge_end(char),
                 cpu_char=loop.cpu_seconds() - cpu_start if simulate else None)
    # The stop time is set from a model run with the dividers' own phase-aligned start.
    _, setup["model_first"], _ = model_lock(run, setup, setup["vprecharge"], "model_first")
    print("# %s: band %d, code %d, vtrim_hi %.4f V, vmid %.4f V, model lock %.3f us"
          % (case, setup["band"], setup["code"], taps["vtrim_hi"], taps["vmid"],
             setup["model_first"] * 1e6), flush=True)
    return setup


def deck_choice(run):
    """Band and code of the whole-PLL deck that the case's last run simulated."""
    path = os.path.join(run.folder, "handoff.sp")
    if not os.path.exists(path):
        pllbench.fail("%s is missing: the case has not been run" % path)
    with open(path) as f:
        title = f.readline()
    found = re.match(r"\* whole PLL from the hand-off, band (\d), code (\d)$", title.strip())
    if not found:
        pllbench.fail("%s does not begin with its band and code: %s" % (path, title.strip()))
    return int(found.group(1)), int(found.group(2))


def stop_time(setup, probe):
    """A probe's own stop, or long enough for transistors a quarter slower than the model to lock."""
    if probe is not None:
        return probe
    return hold_edge() + min(LOCK_SLOWER * setup["model_first"] + SPARE_CYCLES * PERIOD, STOP_CAP)


# ---------------------------------------------------------------------------
# Lock level
# ---------------------------------------------------------------------------
# The curve deck steps vctrl from tap to tap by a 10 ns ramp and reads each
# level 12 ns later. At tt, band 2, its levels read 0.39 to 0.43% below the
# same levels held from the start of a deck for 40 ns or more, so the model's
# lock point lay 2.1 mV above the transistors' settled vctrl (hand-off notes,
# section 12). The bench therefore holds vctrl at the model's lock point from
# the start of one more ring deck and scales the band's curve to that level.
def band_rows(records, band):
    """(vset, frequency) records of one band, in ascending vset."""
    try:
        rows = sorted((float(r[2]), float(r[3])) for r in records if r[0] == "ring" and int(r[1]) == band)
    except (IndexError, ValueError):
        pllbench.fail("a ring record is not a band, a vset and a frequency")
    if len(rows) < 2:
        pllbench.fail("band %d has %d curve points, 2 at least are needed" % (band, len(rows)))
    return rows


def curve_at(rows, vset):
    """The band's frequency at vset, linear between the two points either side of it."""
    if not rows[0][0] <= vset <= rows[-1][0]:
        pllbench.fail("%.4f V lies outside the band's curve, %.4f to %.4f V" % (vset, rows[0][0], rows[-1][0]))
    for (v0, f0), (v1, f1) in zip(rows, rows[1:]):
        if v0 <= vset <= v1:
            return f0 + (f1 - f0) * (vset - v0) / (v1 - v0)


def lock_ratio(rows, held, vlock, tol=LOCK_LEVEL_TOL):
    """Ratio of the held level's frequency to the curve's at the same vset."""
    vset, frequency = held
    if abs(vset - vlock) > tol:
        pllbench.fail("the held level's vset %.5f V lies %.2f mV from the lock point %.5f V"
                      % (vset, (vset - vlock) * 1e3, vlock))
    return frequency / curve_at(rows, vset)


def scaled_records(records, band, ratio):
    """The records with every curve point of one band scaled by ratio."""
    out = []
    for record in records:
        if record[0] == "ring" and int(record[1]) == band:
            record = [record[0], record[1], record[2], "%.6g" % (float(record[3]) * ratio)]
        out.append(record)
    return out


def read_records(path):
    """Comment lines and records of a characterisation file."""
    comments, records = [], []
    if not os.path.exists(path):
        pllbench.fail("%s is missing" % path)
    with open(path) as f:
        for line in f:
            if line.startswith("#"):
                comments.append(line[1:].strip())
            elif line.strip():
                records.append(line.split())
    return comments, records


def lock_level(run, char, band, vlock, n):
    """The characterisation with the band scaled to a level held at the lock point; returns its path."""
    char_run = pllbench.Run(os.path.dirname(char), header=os.path.join(run.folder, "header.spice"),
                            netlist=os.path.join(run.folder, "cells.spice"))
    held = characterise.ring_points(char_run, band, characterise.BOUND_MARGIN * n * FREF, {"lock": vlock},
                                    taps=["lock"], name="lock_b%d" % band)[0]
    comments, records = read_records(char)
    ratio = lock_ratio(band_rows(records, band), held, vlock)
    path = os.path.join(os.path.dirname(char), "char_lock.txt")
    comments.append("band %d scaled by %.6f to the level held at %.5f V (%.6g Hz), benches/handoff.py"
                    % (band, ratio, held[0], held[1]))
    characterise.write(path, scaled_records(records, band, ratio), comments)
    print("# band %d held at %.5f V: %.3f MHz, the curve scaled by %.5f" % (band, held[0], held[1] / 1e6, ratio),
          flush=True)
    return path


def transistor(setup, stop):
    """The whole PLL deck of the case, one ngspice process; returns its CPU seconds."""
    run = setup["run"]
    run.deck("handoff.sp", handoff_deck(setup, stop, "handoff.txt", SAVES))
    log = os.path.join(run.folder, "handoff.log")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", "handoff.sp"], cwd=run.folder,
                                   stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = pllbench.checked_log(process.returncode, "handoff.sp", log)
    BIAS.check(pllbench.figures(text, log), source="%s handoff.sp" % setup["case"])
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------------------
# Figures of a case
# ---------------------------------------------------------------------------
def hand_off_state(run, start):
    """vctrl and vset at hold falling, and the first divider edge after it."""
    path = os.path.join(run.folder, "handoff.txt")
    wave = characterise.read_columns(path)
    for name in SAVES:
        if name not in wave:
            pllbench.fail("%s holds no %s" % (path, name))
    vctrl = characterise.interpolate(wave["time"], wave["v(xdut.vctrl)"], start)
    vset = characterise.interpolate(wave["time"], wave["v(xdut.vset)"], start)
    edges = [v for k, v in pllbench.pllmeas_pairs("edges", path, "v(xdut.div)", "--vth", run.vdd / 2)
             if k == "edge" and v > start]
    if not edges:
        pllbench.fail("no divider edge after hold falls in %s" % path)
    return vctrl, vset, edges[0] - start


def window_means(times, values, start, stop, width):
    """Time-weighted means of a sampled signal over consecutive windows of width."""
    count = int((stop - start) / width)
    sums, spans = [0.0] * count, [0.0] * count
    for k in range(1, len(times)):
        t0, t1 = max(times[k - 1], start), min(times[k], start + count * width)
        if t1 <= t0:
            continue
        index = min(int((0.5 * (t0 + t1) - start) / width), count - 1)
        sums[index] += 0.5 * (values[k - 1] + values[k]) * (t1 - t0)
        spans[index] += t1 - t0
    if any(span < 0.9 * width for span in spans):
        pllbench.fail("no samples over part of %.4g to %.4g s" % (start, stop))
    return [s / span for s, span in zip(sums, spans)]


def regulator_figures(run):
    """Offset of vring over vset before the trim ends, and its largest excursions after each step."""
    wave = characterise.read_columns(os.path.join(run.folder, "handoff.txt"))
    times = wave["time"]
    offset = [r - s for r, s in zip(wave["v(xdut.vring)"], wave["v(xdut.vset)"])]
    e0, start, end = edge_time(0), hold_edge(), times[-1]
    settled = characterise.mean_between(times, offset, e0 - 3 * PERIOD, e0)
    after_trim = window_means(times, offset, e0, e0 + 5 * PERIOD, REGULATOR_WINDOW)
    after_hold = window_means(times, offset, start, end, REGULATOR_WINDOW)
    closed = [(t, v) for t, v in zip(times, wave["v(xdut.vctrl)"]) if t > start]
    low, high = min(closed, key=lambda p: p[1]), max(closed, key=lambda p: p[1])
    gate = max(v for t, v in zip(times, wave["v(xdut.gate)"]) if t > start)

    # vring moving against vset between windows, first 100 ns of the closed loop
    vset = window_means(times, wave["v(xdut.vset)"], start, start + 100e-9, REGULATOR_WINDOW)
    vring = window_means(times, wave["v(xdut.vring)"], start, start + 100e-9, REGULATOR_WINDOW)
    moves = [(b - a, d - c) for a, b, c, d in zip(vset, vset[1:], vring, vring[1:])]
    against = max([abs(ring) for source, ring in moves if source * ring < 0] or [0.0])
    return [("offset_settled_v", settled),
            ("offset_step_trim_mv", max(abs(v - settled) for v in after_trim) * 1e3),
            ("offset_step_closed_mv", max(abs(v - settled) for v in after_hold) * 1e3),
            ("vctrl_min_v", low[1]), ("vctrl_min_us", (low[0] - start) * 1e6),
            ("vctrl_max_v", high[1]), ("gate_max_v", gate),
            ("vset_move_max_mv", max(abs(source) for source, _ in moves) * 1e3),
            ("vring_against_mv", against * 1e3)]


def vctrl_moves(run, start):
    """Largest move of vctrl from its level at start over the first two reference
    periods after hold falls (the first pair of edges), and over the whole run, in V."""
    path = os.path.join(run.folder, "handoff.txt")
    wave = characterise.read_columns(path)
    times, vctrl = wave["time"], wave["v(xdut.vctrl)"]
    level = characterise.interpolate(times, vctrl, start)
    first_end = start + HOLD_LAG + 2 * PERIOD
    after = [(t, v) for t, v in zip(times, vctrl) if t >= start]
    first = [abs(v - level) for t, v in after if t <= first_end]
    if not first or times[-1] < first_end:
        pllbench.fail("%s ends before the first pair of edges has settled" % path)
    return max(first), max(abs(v - level) for _, v in after)


def settled_level(times, values, periods=SETTLED_PERIODS, period=PERIOD):
    """Mean of a signal over the last reference periods of a run."""
    if not times or times[-1] - periods * period < times[0]:
        pllbench.fail("the run is shorter than the %d reference periods read for the settled level" % periods)
    return characterise.mean_between(times, values, times[-1] - periods * period, times[-1])


def excursion_past_path(times, values, start, released, settled):
    """How far a signal went outside the span from its released to its settled level after start."""
    after = [v for t, v in zip(times, values) if t >= start]
    if not after:
        pllbench.fail("no sample after %.4g s" % start)
    low, high = min(released, settled), max(released, settled)
    return max(0.0, max(after) - high, low - min(after))


def release_frequency(edges, start, period=PERIOD):
    """Mean frequency of the rising edges within the reference period before start."""
    inside = [t for t in edges if start - period <= t <= start]
    if len(inside) < 3:
        pllbench.fail("%d clock edges in the period before the release, 3 at least are needed" % len(inside))
    return (len(inside) - 1) / (inside[-1] - inside[0])


def first_error(path, start, period=PERIOD):
    """Phase error of the first reference edge after start, which must be paired."""
    time, error = read_series(path)[0]
    if not start < time <= start + 1.5 * period:
        pllbench.fail("%s: the first paired reference edge is %.4g s after the release, not the next one"
                      % (path, time - start))
    return error


def first_error_bound(frequency, n, delay=START_DELAY, window=PERIOD):
    """The first error's bound: the chain's start delay plus the frequency error over one period."""
    return delay + abs(frequency / (n * FREF) - 1.0) * window


def start_figures(run, start, n, released, series, model_found):
    """First error and its bound, vctrl's excursion past its path, and the settled vctrl against the model."""
    path = os.path.join(run.folder, "handoff.txt")
    wave = characterise.read_columns(path)
    times, vctrl = wave["time"], wave["v(xdut.vctrl)"]
    settled = settled_level(times, vctrl)
    clock = [v for k, v in pllbench.pllmeas_pairs("edges", path, "v(clk_out)", "--vth", run.vdd / 2) if k == "edge"]
    frequency = release_frequency(clock, start)
    error = first_error(series, start)
    bound = first_error_bound(frequency, n)
    return [("release_mhz", frequency / 1e6), ("first_error_ns", error * 1e9),
            ("first_error_bound_ns", bound * 1e9),
            ("vctrl_past_path_mv", excursion_past_path(times, vctrl, start, released, settled) * 1e3),
            ("vctrl_settled_v", settled), ("model_vlock_v", model_found["vlock_v"]),
            ("model_vctrl_settled_v", model_found["vctrl_settled_v"]),
            ("settled_minus_model_vlock_mv", (settled - model_found["vlock_v"]) * 1e3)]


def cycle_slips(path):
    """Steps of more than half a period between successive errors of a series."""
    rows = read_series(path)
    return sum(1 for (_, a), (_, b) in zip(rows, rows[1:]) if abs(b - a) > 0.5 * PERIOD)


def report(setup, cpu_run):
    run = setup["run"]
    start = hold_edge()
    path = os.path.join(run.folder, "handoff.txt")
    vctrl, vset, first_divider = hand_off_state(run, start)
    series = os.path.join(run.folder, "phase_error.txt")
    phase = loop.measure("phase", path, "v(ref)", "v(xdut.div)", "--vth", run.vdd / 2,
                         "--from", start + 1e-9, "--tol", LOCK_TOL, "--series", series)

    # model from the transistor's filter state and first divider edge
    model_series, model_lock_s, model_found = model_lock(run, setup, vctrl, "model", first_divider)

    figures = [("band", setup["band"]), ("code", setup["code"]),
               ("vtrim_hi_v", setup["taps"]["vtrim_hi"]), ("vmid_v", setup["taps"]["vmid"]),
               ("vctrl_handoff_v", vctrl), ("vset_handoff_v", vset),
               ("first_divider_ns", first_divider * 1e9),
               ("model_lock_us", model_lock_s * 1e6),
               ("model_cold_lock_us", setup["cold_lock_us"]),
               ("final_error_ps", phase["final_error_s"] * 1e12),
               ("peak_error_ps", phase["peak_error_s"] * 1e12),
               ("lock_cycles_at_end", phase["lock_cycles"]),
               ("slips", cycle_slips(series)), ("model_slips", cycle_slips(model_series))]
    first_move, largest_move = vctrl_moves(run, start)
    figures += [("first_edges_vctrl_mv", first_move * 1e3), ("vctrl_move_mv", largest_move * 1e3)]
    figures += start_figures(run, start, setup["n"], vctrl, series, model_found)
    figures += regulator_figures(run)
    if setup["cpu_char"] is not None:
        figures.append(("cpu_char_min", setup["cpu_char"] / 60))
    if cpu_run is not None:
        figures.append(("cpu_run_min", cpu_run / 60))
    for name, value in figures:
        print("%s_%s = %.6g" % (setup["case"], name, value), flush=True)

    lock_s = lock_point(series) - start
    print("%s_transistor_lock_us = %.6g" % (setup["case"], lock_s * 1e6))
    print("%s_lock_difference_pct = %.6g" % (setup["case"], (model_lock_s - lock_s) / lock_s * 100),
          flush=True)


def probe_report(setup):
    """Ring start, regulator and divider of a short run, no lock required."""
    run = setup["run"]
    path = os.path.join(run.folder, "handoff.txt")
    wave = characterise.read_columns(path)
    times = wave["time"]
    marks = [edge_time(k) for k in (-START_CYCLES, -4, 0, 3, CODE_CYCLES, CODE_CYCLES + 1)]
    for at in [t for t in marks if t < times[-1]] + [times[-1]]:
        print("# %.1f ns: vctrl %.4f vset %.4f vring %.4f" % (
            at * 1e9, *(characterise.interpolate(times, wave[n], at)
                        for n in ("v(xdut.vctrl)", "v(xdut.vset)", "v(xdut.vring)"))))
    clock = [v for k, v in pllbench.pllmeas_pairs("edges", path, "v(clk_out)", "--vth", run.vdd / 2) if k == "edge"]
    print("# first clk_out edge %.2f ns, %d edges" % (clock[0] * 1e9 if clock else -1, len(clock)))
    if times[-1] < hold_edge() + HOLD_LAG + 2 * PERIOD:
        print("# the probe ends before the first pair of edges after the release")
        return
    divider = [v for k, v in pllbench.pllmeas_pairs("edges", path, "v(xdut.div)", "--vth", run.vdd / 2) if k == "edge"]
    print("# divider edges (ns): %s" % " ".join("%.2f" % (t * 1e9) for t in divider))
    first_move, largest_move = vctrl_moves(run, hold_edge())
    print("# vctrl moved %.1f mV over the first pair of edges, %.1f mV in all" % (first_move * 1e3, largest_move * 1e3))


def finish(setup, probe, simulate=True):
    """Transistor run and figures of one case; False when either fails."""
    try:
        cpu_run = transistor(setup, stop_time(setup, probe)) if simulate else None
        if probe is None:
            report(setup, cpu_run)
        else:
            probe_report(setup)
    except SystemExit:
        return False
    return True


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--n", type=int, default=N_DIV, choices=range(12, 17), help="division ratio of every case")
    parser.add_argument("--extracted", default=None, metavar="SPICE", help="pll_vco from signoff extract")
    parser.add_argument("--probe", type=float, default=None, metavar="NS", help="short run, no lock")
    parser.add_argument("--band", type=int, default=None, help="probe only, skips the characterisation")
    parser.add_argument("--code", type=int, default=None)
    parser.add_argument("--report", action="store_true", help="read the runs made so far, run no ngspice")
    parser.add_argument("--correct", action="store_true",
                        help="with --report: simulate the lock level in each case's folder first")
    args = parser.parse_args()
    if args.correct and not args.report:
        pllbench.fail("--correct goes with --report")
    cases = args.cases.split(",")
    for case in cases:
        if case not in pllbench.CORNERS and case not in crossings.CROSSINGS:
            pllbench.fail("no corner or crossing %s" % case)
    if args.band is not None and (args.probe is None or args.code is None):
        pllbench.fail("--band is for a probe and needs --code")
    if args.report:
        print("# cells as each folder's last run gave them")
    else:
        print("# pll_vco %s" % ("extracted, " + args.extracted if args.extracted else "schematic"))

    # characterisations one after another, each with two ngspice workers
    if args.report and args.probe is not None:
        pllbench.fail("--report reads full runs, not a probe")
    setups = [prepare(case, args.n, args.extracted, args.band, args.code, not args.report, args.correct)
              for case in cases]

    # whole-PLL runs side by side
    probe = None if args.probe is None else args.probe * 1e-9
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda setup: finish(setup, probe, not args.report), setups))
    failed = [setup["case"] for setup, passed in zip(setups, results) if not passed]
    if failed:
        pllbench.fail("no lock figures at %s" % ", ".join(failed))

if __name__ == "__main__":
    main()
