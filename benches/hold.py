#!/usr/bin/python3
# ---------------------------------------------------------------------------
# hold.py    band and trim held across the temperature range
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import characterise
import pllbench

ENDS       = [("cold", -40.0), ("hot", 105.0)]
DIVIDES    = [12, 16]
FREF       = 50e6
TOLERANCE  = 0.05


# ---------------------------------------------------------------------------
# Run folders at the two ends
# ---------------------------------------------------------------------------
def header_at(text, temp):
    """The corner header with its temperature line replaced."""
    lines, count = re.subn(r"^\.temp\s+\S+\s*$", ".temp %g" % temp, text, flags=re.M)
    if count != 1:
        pllbench.fail("corner header holds %d .temp lines, expected one" % count)
    return lines


def end_run(corner, name, temp):
    # Under sign-off the bench runs once per corner at the corner's own
    # temperature, while the hold is a statement about both ends of the range.
    # The corner's header is therefore copied with only its .temp line changed,
    # so process, supply, passives and seed stay those of the corner.
    if "SIGNOFF_DIR" in os.environ:
        folder = os.path.join(os.environ["SIGNOFF_DIR"], name)
        os.makedirs(folder, exist_ok=True)
        header = os.path.join(folder, "corner.header.spice")
        with open(header, "w") as f:
            f.write(header_at(open(os.environ["SIGNOFF_HEADER"]).read(), temp))
        return pllbench.Run(folder, header=header, netlist=os.environ["SIGNOFF_NETLIST"])
    folder = os.path.join(pllbench.ROOT, "build", "runs", "hold-%s-%s" % (corner, name))
    return pllbench.Run(folder, corner, temp)


# ---------------------------------------------------------------------------
# Characterisation of one end
# ---------------------------------------------------------------------------
def characterise_end(run, corner):
    """Records of the characterisation file at one end of the range.

    Taps, ring, pump, pump gain, filter and regulator are measured at each
    end. Precharge and edge jitter bear on neither the band and code that the
    calibration picks nor the loop gain, so shared_records measures them at
    the first end only.
    """
    records = [("corner", corner), ("fref", FREF), ("vdd", run.vdd)]

    taps = characterise.taps(run)
    for name in characterise.TAPS + ["vclamp"]:
        records.append(("tap", name, taps[name]))

    # the ring sweep, the longest part, beside the other decks
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        # below 0 C the first level is read at 100 ns (characterise.first_level)
        ring_future = pool.submit(characterise.ring, run, taps)
        pump_rows = characterise.pump(run)
        values = characterise.loop_filter(run)
        gain = characterise.pump_gain(run, taps["vmid"], values)
        step = characterise.regulator(run, taps["vmid"])
        ring_rows = ring_future.result()

    for band, vset, freq in ring_rows:
        records.append(("ring", band, vset, freq))

    for code, vctrl, up, down in pump_rows:
        records.append(("pump", code, vctrl, up, down))

    for code, slope in zip(characterise.CODES, gain["slopes"]):
        records.append(("pump_gain", code, slope))
    records += characterise.gain_wide_records(gain)
    records.append(("pfd", "reset_s", gain["reset"]))
    records.append(("pfd", "offset_s", gain["offset"]))

    for name in ("r_ohm", "c1_f", "c2_f"):
        records.append(("filter", name, values[name]))

    for t, fraction in step["points"]:
        records.append(("regulator", t, fraction))
    return records


def shared_records(run):
    """Precharge and edge-jitter records, measured once for both ends."""
    shared = [("precharge", t, v) for t, v in characterise.precharge(run)["points"]]
    shared += [("sigma", name, value) for name, value in characterise.sigmas(run)]
    return shared


# ---------------------------------------------------------------------------
# Lock point and compliance
# ---------------------------------------------------------------------------
def band_points(records, band):
    """(vset, frequency) of one band, rising in vset; fails on a bad table."""
    points = sorted((r[2], r[3]) for r in records if r[0] == "ring" and r[1] == band)
    if len(points) < 2:
        pllbench.fail("band %d has %d ring points, at least two are needed" % (band, len(points)))
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if not (v1 > v0 and f1 > f0):
            pllbench.fail("band %d frequency does not rise with vset near %.4f V" % (band, v1))
    return points


def lock_point(points, target):
    """vset at which the band runs at target, and whether it lies inside the points.

    Outside the points the end segment is extended, which only serves to
    report how far the lock point has left the band.
    """
    inside = points[0][1] <= target <= points[-1][1]
    if target < points[0][1]:
        (v0, f0), (v1, f1) = points[0], points[1]
    elif target > points[-1][1]:
        (v0, f0), (v1, f1) = points[-2], points[-1]
    else:
        for (v0, f0), (v1, f1) in zip(points, points[1:]):
            if f0 <= target <= f1:
                break
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0), inside


def pump_rows(records, code):
    rows = sorted((r[2], r[3], r[4]) for r in records if r[0] == "pump" and r[1] == code)
    if len(rows) < 3:
        pllbench.fail("code %d has %d pump points, at least three are needed" % (code, len(rows)))
    if any(v1 <= v0 for (v0, _, _), (v1, _, _) in zip(rows, rows[1:])):
        pllbench.fail("code %d pump points repeat a vctrl" % code)
    if any(not (up > 0 and down > 0) for _, up, down in rows):
        pllbench.fail("code %d pump currents must be positive magnitudes" % code)
    return rows


