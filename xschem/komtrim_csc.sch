v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -300 -380 0 0 {name=p2 lab=VBN}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=VCN}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=SWP}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=SWN}
C {devices/iopin.sym} -300 -300 0 0 {name=p6 lab=SUMP}
C {devices/iopin.sym} -300 -280 0 0 {name=p7 lab=SUMN}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=12 W=1 nf=1 mult=units
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8 lab=ns}
C {devices/lab_pin.sym} -20 200 0 0 {name=l9 lab=VBN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l11 lab=VSS}
T {unit source 0.5 uA, W=1 L=12 for 1 % sigma per unit} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.5 W=1 nf=1 mult=units
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l12 lab=nc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 lab=VCN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l14 lab=ns}
C {devices/lab_pin.sym} 20 0 0 1 {name=l15 lab=VSS}
T {cascode, W/L=2 keeps V_DSAT near 90 mV at ss 125 C} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=units
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l16 lab=SUMP}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l17 lab=SWP}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l18 lab=nc}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l19 lab=VSS}
T {lvt switch, minimum size, on with its source near 0.55 V} -140 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=units
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l20 lab=SUMN}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l21 lab=SWN}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l22 lab=nc}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l23 lab=VSS}
T {matches M3} 260 -240 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 0 0 0 {name=Cw1 m=1 value='units*1f+1f' footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l24 lab=nc}
C {devices/lab_pin.sym} 400 30 0 1 {name=l25 lab=VSS}
T {wire load estimate} 430 -10 0 0 0.2 0.2 {}
