# ---------------------------------------------------------------------------
# spur.py    reference spur arithmetic of the pump bench
# ---------------------------------------------------------------------------
import math

import pllbench


# ---------------------------------------------------------------------------
# Tone of a sampled waveform
# ---------------------------------------------------------------------------
def segment_transform(t0, t1, v0, v1, omega):
    """Integral of the straight line from (t0, v0) to (t1, v1) times exp(-j omega t)."""
    h = t1 - t0
    if h <= 0:
        return 0j
    slope = (v1 - v0) / h
    e0, e1 = complex(math.cos(omega * t0), -math.sin(omega * t0)), \
        complex(math.cos(omega * t1), -math.sin(omega * t1))
    jw = 1j * omega
    # integral of (a + b t) e^{-jwt} by parts, exact for the straight line
    return (v0 * e0 - v1 * e1) / jw + slope * (e0 - e1) / (jw * jw)


def period_means(times, values, start, period, count):
    """Mean of the piecewise-linear waveform over each of count whole periods from start."""
    means = []
    for k in range(count):
        low, high = start + k * period, start + (k + 1) * period
        total = 0.0
        for n in range(1, len(times)):
            a, b = max(times[n - 1], low), min(times[n], high)
            if b <= a:
                continue
            slope = (values[n] - values[n - 1]) / (times[n] - times[n - 1])
            va = values[n - 1] + slope * (a - times[n - 1])
            vb = values[n - 1] + slope * (b - times[n - 1])
            total += 0.5 * (va + vb) * (b - a)
        means.append(total / period)
    return means


def tone(times, values, freq, start, count):
    """Peak phasor and drift of the freq component over count whole periods from start.

    The waveform is taken as straight between samples, and the line through
    the means of the periods is removed first, so a steady drift does not
    leak into the bin while every harmonic of freq falls exactly outside it.
    Returns (phasor, drift per period); the phasor's magnitude is the peak
    amplitude and its angle the phase of a cosine at time zero.
    """
    if freq <= 0 or count < 2:
        pllbench.fail("a tone needs a positive frequency and two or more periods")
    if len(times) != len(values) or len(times) < 2:
        pllbench.fail("a tone needs matching time and value columns")
    if any(not (math.isfinite(t) and math.isfinite(v)) for t, v in zip(times, values)):
        pllbench.fail("the waveform holds a value that is not finite")
    if any(t1 < t0 for t0, t1 in zip(times, times[1:])):
        pllbench.fail("the waveform's times are not in order")
    period = 1.0 / freq
    stop = start + count * period
    if times[0] > start or times[-1] < stop:
        pllbench.fail("the waveform runs from %.4g to %.4g s, not over %.4g to %.4g s"
                      % (times[0], times[-1], start, stop))
    steps = [b - a for a, b in zip(times, times[1:]) if a >= start and b <= stop]
    if not steps or max(steps) > period / 20:
        pllbench.fail("the waveform has fewer than 20 samples a period")

    means = period_means(times, values, start, period, count)
    centres = [start + (k + 0.5) * period for k in range(count)]
    centre = sum(centres) / count
    level = sum(means) / count
    drift = (sum((c - centre) * (m - level) for c, m in zip(centres, means))
             / sum((c - centre) ** 2 for c in centres))

    omega = 2 * math.pi * freq
    total = 0j
    for n in range(1, len(times)):
        a, b = max(times[n - 1], start), min(times[n], stop)
        if b <= a:
            continue
        slope = (values[n] - values[n - 1]) / (times[n] - times[n - 1])
        va = values[n - 1] + slope * (a - times[n - 1]) - level - drift * (a - centre)
        vb = values[n - 1] + slope * (b - times[n - 1]) - level - drift * (b - centre)
        total += segment_transform(a, b, va, vb, omega)
    return 2 * total / (count * period), drift * period


# ---------------------------------------------------------------------------
# Spur, lock point and worst code
# ---------------------------------------------------------------------------
def spur_dbc(kvco, amplitude, fref):
    """Narrow-band FM sideband of a tone of peak amplitude on vset, in dBc.

    The peak deviation kvco x amplitude at fref gives a modulation index
    beta = kvco amplitude / fref, and each sideband is beta / 2 of the carrier.
    """
    if kvco <= 0 or fref <= 0:
        pllbench.fail("Kvco and fref must be positive (%.4g Hz/V, %.4g Hz)" % (kvco, fref))
    if not amplitude > 0:
        pllbench.fail("the ripple amplitude is %.4g V, so no spur can be given" % amplitude)
    beta = kvco * amplitude / fref
    if beta > 0.2:
        pllbench.fail("modulation index %.3g is too large for the narrow-band form" % beta)
    return 20 * math.log10(beta / 2)


