#!/usr/bin/python3
# ---------------------------------------------------------------------------
# make_plots.py    PNG plots from the tt bench runs
# ---------------------------------------------------------------------------
# Generates tuning.png, pump_iv.png and lock.png in this folder from the run
# folders under build/runs, which `make plots` fills first.
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
RUNS = os.path.join(ROOT, "build", "runs")


def fail(message):
    sys.stderr.write("error: %s\n" % message)
    sys.exit(1)


def figures(path):
    found = {}
    for line in open(path):
        parts = line.split("=")
        if len(parts) == 2:
            try:
                found[parts[0].strip()] = float(parts[1])
            except ValueError:
                pass
    return found


def columns(path, skip_header):
    rows = []
    with open(path) as f:
        if skip_header:
            f.readline()
        for line in f:
            rows.append([float(x) for x in line.split()])
    if not rows:
        fail("%s is empty" % path)
    return list(zip(*rows))


def finish(name, title):
    plt.title(title, fontsize=8)
    plt.legend(fontsize=6, ncol=2)
    plt.grid(alpha=0.3)
    save(plt.gcf(), name)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, name), dpi=90)
    plt.close(figure)


# tuning curves
def tuning():
    path = os.path.join(RUNS, "osc-tt", "figures.txt")
    if not os.path.exists(path):
        fail("%s is missing" % path)
    found = figures(path)
    plt.figure(figsize=(6, 4))
    for band in range(8):
        points = []
        for tap in ("lo", "tlo", "mid", "thi", "hi"):
            key = "b%d_%s" % (band, tap)
            if "vset_" + key in found:
                points.append((found["vset_" + key], found["f_%s_mhz" % key]))
        if len(points) < 2:
            fail("band %d has fewer than two points in %s" % (band, path))
        points.sort()
        plt.plot([p[0] for p in points], [p[1] for p in points], "o-", ms=3, label="band %d" % band)
    plt.axhspan(600, 800, color="0.9")
    plt.xlabel("vset (V)")
    plt.ylabel("f_out (MHz)")
    finish("tuning.png", "Tuning over the pll_cal taps, schematic, tt\n"
           "run: benches/osc.py --corner tt --taps lo,tlo,mid,thi,hi")


# pump current against vctrl
def pump():
    plt.figure(figsize=(6, 4))
    for code in range(8):
        path = os.path.join(RUNS, "pump_iv-tt", "pump_iv_c%d" % code)
        if not os.path.exists(path):
            fail("%s is missing" % path)
        data = columns(path, False)
        plt.plot(data[0], data[1], "-", label="code %d up" % code)
        plt.plot(data[2], data[3], "--", color=plt.gca().lines[-1].get_color())
    plt.axvspan(0.4, 0.8, color="0.9")
    plt.xlabel("vctrl (V)")
    plt.ylabel("Icp (uA), up solid, down dashed")
    finish("pump_iv.png", "Pump current per trim code at vdd = 1.14 V, schematic, tt\n"
           "run: make bench-pump_iv")


# lock transient
def lock():
    folder = os.path.join(RUNS, "loop-tt")
    series = os.path.join(folder, "phase_error.txt")
    wave = os.path.join(folder, "closed.txt")
    for path in (series, wave):
        if not os.path.exists(path):
            fail("%s is missing" % path)
    error = columns(series, False)
    control = columns(wave, True)
    names = open(wave).readline().split()
    if "v(xdut.vctrl)" not in names:
        fail("%s has no v(xdut.vctrl)" % wave)
    index = names.index("v(xdut.vctrl)")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot([t * 1e6 for t in error[0]], [e * 1e12 for e in error[1]], "o-", ms=3)
    top.axhspan(-100, 100, color="0.9")
    top.set_ylabel("phase error (ps)")
    top.grid(alpha=0.3)
    bottom.plot([t * 1e6 for t in control[0]], control[index], "-")
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title("Transistor loop after a 1 ns reference step, N = 16, schematic, tt\n"
                  "run: benches/loop.py --corner tt", fontsize=8)
    save(figure, "lock.png")


# cold start of the logic in the model
STATES = ["idle", "power_up", "band_search", "accept", "trim", "trim_code",
          "acquire", "locked", "track", "cal_fail"]


def cold():
    path = os.path.join(RUNS, "cold-tt", "trace.txt")
    if not os.path.exists(path):
        fail("%s is missing" % path)
    time, state, _, band, code, vctrl, vset, fvco, lock = columns_commented(path)
    micro = [t * 1e6 for t in time]
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    top.plot(micro, [f / 1e6 for f in fvco], "-", lw=1)
    top.axhline(800, color="0.5", lw=0.8, ls="--")
    top.set_ylabel("f_vco (MHz)")
    middle.plot(micro, vset, "-", lw=1, label="vset")
    middle.plot(micro, vctrl, "-", lw=1, label="vctrl")
    middle.set_ylabel("V")
    middle.legend(fontsize=6)
    bottom.step(micro, state, where="post", label="state")
    bottom.step(micro, band, where="post", label="band")
    bottom.step(micro, code, where="post", label="trim code")
    bottom.step(micro, lock, where="post", label="lock")
    bottom.set_yticks(range(len(STATES)))
    bottom.set_yticklabels(["%d %s" % (k, n) for k, n in enumerate(STATES)], fontsize=5)
    bottom.set_xlabel("time after enable (us)")
    bottom.legend(fontsize=6, ncol=4)
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    top.set_title("Cold start of pll_ctrl in the loop model, N = 16, model, tt\n"
                  "run: pllmodel cold on tests/cases/char_tt.txt", fontsize=8)
    save(figure, "cold_start.png")


def columns_commented(path):
    rows = [[float(x) for x in line.split()] for line in open(path)
            if line.strip() and not line.startswith("#")]
    if not rows:
        fail("%s is empty" % path)
    return list(zip(*rows))


# model against the transistor loop
def agreement():
    folder = os.path.join(RUNS, "loop-tt")
    paths = [os.path.join(folder, n) for n in ("phase_error.txt", "model_phase_error.txt")]
    for path in paths:
        if not os.path.exists(path):
            fail("%s is missing" % path)
    transistor, model = (columns(p, False) for p in paths)
    start = transistor[0][0]
    plt.figure(figsize=(6, 3.6))
    plt.plot([(t - start) * 1e9 for t in transistor[0]], [e * 1e12 for e in transistor[1]],
             "o-", ms=3, label="transistors (schematic)")
    plt.plot([t * 1e9 for t in model[0]], [e * 1e12 for e in model[1]],
             "s--", ms=3, label="loop model")
    plt.axhspan(-100, 100, color="0.9")
    plt.xlabel("time after the step (ns)")
    plt.ylabel("phase error t_div - t_ref (ps)")
    finish("agreement.png", "Model against the transistor loop after a 1 ns step, N = 16, tt\n"
           "run: benches/loop.py --corner tt")


PLOTS = {"tuning": tuning, "pump": pump, "lock": lock, "cold": cold, "agreement": agreement}
for name in sys.argv[1:] or list(PLOTS):
    if name not in PLOTS:
        fail("no plot %s (%s)" % (name, ", ".join(PLOTS)))
    PLOTS[name]()
