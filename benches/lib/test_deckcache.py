# ---------------------------------------------------------------------------
# test_deckcache.py    tests of the kept ngspice runs
# ---------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deckcache

ROOT = "/project/root"

CELLS = """* cells of a test
.subckt inner a b
r1 a b 1k
.ends
.subckt outer a b
x1 a b inner
.ends
.subckt spare a b
r1 a b 2k
.ends
"""

DECK = """* title
.include header.spice
.include cells.spice
v1 n1 0 1
xdut n1
+ 0 outer
.control
tran 1n 10n
meas tran t1 when v(n1)=0.5 rise=1 > /dev/null
wrdata out.txt v(n1)
.endc
.end
"""


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.put(".spiceinit", "set num_threads=1\n")
        self.put("header.spice", ".temp 27\n.param vdd=1.2\n")
        self.put("cells.spice", CELLS)

    def put(self, name, text):
        with open(os.path.join(self.folder, name), "w") as f:
            f.write(text)

    def key(self, deck=DECK):
        return deckcache.key(self.folder, deck, ROOT)


class Key(Folder):
    def test_comments_and_unused_cells_keep_the_key(self):
        first = self.key()
        self.put("cells.spice", "* other title\n" + CELLS.replace("r1 a b 2k", "r1 a b 3k"))
        self.assertEqual(self.key("* another title line\n" + DECK), first)

    def test_a_used_cell_down_the_hierarchy_changes_the_key(self):
        first = self.key()
        self.put("cells.spice", CELLS.replace("r1 a b 1k", "r1 a b 1.1k"))
        self.assertNotEqual(self.key(), first)

    def test_header_and_spiceinit_change_the_key(self):
        first = self.key()
        self.put("header.spice", ".temp -40\n.param vdd=1.2\n")
        second = self.key()
        self.put(".spiceinit", "set num_threads=2\n")
        self.assertEqual(len({first, second, self.key()}), 3)

    def test_deck_change_changes_the_key(self):
        self.assertNotEqual(self.key(), self.key(DECK.replace("v1 n1 0 1", "v1 n1 0 1.1")))

    def test_included_project_file_is_read(self):
        self.put("top.sp", ".subckt top a\nx1 a 0 inner\n.ends\n")
        deck = DECK.replace(".include cells.spice", ".include cells.spice\n.include top.sp")
        first = self.key(deck)
        self.put("top.sp", ".subckt top a\nx1 a 0 spare\n.ends\n")
        self.assertNotEqual(self.key(deck), first)

    def test_root_outside_an_include_is_not_kept(self):
        self.assertIsNone(self.key(DECK.replace("v1 n1 0 1", "v1 n1 0 pwl file=%s/x.txt" % ROOT)))

    def test_unclosed_subcircuit_is_not_kept(self):
        self.put("cells.spice", CELLS.replace(".ends\n", "", 1).replace(".ends\n", "", 1)
                 .replace(".ends\n", "", 1))
        self.assertIsNone(self.key())

    def test_netlist_that_includes_a_file_is_not_kept(self):
        self.put("cells.spice", ".include extra.sp\n" + CELLS)
        self.put("extra.sp", "* extra\n")
        self.assertIsNone(self.key())

    def test_missing_include_is_not_kept(self):
        self.assertIsNone(self.key(DECK.replace(".include cells.spice", ".include absent.sp")))


class Outputs(unittest.TestCase):
    def test_wrdata_and_write_names(self):
        deck = DECK.replace("wrdata out.txt v(n1)", "wrdata a.txt v(n1)\nwrite b.raw v(n1)")
        self.assertEqual(deckcache.outputs(deck), ["a.txt", "b.raw"])

    def test_named_by_a_variable_or_redirected_is_not_kept(self):
        self.assertIsNone(deckcache.outputs(DECK.replace("out.txt", "out_$k.txt")))
        self.assertIsNone(deckcache.outputs(DECK.replace("> /dev/null", "> m.txt")))
        self.assertIsNone(deckcache.outputs(DECK.replace(".endc", "shell ls\n.endc")))


class Cache(Folder):
    def setUp(self):
        Folder.setUp(self)
        self.cache = deckcache.Cache(os.path.join(self.folder, "cache"), ROOT)
        self.put("deck.sp", DECK)
        self.calls = 0

    def simulate(self, value):
        def run():
            self.calls += 1
            self.put("deck.log", "t1 = %s\n" % value)
            self.put("out.txt", "time v(n1)\n0 %s\n" % value)
        return run

    def read(self, name):
        return open(os.path.join(self.folder, name)).read()

    def test_second_run_restores_log_and_outputs(self):
        self.assertFalse(self.cache.run(self.folder, "deck.sp", "deck.log", self.simulate(1)))
        os.remove(os.path.join(self.folder, "out.txt"))
        self.put("deck.log", "")
        self.assertTrue(self.cache.run(self.folder, "deck.sp", "deck.log", self.simulate(2)))
        self.assertEqual(self.calls, 1)
        self.assertEqual(self.read("deck.log"), "t1 = 1\n")
        self.assertIn("0 1", self.read("out.txt"))

    def test_same_deck_under_another_name_takes_the_run_with_its_own_log(self):
        self.cache.run(self.folder, "deck.sp", "deck.log", self.simulate(1))
        self.put("other.sp", DECK)
        self.assertTrue(self.cache.run(self.folder, "other.sp", "other.log", self.simulate(2)))
        self.assertEqual(self.calls, 1)
        self.assertEqual(self.read("other.log"), "t1 = 1\n")

    def test_changed_deck_runs_again(self):
        self.cache.run(self.folder, "deck.sp", "deck.log", self.simulate(1))
        self.put("deck.sp", DECK.replace("v1 n1 0 1", "v1 n1 0 2"))
        self.assertFalse(self.cache.run(self.folder, "deck.sp", "deck.log", self.simulate(2)))
        self.assertEqual(self.calls, 2)
        self.assertEqual(self.read("deck.log"), "t1 = 2\n")

    def test_failed_run_is_not_kept(self):
        def failing():
            self.calls += 1
            raise SystemExit(1)
        with self.assertRaises(SystemExit):
            self.cache.run(self.folder, "deck.sp", "deck.log", failing)
        self.assertFalse(self.cache.run(self.folder, "deck.sp", "deck.log", self.simulate(3)))
        self.assertEqual(self.calls, 2)

    def test_missing_output_is_not_kept(self):
        self.put("out.txt", "a stale output of an earlier run\n")

        def no_output():
            self.calls += 1
            self.put("deck.log", "t1 = 4\n")
        self.cache.run(self.folder, "deck.sp", "deck.log", no_output)
        self.assertFalse(self.cache.run(self.folder, "deck.sp", "deck.log", self.simulate(5)))
        self.assertEqual(self.calls, 2)


if __name__ == "__main__":
    unittest.main()
