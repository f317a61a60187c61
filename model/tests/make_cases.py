#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py    synthetic pllmeas input files for tests/cases
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

HEADER = "# written by model/tests/make_cases.py\n"

# reference and divider timing
REF_PERIOD   = 20e-9
REF_FIRST    = 15e-9
REF_HIGH     = 10e-9
DIV_HIGH     = 5e-9
RAMP         = 100e-12
RECORD_END   = 610e-9
GRID         = 1e-9

# div minus ref per reference cycle, ps
DIV_ERRORS_PS = [1000, -700, 500, -300, 200, -150, 120, 85, -80, 70,
                 -60, 45, -40, 30, -20, 10, 0, 5, -5, 5,
                 -5, 5, -5, 5, -5, 5, -5, 5, -5, 5]


def pulse_corners(rise_times, high_time, level):
    """PWL corners of pulses whose rising ramps are centred on rise_times."""
    corners = [(0.0, 0.0)]
    for rise in rise_times:
        fall = rise + high_time
        corners += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, level),
                    (fall - RAMP / 2, level), (fall + RAMP / 2, 0.0)]
    corners.append((RECORD_END, 0.0))
    return corners


def evaluate(corners, time):
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return corners[-1][1]


def write_columns(path, names, times, columns):
    with open(path, "w") as out:
        out.write(HEADER)
        out.write(" ".join(f"{name:<15s}" for name in names) + "\n")
        for row, time in enumerate(times):
            values = [time] + [column[row] for column in columns]
            out.write(" ".join(f"{value: .8e}" for value in values) + "\n")


def lock_case(folder):
    ref_edges = [REF_FIRST + k * REF_PERIOD for k in range(len(DIV_ERRORS_PS))]
    div_edges = [t + e * 1e-12 for t, e in zip(ref_edges, DIV_ERRORS_PS)]
    ref = pulse_corners(ref_edges, REF_HIGH, 1.2)
    div = pulse_corners(div_edges, DIV_HIGH, 1.0)

    grid = [k * GRID for k in range(int(round(RECORD_END / GRID)) + 1)]
    times = sorted(set(grid + [t for t, _ in ref] + [t for t, _ in div]))
    write_columns(folder / "lock.txt", ["time", "v(ref)", "v(xdut.div)"], times,
                  [[evaluate(ref, t) for t in times], [evaluate(div, t) for t in times]])


def vco_case(folder):
    frequency = 700e6
    samples   = 40
    cycles    = 20.5
    step      = 1.0 / (frequency * samples)
    times  = [k * step for k in range(int(cycles * samples) + 1)]
    values = [0.6 + 0.6 * math.sin(2 * math.pi * frequency * t + 0.3 * 2 * math.pi / samples)
              for t in times]
    write_columns(folder / "vco.txt", ["time", "v(xdut.clk_loc)"], times, [values])


def garbled_case(folder):
    with open(folder / "garbled.txt", "w") as out:
        out.write(HEADER)
        out.write("time            v(ref)          v(xdut.div)\n")
        out.write(" 0.00000000e+00  0.00000000e+00  0.00000000e+00\n")
        out.write(" 1.00000000e-09  1.20000000e+00  0.00000000e+00\n")
        out.write(" 2.00000000e-09  1.2000O000e+00  0.00000000e+00\n")
        out.write(" 3.00000000e-09  0.00000000e+00  1.00000000e+00\n")


def band_cases(folder):
    with open(folder / "bands.txt", "w") as out:
        out.write(HEADER)
        out.write("# band  v_lo  v_hi  f_lo_hz   f_hi_hz\n")
        out.write("  2     0.45  0.75  760e6     1000e6\n")
        out.write("  0     0.45  0.75  520e6     700e6\n")
        out.write("  3     0.45  0.75  900e6     1260e6   # fastest\n")
        out.write("  1     0.45  0.75  600e6     810e6\n")

    with open(folder / "bands_gap.txt", "w") as out:
        out.write(HEADER)
        out.write("# band  v_lo  v_hi  f_lo_hz   f_hi_hz\n")
        out.write("  0     0.45  0.75  600e6     700e6\n")
        out.write("  1     0.45  0.75  650e6     760e6\n")
        out.write("  2     0.40  0.80  800e6     1000e6\n")


