#!/usr/bin/env python3
from schematic import RESISTOR_UNIT_L, Schematic

LVT = "pfet_01v8_lvt"
NMOS = "nfet_01v8"

sch = Schematic("komtrim_opamp")
for kind, net in (("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"),
                  ("opin", "OUT"), ("iopin", "IB")):
    sch.port(kind, net)

sch.section("bias and sources")
sch.mos(LVT, "MB", 8, 2, "IB", "IB", "VDD", "VDD", "bias diode, W/L=4 keeps IB near VDD-0.7 V")
sch.mos(LVT, "MT", 8, 2, "TAIL", "IB", "VDD", "VDD", "tail, two diode copies for 10 uA", mult=2)
sch.mos(LVT, "ML", 8, 2, "OUT", "IB", "VDD", "VDD", "second stage source, two copies for 10 uA", mult=2)

sch.section("input pair")
sch.mos(LVT, "M1", 32, 1, "N1", "INN", "TAIL", "TAIL",
        "input pair, lvt with bulk on tail for headroom at 0.6 V in, 32 um2 for offset")
sch.mos(LVT, "M2", 32, 1, "N2", "INP", "TAIL", "TAIL", "matches M1")

sch.section("mirror load and driver")
sch.mos(NMOS, "M3", 4, 2, "N1", "N1", "VSS", "VSS", "mirror load, L=2 for matching")
sch.mos(NMOS, "M4", 4, 2, "N2", "N1", "VSS", "VSS", "matches M3")
sch.mos(NMOS, "M7", 4, 2, "OUT", "N2", "VSS", "VSS", "driver, two M3 copies for 10 uA", mult=2)

sch.section("compensation")
nodes = ["N2", "RZ1", "RZ2", "CZ"]
for i in range(3):
    sch.resistor("RZ%d" % (i + 1), RESISTOR_UNIT_L, nodes[i], nodes[i + 1], "VSS",
                 "zero nulling, 3 units put the zero in the left half plane")
sch.mim("CC", 48, 48, "CZ", "OUT", "compensation, 4.6 pF keeps the v2i loop below 20 MHz")

sch.section("wire load")
sch.wire_load("Cw1", "2f", "N2")
sch.wire_load("Cw2", "3f", "OUT")

sch.write()
