#!/usr/bin/python3
# ---------------------------------------------------------------------------
# make_plots.py    PNG plots from the tt bench runs
# ---------------------------------------------------------------------------
# Generates tuning.png, pump_iv.png and lock.png in this folder from the run
# folders under build/runs, which `make plots` fills first. phase_noise runs
# pllmodel itself on the files in build/noise-char and also rewrites
# doc/noise-contributors.md.
import os
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
RUNS = os.path.join(ROOT, "build", "runs")

sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import pllbench

# the loop bench's folder, and the run and cells it holds, for lock and agreement
LOOP_RUN   = os.environ.get("PLL_LOOP_RUN", os.path.join(RUNS, "loop-tt"))
LOOP_LABEL = os.environ.get("PLL_LOOP_LABEL", "benches/loop.py --corner tt, schematic")


def fail(message):
    sys.stderr.write("error: %s\n" % message)
    sys.exit(1)


def figures(path):
    with open(path) as f:
        return pllbench.figures(f.read(), path)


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
    folder = LOOP_RUN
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
    top.set_title("Transistor loop after a 1 ns reference step, N = 16, tt\n"
                  "run: %s" % LOOP_LABEL, fontsize=8)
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
    folder = LOOP_RUN
    paths = [os.path.join(folder, n) for n in ("phase_error.txt", "model_phase_error.txt")]
    for path in paths:
        if not os.path.exists(path):
            fail("%s is missing" % path)
    transistor, model = (columns(p, False) for p in paths)
    start = transistor[0][0]
    plt.figure(figsize=(6, 3.6))
    plt.plot([(t - start) * 1e9 for t in transistor[0]], [e * 1e12 for e in transistor[1]],
             "o-", ms=3, label="transistors")
    plt.plot([t * 1e9 for t in model[0]], [e * 1e12 for e in model[1]],
             "s--", ms=3, label="loop model")
    plt.axhspan(-100, 100, color="0.9")
    plt.xlabel("time after the step (ns)")
    plt.ylabel("phase error t_div - t_ref (ps)")
    finish("agreement.png", "Model against the transistor loop after a 1 ns step, N = 16, tt\n"
           "run: %s" % LOOP_LABEL)


# phase noise by source from the loop model
NOISE_CHAR    = os.environ.get("PLL_NOISE_CHAR", os.path.join(ROOT, "build", "noise-char"))
SOURCES       = ["ring", "regulator", "resistor", "pump", "floor", "reference"]
NOISE_CORNERS = ["tt", "ss"]
TABLE_CORNERS = ["tt", "ss", "ff"]
CONTRIBUTORS  = os.path.join(ROOT, "doc", "noise-contributors.md")


def run_model(arguments):
    return pllbench.pllmodel(*arguments)


def noise_run(corner):
    path = os.path.join(NOISE_CHAR, "char_%s.txt" % corner)
    if not os.path.exists(path):
        fail("%s is missing" % path)
    with open(path) as f:
        header = f.readline().strip()
        second = f.readline().strip()
        records = [line.split() for line in f]
    if not header.startswith("#") or len(header) < 10:
        fail("%s does not name the run that made it in its first line" % path)
    run_name = header.lstrip("#").strip().replace(ROOT + os.sep, "")
    if second.startswith("#"):
        run_name += ", " + second.lstrip("#").strip()
    if ["corner", corner] not in [r[:2] for r in records if r[:1] == ["corner"]]:
        fail("%s is not a %s characterisation" % (path, corner))

    found = run_model(["figures", path])
    per_divide = {}
    for divide in range(12, 17):
        name = "jitter_n%d_ps" % divide
        if name not in found:
            fail("pllmodel figures %s printed no %s" % (path, name))
        per_divide[divide] = found[name]
    worst = max(per_divide, key=per_divide.get)

    folder = os.path.join(RUNS, "noise-%s" % corner)
    os.makedirs(folder, exist_ok=True)
    table = os.path.join(folder, "phase_noise_n%d.txt" % worst)
    at_worst = run_model(["noise", path, "--n", str(worst), "--out", table])
    if abs(at_worst["jitter_ps"] - found["jitter_rms_ps"]) > 1e-3 * found["jitter_rms_ps"]:
        fail("pllmodel noise at N = %d gives %.4g ps against jitter_rms_ps = %.4g ps"
             % (worst, at_worst["jitter_ps"], found["jitter_rms_ps"]))
    return {"corner": corner, "path": path, "run": run_name, "divide": worst,
            "figures": found, "table": columns_commented(table)}


