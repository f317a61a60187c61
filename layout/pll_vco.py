# ---------------------------------------------------------------------------
# pll_vco.py    layout of the ring, bank and pass device
# ---------------------------------------------------------------------------
import os
import pya

OUTPUT = os.environ.get("LAYOUT_GDS", "build/gds/pll_vco.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("pll_vco")

# ---------------------------------------------------------------------------
# layers
# ---------------------------------------------------------------------------
ACTIV  = layout.layer(1, 0)
POLY   = layout.layer(5, 0)
CONT   = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
METAL3 = layout.layer(30, 0)
METAL4 = layout.layer(50, 0)
METAL5 = layout.layer(67, 0)
TOP1   = layout.layer(126, 0)
PSD    = layout.layer(14, 0)
NWELL  = layout.layer(31, 0)
NBULAY = layout.layer(32, 0)
THICK  = layout.layer(44, 0)

PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), TOP1: (126, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), TOP1: (126, 25)}

# ---------------------------------------------------------------------------
# drawing helpers
# ---------------------------------------------------------------------------
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} not found, check KLAYOUT_PATH")
        pcells[key] = cell
    return pcells[key]


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def place(cell, child, x, y, mirror=False):
    rotation = pya.DTrans.M0 if mirror else pya.DTrans.R0
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))


def via(cell, bottom, top_layer, x, y, columns=1, rows=1):
    stack = pcell("via_stack", b_layer=bottom, t_layer=top_layer,
                  vn_columns=columns, vn_rows=rows, vt1_columns=1, vt1_rows=1)
    place(cell, stack, x, y)


