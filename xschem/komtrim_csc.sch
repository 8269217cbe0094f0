v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {komtrim_csc
current-steering cell} -40 -640 0 0 0.4 0.4 {}
T {units is a parameter of the subcircuit,
set on the instance by the array} -40 -560 0 0 0.25 0.25 {}
T {lvt switch, minimum size, on
with its source near 0.55 V} 20 -380 0 0 0.2 0.2 {}
T {matches M3} 600 -380 0 0 0.2 0.2 {}
T {cascode, W/L=2 keeps V_DSAT
near 90 mV at ss 125 C} 480 -150 0 0 0.2 0.2 {}
T {unit source 0.5 uA, W=1 L=12
for 1 % sigma per unit} 480 -50 0 0 0.2 0.2 {}
T {wire load estimate} 720 -170 0 0 0.2 0.2 {}
N -40 0 700 0 {}
N 400 -30 400 0 {}
N 400 -60 420 -60 {}
N 420 -60 420 -30 {}
N 420 -30 400 -30 {}
N 400 -90 400 -130 {}
N -40 -60 360 -60 {}
N -40 -160 360 -160 {}
N 400 -160 420 -160 {}
N 260 -270 260 -240 {}
N 260 -240 540 -240 {}
N 540 -240 540 -270 {}
N 400 -240 400 -190 {}
N 540 -240 700 -240 {}
N 700 -240 700 -230 {}
N 700 -170 700 0 {}
N -40 -300 220 -300 {}
N 900 -300 580 -300 {}
N 260 -330 260 -460 {}
N 540 -330 540 -460 {}
N 260 -300 280 -300 {}
N 540 -300 520 -300 {}
C {devices/iopin.sym} -40 0 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} -40 -60 0 0 {name=p2 lab=VBN}
C {devices/ipin.sym} -40 -160 0 0 {name=p3 lab=VCN}
C {devices/ipin.sym} -40 -300 0 0 {name=p4 lab=SWP}
C {devices/ipin.sym} 900 -300 0 1 {name=p5 lab=SWN}
C {devices/iopin.sym} 260 -460 3 0 {name=p6 lab=SUMP}
C {devices/iopin.sym} 540 -460 3 0 {name=p7 lab=SUMN}
C {sky130_fd_pr/nfet_01v8.sym} 380 -60 0 0 {name=M1 L=12 W=1 nf=1 mult=units
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -160 0 0 {name=M2 L=0.5 W=1 nf=1 mult=units
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -300 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=units
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -300 0 1 {name=M4 L=0.15 W=0.42 nf=1 mult=units
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/capa.sym} 700 -200 0 0 {name=Cw1 m=1 value='units*1f+1f'}
C {devices/lab_wire.sym} 400 -110 1 0 {name=l1 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 470 -240 0 0 {name=l3 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l5 sig_type=std_logic lab=VSS}
