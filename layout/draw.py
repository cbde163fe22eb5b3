import math
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "metal1": (8, 0),
          "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
          "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
          "metal4_label": (50, 25), "metal4_pin": (50, 2), "metal2_label": (10, 25), "metal2_pin": (10, 2)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]

SLOT = 0.8
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.3
PAD = 0.39
VIA = 0.19
MARGIN = 1.5
RESISTOR_UNIT = 77.79
RESISTOR_PITCH = 3.2


class LayoutError(Exception):
    pass


# one block a run: begin() makes its layout and top cell, which every helper below draws into

layout = top = layer_index = metal3_shapes = SCHEMATIC = block_name = None
pcells = {}


def begin(name):
    global layout, top, layer_index, metal3_shapes, SCHEMATIC, block_name
    block_name = name
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layer_index = {key: layout.layer(*spec) for key, spec in LAYERS.items()}
    metal3_shapes = []
    pcells.clear()
    with open(os.path.join(ROOT, "cells", f"{name}.sp")) as schematic:
        SCHEMATIC = schematic.read()
    return layout, top


def box(layer, x0, y0, x1, y1, net=None):
    shape = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(layer_index[layer]).insert(shape)
    if layer == "metal3":
        metal3_shapes.append((shape, net))
    return shape


def square(layer, x, y, size, net=None):
    return box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def stack(x, y, bottom, upper, net):
    """Vias between two metals at one point, with a pad on every metal that the vias reach."""
    low, high = sorted((METALS.index(bottom), METALS.index(upper)))
    for level in range(low, high):
        if VIAS[level] == "topvia1":
            square("topvia1", x, y, 0.42)
            square("metal5", x, y, 1.0)
            continue
        square(VIAS[level], x, y, VIA)
        for metal in (METALS[level], METALS[level + 1]):
            if metal in ("metal2", "metal3", "metal4"):
                square(metal, x, y, PAD, net)


# sizes come from the schematic, so the two can't drift apart

def sizes(instance):
    line = re.search(rf"(?m)^{instance}\s+([^$\n]*)", SCHEMATIC)
    if not line:
        raise LayoutError(f"{instance} is not in cells/{block_name}.sp")
    return {key: float(value) for key, value in re.findall(r"(\w+)=([0-9.]+)u?\b", line.group(1))}


# devices

def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        values = {k: (f"{v:.6g}u" if isinstance(v, float) else v) for k, v in params.items()}
        pcells[key] = layout.create_cell(name, "SG13_dev", values)
    return pcells[key]


def shapes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layer_index[layer])).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.left)


class Mos:
    """Gate bar on top, drains on a metal2 bar, sources on a metal1 bar below, tap behind."""

    def __init__(self, name, kind, w, l, ng, drain, gate, source):
        self.name, self.kind, self.w, self.l, self.ng, self.finger = name, kind, w, l, int(ng), w / ng
        self.nets = {"d": drain, "g": gate, "s": source, "tap": "VSS" if kind == "nmos" else "VDD"}
        self.cell = pcell(kind, w=w, l=l, ng=int(ng))
        self.strips = shapes_of(self.cell, "metal1")
        self.gates = shapes_of(self.cell, "gatpoly")
        self.active = shapes_of(self.cell, "activ")[0]
        self.width = max(self.active.width() + 1.2, 7.2)
        self.front, self.back = self.finger + 1.0, -2.8 if kind == "nmos" else -4.0

    def draw(self, row, x0):
        dx = x0 + (self.width - self.active.width()) / 2
        row.instance(self.cell, dx, 0)
        finger, right = self.finger, x0 + self.width
        slots = row.slots(x0, self.width)

        # sources
        for strip in self.strips[0::2]:
            row.box("metal1", dx + strip.left, -0.30, dx + strip.right, 0)
        row.box("metal1", x0, -0.65, right, -0.30)

        # drains
        for strip in self.strips[1::2]:
            xc = dx + strip.center().x
            row.box("metal1", xc - 0.13, finger / 2 - 0.195, xc + 0.13, finger / 2 + 0.195)
            row.square("via1", xc, finger / 2, VIA)
        row.box("metal2", x0, finger / 2 - 0.2, right, finger / 2 + 0.2)

        # gates
        gate_left, gate_right = dx + self.gates[0].left, dx + self.gates[-1].right
        if gate_right - gate_left < 0.3:
            middle = (gate_left + gate_right) / 2
            gate_left, gate_right = middle - 0.15, middle + 0.15
        base = finger + 0.18
        row.box("gatpoly", gate_left, base, gate_right, base + 0.30)
        contacts = [dx + gate.center().x for gate in self.gates] if self.l >= 0.3 else [(gate_left + gate_right) / 2]
        for xc in contacts:
            row.square("cont", xc, base + 0.15, 0.16)
        row.box("metal1", x0, base + 0.02, right, base + 0.28)

        # tap
        tap = pcell("ptap1" if self.kind == "nmos" else "ntap1", w=1.0, l=1.0)
        tap_metal = shapes_of(tap, "metal1")[0]
        tap_x = slots[3]
        row.instance(tap, tap_x - tap_metal.center().x, -2.2)
        tap_y = -2.2 + tap_metal.center().y
        if self.kind == "pmos":
            row.box("nwell", x0 - 0.4, -3.8, right + 0.4, finger + 0.31)

        return [("s", slots[0], -0.475, "metal1"), ("d", slots[1], finger / 2, "metal2"),
                ("g", slots[2], base + 0.15, "metal1"), ("tap", tap_x, tap_y, "metal1")]


