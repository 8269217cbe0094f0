#!/usr/bin/env python3
from schematic import RESISTOR_UNIT_L, Schematic

NMOS = "nfet_01v8"
PMOS = "pfet_01v8"

sch = Schematic("komtrim_bias")
for kind, net in (("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IREF"), ("opin", "VBN"), ("opin", "VCN"),
                  ("iopin", "IB_TIA"), ("iopin", "IB_OPV"), ("iopin", "IB_OPC")):
    sch.port(kind, net)

# 16 units carry I_REF
sch.section("unit replica")
sch.mos(NMOS, "M1", 1, 0.5, "IREF", "VCN", "nr", "VSS", "cascode replica, 16 array cascodes", mult=16)
sch.mos(NMOS, "M2", 1, 12, "nr", "IREF", "VSS", "VSS",
        "source replica, 16 units at 0.5 uA, L=12 for 1 % unit matching", mult=16)
sch.resistor("R1", RESISTOR_UNIT_L, "IREF", "VBN", "VSS", "one resistor unit, filters VBN with the array gate load")

sch.section("cascode gate")
sch.mos(NMOS, "M3", 1, 12, "pg", "IREF", "VSS", "VSS", "4 units, 2 uA, no cascode so VCN starts from zero", mult=4)
sch.mos(PMOS, "M4", 2, 2, "pg", "pg", "VDD", "VDD", "mirror diode, 2 uA")
sch.mos(PMOS, "M5", 2, 2, "VCN", "pg", "VDD", "VDD", "matches M4")
sch.mos(NMOS, "M6", 1, 0.5, "VCN", "VCN", "nb", "VSS", "array cascode density, same body bias as the array", mult=4)
sch.mos(NMOS, "M7", 1, 8, "nb", "VCN", "VSS", "VSS",
        "triode, sets the source V_DS near 0.26 V, L=8 for headroom at ss 125 C")

sch.section("bias current sinks")
sch.mos(NMOS, "M8", 1, 0.5, "IB_TIA", "VCN", "nt", "VSS", "cascode, 40 units", mult=40)
sch.mos(NMOS, "M9", 1, 12, "nt", "VBN", "VSS", "VSS", "40 units, 20 uA", mult=40)
sch.mos(NMOS, "M10", 1, 0.5, "IB_OPV", "VCN", "nv", "VSS", "cascode, 10 units", mult=10)
sch.mos(NMOS, "M11", 1, 12, "nv", "VBN", "VSS", "VSS", "10 units, 5 uA", mult=10)
sch.mos(NMOS, "M12", 1, 0.5, "IB_OPC", "VCN", "nc", "VSS", "cascode, 10 units", mult=10)
sch.mos(NMOS, "M13", 1, 12, "nc", "VBN", "VSS", "VSS", "10 units, 5 uA", mult=10)

sch.section("wire load")
sch.wire_load("Cw1", "50f", "VBN")
sch.wire_load("Cw2", "50f", "VCN")

sch.write()
