v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {komtrim_tia
fully differential two-stage Miller OTA, PMOS input pair, Rf from each output side to its summing node,
triode CMFB through both stages, cross-coupled cm load on the first stage,
NMOS integrator on the reference strings, way out of both outputs high} 0 -1540 0 0 0.4 0.4 {}
T {diode for ib_tia, 10 ua a unit
at vov near 0.2 v} 820 -60 0 0 0.2 0.2 {}
T {split tail 30 ua,
l=1 like the diode} 390 -1160 0 0 0.2 0.2 {}
T {split tail 30 ua} 1490 -1160 0 0 0.2 0.2 {}
T {replica tail, 60 ua, twice mt1 so that vg
sees half the impedance of a load branch} 1030 -1262 0 0 0.2 0.2 {}
T {replica of the pair at its
current density} 700 -950 0 0 0.2 0.2 {}
T {replica half} 1150 -950 0 0 0.2 0.2 {}
T {cmfb diode, twice a load at twice
its current, so vg matches the loads} 1110 -805 0 0 0.2 0.2 {}
T {first-stage load,
copies md} 390 -760 0 0 0.2 0.2 {}
T {first-stage load,
copies md} 1490 -760 0 0 0.2 0.2 {}
T {sense string, stays in triode
down to 0.55 v outputs} 720 -470 0 0 0.2 0.2 {}
T {lower half, same size as msp1} 720 -440 0 0 0.2 0.2 {}
T {sense string on the minus tap} 1040 -470 0 0 0.2 0.2 {}
T {lower half, same size as msn1} 1040 -440 0 0 0.2 0.2 {}
T {reference string on vr, half as wide
as both sense strings, like ml against md} 330 -700 0 0 0.2 0.2 {}
T {lower half, same size as mr1a} 360 -470 0 0 0.2 0.2 {}
T {reference string on vr} 1490 -700 0 0 0.2 0.2 {}
T {lower half, same size as mr2a} 1490 -470 0 0 0.2 0.2 {}
T {300 ua source,
l=1 like the diode} 200 -1140 0 0 0.2 0.2 {}
T {300 ua source} 1700 -1140 0 0 0.2 0.2 {}
T {driver, small gate keeps the second pole
high; lvt keeps x1 low enough hot for
the input pair} 200 -600 0 0 0.2 0.2 {}
T {driver, lvt like mn1} 1660 -600 0 0 0.2 0.2 {}
T {two units in parallel between the
split tails: less degeneration keeps
the summing nodes within 90 mv in a
full-scale step} 640 -1070 0 0 0.2 0.2 {}
T {nulling resistor, 4.4 kohm puts
the zero near the second pole} 400 -890 0 0 0.2 0.2 {}
T {nulling resistor} 1460 -890 0 0 0.2 0.2 {}
T {miller cap, 0.67 pf, sized for the
differential margin at ff_cold} 200 -890 0 0 0.2 0.2 {}
T {miller cap} 1690 -890 0 0 0.2 0.2 {}
T {tap string, the sense gates at
3/8 and 5/8 see a quarter of vod} 580 60 0 0 0.2 0.2 {}
T {tap string unit} 580 360 0 0 0.2 0.2 {}
T {one unit, sets the lsb} 250 40 0 0 0.2 0.2 {}
T {one unit} 250 440 0 0 0.2 0.2 {}
T {5.2 pf, rf*cf near 25 ns holds
the summing node in a step} 10 40 0 0 0.2 0.2 {}
T {rf*cf near 25 ns} 10 420 0 0 0.2 0.2 {}
T {cmfb sign chain: voc up, sense strings conduct more, sn and vg fall,
ml1 and ml2 sink less, x1 and x2 rise, mn1 and mn2 sink more, voc falls} 0 800 0 0 0.25 0.25 {}
T {integrator sign chain: tm up, vr falls, reference strings conduct less,
r1 and r2 rise, ml1 and ml2 sink less, voc falls} 0 880 0 0 0.25 0.25 {}
T {feedback network} 20 -270 0 0 0.3 0.3 {}
T {cmfb integrator} 760 -270 0 0 0.3 0.3 {}
T {mirror output, same size as mcd} 870 -180 0 0 0.2 0.2 {}
T {mirror diode, pmos so that vr
can rise to vdd - 0.2 v. 72 um2 at
w/l=0.5, its offset reaches voc at 2/3} 1330 -180 0 0 0.2 0.2 {}
T {nmos pair takes its 0.9 v inputs
with the tail's headroom at any supply.
long and narrow for low gm, so the
integral path crosses under the
proportional path far below the
first-stage cm pole. 64 um2 for the
voc offset, w/l=0.25 keeps gm/ci} 910 320 0 0 0.2 0.2 {}
T {vcm side, same size as mca} 1330 100 0 0 0.2 0.2 {}
T {integrator tail, 1:1 with mnb,
3.2 ua} 1200 240 0 0 0.2 0.2 {}
T {3.5 ua for the nmos bias of
the integrator and the detector} 1600 -60 0 0 0.2 0.2 {}
T {nb diode, mirrors mt4's 3.5 ua} 1590 240 0 0 0.2 0.2 {}
T {4.2 pf, puts the integrator crossover well
below the cm unity-gain frequency} 630 295 0 0 0.2 0.2 {}
T {way out of both outputs high} 120 990 0 0 0.3 0.3 {}
T {first-stage common-mode load} 980 990 0 0 0.3 0.3 {}
T {mirror diode for mha} 345 1085 0 0 0.2 0.2 {}
T {64 times mha, which carries almost
nothing until tm is 0.15 v over vcm} 260 1210 0 0 0.2 0.2 {}
T {tm side, 1/64 of mhb} 490 1345 0 0 0.2 0.2 {}
T {detector tail, 4:1 with mnb,
15 ua} 370 1500 0 0 0.2 0.2 {}
T {lifts x1 once tm is
well above vcm} 640 1200 0 0 0.2 0.2 {}
T {lifts x2, same size
as mhp1} 860 1200 0 0 0.2 0.2 {}
T {the diode and cross-coupled pairs cancel
for differential signals and add about
2 gm in cm, so the first-stage cm pole
moves far above the integrator crossing
while the differential gain stays} 1000 1100 0 0 0.2 0.2 {}
T {x1 diode} 1070 1510 0 0 0.2 0.2 {}
T {same size as mxd1} 1290 1510 0 0 0.2 0.2 {}
T {same size as mxd1} 1510 1510 0 0 0.2 0.2 {}
T {x2 diode} 1730 1510 0 0 0.2 0.2 {}
T {l=0.75 lowers the lvt threshold, so
s1 sits 0.14 v below vdd at 1.42 v,
ss, -40 c, and the tails keep 80 % of
their current. shorter costs gm1 ro1,
and the gain at ff, 125 c, 1.62 v} 250 -1090 0 0 0.2 0.2 {}
T {short lvt pair, as m1} 1490 -1060 0 0 0.2 0.2 {}
N 0 -1300 1850 -1300 {}
N 0 -400 1940 -400 {}
N 600 -1210 600 -1300 {}
N 1400 -1210 1400 -1300 {}
N 1000 -1210 1000 -1300 {}
N 150 -1210 150 -1300 {}
N 1850 -1210 1850 -1300 {}
N 600 -490 600 -400 {}
N 1400 -490 1400 -400 {}
N 900 -490 900 -400 {}
N 1100 -490 1100 -400 {}
N 150 -610 150 -400 {}
N 1850 -610 1850 -400 {}
N 600 -1180 580 -1180 {}
N 580 -1180 580 -1210 {}
N 580 -1210 600 -1210 {}
N 600 -1000 580 -1000 {}
N 580 -1000 580 -1030 {}
N 580 -1030 600 -1030 {}
N 600 -520 580 -520 {}
N 580 -520 580 -490 {}
N 580 -490 600 -490 {}
N 150 -1180 130 -1180 {}
N 130 -1180 130 -1210 {}
N 130 -1210 150 -1210 {}
N 150 -640 130 -640 {}
N 130 -640 130 -610 {}
N 130 -610 150 -610 {}
N 1100 -520 1080 -520 {}
N 1080 -520 1080 -490 {}
N 1080 -490 1100 -490 {}
N 1100 -1000 1080 -1000 {}
N 1080 -1000 1080 -1030 {}
N 1080 -1030 1100 -1030 {}
N 1400 -1180 1420 -1180 {}
N 1420 -1180 1420 -1210 {}
N 1420 -1210 1400 -1210 {}
N 1400 -1000 1420 -1000 {}
N 1420 -1000 1420 -1030 {}
N 1420 -1030 1400 -1030 {}
N 1400 -520 1420 -520 {}
N 1420 -520 1420 -490 {}
N 1420 -490 1400 -490 {}
N 1850 -1180 1870 -1180 {}
N 1870 -1180 1870 -1210 {}
N 1870 -1210 1850 -1210 {}
N 1850 -640 1870 -640 {}
N 1870 -640 1870 -610 {}
N 1870 -610 1850 -610 {}
N 900 -520 920 -520 {}
N 920 -520 920 -490 {}
N 920 -490 900 -490 {}
N 900 -1000 920 -1000 {}
N 920 -1000 920 -1030 {}
N 920 -1030 900 -1030 {}
N 1000 -1180 1020 -1180 {}
N 1020 -1180 1020 -1210 {}
N 1020 -1210 1000 -1210 {}
N 600 -780 580 -780 {}
N 600 -640 580 -640 {}
N 1100 -640 1080 -640 {}
N 1400 -780 1420 -780 {}
N 1400 -640 1420 -640 {}
N 900 -640 920 -640 {}
N 1000 -780 1020 -780 {}
N 640 -1180 680 -1180 {}
N 190 -1180 230 -1180 {}
N 1360 -1180 1320 -1180 {}
N 960 -1180 920 -1180 {}
N 1810 -1180 1770 -1180 {}
N 600 -1150 600 -1030 {}
N 1400 -1150 1400 -1030 {}
N 600 -1100 770 -1100 {}
N 830 -1100 1400 -1100 {}
N 640 -1000 680 -1000 {}
N 1360 -1000 1320 -1000 {}
N 1000 -1150 1000 -1060 {}
N 900 -1060 1100 -1060 {}
N 900 -1060 900 -1030 {}
N 1100 -1060 1100 -1030 {}
N 860 -1000 820 -1000 {}
N 1140 -1000 1180 -1000 {}
N 900 -970 900 -940 {}
N 900 -940 1100 -940 {}
N 1100 -940 1100 -970 {}
N 1000 -940 1000 -860 {}
N 1000 -860 1000 -810 {}
N 640 -860 1360 -860 {}
N 640 -780 640 -860 {}
N 1360 -780 1360 -860 {}
N 960 -780 960 -860 {}
N 600 -970 600 -810 {}
N 1400 -970 1400 -810 {}
N 1000 -750 1000 -710 {}
N 900 -710 1100 -710 {}
N 900 -710 900 -670 {}
N 1100 -710 1100 -670 {}
N 900 -610 900 -550 {}
N 1100 -610 1100 -550 {}
N 860 -640 840 -640 {}
N 840 -640 840 -520 {}
N 840 -520 860 -520 {}
N 840 -580 800 -580 {}
N 1140 -640 1160 -640 {}
N 1160 -640 1160 -520 {}
N 1160 -520 1140 -520 {}
N 1160 -580 1200 -580 {}
N 600 -750 600 -670 {}
N 1400 -750 1400 -670 {}
N 600 -610 600 -550 {}
N 1400 -610 1400 -550 {}
N 640 -640 660 -640 {}
N 660 -640 660 -520 {}
N 660 -520 640 -520 {}
N 660 -580 700 -580 {}
N 1360 -640 1340 -640 {}
N 1340 -640 1340 -520 {}
N 1340 -520 1360 -520 {}
N 1340 -580 1300 -580 {}
N 150 -1150 150 -670 {}
N 1850 -1150 1850 -670 {}
N 0 -920 150 -920 {}
N 150 -920 270 -920 {}
N 330 -920 470 -920 {}
N 530 -920 600 -920 {}
N 2000 -920 1850 -920 {}
N 1850 -920 1730 -920 {}
N 1670 -920 1530 -920 {}
N 1470 -920 1400 -920 {}
N 190 -640 260 -640 {}
N 260 -640 260 -830 {}
N 260 -830 600 -830 {}
N 1810 -640 1740 -640 {}
N 1740 -640 1740 -830 {}
N 1740 -830 1400 -830 {}
N 0 -100 460 -100 {}
N 460 -100 460 -70 {}
N 100 -70 100 -100 {}
N 240 -70 240 -100 {}
N 0 20 240 20 {}
N 240 20 240 -10 {}
N 100 -10 100 20 {}
N 0 600 460 600 {}
N 460 600 460 550 {}
N 100 570 100 600 {}
N 240 570 240 600 {}
N 0 480 240 480 {}
N 240 480 240 510 {}
N 100 510 100 480 {}
N 260 -40 280 -40 {}
N 260 540 280 540 {}
N 460 -10 460 10 {}
N 460 70 460 90 {}
N 460 150 460 170 {}
N 460 160 520 160 {}
N 460 230 460 250 {}
N 460 240 520 240 {}
N 460 310 460 330 {}
N 460 320 520 320 {}
N 460 390 460 410 {}
N 460 470 460 490 {}
N 440 -40 440 520 {}
N 440 520 420 520 {}
N 800 -130 800 -200 {}
N 800 -100 820 -100 {}
N 820 -100 820 -130 {}
N 820 -130 800 -130 {}
N 0 -160 700 -160 {}
N 700 -160 700 -100 {}
N 700 -100 760 -100 {}
N 800 -70 800 -40 {}
N 800 -40 740 -40 {}
N 740 -40 740 -100 {}
N 860 160 820 160 {}
N 0 640 60 640 {}
N 500 -200 1800 -200 {}
N 500 700 1800 700 {}
N 1060 -70 1060 30 {}
N 1060 0 880 0 {}
N 880 0 880 220 {}
N 880 280 880 700 {}
N 880 160 840 160 {}
N 1060 -100 1040 -100 {}
N 1040 -100 1040 -130 {}
N 1040 -130 1060 -130 {}
N 1060 -130 1060 -200 {}
N 1300 -100 1320 -100 {}
N 1320 -100 1320 -130 {}
N 1320 -130 1300 -130 {}
N 1300 -130 1300 -200 {}
N 1100 -100 1260 -100 {}
N 1180 -100 1180 -40 {}
N 1180 -40 1300 -40 {}
N 1300 -70 1300 30 {}
N 1060 60 1040 60 {}
N 1100 60 1120 60 {}
N 1300 60 1320 60 {}
N 1260 60 1240 60 {}
N 1060 90 1060 120 {}
N 1060 120 1300 120 {}
N 1300 120 1300 90 {}
N 1180 120 1180 170 {}
N 1180 200 1160 200 {}
N 1160 200 1160 230 {}
N 1160 230 1180 230 {}
N 1180 230 1180 700 {}
N 1560 -100 1540 -100 {}
N 1540 -100 1540 -130 {}
N 1540 -130 1560 -130 {}
N 1600 -100 1620 -100 {}
N 1560 -130 1560 -200 {}
N 1560 -70 1560 170 {}
N 1560 200 1580 200 {}
N 1580 200 1580 230 {}
N 1580 230 1560 230 {}
N 1220 200 1520 200 {}
N 1500 200 1500 140 {}
N 1500 140 1560 140 {}
N 1560 230 1560 700 {}
N 100 1060 900 1060 {}
N 100 1600 1820 1600 {}
N 350 1460 370 1460 {}
N 370 1460 370 1490 {}
N 370 1490 350 1490 {}
N 310 1460 290 1460 {}
N 350 1490 350 1600 {}
N 240 1320 260 1320 {}
N 200 1320 180 1320 {}
N 240 1290 240 1060 {}
N 460 1320 440 1320 {}
N 500 1320 520 1320 {}
N 240 1350 240 1380 {}
N 240 1380 460 1380 {}
N 460 1380 460 1350 {}
N 350 1380 350 1430 {}
N 460 1160 440 1160 {}
N 440 1160 440 1130 {}
N 440 1130 460 1130 {}
N 460 1130 460 1060 {}
N 460 1190 460 1290 {}
N 620 1160 640 1160 {}
N 640 1160 640 1130 {}
N 640 1130 620 1130 {}
N 500 1160 580 1160 {}
N 540 1160 540 1220 {}
N 540 1220 460 1220 {}
N 620 1130 620 1060 {}
N 620 1190 620 1240 {}
N 840 1160 860 1160 {}
N 860 1160 860 1130 {}
N 860 1130 840 1130 {}
N 800 1160 780 1160 {}
N 840 1130 840 1060 {}
N 840 1190 840 1240 {}
N 1060 1460 1080 1460 {}
N 1080 1460 1080 1490 {}
N 1080 1490 1060 1490 {}
N 1020 1460 1000 1460 {}
N 1000 1460 1000 1410 {}
N 1000 1410 1060 1410 {}
N 1280 1460 1300 1460 {}
N 1300 1460 1300 1490 {}
N 1300 1490 1280 1490 {}
N 1240 1460 1220 1460 {}
N 1500 1460 1480 1460 {}
N 1480 1460 1480 1490 {}
N 1480 1490 1500 1490 {}
N 1540 1460 1560 1460 {}
N 1720 1460 1700 1460 {}
N 1700 1460 1700 1490 {}
N 1700 1490 1720 1490 {}
N 1760 1460 1780 1460 {}
N 1780 1460 1780 1410 {}
N 1780 1410 1720 1410 {}
N 1060 1490 1060 1600 {}
N 1060 1430 1060 1380 {}
N 1280 1490 1280 1600 {}
N 1280 1430 1280 1380 {}
N 1500 1490 1500 1600 {}
N 1500 1430 1500 1380 {}
N 1720 1490 1720 1600 {}
N 1720 1430 1720 1380 {}
N 1060 1380 1280 1380 {}
N 1500 1380 1720 1380 {}
N 1170 1380 1170 1340 {}
N 1610 1380 1610 1340 {}
C {devices/iopin.sym} 0 -1300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -400 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 20 0 1 {name=p3 lab=SUMP}
C {devices/iopin.sym} 0 480 0 1 {name=p4 lab=SUMN}
C {devices/opin.sym} 2000 -920 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 0 -920 0 1 {name=p6 lab=OUTN}
C {devices/ipin.sym} 0 -100 0 0 {name=p7 lab=FBP}
C {devices/ipin.sym} 0 600 0 0 {name=p8 lab=FBN}
C {devices/ipin.sym} 0 640 0 0 {name=p9 lab=VCM}
C {devices/iopin.sym} 0 -160 0 1 {name=p10 lab=IB_TIA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -100 0 0 {name=MPB L=1 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -1180 0 1 {name=MT1 L=1 W=8 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -1180 0 0 {name=MT2 L=1 W=8 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -1180 0 0 {name=MT3 L=1 W=8 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -1000 0 1 {name=M1 L=0.75 W=160 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -1000 0 0 {name=M2 L=0.75 W=160 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -1100 3 0 {name=RS1 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -1000 0 0 {name=M3A L=0.75 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -1000 0 1 {name=M3B L=0.75 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -780 0 0 {name=MD L=4 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -780 0 1 {name=ML1 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -780 0 0 {name=ML2 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 880 -640 0 0 {name=MSP1 L=0.9 W=0.42 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 880 -520 0 0 {name=MSP2 L=0.9 W=0.42 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1120 -640 0 1 {name=MSN1 L=0.9 W=0.42 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1120 -520 0 1 {name=MSN2 L=0.9 W=0.42 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 620 -640 0 1 {name=MR1A L=0.9 W=0.42 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 620 -520 0 1 {name=MR1B L=0.9 W=0.42 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -640 0 0 {name=MR2A L=0.9 W=0.42 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -520 0 0 {name=MR2B L=0.9 W=0.42 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 -40 0 0 {name=RT1 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 40 0 0 {name=RT2 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 120 0 0 {name=RT3 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 200 0 0 {name=RT4 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 280 0 0 {name=RT5 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 360 0 0 {name=RT6 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 440 0 0 {name=RT7 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 520 0 0 {name=RT8 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 170 -1180 0 1 {name=MP1 L=1 W=8 nf=1 mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1830 -1180 0 0 {name=MP2 L=1 W=8 nf=1 mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 170 -640 0 1 {name=MN1 L=0.5 W=30 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1830 -640 0 0 {name=MN2 L=0.5 W=30 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -920 1 0 {name=CC1 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -920 3 0 {name=CC2 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 -920 1 1 {name=RZ1 L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 -920 3 0 {name=RZ2 L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 -40 0 1 {name=RF1 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 540 2 0 {name=RF2 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -40 2 0 {name=CF1 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 540 0 0 {name=CF2 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -100 0 1 {name=MT4 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 200 0 0 {name=MNB L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 1 {name=MNT L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 60 0 1 {name=MCA L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 60 0 0 {name=MCB L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -100 0 0 {name=MCD L=12 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -100 0 1 {name=MCM L=12 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 250 0 0 {name=CI model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 330 1460 0 0 {name=MNH L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 1320 0 0 {name=MHB L=1 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1320 0 1 {name=MHA L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1160 0 1 {name=MHD L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1160 0 0 {name=MHP1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 1160 0 0 {name=MHP2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1460 0 0 {name=MXD1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1460 0 0 {name=MXC1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1460 0 1 {name=MXD2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1460 0 1 {name=MXC2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -780 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -640 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -640 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -780 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -640 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -640 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -780 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -1180 0 1 {name=l8 sig_type=std_logic lab=IB_TIA}
C {devices/lab_pin.sym} 230 -1180 0 1 {name=l9 sig_type=std_logic lab=IB_TIA}
C {devices/lab_pin.sym} 1320 -1180 0 0 {name=l10 sig_type=std_logic lab=IB_TIA}
C {devices/lab_pin.sym} 920 -1180 0 0 {name=l11 sig_type=std_logic lab=IB_TIA}
C {devices/lab_pin.sym} 1770 -1180 0 0 {name=l12 sig_type=std_logic lab=IB_TIA}
C {devices/lab_wire.sym} 690 -1100 0 0 {name=l13 sig_type=std_logic lab=S1}
C {devices/lab_wire.sym} 1360 -1100 0 0 {name=l14 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 800 -1080 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -1000 0 1 {name=l16 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1320 -1000 0 0 {name=l17 sig_type=std_logic lab=SUMN}
C {devices/lab_wire.sym} 1000 -1080 1 0 {name=l18 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=l19 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1180 -1000 0 1 {name=l20 sig_type=std_logic lab=SUMN}
C {devices/lab_wire.sym} 800 -860 0 0 {name=l21 sig_type=std_logic lab=VG}
C {devices/lab_wire.sym} 600 -890 1 0 {name=l22 sig_type=std_logic lab=X1}
C {devices/lab_wire.sym} 1400 -890 1 0 {name=l23 sig_type=std_logic lab=X2}
C {devices/lab_wire.sym} 1040 -710 0 0 {name=l24 sig_type=std_logic lab=SN}
C {devices/lab_wire.sym} 900 -580 1 0 {name=l25 sig_type=std_logic lab=SP}
C {devices/lab_wire.sym} 1100 -580 1 0 {name=l26 sig_type=std_logic lab=SM}
C {devices/lab_pin.sym} 800 -580 0 0 {name=l27 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1200 -580 0 1 {name=l28 sig_type=std_logic lab=GN}
C {devices/lab_wire.sym} 600 -710 1 0 {name=l29 sig_type=std_logic lab=R1}
C {devices/lab_wire.sym} 1400 -710 1 0 {name=l30 sig_type=std_logic lab=R2}
C {devices/lab_wire.sym} 600 -580 1 0 {name=l31 sig_type=std_logic lab=RA}
C {devices/lab_wire.sym} 1400 -580 1 0 {name=l32 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 700 -580 0 1 {name=l33 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1300 -580 0 0 {name=l34 sig_type=std_logic lab=VR}
C {devices/lab_wire.sym} 400 -920 0 0 {name=l35 sig_type=std_logic lab=Z1}
C {devices/lab_wire.sym} 1600 -920 0 0 {name=l36 sig_type=std_logic lab=Z2}
C {devices/lab_pin.sym} 500 -900 1 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 -900 1 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -40 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 540 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 460 0 0 0 {name=l41 sig_type=std_logic lab=TP1}
C {devices/lab_wire.sym} 460 80 0 0 {name=l42 sig_type=std_logic lab=TP2}
C {devices/lab_pin.sym} 520 160 0 1 {name=l43 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 520 240 0 1 {name=l44 sig_type=std_logic lab=TM}
C {devices/lab_pin.sym} 520 320 0 1 {name=l45 sig_type=std_logic lab=GN}
C {devices/lab_wire.sym} 460 400 0 0 {name=l46 sig_type=std_logic lab=TN2}
C {devices/lab_wire.sym} 460 480 0 0 {name=l47 sig_type=std_logic lab=TN1}
C {devices/lab_pin.sym} 420 520 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 700 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 640 0 1 {name=l51 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 840 160 0 0 {name=l52 sig_type=std_logic lab=VR}
C {devices/lab_wire.sym} 1300 0 1 0 {name=l53 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} 1040 60 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l55 sig_type=std_logic lab=TM}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 60 0 0 {name=l57 sig_type=std_logic lab=VCM}
C {devices/lab_wire.sym} 1120 120 0 0 {name=l58 sig_type=std_logic lab=SC}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l59 sig_type=std_logic lab=IB_TIA}
C {devices/lab_wire.sym} 1560 60 1 0 {name=l60 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 100 1060 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1600 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 290 1460 0 0 {name=l63 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 260 1320 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l65 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 440 1320 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 1320 0 1 {name=l67 sig_type=std_logic lab=TM}
C {devices/lab_wire.sym} 300 1380 0 0 {name=l68 sig_type=std_logic lab=SH}
C {devices/lab_wire.sym} 460 1260 1 0 {name=l69 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 620 1240 3 0 {name=l70 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 780 1160 0 0 {name=l71 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 840 1240 3 0 {name=l72 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1220 1460 0 0 {name=l73 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1560 1460 0 1 {name=l74 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1170 1340 1 0 {name=l75 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1610 1340 1 0 {name=l76 sig_type=std_logic lab=X2}
