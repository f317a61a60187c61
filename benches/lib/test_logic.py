# ---------------------------------------------------------------------------
# test_logic.py    logic bench output and its characterisation
# ---------------------------------------------------------------------------
import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest
import unittest.mock

LIB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LIB)
sys.path.insert(0, os.path.dirname(LIB))
from benchtest import CASES, QuietFailure as Failing
import logic


def printing(*lines):
    return "cat <<'EOF'\n%s\nEOF\n" % "\n".join(lines)


# ---------------------------------------------------------------------------
# Logic bench
# ---------------------------------------------------------------------------
class LogicBench(Failing):
    def failures(self, *lines):
        with unittest.mock.patch.object(logic, "LOGIC_BENCH", self.executable(printing(*lines))), \
                contextlib.redirect_stdout(io.StringIO()):
            return logic.logic_failures(os.path.join(CASES, "char_tt.txt"))

    def test_counts_failed_checks(self):
        self.assertEqual(self.failures("check a pass", "check b fail late", "failures = 1"), 1)
        self.assertEqual(self.failures("check a pass", "check b pass", "failures = 0"), 0)

    def test_total_against_checks_fails(self):
        self.assertFails(self.failures, "check a pass", "check b fail", "failures = 0")
        self.assertFails(self.failures, "check a fail", "failures = 2")

    def test_garbled_lines_fail(self):
        self.assertFails(self.failures, "check a pass", "failures = none")
        self.assertFails(self.failures, "check a pass", "failures = 0", "checks = 1")
        self.assertFails(self.failures, "check a maybe", "failures = 0")

    def test_missing_total_fails(self):
        self.assertFails(self.failures, "check a pass")
        self.assertFails(self.failures)

    def test_missing_bench_fails(self):
        with unittest.mock.patch.object(logic, "LOGIC_BENCH", "/nonexistent/logic_bench"):
            self.assertFails(logic.logic_failures, os.path.join(CASES, "char_tt.txt"))

    def test_failed_exit_fails(self):
        with unittest.mock.patch.object(logic, "LOGIC_BENCH", self.executable("echo failures = 0\nexit 3\n")):
            self.assertFails(logic.logic_failures, os.path.join(CASES, "char_tt.txt"))


# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------
class Characterisation(Failing):
    def test_measured_file_is_used(self):
        self.assertEqual(os.path.basename(logic.CHARACTERISATION), "char_tt.txt")
        self.assertTrue(os.path.exists(logic.CHARACTERISATION))

    def test_missing_file_fails_with_no_synthetic_stand_in(self):
        self.assertTrue(os.path.exists(os.path.join(CASES, "char_synthetic.txt")))
        bench = self.executable(printing("check a pass", "failures = 0"))
        with unittest.mock.patch.object(logic, "CHARACTERISATION", "/nonexistent/char_tt.txt"), \
                unittest.mock.patch.object(logic, "LOGIC_BENCH", bench), \
                contextlib.redirect_stdout(io.StringIO()):
            self.assertFails(logic.main)


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------
class ResetTest(Failing):
    def unknown(self, *lines):
        with unittest.mock.patch.object(logic, "RESET_TEST", self.executable(printing(*lines))):
            return logic.unknown_outputs()

    def test_reads_the_count(self):
        self.assertEqual(self.unknown("unknown_outputs = 0"), 0)
        self.assertEqual(self.unknown("compiled", "unknown_outputs = 3"), 3)

    def test_garbled_count_fails(self):
        self.assertFails(self.unknown, "unknown_outputs = x")
        self.assertFails(self.unknown, "unknown_outputs = 0", "unknown_outputs = 2x")
        self.assertFails(self.unknown, "unknown_outputs =")

    def test_missing_or_repeated_count_fails(self):
        self.assertFails(self.unknown)
        self.assertFails(self.unknown, "unknown_outputs = 0", "unknown_outputs = 0")

    def test_missing_script_fails(self):
        with unittest.mock.patch.object(logic, "RESET_TEST", "/nonexistent/reset_test.sh"):
            self.assertFails(logic.unknown_outputs)


class ResetScript(unittest.TestCase):
    """The reset test script's reading of the testbench log."""

    def read_log(self, text):
        with open(logic.RESET_TEST) as f:
            script = f.read()
        block = script[script.index("# The figure counts"):]
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "reset.log"), "w") as f:
                f.write(text)
            return subprocess.run(["bash", "-c", 'build="%s"\n%s' % (folder, block)],
                                  capture_output=True, text=True)

    def test_count_passed_on(self):
        result = self.read_log("VCD info\nunknown_outputs = 0\n")
        self.assertEqual((result.returncode, result.stdout), (0, "unknown_outputs = 0\n"))

    def test_garbled_missing_or_repeated_count_fails(self):
        for text in ("unknown_outputs = x\n", "unknown_outputs = 0\nunknown_outputs = 0\n", "done\n", ""):
            self.assertNotEqual(self.read_log(text).returncode, 0, text)