def compliance(rows, vmid, tolerance=TOLERANCE):
    """vctrl range around vmid over which up and down stay within tolerance of their vmid values.

    An edge lies where the worse of the two deviations crosses the tolerance,
    by linear interpolation between sweep points. A range still inside at the
    end of the sweep is cut at the last point, the most that was measured.
    """
    vctrl = [r[0] for r in rows]
    if not vctrl[0] < vmid < vctrl[-1]:
        pllbench.fail("vmid %.4f V lies outside the pump sweep" % vmid)

    def at(column, v):
        for k in range(1, len(rows)):
            if rows[k][0] >= v:
                share = (v - rows[k - 1][0]) / (rows[k][0] - rows[k - 1][0])
                return rows[k - 1][column] + share * (rows[k][column] - rows[k - 1][column])

    reference = (at(1, vmid), at(2, vmid))

    def deviation(k):
        return max(abs(rows[k][c] / reference[c - 1] - 1) for c in (1, 2))

    def edge(indices, v_from):
        previous_v, previous_d = v_from, 0.0
        for k in indices:
            d = deviation(k)
            if d > tolerance:
                share = (tolerance - previous_d) / (d - previous_d)
                return previous_v + share * (vctrl[k] - previous_v)
            previous_v, previous_d = vctrl[k], d
        return previous_v

    upper = edge([k for k in range(len(rows)) if vctrl[k] > vmid], vmid)
    lower = edge([k for k in reversed(range(len(rows))) if vctrl[k] < vmid], vmid)
    return lower, upper


def margin(vset, points, window):
    """Distance to the nearer edge of the compliance or of the band's measured points.

    The ring is known only between its measured points, so a lock point
    outside them is a failure to lock and its margin is negative.
    """
    lower, upper = window
    return min(vset - lower, upper - vset, vset - points[0][0], points[-1][0] - vset)


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------
def model(names, *args):
    found = pllbench.pllmodel(*args, expect=names)
    return [found[name] for name in names]


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
def hold_case(divide, cal, run):
    """Calibrate at one end, freeze band and code, and lock at the other."""
    (cal_name, cal_path, _), (run_name, run_path, run_records) = cal, run
    band, code, vlock = model(["band", "code", "vlock_v"], "calibrate", cal_path, "--n", divide)
    band, code = int(round(band)), int(round(code))

    points = band_points(run_records, band)
    vset, inside = lock_point(points, divide * FREF)
    vmid = [r[2] for r in run_records if r[0] == "tap" and r[1] == "vmid"]
    if len(vmid) != 1:
        pllbench.fail("%s characterisation holds %d vmid taps" % (run_name, len(vmid)))
    window = compliance(pump_rows(run_records, code), vmid[0])
    value = margin(vset, points, window)

    hold_band, hold_code, bw, pm = model(["band", "code", "bw_after_mhz", "pm_after_deg"],
                                         "hold", cal_path, run_path, "--n", divide)
    if (int(round(hold_band)), int(round(hold_code))) != (band, code):
        pllbench.fail("pllmodel hold picked band %d code %d, calibrate band %d code %d"
                      % (hold_band, hold_code, band, code))

    tag = "n%d_%s_%s" % (divide, cal_name, run_name)
    print("band_%s = %d" % (tag, band))
    print("code_%s = %d" % (tag, code))
    print("vlock_cal_%s_v = %.4f" % (tag, vlock))
    print("vset_%s_v = %.4f" % (tag, vset))
    print("locked_%s = %d" % (tag, int(inside)))
    print("compliance_low_%s_v = %.4f" % (tag, window[0]))
    print("compliance_high_%s_v = %.4f" % (tag, window[1]))
    print("margin_%s_mv = %.1f" % (tag, value * 1e3))
    print("bw_after_%s_mhz = %.3f" % (tag, bw))
    print("pm_after_%s_deg = %.1f" % (tag, pm))
    return value, bw


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)

    # both ends side by side, each in its own folder, and the shared decks beside them
    runs = [(name, temp, end_run(corner, name, temp)) for name, temp in ENDS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs) + 1) as pool:
        shared_future = pool.submit(shared_records, runs[0][2])
        end_futures = [pool.submit(characterise_end, run, "%s_%s" % (corner, name))
                       for name, temp, run in runs]
        shared = shared_future.result()
        ends = []
        for (name, temp, run), future in zip(runs, end_futures):
            comments = ["written by benches/hold.py, %s at %g C" % (corner, temp)]
            if run is not runs[0][2]:
                comments.append("precharge and sigma records taken at %g C" % ENDS[0][1])
            path = characterise.write(os.path.join(run.folder, "char.txt"),
                                      future.result() + shared, comments)
            ends.append((name, path, future.result() + shared))
    print("# both ends characterised, %.2f CPU minutes" % characterise.cpu_minutes())

    margins, bandwidths = [], []
    for divide in DIVIDES:
        for cal, run in ((ends[0], ends[1]), (ends[1], ends[0])):
            value, bw = hold_case(divide, cal, run)
            margins.append(value)
            bandwidths.append(bw)

    print("margin_min_mv = %.1f" % (min(margins) * 1e3))
    print("bw_after_min_mhz = %.3f" % min(bandwidths))
    print("bw_after_max_mhz = %.3f" % max(bandwidths))
    print("cpu_minutes = %.2f" % characterise.cpu_minutes())


if __name__ == "__main__":
    main()
