#!/usr/bin/env python3
from schematic import Schematic

NMOS = "nfet_01v8"
NLVT = "nfet_01v8_lvt"

# units is a parameter of the subcircuit, set on the instance by the array
sch = Schematic("komtrim_csc")
for kind, net in (("iopin", "VSS"), ("ipin", "VBN"), ("ipin", "VCN"), ("ipin", "SWP"), ("ipin", "SWN"),
                  ("iopin", "SUMP"), ("iopin", "SUMN")):
    sch.port(kind, net)

sch.section("unit source and cascode")
sch.mos(NMOS, "M1", 1, 12, "ns", "VBN", "VSS", "VSS", "unit source 0.5 uA, W=1 L=12 for 1 % sigma per unit", mult="units")
sch.mos(NMOS, "M2", 1, 0.5, "nc", "VCN", "ns", "VSS", "cascode, W/L=2 keeps V_DSAT near 90 mV at ss 125 C", mult="units")

sch.section("switch pair")
sch.mos(NLVT, "M3", 0.42, 0.15, "SUMP", "SWP", "nc", "VSS", "lvt switch, minimum size, on with its source near 0.55 V",
        mult="units")
sch.mos(NLVT, "M4", 0.42, 0.15, "SUMN", "SWN", "nc", "VSS", "matches M3", mult="units")

sch.section("wire load")
sch.wire_load("Cw1", "'units*1f+1f'", "nc")

sch.write()
