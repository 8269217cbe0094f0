v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -760 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -720 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -680 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -200 -640 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -200 -600 0 0 {name=p6 lab=IB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MB L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {bias diode, W/L=4 keeps IB near VDD-0.7 V} 240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MT L=2 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {tail, two diode copies for 10 uA} 540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=ML L=2 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {second stage source, two copies for 10 uA} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M1 L=1 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l13 lab=N1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 220 170 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 lab=TAIL}
T {input pair, lvt with bulk on tail for headroom at 0.6 V in, 32 um2 for offset} 240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=M2 L=1 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 1 {name=l17 lab=N2}
C {devices/lab_pin.sym} 480 200 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 520 170 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 520 200 0 1 {name=l20 lab=TAIL}
T {matches M1} 540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M3 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l21 lab=N1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l22 lab=N1}
C {devices/lab_pin.sym} 220 430 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l24 lab=VSS}
T {mirror load, L=2 for matching} 240 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M4 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l25 lab=N2}
C {devices/lab_pin.sym} 480 400 0 0 {name=l26 lab=N1}
C {devices/lab_pin.sym} 520 430 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 520 400 0 1 {name=l28 lab=VSS}
T {matches M3} 540 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M7 L=2 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 780 400 0 0 {name=l30 lab=N2}
C {devices/lab_pin.sym} 820 430 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l32 lab=VSS}
T {driver, two M3 copies for 10 uA} 840 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 600 0 0 {name=RZ1
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 570 0 1 {name=l33 lab=N2}
C {devices/lab_pin.sym} 200 630 0 1 {name=l34 lab=RZ1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l35 lab=VSS}
T {zero nulling, 3 units put the zero in the left half plane} 240 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 600 0 0 {name=RZ2
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 570 0 1 {name=l36 lab=RZ1}
C {devices/lab_pin.sym} 500 630 0 1 {name=l37 lab=RZ2}
C {devices/lab_pin.sym} 480 600 0 0 {name=l38 lab=VSS}
T {zero nulling, 3 units put the zero in the left half plane} 540 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 600 0 0 {name=RZ3
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 570 0 1 {name=l39 lab=RZ2}
C {devices/lab_pin.sym} 800 630 0 1 {name=l40 lab=CZ}
C {devices/lab_pin.sym} 780 600 0 0 {name=l41 lab=VSS}
T {zero nulling, 3 units put the zero in the left half plane} 840 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=CC model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l42 lab=CZ}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l43 lab=OUT}
T {compensation, 4.6 pF keeps the v2i loop below 20 MHz} 1140 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 800 0 0 {name=Cw1 m=1 value=2f}
C {devices/lab_pin.sym} 200 770 0 1 {name=l44 lab=N2}
C {devices/lab_pin.sym} 200 830 0 1 {name=l45 lab=VSS}
T {wire load estimate} 240 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 800 0 0 {name=Cw2 m=1 value=3f}
C {devices/lab_pin.sym} 500 770 0 1 {name=l46 lab=OUT}
C {devices/lab_pin.sym} 500 830 0 1 {name=l47 lab=VSS}
T {wire load estimate} 540 730 0 0 0.2 0.2 {}