class Resistor:
    """One straight rppd segment across the row: its near head faces the channel, its far head the far channel."""

    def __init__(self, name, near, far, l=RESISTOR_UNIT):
        self.name, self.l = name, l
        self.nets = {"near": near, "far": far}
        self.cell = pcell("rppd", w=1.0, l=l, b=0)
        self.width = RESISTOR_PITCH
        self.front, self.back = 0.8, -l - 0.8

    def draw(self, row, x0):
        xc = row.slots(x0, self.width)[0]
        row.instance(self.cell, xc - 0.5, -self.l)
        return [("near", xc, 0.28, "metal1"), ("far", xc, -self.l - 0.28, "metal1")]


class Capacitor:
    """cmim with its bottom plate (metal5) and top plate (topmetal1) brought out towards the channel."""

    def __init__(self, name, top_net, bottom_net, size):
        self.name, self.size = name, size
        self.nets = {"top": top_net, "bottom": bottom_net}
        self.cell = pcell("cmim", w=size, l=size)
        self.width = size + 4.0
        self.front, self.back = 0.2, -size - 4.8

    def draw(self, row, x0):
        slots = row.slots(x0, self.width)
        x_bottom = min(x for x in slots if x >= x0 + 3.0)
        x_top = max(x for x in slots if x <= x0 + self.size + 1.0)
        row.instance(self.cell, x0 + 2.0, -self.size - 4.0)
        row.box("metal5", x_bottom - 0.5, -3.5, x_bottom + 0.5, -1.5)
        row.box("topmetal1", x_top - 0.9, -5.0, x_top + 0.9, -0.2)
        return [("bottom", x_bottom, -2.0, "metal5"), ("top", x_top, -1.0, "topmetal1")]


class Row:
    """Devices side by side; local y points from the baseline towards the row's channel."""

    def __init__(self, name, facing, parity, devices, gap=1.6):
        self.name, self.facing, self.parity, self.devices, self.gap = name, facing, parity, devices, gap
        self.front = max(device.front for device in devices)
        self.back = min(device.back for device in devices)
        self.pins = []

    def slots(self, x0, width):
        first = math.ceil((x0 + 0.4 - self.parity * SLOT) / (2 * SLOT))
        last = math.floor((x0 + width - 0.4 - self.parity * SLOT) / (2 * SLOT))
        return [round((2 * k + self.parity) * SLOT, 3) for k in range(first, last + 1)]

    def y(self, local):
        return self.base + self.facing * local

    def box(self, layer, x0, y0, x1, y1):
        box(layer, x0, self.y(y0), x1, self.y(y1))

    def square(self, layer, x, y, size):
        square(layer, x, self.y(y), size)

    def instance(self, cell, x, y):
        trans = pya.DCplxTrans(1, 0, self.facing < 0, x, self.y(y))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def draw(self):
        x = 0.0
        for device in self.devices:
            for pin, px, py, layer in device.draw(self, x):
                self.pins.append((device.nets[pin], px, self.y(py), layer, pin == "far"))
            x += device.width + self.gap
        self.length = x


class Channel:
    """One horizontal metal4 track for every net that reaches the channel."""

    def __init__(self, name):
        self.name, self.nets = name, []

    def add(self, net):
        if net not in self.nets:
            self.nets.append(net)

    def height(self):
        return (len(self.nets) + 1) * TRACK_PITCH

    def track(self, net):
        return self.bottom + TRACK_PITCH * (1 + self.nets.index(net))


