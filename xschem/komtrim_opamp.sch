v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {komtrim_opamp
two-stage Miller op-amp, PMOS input pair} -200 -760 0 0 0.4 0.4 {}
T {scale is a parameter of the subcircuit, set on the
instance: 1 for v2i, 3 for vcmref} -200 -680 0 0 0.25 0.25 {}
T {tail, two diode copies
for 10 uA} 170 -520 0 0 0.2 0.2 {}
T {bias diode, W/L=4 keeps
IB near VDD-0.7 V} 880 -520 0 0 0.2 0.2 {}
T {second stage source,
two copies for 10 uA} 1340 -520 0 0 0.2 0.2 {}
T {input pair, lvt with bulk on
tail for headroom at 0.6 V in,
32/1 times scale, vcm carries
1.5 times its offset} 0 -320 0 0 0.2 0.2 {}
T {matches M1} 570 -392 0 0 0.2 0.2 {}
T {mirror load, 4/2 times
scale for matching} 80 -130 0 0 0.2 0.2 {}
T {matches M3} 620 -130 0 0 0.2 0.2 {}
T {driver, two M3
copies for 10 uA} 1340 -130 0 0 0.2 0.2 {}
T {zero nulling, 3 units put the zero in the left half plane} 690 -268 0 0 0.2 0.2 {}
T {compensation, 4.6 pF keeps
the v2i loop below 20 MHz} 1070 -268 0 0 0.2 0.2 {}
T {wire load estimate} 790 -100 0 0 0.2 0.2 {}
T {wire load estimate} 1460 -150 0 0 0.2 0.2 {}
N -200 -600 1260 -600 {}
N -200 0 1440 0 {}
N 400 -510 400 -600 {}
N 780 -510 780 -600 {}
N 1260 -510 1260 -600 {}
N 260 -90 260 0 {}
N 540 -90 540 0 {}
N 1260 -90 1260 0 {}
N 400 -480 380 -480 {}
N 380 -480 380 -510 {}
N 380 -510 400 -510 {}
N 780 -480 800 -480 {}
N 800 -480 800 -510 {}
N 800 -510 780 -510 {}
N 1260 -480 1280 -480 {}
N 1280 -480 1280 -510 {}
N 1280 -510 1260 -510 {}
N 260 -120 240 -120 {}
N 240 -120 240 -90 {}
N 240 -90 260 -90 {}
N 540 -120 560 -120 {}
N 560 -120 560 -90 {}
N 560 -90 540 -90 {}
N 1260 -120 1280 -120 {}
N 1280 -120 1280 -90 {}
N 1280 -90 1260 -90 {}
N 260 -340 280 -340 {}
N 280 -340 280 -370 {}
N 280 -370 260 -370 {}
N 540 -340 520 -340 {}
N 520 -340 520 -370 {}
N 520 -370 540 -370 {}
N 440 -480 740 -480 {}
N 740 -480 740 -420 {}
N 740 -420 780 -420 {}
N 780 -450 780 -420 {}
N 780 -420 1220 -420 {}
N 1220 -420 1220 -480 {}
N -200 -420 -120 -420 {}
N 740 -420 700 -420 {}
N 400 -450 400 -400 {}
N 260 -400 540 -400 {}
N 260 -400 260 -370 {}
N 540 -400 540 -370 {}
N -200 -340 220 -340 {}
N -200 -240 -120 -240 {}
N 260 -310 260 -150 {}
N 260 -200 300 -200 {}
N 300 -200 300 -120 {}
N 300 -120 500 -120 {}
N 540 -310 540 -150 {}
N 540 -190 1220 -190 {}
N 1220 -190 1220 -120 {}
N 640 -190 640 -300 {}
N 640 -300 680 -300 {}
N 740 -300 780 -300 {}
N 840 -300 880 -300 {}
N 940 -300 1000 -300 {}
N 1060 -300 1260 -300 {}
N 710 -280 910 -280 {}
N 1260 -450 1260 -150 {}
N 1260 -280 1560 -280 {}
N 760 -190 760 -180 {}
N 760 -120 760 0 {}
N 1440 -280 1440 -230 {}
N 1440 -170 1440 0 {}
C {devices/iopin.sym} -200 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -240 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 1560 -280 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -200 -420 0 1 {name=p6 lab=IB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -480 0 0 {name=MB L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -480 0 1 {name=MT L=2 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -480 0 0 {name=ML L=2 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -340 0 0 {name=M1 L='scale' W='32*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -340 0 1 {name=M2 L='scale' W='32*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 -120 0 1 {name=M3 L='2*scale' W='4*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -120 0 0 {name=M4 L='2*scale' W='4*scale' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -120 0 0 {name=M7 L='2*scale' W='4*scale' nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 710 -300 3 0 {name=RZ1 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 810 -300 3 0 {name=RZ2 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 910 -300 3 0 {name=RZ3 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1030 -300 3 0 {name=CC model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {devices/capa.sym} 760 -150 0 0 {name=Cw1 m=1 value=2f}
C {devices/capa.sym} 1440 -200 0 0 {name=Cw2 m=1 value=3f}
C {devices/lab_pin.sym} -120 -420 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 700 -420 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_wire.sym} 400 -400 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -120 -240 0 1 {name=l4 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 580 -340 0 1 {name=l5 sig_type=std_logic lab=INP}
C {devices/lab_wire.sym} 260 -250 1 0 {name=l6 sig_type=std_logic lab=N1}
C {devices/lab_wire.sym} 600 -190 0 0 {name=l7 sig_type=std_logic lab=N2}
C {devices/lab_wire.sym} 760 -300 0 0 {name=l8 sig_type=std_logic lab=RZ1}
C {devices/lab_wire.sym} 860 -300 0 0 {name=l9 sig_type=std_logic lab=RZ2}
C {devices/lab_wire.sym} 970 -300 0 0 {name=l10 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 910 -280 0 1 {name=l11 sig_type=std_logic lab=VSS}
