#!/usr/bin/env python3
from schematic import Schematic

sch = Schematic("komtrim_swdrv")
for kind, net in (("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "CLK"), ("ipin", "RST_N"), ("ipin", "D"),
                  ("opin", "SWP"), ("opin", "SWN")):
    sch.port(kind, net)


def nmos(name, W, L, D, G, S, reason):
    sch.mos("nfet_01v8", name, W, L, D, G, S, "VSS", reason)


def pmos(name, W, L, D, G, S, reason):
    sch.mos("pfet_01v8", name, W, L, D, G, S, "VDD", reason)


sch.section("clock inverter")
pmos("M1", 0.84, 0.15, "clkb", "CLK", "VDD", "single stage so the latch closes fast")
nmos("M2", 0.42, 0.15, "clkb", "CLK", "VSS", "minimum")

sch.section("input gate, open while CLK is low")
pmos("M3", 0.84, 0.15, "x", "CLK", "D", "input gate")
nmos("M4", 0.42, 0.15, "x", "clkb", "D", "input gate")

# y is the inverted latch state
sch.section("reset nand")
pmos("M5", 0.84, 0.15, "y", "x", "VDD", "2x nmos width")
pmos("M6", 0.84, 0.15, "y", "RST_N", "VDD", "2x nmos width")
nmos("M7", 0.42, 0.15, "y", "x", "na", "minimum")
nmos("M8", 0.42, 0.15, "na", "RST_N", "VSS", "minimum")

sch.section("keeper, on while CLK is high")
pmos("M9", 0.42, 0.15, "kp", "y", "VDD", "weak keeper")
pmos("M10", 0.42, 0.15, "x", "clkb", "kp", "weak keeper")
nmos("M11", 0.42, 0.15, "x", "CLK", "kn", "weak keeper")
nmos("M12", 0.42, 0.15, "kn", "y", "VSS", "weak keeper")

sch.section("true state")
pmos("M13", 0.84, 0.15, "q", "y", "VDD", "2x nmos width")
nmos("M14", 0.42, 0.15, "q", "y", "VSS", "minimum")

# cross-coupled through the delays so the rising output leads
sch.section("output nands")
pmos("M15", 1.5, 0.15, "SWP", "y", "VDD", "drives a 16 unit switch gate")
pmos("M16", 1.5, 0.15, "SWP", "swnd", "VDD", "drives a 16 unit switch gate")
nmos("M17", 1, 0.15, "SWP", "y", "pa", "series pair, 1 um each")
nmos("M18", 1, 0.15, "pa", "swnd", "VSS", "series pair, 1 um each")
pmos("M19", 1.5, 0.15, "SWN", "q", "VDD", "drives a 16 unit switch gate")
pmos("M20", 1.5, 0.15, "SWN", "swpd", "VDD", "drives a 16 unit switch gate")
nmos("M21", 1, 0.15, "SWN", "q", "pb", "series pair, 1 um each")
nmos("M22", 1, 0.15, "pb", "swpd", "VSS", "series pair, 1 um each")

# the falling output waits for the rising one
sch.section("overlap delays")
pmos("M23", 0.84, 0.15, "swpi", "SWP", "VDD", "2x nmos width")
nmos("M24", 0.42, 0.5, "swpi", "SWP", "VSS", "L=0.5 slows the falling side for overlap")
pmos("M25", 0.84, 0.15, "swpd", "swpi", "VDD", "2x nmos width")
nmos("M26", 0.42, 0.15, "swpd", "swpi", "VSS", "minimum")
pmos("M27", 0.84, 0.15, "swni", "SWN", "VDD", "2x nmos width")
nmos("M28", 0.42, 0.5, "swni", "SWN", "VSS", "L=0.5 slows the falling side for overlap")
pmos("M29", 0.84, 0.15, "swnd", "swni", "VDD", "2x nmos width")
nmos("M30", 0.42, 0.15, "swnd", "swni", "VSS", "minimum")

sch.section("wire load")
sch.wire_load("Cw1", "5f", "SWP")
sch.wire_load("Cw2", "5f", "SWN")

sch.write()