def mos(name, kind, drain, gate, source, w=None, l=None, ng=None):
    size = sizes(name)
    return Mos(name, kind, w or size["w"], l or size["l"], ng or size.get("ng", 1), drain, gate, source)


def switch(name, a, b, enable, enable_bar):
    size = sizes(name)
    wn, wp, l = size["wn"], size["wp"], size["l"]
    return (Mos(name + "_N", "nmos", wn, l, math.ceil(wn / 10.01), a, enable, b),
            Mos(name + "_P", "pmos", wp, l, math.ceil(wp / 10.01), a, enable_bar, b))


def parts(name, count, kind, drain, gate, source):
    size = sizes(name)
    return [Mos(f"{name}{part}", kind, size["w"] / count, size["l"], size["ng"] / count, drain, gate, source)
            for part in "abcd"[:count]]


def dummy(like):
    rail = "VSS" if like.kind == "nmos" else "VDD"
    return Mos("dummy", like.kind, like.w, like.l, like.ng, rail, rail, rail)


def chain(name, units, first, last, l=RESISTOR_UNIT):
    """Series units of one resistor, joined head to head; the first node sits on the near side."""
    nodes = [first] + [f"{name}_{k}" for k in range(1, units)] + [last]
    segments = []
    for k in range(units):
        near, far = (nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
        segments.append(Resistor(f"{name}{k}", near, far, l))
    return segments


def interleave(groups, order):
    """Segments taken from the named groups in the given order."""
    queues = {key: list(segments) for key, segments in groups.items()}
    placed = [queues[key].pop(0) for key in order]
    if any(queues.values()):
        raise LayoutError("resistor order leaves segments out")
    return placed


# capacitor banks

# on the 5 nm grid, 0.03 % above the 7.783 um of the schematic
UNIT = 7.785
ROW_PITCH = 9.3
CHANNEL = 3.6
WIDE_CHANNEL = 5.6
PAD_OFFSET = 1.3
EDGE = 3.2

BANK_LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "TopMetal1.pin": (126, 2),
}

SIGNAL_BUSES = ["OUTP", "OUTN", "GA", "A4", "A3", "A2", "A1", "A0",
                "B0", "B1", "B2", "B3", "B4", "GB"]
CODE_BUSES = ["VSS", "VDD"] + [name for k in range(5) for name in (f"C{k}", f"C{k}B")]

# bit switches (wn, wp) in um at l = 0.3 um
SWITCHES = [(0.5, 1.0), (1.0, 2.0), (2.0, 4.0), (4.0, 8.0), (8.0, 16.0)]

# 35 fixed units and bits of 1 to 16 units a bank, 132 units in 12 columns of 11 rows

COLUMNS = 12
ROWS = 11

# left half of the array, rows counted from the north: bank, (near net, rows), (far net, rows)
# the right half is its point image, which puts the centroid of every group of both banks at
# the array centre. Each bank has two odd groups, bit 0 and the 35 fixed units, and each of
# their odd units has a line of its own. Bit 0 sits on the north row, next to the buses, with its
# image, a fixed unit, on the south row: a line under a bottom-plate strip adds to its bit, and
# down to the centre row it made bit 0 about 7 % larger than a unit and the first step 2.99 %.
LEFT_COLUMNS = {
    0: ("A", ("GA", range(0, 7)), ("A3", range(7, 11))),
    1: ("B", ("GB", range(0, 7)), ("B3", range(7, 11))),
    2: ("A", ("GA", range(0, 10)), ("A1", range(10, 11))),
    3: ("B", ("GB", range(0, 10)), ("B1", range(10, 11))),
    4: ("A", ("A4", range(1, 9)), ("A2", range(9, 11))),
    5: ("B", ("B4", range(1, 9)), ("B2", range(9, 11))),
}
ODD = {(4, 0): "A0", (5, 0): "B0", (6, 10): "GB", (7, 10): "GA"}


def image(column, row):
    return COLUMNS - 1 - column, ROWS - 1 - row


def array_columns():
    columns = dict(LEFT_COLUMNS)
    for column, (bank, near, far) in LEFT_COLUMNS.items():
        mirror = image(column, 0)[0]
        columns[mirror] = (bank, (far[0], sorted(image(0, r)[1] for r in far[1])),
                           (near[0], sorted(image(0, r)[1] for r in near[1])))
    return columns


