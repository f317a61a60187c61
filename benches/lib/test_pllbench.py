# ---------------------------------------------------------------------------
# test_pllbench.py    figure lines, tool calls and ngspice slots
# ---------------------------------------------------------------------------
import contextlib
import errno
import io
import os
import shutil
import subprocess
import sys
import tempfile
import threading
import time
import unittest.mock

LIB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LIB)
from benchtest import QuietFailure as Failing
import pllbench

MEAS_LOG = """
Circuit: ring band 3

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tperiod             =  1.614040e-09 targ=  1.711550e-08 trig=  1.550146e-08
ring_mhz = 619.58
xbias.vbp = 0.7342
No. of Data Rows : 1203
Total analysis time (seconds) = 0.052
Stack = 0 bytes.
"""


# ---------------------------------------------------------------------------
# Figure lines
# ---------------------------------------------------------------------------
class Figures(Failing):
    def test_ngspice_log(self):
        found = pllbench.figures(MEAS_LOG)
        self.assertAlmostEqual(found["tperiod"], 1.61404e-9)
        self.assertAlmostEqual(found["ring_mhz"], 619.58)
        self.assertAlmostEqual(found["xbias.vbp"], 0.7342)
        self.assertNotIn("TEMP", found)
        self.assertNotIn("targ", found)

    def test_pairs_keep_order_and_repeats(self):
        text = "edge = 2e-9\nedge = 1e-9\ncount = 2\n"
        self.assertEqual(pllbench.figure_pairs(text), [("edge", 2e-9), ("edge", 1e-9), ("count", 2.0)])
        self.assertEqual(pllbench.figures(text)["edge"], 1e-9)

    def test_signs_and_exponents(self):
        found = pllbench.figures("a = -1.5e-3\nb = +.25\nc = 7\nd = 3.E+2\n")
        self.assertEqual((found["a"], found["b"], found["c"], found["d"]), (-1.5e-3, 0.25, 7.0, 300.0))

    def test_other_lines_are_not_figures(self):
        self.assertEqual(pllbench.figures("# a = b\n.param vdd = 1.2\nif x == 1\nv(out) = 0.6\n"), {})

    def test_garbled_lines_fail(self):
        for line in ("bw_min_mhz = nan", "bw_min_mhz = inf", "bw_min_mhz = -inf", "tperiod = failed",
                     "bw_min_mhz =", "bw_min_mhz = 1.9.3", "bw_min_mhz = 1.9x", "bw_min_mhz = $&bw",
                     "xbias.vbp = e"):
            self.assertFails(pllbench.figures, "ring_mhz = 619.58\n%s\n" % line)
            self.assertFails(pllbench.figure_pairs, "%s\nring_mhz = 619.58\n" % line)


