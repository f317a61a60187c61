# ---------------------------------------------------------------------------
# noise.py    ring, regulator and pump noise records of one corner
# ---------------------------------------------------------------------------
"""Noise records of the characterisation file.

The ring's free-running phase noise follows the impulse sensitivity function
of the dissertation on low-phase-noise PLL synthesizers, Section 3.3, with
cyclostationary device noise. With h_j(t) = Gamma_j(t) / qmax_j the phase
shift per injected charge at ring node j (rad/C), W_j(t) the white noise
current into node j and F_d(t, f) the flicker noise current of device d on
node j at instant t of the cycle (one-sided, A^2/Hz), the one-sided phase PSD
at offset f is

    S_phi(f) = sum_j ( <h_j^2 W_j> + sum_d <h_j sqrt(F_d(f))>^2 ) / (2 pi f)^2

where <> is the average over one cycle. Only the cycle mean of h_j sqrt(F_d),
which holds Gamma_dc, upconverts the flicker. L(f) = S_phi(f) / 2.

ngspice devices are silent in transient, so h_j comes from small charge kicks
in a noiseless transient and the noise from .noise with the ring nodes held at
instants of the cycle. Every figure here is an estimate.
"""
import math
import os
import re

import characterise
import pllbench
import regnoise

LOCK_N        = 14
OFFSETS       = [1e3 * 10 ** (k / 5) for k in range(26)]   # 1 kHz to 100 MHz, 5 a decade
NODES         = ["ph0", "ph1", "ph2"]

# impulse sensitivity transient
STEPS_CYCLE   = 200
RING_START    = 10e-9       # start-up with vring held
REFERENCE     = 16          # cycles before the period is fitted and the kicks begin
KICK_PHASES   = 13          # spread kicks a node, plus one full and one half at its rising edge
KICK_SPACING  = 3           # cycles from kick to kick
KICK_SETTLE   = 1.5         # cycles after a kick before its shift is read
KICK_CHARGE   = 4e-15       # about 1% of qmax
KICK_RISE     = 5e-12
KICK_WIDTH    = 10e-12
LINEAR_LIMIT  = 0.05        # half kick against half the full kick's shift

# noise at instants of the cycle
INSTANTS      = 16
CAP_FREQ      = 1e9
GRID_POINTS   = 256
TOTAL_AGREE   = 0.02        # device powers against the total

# pump
PUMP_CODE     = 3


