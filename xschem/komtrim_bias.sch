v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {komtrim_bias
cascode NMOS bias bank, 16 units carry I_REF} -100 -780 0 0 0.4 0.4 {}
T {cascode replica,
16 array cascodes} 420 -215 0 0 0.2 0.2 {}
T {source replica, 16 units at 0.5 uA,
L=12 for 1 % unit matching} 420 -95 0 0 0.2 0.2 {}
T {one resistor unit, filters VBN
with the array gate load} 60 -425 0 0 0.2 0.2 {}
T {wire load estimate} 560 -395 0 0 0.2 0.2 {}
T {4 units, 2 uA, no cascode
so VCN starts from zero} 880 -95 0 0 0.2 0.2 {}
T {mirror diode, 2 uA} 610 -540 0 0 0.2 0.2 {}
T {matches M4} 1300 -540 0 0 0.2 0.2 {}
T {array cascode density,
same body bias as the array} 1300 -215 0 0 0.2 0.2 {}
T {triode, sets the source V_DS
near 0.26 V, L=8 for headroom
at ss 125 C} 1300 -95 0 0 0.2 0.2 {}
T {wire load estimate} 1360 -315 0 0 0.2 0.2 {}
T {cascode, 40 units} 1730 -215 0 0 0.2 0.2 {}
T {40 units, 20 uA} 1730 -95 0 0 0.2 0.2 {}
T {cascode, 10 units} 2010 -215 0 0 0.2 0.2 {}
T {10 units, 5 uA} 2010 -95 0 0 0.2 0.2 {}
T {cascode, 10 units} 2290 -215 0 0 0.2 0.2 {}
T {10 units, 5 uA} 2290 -95 0 0 0.2 0.2 {}
N -100 -600 1180 -600 {}
N -100 0 2180 0 {}
N 780 -510 780 -600 {}
N 1180 -510 1180 -600 {}
N 320 -50 320 0 {}
N 780 -50 780 0 {}
N 1180 -50 1180 0 {}
N 1620 -50 1620 0 {}
N 1900 -50 1900 0 {}
N 2180 -50 2180 0 {}
N 320 -80 340 -80 {}
N 340 -80 340 -50 {}
N 340 -50 320 -50 {}
N 780 -80 800 -80 {}
N 800 -80 800 -50 {}
N 800 -50 780 -50 {}
N 1180 -80 1200 -80 {}
N 1200 -80 1200 -50 {}
N 1200 -50 1180 -50 {}
N 780 -480 760 -480 {}
N 760 -480 760 -510 {}
N 760 -510 780 -510 {}
N 1180 -480 1200 -480 {}
N 1200 -480 1200 -510 {}
N 1200 -510 1180 -510 {}
N 320 -200 340 -200 {}
N 1180 -200 1200 -200 {}
N -100 -340 320 -340 {}
N 320 -340 320 -230 {}
N 120 -340 120 -80 {}
N 120 -80 280 -80 {}
N 320 -170 320 -110 {}
N 280 -200 240 -200 {}
N 320 -400 320 -440 {}
N 320 -440 600 -440 {}
N 340 -370 360 -370 {}
N 540 -380 540 -370 {}
N 320 -270 700 -270 {}
N 700 -270 700 -80 {}
N 700 -80 740 -80 {}
N 780 -450 780 -110 {}
N 780 -400 880 -400 {}
N 880 -400 880 -480 {}
N 820 -480 1140 -480 {}
N 1180 -450 1180 -230 {}
N 1180 -280 1120 -280 {}
N 1120 -280 1120 -200 {}
N 1120 -200 1140 -200 {}
N 1120 -200 1120 -80 {}
N 1120 -80 1140 -80 {}
N 1180 -170 1180 -110 {}
N 1180 -360 1400 -360 {}
N 1340 -300 1340 -290 {}
N 1620 -230 1620 -600 {}
N 1620 -170 1620 -110 {}
N 1580 -200 1540 -200 {}
N 1580 -80 1540 -80 {}
N 1620 -200 1640 -200 {}
N 1620 -80 1640 -80 {}
N 1640 -80 1640 -50 {}
N 1640 -50 1620 -50 {}
N 1900 -230 1900 -600 {}
N 1900 -170 1900 -110 {}
N 1860 -200 1820 -200 {}
N 1860 -80 1820 -80 {}
N 1900 -200 1920 -200 {}
N 1900 -80 1920 -80 {}
N 1920 -80 1920 -50 {}
N 1920 -50 1900 -50 {}
N 2180 -230 2180 -600 {}
N 2180 -170 2180 -110 {}
N 2140 -200 2100 -200 {}
N 2140 -80 2100 -80 {}
N 2180 -200 2200 -200 {}
N 2180 -80 2200 -80 {}
N 2200 -80 2200 -50 {}
N 2200 -50 2180 -50 {}
N 2400 -440 2340 -440 {}
N 2400 -380 2340 -380 {}
C {devices/iopin.sym} -100 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -100 -340 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} 2400 -440 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} 2400 -380 0 0 {name=p5 lab=VCN}
C {devices/iopin.sym} 1620 -600 3 0 {name=p6 lab=IB_TIA}
C {devices/iopin.sym} 1900 -600 3 0 {name=p7 lab=IB_OPV}
C {devices/iopin.sym} 2180 -600 3 0 {name=p8 lab=IB_OPC}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M1 L=0.5 W=1 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=M2 L=12 W=1 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 -370 2 0 {name=R1 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 760 -80 0 0 {name=M3 L=12 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -480 0 1 {name=M4 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -480 0 0 {name=M5 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -200 0 0 {name=M6 L=0.5 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -80 0 0 {name=M7 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M8 L=0.5 W=1 nf=1 mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -80 0 0 {name=M9 L=12 W=1 nf=1 mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -200 0 0 {name=M10 L=0.5 W=1 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -80 0 0 {name=M11 L=12 W=1 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -200 0 0 {name=M12 L=0.5 W=1 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -80 0 0 {name=M13 L=12 W=1 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 540 -410 0 0 {name=Cw1 m=1 value=50f}
C {devices/capa.sym} 1340 -330 0 0 {name=Cw2 m=1 value=50f}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -200 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 320 -140 1 0 {name=l3 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l4 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 600 -440 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 -370 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -370 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 780 -300 1 0 {name=l8 sig_type=std_logic lab=pg}
C {devices/lab_wire.sym} 1180 -140 1 0 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1400 -360 0 1 {name=l10 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1340 -290 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l12 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1540 -80 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1640 -200 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l15 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1820 -80 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 -200 0 0 {name=l18 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2100 -80 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2200 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1620 -140 1 0 {name=l21 sig_type=std_logic lab=nt}
C {devices/lab_wire.sym} 1900 -140 1 0 {name=l22 sig_type=std_logic lab=nv}
C {devices/lab_wire.sym} 2180 -140 1 0 {name=l23 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 2340 -440 0 0 {name=l24 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2340 -380 0 0 {name=l25 sig_type=std_logic lab=VCN}
