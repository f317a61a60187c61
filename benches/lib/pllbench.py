# ---------------------------------------------------------------------------
# pllbench.py    run folders, ngspice, pllmeas and pllmodel calls
# ---------------------------------------------------------------------------
import contextlib
import errno
import fcntl
import itertools
import os
import random
import re
import resource
import subprocess
import sys
import threading
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
OSDI = os.path.join(KIT, "libs.tech", "ngspice", "osdi")

# corners as the limits file gives them
CORNERS = {
    "tt": dict(process="tt", vdd=1.20, vaux=2.500, temp=27, rc="typ"),
    "ss": dict(process="ss", vdd=1.14, vaux=2.375, temp=105, rc="wcs"),
    "ff": dict(process="ff", vdd=1.26, vaux=2.625, temp=-40, rc="bcs"),
}

LEAF_CELLS = ["pll_bias", "pll_pfd", "pll_cp", "pll_lf", "pll_cal", "pll_ea",
              "pll_vco", "pll_outbuf", "pll_presc", "pll_count", "pll_div8"]


def cpu_minutes():
    """CPU of this process and of every child it waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def fail(message):
    sys.stderr.write("error: %s\n" % message)
    sys.exit(1)


def header_text(corner, temp=None):
    return corner_header(corner, CORNERS[corner], temp)


def corner_header(name, c, temp=None):
    """Header of a corner given as a row of the CORNERS table."""
    rc = c["rc"]
    temp = c["temp"] if temp is None else temp
    lines = [
        "* %s temp=%s" % (name, temp),
        ".lib %s/cornerMOSlv.lib mos_%s" % (MODELS, c["process"]),
        ".lib %s/cornerMOShv.lib mos_%s" % (MODELS, c["process"]),
        ".lib %s/cornerRES.lib res_%s" % (MODELS, rc),
        ".lib %s/cornerCAP.lib cap_%s" % (MODELS, rc),
        ".lib %s/cornerHBT.lib hbt_%s" % (MODELS, rc),
        ".lib %s/cornerDIO.lib dio_%s" % (MODELS, c["process"]),
        ".option seed=1",
        ".temp %s" % temp,
        ".param vdd=%s" % c["vdd"],
        ".param vaux=%s" % c["vaux"],
    ]
    return "\n".join(lines) + "\n"


def spiceinit_text():
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    lines = ["set num_threads=1"]
    lines += ["osdi '%s'" % os.path.join(OSDI, n) for n in names]
    return "\n".join(lines) + "\n"


class Run:
    """A run folder holding header.spice, cells.spice and .spiceinit."""

    def __init__(self, folder, corner="tt", temp=None, header=None, netlist=None):
        self.folder = os.path.abspath(folder)
        os.makedirs(self.folder, exist_ok=True)
        with open(os.path.join(self.folder, ".spiceinit"), "w") as f:
            f.write(spiceinit_text())
        if header:
            text = open(header).read()
        else:
            text = header_text(corner, temp)
        with open(os.path.join(self.folder, "header.spice"), "w") as f:
            f.write(text)
        if netlist:
            cells = open(netlist).read()
        else:
            cells = "".join(open(os.path.join(ROOT, "cells", n + ".sp")).read() + "\n"
                            for n in LEAF_CELLS
                            if os.path.exists(os.path.join(ROOT, "cells", n + ".sp")))
        with open(os.path.join(self.folder, "cells.spice"), "w") as f:
            f.write(cells)
        self.vdd, self.vaux = self._supplies(text)

    @staticmethod
    def _supplies(header):
        vdd = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.M)
        vaux = re.search(r"^\.param\s+vaux\s*=\s*([0-9.eE+-]+)", header, re.M)
        if not vdd or not vaux:
            fail("corner header gives no vdd or vaux parameter")
        return float(vdd.group(1)), float(vaux.group(1))

    def deck(self, name, text):
        """Write a deck into the folder, with $ROOT replaced."""
        path = os.path.join(self.folder, name)
        with open(path, "w") as f:
            f.write(text.replace("$ROOT", ROOT))
        return path

    def ngspice(self, deck_name, timeout=None):
        """Run one deck in this folder, one thread; return the figures it printed."""
        log = os.path.join(self.folder, os.path.splitext(deck_name)[0] + ".log")
        with ngspice_slot(), open(log, "w") as out:
            code = subprocess.call(["ngspice", "-b", deck_name], cwd=self.folder,
                                   stdout=out, stderr=subprocess.STDOUT, timeout=timeout)
        return figures(checked_log(code, deck_name, log), log)


def vco_source(run):
    """How the run's cells give pll_vco, for the notes that a bench writes."""
    with open(os.path.join(run.folder, "cells.spice")) as f:
        text = f.read()
    if not re.search(r"^\.subckt\s+pll_vco\s", text, re.M | re.I):
        fail("the run's cells hold no pll_vco")
    extracted = re.search(r"^\*\s*pll_vco, extracted\b", text, re.M)
    schematic = re.search(r"^\*\s*pll_vco\.sp\s", text, re.M)
    if bool(extracted) == bool(schematic):
        fail("the run's cells do not tell whether pll_vco is extracted or schematic")
    return "pll_vco extracted from its layout" if extracted else "pll_vco schematic"