# ---------------------------------------------------------------------------
# Lock point and corner
# ---------------------------------------------------------------------------
def lock_point(ring_records, frequency):
    """Band and vset of the lock point from the ring records (band, vset, Hz).

    The band is the one whose middle tap runs nearest the target, as the band
    search picks it, and vset is interpolated inside that band.
    """
    bands = {}
    for band, vset, freq in ring_records:
        bands.setdefault(band, []).append((vset, freq))
    if not bands:
        pllbench.fail("no ring records for the lock point")
    middles = {}
    for band, points in bands.items():
        points.sort()
        if len(points) < 3:
            pllbench.fail("band %d has %d ring records, expected five" % (band, len(points)))
        middles[band] = points[len(points) // 2][1]
    band = min(middles, key=lambda b: abs(middles[b] - frequency))
    points = bands[band]
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 <= frequency <= f1 and f1 > f0:
            return band, v0 + (frequency - f0) / (f1 - f0) * (v1 - v0)
    pllbench.fail("band %d does not reach %.1f MHz" % (band, frequency / 1e6))


# ---------------------------------------------------------------------------
# Ring decks
# ---------------------------------------------------------------------------
def ring_lines(band, vring):
    return ("* ring supply held at the regulator's level, pass device off\n"
            + "v_vring vring 0 %.5f\n" % vring
            + "v_gate  gate  0 0\n\n"
            + "* ring and buffer with the loads of pll_top\n"
            + "xvco    vaux vdd 0 gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco\n"
            + "xbuf    vdd 0 ph0 clk_loc clk_out pll_outbuf\n"
            + "c_out   clk_out 0 %g\n" % characterise.CLK_LOAD
            + "cw_clk  clk_loc 0 40f $ 200 um, buffer to both dividers\n"
            + "cl_div  clk_loc 0 30f $ pll_presc and pll_div8 clock inputs\n"
            + "cw_ph0  ph0     0 10f $ 50 um, ring tap to buffer\n\n"
            + "* band pins\n" + characterise.code_pins("b", band, 3) + "\n")


def kick_source(index, node, at, charge):
    current = charge / (KICK_WIDTH + KICK_RISE)
    return ("i_k%d  0 %s pulse(0 %.6g %.6g %g %g %g 1)\n"
            % (index, node, current, at, KICK_RISE, KICK_RISE, KICK_WIDTH))


def transient_deck(title, band, vring, step, stop, kicks, name):
    sources = "".join(kick_source(k, node, at, charge)
                      for k, (at, node, charge) in enumerate(kicks))
    return (characterise.deck_head(title)
            + ring_lines(band, vring)
            + "* start-up\ni_start 0 ph0 pulse(0 100u 0.1n 50p 50p 100p 1)\n\n"
            + ("* charge kicks\n" + sources + "\n" if kicks else "")
            + ".options method=trap\n"
            + ".control\nsave v(ph0) v(ph1) v(ph2)\n"
            + "tran %.4g %.6g 0 %.4g\n" % (step, stop, step)
            + "set wr_singlescale\nset wr_vecnames\n"
            + "wrdata %s.txt v(ph0) v(ph1) v(ph2)\n" % name
            + ".endc\n.end\n")


def run_transient(run, name, text):
    path = os.path.join(run.folder, name + ".txt")
    if os.path.exists(path):
        os.remove(path)
    run.deck(name + ".sp", text)
    run.ngspice(name + ".sp")
    wave = characterise.read_columns(path)
    for node in NODES:
        if "v(%s)" % node not in wave:
            pllbench.fail("%s holds no v(%s)" % (path, node))
    return wave


# ---------------------------------------------------------------------------
# Edges and phase shifts
# ---------------------------------------------------------------------------
def crossings(times, values, threshold):
    """Rising and falling threshold crossings, linearly interpolated."""
    rising, falling = [], []
    for k in range(1, len(times)):
        v0, v1 = values[k - 1] - threshold, values[k] - threshold
        if (v0 < 0) != (v1 < 0) and v1 != v0:
            t = times[k - 1] + (times[k] - times[k - 1]) * v0 / (v0 - v1)
            (rising if v1 > v0 else falling).append(t)
    return rising, falling


def wave_edges(wave, threshold):
    """Edge series of every node: (node, 'rise' or 'fall') to a list of times."""
    series = {}
    for node in NODES:
        rising, falling = crossings(wave["time"], wave["v(%s)" % node], threshold)
        series[(node, "rise")] = rising
        series[(node, "fall")] = falling
    return series


def reference_grid(series, start, stop):
    """Common period and the offset of every edge series over [start, stop].

    Each series is fitted with t = offset + n period, and the period is the
    mean of the fitted slopes.
    """
    slopes, offsets = [], {}
    for key, times in series.items():
        inside = [t for t in times if start <= t <= stop]
        if len(inside) < 4:
            pllbench.fail("the reference run has %d %s edges of %s" % (len(inside), key[1], key[0]))
        slopes.append(characterise.fit_slope(list(range(len(inside))), inside))
    period = sum(slopes) / len(slopes)
    if not period > 0:
        pllbench.fail("the reference run gives no period")
    for key, times in series.items():
        inside = [t for t in times if start <= t <= stop]
        offsets[key] = sum(t - k * period for k, t in enumerate(inside)) / len(inside)
    return period, offsets


def deviations(series, reference, period):
    """Every edge as (time, delay against the same edge of the reference run), in time order.

    The buffer's input coupling settles over tens of nanoseconds, so the
    period still creeps when the kicks begin. Comparing edge by edge with an
    unkicked run of the same length removes the creep.
    """
    result = []
    for key, times in series.items():
        if key not in reference:
            pllbench.fail("no reference for the %s edges of %s" % (key[1], key[0]))
        if len(reference[key]) < len(times):
            pllbench.fail("the reference run has fewer %s edges of %s than the kicked run"
                          % (key[1], key[0]))
        for t, t_ref in zip(times, reference[key]):
            if abs(t - t_ref) > period / 4:
                pllbench.fail("an edge moved by %.0f ps, too far to match" % ((t - t_ref) * 1e12))
            result.append((t, t - t_ref))
    return sorted(result)


def plateau(edges, start, stop):
    values = [d for t, d in edges if start <= t < stop]
    if len(values) < 3:
        pllbench.fail("%d edges between %.4g and %.4g s, too few for a shift"
                      % (len(values), start, stop))
    half = len(values) // 2
    drift = sum(values[half:]) / (len(values) - half) - sum(values[:half]) / half
    return sum(values) / len(values), drift


def kick_shifts(edges, kick_times, period, first, stop):
    """Delay step of the edges at every kick, and the largest drift inside a window.

    The edges from first to the first kick give the level before it. Each
    kick's window starts KICK_SETTLE cycles after it and ends at the next kick.
    """
    times = sorted(kick_times)
    if times != list(kick_times):
        pllbench.fail("kicks must be given in time order")
    before, drift = plateau(edges, first, times[0])
    shifts, worst = [], abs(drift)
    for k, at in enumerate(times):
        end = times[k + 1] if k + 1 < len(times) else stop
        level, drift = plateau(edges, at + KICK_SETTLE * period, end)
        shifts.append(level - before)
        worst = max(worst, abs(drift))
        before = level
    return shifts, worst


def phase_shift(delay, period):
    """Phase step in rad from an edge delay step; later edges mean a phase lag."""
    return -2 * math.pi * delay / period


# ---------------------------------------------------------------------------
# Impulse sensitivity
# ---------------------------------------------------------------------------
def kick_plan(period, origin, rising_phase):
    """Kicks as (time, node, charge, phase) in time order, nodes taking turns.

    Each node gets KICK_PHASES kicks spread over the cycle, offset by a third
    of a step from node to node, and a full and a half kick at its own rising
    edge for the linearity check.
    """
    per_node = {}
    for j, node in enumerate(NODES):
        phases = [((k + j / 3.0) / KICK_PHASES, KICK_CHARGE) for k in range(KICK_PHASES)]
        phases += [(rising_phase[node], KICK_CHARGE), (rising_phase[node], KICK_CHARGE / 2)]
        per_node[node] = phases
    plan = []
    for slot in range(KICK_PHASES + 2):
        for node in NODES:
            phase, charge = per_node[node][slot]
            cycle = len(plan) * KICK_SPACING
            plan.append((origin + (cycle + phase) * period, node, charge, phase))
    return plan


def sensitivity(run, band, vring, frequency):
    """h(phase) of every node, the period, the waveform over one cycle and the checks."""
    step = 1.0 / (STEPS_CYCLE * frequency)
    guess = 1.0 / frequency
    kicks = len(NODES) * (KICK_PHASES + 2)
    reference_stop = RING_START + (REFERENCE + (kicks + 2) * KICK_SPACING) * guess * 1.05
    wave = run_transient(run, "noise_reference", transient_deck(
        "ring without kicks, band %d" % band, band, vring, step, reference_stop, [],
        "noise_reference"))
    threshold = vring / 2
    reference = wave_edges(wave, threshold)
    fit_start = RING_START + REFERENCE * guess
    period, offsets = reference_grid(reference, fit_start, reference_stop)
    if abs(period * frequency - 1) > 0.1:
        pllbench.fail("the held ring runs at %.1f MHz, far from the lock point"
                      % (1e-6 / period))

    # phase of each node's rising edge against ph0's
    origin_rise = offsets[("ph0", "rise")]
    rising_phase = {node: ((offsets[(node, "rise")] - origin_rise) / period) % 1.0
                    for node in NODES}

    # kicked run
    origin = origin_rise + (math.ceil((fit_start - origin_rise) / period) + 1) * period
    plan = kick_plan(period, origin, rising_phase)
    stop = plan[-1][0] + KICK_SPACING * period
    if stop > reference_stop - period:
        pllbench.fail("the kicks run past the end of the reference run")
    kicked = run_transient(run, "noise_kicks", transient_deck(
        "ring with %d charge kicks, band %d" % (len(plan), band), band, vring, step, stop,
        [(at, node, charge) for at, node, charge, _ in plan], "noise_kicks"))
    edges = deviations(wave_edges(kicked, threshold), reference, period)
    shifts, drift = kick_shifts(edges, [p[0] for p in plan], period, RING_START + period,
                                stop)

    # phase step per charge, at the kick's phase in the shifted ring
    samples = {node: [] for node in NODES}
    level = 0.0
    pairs = {}
    for (at, node, charge, phase), shift in zip(plan, shifts):
        actual = ((at - level - origin_rise) / period) % 1.0
        value = phase_shift(shift, period) / charge
        if charge == KICK_CHARGE:
            samples[node].append((actual, value))
        pairs.setdefault((node, phase), {})[charge] = phase_shift(shift, period)
        level += shift
    linearity = []
    for node in NODES:
        pair = pairs[(node, rising_phase[node])]
        full, half = pair[KICK_CHARGE], pair[KICK_CHARGE / 2]
        if full == 0 or abs(half / full - 0.5) > LINEAR_LIMIT:
            pllbench.fail("the half kick on %s gave %.3g rad against %.3g rad for the full one"
                          % (node, half, full))
        linearity.append(half / full)
    largest = max(abs(s) for s in shifts)
    if drift > 0.05 * largest:
        pllbench.fail("edge delays still drift by %.1f fs inside a kick window" % (drift * 1e15))

    # waveform over one cycle from the reference run
    cycle_start = origin
    instants = [cycle_start + k * period / INSTANTS for k in range(INSTANTS)]
    levels = [{node: characterise.interpolate(wave["time"], wave["v(%s)" % node], t)
               for node in NODES} for t in instants]
    swing = {}
    for node in NODES:
        inside = [v for t, v in zip(wave["time"], wave["v(%s)" % node])
                  if cycle_start <= t <= cycle_start + period]
        swing[node] = max(inside) - min(inside)
    return dict(period=period, samples=samples, levels=levels, swing=swing,
                linearity=linearity, drift=drift, largest=largest, kicks=len(plan))


# ---------------------------------------------------------------------------
# Device noise at instants of the cycle
# ---------------------------------------------------------------------------
def device_vectors(cells):
    """noise1 vector names of the MOS devices of pll_vco and pll_outbuf, with their groups.

    Devices are grouped by model and gate, not by name, so that the extracted
    pll_vco, whose devices are numbered, falls into the same groups.
    """
    groups = {}
    for cell, instance in (("pll_vco", "xvco"), ("pll_outbuf", "xbuf")):
        _, body = regnoise.subckt_lines(cells, cell)
        for line in body:
            plain = [w for w in line.split() if "=" not in w]
            model = plain[-1].lower()
            if not plain[0].lower().startswith("x") or not re.match(r"sg13_\w+mos$", model):
                continue
            if len(plain) != 6:
                pllbench.fail("%s device %s has %d terminals" % (cell, plain[0], len(plain) - 2))
            gate = plain[2]
            if instance == "xbuf":
                group = "buffer"
            elif "_hv_" in model:
                group = "other"
            elif gate in NODES:
                group = "nmos" if model.endswith("nmos") else "pmos"
            else:
                group = "band"
            groups["onoise_n.%s.%s.n%s" % (instance, plain[0].lower(), model)] = group
    if not any(g == "nmos" for g in groups.values()) or not any(g == "pmos" for g in groups.values()):
        pllbench.fail("no ring devices found in pll_vco")
    return groups


def instant_deck(band, vring, levels, vectors):
    sweep = "dec 5 %g %g 1" % (OFFSETS[0], OFFSETS[-1])
    lines = []
    for i, level in enumerate(levels):
        for node in NODES:
            lines.append("alter v_%s dc = %.6f" % (node, level[node]))
        for j, node in enumerate(NODES):
            lines += ["noise v(sense_%s) v_in %s" % (node, sweep),
                      "setplot noise1",
                      "wrdata noise_i%d_%s.txt onoise_spectrum %s" % (i, node, " ".join(vectors)),
                      "destroy all",
                      "alter @v_%s[acmag] = 1" % node,
                      "ac lin 1 %g %g" % (CAP_FREQ, CAP_FREQ),
                      "let cnode = -imag(i(v_%s))/(2*pi*%g)" % (node, CAP_FREQ),
                      "echo \"cnode_i%d_%s = $&cnode\"" % (i, node),
                      "destroy all",
                      "alter @v_%s[acmag] = 0" % node]
    holds = "".join("v_%s  %s 0 dc 0\nh_%s  sense_%s 0 v_%s 1\n" % ((node,) * 5) for node in NODES)
    return (characterise.deck_head("ring noise currents at %d instants of the cycle" % len(levels))
            + ring_lines(band, vring)
            + "* ring nodes held; a CCVS of 1 ohm turns each holding current into a\n"
            + "* noiseless voltage for .noise\n" + holds
            + "v_in    nin 0 dc 0 ac 1\nr_in    nin 0 1k\n\n"
            + "* KLU breaks .noise, so the deck keeps the sparse solver.\n"
            + ".options sparse\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + "\n".join(lines) + "\n.endc\n.end\n")


def read_noise(path, vectors):
    """Device powers (A^2/Hz) at OFFSETS from one noise file, checked against the total."""
    columns = characterise.read_columns(path)
    missing = [name for name in ["frequency", "onoise_spectrum"] + vectors if name not in columns]
    if missing:
        pllbench.fail("%s holds no %s" % (path, missing[0]))
    freqs = columns["frequency"]
    if len(freqs) != len(OFFSETS) or any(abs(f / o - 1) > 1e-6 for f, o in zip(freqs, OFFSETS)):
        pllbench.fail("%s does not hold the %d offsets" % (path, len(OFFSETS)))
    powers = {name: [v * v for v in columns[name]] for name in vectors}
    for k, total in enumerate(columns["onoise_spectrum"]):
        summed = sum(p[k] for p in powers.values())
        if not total > 0 or abs(summed / (total * total) - 1) > TOTAL_AGREE:
            pllbench.fail("%s: devices give %.4g of the total power at %g Hz"
                          % (path, summed / (total * total) if total > 0 else 0, freqs[k]))
    return powers


def split_flicker(power):
    """White level and flicker part of one device's power at OFFSETS.

    The top two decades give the white level, taking the flicker as 1/f
    there: S(fmax/10) - S(fmax) = 9 F(fmax).
    """
    top = power[OFFSETS.index(OFFSETS[-1])]
    tenth = power[len(OFFSETS) - 6]
    white = max(top - (tenth - top) / 9, 0.0)
    return white, [max(p - white, 0.0) for p in power]


def device_noise(run, band, vring, levels):
    """Per node and instant: white power, flicker power by device, node capacitance."""
    cells = open(os.path.join(run.folder, "cells.spice")).read()
    groups = device_vectors(cells)
    vectors = sorted(groups)
    for name in os.listdir(run.folder):
        if name.startswith("noise_i") and name.endswith(".txt"):
            os.remove(os.path.join(run.folder, name))
    run.deck("noise_instants.sp", instant_deck(band, vring, levels, vectors))
    found = run.ngspice("noise_instants.sp")
    result = {node: [] for node in NODES}
    for i in range(len(levels)):
        for node in NODES:
            powers = read_noise(os.path.join(run.folder, "noise_i%d_%s.txt" % (i, node)), vectors)
            capacitance = characterise.need(found, ["cnode_i%d_%s" % (i, node)],
                                            "noise_instants.sp")[0]
            if not capacitance > 0:
                pllbench.fail("node %s has %.3g F at instant %d" % (node, capacitance, i))
            white, flicker = 0.0, {}
            for name, power in powers.items():
                level, part = split_flicker(power)
                white += level
                flicker[name] = part
            result[node].append(dict(white=white, flicker=flicker, capacitance=capacitance))
    return result, groups


# ---------------------------------------------------------------------------
# Phase noise
# ---------------------------------------------------------------------------
def periodic(samples, points):
    """Linear periodic interpolation of (phase, value) samples onto a uniform grid of phases."""
    ordered = sorted((p % 1.0, v) for p, v in samples)
    if len(ordered) < 2:
        pllbench.fail("a periodic function needs two or more samples")
    extended = [(p - 1.0, v) for p, v in ordered[-1:]] + ordered + [(p + 1.0, v) for p, v in ordered[:1]]
    grid = []
    for k in range(points):
        x = k / points
        for (p0, v0), (p1, v1) in zip(extended, extended[1:]):
            if p0 <= x <= p1:
                grid.append(v0 if p1 == p0 else v0 + (x - p0) / (p1 - p0) * (v1 - v0))
                break
    return grid


def phase_psd(sensitivity_samples, node_noise, offsets, points=GRID_POINTS):
    """One-sided S_phi (rad^2/Hz) at the offsets, and its white and flicker parts by node.

    sensitivity_samples: node to (phase, h in rad/C) samples. node_noise: node
    to one entry a uniformly spaced instant, each with white (A^2/Hz) and
    flicker (device to A^2/Hz at every offset).
    """
    if set(sensitivity_samples) != set(node_noise):
        pllbench.fail("sensitivity and noise are given for different nodes")
    total = [0.0] * len(offsets)
    parts = {}
    for node, samples in sensitivity_samples.items():
        entries = node_noise[node]
        if len(entries) < 2:
            pllbench.fail("node %s has noise at %d instants" % (node, len(entries)))
        h = periodic(samples, points)
        instants = [(k / len(entries), e) for k, e in enumerate(entries)]
        white = periodic([(p, e["white"]) for p, e in instants], points)
        white_term = sum(a * a * w for a, w in zip(h, white)) / points
        flicker_terms = []
        devices = entries[0]["flicker"].keys()
        by_device = {device: [] for device in devices}
        for k in range(len(offsets)):
            term = 0.0
            for device in devices:
                values = []
                for p, e in instants:
                    power = e["flicker"][device]
                    if len(power) != len(offsets):
                        pllbench.fail("flicker of %s has %d points, not %d"
                                      % (device, len(power), len(offsets)))
                    values.append((p, power[k]))
                root = [math.sqrt(max(v, 0.0)) for v in periodic(values, points)]
                share = (sum(a * r for a, r in zip(h, root)) / points) ** 2
                by_device[device].append(share / (2 * math.pi * offsets[k]) ** 2)
                term += share
            flicker_terms.append(term)
        white_part = [white_term / (2 * math.pi * f) ** 2 for f in offsets]
        flicker_part = [t / (2 * math.pi * f) ** 2 for t, f in zip(flicker_terms, offsets)]
        parts[node] = (white_part, flicker_part, by_device)
        total = [s + w + fl for s, w, fl in zip(total, white_part, flicker_part)]
    return total, parts


def gamma_figures(samples, qmax, points=GRID_POINTS):
    """rms and mean of Gamma = h qmax over one cycle."""
    gamma = [v * qmax for v in periodic(samples, points)]
    rms = math.sqrt(sum(g * g for g in gamma) / points)
    return rms, sum(gamma) / points


# ---------------------------------------------------------------------------
# Pump
# ---------------------------------------------------------------------------
def pump_noise(run, vctrl, code):
    """Output noise current of pll_cp with up and dn both on, A/sqrt(Hz) at OFFSETS."""
    text = (characterise.deck_head("pump output noise with up and dn on, code %d" % code)
            + "* bias and pump\n" + characterise.bias_lines(["ib_cp"])
            + "xcp     vdd 0 up upb dn dnb t0 t1 t2 ib_cp vctrl pll_cp\n"
            + "cw_vctrl vctrl 0 30f $ 150 um, pump to filter and pll_cal\n"
            + "v_vc    vctrl 0 %.5f\n" % vctrl
            + "h_sense sense 0 v_vc 1\n"
            + "v_in    nin 0 dc 0 ac 1\nr_in    nin 0 1k\n\n"
            + "* both switches on, as in the reset overlap\n"
            + characterise.pin("up", "{vdd}") + characterise.pin("upb", "0")
            + characterise.pin("dn", "{vdd}") + characterise.pin("dnb", "0")
            + characterise.code_pins("t", code, 3)
            + "\n* KLU breaks .noise, so the deck keeps the sparse solver.\n"
            + ".options sparse\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + "op\n" + characterise.PUMP.lines("op")
            + "noise v(sense) v_in dec 5 %g %g\n" % (OFFSETS[0], OFFSETS[-1])
            + "setplot noise1\nwrdata noise_pump.txt onoise_spectrum\n"
            + ".endc\n.end\n")
    path = os.path.join(run.folder, "noise_pump.txt")
    if os.path.exists(path):
        os.remove(path)
    run.deck("noise_pump.sp", text)
    characterise.PUMP.check(run.ngspice("noise_pump.sp"), vctrl, source="noise_pump.sp")
    columns = characterise.read_columns(path)
    if "onoise_spectrum" not in columns or len(columns["onoise_spectrum"]) != len(OFFSETS):
        pllbench.fail("%s does not hold the pump noise at %d offsets" % (path, len(OFFSETS)))
    values = columns["onoise_spectrum"]
    if not all(math.isfinite(v) and v > 0 for v in values):
        pllbench.fail("the pump noise holds a value that is not positive")
    return list(zip(OFFSETS, values))


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
def check_pairs(name, pairs):
    if len(pairs) != len(OFFSETS):
        pllbench.fail("%s gave %d points, not %d" % (name, len(pairs), len(OFFSETS)))
    for (f, value), offset in zip(pairs, OFFSETS):
        if abs(f / offset - 1) > 1e-6 or not (math.isfinite(value) and value > 0):
            pllbench.fail("%s gave %g at %g Hz" % (name, value, f))


def records(run, ring_records, fref, report=print):
    """Noise records of the characterisation file and the figures behind them."""
    start = characterise.cpu_minutes()
    band, vset = lock_point(ring_records, LOCK_N * fref)

    # regulator, which also gives the level of vring
    details = {}
    vset_pairs = regnoise.vset_noise(run, OFFSETS, band=band, vset=vset, details=details)
    check_pairs("vset_noise", vset_pairs)
    if "ring_v" not in details:
        pllbench.fail("vset_noise gave no vring level")
    vring = details["ring_v"]
    report("# regulator noise done, %.2f CPU minutes" % characterise.cpu_minutes())

    # ring
    isf = sensitivity(run, band, vring, LOCK_N * fref)
    report("# ring kicks done, %.2f CPU minutes" % characterise.cpu_minutes())
    noise, groups = device_noise(run, band, vring, isf["levels"])
    spectrum, parts = phase_psd(isf["samples"], noise, OFFSETS)
    carrier = 1.0 / isf["period"]
    gammas = {}
    for node in NODES:
        capacitance = sum(e["capacitance"] for e in noise[node]) / len(noise[node])
        qmax = capacitance * isf["swing"][node]
        gammas[node] = gamma_figures(isf["samples"][node], qmax) + (qmax,)

    pump_pairs = pump_noise(run, vset, PUMP_CODE)
    minutes = characterise.cpu_minutes() - start
    report("# noise done, %.2f CPU minutes" % characterise.cpu_minutes())

    result = [("temperature", pllbench.temperature(run))]
    result += [("ring_noise", carrier, f, s) for f, s in zip(OFFSETS, spectrum)]
    result += [("vset_noise", f, v) for f, v in vset_pairs]
    result += [("pump_noise", f, a) for f, a in pump_pairs]
    notes = dict(band=band, vset=vset, vring=vring, carrier=carrier, gammas=gammas, groups=groups,
                 spectrum=spectrum, parts=parts, linearity=isf["linearity"],
                 kicks=isf["kicks"], drift=isf["drift"], vset_pairs=vset_pairs,
                 pump_pairs=pump_pairs, minutes=minutes)
    return result, notes


DEVICE_GROUPS = ["white", "nmos", "pmos", "band", "buffer", "other"]


def flicker_groups(parts, groups, frequency):
    """S_phi at one offset split into the white part and the flicker of device groups."""
    k = min(range(len(OFFSETS)), key=lambda i: abs(OFFSETS[i] / frequency - 1))
    result = {group: 0.0 for group in DEVICE_GROUPS}
    for white, _, by_device in parts.values():
        result["white"] += white[k]
        for device, values in by_device.items():
            if groups.get(device) not in result:
                pllbench.fail("device %s belongs to no group" % device)
            result[groups[device]] += values[k]
    return result


def level_at(pairs, frequency):
    for f, value in pairs:
        if abs(f / frequency - 1) < 1e-6:
            return value
    pllbench.fail("no point at %g Hz" % frequency)


def print_figures(notes, write=print):
    """name = number figures of the noise runs."""
    rms = math.sqrt(sum(g[0] ** 2 for g in notes["gammas"].values()) / len(NODES))
    dc = sum(g[1] for g in notes["gammas"].values()) / len(NODES)
    write("ring_lock_band = %d" % notes["band"])
    write("ring_lock_vset = %.4f" % notes["vset"])
    write("ring_vring = %.4f" % notes["vring"])
    write("ring_fcarrier_mhz = %.2f" % (notes["carrier"] / 1e6))
    for node, (node_rms, node_dc, qmax) in sorted(notes["gammas"].items()):
        write("ring_gamma_rms_%s = %.4f" % (node, node_rms))
        write("ring_gamma_dc_%s = %.4f" % (node, node_dc))
        write("ring_qmax_%s_fc = %.1f" % (node, qmax * 1e15))
    write("ring_gamma_rms = %.4f" % rms)
    write("ring_gamma_dc = %.4f" % dc)
    for node, ratio in zip(NODES, notes["linearity"]):
        write("ring_kick_linearity_%s = %.4f" % (node, ratio))
    pairs = list(zip(OFFSETS, notes["spectrum"]))
    for label, f in (("100k", 1e5), ("1mhz", 1e6), ("10mhz", 1e7)):
        value = level_at(pairs, f)
        write("ring_pn_%s_dbc = %.2f" % (label, 10 * math.log10(value / 2)))
    flicker = sum(level_at(list(zip(OFFSETS, p[1])), 1e6) for p in notes["parts"].values())
    write("ring_flicker_share_1mhz_pct = %.1f" % (100 * flicker / level_at(pairs, 1e6)))
    for label, f in (("100k", 1e5), ("1mhz", 1e6)):
        groups = flicker_groups(notes["parts"], notes["groups"], f)
        for group in DEVICE_GROUPS:
            write("ring_share_%s_%s_pct = %.1f"
                  % (group, label, 100 * groups[group] / level_at(pairs, f)))
    write("vset_noise_100k_nv = %.2f" % (level_at(notes["vset_pairs"], 1e5) * 1e9))
    write("vset_noise_10mhz_nv = %.2f" % (level_at(notes["vset_pairs"], 1e7) * 1e9))
    write("pump_noise_100k_pa = %.3f" % (level_at(notes["pump_pairs"], 1e5) * 1e12))
    write("pump_noise_10mhz_pa = %.3f" % (level_at(notes["pump_pairs"], 1e7) * 1e12))
    write("noise_cpu_minutes = %.2f" % notes["minutes"])
