# ---------------------------------------------------------------------------
# netlist.py    subcircuit bodies and lines of a SPICE netlist
# ---------------------------------------------------------------------------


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
