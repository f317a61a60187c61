#!/usr/bin/python3
# ---------------------------------------------------------------------------
# crossings.py    block benches at the crossing corners
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import loop
import pllbench

ROOT      = pllbench.ROOT
PYTHON    = sys.executable
RUNS      = os.path.join(ROOT, "build", "runs")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "pll_vco.spice")
SLOTS     = 2

# ---------------------------------------------------------------------------
# Crossing corners, built from the CI corners
# ---------------------------------------------------------------------------
SLOW = pllbench.CORNERS["ss"]
FAST = pllbench.CORNERS["ff"]

CROSSINGS = {
    "slow_cold":    dict(SLOW, temp=FAST["temp"]),
    "fast_hot_low": dict(FAST, temp=SLOW["temp"], vdd=SLOW["vdd"], vaux=SLOW["vaux"]),
    "ss_bcs":       dict(SLOW, rc=FAST["rc"]),
    "ff_wcs":       dict(FAST, rc=SLOW["rc"]),
}

# cheapest first, the supply bench last
BENCHES = [
    ("cal",       ["benches/block.py", "cal"]),
    ("deadzone",  ["benches/block.py", "deadzone"]),
    ("bias",      ["benches/block.py", "bias"]),
    ("pump_iv",   ["benches/block.py", "pump_iv"]),
    ("osc",       ["benches/osc.py"]),
    ("regulator", ["benches/block.py", "regulator"]),
    ("div_clamp", ["benches/block.py", "div_clamp"]),
    ("divider",   ["benches/block.py", "divider"]),
    ("supply",    ["benches/supply.py"]),
]


# ---------------------------------------------------------------------------
# Headers
# ---------------------------------------------------------------------------
def lib_sections(path):
    """Section names of a kit library file, lower case."""
    if not os.path.exists(path):
        pllbench.fail("the kit has no library %s" % path)
    with open(path) as f:
        return set(m.lower() for m in re.findall(r"^\s*\.lib\s+(\S+)\s*$", f.read(), re.M | re.I))


