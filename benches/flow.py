#!/usr/bin/python3
# ---------------------------------------------------------------------------
# flow.py    ORFS flow of pll_ctrl, slack and route violations
# ---------------------------------------------------------------------------
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
DESIGN_PATH = os.path.join("ihp-sg13g2", "pll_ctrl", "base")
CORNERS = ("slow", "fast")
NUM_CORES = 2
TIMEOUT_S = 45 * 60

SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
NO_PATHS = re.compile(r"^No paths found\.?$")
DRC_TYPE = re.compile(r"^\s*violation type: \S")
DRC_DETAIL = re.compile(r"^\s*(srcs: |srcs:$|bbox = \()")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS_LOG = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")
ANTENNA_NET = re.compile(r"^Net: \S")
ANTENNA_DETAIL = re.compile(r"^\s+(Pin: |Layer: |Partial area ratio: |Cumulative area ratio: |Required ratio: )")
COMMENT = re.compile(r"^# ")


def fail(message):
    print("flow bench: %s" % message, file=sys.stderr)
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        fail("%s is missing" % path)
    with open(path) as f:
        return f.read()


# ---------------------------------------------------------------------------
# Report parsing
# ---------------------------------------------------------------------------
def worst_slack(text, name):
    """Least slack over the paths of one report_checks report."""
    slacks = []
    for line in text.splitlines():
        if COMMENT.match(line):
            continue
        match = SLACK_LINE.match(line)
        if match:
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                fail("%s: slack %s is marked %s" % (name, match.group(1), match.group(2)))
            slacks.append(value)
        elif "slack" in line:
            fail("%s: unparsed slack line %r" % (name, line))
        elif NO_PATHS.match(line.strip()):
            fail("%s: the report found no paths" % name)
    if not slacks:
        fail("%s: no slack in the report" % name)
    return min(slacks)


def counted_entries(report, log, name, entry, detail, count, what):
    """Entries of a report whose other lines are all details, checked against the log's last count."""
    entries = 0
    for line in report.splitlines():
        if COMMENT.match(line):
            continue
        if entry.match(line):
            entries += 1
        elif line.strip() and not detail.match(line):
            fail("%s: unparsed line %r" % (name, line))
    counts = count.findall(log)
    if not counts:
        fail("%s: the route log gives no %s count" % (name, what))
    if int(counts[-1]) != entries:
        fail("%s holds %d %s entries but the log's count is %s" % (name, entries, what, counts[-1]))
    return entries


def route_violations(report, log, name):
    """Markers of the detailed-route DRC report, which must agree with the router's last count."""
    return counted_entries(report, log, name, DRC_TYPE, DRC_DETAIL, ROUTE_COUNT, "violation")


def antenna_violations(report, log, name):
    """Nets of the antenna report, which must agree with the checker's own count in the log."""
    return counted_entries(report, log, name, ANTENNA_NET, ANTENNA_DETAIL, ANTENNA_NETS_LOG, "antenna")


# ---------------------------------------------------------------------------
# Flow run
# ---------------------------------------------------------------------------
def run_folder():
    if "SIGNOFF_DIR" in os.environ:
        return os.path.join(os.environ["SIGNOFF_DIR"], "flow")
    return os.path.join(ROOT, "build", "flow")


def run_flow(folder):
    if not os.path.isfile(os.path.join(FLOW_HOME, "Makefile")):
        fail("no ORFS Makefile in %s" % FLOW_HOME)
    if not os.path.isfile(CONFIG):
        fail("%s is missing" % CONFIG)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)

    # yosys-abc hangs under a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=FLOW_HOME)
    command = ["make", "-f", os.path.join(FLOW_HOME, "Makefile"), "DESIGN_CONFIG=" + CONFIG,
               "NUM_CORES=%d" % NUM_CORES]
    log_path = os.path.join(folder, "flow.log")
    start = time.time()
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            fail("the flow did not finish in %d s, see %s" % (TIMEOUT_S, log_path))
        except OSError as error:
            fail("make could not start: %s" % error)
    if result.returncode != 0:
        with open(log_path) as log:
            sys.stderr.writelines(log.readlines()[-20:])
        fail("the flow exited with status %d, see %s" % (result.returncode, log_path))
    return time.time() - start


def main():
    folder = run_folder()
    seconds = run_flow(folder)
    reports = os.path.join(folder, "reports", DESIGN_PATH)
    logs = os.path.join(folder, "logs", DESIGN_PATH)
    print("# run folder %s, flow %.0f s on %d cores" % (folder, seconds, NUM_CORES))

    setup, hold = [], []
    for corner in CORNERS:
        for check, found in (("setup", setup), ("hold", hold)):
            path = os.path.join(reports, "6_final_%s_%s.rpt" % (check, corner))
            found.append(worst_slack(read(path), path))
            print("# %s slack at %s %.4f ns" % (check, corner, found[-1]))

    route_log = read(os.path.join(logs, "5_2_route.log"))
    drc_path = os.path.join(reports, "5_route_drc.rpt")
    antenna_path = os.path.join(reports, "drt_antennas.log")
    drc = route_violations(read(drc_path), route_log, drc_path)
    antenna = antenna_violations(read(antenna_path), route_log, antenna_path)
    print("# route markers %d, antenna nets %d" % (drc, antenna))

    print("setup_slack_ns = %.4f" % min(setup))
    print("hold_slack_ns = %.4f" % min(hold))
    print("violations = %d" % (drc + antenna))
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print("cpu_minutes = %.2f" % (sum(u.ru_utime + u.ru_stime for u in usage) / 60))


if __name__ == "__main__":
    main()