def lock_point(points, target):
    """(vset, Kvco) where the chord through two ring points reaches target."""
    if len(points) != 2:
        pllbench.fail("the lock point needs two ring points, got %d" % len(points))
    (v0, f0), (v1, f1) = sorted(points)
    if not (v1 > v0 and f1 > f0):
        pllbench.fail("the ring frequency does not rise with vset")
    if not f0 <= target <= f1:
        pllbench.fail("%.1f MHz lies outside %.1f to %.1f MHz of the band"
                      % (target / 1e6, f0 / 1e6, f1 / 1e6))
    kvco = (f1 - f0) / (v1 - v0)
    return v0 + (target - f0) / kvco, kvco


def secant(x0, q0, x1, q1):
    """Zero of the line through (x0, q0) and (x1, q1)."""
    if x1 == x0 or q1 == q0:
        pllbench.fail("a secant step needs two distinct points (%.4g, %.4g) and (%.4g, %.4g)"
                      % (x0, q0, x1, q1))
    return x1 - q1 * (x1 - x0) / (q1 - q0)


def balanced(first, second):
    """Offset and phasor where the drift of two runs, taken as a line, is zero.

    Each run is a dict with offset, drift and phasor. Both the phasor and the
    drift follow the net charge of a cycle linearly, so the phasor is read
    on the line between the runs. Returns (offset, phasor, share), share
    being 0 at the first run and 1 at the second.
    """
    for run in (first, second):
        for key in ("offset", "drift", "phasor"):
            if key not in run:
                pllbench.fail("a closed run gave no %s" % key)
    if first["drift"] == second["drift"]:
        pllbench.fail("two closed runs drift alike (%.4g), so no balance can be found"
                      % first["drift"])
    share = first["drift"] / (first["drift"] - second["drift"])
    offset = first["offset"] + share * (second["offset"] - first["offset"])
    phasor = first["phasor"] + share * (second["phasor"] - first["phasor"])
    return offset, phasor, share


def nearest_pair(runs):
    """The two runs that set the balance, and whether they lie on both sides of it.

    These are the nearest run on each side of zero drift where both sides
    were run, and otherwise the two runs of least drift.
    """
    if len(runs) < 2:
        pllbench.fail("a balance needs two closed runs, got %d" % len(runs))
    below = [run for run in runs if run["drift"] < 0]
    above = [run for run in runs if run["drift"] >= 0]
    if below and above:
        return (max(below, key=lambda run: run["drift"]),
                min(above, key=lambda run: run["drift"]), True)
    ordered = sorted(runs, key=lambda run: abs(run["drift"]))
    return ordered[0], ordered[1], False


def balance_or_next(runs, drift_tol, span, overshoot, least_step, step_limit):
    """The balance of the closed runs, or the offset of the next run.

    A run whose drift is within drift_tol is the balance itself, and two runs
    at most span apart on both sides of zero drift give it on the line
    between them. Otherwise the next run goes to the secant's zero, pushed
    past it by overshoot of the step where both runs lie on one side, since
    a charge that rises faster than linearly leaves every secant short of the
    zero on that side. Where the drift falls between the two runs, as it can
    within the numerical error of a run, the slope of the widest pair of runs
    is taken instead. The step is at least least_step, which the divider
    source resolves, and at most step_limit. Returns (balance, None) or
    (None, next offset); the balance holds offset, phasor, ctrl and share.
    """
    least = min(runs, key=lambda run: abs(run["drift"]))
    if abs(least["drift"]) <= drift_tol:
        return dict(offset=least["offset"], phasor=least["phasor"], ctrl=least["ctrl"],
                    share=0.0), None
    first, second, sides = nearest_pair(runs)
    offset, phasor, share = balanced(first, second)
    if sides and abs(second["offset"] - first["offset"]) <= span:
        ctrl = first["ctrl"] + share * (second["ctrl"] - first["ctrl"])
        return dict(offset=offset, phasor=phasor, ctrl=ctrl, share=share), None
    if (second["drift"] - first["drift"]) * (second["offset"] - first["offset"]) <= 0:
        # drift not rising between the two nearest runs: take the slope of the widest pair
        low = min(runs, key=lambda run: run["offset"])
        high = max(runs, key=lambda run: run["offset"])
        if high["offset"] == low["offset"] or high["drift"] <= low["drift"]:
            pllbench.fail("the drift does not rise with the offset over the closed runs")
        slope = (high["drift"] - low["drift"]) / (high["offset"] - low["offset"])
        first = second = min((first, second), key=lambda run: abs(run["drift"]))
        offset = first["offset"] - first["drift"] / slope
        sides = False
    nearest = first if abs(first["drift"]) <= abs(second["drift"]) else second
    step = offset - nearest["offset"]
    if not sides:
        step *= 1 + overshoot
    size = min(max(abs(step), least_step), step_limit)
    return None, nearest["offset"] + math.copysign(size, step)