def contacts(cell, x0, y0, x1, y1):
    size, pitch = 0.16, 0.36
    nx = max(1, int((x1 - x0 - size) / pitch) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch) + 1)
    sx = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
    sy = y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, CONT, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def tap(cell, x0, y0, x1, y1, ptype, inset=0.0):
    rect(cell, ACTIV, x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        contacts(cell, x0 + 0.07 + inset, y0 + 0.07, x1 - 0.07 - inset, y1 - 0.07)
    else:
        contacts(cell, x0 + 0.07, y0 + 0.07 + inset, x1 - 0.07, y1 - 0.07 - inset)
    rect(cell, METAL1, x0, y0, x1, y1)
    if ptype:
        rect(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def label(cell, layer, name, x0, y0, x1, y1):
    rect(cell, layout.layer(*PIN[layer]), x0, y0, x1, y1)
    cell.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(name, (x0 + x1) / 2, (y0 + y1) / 2))


def shapes_of(cell, layer):
    boxes = set()
    for shape in cell.shapes(layer).each():
        box = shape.dbbox()
        boxes.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
    return sorted(boxes)


# ---------------------------------------------------------------------------
# MOS device with its own strapping
# ---------------------------------------------------------------------------
class Device:
    """Kit PCell with its gate bar above, drain bar above that, source bar below."""

    def __init__(self, cell, model, w, l, ng, x, y, mirror=False):
        device = pcell(model, w=w, l=l, ng=str(ng))
        place(cell, device, x, y, mirror)
        self.sign = -1 if mirror else 1
        self.x, self.y = x, y
        active = max(shapes_of(device, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        height = active[3]
        strips = [b for b in shapes_of(device, METAL1) if b[3] - b[1] > 0.5 * height]
        gates = shapes_of(device, POLY)
        sources, drains = strips[0::2], strips[1::2]
        self.right = active[2]

        # gate bar and contact, left of the first strip
        self.rect(cell, POLY, -0.70, height + 0.10, gates[-1][2], height + 0.50)
        self.contact(cell, -0.58, height + 0.22, -0.42, height + 0.38)
        self.rect(cell, METAL1, -0.66, height + 0.12, -0.34, height + 0.48)
        self.gate = self.point(-0.50, height + 0.30)

        # source bar below, drain bar above the gate bar
        for strip in sources:
            self.rect(cell, METAL1, strip[0], -0.56, strip[2], 0.0)
        self.rect(cell, METAL1, sources[0][0], -0.56, max(sources[-1][2], sources[0][0] + 0.6), -0.20)
        for strip in drains:
            self.rect(cell, METAL1, strip[0], height, strip[2], height + 1.06)
        self.rect(cell, METAL1, drains[0][0], height + 0.70, max(drains[-1][2], drains[0][0] + 0.6), height + 1.06)
        self.drain = self.point(drains[0][0] + 0.30, height + 0.88)
        self.drain_span = (drains[0][0], max(drains[-1][2], drains[0][0] + 0.6))
        self.height = height

    def point(self, u, v):
        return (self.x + u, self.y + self.sign * v)

    def rect(self, cell, layer, x0, y0, x1, y1):
        rect(cell, layer, self.x + x0, self.y + self.sign * y0, self.x + x1, self.y + self.sign * y1)

    def contact(self, cell, x0, y0, x1, y1):
        self.rect(cell, CONT, x0, y0, x1, y1)


def inverter(cell, x, y, lower_model, upper_model, lower_w, upper_w, l, lower_ng, upper_ng):
    """Lower device upright, upper device mirrored onto the same drain bar."""
    lower = Device(cell, lower_model, lower_w, l, lower_ng, x, y)
    upper_height = float(upper_w.rstrip("u")) / upper_ng
    upper_y = y + lower.height + upper_height + 1.76
    upper = Device(cell, upper_model, upper_w, l, upper_ng, x, upper_y, mirror=True)
    rect(cell, METAL1, x - 0.62, y + lower.height + 0.14, x - 0.38, upper_y - upper_height - 0.14)
    left = min(lower.drain_span[0], upper.drain_span[0])
    right = max(lower.drain_span[1], upper.drain_span[1])
    rect(cell, METAL1, x + left, y + lower.height + 0.70, x + right, y + lower.height + 1.06)
    output = (x + (left + right) / 2, y + lower.height + 0.88)
    return lower, upper, upper_y, output


# ---------------------------------------------------------------------------
# floorplan
# ---------------------------------------------------------------------------
GRID_X      = 0.0      # left edge of the bank grid
COLUMN      = 13.0     # bank column pitch, one column a ring node
PLATE       = 11.8     # widest Metal5 bottom plate
PASS_X      = 2.0      # first finger of the pass device
PASS_TOP    = 7.0      # top of the pass device's active area
RING_X      = 11.9     # stage 0, centres the ring under the grid
RING_Y      = 14.0
STAGE       = 5.2      # stage pitch
GRID_Y      = 29.5
DRIVER_X    = 40.5
DECAP_X     = 45.5

BANK = [("5.12u", "1.5u"), ("7.25u", "3u"), ("10.3u", "6u")]
FIXED = "9.95u"


def um(value):
    return float(value.rstrip("u"))


# ---------------------------------------------------------------------------
# pass device in its isolated p-well
# ---------------------------------------------------------------------------
passdev = Device(top, "nmosHV", "200u", "0.45u", 40, PASS_X, PASS_TOP, mirror=True)
pass_right = PASS_X + passdev.right
inner = (PASS_X - 2.2, PASS_TOP - 7.0, pass_right + 2.2, PASS_TOP + 2.0)
ring_width = 1.5
outer = (inner[0] - ring_width, inner[1] - ring_width, inner[2] + ring_width, inner[3] + ring_width)

# NWell ring over nBuLay isolates the p-well, which carries vring
rect(top, NWELL, outer[0], outer[1], outer[2], inner[1])
rect(top, NWELL, outer[0], inner[3], outer[2], outer[3])
rect(top, NWELL, outer[0], inner[1], inner[0], inner[3])
rect(top, NWELL, inner[2], inner[1], outer[2], inner[3])
rect(top, NBULAY, outer[0] + 0.4, outer[1] + 0.4, outer[2] - 0.4, outer[3] - 0.4)
for x0, y0, x1, y1 in [
        (outer[0] + 0.45, outer[1] + 0.45, outer[2] - 0.45, outer[1] + 1.05),
        (outer[0] + 0.45, outer[3] - 1.05, outer[2] - 0.45, outer[3] - 0.45),
        (outer[0] + 0.45, outer[1] + 0.45, outer[0] + 1.05, outer[3] - 0.45),
        (outer[2] - 1.05, outer[1] + 0.45, outer[2] - 0.45, outer[3] - 0.45)]:
    tap(top, x0, y0, x1, y1, ptype=False, inset=0.8)
rect(top, THICK, PASS_X - 1.2, PASS_TOP - 5.8, pass_right + 0.5, PASS_TOP + 0.52)

# drain bar to the vaux ring, p-well tap merged with the source bar
rect(top, METAL1, PASS_X + passdev.drain_span[0], inner[1] - 0.45,
     PASS_X + passdev.drain_span[1], PASS_TOP - 5.70)
tap(top, PASS_X - 0.5, PASS_TOP + 0.84, pass_right + 0.5, PASS_TOP + 1.28, ptype=True)
rect(top, METAL1, PASS_X - 0.5, PASS_TOP + 0.20, pass_right + 0.5, PASS_TOP + 1.28)
label(top, METAL1, "vaux", outer[0] + 0.45, inner[1] + 2.0, outer[0] + 1.05, inner[1] + 2.6)
label(top, METAL1, "vring", PASS_X + 3.0, PASS_TOP + 0.84, PASS_X + 3.6, PASS_TOP + 1.28)

# gate out over the ring on Metal2
gate_x, gate_y = passdev.gate
via(top, "Metal1", "Metal2", gate_x, gate_y)
rect(top, METAL2, outer[0] - 1.5, gate_y - 0.15, gate_x, gate_y + 0.15)
label(top, METAL2, "gate", outer[0] - 1.5, gate_y - 0.15, outer[0] - 0.9, gate_y + 0.15)

# ---------------------------------------------------------------------------
# ring
# ---------------------------------------------------------------------------
ring_left = RING_X - 0.9
ring_right = RING_X + 2 * STAGE + 4.5
track_y = []
stages = []
for index in range(3):
    x = RING_X + index * STAGE
    stages.append(inverter(top, x, RING_Y, "pmos", "nmos", "24u", "12u", "0.26u", 6, 3))
nmos_top = stages[0][2]

# wells and ties, vring below and vss above
rect(top, NWELL, ring_left - 0.3, RING_Y - 1.54, ring_right + 0.3, RING_Y + 4.31)
tap(top, ring_left, RING_Y - 1.30, ring_right, RING_Y - 0.86, ptype=False)
rect(top, METAL1, ring_left, RING_Y - 1.30, ring_right, RING_Y - 0.20)
tap(top, GRID_X - 1.9, nmos_top + 0.84, ring_right, nmos_top + 1.28, ptype=True)
rect(top, METAL1, ring_left, nmos_top + 0.20, ring_right, nmos_top + 1.28)

# vring straps from the pass device
for x in (RING_X, RING_X + 4.0, RING_X + 8.0, RING_X + 12.0):
    via(top, "Metal1", "Metal2", x, PASS_TOP + 1.06)
    via(top, "Metal1", "Metal2", x, RING_Y - 1.08)
    rect(top, METAL2, x - 0.3, PASS_TOP + 1.06, x + 0.3, RING_Y - 1.08)

# node tracks, one full-width Metal3 line a node so every node sees the same wire
for node in range(3):
    y = nmos_top + 2.2 + 0.9 * node
    track_y.append(y)
    rect(top, METAL3, GRID_X, y - 0.2, GRID_X + 2 * COLUMN + PLATE, y + 0.2)
    label(top, METAL3, f"ph{node}", GRID_X, y - 0.2, GRID_X + 0.6, y + 0.2)

for index, (lower, upper, upper_y, output) in enumerate(stages):
    source, sink = index, (index + 1) % 3
    gate_x, gate_y = lower.gate
    for (x, y), node in (((gate_x, gate_y), source), (output, sink)):
        via(top, "Metal1", "Metal2", x, y)
        rect(top, METAL2, x - 0.15, y, x + 0.15, track_y[node])
        via(top, "Metal2", "Metal3", x, track_y[node])

# ---------------------------------------------------------------------------
# bank: one column a node, one row a band bit, switches under their plates
# ---------------------------------------------------------------------------
row_bottom = []
y = GRID_Y
for size, _ in reversed(BANK):
    row_bottom.insert(0, y)
    y += um(size) + 1.2 + 1.2
fixed_bottom = y
grid_right = GRID_X + 2 * COLUMN + PLATE
column_x = [GRID_X + PLATE / 2 + COLUMN * node for node in range(3)]


def capacitor(size, x_centre, bottom):
    side = um(size)
    place(top, pcell("cmim", w=size, l=size), x_centre - side / 2, bottom + 0.6)
    return side


for bit, (size, switch_w) in enumerate(BANK):
    base = row_bottom[bit] + 1.6

    # vss rail with its ties, under the switch sources
    tap(top, GRID_X - 1.9, base - 1.30, DRIVER_X + 2.9, base - 0.86, ptype=True)
    rect(top, METAL1, GRID_X - 1.9, base - 1.30, DRIVER_X + 2.9, base - 0.20)

    for node in range(3):
        side = capacitor(size, column_x[node], row_bottom[bit])
        switch_x = column_x[node] - side / 2 - 0.6 + 1.2
        switch = Device(top, "nmos", switch_w, "0.13u", 1, switch_x, base)
        rect(top, METAL1, switch_x - 0.62, base + 0.15, switch_x - 0.38, base + switch.height + 0.30)
        via(top, "Metal1", "Metal2", switch_x - 0.5, base + 0.3)
        via(top, "Metal1", "Metal5", switch.drain[0] + 0.05, switch.drain[1], columns=2, rows=2)

    # band driver on vdd, its output runs the row on Metal2
    lower, upper, upper_y, output = inverter(top, DRIVER_X, base, "nmos", "pmos", "0.5u", "1u", "0.13u", 1, 1)
    rect(top, NWELL, DRIVER_X - 1.0, upper_y - 1.31, DRIVER_X + 3.2, upper_y + 1.52)
    tap(top, DRIVER_X - 0.6, upper_y + 0.84, DRIVER_X + 2.9, upper_y + 1.28, ptype=False)
    rect(top, METAL1, DRIVER_X - 0.6, upper_y + 0.20, DRIVER_X + 2.9, upper_y + 1.28)
    via(top, "Metal1", "Metal2", DRIVER_X + 2.5, upper_y + 1.06)
    via(top, "Metal1", "Metal2", output[0], output[1])
    rect(top, METAL2, output[0] - 0.15, base + 0.15, output[0] + 0.15, output[1])
    rect(top, METAL2, GRID_X + 0.5, base + 0.15, output[0] + 0.15, base + 0.45)
    gate_x = DRIVER_X - 0.5
    label(top, METAL1, f"b{bit}", gate_x - 0.12, base + 0.8, gate_x + 0.12, base + 1.2)
    if bit == 0:
        vdd_top = upper_y + 1.28
    if bit == len(BANK) - 1:
        vdd_bottom = upper_y + 0.84

# vdd spine through the drivers
rect(top, METAL2, DRIVER_X + 2.3, vdd_bottom, DRIVER_X + 2.7, vdd_top)
label(top, METAL2, "vdd", DRIVER_X + 2.3, vdd_bottom, DRIVER_X + 2.7, vdd_bottom + 0.4)

# fixed load, bottom plates to a vss rail of their own
tap(top, GRID_X - 1.9, fixed_bottom + 0.30, grid_right, fixed_bottom + 0.74, ptype=True)
rect(top, METAL1, GRID_X - 1.9, fixed_bottom + 0.30, grid_right, fixed_bottom + 1.40)
for node in range(3):
    capacitor(FIXED, column_x[node], fixed_bottom)
    via(top, "Metal1", "Metal5", column_x[node], fixed_bottom + 0.85, columns=2, rows=2)
grid_top = fixed_bottom + um(FIXED) + 1.2

# vss spine joining every rail
rect(top, METAL1, GRID_X - 1.9, nmos_top + 0.20, GRID_X - 1.1, fixed_bottom + 1.40)
label(top, METAL1, "vss", GRID_X - 1.9, fixed_bottom - 2.0, GRID_X - 1.1, fixed_bottom - 1.4)

# top plates: one Topmetal1 bar a column, down to its node track
for node in range(3):
    x = column_x[node]
    via(top, "Metal3", "TopMetal1", x, track_y[node], columns=2, rows=2)
    rect(top, TOP1, x - 1.5, track_y[node] - 0.82, x + 1.5, grid_top - 1.2)

# ---------------------------------------------------------------------------
# vring decoupling
# ---------------------------------------------------------------------------
decap_pitch = 42.4
for i in range(2):
    for j in range(2):
        place(top, pcell("cmim", w="40u", l="40u"), DECAP_X + 0.6 + i * decap_pitch, 0.6 + j * decap_pitch)
decap_right = DECAP_X + 2 * decap_pitch - 1.2
rect(top, METAL5, DECAP_X, 0.0, decap_right, decap_right - DECAP_X)
rect(top, TOP1, DECAP_X + 0.64, 0.64, decap_right - 0.64, decap_right - DECAP_X - 0.64)

# bottom plates to the fixed load's plates, top plates to the pass source
rect(top, METAL5, grid_right - 1.0, fixed_bottom + 2.0, DECAP_X, fixed_bottom + 9.0)
via(top, "Metal1", "TopMetal1", pass_right - 1.0, PASS_TOP + 0.74, columns=2, rows=2)
rect(top, TOP1, pass_right - 1.82, PASS_TOP - 0.08, DECAP_X + 1.0, PASS_TOP + 1.56)

layout.write(OUTPUT)