# ---------------------------------------------------------------------------
# Tool and model calls
# ---------------------------------------------------------------------------
class Tools(Failing):
    def tool(self, script):
        return unittest.mock.patch.object(pllbench, "PLLMODEL", self.executable(script))

    def test_figures_and_arguments(self):
        with self.tool('echo "band = 5"\necho "code = 3"\necho "args = $#"\n'):
            found = pllbench.pllmodel("calibrate", "char.txt", "--n", 14, expect=("band", "code"))
        self.assertEqual(found, {"band": 5.0, "code": 3.0, "args": 4.0})

    def test_missing_figure_fails(self):
        with self.tool('echo "band = 5"\n'):
            self.assertFails(pllbench.pllmodel, "calibrate", expect=("band", "code"))

    def test_failed_exit_fails(self):
        with self.tool('echo "band = 5"\necho "code = 3"\necho "no lock" >&2\nexit 1\n'):
            self.assertFails(pllbench.pllmodel, "calibrate", expect=("band",))

    def test_garbled_line_fails(self):
        with self.tool('echo "band = 5"\necho "code = nan"\n'):
            self.assertFails(pllbench.pllmodel, "calibrate", expect=("band",))

    def test_missing_tool_fails(self):
        with unittest.mock.patch.object(pllbench, "PLLMODEL", "/nonexistent/pllmodel"):
            self.assertFails(pllbench.pllmodel, "figures", "char.txt")
        with unittest.mock.patch.object(pllbench, "PLLMEAS", "/nonexistent/pllmeas"):
            self.assertFails(pllbench.pllmeas, "freq", "wave.txt", "v(clk_out)")

    def test_pllmeas_takes_the_same_checks(self):
        with unittest.mock.patch.object(pllbench, "PLLMEAS", self.executable('echo "freq_hz = 7e8"\n')):
            self.assertEqual(pllbench.pllmeas("freq", expect=("freq_hz",)), {"freq_hz": 7e8})
            self.assertFails(pllbench.pllmeas, "freq", expect=("period_s",))

    def test_line_that_is_no_figure_fails(self):
        with self.tool('echo "band = 5"\necho "code 3"\n'):
            self.assertFails(pllbench.pllmodel, "calibrate")
        with self.tool('echo "band = 5"\necho\n'):
            self.assertEqual(pllbench.pllmodel("calibrate"), {"band": 5.0})
        self.assertEqual(pllbench.figures("band = 5\ncode 3\n"), {"band": 5.0})
        self.assertFails(pllbench.figure_pairs, "band = 5\ncode 3\n", "case", True)

    def test_echo_prints_the_output_as_given(self):
        printed = io.StringIO()
        with self.tool('echo "bw_min_mhz = 1.98600"\necho "pm_min_deg = 67.7"\n'), \
                contextlib.redirect_stdout(printed):
            found = pllbench.pllmodel("figures", "char.txt", expect=("bw_min_mhz",), echo=True)
        self.assertEqual(printed.getvalue(), "bw_min_mhz = 1.98600\npm_min_deg = 67.7\n")
        self.assertEqual(found["pm_min_deg"], 67.7)

    def test_nothing_echoed_on_a_missing_figure(self):
        printed = io.StringIO()
        with self.tool('echo "pm_min_deg = 67.7"\n'), contextlib.redirect_stdout(printed):
            self.assertFails(pllbench.pllmodel, "figures", expect=("bw_min_mhz",), echo=True)
        self.assertEqual(printed.getvalue(), "")

    def test_pairs_keep_every_edge(self):
        script = 'echo "edge = 1.5e-9"\necho "edge = 2.5e-9"\necho "edge = 3.5e-9"\n'
        with unittest.mock.patch.object(pllbench, "PLLMEAS", self.executable(script)):
            edges = [t for name, t in pllbench.pllmeas_pairs("edges", "wave.txt", "v(div)") if name == "edge"]
        self.assertEqual(edges, [1.5e-9, 2.5e-9, 3.5e-9])


# ---------------------------------------------------------------------------
# Source of pll_vco
# ---------------------------------------------------------------------------
class VcoSource(Failing):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def cells(self, text):
        with open(os.path.join(self.folder, "cells.spice"), "w") as f:
            f.write(text)
        return pllbench.vco_source(unittest.mock.Mock(folder=self.folder))

    def test_extracted_and_schematic(self):
        extracted = "* pll_vco, extracted by Magic\n.subckt pll_vco vaux vdd vss\n.ends pll_vco\n"
        schematic = "* pll_vco.sp    pass device and ring\n.subckt pll_vco vaux vdd vss\n.ends pll_vco\n"
        self.assertEqual(self.cells(extracted), "pll_vco extracted from its layout")
        self.assertEqual(self.cells(schematic), "pll_vco schematic")

    def test_missing_cell_or_unknown_source_fails(self):
        self.assertFails(self.cells, "* pll_vco, extracted by Magic\n.subckt pll_ea vaux vss\n.ends\n")
        self.assertFails(self.cells, "* pll_vco\n.subckt pll_vco vaux vdd vss\n.ends pll_vco\n")
        self.assertFails(self.cells, "* pll_vco.sp    ring\n* pll_vco, extracted by Magic\n"
                                     ".subckt pll_vco vaux vdd vss\n.ends pll_vco\n")


class NgspiceSlots(unittest.TestCase):
    def test_runs_wait_for_a_slot(self):
        busy, most, lock = [0], [0], threading.Lock()

        def fake(self, deck_name, timeout=None):
            with lock:
                busy[0] += 1
                most[0] = max(most[0], busy[0])
            time.sleep(0.02)
            with lock:
                busy[0] -= 1
            return {"deck": deck_name}

        with unittest.mock.patch.object(pllbench.Run, "ngspice", fake):
            pllbench.limit_ngspice(2)
            threads = [threading.Thread(target=pllbench.Run.ngspice, args=(None, "d%d.sp" % k))
                       for k in range(6)]
            for thread in threads:
                thread.start()
            for thread in threads:
                thread.join()
            self.assertEqual(most[0], 2)
            self.assertEqual(pllbench.Run.ngspice(None, "x.sp"), {"deck": "x.sp"})


