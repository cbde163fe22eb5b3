import math
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from banks import draw_banks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "int1.gds")

PORTS = ("VDD VSS INP INN OUTP OUTN ATP ATN VREFP VREFN VCM IB RST RSTB CONN CONNB TEST TESTB "
         "D1PA D1NA D1PB D1NB C0 C1 C2 C3 C4").split()
LABELLED = PORTS + ["GA", "GB"]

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


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("int1")
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
metal3_shapes = []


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

SCHEMATIC = open(os.path.join(ROOT, "cells", "int1.sp")).read()


def sizes(instance):
    line = re.search(rf"(?m)^{instance}\s+([^$\n]*)", SCHEMATIC)
    if not line:
        raise LayoutError(f"{instance} is not in cells/int1.sp")
    return {key: float(value) for key, value in re.findall(r"(\w+)=([0-9.]+)u?\b", line.group(1))}


# devices

pcells = {}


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


def chain(name, units, first, last):
    """Series units of one resistor, joined head to head; the first node sits on the near side."""
    nodes = [first] + [f"{name}_{k}" for k in range(1, units)] + [last]
    segments = []
    for k in range(units):
        near, far = (nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
        segments.append(Resistor(f"{name}{k}", near, far))
    return segments


def interleave(groups, order):
    """Segments taken from the named groups in the given order."""
    queues = {key: list(segments) for key, segments in groups.items()}
    placed = [queues[key].pop(0) for key in order]
    if any(queues.values()):
        raise LayoutError("resistor order leaves segments out")
    return placed


# op-amp 1 input pair and loads, common-centroid
# The pair is split in quarters (ABBA over BAAB). The loads have only two fingers of 8 um, and a
# narrower finger would not mirror XMB1, so they are halves in a cross-quad (AB over BA).

m1, m2 = parts("XM1", 4, "nmos", "D1", "GA", "TAIL"), parts("XM2", 4, "nmos", "D2", "GB", "TAIL")
m3, m4 = parts("XM3", 2, "pmos", "D1", "PB", "VDD"), parts("XM4", 2, "pmos", "D2", "PB", "VDD")
switches = {name: switch(name, *nets) for name, nets in {
    "XSIA": ("RA", "GA", "CONN", "CONNB"), "XSIB": ("RB", "GB", "CONN", "CONNB"),
    "XSRA": ("GA", "OUTP", "RST", "RSTB"), "XSRB": ("GB", "OUTN", "RST", "RSTB"),
    "XSTA": ("OUTP", "ATP", "TEST", "TESTB"), "XSTB": ("OUTN", "ATN", "TEST", "TESTB")}.items()}
switch_order = ["XSIA", "XSIB", "XSRA", "XSRB", "XSTA", "XSTB"]

rows = [
    Row("nmos_lower", -1, 0, [dummy(m1[0]), m2[0], m1[0], m1[1], m2[1], dummy(m1[0]),
                              mos("XMT", "nmos", "TAIL", "IB", "VSS"), mos("XMB0", "nmos", "IB", "IB", "VSS"),
                              mos("XMB2", "nmos", "PB", "IB", "VSS"), mos("XMCT", "nmos", "CTAIL", "IB", "VSS"),
                              mos("XMC1", "nmos", "PC", "CM", "CTAIL"), mos("XMC2", "nmos", "PR", "VCM", "CTAIL"),
                              mos("XMS4", "nmos", "SU", "IB", "VSS"), mos("XMS1", "nmos", "D1", "SU", "VSS"),
                              mos("XMS2", "nmos", "D2", "SU", "VSS")]),
    Row("nmos_upper", 1, 0, [dummy(m1[0]), m1[2], m2[2], m2[3], m1[3], dummy(m1[0]),
                             mos("XM9", "nmos", "OUTN", "IB", "VSS"), mos("XM10", "nmos", "OUTP", "IB", "VSS")]
        + [switches[name][0] for name in switch_order]
        + [mos("XMDNA", "nmos", "DA", "D1NA", "VREFN"), mos("XMDNB", "nmos", "DB", "D1NB", "VREFN")]),
    Row("pmos_lower", -1, 1, [dummy(m3[0]), m4[0], m3[0], dummy(m3[0]),
                              mos("XM5", "pmos", "D1", "PC", "VDD"), mos("XM6", "pmos", "D2", "PC", "VDD"),
                              mos("XMB1", "pmos", "PB", "PB", "VDD"), mos("XMXT", "pmos", "XS", "PB", "VDD"),
                              mos("XMX1", "pmos", "D1", "D2", "XS"), mos("XMX2", "pmos", "D2", "D1", "XS"),
                              mos("XMC3", "pmos", "PC", "PC", "VDD"), mos("XMC4", "pmos", "PR", "PR", "VDD"),
                              mos("XMS3", "pmos", "SU", "PR", "VDD")]),
    Row("pmos_upper", 1, 0, [dummy(m3[0]), m3[1], m4[1], dummy(m3[0]),
                             mos("XM7", "pmos", "OUTN", "D1", "VDD"), mos("XM8", "pmos", "OUTP", "D2", "VDD")]
        + [switches[name][1] for name in switch_order]
        + [mos("XMDPA", "pmos", "DA", "D1PA", "VREFP"), mos("XMDPB", "pmos", "DB", "D1PB", "VREFP")]),
]

# resistors: units of one segment, interdigitated, dummies at both ends

groups = {"IA": chain("RIA", 5, "RA", "INP"), "IB": chain("RIB", 5, "RB", "INN"),
          "DA": chain("RDA", 4, "GA", "DA"), "DB": chain("RDB", 4, "GB", "DB"),
          "SA": chain("RSA", 10, "OUTP", "CM"), "SB": chain("RSB", 10, "OUTN", "CM")}
order = (["SA", "SB", "SB", "SA"] * 5
         + ["IA", "IB", "DB", "DA", "IB", "IA", "DA", "DB", "IA", "IB", "DB", "DA", "IB", "IA", "DA", "DB", "IA", "IB"])
resistors = [Resistor("dummy", "VSS", "VSS")] + interleave(groups, order) + [Resistor("dummy", "VSS", "VSS")]
size = sizes("XRZ1")
rows.append(Row("passives", -1, 1, resistors + [
    Resistor("XRZ1", "D1", "Z1", l=size["l"]), Resistor("XRZ2", "D2", "Z2", l=size["l"]),
    Capacitor("XCC1", "Z1", "OUTN", sizes("XCC1")["w"]), Capacitor("XCC2", "Z2", "OUTP", sizes("XCC2")["w"]),
    Capacitor("XCS1", "OUTP", "CM", sizes("XCS1")["w"]), Capacitor("XCS2", "OUTN", "CM", sizes("XCS2")["w"])]))

# stacking: channel, row facing down, row facing up, channel, ...

channels = [Channel(name) for name in "ABCD"]
faces = [0, 1, 1, 2, 2]
for row, channel in zip(rows, faces):
    for device in row.devices:
        for pin, net in device.nets.items():
            far = pin == "far"
            channels[3 if far else channel].add(net)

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

# capacitor banks east of the rows, reached from the west on their own layers

bank = draw_banks(layout)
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

# each pin: its own layer to a stack beside the bank, then metal4 west to a riser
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

# stubs from every pin to its net's track, risers at the left for nets in more than one channel

pins_by_channel = {channel.name: [] for channel in channels}
for row, channel in zip(rows, faces):
    for net, x, y, layer, far in row.pins:
        pins_by_channel["D" if far else "ABCD"[channel]].append((net, x, y, layer))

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
    channel = channels["ABCD".index(name)]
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
    channel = channels["ABCD".index(name)]
    low = min(low, risers.get(net, low))
    track = channel.track(net)
    box("metal4", low - PAD / 2, track - TRACK_WIDTH / 2, high + PAD / 2, track + TRACK_WIDTH / 2)

# labels

for net in LABELLED:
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

# metal3 carries only stubs, pads and risers: different nets must keep 0.21 um apart

metal3_shapes.sort(key=lambda item: item[0].left)
for index, (shape, net) in enumerate(metal3_shapes):
    grown = shape.enlarged(0.2, 0.2)
    for other, other_net in metal3_shapes[index + 1:]:
        if other.left > grown.right:
            break
        if other_net != net and grown.overlaps(other):
            raise LayoutError(f"metal3 of {net} at {shape} meets {other_net} at {other}")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.1f} um x {top.dbbox().height():.1f} um")

# picture for the datasheet: klayout -zz -rd png=FILE -r layout/int1.py

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(OUTPUT, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, 1400, 600, 0, 0, 0, pya.DBox(), False)
    print(f"wrote {png}")