def phase_noise():
    runs = {corner: noise_run(corner) for corner in TABLE_CORNERS}
    contributors([runs[corner] for corner in TABLE_CORNERS])
    runs = [runs[corner] for corner in NOISE_CORNERS]
    figure, axes = plt.subplots(len(runs), 1, figsize=(6.5, 3.6 * len(runs)), sharex=True)
    for axis, run in zip(axes, runs):
        offsets = run["table"][0]
        for k, source in enumerate(SOURCES):
            axis.semilogx(offsets, run["table"][k + 1], "--", lw=1, label=source)
        axis.semilogx(offsets, run["table"][-1], "k-", lw=1.5, label="total")
        axis.set_ylabel("L(f) (dBc/Hz)")
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=6, ncol=4)
        axis.set_title("Closed-loop phase noise by source, model estimate, %s, N = %d, %.2f ps rms\n%s"
                       % (run["corner"], run["divide"], run["figures"]["jitter_rms_ps"],
                          textwrap.fill("from: " + run["run"], 100)), fontsize=7)
    axes[-1].set_xlabel("offset from the carrier (Hz)")
    save(figure, "phase_noise.png")


def contributors(runs):
    names = [run["corner"] for run in runs]
    corners = " and ".join([", ".join(names[:-1]), names[-1]]) if len(names) > 1 else names[0]
    lines = ["<!-- generated by doc/plots/make_plots.py phase_noise from pllmodel figures on "
             "build/noise-char/char_{%s}.txt -->" % ",".join(TABLE_CORNERS),
             "# Jitter contributors",
             "",
             "## 1 Integrated jitter by source",
             "",
             "The loop model sums the closed-loop phase noise of each source from 10 kHz to 25 MHz at the "
             "band and trim code that the logic picks for every N from 12 to 16. The worst N of each corner is "
             "shown. Every figure is an estimate from the model, built on noise runs (.noise and the "
             "impulse sensitivity function) of the extracted pll_vco and the schematic of the other cells, "
             "and the reference is an assumed -150 dBc/Hz white floor. "
             "The sources add in power.",
             "",
             "The following table gives the rms jitter of each source alone at %s." % corners,
             "",
             "| Source | " + " | ".join("%s (ps rms)" % run["corner"] for run in runs) + " |",
             "|---|" + "---:|" * len(runs)]
    for source in SOURCES:
        lines.append("| %s | " % source + " | ".join(
            "%.2f" % run["figures"]["jitter_%s_ps" % source] for run in runs) + " |")
    lines.append("| total (jitter_rms_ps) | " + " | ".join(
        "%.2f" % run["figures"]["jitter_rms_ps"] for run in runs) + " |")
    lines += ["",
              "## 2 Runs",
              "",
              "The following table names the characterisation run behind each corner and its worst N.",
              "",
              "| Corner | Worst N | Characterisation run |",
              "|---|---:|---|"]
    for run in runs:
        lines.append("| %s | %d | %s |" % (run["corner"], run["divide"], run["run"].replace("|", "/")))
    with open(CONTRIBUTORS, "w") as out:
        out.write("\n".join(lines) + "\n")

# regulator slew, pll_ea before and after its repair
SLEW_BEFORE = os.environ.get("PLL_SLEW_BEFORE", os.path.join(RUNS, "ea_slew-before-ss_-40"))
SLEW_AFTER  = os.environ.get("PLL_SLEW_AFTER", os.path.join(RUNS, "ea_slew-ss_-40"))
SLEW_WINDOW = (380e-9, 700e-9)