# ---------------------------------------------------------------------------
# Machine-wide ngspice slots
# ---------------------------------------------------------------------------
STAND_IN = """#!/bin/sh
echo "$2" >> "%(marks)s/order"
touch "%(marks)s/run-$$"
ls "%(marks)s" | grep -c '^run-' >> "%(counts)s"
sleep 0.2
rm "%(marks)s/run-$$"
echo "ring_mhz = 619.58"
"""

PROCESS = """
import sys, threading, types
sys.path.insert(0, %(lib)r)
import pllbench
found = []
run = types.SimpleNamespace(folder=%(folder)r)
threads = [threading.Thread(target=lambda k=k: found.append(pllbench.Run.ngspice(run, "p%(index)d_%%d.sp" %% k)))
           for k in range(4)]
for thread in threads:
    thread.start()
for thread in threads:
    thread.join()
print(sorted(set(f["ring_mhz"] for f in found)), len(found))
"""


class SlotBench(Failing):
    SLOTS = 3

    def setUp(self):
        self.base = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.base)
        self.bin = os.path.join(self.base, "bin")
        self.marks = os.path.join(self.base, "marks")
        self.counts = os.path.join(self.base, "counts")
        self.folder = os.path.join(self.base, "run")
        self.tmp = os.path.join(self.base, "tmp")
        for folder in (self.bin, self.marks, self.folder, self.tmp):
            os.mkdir(folder)
        self.tool("ngspice", STAND_IN % {"marks": self.marks, "counts": self.counts})
        self.tool("nproc", "#!/bin/sh\necho %d\n" % self.SLOTS)
        environment = {"PATH": self.bin + os.pathsep + os.environ["PATH"], "TMPDIR": self.tmp}
        patch = unittest.mock.patch.dict(os.environ, environment)
        patch.start()
        self.addCleanup(patch.stop)

    def tool(self, name, script):
        path = os.path.join(self.bin, name)
        with open(path, "w") as f:
            f.write(script)
        os.chmod(path, 0o755)

    def run_decks(self, names):
        run = unittest.mock.Mock(folder=self.folder)
        found = {}
        threads = [threading.Thread(target=lambda name=name: found.update({name: pllbench.Run.ngspice(run, name)}))
                   for name in names]
        for thread in threads:
            thread.start()
        return threads, found

    def most_at_once(self):
        with open(self.counts) as f:
            return max(int(line) for line in f)



