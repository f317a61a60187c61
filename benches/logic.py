#!/usr/bin/python3
# ---------------------------------------------------------------------------
# logic.py    logic bench and Icarus reset test of pll_ctrl
# ---------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOGIC_BENCH = os.path.join(ROOT, "build", "bin", "logic_bench")
RESET_TEST = os.path.join(ROOT, "tests", "logic", "reset_test.sh")
CHARACTERISATION = os.path.join(ROOT, "tests", "cases", "char_tt.txt")
TIMEOUT_S = 600

CHECK_LINE = re.compile(r"^check (\S+) (pass|fail)( .*)?$")
FAILURES_LINE = re.compile(r"^failures = (\d+)$")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)$")


def fail(message):
    print("logic bench: %s" % message, file=sys.stderr)
    sys.exit(1)


def run(command, env=None):
    try:
        result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail("%s did not finish in %d s" % (command[0], TIMEOUT_S))
    except OSError as error:
        fail("%s could not start: %s" % (command[0], error))
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        fail("%s exited with status %d" % (command[0], result.returncode))
    return result.stdout.splitlines()


def logic_failures(characterisation):
    """Named checks of the bench, which must agree with its own total."""
    if not os.path.exists(LOGIC_BENCH):
        fail("%s is missing, build it with make build" % LOGIC_BENCH)
    checks, failed, total = 0, 0, None
    for line in run([LOGIC_BENCH, characterisation]):
        match = CHECK_LINE.match(line)
        if match:
            print(line)
            checks += 1
            failed += match.group(2) == "fail"
            continue
        match = FAILURES_LINE.match(line)
        if match:
            total = int(match.group(1))
            continue
        fail("unparsed line from the logic bench: %r" % line)
    if total is None:
        fail("the logic bench printed no failures line")
    if checks == 0 or total != failed:
        fail("the logic bench ran %d checks with %d failed but reports %d" % (checks, failed, total))
    return total


def unknown_outputs():
    env = dict(os.environ)
    if "SIGNOFF_DIR" in env:
        env["RESET_BUILD"] = os.path.join(env["SIGNOFF_DIR"], "reset-test")
    counts = []
    for line in run(["bash", RESET_TEST], env):
        if line.split("=")[0].strip() != "unknown_outputs":
            continue
        match = UNKNOWN_LINE.match(line)
        if not match:
            fail("unparsed line from the reset test: %r" % line)
        counts.append(int(match.group(1)))
    if len(counts) != 1:
        fail("the reset test printed %d unknown_outputs lines" % len(counts))
    return counts[0]


def main():
    if not os.path.exists(CHARACTERISATION):
        fail("the measured characterisation %s is missing" % CHARACTERISATION)
    print("# characterisation %s" % os.path.relpath(CHARACTERISATION, ROOT))

    failures = logic_failures(CHARACTERISATION)
    unknown = unknown_outputs()
    print("failures = %d" % failures)
    print("unknown_outputs = %d" % unknown)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print("cpu_minutes = %.2f" % (sum(u.ru_utime + u.ru_stime for u in usage) / 60))


if __name__ == "__main__":
    main()