def slew():
    figure, panels = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for panel, folder, label in zip(panels, (SLEW_BEFORE, SLEW_AFTER),
                                    ("pll_ea before the repair", "pll_ea after the repair")):
        path = os.path.join(folder, "ea_slew_wave.txt")
        if not os.path.exists(path):
            fail("%s is missing" % path)
        time, vset, _, vring = columns(path, False)
        found = figures(os.path.join(folder, "deck.log"))
        if "slew_ring_mhz" not in found:
            fail("%s gives no slew_ring_mhz" % folder)

        # vring as the deck judges it, the mean over the ring period before each point
        span = max(1, int(round(1e-6 / found["slew_ring_mhz"] / (time[1] - time[0]))))
        total = [0.0]
        for value in vring:
            total.append(total[-1] + value)
        vring = [(total[k + 1] - total[max(0, k + 1 - span)]) / min(span, k + 1) for k in range(len(vring))]
        keep = [k for k, t in enumerate(time) if SLEW_WINDOW[0] <= t <= SLEW_WINDOW[1]]
        if len(keep) < 100:
            fail("%s holds too few points between %g and %g s" % ((path,) + SLEW_WINDOW))
        start = keep[0]
        panel.plot([time[k] * 1e9 for k in keep], [(vset[k] - vset[start]) * 1e3 for k in keep],
                   label="vset")
        panel.plot([time[k] * 1e9 for k in keep], [(vring[k] - vring[start]) * 1e3 for k in keep],
                   label="vring, mean over a ring period")
        panel.set_ylabel("move from 380 ns (mV)")
        panel.set_title(label, fontsize=7)
        panel.legend(fontsize=6)
        panel.grid(alpha=0.3)
    panels[1].set_xlabel("time (ns): pll_cp up 390, down 470, 57 uA up 550, down 630")
    figure.suptitle("vring and vset on code-7 and 57 uA pulses, ss, -40 C, schematic\n"
                    "run: benches/run_deck benches/blocks/ea_slew.sp --corner ss --temp -40", fontsize=8)
    save(figure, "ea_slew.png")


# crossover over the temperature swing, from the hold bench
HOLD_RUNS = os.environ.get("PLL_HOLD_RUNS", os.path.join(ROOT, "build", "signoff", "pll", "spec", "hold"))
HOLD_LABEL = os.environ.get("PLL_HOLD_LABEL", "signoff run signoff/pll.toml, hold bench, schematic")
END_TEMP = {"cold": -40, "hot": 105}


def hold():
    plt.figure(figsize=(6, 4))
    for corner, style in (("tt", "-"), ("ss", "--"), ("ff", ":")):
        path = os.path.join(HOLD_RUNS, corner, "command.log")
        if not os.path.exists(path):
            fail("%s is missing" % path)
        found = figures(path)
        for divide, colour in ((12, "C0"), (16, "C3")):
            for cal, far in (("cold", "hot"), ("hot", "cold")):
                tag = "n%d_%s_%s" % (divide, cal, far)
                keys = ["bw_before_%s_mhz" % tag, "bw_after_%s_mhz" % tag]
                if any(key not in found for key in keys):
                    fail("%s has no %s" % (path, " or ".join(keys)))
                marker = "o" if cal == "cold" else "s"
                plt.plot([END_TEMP[cal], END_TEMP[far]], [found[key] for key in keys], style,
                         color=colour, marker=marker, ms=3,
                         label="%s, N = %d, trimmed %s" % (corner, divide, cal))
    plt.axhspan(1.5, 2.5, color="0.94", label="1.5 to 2.5 MHz")
    plt.ylim(1.0, 2.6)
    plt.xlabel("temperature (C)")
    plt.ylabel("crossover (MHz), band and code frozen")
    finish("hold.png", "Crossover at the trim end and after the swing, model on transistor characterisation\n"
           "run: %s" % HOLD_LABEL)


PLOTS = {"tuning": tuning, "pump": pump, "lock": lock, "cold": cold, "agreement": agreement,
         "phase_noise": phase_noise, "slew": slew, "hold": hold}
for name in sys.argv[1:] or list(PLOTS):
    if name not in PLOTS:
        fail("no plot %s (%s)" % (name, ", ".join(PLOTS)))
    PLOTS[name]()
