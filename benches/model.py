#!/usr/bin/python3
# ---------------------------------------------------------------------------
# model.py    block characterisation and loop model of one corner
# ---------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import characterise
import noise
import pllbench

FREF    = characterise.FREF
N_FLOOR = 16
DIVIDES = [12, 13, 14, 15, 16]

MODEL_FIGURES = ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "bw3db_max_mhz", "lock_time_us",
                 "monitor_error_counts", "monitor_missed", "floor_simulated_dbc", "jitter_rms_ps"]


def print_floor(records):
    """Edge-jitter sigmas and the in-band floor they predict."""
    sigmas = [(r[1], r[2]) for r in records if r[0] == "sigma"]
    arguments = []
    for name, seconds in sigmas:
        print("sigma_%s_fs = %.1f" % (name, seconds * 1e15))
        arguments += ["--sigma", "%.6e" % seconds]
    floor = pllbench.pllmeas("l1hz", "--n", N_FLOOR, "--fref", FREF, *arguments)
    for key in ("sigma_fs", "l1hz_dbc", "floor_predicted_dbc"):
        if key not in floor:
            pllbench.fail("pllmeas l1hz printed no %s" % key)
        print("%s = %.2f" % (key, floor[key]))


def print_blocks(notes):
    gain = notes["gain"]
    print("pfd_offset_ps = %.2f" % (gain["offset"] * 1e12))
    print("pfd_reset_ps = %.1f" % (gain["reset"] * 1e12))
    for code, slope, narrow, _, offset, _ in gain["detail"]:
        print("pump_gain_c%d_ua = %.3f" % (code, slope * 1e6))
        print("pump_gain_100ps_c%d_ua = %.3f" % (code, narrow * 1e6))
        print("pfd_offset_c%d_ps = %.2f" % (code, offset * 1e12))
    values = notes["filter"]
    print("filter_r_kohm = %.4f" % (values["r_ohm"] / 1e3))
    print("filter_c1_pf = %.2f" % (values["c1_f"] * 1e12))
    print("filter_c2_pf = %.4f" % (values["c2_f"] * 1e12))
    print("precharge_settle_us = %.3f" % (notes["precharge"]["settle_s"] * 1e6))
    print("regulator_settle_ns = %.2f" % (notes["regulator"]["settle_s"] * 1e9))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(pllbench.CORNERS))
    parser.add_argument("--loop-only", action="store_true",
                        help="the loop figures alone, without the jitter and noise decks")
    parser.add_argument("--workers", type=int, default=2, help="simulators at once in the characterisation")
    args = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    run = pllbench.signoff_run(os.path.join(pllbench.ROOT, "build", "runs", "model-" + args.corner),
                               args.corner)

    # taps, scan, the searched bands' curves, blocks and jitter decks
    plan = characterise.Search(run, corner, DIVIDES)
    records, notes = characterise.characterise(run, corner, bands=plan.bands, jitter=not args.loop_only,
                                               workers=args.workers,
                                               gain_vctrl=plan.gain_vctrl)
    path = os.path.join(run.folder, "char.txt")
    comments = [
        "written by benches/model.py, corner %s, run folder %s" % (corner, run.folder),
        "%s, other cells schematic with estimated wire loads" % pllbench.vco_source(run),
        "full ring curves of bands %s, the other bands at vmid from the scan"
        % " ".join(map(str, sorted(notes["curves"]))),
        "pump gain decks at gain_vctrl, the median over N = %d to %d of the lock points"
        % (DIVIDES[0], DIVIDES[-1])]

    # any further band that the loop figures need
    loop_figures, records = characterise.complete(run, records, notes, path, comments,
                                                  ["figures", path, "--loop-only"])
    if args.loop_only:
        print_blocks(notes)
        print("cpu_minutes = %.2f" % characterise.cpu_minutes())
        for name, value in loop_figures.items():
            print("%s = %.6g" % (name, value))
        return
    comments[2] = ("full ring curves of bands %s, the other bands at vmid from the scan"
                   % " ".join(map(str, sorted(notes["curves"]))))

    # noise on the bands with a curve
    curved = [record[1:] for record in records if record[0] == "ring" and record[1] in notes["curves"]]
    noise_records, notes["noise"] = noise.records(run, curved, FREF)
    records += noise_records
    comments.append("noise records are estimates from kick sensitivities and .noise, "
                    "since ngspice devices are silent in transient")
    characterise.write(path, records, comments)

    for n in DIVIDES:
        print("search_band_n%d = %d" % (n, plan.picks[n]))
        print("search_vlock_n%d_v = %.4f" % (n, plan.locks[n]))
    print("curve_bands = %d" % len(notes["curves"]))
    print("gain_vctrl_v = %.4f" % notes["gain_vctrl"])
    print_floor(records)
    print_blocks(notes)
    noise.print_figures(notes["noise"])
    print("cpu_minutes = %.2f" % characterise.cpu_minutes())

    pllbench.pllmodel("figures", path, expect=MODEL_FIGURES, echo=True)


if __name__ == "__main__":
    main()
