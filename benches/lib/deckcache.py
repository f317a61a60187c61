# ---------------------------------------------------------------------------
# deckcache.py    reuse of an ngspice run whose inputs are unchanged
# ---------------------------------------------------------------------------
# The benches repeat many decks exactly: the loop, power and model benches
# of one corner characterise the same blocks, and a planted fault changes one
# cell while the decks that do not hold it stay as they were. A run is kept
# under a key made of everything ngspice reads: the deck with the project's
# root taken out, the corner header, .spiceinit, every other included file,
# and the subcircuits of cells.spice that the deck instantiates, followed
# down the hierarchy. Comment lines are left out of the key; any other change,
# even to a device's size, makes a new key. ngspice runs one thread with fixed
# seeds, so a kept run is the run that would be made again.
#
# A deck is kept only when every file it writes is named plainly by wrdata
# or write; a deck that reads or writes anything else runs every time. Only
# runs that ended cleanly are kept. A process that finds another computing
# the same key waits on the key's lock and then takes its result.
import fcntl
import hashlib
import os
import re
import shutil

VERSION = "deckcache 2"
# the log of a kept run, whatever the name of the deck that made it
KEPT_LOG = "ngspice.log.kept"
OUTPUT  = re.compile(r"^\s*(wrdata|write)\s+(\S+)", re.I | re.M)
# commands that write files other than through wrdata and write
OTHER_OUTPUT = re.compile(r"^\s*(wrs2p|hardcopy|gnuplot|fprint|wrnodev|snsave|"
                          r"set\s+rawfile|shell|cd|source)\b|>", re.I | re.M)
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)", re.I)


def joined_lines(text):
    """Lines with continuations ('+') joined and comment lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_cell(line):
    """Subcircuit name of an X line, the last field that is no parameter."""
    fields = [f for f in line.split("$")[0].split() if "=" not in f]
    return fields[-1].lower() if len(fields) >= 2 else None


def subcircuits(text):
    """Subcircuit bodies of a netlist by name, and its top-level lines.

    None when a .subckt is not closed, or an .ends comes with none open.
    """
    bodies, top, current, depth = {}, [], None, 0
    for line in joined_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
            if depth == 1:
                current = line.split()[1].lower()
                bodies[current] = []
        if depth:
            bodies[current].append(line)
        else:
            top.append(line)
        if word == ".ends":
            if depth == 0:
                return None
            depth -= 1
    if depth:
        return None
    return bodies, top


def used_cells(lines, bodies):
    """Names of the subcircuits in bodies that lines instantiate, followed down."""
    found, todo = set(), [instance_cell(l) for l in lines if l.lstrip()[:1] in "xX"]
    while todo:
        name = todo.pop()
        if name is None or name in found or name not in bodies:
            continue
        found.add(name)
        todo += [instance_cell(l) for l in bodies[name][1:] if l.lstrip()[:1] in "xX"]
    return found


def outputs(deck):
    """File names the deck writes, or None when it may write others."""
    parts = re.split(r"(?im)^\s*\.control\b", deck, maxsplit=1)
    control = re.split(r"(?im)^\s*\.endc\b", parts[1])[0] if len(parts) == 2 else ""
    if OTHER_OUTPUT.search(re.sub(r">\s*/dev/null\b", "", control)):
        return None
    names = [m.group(2) for m in OUTPUT.finditer(control)]
    if any(re.search(r"[$&{}/]", name) for name in names):
        return None
    return names


def key(folder, deck, root):
    """Hex key of a deck run in folder, or None when it cannot be kept."""
    if outputs(deck) is None:
        return None
    parts = [VERSION]
    lines = joined_lines(deck)
    project = []
    for line in lines:
        if root in line and not INCLUDE.match(line):
            return None
    for name in (".spiceinit", "header.spice"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            return None
        parts.append("\n".join(joined_lines(open(path).read())))
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            continue
        target = match.group(2).strip("'\"")
        if target in ("header.spice", "cells.spice"):
            continue
        path = target if os.path.isabs(target) else os.path.join(folder, target)
        if not os.path.isfile(path):
            return None
        text = open(path).read()
        parts.append("include %s\n%s" % (target.replace(root, "$ROOT"), text))
        if path.startswith(root):
            project += joined_lines(text)
    cells = os.path.join(folder, "cells.spice")
    if ".include cells.spice" in deck:
        if not os.path.exists(cells):
            return None
        parsed = subcircuits(open(cells).read())
        if parsed is None:
            return None
        bodies, top = parsed
        if any(INCLUDE.match(line) for line in top):
            return None
        parts.append("\n".join(top))
        for name in sorted(used_cells(lines + project, bodies)):
            parts.append("\n".join(bodies[name]))
    parts.append("\n".join(line.replace(root, "$ROOT") for line in lines))
    return hashlib.sha256("\n\x00\n".join(parts).encode()).hexdigest()


class Cache:
    """Kept runs under one folder, a subfolder a key."""

    def __init__(self, folder, root):
        self.folder = folder
        self.root = root

    def run(self, folder, deck_name, log_name, simulate):
        """Run simulate() or restore its kept result; True when restored.

        simulate must leave the log and the named outputs in folder, and
        exit the process on a failed run, so that nothing of it is kept.
        """
        deck = open(os.path.join(folder, deck_name)).read()
        names = outputs(deck)
        digest = key(folder, deck, self.root)
        if digest is None:
            simulate()
            return False
        os.makedirs(self.folder, exist_ok=True)
        entry = os.path.join(self.folder, digest)
        with open(entry + ".lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if os.path.exists(os.path.join(entry, "done")):
                for name in names:
                    shutil.copyfile(os.path.join(entry, name), os.path.join(folder, name))
                shutil.copyfile(os.path.join(entry, KEPT_LOG), os.path.join(folder, log_name))
                return True
            for name in names:
                if os.path.exists(os.path.join(folder, name)):
                    os.remove(os.path.join(folder, name))
            simulate()
            shutil.rmtree(entry, ignore_errors=True)
            os.makedirs(entry)
            for name, kept in [(name, name) for name in names] + [(log_name, KEPT_LOG)]:
                if os.path.exists(os.path.join(folder, name)):
                    shutil.copyfile(os.path.join(folder, name), os.path.join(entry, kept))
                else:
                    return False
            with open(os.path.join(entry, "done"), "w") as f:
                f.write("%s\n%s\n" % (deck_name, folder))
        return False