class MachineSlots(SlotBench):

    # count
    def test_count_read_from_nproc(self):
        self.assertEqual(pllbench.slot_count(), 3)
        self.tool("nproc", "#!/bin/sh\necho 12\n")
        self.assertEqual(pllbench.slot_count(), 12)

    def test_count_ignores_the_openmp_limit(self):
        self.tool("nproc", '#!/bin/sh\necho "${OMP_NUM_THREADS:-12}"\n')
        with unittest.mock.patch.dict(os.environ, {"OMP_NUM_THREADS": "1", "OMP_THREAD_LIMIT": "1"}):
            self.assertEqual(pllbench.slot_count(), 12)

    def test_garbled_or_missing_nproc_fails(self):
        for script in ("echo eight", "echo 0", "echo", "echo 4; exit 1", "echo -3"):
            self.tool("nproc", "#!/bin/sh\n%s\n" % script)
            self.assertFails(pllbench.slot_count)
        with unittest.mock.patch.dict(os.environ, {"PATH": self.marks}):
            self.assertFails(pllbench.slot_count)

    # concurrency
    def test_threads_never_exceed_the_slots(self):
        threads, found = self.run_decks(["d%d.sp" % k for k in range(12)])
        for thread in threads:
            thread.join()
        self.assertEqual(len(found), 12)
        self.assertEqual({f["ring_mhz"] for f in found.values()}, {619.58})
        self.assertEqual(self.most_at_once(), self.SLOTS)

    def test_processes_never_exceed_the_slots(self):
        processes = [subprocess.Popen([sys.executable, "-c", PROCESS % {"lib": LIB, "folder": self.folder,
                                                                        "index": k}],
                                      stdout=subprocess.PIPE, text=True)
                     for k in range(3)]
        threads, found = self.run_decks(["t%d.sp" % k for k in range(4)])
        outputs = [process.communicate()[0] for process in processes]
        for thread in threads:
            thread.join()
        self.assertEqual([process.returncode for process in processes], [0, 0, 0])
        self.assertEqual(outputs, ["[619.58] 4\n"] * 3)
        self.assertEqual(len(found), 4)
        self.assertEqual(self.most_at_once(), self.SLOTS)

    def test_in_process_limit_still_applies(self):
        plain = pllbench.Run.ngspice
        self.addCleanup(setattr, pllbench.Run, "ngspice", plain)
        pllbench.limit_ngspice(2)
        threads, found = self.run_decks(["d%d.sp" % k for k in range(6)])
        for thread in threads:
            thread.join()
        self.assertEqual(len(found), 6)
        self.assertEqual(self.most_at_once(), 2)

    def test_waiting_run_does_not_fail(self):
        folder = pllbench.slot_folder()
        held = [pllbench.try_slot(os.path.join(folder, "slot-%d" % k)) for k in range(self.SLOTS)]
        self.assertNotIn(None, held)
        threads, found = self.run_decks(["late.sp"])
        time.sleep(0.6)
        self.assertTrue(threads[0].is_alive())
        self.assertFalse(os.path.exists(self.counts))
        os.close(held.pop())
        threads[0].join(10)
        self.assertFalse(threads[0].is_alive())
        self.assertEqual(found, {"late.sp": {"ring_mhz": 619.58}})
        self.assertEqual(self.most_at_once(), 1)
        for handle in held:
            os.close(handle)

    def test_slot_taken_by_another_is_skipped(self):
        path = os.path.join(pllbench.slot_folder(), "slot-0")
        handle = pllbench.try_slot(path)
        self.addCleanup(os.close, handle)
        self.assertIsNone(pllbench.try_slot(path))
        other = pllbench.try_slot(os.path.join(pllbench.slot_folder(), "slot-1"))
        self.assertIsNotNone(other)
        os.close(other)

    # folder and lock failures
    def test_missing_tmpdir_fails(self):
        with unittest.mock.patch.dict(os.environ, {"TMPDIR": os.path.join(self.base, "missing")}):
            self.assertFails(pllbench.slot_folder)
            self.assertFails(pllbench.Run.ngspice, unittest.mock.Mock(folder=self.folder), "d.sp")
        self.assertFalse(os.path.exists(self.counts))

    def test_unwritable_folder_fails(self):
        # /proc refuses a new folder even to root, which file modes do not
        with unittest.mock.patch.dict(os.environ, {"TMPDIR": "/proc"}):
            self.assertFails(pllbench.slot_folder)
            self.assertFails(pllbench.Run.ngspice, unittest.mock.Mock(folder=self.folder), "d.sp")
        self.assertFalse(os.path.exists(self.counts))

    def test_folder_that_is_a_file_fails(self):
        with open(os.path.join(self.tmp, pllbench.SLOT_FOLDER), "w") as f:
            f.write("")
        self.assertFails(pllbench.slot_folder)

    def test_slot_that_cannot_be_opened_fails(self):
        os.symlink("/proc/no-such-slot", os.path.join(pllbench.slot_folder(), "slot-0"))
        self.assertFails(pllbench.Run.ngspice, unittest.mock.Mock(folder=self.folder), "d.sp")
        self.assertFalse(os.path.exists(self.counts))

    def test_lock_error_fails(self):
        error = OSError(errno.ENOLCK, "No locks available")
        with unittest.mock.patch.object(pllbench.fcntl, "flock", side_effect=error):
            self.assertFails(pllbench.Run.ngspice, unittest.mock.Mock(folder=self.folder), "d.sp")
        self.assertFalse(os.path.exists(self.counts))

    def test_folder_is_under_tmpdir(self):
        self.assertEqual(pllbench.slot_folder(), os.path.join(self.tmp, pllbench.SLOT_FOLDER))
        self.assertTrue(os.path.isdir(os.path.join(self.tmp, pllbench.SLOT_FOLDER)))


# ---------------------------------------------------------------------------
# Priority among waiting runs
# ---------------------------------------------------------------------------
HIGH = """
import sys, types
sys.path.insert(0, %(lib)r)
import pllbench
print(pllbench.Run.ngspice(types.SimpleNamespace(folder=%(folder)r), "high.sp")["ring_mhz"])
"""