def temperature(run):
    """Temperature of a run folder's corner header in C."""
    text = open(os.path.join(run.folder, "header.spice")).read()
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)", text, re.M)
    if not match:
        fail("the corner header gives no .temp")
    return float(match.group(1))


# ---------------------------------------------------------------------------
# Machine-wide ngspice slots
# ---------------------------------------------------------------------------
SLOT_FOLDER   = "pll-ngspice-slots"
SLOT_POLL     = (0.1, 0.3)    # seconds between tries while every slot is taken
SLOT_PRIORITY = "PLL_SLOT_PRIORITY"
WAITER        = re.compile(r"wait-(\d)-\d+-\d+-\d+")
waiter_serial = itertools.count()


def slot_folder():
    """Folder of the slot lock files, under TMPDIR, made here if missing."""
    parent = os.environ.get("TMPDIR") or "/tmp"
    folder = os.path.join(parent, SLOT_FOLDER)
    try:
        os.mkdir(folder)
        os.chmod(folder, 0o1777)
    except FileExistsError:
        pass
    except OSError as error:
        fail("cannot make the ngspice slot folder %s: %s" % (folder, error.strerror))
    if not os.path.isdir(folder):
        fail("ngspice slot folder %s is not a folder" % folder)
    return folder


def slot_count():
    """Number of slots, the processing units that nproc gives.

    signoff starts the benches with OMP_NUM_THREADS=1, which nproc obeys, so
    the OpenMP limits are taken out of its environment. With them the pool
    held one slot and every bench waited for one simulator at a time.
    """
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("OMP_NUM_THREADS", "OMP_THREAD_LIMIT")}
    try:
        result = subprocess.run(["nproc"], capture_output=True, text=True, env=environment)
    except OSError as error:
        fail("nproc could not start: %s" % error)
    text = result.stdout.strip()
    if result.returncode != 0 or not text.isdigit() or int(text) < 1:
        fail("nproc gave no processor count (exit %d, %r)" % (result.returncode, text))
    return int(text)


def try_slot(path):
    """Open file descriptor holding the lock of one slot, or None if another holds it."""
    try:
        handle = os.open(path, os.O_RDONLY | os.O_CREAT, 0o666)
    except OSError as error:
        fail("cannot open ngspice slot %s: %s" % (path, error.strerror))
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        return handle
    except OSError as error:
        os.close(handle)
        if error.errno in (errno.EWOULDBLOCK, errno.EAGAIN):
            return None
        fail("cannot lock ngspice slot %s: %s" % (path, error.strerror))


def slot_priority():
    """Priority of this process's waiting runs, 0 to 9 from PLL_SLOT_PRIORITY, 0 unset."""
    text = os.environ.get(SLOT_PRIORITY, "0")
    if not re.fullmatch(r"[0-9]", text):
        fail("%s must be one digit, not %r" % (SLOT_PRIORITY, text))
    return int(text)


