# ---------------------------------------------------------------------------
# benchtest.py    shared base of the bench library tests
# ---------------------------------------------------------------------------
import os
import tempfile
import unittest


class FailureExpected(unittest.TestCase):
    def assertFails(self, function, *args):
        with self.assertRaises(SystemExit) as caught:
            function(*args)
        self.assertNotEqual(caught.exception.code, 0)

    def write(self, text):
        """Temporary file holding text, removed after the test."""
        handle, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(handle, "w") as f:
            f.write(text)
        self.addCleanup(os.remove, path)
        return path
