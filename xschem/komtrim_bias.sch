v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} -300 -340 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} -300 -320 0 0 {name=p5 lab=VCN}
C {devices/iopin.sym} -300 -300 0 0 {name=p6 lab=IB_TIA}
C {devices/iopin.sym} -300 -280 0 0 {name=p7 lab=IB_OPV}
C {devices/iopin.sym} -300 -260 0 0 {name=p8 lab=IB_OPC}
T {unit replica} 0 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=1 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=VCN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=nr}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {cascode replica, 16 array cascodes} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=12 W=1 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=nr}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=IREF}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
T {source replica, 16 units at 0.5 uA, L=12 for 1 % unit matching} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=R1 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l17 lab=IREF}
C {devices/lab_pin.sym} 400 30 0 1 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l19 lab=VSS}
T {one resistor unit, filters VBN with the array gate load} 440 -40 0 0 0.2 0.2 {}
T {cascode gate} 800 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M3 L=12 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l20 lab=pg}
C {devices/lab_pin.sym} 780 200 0 0 {name=l21 lab=IREF}
C {devices/lab_pin.sym} 820 230 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l23 lab=VSS}
T {4 units, 2 uA, no cascode so VCN starts from zero} 860 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M4 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l25 lab=pg}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l26 lab=pg}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l27 lab=VDD}
T {mirror diode, 2 uA} 860 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M5 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l29 lab=pg}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l30 lab=VCN}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l31 lab=VDD}
T {matches M4} 1260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M6 L=0.5 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l32 lab=VCN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l33 lab=VCN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l34 lab=nb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l35 lab=VSS}
T {array cascode density, same body bias as the array} 1260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M7 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l36 lab=nb}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l37 lab=VCN}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l39 lab=VSS}
T {triode, sets the source V_DS near 0.26 V, L=8 for headroom at ss 125 C} 1260 160 0 0 0.2 0.2 {}
T {bias current sinks} 1800 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M8 L=0.5 W=1 nf=1 mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l40 lab=IB_TIA}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l41 lab=VCN}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l42 lab=nt}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l43 lab=VSS}
T {cascode, 40 units} 1860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M9 L=12 W=1 nf=1 mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l44 lab=nt}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l45 lab=VBN}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l47 lab=VSS}
T {40 units, 20 uA} 1860 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M10 L=0.5 W=1 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l48 lab=IB_OPV}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l49 lab=VCN}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l50 lab=nv}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l51 lab=VSS}
T {cascode, 10 units} 2360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M11 L=12 W=1 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l52 lab=nv}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l53 lab=VBN}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l55 lab=VSS}
T {10 units, 5 uA} 2360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M12 L=0.5 W=1 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l56 lab=IB_OPC}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l57 lab=VCN}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l58 lab=nc}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l59 lab=VSS}
T {cascode, 10 units} 2860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=M13 L=12 W=1 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l60 lab=nc}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l61 lab=VBN}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l63 lab=VSS}
T {10 units, 5 uA} 2860 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 400 0 0 {name=Cw1 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 370 0 1 {name=l64 lab=VBN}
C {devices/lab_pin.sym} 400 430 0 1 {name=l65 lab=VSS}
T {wire load estimate} 430 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 400 0 0 {name=Cw2 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 370 0 1 {name=l66 lab=VCN}
C {devices/lab_pin.sym} 600 430 0 1 {name=l67 lab=VSS}
T {wire load estimate} 630 390 0 0 0.2 0.2 {}
