v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=VCN}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=OTRIM5}
C {devices/ipin.sym} -300 -300 0 0 {name=p6 lab=OTRIM4}
C {devices/ipin.sym} -300 -280 0 0 {name=p7 lab=OTRIM3}
C {devices/ipin.sym} -300 -260 0 0 {name=p8 lab=OTRIM2}
C {devices/ipin.sym} -300 -240 0 0 {name=p9 lab=OTRIM1}
C {devices/ipin.sym} -300 -220 0 0 {name=p10 lab=OTRIM0}
C {devices/iopin.sym} -300 -200 0 0 {name=p11 lab=SUMP}
C {devices/iopin.sym} -300 -180 0 0 {name=p12 lab=SUMN}
T {sign} -400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -600 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -630 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -420 -600 0 0 {name=l14 lab=OTRIM5}
C {devices/lab_pin.sym} -380 -570 0 1 {name=l15 lab=sn}
C {devices/lab_pin.sym} -380 -600 0 1 {name=l16 lab=VDD}
T {minimum} -340 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -400 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -430 0 1 {name=l17 lab=sn}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l18 lab=OTRIM5}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l20 lab=VSS}
T {minimum} -340 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l22 lab=sn}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l23 lab=sp}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l24 lab=VDD}
T {minimum} -340 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l25 lab=sp}
C {devices/lab_pin.sym} -420 0 0 0 {name=l26 lab=sn}
C {devices/lab_pin.sym} -380 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -380 0 0 1 {name=l28 lab=VSS}
T {minimum} -340 -40 0 0 0.2 0.2 {}
T {bit 4, 16 units} 0 -1850 0 0 0.2 0.2 {}
T {decode} 0 -1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1600 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1630 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} -20 -1600 0 0 {name=l30 lab=OTRIM4}
C {devices/lab_pin.sym} 20 -1570 0 1 {name=l31 lab=off4}
C {devices/lab_pin.sym} 20 -1600 0 1 {name=l32 lab=VDD}
T {minimum} 60 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1400 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1430 0 1 {name=l33 lab=off4}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=l34 lab=OTRIM4}
C {devices/lab_pin.sym} 20 -1370 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 -1400 0 1 {name=l36 lab=VSS}
T {minimum} 60 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1600 0 0 {name=M7 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1630 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 180 -1600 0 0 {name=l38 lab=off4}
C {devices/lab_pin.sym} 220 -1570 0 1 {name=l39 lab=pa4}
C {devices/lab_pin.sym} 220 -1600 0 1 {name=l40 lab=VDD}
T {nor stack, 2x width} 260 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1400 0 0 {name=M8 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1430 0 1 {name=l41 lab=pa4}
C {devices/lab_pin.sym} 180 -1400 0 0 {name=l42 lab=sp}
C {devices/lab_pin.sym} 220 -1370 0 1 {name=l43 lab=gp4}
C {devices/lab_pin.sym} 220 -1400 0 1 {name=l44 lab=VDD}
T {nor stack, 2x width} 260 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l45 lab=gp4}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l46 lab=off4}
C {devices/lab_pin.sym} 220 -1170 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l48 lab=VSS}
T {minimum} 260 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l49 lab=gp4}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l50 lab=sp}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l52 lab=VSS}
T {minimum} 260 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1600 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1630 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 480 -1600 0 0 {name=l54 lab=off4}
C {devices/lab_pin.sym} 520 -1570 0 1 {name=l55 lab=pb4}
C {devices/lab_pin.sym} 520 -1600 0 1 {name=l56 lab=VDD}
T {nor stack, 2x width} 560 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1400 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1430 0 1 {name=l57 lab=pb4}
C {devices/lab_pin.sym} 480 -1400 0 0 {name=l58 lab=sn}
C {devices/lab_pin.sym} 520 -1370 0 1 {name=l59 lab=gn4}
C {devices/lab_pin.sym} 520 -1400 0 1 {name=l60 lab=VDD}
T {nor stack, 2x width} 560 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1200 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1230 0 1 {name=l61 lab=gn4}
C {devices/lab_pin.sym} 480 -1200 0 0 {name=l62 lab=off4}
C {devices/lab_pin.sym} 520 -1170 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 520 -1200 0 1 {name=l64 lab=VSS}
T {minimum} 560 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1000 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1030 0 1 {name=l65 lab=gn4}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l66 lab=sn}
C {devices/lab_pin.sym} 520 -970 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 520 -1000 0 1 {name=l68 lab=VSS}
T {minimum} 560 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l69 lab=SUMP}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l70 lab=gp4}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l71 lab=nc4}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l72 lab=VSS}
T {lvt switch, csc size} 60 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -600 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l73 lab=SUMN}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l74 lab=gn4}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l75 lab=nc4}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l76 lab=VSS}
T {lvt switch, csc size} 260 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -600 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l78 lab=off4}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l79 lab=nc4}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l80 lab=VSS}
T {dump switch} 460 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M18 L=0.5 W=1 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l81 lab=nc4}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l82 lab=VCN}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l83 lab=ns4}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l84 lab=VSS}
T {csc cascode} 60 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M19 L=12 W=1 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l85 lab=ns4}
C {devices/lab_pin.sym} -20 0 0 0 {name=l86 lab=VBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l88 lab=VSS}
T {csc unit source, 0.5 uA each} 60 -40 0 0 0.2 0.2 {}
T {bit 3, 8 units} 800 -1850 0 0 0.2 0.2 {}
T {decode} 800 -1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1600 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -1630 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 780 -1600 0 0 {name=l90 lab=OTRIM3}
C {devices/lab_pin.sym} 820 -1570 0 1 {name=l91 lab=off3}
C {devices/lab_pin.sym} 820 -1600 0 1 {name=l92 lab=VDD}
T {minimum} 860 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1400 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -1430 0 1 {name=l93 lab=off3}
C {devices/lab_pin.sym} 780 -1400 0 0 {name=l94 lab=OTRIM3}
C {devices/lab_pin.sym} 820 -1370 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 820 -1400 0 1 {name=l96 lab=VSS}
T {minimum} 860 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1600 0 0 {name=M22 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1630 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 980 -1600 0 0 {name=l98 lab=off3}
C {devices/lab_pin.sym} 1020 -1570 0 1 {name=l99 lab=pa3}
C {devices/lab_pin.sym} 1020 -1600 0 1 {name=l100 lab=VDD}
T {nor stack, 2x width} 1060 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1400 0 0 {name=M23 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1430 0 1 {name=l101 lab=pa3}
C {devices/lab_pin.sym} 980 -1400 0 0 {name=l102 lab=sp}
C {devices/lab_pin.sym} 1020 -1370 0 1 {name=l103 lab=gp3}
C {devices/lab_pin.sym} 1020 -1400 0 1 {name=l104 lab=VDD}
T {nor stack, 2x width} 1060 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1200 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1230 0 1 {name=l105 lab=gp3}
C {devices/lab_pin.sym} 980 -1200 0 0 {name=l106 lab=off3}
C {devices/lab_pin.sym} 1020 -1170 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1020 -1200 0 1 {name=l108 lab=VSS}
T {minimum} 1060 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1000 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1030 0 1 {name=l109 lab=gp3}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l110 lab=sp}
C {devices/lab_pin.sym} 1020 -970 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1020 -1000 0 1 {name=l112 lab=VSS}
T {minimum} 1060 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1600 0 0 {name=M26 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1630 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1280 -1600 0 0 {name=l114 lab=off3}
C {devices/lab_pin.sym} 1320 -1570 0 1 {name=l115 lab=pb3}
C {devices/lab_pin.sym} 1320 -1600 0 1 {name=l116 lab=VDD}
T {nor stack, 2x width} 1360 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1400 0 0 {name=M27 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1430 0 1 {name=l117 lab=pb3}
C {devices/lab_pin.sym} 1280 -1400 0 0 {name=l118 lab=sn}
C {devices/lab_pin.sym} 1320 -1370 0 1 {name=l119 lab=gn3}
C {devices/lab_pin.sym} 1320 -1400 0 1 {name=l120 lab=VDD}
T {nor stack, 2x width} 1360 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1200 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1230 0 1 {name=l121 lab=gn3}
C {devices/lab_pin.sym} 1280 -1200 0 0 {name=l122 lab=off3}
C {devices/lab_pin.sym} 1320 -1170 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1320 -1200 0 1 {name=l124 lab=VSS}
T {minimum} 1360 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1000 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1030 0 1 {name=l125 lab=gn3}
C {devices/lab_pin.sym} 1280 -1000 0 0 {name=l126 lab=sn}
C {devices/lab_pin.sym} 1320 -970 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1320 -1000 0 1 {name=l128 lab=VSS}
T {minimum} 1360 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -600 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l129 lab=SUMP}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l130 lab=gp3}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l131 lab=nc3}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l132 lab=VSS}
T {lvt switch, csc size} 860 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -600 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l133 lab=SUMN}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l134 lab=gn3}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l135 lab=nc3}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l136 lab=VSS}
T {lvt switch, csc size} 1060 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -600 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l138 lab=off3}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l139 lab=nc3}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l140 lab=VSS}
T {dump switch} 1260 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M33 L=0.5 W=1 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l141 lab=nc3}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l142 lab=VCN}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l143 lab=ns3}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l144 lab=VSS}
T {csc cascode} 860 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M34 L=12 W=1 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l145 lab=ns3}
C {devices/lab_pin.sym} 780 0 0 0 {name=l146 lab=VBN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l148 lab=VSS}
T {csc unit source, 0.5 uA each} 860 -40 0 0 0.2 0.2 {}
T {bit 2, 4 units} 1600 -1850 0 0 0.2 0.2 {}
T {decode} 1600 -1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1600 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1630 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1580 -1600 0 0 {name=l150 lab=OTRIM2}
C {devices/lab_pin.sym} 1620 -1570 0 1 {name=l151 lab=off2}
C {devices/lab_pin.sym} 1620 -1600 0 1 {name=l152 lab=VDD}
T {minimum} 1660 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1400 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1430 0 1 {name=l153 lab=off2}
C {devices/lab_pin.sym} 1580 -1400 0 0 {name=l154 lab=OTRIM2}
C {devices/lab_pin.sym} 1620 -1370 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1620 -1400 0 1 {name=l156 lab=VSS}
T {minimum} 1660 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1600 0 0 {name=M37 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1630 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1780 -1600 0 0 {name=l158 lab=off2}
C {devices/lab_pin.sym} 1820 -1570 0 1 {name=l159 lab=pa2}
C {devices/lab_pin.sym} 1820 -1600 0 1 {name=l160 lab=VDD}
T {nor stack, 2x width} 1860 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1400 0 0 {name=M38 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1430 0 1 {name=l161 lab=pa2}
C {devices/lab_pin.sym} 1780 -1400 0 0 {name=l162 lab=sp}
C {devices/lab_pin.sym} 1820 -1370 0 1 {name=l163 lab=gp2}
C {devices/lab_pin.sym} 1820 -1400 0 1 {name=l164 lab=VDD}
T {nor stack, 2x width} 1860 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1200 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1230 0 1 {name=l165 lab=gp2}
C {devices/lab_pin.sym} 1780 -1200 0 0 {name=l166 lab=off2}
C {devices/lab_pin.sym} 1820 -1170 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1820 -1200 0 1 {name=l168 lab=VSS}
T {minimum} 1860 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1000 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1030 0 1 {name=l169 lab=gp2}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=l170 lab=sp}
C {devices/lab_pin.sym} 1820 -970 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1820 -1000 0 1 {name=l172 lab=VSS}
T {minimum} 1860 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1600 0 0 {name=M41 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1630 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 2080 -1600 0 0 {name=l174 lab=off2}
C {devices/lab_pin.sym} 2120 -1570 0 1 {name=l175 lab=pb2}
C {devices/lab_pin.sym} 2120 -1600 0 1 {name=l176 lab=VDD}
T {nor stack, 2x width} 2160 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1400 0 0 {name=M42 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1430 0 1 {name=l177 lab=pb2}
C {devices/lab_pin.sym} 2080 -1400 0 0 {name=l178 lab=sn}
C {devices/lab_pin.sym} 2120 -1370 0 1 {name=l179 lab=gn2}
C {devices/lab_pin.sym} 2120 -1400 0 1 {name=l180 lab=VDD}
T {nor stack, 2x width} 2160 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1200 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1230 0 1 {name=l181 lab=gn2}
C {devices/lab_pin.sym} 2080 -1200 0 0 {name=l182 lab=off2}
C {devices/lab_pin.sym} 2120 -1170 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2120 -1200 0 1 {name=l184 lab=VSS}
T {minimum} 2160 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1000 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1030 0 1 {name=l185 lab=gn2}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=l186 lab=sn}
C {devices/lab_pin.sym} 2120 -970 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2120 -1000 0 1 {name=l188 lab=VSS}
T {minimum} 2160 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -600 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l189 lab=SUMP}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l190 lab=gp2}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l191 lab=nc2}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l192 lab=VSS}
T {lvt switch, csc size} 1660 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -600 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l193 lab=SUMN}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l194 lab=gn2}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l195 lab=nc2}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l196 lab=VSS}
T {lvt switch, csc size} 1860 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -600 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l198 lab=off2}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l199 lab=nc2}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l200 lab=VSS}
T {dump switch} 2060 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M48 L=0.5 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l201 lab=nc2}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l202 lab=VCN}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l203 lab=ns2}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l204 lab=VSS}
T {csc cascode} 1660 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M49 L=12 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l205 lab=ns2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l206 lab=VBN}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l208 lab=VSS}
T {csc unit source, 0.5 uA each} 1660 -40 0 0 0.2 0.2 {}
T {bit 1, 2 units} 2400 -1850 0 0 0.2 0.2 {}
T {decode} 2400 -1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1600 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1630 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 2380 -1600 0 0 {name=l210 lab=OTRIM1}
C {devices/lab_pin.sym} 2420 -1570 0 1 {name=l211 lab=off1}
C {devices/lab_pin.sym} 2420 -1600 0 1 {name=l212 lab=VDD}
T {minimum} 2460 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1400 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1430 0 1 {name=l213 lab=off1}
C {devices/lab_pin.sym} 2380 -1400 0 0 {name=l214 lab=OTRIM1}
C {devices/lab_pin.sym} 2420 -1370 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 2420 -1400 0 1 {name=l216 lab=VSS}
T {minimum} 2460 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1600 0 0 {name=M52 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -1630 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 2580 -1600 0 0 {name=l218 lab=off1}
C {devices/lab_pin.sym} 2620 -1570 0 1 {name=l219 lab=pa1}
C {devices/lab_pin.sym} 2620 -1600 0 1 {name=l220 lab=VDD}
T {nor stack, 2x width} 2660 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1400 0 0 {name=M53 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -1430 0 1 {name=l221 lab=pa1}
C {devices/lab_pin.sym} 2580 -1400 0 0 {name=l222 lab=sp}
C {devices/lab_pin.sym} 2620 -1370 0 1 {name=l223 lab=gp1}
C {devices/lab_pin.sym} 2620 -1400 0 1 {name=l224 lab=VDD}
T {nor stack, 2x width} 2660 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1200 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -1230 0 1 {name=l225 lab=gp1}
C {devices/lab_pin.sym} 2580 -1200 0 0 {name=l226 lab=off1}
C {devices/lab_pin.sym} 2620 -1170 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 2620 -1200 0 1 {name=l228 lab=VSS}
T {minimum} 2660 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1000 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -1030 0 1 {name=l229 lab=gp1}
C {devices/lab_pin.sym} 2580 -1000 0 0 {name=l230 lab=sp}
C {devices/lab_pin.sym} 2620 -970 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 2620 -1000 0 1 {name=l232 lab=VSS}
T {minimum} 2660 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -1600 0 0 {name=M56 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -1630 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 2880 -1600 0 0 {name=l234 lab=off1}
C {devices/lab_pin.sym} 2920 -1570 0 1 {name=l235 lab=pb1}
C {devices/lab_pin.sym} 2920 -1600 0 1 {name=l236 lab=VDD}
T {nor stack, 2x width} 2960 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -1400 0 0 {name=M57 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -1430 0 1 {name=l237 lab=pb1}
C {devices/lab_pin.sym} 2880 -1400 0 0 {name=l238 lab=sn}
C {devices/lab_pin.sym} 2920 -1370 0 1 {name=l239 lab=gn1}
C {devices/lab_pin.sym} 2920 -1400 0 1 {name=l240 lab=VDD}
T {nor stack, 2x width} 2960 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -1200 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -1230 0 1 {name=l241 lab=gn1}
C {devices/lab_pin.sym} 2880 -1200 0 0 {name=l242 lab=off1}
C {devices/lab_pin.sym} 2920 -1170 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 2920 -1200 0 1 {name=l244 lab=VSS}
T {minimum} 2960 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -1000 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -1030 0 1 {name=l245 lab=gn1}
C {devices/lab_pin.sym} 2880 -1000 0 0 {name=l246 lab=sn}
C {devices/lab_pin.sym} 2920 -970 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 2920 -1000 0 1 {name=l248 lab=VSS}
T {minimum} 2960 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -600 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l249 lab=SUMP}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l250 lab=gp1}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l251 lab=nc1}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l252 lab=VSS}
T {lvt switch, csc size} 2460 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -600 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -630 0 1 {name=l253 lab=SUMN}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l254 lab=gn1}
C {devices/lab_pin.sym} 2620 -570 0 1 {name=l255 lab=nc1}
C {devices/lab_pin.sym} 2620 -600 0 1 {name=l256 lab=VSS}
T {lvt switch, csc size} 2660 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -600 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -630 0 1 {name=l257 lab=VDD}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l258 lab=off1}
C {devices/lab_pin.sym} 2820 -570 0 1 {name=l259 lab=nc1}
C {devices/lab_pin.sym} 2820 -600 0 1 {name=l260 lab=VSS}
T {dump switch} 2860 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=M63 L=0.5 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l261 lab=nc1}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l262 lab=VCN}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l263 lab=ns1}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l264 lab=VSS}
T {csc cascode} 2460 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M64 L=12 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l265 lab=ns1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l266 lab=VBN}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l268 lab=VSS}
T {csc unit source, 0.5 uA each} 2460 -40 0 0 0.2 0.2 {}
T {bit 0, 1 units} 3200 -1850 0 0 0.2 0.2 {}
T {decode} 3200 -1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -1600 0 0 {name=M65 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -1630 0 1 {name=l269 lab=VDD}
C {devices/lab_pin.sym} 3180 -1600 0 0 {name=l270 lab=OTRIM0}
C {devices/lab_pin.sym} 3220 -1570 0 1 {name=l271 lab=off0}
C {devices/lab_pin.sym} 3220 -1600 0 1 {name=l272 lab=VDD}
T {minimum} 3260 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -1400 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -1430 0 1 {name=l273 lab=off0}
C {devices/lab_pin.sym} 3180 -1400 0 0 {name=l274 lab=OTRIM0}
C {devices/lab_pin.sym} 3220 -1370 0 1 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 3220 -1400 0 1 {name=l276 lab=VSS}
T {minimum} 3260 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -1600 0 0 {name=M67 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -1630 0 1 {name=l277 lab=VDD}
C {devices/lab_pin.sym} 3380 -1600 0 0 {name=l278 lab=off0}
C {devices/lab_pin.sym} 3420 -1570 0 1 {name=l279 lab=pa0}
C {devices/lab_pin.sym} 3420 -1600 0 1 {name=l280 lab=VDD}
T {nor stack, 2x width} 3460 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -1400 0 0 {name=M68 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -1430 0 1 {name=l281 lab=pa0}
C {devices/lab_pin.sym} 3380 -1400 0 0 {name=l282 lab=sp}
C {devices/lab_pin.sym} 3420 -1370 0 1 {name=l283 lab=gp0}
C {devices/lab_pin.sym} 3420 -1400 0 1 {name=l284 lab=VDD}
T {nor stack, 2x width} 3460 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -1200 0 0 {name=M69 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -1230 0 1 {name=l285 lab=gp0}
C {devices/lab_pin.sym} 3380 -1200 0 0 {name=l286 lab=off0}
C {devices/lab_pin.sym} 3420 -1170 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 3420 -1200 0 1 {name=l288 lab=VSS}
T {minimum} 3460 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -1000 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -1030 0 1 {name=l289 lab=gp0}
C {devices/lab_pin.sym} 3380 -1000 0 0 {name=l290 lab=sp}
C {devices/lab_pin.sym} 3420 -970 0 1 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 3420 -1000 0 1 {name=l292 lab=VSS}
T {minimum} 3460 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -1600 0 0 {name=M71 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -1630 0 1 {name=l293 lab=VDD}
C {devices/lab_pin.sym} 3680 -1600 0 0 {name=l294 lab=off0}
C {devices/lab_pin.sym} 3720 -1570 0 1 {name=l295 lab=pb0}
C {devices/lab_pin.sym} 3720 -1600 0 1 {name=l296 lab=VDD}
T {nor stack, 2x width} 3760 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -1400 0 0 {name=M72 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -1430 0 1 {name=l297 lab=pb0}
C {devices/lab_pin.sym} 3680 -1400 0 0 {name=l298 lab=sn}
C {devices/lab_pin.sym} 3720 -1370 0 1 {name=l299 lab=gn0}
C {devices/lab_pin.sym} 3720 -1400 0 1 {name=l300 lab=VDD}
T {nor stack, 2x width} 3760 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -1200 0 0 {name=M73 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -1230 0 1 {name=l301 lab=gn0}
C {devices/lab_pin.sym} 3680 -1200 0 0 {name=l302 lab=off0}
C {devices/lab_pin.sym} 3720 -1170 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 3720 -1200 0 1 {name=l304 lab=VSS}
T {minimum} 3760 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -1000 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -1030 0 1 {name=l305 lab=gn0}
C {devices/lab_pin.sym} 3680 -1000 0 0 {name=l306 lab=sn}
C {devices/lab_pin.sym} 3720 -970 0 1 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 3720 -1000 0 1 {name=l308 lab=VSS}
T {minimum} 3760 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 -600 0 0 {name=M75 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 -630 0 1 {name=l309 lab=SUMP}
C {devices/lab_pin.sym} 3180 -600 0 0 {name=l310 lab=gp0}
C {devices/lab_pin.sym} 3220 -570 0 1 {name=l311 lab=nc0}
C {devices/lab_pin.sym} 3220 -600 0 1 {name=l312 lab=VSS}
T {lvt switch, csc size} 3260 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 -600 0 0 {name=M76 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 -630 0 1 {name=l313 lab=SUMN}
C {devices/lab_pin.sym} 3380 -600 0 0 {name=l314 lab=gn0}
C {devices/lab_pin.sym} 3420 -570 0 1 {name=l315 lab=nc0}
C {devices/lab_pin.sym} 3420 -600 0 1 {name=l316 lab=VSS}
T {lvt switch, csc size} 3460 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -600 0 0 {name=M77 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -630 0 1 {name=l317 lab=VDD}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l318 lab=off0}
C {devices/lab_pin.sym} 3620 -570 0 1 {name=l319 lab=nc0}
C {devices/lab_pin.sym} 3620 -600 0 1 {name=l320 lab=VSS}
T {dump switch} 3660 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -300 0 0 {name=M78 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l321 lab=nc0}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l322 lab=VCN}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l323 lab=ns0}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l324 lab=VSS}
T {csc cascode} 3260 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M79 L=12 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l325 lab=ns0}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l326 lab=VBN}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l328 lab=VSS}
T {csc unit source, 0.5 uA each} 3260 -40 0 0 0.2 0.2 {}
C {devices/capa.sym} 4000 -300 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4000 -330 0 1 {name=l329 lab=SUMP}
C {devices/lab_pin.sym} 4000 -270 0 1 {name=l330 lab=VSS}
T {wire load estimate} 4030 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 -300 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4200 -330 0 1 {name=l331 lab=SUMN}
C {devices/lab_pin.sym} 4200 -270 0 1 {name=l332 lab=VSS}
T {wire load estimate} 4230 -310 0 0 0.2 0.2 {}