# synthetic characterisation: straight-line ring bands through vmid
CHAR_TAPS = [("vacc_lo", 0.45), ("vmid", 0.60), ("vacc_hi", 0.75),
             ("vtrim_lo", 0.54), ("vtrim_hi", 0.66), ("vclamp", 0.80)]
CHAR_BAND_MID_HZ  = [540e6, 590e6, 645e6, 705e6, 770e6, 840e6, 915e6, 1000e6]
CHAR_KVCO_PER_HZ  = 2.2          # Kvco of a band as a share of its vmid frequency, per volt
CHAR_RING_VSET    = [0.30, 0.45, 0.54, 0.60, 0.66, 0.75, 0.90]
CHAR_PUMP_UNIT    = 12e-6
CHAR_PUMP_VCTRL   = [0.3, 0.6, 0.9]
CHAR_GAIN_EXCESS  = 1.06
CHAR_WIDE_SHARE   = 0.94         # slope beyond the break, as a share of the pump current
CHAR_PUMP_BREAK   = 150e-12
CHAR_GAIN_VCTRL   = 0.60         # gain decks held at vmid
CHAR_PRECHARGE_TAU = 1.4e-6
CHAR_REGULATOR_TAU = 4e-9

# synthetic noise, shaped after the jitter budget of the architecture
CHAR_TEMPERATURE_C   = 27
CHAR_RING_CARRIER_HZ = 700e6
CHAR_RING_L_1MHZ     = 1e-10        # -100 dBc/Hz at 1 MHz
CHAR_RING_CORNER_HZ  = 300e3
CHAR_VSET_WHITE      = 8e-9         # V/sqrt(Hz), 25 nV/sqrt(Hz) at 100 kHz
CHAR_VSET_CORNER_HZ  = 876.6e3
CHAR_PUMP_WHITE      = 2e-12        # A/sqrt(Hz)
CHAR_PUMP_CORNER_HZ  = 1e6
CHAR_NOISE_OFFSETS   = [10 ** (3 + k / 5) for k in range(26)]   # 1 kHz to 100 MHz


def char_case(folder):
    lines = [HEADER.rstrip("\n"),
             "corner   synthetic",
             "fref     50e6",
             "vdd      1.2"]
    lines += [f"tap      {name:<8s} {volts:.4f}" for name, volts in CHAR_TAPS]
    for band, middle in enumerate(CHAR_BAND_MID_HZ):
        for vset in CHAR_RING_VSET:
            frequency = middle * (1 + CHAR_KVCO_PER_HZ * (vset - 0.60))
            lines.append(f"ring     {band} {vset:.3f} {frequency:.6e}")
    for code in range(8):
        current = CHAR_PUMP_UNIT * 1.25 ** code
        for vctrl in CHAR_PUMP_VCTRL:
            lines.append(f"pump     {code} {vctrl:.2f} {current:.6e} {current:.6e}")
    for code in range(8):
        gain = CHAR_GAIN_EXCESS * CHAR_PUMP_UNIT * 1.25 ** code
        lines.append(f"pump_gain {code} {gain:.6e}")
    for code in range(8):
        wide = CHAR_WIDE_SHARE * CHAR_PUMP_UNIT * 1.25 ** code
        lines.append(f"pump_wide {code} {wide:.6e} {CHAR_PUMP_BREAK:.3e}")
    lines.append(f"gain_vctrl {CHAR_GAIN_VCTRL:.4f}")
    lines += ["pfd      reset_s   3.0e-10",
              "pfd      offset_s  1.0e-12",
              "filter   r_ohm  4900",
              "filter   c1_f   304e-12",
              "filter   c2_f   2.3e-12"]
    for time in [0, 0.25e-6, 0.5e-6, 1e-6, 2e-6, 3e-6, 4e-6, 6e-6, 8e-6, 12e-6]:
        lines.append(f"precharge {time:.3e} {0.60 * (1 - math.exp(-time / CHAR_PRECHARGE_TAU)):.6f}")
    for step in range(41):
        time = step * 0.5e-9
        lines.append(f"regulator {time:.3e} {1 - math.exp(-time / CHAR_REGULATOR_TAU):.6f}")
    lines += ["sigma    pfd  578e-15",
              "sigma    cp   6573e-15",
              "sigma    div  300e-15"]
    lines.append(f"temperature {CHAR_TEMPERATURE_C}")
    for offset in CHAR_NOISE_OFFSETS:
        level = (CHAR_RING_L_1MHZ * (1e6 / offset) ** 2 * (1 + CHAR_RING_CORNER_HZ / offset)
                 / (1 + CHAR_RING_CORNER_HZ / 1e6))
        lines.append(f"ring_noise  {CHAR_RING_CARRIER_HZ:.4e} {offset:.6e} {2 * level:.6e}")
    for offset in CHAR_NOISE_OFFSETS:
        density = CHAR_VSET_WHITE * math.sqrt(1 + CHAR_VSET_CORNER_HZ / offset)
        lines.append(f"vset_noise  {offset:.6e} {density:.6e}")
    for offset in CHAR_NOISE_OFFSETS:
        density = CHAR_PUMP_WHITE * math.sqrt(1 + CHAR_PUMP_CORNER_HZ / offset)
        lines.append(f"pump_noise  {offset:.6e} {density:.6e}")
    with open(folder / "char_synthetic.txt", "w") as out:
        out.write("\n".join(lines) + "\n")