class SlotPriority(SlotBench):

    def hold_every_slot(self):
        folder = pllbench.slot_folder()
        held = [pllbench.try_slot(os.path.join(folder, "slot-%d" % k)) for k in range(self.SLOTS)]
        self.assertNotIn(None, held)
        return held

    def order(self):
        with open(os.path.join(self.marks, "order")) as f:
            return f.read().split()

    # level
    def test_level_read_from_the_environment(self):
        self.assertEqual(pllbench.slot_priority(), 0)
        for text, level in (("0", 0), ("2", 2), ("9", 9)):
            with unittest.mock.patch.dict(os.environ, {pllbench.SLOT_PRIORITY: text}):
                self.assertEqual(pllbench.slot_priority(), level)

    def test_garbled_level_fails(self):
        for text in ("", "x", "10", "-1", "2.0", " 2"):
            with unittest.mock.patch.dict(os.environ, {pllbench.SLOT_PRIORITY: text}):
                self.assertFails(pllbench.slot_priority)
                self.assertFails(pllbench.Run.ngspice, unittest.mock.Mock(folder=self.folder), "d.sp")
        self.assertFalse(os.path.exists(self.counts))

    # waiters
    def test_higher_waiter_holds_back_a_lower_run(self):
        folder = pllbench.slot_folder()
        waiter = pllbench.announce(folder, 2)
        with unittest.mock.patch.dict(os.environ, {pllbench.SLOT_PRIORITY: "1"}):
            threads, found = self.run_decks(["low.sp"])
            time.sleep(0.6)
            self.assertTrue(threads[0].is_alive())
            self.assertFalse(os.path.exists(self.counts))
            pllbench.withdraw(waiter)
            threads[0].join(10)
        self.assertFalse(threads[0].is_alive())
        self.assertEqual(found, {"low.sp": {"ring_mhz": 619.58}})

    def test_equal_or_lower_waiter_does_not(self):
        folder = pllbench.slot_folder()
        for level in (1, 0):
            waiter = pllbench.announce(folder, level)
            self.addCleanup(pllbench.withdraw, waiter)
        with unittest.mock.patch.dict(os.environ, {pllbench.SLOT_PRIORITY: "1"}):
            threads, found = self.run_decks(["same.sp"])
            threads[0].join(10)
        self.assertFalse(threads[0].is_alive())
        self.assertEqual(found, {"same.sp": {"ring_mhz": 619.58}})

    def test_dead_waiter_is_ignored_and_removed(self):
        folder = pllbench.slot_folder()
        stale = os.path.join(folder, "wait-5-1-1-1")
        open(stale, "w").close()
        self.assertFalse(pllbench.higher_waiting(folder, 0))
        self.assertFalse(os.path.exists(stale))

    def test_live_waiter_is_seen_only_from_below(self):
        folder = pllbench.slot_folder()
        waiter = pllbench.announce(folder, 3)
        self.addCleanup(pllbench.withdraw, waiter)
        self.assertTrue(pllbench.higher_waiting(folder, 2))
        self.assertTrue(pllbench.higher_waiting(folder, 0))
        self.assertFalse(pllbench.higher_waiting(folder, 3))
        self.assertFalse(pllbench.higher_waiting(folder, 4))
        self.assertTrue(os.path.exists(waiter[1]))

    def test_withdrawn_waiter_leaves_no_file(self):
        folder = pllbench.slot_folder()
        pllbench.withdraw(pllbench.announce(folder, 2))
        self.assertEqual([name for name in os.listdir(folder) if "wait" in name], [])

    def test_freed_slot_goes_to_the_higher_run(self):
        held = self.hold_every_slot()
        threads, found = self.run_decks(["low%d.sp" % k for k in range(4)])
        environment = dict(os.environ, **{pllbench.SLOT_PRIORITY: "2"})
        high = subprocess.Popen([sys.executable, "-c", HIGH % {"lib": LIB, "folder": self.folder}],
                                stdout=subprocess.PIPE, text=True, env=environment)
        time.sleep(1.0)
        os.close(held.pop())
        output = high.communicate(timeout=20)[0]
        for handle in held:
            os.close(handle)
        for thread in threads:
            thread.join(20)
        self.assertEqual((high.returncode, output), (0, "619.58\n"))
        self.assertEqual(len(found), 4)
        self.assertEqual(self.order()[0], "high.sp")
        self.assertEqual(sorted(self.order()[1:]), ["low%d.sp" % k for k in range(4)])
