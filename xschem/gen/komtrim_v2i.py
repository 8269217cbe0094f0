#!/usr/bin/env python3
from schematic import RESISTOR_UNIT_L, Schematic

# res_high_po_1p41 at tt, 27 C: head resistance and body ohm per um of length
HEAD = 345.8312 / (1.409 + 0.1558)
BODY = 325.0 * (1 - 0.514e-3 * 3 + 0.122e-5 * 9) / 1.409
UNIT = HEAD + BODY * (RESISTOR_UNIT_L + 0.247)

LVT = "pfet_01v8_lvt"
NMOS = "nfet_01v8"
PMOS = "pfet_01v8"
DEGENERATION_UNITS = 3
CASCODE_TAP = 8
SEGMENT_COPIES = 3


def piece_length(resistance):
    return round((resistance - HEAD) / BODY - 0.247, 2)


def tap_resistance(gtrim):
    return 16 * UNIT / (1 + 0.0025 * (gtrim - 16))


sch = Schematic("komtrim_v2i")
ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VREF"), ("ipin", "OPOUT"), ("opin", "FB")]
ports += [("ipin", "GTRIM%d" % bit) for bit in (4, 3, 2, 1, 0)]
ports += [("iopin", "IREF")]
for kind, net in ports:
    sch.port(kind, net)

sch.section("source degeneration")


def chain(prefix, top, bottom, reason):
    nodes = [top] + ["%s%d" % (prefix, i) for i in range(1, DEGENERATION_UNITS)] + [bottom]
    for i in range(DEGENERATION_UNITS):
        sch.resistor("R%s%d" % (prefix, i + 1), RESISTOR_UNIT_L, nodes[i], nodes[i + 1], "VSS", reason)


chain("SP", "VDD", "SP", "degeneration, 3 units cut the pass gm for phase margin and aid matching")
chain("SC", "VDD", "SC", "matches RSP")

sch.section("pass device and copy")
sch.mos(LVT, "MP", 16, 4, "A", "OPOUT", "SP", "VDD",
        "pass device, lvt W/L=4 keeps the gate above 0.5 V at ss cold, 64 um2 for matching")
sch.mos(LVT, "MC", 16, 4, "B", "OPOUT", "SC", "VDD", "I_REF copy, identical to MP")
sch.mos(LVT, "MPC", 16, 1, "TOP", "VC", "A", "A", "cascode, bulk on source, the 8-unit tap leaves mp saturated down to 1.47 v at ss cold")
sch.mos(LVT, "MCC", 16, 1, "IREF", "VC", "B", "B", "identical to MPC so B follows A")

sch.section("start-up")
sch.mos(PMOS, "MU1", 0.42, 15, "START", "VSS", "VDD", "VDD", "weak pull-up, L=15 gives about 0.5 uA")
sch.mos(NMOS, "MU2", 4, 0.5, "START", "IREF", "VSS", "VSS", "clears START once the bias diode conducts")
sch.mos(NMOS, "MU3", 0.42, 1, "OPOUT", "START", "VSS", "VSS", "start-up kick, pulls the pass gate low")

# one trim step is below the head resistance of a piece, so each step is three pieces in parallel
sch.section("trim segments")
taps = ["TOP"] + ["T%d" % gtrim for gtrim in range(1, 32)]
for gtrim in range(31):
    step = tap_resistance(gtrim) - tap_resistance(gtrim + 1)
    length = piece_length(SEGMENT_COPIES * step)
    for copy in range(SEGMENT_COPIES):
        sch.resistor("RT%d%s" % (gtrim, "ABCD"[copy]), length, taps[gtrim], taps[gtrim + 1], "VSS",
                     "trim step %.1f ohm, three in parallel" % step)

sch.section("string units")
rest = UNIT - (tap_resistance(16) - tap_resistance(31))
sch.resistor("RREST", piece_length(rest), "T31", "U15", "VSS", "rest of the split unit, %.0f ohm" % rest)
units = ["VC" if i == CASCODE_TAP else "U%d" % i for i in range(15, 0, -1)] + ["VSS"]
for i in range(15):
    sch.resistor("RU%d" % (15 - i), RESISTOR_UNIT_L, units[i], units[i + 1], "VSS", "resistor unit")

sch.section("select inverters")
for bit in range(5):
    sch.mos(PMOS, "MIP%d" % bit, 0.84, 0.15, "GB%d" % bit, "GTRIM%d" % bit, "VDD", "VDD",
            "static inverter, minimum size")
    sch.mos(NMOS, "MIN%d" % bit, 0.42, 0.15, "GB%d" % bit, "GTRIM%d" % bit, "VSS", "VSS",
            "static inverter, minimum size")

# binary tree, GTRIM0 picks between neighbouring taps
level = taps
for bit in range(5):
    sch.section("tap mux, GTRIM%d" % bit)
    outputs = ["FB"] if bit == 4 else ["X%d_%d" % (bit + 1, j) for j in range(len(level) // 2)]
    for j, output in enumerate(outputs):
        for side in (0, 1):
            source = level[2 * j + side]
            nmos_gate, pmos_gate = ("GB%d" % bit, "GTRIM%d" % bit) if side == 0 else ("GTRIM%d" % bit, "GB%d" % bit)
            sch.mos(NMOS, "MN%d_%d" % (bit, 2 * j + side), 1.5, 0.15, source, nmos_gate, output, "VSS",
                    "sense switch, no current, W=1.5 keeps the tree pole high")
            sch.mos(PMOS, "MQ%d_%d" % (bit, 2 * j + side), 1.5, 0.15, output, pmos_gate, source, "VDD",
                    "sense switch, no current, W=1.5 keeps the tree pole high")
    level = outputs

sch.section("wire load")
sch.wire_load("Cw1", "10f", "TOP")
sch.wire_load("Cw2", "5f", "FB")
sch.wire_load("Cw3", "3f", "OPOUT")

sch.write()
