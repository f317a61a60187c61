#!/usr/bin/python3
# ---------------------------------------------------------------------------
# hold.py    band and trim held across the temperature range
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import characterise
import pllbench

ENDS          = [("cold", -40.0), ("hot", 105.0)]
SEARCHED      = [12, 16]
DIVIDES       = [12, 13, 14, 15, 16]
FREF          = 50e6
TOLERANCE     = 0.05
SIMULATORS    = 2
CURVE_POINTS  = len(characterise.TAPS)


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
class End:
    """One end of the range: run folder, characterisation and the logic's picks at each N."""

    def __init__(self, name, temp, run, corner):
        self.name, self.temp, self.run, self.corner = name, temp, run, corner
        self.path = os.path.join(run.folder, "char.txt")
        self.search = characterise.Search(run, corner, SEARCHED)
        self.records, self.notes, self.picks = [], {}, {}

    def report(self, text):
        print("# %s: %s" % (self.name, text.lstrip("# ")), flush=True)

    def comments(self):
        return [
            "written by benches/hold.py, corner %s at %g C, run folder %s"
            % (self.corner, self.temp, self.run.folder),
            "%s, other cells schematic with estimated wire loads" % pllbench.vco_source(self.run),
            "full ring curves of bands %s, the other bands at vmid from the scan"
            % " ".join(map(str, sorted(self.notes["curves"]))),
            "pump gain decks at gain_vctrl, the mean of the lock points of N = %s in their searched bands,"
            " for the codes that either end's calibration uses (%s)"
            % (" and ".join(map(str, SEARCHED)), " ".join(map(str, self.notes["gain"]["codes"]))),
            "no sigma records, since neither calibrate nor hold reads them"]


def characterise_end(end):
    """Taps, scan, the searched bands' curves and the blocks at one end, then its calibrations."""
    end.records, end.notes = characterise.characterise(end.run, end.corner, bands=end.search.bands,
                                                       gain_vctrl=end.search.gain_vctrl,
                                                       report=end.report)
    calibrate(end)


def pick(found, divide):
    """Band, code and lock point of one calibration, failing on a band or code that is no index."""
    band, code = found["band"], found["code"]
    if band != int(band) or int(band) not in characterise.BANDS:
        pllbench.fail("pllmodel calibrate gave band %g at N = %d" % (band, divide))
    if code != int(code) or int(code) not in characterise.CODES:
        pllbench.fail("pllmodel calibrate gave code %g at N = %d" % (code, divide))
    return int(band), int(code), found["vlock_v"]


def calibrate(end):
    """The logic's cold start at every N, adding each curve that a calibration asks for."""
    for divide in DIVIDES:
        found, end.records = characterise.complete(
            end.run, end.records, end.notes, end.path, end.comments(),
            ["calibrate", end.path, "--n", divide], ("band", "code", "vlock_v"), end.report)
        end.picks[divide] = pick(found, divide)


def missing_curves(curves, picks):
    """Bands picked at the other end whose curve this end lacks, in ascending order."""
    return sorted(set(band for band, _, _ in picks.values()) - set(curves))


def missing_codes(gain, picks):
    """Trim codes picked at the other end whose gain decks this end lacks, in ascending order."""
    return sorted(set(code for _, code, _ in picks.values()) - set(gain["codes"]))


def add_picks(end, bands, codes):
    """The full curves of bands at this end, in place of their scan points, and the gain of codes."""
    for band in bands:
        if band not in end.notes["scan"]:
            pllbench.fail("band %d has no scan point at the %s end" % (band, end.name))
        end.report("band %d picked at the other end, its curve is added" % band)
        end.notes["curves"][band] = characterise.band_curve(
            end.run, band, end.notes["taps"], characterise.curve_bound(end.notes["scan"], band))
    if bands:
        end.records = characterise.replace_records(
            end.records, ["ring"], characterise.ring_records(end.notes["scan"], end.notes["curves"]))
    if codes:
        end.report("codes %s picked at the other end, their gain decks are added"
                   % " ".join(map(str, codes)))
        end.records = characterise.add_gain_codes(end.run, end.records, end.notes, codes)
    characterise.write(end.path, end.records, end.comments())


