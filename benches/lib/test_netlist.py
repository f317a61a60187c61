# ---------------------------------------------------------------------------
# test_netlist.py    tests of the netlist reader
# ---------------------------------------------------------------------------
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist

CELLS = """* cells of a test
.subckt inner a b
r1 a b 1k
.ends
.subckt outer a b
x1 a
+ b inner
.ends
v1 n1 0 1
"""


class JoinedLines(unittest.TestCase):
    def test_continuation_joined_and_comments_dropped(self):
        lines = netlist.joined_lines("* note\nx1 a\n+ b cell\n\n  * indented note\nr1 a b 1k\n")
        self.assertEqual(lines, ["x1 a b cell", "r1 a b 1k"])


class Subcircuits(unittest.TestCase):
    def test_bodies_and_top_lines(self):
        bodies, top = netlist.subcircuits(CELLS)
        self.assertEqual(sorted(bodies), ["inner", "outer"])
        self.assertEqual(bodies["outer"], [".subckt outer a b", "x1 a b inner", ".ends"])
        self.assertEqual(top, ["v1 n1 0 1"])

    def test_unclosed_subcircuit_is_none(self):
        self.assertIsNone(netlist.subcircuits(".subckt inner a b\nr1 a b 1k\n"))

    def test_ends_without_subcircuit_is_none(self):
        self.assertIsNone(netlist.subcircuits("r1 a b 1k\n.ends\n"))


if __name__ == "__main__":
    unittest.main()
