#!/usr/bin/env python3
from schematic import RESISTOR_UNIT_L, Schematic

LVT = "pfet_01v8_lvt"
NMOS = "nfet_01v8"
NLVT = "nfet_01v8_lvt"
NVT = "nfet_03v3_nvt"

sch = Schematic("komtrim_tia")
for kind, net in (("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "SUMP"), ("iopin", "SUMN"),
                  ("opin", "OUTP"), ("opin", "OUTN"), ("ipin", "FBP"), ("ipin", "FBN"),
                  ("ipin", "VCM"), ("iopin", "IB_TIA")):
    sch.port(kind, net)

sch.section("bias and tails")
sch.mos(LVT, "MPB", 8, 1, "IB_TIA", "IB_TIA", "VDD", "VDD", "diode for ib_tia, 10 ua a unit at vov near 0.2 v", mult=2)
sch.mos(LVT, "MT1", 8, 1, "S1", "IB_TIA", "VDD", "VDD", "split tail 30 ua, l=1 like the diode", mult=3)
sch.mos(LVT, "MT2", 8, 1, "S2", "IB_TIA", "VDD", "VDD", "split tail 30 ua", mult=3)
sch.mos(LVT, "MT3", 8, 1, "S3", "IB_TIA", "VDD", "VDD", "replica tail, same vsd as mt1 and mt2", mult=3)

sch.section("input pair")
sch.mos(LVT, "M1", 40, 1, "X1", "SUMP", "S1", "S1", "lvt pair for summing nodes near 0.6 v, l=1 for gain")
sch.mos(LVT, "M2", 40, 1, "X2", "SUMN", "S2", "S2", "lvt pair")
sch.resistor("RS1", RESISTOR_UNIT_L, "S1", "S2", "VSS",
             "one unit between the split tails lowers gm1 so the cm loop keeps up")
sch.mos(LVT, "M3A", 20, 1, "VG", "SUMP", "S3", "S3", "replica of the pair at its current density")
sch.mos(LVT, "M3B", 20, 1, "VG", "SUMN", "S3", "S3", "replica half")

sch.section("cmfb diode and first-stage loads")
sch.mos(NLVT, "MD", 16, 4, "VG", "VG", "SN", "VSS", "cmfb diode, l=4 and w=16 put its vds within 10 mv of the loads")
sch.mos(NLVT, "ML1", 16, 4, "X1", "VG", "R1", "VSS", "first-stage load, copies md")
sch.mos(NLVT, "ML2", 16, 4, "X2", "VG", "R2", "VSS", "first-stage load, copies md")

sch.section("triode sense and reference strings")
sch.mos(NVT, "MSP1", 0.42, 0.9, "SN", "GP", "SP", "VSS", "sense string, stays in triode down to 0.55 v outputs", mult=5)
sch.mos(NVT, "MSP2", 0.42, 0.9, "SP", "GP", "VSS", "VSS", "lower half, same size as msp1", mult=5)
sch.mos(NVT, "MSN1", 0.42, 0.9, "SN", "GN", "SM", "VSS", "sense string on the minus tap", mult=5)
sch.mos(NVT, "MSN2", 0.42, 0.9, "SM", "GN", "VSS", "VSS", "lower half, same size as msn1", mult=5)
sch.mos(NVT, "MR1A", 0.42, 0.9, "R1", "VR", "RA", "VSS",
        "reference string on vr, as wide as both sense strings together", mult=10)
sch.mos(NVT, "MR1B", 0.42, 0.9, "RA", "VR", "VSS", "VSS", "lower half, same size as mr1a", mult=10)
sch.mos(NVT, "MR2A", 0.42, 0.9, "R2", "VR", "RB", "VSS", "reference string on vr", mult=10)
sch.mos(NVT, "MR2B", 0.42, 0.9, "RB", "VR", "VSS", "VSS", "lower half, same size as mr2a", mult=10)

sch.section("sense taps")
taps = ["FBP", "TP1", "TP2", "GP", "TM", "GN", "TN2", "TN1", "FBN"]
for i in range(8):
    reason = "tap string, the sense gates at 3/8 and 5/8 see a quarter of vod" if i == 0 else "tap string unit"
    sch.resistor("RT%d" % (i + 1), RESISTOR_UNIT_L, taps[i], taps[i + 1], "VSS", reason)

sch.section("second stage")
sch.mos(LVT, "MP1", 8, 1, "OUTN", "IB_TIA", "VDD", "VDD", "300 ua source, l=1 like the diode", mult=30)
sch.mos(LVT, "MP2", 8, 1, "OUTP", "IB_TIA", "VDD", "VDD", "300 ua source", mult=30)
sch.mos(NLVT, "MN1", 30, 0.5, "OUTN", "X1", "VSS", "VSS",
        "driver, small gate keeps the second pole high; lvt keeps x1 low enough hot for the input pair")
sch.mos(NLVT, "MN2", 30, 0.5, "OUTP", "X2", "VSS", "VSS", "driver, lvt like mn1")
sch.mim("CC1", 16, 16, "Z1", "OUTN", "miller cap, 0.53 pf")
sch.mim("CC2", 16, 16, "Z2", "OUTP", "miller cap")
sch.resistor("RZ1", 18, "X1", "Z1", "VSS", "nulling resistor, 4.4 kohm puts the zero near the second pole")
sch.resistor("RZ2", 18, "X2", "Z2", "VSS", "nulling resistor")

sch.section("feedback")
sch.resistor("RF1", RESISTOR_UNIT_L, "FBP", "SUMP", "VSS", "one unit, sets the lsb")
sch.resistor("RF2", RESISTOR_UNIT_L, "FBN", "SUMN", "VSS", "one unit")
sch.mim("CF1", 25, 25, "SUMP", "FBP", "5.2 pf, rf*cf near 25 ns holds the summing node in a step", mf=4)
sch.mim("CF2", 25, 25, "SUMN", "FBN", "rf*cf near 25 ns", mf=4)

sch.section("cmfb integrator")
sch.mos(LVT, "MT4", 2, 1, "SC", "IB_TIA", "VDD", "VDD", "2.5 ua tail slews ci at 0.6 v/us; at ss_cold it runs in triode at 1.2 ua")
sch.mos(LVT, "MCA", 32, 4, "VR", "TM", "SC", "SC", "tm side, 128 um2 keeps the pair offset near 1.7 mv sigma")
sch.mos(LVT, "MCB", 32, 4, "CD", "VCM", "SC", "SC", "vcm side, same size as mca")
sch.mos(NMOS, "MCD", 2, 16, "CD", "CD", "VSS", "VSS", "mirror diode, long and strong so its mismatch refers small to the pair")
sch.mos(NMOS, "MCM", 2, 16, "VR", "CD", "VSS", "VSS", "mirror output, same size as mcd")
sch.mim("CI", 45, 45, "VR", "VSS", "4.2 pf, puts the integrator crossover well below the cm unity-gain frequency")

sch.section("way out of both outputs high")
sch.mos(LVT, "MT5", 8, 1, "SH", "IB_TIA", "VDD", "VDD", "10 ua detector tail, one unit of the diode; 5.6 ua in triode at ss_cold")
sch.mos(LVT, "MHA", 64, 1, "VSS", "TM", "SH", "SH", "64 times mhb1 plus mhb2, holds the detector off until tm is near 0.1 v above vcm")
sch.mos(LVT, "MHB1", 0.5, 1, "X1", "VCM", "SH", "SH", "lifts x1 once tm is well above vcm")
sch.mos(LVT, "MHB2", 0.5, 1, "X2", "VCM", "SH", "SH", "lifts x2, same size as mhb1")

sch.note("cmfb sign chain: voc up, sense strings conduct more, sn and vg fall,\n"
         "ml1 and ml2 sink less, x1 and x2 rise, mn1 and mn2 sink more, voc falls")
sch.note("integrator sign chain: tm up, vr falls, reference strings conduct less,\n"
         "r1 and r2 rise, ml1 and ml2 sink less, voc falls")

sch.write()
