v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {komtrim_vcmref
fixed string of 3 string units from OUT to VSS, 16 resistor units each;
FB is taken two string units above VSS, so VCM = 1.5 x VREF} 0 -2080 0 0 0.4 0.4 {}
T {no device on VDD} 40 -1840 0 0 0.2 0.2 {}
T {resistor unit, 16 per string
unit hold 4 uA} 1110 -1690 0 0 0.2 0.2 {}
T {resistor unit} 810 -1690 0 0 0.2 0.2 {}
T {resistor unit} 510 -1690 0 0 0.2 0.2 {}
T {filter unit, carries no current} 1140 -1840 0 0 0.2 0.2 {}
T {filter cap, about 2 pF} 1980 -1650 0 0 0.2 0.2 {}
T {wire load
estimate} 220 -1690 0 0 0.2 0.2 {}
T {wire load
estimate} 2080 -1690 0 0 0.2 0.2 {}
N 1000 -1610 1000 -1570 {}
N 1000 -1510 1000 -1470 {}
N 1000 -1410 1000 -1370 {}
N 1000 -1310 1000 -1270 {}
N 1000 -1210 1000 -1170 {}
N 1000 -1110 1000 -1070 {}
N 1000 -1010 1000 -970 {}
N 1000 -910 1000 -870 {}
N 1000 -810 1000 -770 {}
N 1000 -710 1000 -670 {}
N 1000 -610 1000 -570 {}
N 1000 -510 1000 -470 {}
N 1000 -410 1000 -370 {}
N 1000 -310 1000 -270 {}
N 1000 -210 1000 -170 {}
N 700 -170 700 -210 {}
N 700 -270 700 -310 {}
N 700 -370 700 -410 {}
N 700 -470 700 -510 {}
N 700 -570 700 -610 {}
N 700 -670 700 -710 {}
N 700 -770 700 -810 {}
N 700 -870 700 -910 {}
N 700 -970 700 -1010 {}
N 700 -1070 700 -1110 {}
N 700 -1170 700 -1210 {}
N 700 -1270 700 -1310 {}
N 700 -1370 700 -1410 {}
N 700 -1470 700 -1510 {}
N 700 -1570 700 -1610 {}
N 400 -1610 400 -1570 {}
N 400 -1510 400 -1470 {}
N 400 -1410 400 -1370 {}
N 400 -1310 400 -1270 {}
N 400 -1210 400 -1170 {}
N 400 -1110 400 -1070 {}
N 400 -1010 400 -970 {}
N 400 -910 400 -870 {}
N 400 -810 400 -770 {}
N 400 -710 400 -670 {}
N 400 -610 400 -570 {}
N 400 -510 400 -470 {}
N 400 -410 400 -370 {}
N 400 -310 400 -270 {}
N 400 -210 400 -170 {}
N 400 -1670 400 -1700 {}
N 400 -1700 700 -1700 {}
N 700 -1700 700 -1670 {}
N 700 -110 700 -70 {}
N 700 -70 1000 -70 {}
N 1000 -70 1000 -110 {}
N 850 -70 850 -30 {}
N 400 -110 400 0 {}
N 380 -1640 380 0 {}
N 680 -1640 680 0 {}
N 980 -1640 940 -1640 {}
N 980 -1640 980 -140 {}
N 0 0 680 0 {}
N 0 -1760 1100 -1760 {}
N 1000 -1670 1000 -1760 {}
N 1160 -1760 1200 -1760 {}
N 1260 -1760 1300 -1760 {}
N 1360 -1760 1400 -1760 {}
N 1460 -1760 1500 -1760 {}
N 1560 -1760 1600 -1760 {}
N 1660 -1760 1700 -1760 {}
N 1760 -1760 1800 -1760 {}
N 1130 -1740 1830 -1740 {}
N 1860 -1760 2140 -1760 {}
N 1960 -1760 1960 -1720 {}
N 1960 -1660 1960 -1620 {}
N 200 -1760 200 -1720 {}
N 200 -1660 200 -1620 {}
N 2060 -1760 2060 -1720 {}
N 2060 -1660 2060 -1620 {}
N 2140 -70 2080 -70 {}
C {devices/iopin.sym} 0 -1860 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=VSS}
C {devices/opin.sym} 2140 -70 0 0 {name=p3 lab=FB}
C {devices/ipin.sym} 0 -1760 0 0 {name=p4 lab=OUT}
C {devices/opin.sym} 2140 -1760 0 0 {name=p5 lab=VCM}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -1640 0 0 {name=RS48 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -1540 0 0 {name=RS47 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -1440 0 0 {name=RS46 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -1340 0 0 {name=RS45 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -1240 0 0 {name=RS44 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -1140 0 0 {name=RS43 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -1040 0 0 {name=RS42 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -940 0 0 {name=RS41 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -840 0 0 {name=RS40 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -740 0 0 {name=RS39 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -640 0 0 {name=RS38 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -540 0 0 {name=RS37 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -440 0 0 {name=RS36 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -340 0 0 {name=RS35 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -240 0 0 {name=RS34 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -140 0 0 {name=RS33 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -140 2 1 {name=RS32 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -240 2 1 {name=RS31 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -340 2 1 {name=RS30 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -440 2 1 {name=RS29 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -540 2 1 {name=RS28 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -640 2 1 {name=RS27 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -740 2 1 {name=RS26 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -840 2 1 {name=RS25 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -940 2 1 {name=RS24 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -1040 2 1 {name=RS23 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -1140 2 1 {name=RS22 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -1240 2 1 {name=RS21 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -1340 2 1 {name=RS20 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -1440 2 1 {name=RS19 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -1540 2 1 {name=RS18 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -1640 2 1 {name=RS17 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -1640 0 0 {name=RS16 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -1540 0 0 {name=RS15 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -1440 0 0 {name=RS14 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -1340 0 0 {name=RS13 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -1240 0 0 {name=RS12 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -1140 0 0 {name=RS11 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -1040 0 0 {name=RS10 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -940 0 0 {name=RS9 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -840 0 0 {name=RS8 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -740 0 0 {name=RS7 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -640 0 0 {name=RS6 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -540 0 0 {name=RS5 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -440 0 0 {name=RS4 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -340 0 0 {name=RS3 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -240 0 0 {name=RS2 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -140 0 0 {name=RS1 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1130 -1760 3 0 {name=RF1 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1230 -1760 3 0 {name=RF2 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1330 -1760 3 0 {name=RF3 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1430 -1760 3 0 {name=RF4 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1530 -1760 3 0 {name=RF5 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1630 -1760 3 0 {name=RF6 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1730 -1760 3 0 {name=RF7 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1830 -1760 3 0 {name=RF8 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -1690 0 0 {name=CF model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/capa.sym} 200 -1690 0 0 {name=Cw1 m=1 value=10f}
C {devices/capa.sym} 2060 -1690 0 0 {name=Cw2 m=1 value=20f}
C {devices/lab_wire.sym} 1000 -1590 1 0 {name=l1 sig_type=std_logic lab=S47}
C {devices/lab_wire.sym} 1000 -1490 1 0 {name=l2 sig_type=std_logic lab=S46}
C {devices/lab_wire.sym} 1000 -1390 1 0 {name=l3 sig_type=std_logic lab=S45}
C {devices/lab_wire.sym} 1000 -1290 1 0 {name=l4 sig_type=std_logic lab=S44}
C {devices/lab_wire.sym} 1000 -1190 1 0 {name=l5 sig_type=std_logic lab=S43}
C {devices/lab_wire.sym} 1000 -1090 1 0 {name=l6 sig_type=std_logic lab=S42}
C {devices/lab_wire.sym} 1000 -990 1 0 {name=l7 sig_type=std_logic lab=S41}
C {devices/lab_wire.sym} 1000 -890 1 0 {name=l8 sig_type=std_logic lab=S40}
C {devices/lab_wire.sym} 1000 -790 1 0 {name=l9 sig_type=std_logic lab=S39}
C {devices/lab_wire.sym} 1000 -690 1 0 {name=l10 sig_type=std_logic lab=S38}
C {devices/lab_wire.sym} 1000 -590 1 0 {name=l11 sig_type=std_logic lab=S37}
C {devices/lab_wire.sym} 1000 -490 1 0 {name=l12 sig_type=std_logic lab=S36}
C {devices/lab_wire.sym} 1000 -390 1 0 {name=l13 sig_type=std_logic lab=S35}
C {devices/lab_wire.sym} 1000 -290 1 0 {name=l14 sig_type=std_logic lab=S34}
C {devices/lab_wire.sym} 1000 -190 1 0 {name=l15 sig_type=std_logic lab=S33}
C {devices/lab_wire.sym} 700 -190 1 0 {name=l16 sig_type=std_logic lab=S31}
C {devices/lab_wire.sym} 700 -290 1 0 {name=l17 sig_type=std_logic lab=S30}
C {devices/lab_wire.sym} 700 -390 1 0 {name=l18 sig_type=std_logic lab=S29}
C {devices/lab_wire.sym} 700 -490 1 0 {name=l19 sig_type=std_logic lab=S28}
C {devices/lab_wire.sym} 700 -590 1 0 {name=l20 sig_type=std_logic lab=S27}
C {devices/lab_wire.sym} 700 -690 1 0 {name=l21 sig_type=std_logic lab=S26}
C {devices/lab_wire.sym} 700 -790 1 0 {name=l22 sig_type=std_logic lab=S25}
C {devices/lab_wire.sym} 700 -890 1 0 {name=l23 sig_type=std_logic lab=S24}
C {devices/lab_wire.sym} 700 -990 1 0 {name=l24 sig_type=std_logic lab=S23}
C {devices/lab_wire.sym} 700 -1090 1 0 {name=l25 sig_type=std_logic lab=S22}
C {devices/lab_wire.sym} 700 -1190 1 0 {name=l26 sig_type=std_logic lab=S21}
C {devices/lab_wire.sym} 700 -1290 1 0 {name=l27 sig_type=std_logic lab=S20}
C {devices/lab_wire.sym} 700 -1390 1 0 {name=l28 sig_type=std_logic lab=S19}
C {devices/lab_wire.sym} 700 -1490 1 0 {name=l29 sig_type=std_logic lab=S18}
C {devices/lab_wire.sym} 700 -1590 1 0 {name=l30 sig_type=std_logic lab=S17}
C {devices/lab_wire.sym} 400 -1590 1 0 {name=l31 sig_type=std_logic lab=S15}
C {devices/lab_wire.sym} 400 -1490 1 0 {name=l32 sig_type=std_logic lab=S14}
C {devices/lab_wire.sym} 400 -1390 1 0 {name=l33 sig_type=std_logic lab=S13}
C {devices/lab_wire.sym} 400 -1290 1 0 {name=l34 sig_type=std_logic lab=S12}
C {devices/lab_wire.sym} 400 -1190 1 0 {name=l35 sig_type=std_logic lab=S11}
C {devices/lab_wire.sym} 400 -1090 1 0 {name=l36 sig_type=std_logic lab=S10}
C {devices/lab_wire.sym} 400 -990 1 0 {name=l37 sig_type=std_logic lab=S9}
C {devices/lab_wire.sym} 400 -890 1 0 {name=l38 sig_type=std_logic lab=S8}
C {devices/lab_wire.sym} 400 -790 1 0 {name=l39 sig_type=std_logic lab=S7}
C {devices/lab_wire.sym} 400 -690 1 0 {name=l40 sig_type=std_logic lab=S6}
C {devices/lab_wire.sym} 400 -590 1 0 {name=l41 sig_type=std_logic lab=S5}
C {devices/lab_wire.sym} 400 -490 1 0 {name=l42 sig_type=std_logic lab=S4}
C {devices/lab_wire.sym} 400 -390 1 0 {name=l43 sig_type=std_logic lab=S3}
C {devices/lab_wire.sym} 400 -290 1 0 {name=l44 sig_type=std_logic lab=S2}
C {devices/lab_wire.sym} 400 -190 1 0 {name=l45 sig_type=std_logic lab=S1}
C {devices/lab_wire.sym} 550 -1700 0 0 {name=l46 sig_type=std_logic lab=S16}
C {devices/lab_pin.sym} 850 -30 1 0 {name=l47 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 940 -1640 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1180 -1760 0 0 {name=l49 sig_type=std_logic lab=F1}
C {devices/lab_wire.sym} 1280 -1760 0 0 {name=l50 sig_type=std_logic lab=F2}
C {devices/lab_wire.sym} 1380 -1760 0 0 {name=l51 sig_type=std_logic lab=F3}
C {devices/lab_wire.sym} 1480 -1760 0 0 {name=l52 sig_type=std_logic lab=F4}
C {devices/lab_wire.sym} 1580 -1760 0 0 {name=l53 sig_type=std_logic lab=F5}
C {devices/lab_wire.sym} 1680 -1760 0 0 {name=l54 sig_type=std_logic lab=F6}
C {devices/lab_wire.sym} 1780 -1760 0 0 {name=l55 sig_type=std_logic lab=F7}
C {devices/lab_pin.sym} 1830 -1740 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 -1620 1 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -1620 1 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 -1620 1 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -70 0 0 {name=l60 sig_type=std_logic lab=FB}
