import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw
from draw import Channel, Capacitor, Resistor, Row, chain, dummy, interleave, mos, parts, sizes

PORTS = "VDD VSS INP INN OUTP OUTN VREFP VREFN VCM IB D2PA D2NA D2PB D2NB C0 C1 C2 C3 C4".split()
LABELLED = PORTS + ["GA", "GB"]

draw.begin("int2")

# op-amp 2 input pair and loads, common-centroid
# The pair is split in quarters of one 6 um finger (ABBA over BAAB). The loads have two fingers of
# 2 um, the width of XMB1's, so they are halves in a cross-quad (AB over BA).

m1, m2 = parts("XM1", 4, "nmos", "D1", "GA", "TAIL"), parts("XM2", 4, "nmos", "D2", "GB", "TAIL")
m3, m4 = parts("XM3", 2, "pmos", "D1", "PB", "VDD"), parts("XM4", 2, "pmos", "D2", "PB", "VDD")

rows = [
    Row("nmos_lower", -1, 0, [dummy(m1[0]), m2[0], m1[0], m1[1], m2[1], dummy(m1[0]),
                              mos("XMT", "nmos", "TAIL", "IB", "VSS"), mos("XMB0", "nmos", "IB", "IB", "VSS"),
                              mos("XMB2", "nmos", "PB", "IB", "VSS"), mos("XMCT", "nmos", "CTAIL", "IB", "VSS"),
                              mos("XMC1", "nmos", "PC", "CM", "CTAIL"), mos("XMC2", "nmos", "PR", "VCM", "CTAIL"),
                              mos("XMS4", "nmos", "SU", "IB", "VSS"), mos("XMS1", "nmos", "D1", "SU", "VSS"),
                              mos("XMS2", "nmos", "D2", "SU", "VSS")]),
    Row("nmos_upper", 1, 0, [dummy(m1[0]), m1[2], m2[2], m2[3], m1[3], dummy(m1[0]),
                             mos("XM9", "nmos", "OUTN", "IB", "VSS"), mos("XM10", "nmos", "OUTP", "IB", "VSS"),
                             mos("XMDNA", "nmos", "DA", "D2NA", "VREFN"), mos("XMDNB", "nmos", "DB", "D2NB", "VREFN")]),
    Row("pmos_lower", -1, 1, [dummy(m3[0]), m4[0], m3[0], dummy(m3[0]),
                              mos("XM5", "pmos", "D1", "PC", "VDD"), mos("XM6", "pmos", "D2", "PC", "VDD"),
                              mos("XMB1", "pmos", "PB", "PB", "VDD"), mos("XMC3", "pmos", "PC", "PC", "VDD"),
                              mos("XMC4", "pmos", "PR", "PR", "VDD"), mos("XMS3", "pmos", "SU", "PR", "VDD")]),
    Row("pmos_upper", 1, 0, [dummy(m3[0]), m3[1], m4[1], dummy(m3[0]),
                             mos("XM7", "pmos", "OUTN", "D1", "VDD"), mos("XM8", "pmos", "OUTP", "D2", "VDD"),
                             mos("XMDPA", "pmos", "DA", "D2PA", "VREFP"), mos("XMDPB", "pmos", "DB", "D2PB", "VREFP")]),
]

# resistors: units of Rin / 6.25, interdigitated, dummies at both ends
# R2 sits at mirror places about the centre of its group, Rdac2 one unit of each
# mirror pair, which leaves its two halves a tenth of a pitch apart.

unit = sizes("XRIA")["l"] / 2
groups = {"IA": chain("RIA", 2, "GA", "INP", unit), "IB": chain("RIB", 2, "GB", "INN", unit),
          "DA": chain("RDA", 5, "GA", "DA", unit), "DB": chain("RDB", 5, "GB", "DB", unit),
          "SA": chain("RSA", 6, "OUTP", "CM", unit), "SB": chain("RSB", 6, "OUTN", "CM", unit)}
order = (["SA", "SB", "SB", "SA"] * 3
         + ["DB", "DA", "IA", "IB", "DA", "DB", "DA", "DB", "DA", "DB", "IB", "IA", "DB", "DA"])
resistors = ([Resistor("dummy", "VSS", "VSS", unit)] + interleave(groups, order)
             + [Resistor("dummy", "VSS", "VSS", unit)])
for name, units in (("XRIA", 2), ("XRDA", 5), ("XRS1", 6)):
    if abs(sizes(name)["l"] - units * unit) > 0.005:
        raise draw.LayoutError(f"{name} is not {units} units of {unit:.2f} um")
size = sizes("XRZ1")
rows.append(Row("passives", -1, 1, resistors + [
    Resistor("XRZ1", "D1", "Z1", l=size["l"]), Resistor("XRZ2", "D2", "Z2", l=size["l"]),
    Capacitor("XCC1", "Z1", "OUTN", sizes("XCC1")["w"]), Capacitor("XCC2", "Z2", "OUTP", sizes("XCC2")["w"]),
    Capacitor("XCS1", "OUTP", "CM", sizes("XCS1")["w"]), Capacitor("XCS2", "OUTN", "CM", sizes("XCS2")["w"])]))

channels = [Channel(name) for name in "ABCD"]
draw.assign(rows, channels)
draw.place_rows(rows, channels)

# capacitor banks east of the rows, as in int1

bank = draw.draw_banks(draw.layout)
bank_pins, bank_wires = draw.attach_bank(bank, rows, channels)
spans = draw.wire(rows, channels, bank_wires)
draw.label(LABELLED, channels, spans, bank_pins)

# doc/plots/int2_layout.png comes from here (make layout-plot)
draw.finish(globals().get("png"), (900, 420))