def announce(folder, level):
    """Lock file that tells other waiters a run of this level waits.

    The file is locked before it takes its name, so a named file that is not
    locked belongs to a process that died.
    """
    name = "wait-%d-%d-%d-%d" % (level, os.getpid(), threading.get_ident(), next(waiter_serial))
    path = os.path.join(folder, name)
    draft = os.path.join(folder, "." + name)
    try:
        handle = os.open(draft, os.O_WRONLY | os.O_CREAT | os.O_TRUNC, 0o666)
        fcntl.flock(handle, fcntl.LOCK_EX)
        os.rename(draft, path)
    except OSError as error:
        fail("cannot announce a waiting ngspice run in %s: %s" % (folder, error.strerror))
    return handle, path


def withdraw(waiter):
    handle, path = waiter
    try:
        os.unlink(path)
    except FileNotFoundError:
        pass
    except OSError as error:
        fail("cannot remove %s: %s" % (path, error.strerror))
    os.close(handle)


def higher_waiting(folder, level):
    """True if a live process waits for a slot at a priority above level."""
    try:
        names = os.listdir(folder)
    except OSError as error:
        fail("cannot list the ngspice slot folder %s: %s" % (folder, error.strerror))
    for name in names:
        match = WAITER.fullmatch(name)
        if not match or int(match.group(1)) <= level:
            continue
        path = os.path.join(folder, name)
        try:
            handle = os.open(path, os.O_RDONLY)
        except FileNotFoundError:
            continue
        except OSError as error:
            fail("cannot open %s: %s" % (path, error.strerror))
        try:
            fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except OSError as error:
            if error.errno in (errno.EWOULDBLOCK, errno.EAGAIN):
                return True
            fail("cannot test %s: %s" % (path, error.strerror))
        finally:
            os.close(handle)

        # left by a process that died
        try:
            os.unlink(path)
        except FileNotFoundError:
            pass
    return False


@contextlib.contextmanager
def ngspice_slot():
    """One of nproc slots shared by every process on the machine, waited for.

    A slot is a lock file, so a slot held by a process that dies is freed
    with it. A run takes a free slot only while no run of a higher priority
    waits, so the long chains of a sign-off run are not held back behind
    short benches that started with them. Waiting has no time limit, since
    the bench's own guard bounds it.
    """
    folder = slot_folder()
    paths = [os.path.join(folder, "slot-%d" % k) for k in range(slot_count())]
    level = slot_priority()
    handle = None
    waiter = None
    try:
        while handle is None:
            if not higher_waiting(folder, level):
                for path in paths:
                    handle = try_slot(path)
                    if handle is not None:
                        break
            if handle is None:
                if waiter is None and level > 0:
                    waiter = announce(folder, level)
                time.sleep(random.uniform(*SLOT_POLL))
    finally:
        if waiter is not None:
            withdraw(waiter)
    try:
        yield
    finally:
        os.close(handle)


def limit_ngspice(count):
    """Every ngspice run of this process waits for one of count slots of its own.

    The characterisation runs its two ring chains beside its other decks, so
    one bench alone starts up to three simulators at a time. The machine-wide
    slots of ngspice_slot still apply within this limit.
    """
    slots = threading.BoundedSemaphore(count)
    plain = Run.ngspice

    def ngspice(self, deck_name, timeout=None):
        with slots:
            return plain(self, deck_name, timeout)

    Run.ngspice = ngspice


def checked_log(code, deck_name, log):
    """The text of an ngspice log, failing on a non-zero exit or a reported error."""
    with open(log) as f:
        text = f.read()
    if code != 0:
        fail("ngspice exited %d on %s (see %s)" % (code, deck_name, log))
    for bad in ("Error:", "error:", "Timestep too small", "singular matrix"):
        if bad in text:
            fail("ngspice reported '%s' in %s (see %s)" % (bad, deck_name, log))
    return text


