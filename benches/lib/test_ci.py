# ---------------------------------------------------------------------------
# test_ci.py    order of the CI script's verdict and pending list
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, ".ci", "run")
PENDING_START = "# pending list"
VERDICT = '[ "$failed" -eq 0 ] || exit 1'


def script_lines():
    with open(SCRIPT) as f:
        return f.read().splitlines()


def pending_block():
    lines = script_lines()
    start = lines.index(PENDING_START + ", whatever the verdict")
    return "\n".join(lines[start:lines.index(VERDICT)]) + "\n"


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
