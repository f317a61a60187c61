# ---------------------------------------------------------------------------
# test_ci.py    CI script's verdict, pending list and ngspice slots
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
import unittest.mock

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, ".ci", "run")
PENDING_START = "# pending list"
SLOTS_START = "# ngspice slots"
VERDICT = '[ "$failed" -eq 0 ] || exit 1'
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllbench


def script_lines():
    with open(SCRIPT) as f:
        return f.read().splitlines()


def pending_block():
    lines = script_lines()
    start = lines.index(PENDING_START + ", whatever the verdict")
    return "\n".join(lines[start:lines.index(VERDICT)]) + "\n"


def slots_block():
    """From the slot folder to the last wait of the sign-off runs."""
    lines = script_lines()
    start = lines.index(SLOTS_START + ", one lock file a slot, shared with pllbench")
    return "\n".join(lines[start:lines.index(PENDING_START + ", whatever the verdict")]) + "\n"


class Order(unittest.TestCase):
    def test_pending_printed_before_the_verdict_exits(self):
        lines = script_lines()
        waits = [k for k, line in enumerate(lines) if line.strip().startswith('wait "${pids')]
        prints = [k for k, line in enumerate(lines) if "signoff/pending" in line and "grep" in line]
        exits = [k for k, line in enumerate(lines) if line.strip() == VERDICT]
        self.assertEqual((len(waits), len(prints), len(exits)), (1, 1, 1))
        self.assertLess(waits[0], prints[0])
        self.assertLess(prints[0], exits[0])

    def test_no_exit_between_sign_off_and_pending(self):
        lines = script_lines()
        first_run = next(k for k, line in enumerate(lines) if "signoff run" in line)
        start = lines.index(PENDING_START + ", whatever the verdict")
        exits = [line for line in lines[first_run:start] if re.search(r"(^|[;&|{])\s*exit\b", line)]
        self.assertEqual(exits, [])


class Pending(unittest.TestCase):
    def run_block(self, pending):
        with tempfile.TemporaryDirectory() as folder:
            os.mkdir(os.path.join(folder, "signoff"))
            if pending is not None:
                with open(os.path.join(folder, "signoff", "pending"), "w") as f:
                    f.write(pending)
            script = "set -euo pipefail\n" + pending_block() + "echo end\n"
            return subprocess.run(["bash", "-c", script], cwd=folder, capture_output=True, text=True)

    def test_rows_printed_without_comments(self):
        result = self.run_block("# list\n\npll:spec:jitter   above the limit at ss\n")
        self.assertEqual(result.returncode, 0)
        self.assertEqual(result.stdout.splitlines(), ["pending:", "pll:spec:jitter   above the limit at ss", "end"])

    def test_empty_list_passes(self):
        result = self.run_block("# list\n")
        self.assertEqual(result.returncode, 0)
        self.assertEqual(result.stdout.splitlines(), ["pending:", "end"])

    def test_missing_list_fails(self):
        result = self.run_block(None)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("end", result.stdout.splitlines())


# ---------------------------------------------------------------------------
# ngspice slots of the sign-off runs
# ---------------------------------------------------------------------------
# Each run reports its -j and the slots that a new lock cannot take, one
# run at a time. pll looks again once pll_vco has ended, to show that it
# holds none of them itself.
STAND_IN = """#!/bin/bash
name=$(basename "$2" .toml)
free() {
    local taken=""
    for ((k = 0; k < CORES; k++)); do
        flock -n "$TMPDIR/pll-ngspice-slots/slot-$k" true || taken+=" $k"
    done
    echo "taken:$taken"
}
if [ "$name" = pll ]; then
    while [ ! -e "$MARKS/pll_vco.seen" ]; do sleep 0.05; done
    echo "$name $3 $4 $(free)"
    while [ ! -e "$MARKS/pll_vco.done" ]; do sleep 0.05; done
    echo "after $(free)"
else
    echo "$name $3 $4 $(free)"
    touch "$MARKS/$name.seen"
    sleep 0.3
    touch "$MARKS/$name.done"
fi
"""


class Slots(unittest.TestCase):
    CORES = 4

    def setUp(self):
        self.base = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.base)
        for folder in ("bin", "signoff", "tmp", "marks"):
            os.mkdir(os.path.join(self.base, folder))
        for name in ("pll.toml", "pll_vco.toml", "pll.limits.toml", "pll_vco.limits.toml"):
            open(os.path.join(self.base, "signoff", name), "w").close()
        self.tool("signoff", STAND_IN)
        self.tool("nproc", "#!/bin/sh\necho %d\n" % self.CORES)

    def tool(self, name, script):
        path = os.path.join(self.base, "bin", name)
        with open(path, "w") as f:
            f.write(script)
        os.chmod(path, 0o755)

    def run_block(self, tmpdir=None):
        environment = dict(os.environ, PATH=os.path.join(self.base, "bin") + os.pathsep + os.environ["PATH"],
                           TMPDIR=tmpdir or os.path.join(self.base, "tmp"), CORES=str(self.CORES),
                           MARKS=os.path.join(self.base, "marks"))
        script = "set -euo pipefail\n" + slots_block() + "echo end\n"
        return subprocess.run(["bash", "-c", script], cwd=self.base, env=environment,
                              capture_output=True, text=True, timeout=60)

    def test_deck_configuration_holds_its_slots_while_it_runs(self):
        result = self.run_block()
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertIn("pll_vco -j 2 taken: 2 3", lines)
        self.assertIn("pll -j 64 taken: 2 3", lines)
        self.assertIn("after taken:", lines)
        self.assertEqual(lines[-1], "end")

    def test_same_folder_as_pllbench(self):
        result = self.run_block()
        self.assertEqual(result.returncode, 0, result.stderr)
        folder = os.path.join(self.base, "tmp", pllbench.SLOT_FOLDER)
        self.assertEqual(os.stat(folder).st_mode & 0o7777, 0o1777)
        with unittest.mock.patch.dict(os.environ, {"TMPDIR": os.path.join(self.base, "tmp")}):
            self.assertEqual(pllbench.slot_folder(), folder)

    def test_unwritable_folder_fails_before_any_run(self):
        result = self.run_block("/proc")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_tmpdir_fails_before_any_run(self):
        result = self.run_block(os.path.join(self.base, "missing"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_too_few_cores_fail_before_any_run(self):
        self.tool("nproc", "#!/bin/sh\necho 2\n")
        result = self.run_block()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("leave no ngspice slot", result.stderr)
        self.assertEqual(result.stdout, "")
