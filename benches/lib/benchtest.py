# ---------------------------------------------------------------------------
# benchtest.py    shared base of the bench library tests
# ---------------------------------------------------------------------------
import contextlib
import io
import os
import tempfile
import unittest

CASES = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                     "tests", "cases")


def case(name):
    """Text of a test input in tests/cases."""
    with open(os.path.join(CASES, name)) as f:
        return f.read()


class FailureExpected(unittest.TestCase):
    def assertFails(self, function, *args, **keywords):
        with self.assertRaises(SystemExit) as caught:
            function(*args, **keywords)
        self.assertNotEqual(caught.exception.code, 0)

    def write(self, text):
        """Temporary file holding text, removed after the test."""
        handle, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(handle, "w") as f:
            f.write(text)
        self.addCleanup(os.remove, path)
        return path

    def executable(self, script):
        """Temporary shell script standing in for a tool, removed after the test."""
        path = self.write("#!/bin/sh\n" + script)
        os.chmod(path, 0o755)
        return path


class QuietFailure(FailureExpected):
    """FailureExpected with the bench's error message kept off the test output."""

    def assertFails(self, function, *args, **keywords):
        with contextlib.redirect_stderr(io.StringIO()):
            super().assertFails(function, *args, **keywords)