def block_deck(name):
    """A block bench deck, pointed at the run's cells instead of cells/."""
    path = os.path.join(ROOT, "benches", "blocks", name + ".sp")
    if not os.path.exists(path):
        fail("no block bench %s" % path)
    text = re.sub(r"^\.include\s+\$ROOT/cells/pll_\w+\.sp\s*$", "", open(path).read(), flags=re.M)
    if ".include header.spice" not in text:
        fail("%s does not include header.spice" % path)
    return text.replace(".include header.spice", ".include header.spice\n.include cells.spice", 1)


def signoff_run(default_folder, corner="tt", temp=None):
    """The sign-off run folder when the command runs under signoff, else our own."""
    if "SIGNOFF_DIR" in os.environ:
        return Run(os.environ["SIGNOFF_DIR"], header=os.environ["SIGNOFF_HEADER"],
                   netlist=os.environ["SIGNOFF_NETLIST"])
    return Run(default_folder, corner, temp)


# ---------------------------------------------------------------------------
# Figure lines
# ---------------------------------------------------------------------------
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=(?!=)\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def figure_pairs(text, source="output", only_figures=False):
    """Lines 'name = number' as (name, value) pairs in their order.

    A line that starts as 'name =' must go on with a plain number, so a
    garbled figure (nan, a failed .meas, a cut line) fails instead of being
    left out. Text after the number, such as the targ= and trig= of a .meas,
    is allowed. With only_figures, any other line that is not blank fails too.
    """
    pairs = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            if only_figures and line.strip():
                fail("%s printed a line that is not a figure: %r" % (source, line.strip()))
            continue
        fields = match.group(2).split()
        if not fields or not NUMBER.match(fields[0]):
            fail("%s has a figure line that does not parse: %r" % (source, line.strip()))
        pairs.append((match.group(1), float(fields[0])))
    return pairs


def figures(text, source="output"):
    """Figures as a dict; the last value of a name wins."""
    return dict(figure_pairs(text, source))


# ---------------------------------------------------------------------------
# Measurement tool and loop model
# ---------------------------------------------------------------------------
PLLMEAS  = os.path.join(ROOT, "build", "bin", "pllmeas")
PLLMODEL = os.path.join(ROOT, "build", "bin", "pllmodel")


def tool_output(exe, *args):
    """Standard output of pllmeas or pllmodel, failing on a missing tool or a failed exit."""
    command = "%s %s" % (os.path.basename(exe), " ".join(map(str, args)))
    if not os.path.exists(exe):
        fail("%s is missing: run make build first" % exe)
    try:
        result = subprocess.run([exe] + [str(a) for a in args], capture_output=True, text=True)
    except OSError as error:
        fail("%s could not start: %s" % (command, error))
    if result.returncode != 0:
        fail("%s exited %d: %s" % (command, result.returncode, result.stderr.strip()))
    return result.stdout


def tool_pairs(exe, *args):
    """Figures of one command in their order; every line it prints must be one."""
    command = "%s %s" % (os.path.basename(exe), " ".join(map(str, args)))
    return figure_pairs(tool_output(exe, *args), command, only_figures=True)


def tool_figures(exe, *args, expect=(), echo=False):
    """Figures of one command, every name in expect present; echo prints them as given."""
    command = "%s %s" % (os.path.basename(exe), " ".join(map(str, args)))
    text = tool_output(exe, *args)
    found = dict(figure_pairs(text, command, only_figures=True))
    missing = [name for name in expect if name not in found]
    if missing:
        fail("%s printed no %s" % (command, ", ".join(missing)))
    if echo:
        sys.stdout.write(text)
        sys.stdout.flush()
    return found


def pllmeas(*args, expect=()):
    return tool_figures(PLLMEAS, *args, expect=expect)


def pllmeas_pairs(*args):
    return tool_pairs(PLLMEAS, *args)


def pllmodel(*args, expect=(), echo=False):
    return tool_figures(PLLMODEL, *args, expect=expect, echo=echo)