def check_array():
    """Both banks whole as the schematic has them, and every place used once."""
    count = {}
    centroid = {}
    places = set()
    columns = array_columns()
    for c, (bank, near, far) in columns.items():
        for net, rows in (near, far):
            for r in rows:
                if (c, r) in places or (c, r) in ODD:
                    raise LayoutError(f"unit ({c}, {r}) is placed twice")
                places.add((c, r))
                count[net] = count.get(net, 0) + 1
                centroid.setdefault(net, []).append((c, r))
    for (c, r), net in ODD.items():
        if columns[c][0] != net.lstrip("G")[0]:
            raise LayoutError(f"{net} at ({c}, {r}) lies in a column of the other bank")
        count[net] = count.get(net, 0) + 1
    if len(places) + len(ODD) != COLUMNS * ROWS:
        raise LayoutError("the array has empty places")

    # the schematic's bank: fixed units and unit size
    fixed = sizes("XCF")
    if abs(snap(fixed["w"]) - UNIT) > 1e-6 or abs(snap(fixed["l"]) - UNIT) > 1e-6:
        raise LayoutError(f"the schematic's unit is {fixed['w']} um, the array's {UNIT} um")
    for bank in "AB":
        expected = {f"G{bank}": int(fixed["m"]), **{f"{bank}{k}": 1 << k for k in range(5)}}
        for net, units in expected.items():
            if count.get(net) != units:
                raise LayoutError(f"{net} has {count.get(net)} units, not {units}")


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in BANK_LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
        self.cell.shapes(self.index[layer]).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, child, x, y):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(snap(x), snap(y))))

    def pin(self, layer, text, y, width):
        self.box(layer, 0, y - width / 2, width, y + width / 2)
        self.cell.shapes(self.index[layer]).insert(pya.DText(text, snap(width / 2), snap(y)))


def pcell_boxes(layout, child, layer):
    index = layout.layer(*BANK_LAYERS[layer])
    boxes = set()
    iterator = child.begin_shapes_rec(index)
    while not iterator.at_end():
        if not iterator.shape().is_text():
            box = iterator.shape().dbbox().transformed(iterator.dtrans())
            boxes.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
        iterator.next()
    return sorted(boxes)