def crossing_header(name):
    """Corner header of a crossing, every .lib section checked against the kit."""
    if name not in CROSSINGS:
        pllbench.fail("no crossing %s (known: %s)" % (name, ", ".join(sorted(CROSSINGS))))
    text = pllbench.corner_header(name, CROSSINGS[name])
    calls = re.findall(r"^\.lib\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if not calls:
        pllbench.fail("the header of %s calls no library" % name)
    for path, section in calls:
        if section.lower() not in lib_sections(path):
            pllbench.fail("%s has no section %s" % (path, section))
    return text


def cells_netlist(extracted):
    """Every leaf cell once, pll_vco from its extracted netlist."""
    if not os.path.exists(extracted):
        pllbench.fail("%s is missing: run signoff extract signoff/pll_vco.toml pll_vco" % extracted)
    with open(extracted) as f:
        if "pll_vco" not in loop.subckt_names(f.read()):
            pllbench.fail("%s holds no pll_vco" % extracted)
    return loop.build_cells([extracted], set())


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def prepare(name, extracted):
    """Crossing folder with its header and cells; returns the two paths."""
    folder = os.path.join(RUNS, "crossings-" + name)
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.source.spice")
    with open(header, "w") as f:
        f.write(crossing_header(name))
    with open(netlist, "w") as f:
        f.write(cells_netlist(extracted))
    return folder, header, netlist


def run_bench(crossing, folder, header, netlist, bench, command):
    """One bench in its own folder; returns exit code and CPU minutes."""
    run_folder = os.path.join(folder, bench)
    os.makedirs(run_folder, exist_ok=True)

    # An earlier run's status must not stand for a run that is cut short.
    status_path = os.path.join(run_folder, "status.txt")
    if os.path.exists(status_path):
        os.remove(status_path)

    env = dict(os.environ, SIGNOFF_DIR=run_folder, SIGNOFF_HEADER=header,
               SIGNOFF_NETLIST=netlist, SIGNOFF_CORNER=crossing)
    with open(os.path.join(run_folder, "figures.txt"), "w") as out, \
         open(os.path.join(run_folder, "stderr.txt"), "w") as err:
        process = subprocess.Popen(["nice", PYTHON] + command, cwd=ROOT, env=env,
                                   stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    with open(status_path, "w") as f:
        f.write("exit = %d\ncpu_minutes = %.2f\n" % (process.returncode, minutes))
    return process.returncode, minutes


def run_all(crossings, benches, extracted):
    prepared = {name: prepare(name, extracted) for name in crossings}
    jobs = [(name, bench, command) for bench, command in BENCHES if bench in benches
            for name in crossings]
    with concurrent.futures.ThreadPoolExecutor(max_workers=SLOTS) as pool:
        futures = {pool.submit(run_bench, name, *prepared[name], bench, command): (name, bench)
                   for name, bench, command in jobs}
        for future in concurrent.futures.as_completed(futures):
            name, bench = futures[future]
            code, minutes = future.result()
            print("%-12s %-10s exit %d, %.2f CPU minutes" % (name, bench, code, minutes), flush=True)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# The figures that the crossing notes read against the specification and the
# plan. The script judges none of them.
FIGURES = {
    "cal":       ["select_error_mv", "clamp_headroom_mv", "select_settle_ns"],
    "deadzone":  ["deadzone_gain_ratio", "reset_margin_ps"],
    "bias":      ["startup_pd_us"],
    "pump_iv":   ["icp_var_max_pct", "icp_mismatch_max_pct"],
    "osc":       ["cover_low_mhz", "cover_high_mhz", "overlap_pct"],
    "regulator": ["ea_bw_mhz", "ea_ugf_min_mhz", "ea_pm_deg", "gate_spare_v"],
    "div_clamp": ["clamp_errors"],
    "divider":   ["divider_errors"],
    "supply":    ["jitter_pp_ps", "band", "code", "vlock_v", "kvco_ghz_v", "f_mhz"],
}


# select code of pll_cal against the tap it must put on vset
CAL_SOURCES = {"001": "vacc_lo", "010": "vmid", "011": "vacc_hi", "100": "vtrim_lo",
               "101": "vtrim_hi", "110": "vmid", "111": "vmid"}
CAL_SETTLING = ["settle_ctl_lo_ns", "settle_lo_hi_ns", "settle_trim_ns", "settle_mid_ctl_ns"]


def derived(bench, found):
    """Figures formed from printed ones; those that lack an input are left out."""
    found = dict(found)
    if bench == "deadzone" and "reset_pulse_ps" in found and "pump_switch_ps" in found:
        found["reset_margin_ps"] = found["reset_pulse_ps"] - found["pump_switch_ps"]
    if bench == "regulator":
        crossovers = [value for key, value in found.items() if re.match(r"ea_ugf_mhz_b\d+$", key)]
        if crossovers:
            found["ea_ugf_min_mhz"] = min(crossovers)
    if bench == "cal":
        pairs = [("vset_" + code, tap) for code, tap in sorted(CAL_SOURCES.items())]
        if all(a in found and b in found for a, b in pairs):
            found["select_error_mv"] = max(abs(found[a] - found[b]) for a, b in pairs) * 1e3
        if "vclamp_ref" in found and "vacc_hi" in found:
            found["clamp_headroom_mv"] = (found["vclamp_ref"] - found["vacc_hi"]) * 1e3
        if all(name in found for name in CAL_SETTLING):
            found["select_settle_ns"] = max(found[name] for name in CAL_SETTLING)
    return found


def read_status(path):
    """Exit code and CPU minutes of a finished run, or None when it has not run."""
    if not os.path.exists(path):
        return None
    with open(path) as f:
        found = pllbench.figures(f.read())
    if "exit" not in found or "cpu_minutes" not in found:
        pllbench.fail("%s is garbled" % path)
    return int(found["exit"]), found["cpu_minutes"]


def report(crossings, benches, runs=RUNS):
    """The figures of every run at every crossing, or why a run gave none.

    Returns the lines and the number of runs that failed, did not run or
    left out a figure.
    """
    lines, total, faults = [], 0.0, 0
    for name in crossings:
        folder = os.path.join(runs, "crossings-" + name)
        for bench, _ in BENCHES:
            if bench not in benches:
                continue
            run_folder = os.path.join(folder, bench)
            status = read_status(os.path.join(run_folder, "status.txt"))
            if status is None:
                lines.append("%-12s %-10s not run" % (name, bench))
                faults += 1
                continue
            code, minutes = status
            total += minutes
            if code != 0:
                lines.append("%-12s %-10s failed, exit %d (%.2f CPU minutes)" % (name, bench, code, minutes))
                faults += 1
                continue
            with open(os.path.join(run_folder, "figures.txt")) as f:
                found = derived(bench, pllbench.figures(f.read()))
            lines.append("%-12s %-10s ran, %.2f CPU minutes" % (name, bench, minutes))
            missing = [figure for figure in FIGURES[bench] if figure not in found]
            faults += bool(missing)
            for figure in FIGURES[bench]:
                shown = "no figure" if figure in missing else "%.6g" % found[figure]
                lines.append("    %-22s %s" % (figure, shown))
    lines.append("cpu_minutes = %.2f" % total)
    return lines, faults


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--crossings", default=",".join(CROSSINGS))
    parser.add_argument("--benches", default=",".join(b for b, _ in BENCHES))
    parser.add_argument("--extracted", default=EXTRACTED, help="pll_vco from signoff extract")
    parser.add_argument("--report", action="store_true", help="read the runs made so far, run nothing")
    args = parser.parse_args()
    crossings = args.crossings.split(",")
    benches = args.benches.split(",")
    for name in crossings:
        if name not in CROSSINGS:
            pllbench.fail("no crossing %s (known: %s)" % (name, ", ".join(sorted(CROSSINGS))))
    unknown = set(benches) - set(b for b, _ in BENCHES)
    if unknown:
        pllbench.fail("no crossing bench %s" % ", ".join(sorted(unknown)))

    if not args.report:
        run_all(crossings, benches, args.extracted)
    lines, faults = report(crossings, benches)
    with open(os.path.join(RUNS, "crossings-report.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    if faults:
        pllbench.fail("%d runs at the crossings failed, did not run or left out a figure" % faults)


if __name__ == "__main__":
    main()
