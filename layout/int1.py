import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw
from draw import Channel, Capacitor, Resistor, Row, chain, dummy, interleave, mos, parts, sizes, switch

PORTS = ("VDD VSS INP INN OUTP OUTN ATP ATN VREFP VREFN VCM IB RST RSTB CONN CONNB TEST TESTB "
         "D1PA D1NA D1PB D1NB C0 C1 C2 C3 C4").split()
LABELLED = PORTS + ["GA", "GB"]

draw.begin("int1")

# op-amp 1 input pair and loads, common-centroid
# The pair is split in quarters (ABBA over BAAB). The loads have only two fingers of 8 um, and a
# narrower finger would not mirror XMB1, so they are halves in a cross-quad (AB over BA).

m1, m2 = parts("XM1", 4, "nmos", "D1", "GA", "TAIL"), parts("XM2", 4, "nmos", "D2", "GB", "TAIL")
m3, m4 = parts("XM3", 2, "pmos", "D1", "PB", "VDD"), parts("XM4", 2, "pmos", "D2", "PB", "VDD")
switches = {name: switch(name, *nets) for name, nets in {
    "XSIA": ("RA", "GA", "CONN", "CONNB"), "XSIB": ("RB", "GB", "CONN", "CONNB"),
    "XSRA": ("GA", "OUTP", "RST", "RSTB"), "XSRB": ("GB", "OUTN", "RST", "RSTB"),
    "XSTA": ("OUTP", "TA", "TEST", "TESTB"), "XSTB": ("OUTN", "TB", "TEST", "TESTB")}.items()}
switch_order = ["XSIA", "XSIB", "XSRA", "XSRB", "XSTA", "XSTB"]

rows = [
    Row("nmos_lower", -1, 0, [dummy(m1[0]), m2[0], m1[0], m1[1], m2[1], dummy(m1[0]),
                              mos("XMT", "nmos", "TAIL", "IB", "VSS"), mos("XMB0", "nmos", "IB", "IB", "VSS"),
                              mos("XMB2", "nmos", "PB", "IB", "VSS"), mos("XMCT", "nmos", "CTAIL", "IB", "VSS"),
                              mos("XMC1", "nmos", "PC", "CM", "CTAIL"), mos("XMC2", "nmos", "PR", "VCM", "CTAIL"),
                              mos("XMS4", "nmos", "SU", "IB", "VSS"), mos("XMS6", "nmos", "SUB", "SU", "VSS"),
                              mos("XMS8", "nmos", "SUG", "SUB", "VSS"), mos("XMS1", "nmos", "D1", "SUG", "VSS"),
                              mos("XMS2", "nmos", "D2", "SUG", "VSS")]),
    Row("nmos_upper", 1, 0, [dummy(m1[0]), m1[2], m2[2], m2[3], m1[3], dummy(m1[0]),
                             mos("XM9", "nmos", "OUTN", "IB", "VSS"), mos("XM10", "nmos", "OUTP", "IB", "VSS")]
        + [switches[name][0] for name in switch_order]
        + [mos("XMDNA", "nmos", "DA", "D1NA", "VREFN"), mos("XMDNB", "nmos", "DB", "D1NB", "VREFN")]),
    Row("pmos_lower", -1, 1, [dummy(m3[0]), m4[0], m3[0], dummy(m3[0]),
                              mos("XM5", "pmos", "D1", "PC", "VDD"), mos("XM6", "pmos", "D2", "PC", "VDD"),
                              mos("XMB1", "pmos", "PB", "PB", "VDD"), mos("XMXT", "pmos", "XS", "PB", "VDD"),
                              mos("XMX1", "pmos", "D1", "D2", "XS"), mos("XMX2", "pmos", "D2", "D1", "XS"),
                              mos("XMC3", "pmos", "PC", "PC", "VDD"), mos("XMC4", "pmos", "PR", "PR", "VDD"),
                              mos("XMS3", "pmos", "SU", "PR", "VDD"), mos("XMS5", "pmos", "SUB", "SU", "VDD"),
                              mos("XMS7", "pmos", "SUG", "SUB", "VDD")]),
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
    Capacitor("XCS1", "OUTP", "CM", sizes("XCS1")["w"]), Capacitor("XCS2", "OUTN", "CM", sizes("XCS2")["w"]),
    Resistor("XRTA", "TA", "ATP", l=sizes("XRTA")["l"]), Resistor("XRTB", "TB", "ATN", l=sizes("XRTB")["l"])]))

channels = [Channel(name) for name in "ABCD"]
draw.assign(rows, channels)

# test nets beside the rail
# The test switches are closed while int1 integrates in the trim. With the test pin next to DA,
# the opposite output reached GA through RDA and read as a smaller C1 in the held voltages, so
# the switch ends and their gate get tracks away from every net that leads to a virtual ground.
# ATP and ATN take the last tracks of the far channel.
for channel in channels:
    if "TB" in channel.nets:
        gate = "TEST" if "TEST" in channel.nets else "TESTB"
        for net in ("TA", gate, "TB"):
            channel.nets.remove(net)
        rail = max(("VDD", "VSS"), key=channel.nets.index)
        position = channel.nets.index(rail) + 1
        channel.nets[position:position] = ["TA", gate, "TB"]

draw.place_rows(rows, channels)

# capacitor banks east of the rows, reached from the west on their own layers

bank = draw.draw_banks(draw.layout)
bank_pins, bank_wires = draw.attach_bank(bank, rows, channels)
spans = draw.wire(rows, channels, bank_wires)
draw.label(LABELLED, channels, spans, bank_pins)

# doc/plots/int1_layout.png comes from here (make layout-plot: klayout -zz -rd png=FILE -r layout/int1.py)
draw.finish(globals().get("png"))
