#!/usr/bin/env python3
from schematic import RESISTOR_UNIT_L, Schematic

STRING_UNIT = 16
FILTER_UNITS = 8

sch = Schematic("komtrim_vcmref")
for kind, net in (("iopin", "VDD"), ("iopin", "VSS"), ("opin", "FB"), ("ipin", "OUT"), ("opin", "VCM")):
    sch.port(kind, net)

# three string units of 16 resistor units each, FB two string units above VSS
sch.section("divider string")
count = 3 * STRING_UNIT
nodes = ["OUT"] + ["S%d" % i for i in range(count - 1, 0, -1)] + ["VSS"]
nodes[STRING_UNIT] = "FB"
for i in range(count):
    reason = "resistor unit, 16 per string unit hold 4 uA" if i < 3 else "resistor unit"
    sch.resistor("RS%d" % (count - i), RESISTOR_UNIT_L, nodes[i], nodes[i + 1], "VSS", reason)

sch.section("output filter")
nodes = ["OUT"] + ["F%d" % i for i in range(1, FILTER_UNITS)] + ["VCM"]
for i in range(FILTER_UNITS):
    sch.resistor("RF%d" % (i + 1), RESISTOR_UNIT_L, nodes[i], nodes[i + 1], "VSS",
                 "filter unit, carries no current")
sch.mim("CF", 32, 32, "VCM", "VSS", "filter cap, about 2 pF")

sch.section("wire load")
sch.wire_load("Cw1", "10f", "OUT")
sch.wire_load("Cw2", "20f", "VCM")

sch.write()