def share_bands(ends, pool):
    """Give each end the curves and gain codes picked at the other, until no calibration moves.

    A curve that replaces a scan point moves that band's frequency at vmid a
    little, so the calibrations are run again after every addition.
    """
    for _ in range(len(characterise.BANDS) + len(characterise.CODES)):
        wanted = [(end, missing_curves(end.notes["curves"], other.picks),
                   missing_codes(end.notes["gain"], other.picks))
                  for end, other in zip(ends, ends[::-1])]
        if not any(bands or codes for _, bands, codes in wanted):
            return
        for future in [pool.submit(add_picks, end, bands, codes)
                       for end, bands, codes in wanted if bands or codes]:
            future.result()
        for future in [pool.submit(calibrate, end) for end in ends]:
            future.result()
    pllbench.fail("the two ends kept asking for more curves and codes than there are")


# ---------------------------------------------------------------------------
# Lock point and compliance
# ---------------------------------------------------------------------------
def single(records, *key):
    """The value of the one record that starts with key, failing on none or several."""
    found = [r[len(key)] for r in records if r[:len(key)] == key and len(r) == len(key) + 1]
    if len(found) != 1:
        pllbench.fail("the characterisation holds %d %s records, expected one"
                      % (len(found), " ".join(map(str, key))))
    return found[0]


def band_points(records, band, least=2):
    """(vset, frequency) of one band, rising in vset; fails on a bad table."""
    points = sorted((r[2], r[3]) for r in records if r[0] == "ring" and r[1] == band)
    if len(points) < least:
        pllbench.fail("band %d has %d ring points, at least %d are needed" % (band, len(points), least))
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


def pump_current(rows, vctrl):
    """Up and down current at vctrl, linear between sweep points."""
    if not rows[0][0] <= vctrl <= rows[-1][0]:
        pllbench.fail("vctrl %.4f V lies outside the pump sweep" % vctrl)
    k = next(k for k in range(1, len(rows)) if rows[k][0] >= vctrl)
    share = (vctrl - rows[k - 1][0]) / (rows[k][0] - rows[k - 1][0])
    return tuple(rows[k - 1][c] + share * (rows[k][c] - rows[k - 1][c]) for c in (1, 2))


def compliance(rows, vmid, tolerance=TOLERANCE):
    """vctrl range around vmid over which up and down stay within tolerance of their vmid values.

    An edge lies where the worse of the two deviations crosses the tolerance,
    by linear interpolation between sweep points. A range still inside at the
    end of the sweep is cut at the last point, the most that was measured.
    """
    vctrl = [r[0] for r in rows]
    if not vctrl[0] < vmid < vctrl[-1]:
        pllbench.fail("vmid %.4f V lies outside the pump sweep" % vmid)
    reference = pump_current(rows, vmid)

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


def pump_change(rows, vset, vgain):
    """Change of the mean pump current from the gain decks' vctrl to the lock point, as a fraction."""
    at_lock, at_gain = sum(pump_current(rows, vset)), sum(pump_current(rows, vgain))
    return at_lock / at_gain - 1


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
    """Band and code of the calibration end, frozen, and the lock at the other end."""
    band, code, vlock = cal.picks[divide]

    # the far end must hold the band's own curve, whose ends bound the margin
    points = band_points(run.records, band, CURVE_POINTS)
    vset, inside = lock_point(points, divide * FREF)
    rows = pump_rows(run.records, code)
    window = compliance(rows, single(run.records, "tap", "vmid"))
    value = margin(vset, points, window)

    # A lock point past the pump sweep already has a negative margin, so the
    # current there is read at the sweep's end rather than stopping the bench.
    inside_sweep = min(max(vset, rows[0][0]), rows[-1][0])
    change = pump_change(rows, inside_sweep, single(run.records, "gain_vctrl"))

    hold_band, hold_code, before, bw, pm = model(
        ["band", "code", "bw_before_mhz", "bw_after_mhz", "pm_after_deg"],
        "hold", cal.path, run.path, "--n", divide)
    if (hold_band, hold_code) != (band, code):
        pllbench.fail("pllmodel hold picked band %g code %g, calibrate band %d code %d"
                      % (hold_band, hold_code, band, code))

    tag = "n%d_%s_%s" % (divide, cal.name, run.name)
    print("band_%s = %d" % (tag, band))
    print("code_%s = %d" % (tag, code))
    print("vlock_cal_%s_v = %.4f" % (tag, vlock))
    print("vset_%s_v = %.4f" % (tag, vset))
    print("locked_%s = %d" % (tag, int(inside)))
    print("compliance_low_%s_v = %.4f" % (tag, window[0]))
    print("compliance_high_%s_v = %.4f" % (tag, window[1]))
    print("margin_%s_mv = %.1f" % (tag, value * 1e3))
    print("pump_change_%s_pct = %.2f" % (tag, change * 100))
    print("bw_before_%s_mhz = %.3f" % (tag, before))
    print("bw_after_%s_mhz = %.3f" % (tag, bw))
    print("pm_after_%s_deg = %.1f" % (tag, pm))
    return value, bw