def draw_banks(layout):
    check_array()
    cell = layout.create_cell(f"{block_name}_banks")
    draw = Drawing(layout, cell)
    unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
    columns = array_columns()
    last = COLUMNS - 1

    # unit origins, dummy ring in columns -1 and 12 and rows -1 and 11
    # B0 and the odd fixed unit of bank A bring their top plates out east, beside the west pads
    # of the next column, so those two channels are wide.
    gaps = {c: CHANNEL for c in range(-1, last)}
    gaps[5] = gaps[7] = WIDE_CHANNEL
    gaps[last] = 1.8
    mim_x = {-1: EDGE}
    for c in range(-1, COLUMNS):
        mim_x[c + 1] = mim_x[c] + UNIT + gaps[c]
    mim_y = {r: EDGE + (ROWS - r) * ROW_PITCH for r in range(-1, ROWS + 1)}
    width = mim_x[COLUMNS] + UNIT + EDGE
    array_top = mim_y[-1] + UNIT

    out_bus = {"OUTP": array_top + 5.3, "OUTN": array_top + 9.0}
    strip_top = array_top + 10.3
    shield_y = [array_top + 11.6 + 1.4 * i for i in range(len(SIGNAL_BUSES) + 1)]
    signal_bus = {name: shield_y[i] + 0.7 for i, name in enumerate(SIGNAL_BUSES)}
    device_y = shield_y[-1] + 3.0
    code_bus = {name: device_y + 10.0 + 1.2 * i for i, name in enumerate(CODE_BUSES)}

    # buses, the signal buses between grounded shields
    for y in out_bus.values():
        draw.box("TopMetal1", 0, y - 1.0, width, y + 1.0)
    for y in shield_y:
        draw.box("Metal3", 0, y - 0.15, width, y + 0.15)
    for y in code_bus.values():
        draw.box("Metal2", 0, y - 0.25, width, y + 0.25)
    for x in (1.2, width - 1.2):
        draw.box("Metal2", x - 0.15, shield_y[0] - 0.15, x + 0.15, code_bus["VSS"])
        for y in shield_y:
            draw.square("Via2", x, y, 0.19)

    reach = {name: [width, 0.0] for name in SIGNAL_BUSES}
    reach["GA"][0] = reach["GB"][0] = 0.0

    def tap_bus(net, x):
        reach[net][0] = min(reach[net][0], x - 0.5)
        reach[net][1] = max(reach[net][1], x + 0.5)

    # top plates carry the virtual grounds and bit nodes, bottom plates (metal5, facing the
    # substrate) the outputs, so the substrate loads only the outputs. each top plate drops to a
    # metal4 line under the metal5 strip of its own bank, which keeps the coupling between the
    # banks and between bit nodes to a few fF.
    def top_plate(r, c, side, line_x):
        y = mim_y[r] + UNIT / 2
        draw.place(unit, mim_x[c], mim_y[r])
        if side == "west":
            x = mim_x[c] - PAD_OFFSET
            draw.box("TopMetal1", x - 0.63, y - 0.9, mim_x[c] + 0.5, y + 0.9)
        else:
            x = mim_x[c] + UNIT + PAD_OFFSET
            draw.box("TopMetal1", mim_x[c] + UNIT - 0.5, y - 0.9, x + 0.63, y + 0.9)
        draw.square("TopVia1", x, y, 0.42)
        draw.square("Metal5", x, y, 0.82)
        draw.square("Via4", x, y, 0.19)
        draw.box("Metal4", min(x, line_x) - 0.3, y - 0.2, max(x, line_x) + 0.3, y + 0.2)

    lines = []
    for c in range(COLUMNS):
        bank, near, far = columns[c]
        for offset, (net, rows) in ((1.0, near), (4.0, far)):
            line_x = mim_x[c] + offset
            lines.append((line_x, net, max(rows)))
            for r in rows:
                top_plate(r, c, "west", line_x)

    # odd units, each on a line under the east edge of its column
    for (c, r), net in sorted(ODD.items()):
        line_x = mim_x[c] + UNIT - 1.0
        lines.append((line_x, net, r))
        top_plate(r, c, "east", line_x)

    for x, net, row in lines:
        draw.box("Metal4", x - 0.2, mim_y[row] + UNIT / 2 - 0.2, x + 0.2, signal_bus[net] + 0.2)
        draw.square("Via3", x, signal_bus[net], 0.19)
        tap_bus(net, x)

    # bottom plates: one metal5 strip a column, up to the output buses
    def dummy(c, r, side):
        draw.place(unit, mim_x[c], mim_y[r])
        x0, y0 = mim_x[c], mim_y[r]
        middle_x, middle_y = x0 + UNIT / 2, y0 + UNIT / 2
        if side == "north":
            draw.box("TopMetal1", x0 + 1.9, y0 + UNIT - 0.5, x0 + UNIT - 1.9, y0 + UNIT + 2.6)
            draw.square("TopVia1", middle_x, y0 + UNIT + 1.9, 0.42)
        elif side == "south":
            draw.box("TopMetal1", x0 + 1.9, y0 - 2.6, x0 + UNIT - 1.9, y0 + 0.5)
            draw.square("TopVia1", middle_x, y0 - 1.9, 0.42)
        elif side == "west":
            draw.box("TopMetal1", x0 - 2.6, middle_y - 1.0, x0 + 0.5, middle_y + 1.0)
            draw.square("TopVia1", x0 - 1.9, middle_y, 0.42)
        else:
            draw.box("TopMetal1", x0 + UNIT - 0.5, middle_y - 1.0, x0 + UNIT + 2.6, middle_y + 1.0)
            draw.square("TopVia1", x0 + UNIT + 1.9, middle_y, 0.42)

    def strip_vias(c, net):
        for i in range(7):
            draw.square("TopVia1", mim_x[c] + 0.6 + 1.05 * i, out_bus[net], 0.42)

    for c in range(COLUMNS):
        bank = columns[c][0]
        dummy(c, -1, "north")
        dummy(c, ROWS, "south")
        x0, x1 = mim_x[c] - 0.6, mim_x[c] + UNIT + 0.6
        draw.box("Metal5", x0, mim_y[ROWS] - 3.2, x1, strip_top)
        strip_vias(c, "OUTP" if bank == "A" else "OUTN")

    # dummy columns, shorted on the outputs
    for c, side, net in ((-1, "west", "OUTP"), (COLUMNS, "east", "OUTN")):
        for r in range(-1, ROWS + 1):
            dummy(c, r, side)
        x0, x1 = mim_x[c] - 0.6, mim_x[c] + UNIT + 0.6
        if side == "west":
            x0 -= 2.6
        else:
            x1 += 2.6
        draw.box("Metal5", x0, mim_y[ROWS] - 0.6, x1, strip_top)
        strip_vias(c, net)

    # output buses down to their metal3 copies for the holders
    for net, c in (("OUTP", 0), ("OUTN", last)):
        x = mim_x[c] - CHANNEL / 2
        y = out_bus[net]
        draw.square("TopVia1", x, y, 0.42)
        draw.square("Metal5", x, y, 0.82)
        for layer in ("Metal4", "Metal3"):
            draw.square(layer, x, y, 0.5)
        for via in ("Via4", "Via3", "Via2"):
            draw.square(via, x, y, 0.19)
        draw.box("Metal2", x - 0.15, y - 0.25, x + 0.15, signal_bus[net] + 0.15)
        draw.square("Via2", x, signal_bus[net], 0.19)
        tap_bus(net, x)

    # switch row
    devices = {}

    def device(kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in devices:
            devices[key] = layout.create_cell(kind, "SG13_dev", params)
        return devices[key]

    def terminals(child, x):
        strips = sorted(set((x + b[0] + x + b[2]) / 2 for b in pcell_boxes(layout, child, "Metal1")))
        gates = sorted(set((x + b[0], x + b[2]) for b in pcell_boxes(layout, child, "GatPoly")))
        return strips, gates

    def pad(x):
        y = device_y - 1.0
        draw.box("Metal1", x - 0.08, y, x + 0.08, device_y + 0.2)
        draw.box("Metal1", x - 0.15, y - 0.05, x + 0.15, y + 0.45)
        draw.box("Metal2", x - 0.15, y - 0.05, x + 0.15, y + 0.45)
        draw.square("Via1", x, y + 0.095, 0.19)
        return y

    def drop(x, net):
        y = pad(x)
        target = signal_bus[net]
        draw.box("Metal2", x - 0.15, target - 0.15, x + 0.15, y)
        draw.square("Via2", x, target, 0.19)
        tap_bus(net, x)

    def rise(x, net):
        y = pad(x)
        draw.square("Via2", x, y + 0.095, 0.19)
        target = code_bus[net]
        draw.box("Metal3", x - 0.145, y - 0.05, x + 0.145, target + 0.145)
        draw.square("Via2", x, target, 0.19)

    def gate_contact(gates, top, net):
        centre = (gates[0][0] + gates[-1][1]) / 2
        left = min(centre - 0.15, gates[0][0])
        right = max(centre + 0.15, gates[-1][1])
        draw.box("GatPoly", left, top + 0.18, right, top + 0.56)
        for gate in gates:
            draw.box("GatPoly", gate[0], top, gate[1], top + 0.18)
        draw.square("Cont", centre, top + 0.37, 0.16)
        target = code_bus[net]
        draw.box("Metal1", centre - 0.08, top + 0.24, centre + 0.08, target + 0.145)
        draw.box("Metal1", centre - 0.145, target - 0.145, centre + 0.145, target + 0.145)
        draw.square("Via1", centre, target, 0.19)

    def tap(kind, x, net):
        size = "1u" if kind == "ntap1" else "0.78u"
        child = device(kind, w=size, l=size)
        draw.place(child, x, device_y)
        metal = pcell_boxes(layout, child, "Metal1")
        x0 = x + min(b[0] for b in metal)
        x1 = x + max(b[2] for b in metal)
        target = code_bus[net]
        draw.box("Metal1", x0, device_y + 0.2, x1, target + 0.25)
        draw.square("Via1", (x0 + x1) / 2, target, 0.19)
        return x1

    def bit_slice(x, bank, bit):
        wn, wp = SWITCHES[bit]
        ground = "G" + bank
        node = f"{bank}{bit}"
        tap("ptap1", x, "VSS")

        nmos = device("nmos", w=f"{wn}u", l="0.3u", ng=math.ceil(wn / 10.01))
        draw.place(nmos, x + 1.4, device_y)
        strips, gates = terminals(nmos, x + 1.4)
        for i, strip in enumerate(strips):
            drop(strip, ground if i % 2 == 0 else node)
        gate_contact(gates, device_y + wn, f"C{bit}")

        fingers = math.ceil(wp / 10.01)
        pmos = device("pmos", w=f"{wp}u", l="0.3u", ng=fingers)
        px = x + 3.5
        draw.place(pmos, px, device_y)
        strips, gates = terminals(pmos, px)
        for i, strip in enumerate(strips):
            drop(strip, ground if i % 2 == 0 else node)
        gate_contact(gates, device_y + wp / fingers, f"C{bit}B")

        holder = device("pmos", w="0.5u", l="0.3u", ng=1)
        hx = max(strips) + 0.85
        draw.place(holder, hx, device_y)
        strips, gates = terminals(holder, hx)
        drop(strips[0], node)
        drop(strips[1], "OUTP" if bank == "A" else "OUTN")
        gate_contact(gates, device_y + 0.5, f"C{bit}")

        right = tap("ntap1", hx + 1.6, "VDD")
        draw.box("NWell", px - 0.6, device_y - 0.5, right + 0.6, device_y + max(wp / fingers, 1.0) + 0.5)

    def inverter_slice(x, bit):
        tap("ptap1", x, "VSS")
        nmos = device("nmos", w="0.5u", l="0.13u", ng=1)
        draw.place(nmos, x + 1.4, device_y)
        strips, gates = terminals(nmos, x + 1.4)
        rise(strips[0], "VSS")
        rise(strips[1], f"C{bit}B")
        gate_contact(gates, device_y + 0.5, f"C{bit}")

        pmos = device("pmos", w="1u", l="0.13u", ng=1)
        px = x + 3.4
        draw.place(pmos, px, device_y)
        strips, gates = terminals(pmos, px)
        rise(strips[0], "VDD")
        rise(strips[1], f"C{bit}B")
        gate_contact(gates, device_y + 1.0, f"C{bit}")

        right = tap("ntap1", px + 1.4, "VDD")
        draw.box("NWell", px - 0.6, device_y - 0.5, right + 0.6, device_y + 1.5)

    for bit in range(5):
        bit_slice(6.0 + 9.5 * bit, "A", bit)
        inverter_slice(56.0 + 7.5 * bit, bit)
        bit_slice(96.0 + 9.5 * bit, "B", bit)

    # each signal bus only as long as its taps, to keep the coupling between buses low
    for name, (x0, x1) in reach.items():
        draw.box("Metal3", x0, signal_bus[name] - 0.25, x1, signal_bus[name] + 0.25)

    # pins on the west edge
    for name, y in out_bus.items():
        draw.pin("TopMetal1.pin", name, y, 2.0)
    for name in ("GA", "GB"):
        draw.pin("Metal3.pin", name, signal_bus[name], 0.5)
    for name in ("C0", "C1", "C2", "C3", "C4", "VDD", "VSS"):
        draw.pin("Metal2.pin", name, code_bus[name], 0.5)

    return cell



# channels: a row's pins go to the channel that it faces, far resistor heads to the last one

FACES = [0, 1, 1, 2, 2]


def assign(rows, channels):
    for row, channel in zip(rows, FACES):
        for device in row.devices:
            for pin, net in device.nets.items():
                far = pin == "far"
                channels[3 if far else channel].add(net)


def place_rows(rows, channels):
    """Channel, row facing down, row facing up, channel, two more rows, channel, passives, far channel."""
    y = 0.0
    channels[0].bottom = y
    y += channels[0].height() + MARGIN
    for index in (0, 2):
        lower, upper = rows[index], rows[index + 1]
        lower.base = y + lower.front
        upper.base = lower.base - lower.back + 1.0 - upper.back
        y = upper.base + upper.front + MARGIN
        channels[index // 2 + 1].bottom = y
        y += channels[index // 2 + 1].height() + MARGIN
    rows[4].base = y + rows[4].front
    channels[3].bottom = rows[4].base - rows[4].back + MARGIN

    for row in rows:
        row.draw()


def attach_bank(bank, rows, channels):
    """The bank east of the rows, beside the passives; each pin on its own layer to a stack, then
    metal4 west to a riser. Code pins end in a labelled pin beside the bank."""
    bank_pins = {}
    for metal, width in (("metal2", 0.5), ("metal3", 0.5), ("metal4", 0.5), ("topmetal1", 2.0)):
        for shape in bank.shapes(layout.layer(LAYERS[metal][0], 2)).each():
            if shape.is_text():
                bank_pins[shape.text_string] = (metal, shape.dtext.y, width)
    pin_ys = [y for metal, y, width in bank_pins.values()]
    passives = rows[4]
    riser_x = max(row.length for row in rows) + 2.0
    bank_x = riser_x + SLOT * len(bank_pins) + 4.0
    bank_y = round((passives.base - passives.front + passives.base - passives.back) / 2
                   - (min(pin_ys) + max(pin_ys)) / 2, 2)
    top.insert(pya.DCellInstArray(bank.cell_index(), pya.DTrans(bank_x, bank_y)))

    transfer_x = bank_x - 2.0
    bank_wires = []
    for net, (metal, y, width) in sorted(bank_pins.items()):
        y += bank_y
        box(metal, transfer_x - 1.0, y - width / 2, bank_x + 0.5, y + width / 2, net)
        if re.fullmatch(r"C[0-4]", net):
            layer = LAYERS[metal][0]
            top.shapes(layout.layer(layer, 25)).insert(pya.DText(net, transfer_x, y))
            top.shapes(layout.layer(layer, 2)).insert(pya.DBox(transfer_x - 0.15, y - 0.15, transfer_x + 0.15, y + 0.15))
            continue
        channel = min((channel for channel in channels if net in channel.nets),
                      key=lambda channel: abs(channel.track(net) - y))
        x = riser_x + SLOT * len(bank_wires)
        if metal != "metal4":
            stack(transfer_x, y, metal, "metal4", net)
        box("metal4", x - PAD / 2, y - 0.2, transfer_x + PAD / 2, y + 0.2)
        bank_wires.append((channel.name, net, x, y, "metal4"))
    return bank_pins, bank_wires


def wire(rows, channels, bank_wires):
    """Stubs from every pin to its net's track, risers at the left for nets in more than one channel."""
    names = [channel.name for channel in channels]
    pins_by_channel = {name: [] for name in names}
    for row, channel in zip(rows, FACES):
        for net, x, y, layer, far in row.pins:
            pins_by_channel[names[3] if far else names[channel]].append((net, x, y, layer))

    spans = {}
    for channel in channels:
        for net, x, y, layer in pins_by_channel[channel.name]:
            track = channel.track(net)
            stack(x, y, layer, "metal3", net)
            box("metal3", x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, track, net)
            stack(x, track, "metal3", "metal4", net)
            low, high = spans.get((channel.name, net), (x, x))
            spans[(channel.name, net)] = (min(low, x), max(high, x))

    for name, net, x, y, layer in bank_wires:
        channel = channels[names.index(name)]
        track = channel.track(net)
        stack(x, y, layer, "metal3", net)
        box("metal3", x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, track, net)
        stack(x, track, "metal3", "metal4", net)
        low, high = spans[(name, net)]
        spans[(name, net)] = (low, max(high, x))

    nets = sorted({net for channel in channels for net in channel.nets})
    risers = {}
    for net in nets:
        used = [channel for channel in channels if net in channel.nets]
        if len(used) > 1:
            x = -3.0 - SLOT * len(risers)
            risers[net] = x
            ys = [channel.track(net) for channel in used]
            box("metal3", x - STUB_WIDTH / 2, min(ys), x + STUB_WIDTH / 2, max(ys), net)
            for y in ys:
                stack(x, y, "metal3", "metal4", net)

    for (name, net), (low, high) in spans.items():
        channel = channels[names.index(name)]
        low = min(low, risers.get(net, low))
        track = channel.track(net)
        box("metal4", low - PAD / 2, track - TRACK_WIDTH / 2, high + PAD / 2, track + TRACK_WIDTH / 2)
    return spans


def label(nets, channels, spans, bank_pins):
    """A pin and label on the east end of each net's first track; code pins are labelled at the bank."""
    for net in nets:
        for channel in channels:
            if net in channel.nets:
                low, high = spans[(channel.name, net)]
                track = channel.track(net)
                top.shapes(layer_index["metal4_label"]).insert(pya.DText(net, high, track))
                top.shapes(layer_index["metal4_pin"]).insert(pya.DBox(high - 0.15, track - 0.15, high + 0.15, track + 0.15))
                break
        else:
            if net not in bank_pins:
                raise LayoutError(f"port {net} reaches no channel")


def check_metal3():
    """metal3 carries only stubs, pads and risers: different nets must keep 0.21 um apart."""
    metal3_shapes.sort(key=lambda item: item[0].left)
    for index, (shape, net) in enumerate(metal3_shapes):
        grown = shape.enlarged(0.2, 0.2)
        for other, other_net in metal3_shapes[index + 1:]:
            if other.left > grown.right:
                break
            if other_net != net and grown.overlaps(other):
                raise LayoutError(f"metal3 of {net} at {shape} meets {other_net} at {other}")


def finish(png=None, size=(1400, 600)):
    """Writes build/layout/NAME.gds, and with png (klayout -rd png=FILE) a picture of it."""
    check_metal3()
    output = os.path.join(ROOT, "build", "layout", f"{block_name}.gds")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
    print(f"wrote {output}: {top.dbbox().width():.1f} um x {top.dbbox().height():.1f} um")
    if png:
        view = pya.LayoutView()
        view.load_layout(output, "sg13g2")
        view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
        view.set_config("background-color", "#ffffff")
        view.set_config("text-visible", "false")
        view.max_hier()
        view.zoom_fit()
        view.save_image_with_options(png, size[0], size[1], 0, 0, 0, pya.DBox(), False)
        print(f"wrote {png}")
