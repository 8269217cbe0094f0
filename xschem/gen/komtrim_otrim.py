#!/usr/bin/env python3
from schematic import Schematic

NMOS = "nfet_01v8"
PMOS = "pfet_01v8"
NLVT = "nfet_01v8_lvt"

sch = Schematic("komtrim_otrim")
ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VBN"), ("ipin", "VCN")]
ports += [("ipin", "OTRIM%d" % bit) for bit in (5, 4, 3, 2, 1, 0)]
ports += [("iopin", "SUMP"), ("iopin", "SUMN")]
for kind, net in ports:
    sch.port(kind, net)

count = [0]


def device(model, W, L, mult, D, G, S, reason):
    count[0] += 1
    body = "VDD" if model.startswith("pfet") else "VSS"
    sch.mos(model, "M%d" % count[0], W, L, D, G, S, body, reason, mult=mult)


sch.section("sign")
device(PMOS, 0.84, 0.15, 1, "sn", "OTRIM5", "VDD", "minimum")
device(NMOS, 0.42, 0.15, 1, "sn", "OTRIM5", "VSS", "minimum")
device(PMOS, 0.84, 0.15, 1, "sp", "sn", "VDD", "minimum")
device(NMOS, 0.42, 0.15, 1, "sp", "sn", "VSS", "minimum")

for bit in (4, 3, 2, 1, 0):
    units = 2 ** bit
    pin, off, on_p, on_n, source, cascode = ("OTRIM%d" % bit, "off%d" % bit, "gp%d" % bit, "gn%d" % bit,
                                             "ns%d" % bit, "nc%d" % bit)

    # gp is the bit and not the sign, gn the bit and the sign
    sch.section("bit %d, weight %d, decode" % (bit, units))
    device(PMOS, 0.84, 0.15, 1, off, pin, "VDD", "minimum")
    device(NMOS, 0.42, 0.15, 1, off, pin, "VSS", "minimum")
    device(PMOS, 1.68, 0.15, 1, "pa%d" % bit, off, "VDD", "nor stack, 2x width")
    device(PMOS, 1.68, 0.15, 1, on_p, "sp", "pa%d" % bit, "nor stack, 2x width")
    device(NMOS, 0.42, 0.15, 1, on_p, off, "VSS", "minimum")
    device(NMOS, 0.42, 0.15, 1, on_p, "sp", "VSS", "minimum")
    device(PMOS, 1.68, 0.15, 1, "pb%d" % bit, off, "VDD", "nor stack, 2x width")
    device(PMOS, 1.68, 0.15, 1, on_n, "sn", "pb%d" % bit, "nor stack, 2x width")
    device(NMOS, 0.42, 0.15, 1, on_n, off, "VSS", "minimum")
    device(NMOS, 0.42, 0.15, 1, on_n, "sn", "VSS", "minimum")

    # an unused cell dumps its current to VDD so the cascode never floats
    sch.section("bit %d, weight %d, current cell" % (bit, units))
    device(NLVT, 0.42, 0.15, units, "SUMP", on_p, cascode, "lvt switch, csc size")
    device(NLVT, 0.42, 0.15, units, "SUMN", on_n, cascode, "lvt switch, csc size")
    device(NLVT, 0.42, 0.15, units, "VDD", off, cascode, "dump switch")
    device(NMOS, 1, 0.5, units, cascode, "VCN", source, "csc cascode")
    device(NMOS, 1, 12, units, source, "VBN", "VSS", "csc unit source, 0.5 uA each")

sch.section("wire load")
sch.wire_load("Cw1", "10f", "SUMP")
sch.wire_load("Cw2", "10f", "SUMN")

sch.write()