def case_keys(ends, divides=DIVIDES):
    """(N, calibration end, far end) of every case, in the order they are run."""
    return [(divide, cal, run) for divide in divides for cal, run in (ends, ends[::-1])]


def summary(cases, expected):
    """Least margin and the least and greatest crossover over every expected case.

    cases maps (N, calibration end, far end) to (margin, crossover). A case
    that is missing, unexpected or not a finite number fails, so a worst is
    never taken over fewer N or directions than the rows name.
    """
    if not expected:
        pllbench.fail("no hold case was asked for")
    missing = [key for key in expected if key not in cases]
    if missing:
        pllbench.fail("hold cases missing: %s" % ", ".join("N = %d %s to %s" % key for key in missing))
    extra = [key for key in cases if key not in expected]
    if extra:
        pllbench.fail("hold cases not asked for: %s" % ", ".join("N = %d %s to %s" % key for key in extra))
    for key in expected:
        if len(cases[key]) != 2 or not all(isinstance(v, (int, float)) and math.isfinite(v)
                                           for v in cases[key]):
            pllbench.fail("hold case N = %d %s to %s gave %r" % (key + (cases[key],)))
    margins = [cases[key][0] for key in expected]
    bandwidths = [cases[key][1] for key in expected]
    return min(margins), min(bandwidths), max(bandwidths)


def print_end(end):
    for divide in SEARCHED:
        print("search_band_n%d_%s = %d" % (divide, end.name, end.search.picks[divide]))
    print("curve_bands_%s = %d" % (end.name, len(end.notes["curves"])))
    print("gain_vctrl_%s_v = %.4f" % (end.name, end.notes["gain_vctrl"]))
    print("gain_codes_%s = %d" % (end.name, len(end.notes["gain"]["codes"])))
    print("precharge_settle_%s_us = %.3f" % (end.name, end.notes["precharge"]["settle_s"] * 1e6))
    print("precharge_final_%s_v = %.4f" % (end.name, end.notes["precharge"]["final_v"]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    pllbench.limit_ngspice(SIMULATORS)

    # both ends side by side, each in its own folder
    ends = [End(name, temp, end_run(corner, name, temp), "%s_%s" % (corner, name))
            for name, temp in ENDS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(ends)) as pool:
        for future in [pool.submit(characterise_end, end) for end in ends]:
            future.result()
        print("# both ends characterised and calibrated, %.2f CPU minutes" % characterise.cpu_minutes())

        # curves of the bands picked at the other end
        share_bands(ends, pool)
    for end in ends:
        print_end(end)

    # every N in both directions, each a model step on the same two files
    expected = case_keys([end.name for end in ends])
    by_name = {end.name: end for end in ends}
    cases = {(divide, cal, run): hold_case(divide, by_name[cal], by_name[run])
             for divide, cal, run in expected}

    margin_min, bw_min, bw_max = summary(cases, expected)
    print("margin_min_mv = %.1f" % (margin_min * 1e3))
    print("bw_after_min_mhz = %.3f" % bw_min)
    print("bw_after_max_mhz = %.3f" % bw_max)
    print("cpu_minutes = %.2f" % characterise.cpu_minutes())


if __name__ == "__main__":
    main()
