# ---------------------------------------------------------------------------
# benchtest.py    shared base of the bench library tests
# ---------------------------------------------------------------------------
import contextlib
import io
import os
import tempfile
import unittest

import opcheck
import pllbench

CASES = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                     "tests", "cases")


def case(name):
    """Text of a test input in tests/cases."""
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# ---------------------------------------------------------------------------
# Held nodes of the whole-PLL decks
# ---------------------------------------------------------------------------
# core gates of pll_bias alone at slow_cold, as bias_cores.sp prints them
CORE_FIGURES = dict(core_vbn_v=0.439147, core_vbn_pump_v=0.450367)

# the pull-ups of pll_div8's three stage outputs, the nets that its hold names
DIV8 = (".subckt pll_div8 vdd vss clk mon8\n"
        "XM7  o1 y1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u\n"
        "XM18 o2 y2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u\n"
        "XM29 o3 y3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u\n"
        ".ends pll_div8\n")


# ---------------------------------------------------------------------------
# Operating point figures and a stand-in for ngspice
# ---------------------------------------------------------------------------
# true point at tt, 27 C, vdd 1.14 V, vctrl 0.57 V
LIVE = pllbench.figures(case("opcheck_live_tt.txt"))


def bias_figures(tag="", control="vctrl", preset=0.57, **changed):
    """Figures of a live bias as a probe prints them, with some node voltages changed."""
    found = {}
    for name, value in LIVE.items():
        key = name[len("op_"):-len("_v")]
        if key == "vctrl":
            if not control:
                continue
            key, value = control, preset
        found[opcheck.Probe.figure(key, tag)] = changed.get(key, value)
    return found


class StandInRun:
    """A run folder whose ngspice prints set figures, one dict for every deck or one a deck name."""
    vdd = 1.14

    def __init__(self, folder, found, by_deck=False):
        self.folder, self.found, self.by_deck, self.decks = folder, found, by_deck, {}

    def deck(self, name, text):
        self.decks[name] = text
        return os.path.join(self.folder, name)

    def ngspice(self, name):
        return dict(self.found[name] if self.by_deck else self.found)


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

    def message(self, function, *args, **keywords):
        """The error that a call which must fail writes."""
        stderr = io.StringIO()
        with contextlib.redirect_stderr(stderr):
            FailureExpected.assertFails(self, function, *args, **keywords)
        return stderr.getvalue()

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