# tt characterisation reduced to what a calibration needs: every band at the
# vmid tap, and the whole curve only of the bands that `pllmodel search` gives
# for N = 12 to 16 on char_tt.txt
SEARCH_BANDS_TT = [1, 2, 3, 4, 5]


def monotone_cubic(xs, ys, at):
    """Fritsch-Carlson curve through sorted points, as the loop model draws it."""
    count = len(xs)
    secant = [(ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k]) for k in range(count - 1)]
    slope = [secant[0]] + [0.0] * (count - 2) + [secant[-1]]
    for k in range(1, count - 1):
        if secant[k - 1] * secant[k] <= 0:
            continue
        w1 = 2 * (xs[k + 1] - xs[k]) + (xs[k] - xs[k - 1])
        w2 = (xs[k + 1] - xs[k]) + 2 * (xs[k] - xs[k - 1])
        slope[k] = (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k])
    if not xs[0] < at < xs[-1]:
        raise ValueError(f"{at} V lies outside the curve")

    k = max(index for index in range(count - 1) if xs[index] <= at)
    h = xs[k + 1] - xs[k]
    t = (at - xs[k]) / h
    return ((1 + 2 * t) * (1 - t) ** 2 * ys[k] + t * (1 - t) ** 2 * h * slope[k]
            + t * t * (3 - 2 * t) * ys[k + 1] + t * t * (t - 1) * h * slope[k + 1])


def search_bands_case(folder):
    lines = (folder / "char_tt.txt").read_text().splitlines()
    vmid = next(float(line.split()[2]) for line in lines if line.split()[:2] == ["tap", "vmid"])
    points = {}
    for line in lines:
        fields = line.split("#")[0].split()
        if fields and fields[0] == "ring":
            points.setdefault(int(fields[1]), []).append((float(fields[2]), float(fields[3])))

    kept = [HEADER.rstrip("\n"),
            "# char_tt.txt with the curves of bands 1 to 5 only, every other band at the vmid tap"]
    reduced = set()
    for line in lines:
        fields = line.split("#")[0].split()
        band = int(fields[1]) if fields and fields[0] == "ring" else None
        if band is None or band in SEARCH_BANDS_TT:
            kept.append(line)
        elif band not in reduced:
            vset, hz = zip(*sorted(points[band]))
            kept.append(f"ring       {band} {vmid:.4f} {monotone_cubic(vset, hz, vmid):.6g}")
            reduced.add(band)
    with open(folder / "char_tt_search_bands.txt", "w") as out:
        out.write("\n".join(kept) + "\n")


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "tests/cases")
    folder.mkdir(parents=True, exist_ok=True)
    lock_case(folder)
    vco_case(folder)
    garbled_case(folder)
    band_cases(folder)
    char_case(folder)
    search_bands_case(folder)


if __name__ == "__main__":
    main()