def charge_gain(runs):
    """Charge gain of a code from the two closed runs nearest its balance, or None.

    vset and ctrl are the change of each phasor per unit of drift, which the
    filter and pll_cal set and the trim code hardly moves. slope is the
    drift per unit of offset, which follows the pump current. None is
    returned where the drift of the two runs does not rise with the offset.
    """
    first, second, _ = nearest_pair(runs)
    for run in (first, second):
        for key in ("offset", "drift", "phasor", "ctrl"):
            if key not in run:
                pllbench.fail("a closed run gave no %s" % key)
    span = second["drift"] - first["drift"]
    if second["offset"] == first["offset"] or span / (second["offset"] - first["offset"]) <= 0:
        return None
    return dict(vset=(second["phasor"] - first["phasor"]) / span,
                ctrl=(second["ctrl"] - first["ctrl"]) / span,
                slope=span / (second["offset"] - first["offset"]))


def scaled_gain(gain, current_ratio):
    """The charge gain of a code with current_ratio times the pump current of gain's code."""
    if not current_ratio > 0:
        pllbench.fail("a pump current ratio of %r" % current_ratio)
    return dict(gain, slope=gain["slope"] * current_ratio)


def single_balance(run, gain):
    """The balance from one closed run, its phasors moved to zero drift along gain."""
    for key in ("offset", "drift", "phasor", "ctrl"):
        if key not in run:
            pllbench.fail("a closed run gave no %s" % key)
    if gain is None or not gain.get("slope", 0) > 0:
        pllbench.fail("one closed run needs the charge gain of a nearby code")
    drift = run["drift"]
    return dict(offset=run["offset"] - drift / gain["slope"],
                phasor=run["phasor"] - gain["vset"] * drift,
                ctrl=run["ctrl"] - gain["ctrl"] * drift, share=0.0)


def worst(results, key):
    """The entry of results with the highest key, the first one on a tie."""
    if not results:
        pllbench.fail("no result to pick the worst from")
    best = results[0]
    for entry in results[1:]:
        if entry[key] > best[key]:
            best = entry
    return best


# ---------------------------------------------------------------------------
# Codes between the simulated ones
# ---------------------------------------------------------------------------
def quadratic(points, x):
    """Lagrange quadratic through three (x, value) points at x; values may be complex."""
    if len(points) != 3:
        pllbench.fail("a quadratic needs three points, got %d" % len(points))
    for xk, yk in points:
        if not (math.isfinite(xk) and math.isfinite(abs(yk))):
            pllbench.fail("a quadratic point (%r, %r) is not finite" % (xk, yk))
    if len(set(xk for xk, _ in points)) != 3:
        pllbench.fail("a quadratic needs three distinct abscissae")
    total = 0j
    for k, (xk, yk) in enumerate(points):
        weight = 1.0
        for j, (xj, _) in enumerate(points):
            if j != k:
                weight *= (x - xj) / (xk - xj)
        total += weight * yk
    return total


def trim_estimates(phasors, step, codes):
    """vset phasor at the balance of every code, from the simulated ones.

    phasors maps three simulated codes to their phasors. The pump current of
    a code is step^code, and the phasor is taken as a quadratic in it.
    """
    if len(phasors) != 3:
        pllbench.fail("the trim estimate needs three simulated codes, got %d" % len(phasors))
    if not step > 1:
        pllbench.fail("the trim step must be above 1, got %r" % step)
    points = [(step ** code, phasor) for code, phasor in sorted(phasors.items())]
    return {code: quadratic(points, step ** code) for code in codes}


def next_code(estimates, simulated, margin_db):
    """The code to simulate next, or None.

    estimates and simulated map codes to ripple amplitudes. A code that is
    not simulated yet is due when its estimate comes within margin_db of the
    worst simulated amplitude, and the highest estimate goes first, the
    lower code on a tie.
    """
    if not simulated:
        pllbench.fail("no simulated code to compare the estimates with")
    for table in (estimates, simulated):
        for code, amplitude in table.items():
            if not (math.isfinite(amplitude) and amplitude >= 0):
                pllbench.fail("code %s has the amplitude %r" % (code, amplitude))
    floor = max(simulated.values()) * 10 ** (-margin_db / 20)
    due = [code for code, amplitude in estimates.items()
           if code not in simulated and amplitude >= floor]
    if not due:
        return None
    return min(due, key=lambda code: (-estimates[code], code))
