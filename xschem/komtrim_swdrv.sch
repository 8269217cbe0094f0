v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=RST_N}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=D}
C {devices/opin.sym} -300 -300 0 0 {name=p6 lab=SWP}
C {devices/opin.sym} -300 -280 0 0 {name=p7 lab=SWN}
T {clock inverter} 0 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l9 lab=CLK}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l11 lab=VDD}
T {single stage so the latch closes fast} 60 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l12 lab=clkb}
C {devices/lab_pin.sym} -20 150 0 0 {name=l13 lab=CLK}
C {devices/lab_pin.sym} 20 180 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l15 lab=VSS}
T {minimum} 60 110 0 0 0.2 0.2 {}
T {input gate, open while CLK is low} 400 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l16 lab=D}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l17 lab=CLK}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l18 lab=x}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l19 lab=VDD}
T {input gate} 460 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 1 {name=l20 lab=x}
C {devices/lab_pin.sym} 380 150 0 0 {name=l21 lab=clkb}
C {devices/lab_pin.sym} 420 180 0 1 {name=l22 lab=D}
C {devices/lab_pin.sym} 420 150 0 1 {name=l23 lab=VSS}
T {input gate} 460 110 0 0 0.2 0.2 {}
T {reset nand} 800 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l26 lab=y}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l27 lab=VDD}
T {2x nmos width} 860 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -350 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l29 lab=RST_N}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l30 lab=y}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l31 lab=VDD}
T {2x nmos width} 860 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 1 {name=l32 lab=y}
C {devices/lab_pin.sym} 780 150 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 820 180 0 1 {name=l34 lab=na}
C {devices/lab_pin.sym} 820 150 0 1 {name=l35 lab=VSS}
T {minimum} 860 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 350 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 320 0 1 {name=l36 lab=na}
C {devices/lab_pin.sym} 780 350 0 0 {name=l37 lab=RST_N}
C {devices/lab_pin.sym} 820 380 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 820 350 0 1 {name=l39 lab=VSS}
T {minimum} 860 310 0 0 0.2 0.2 {}
T {keeper, on while CLK is high} 1200 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -350 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l41 lab=y}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l42 lab=kp}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l43 lab=VDD}
T {weak keeper} 1260 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l44 lab=kp}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l45 lab=clkb}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l46 lab=x}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l47 lab=VDD}
T {weak keeper} 1260 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l48 lab=x}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l49 lab=CLK}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l50 lab=kn}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l51 lab=VSS}
T {weak keeper} 1260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l52 lab=kn}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l53 lab=y}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l55 lab=VSS}
T {weak keeper} 1260 310 0 0 0.2 0.2 {}
T {true state} 1600 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l57 lab=y}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l58 lab=q}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l59 lab=VDD}
T {2x nmos width} 1660 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l60 lab=q}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l61 lab=y}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l63 lab=VSS}
T {minimum} 1660 110 0 0 0.2 0.2 {}
T {output nands} 2000 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -150 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l65 lab=y}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l66 lab=SWP}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l67 lab=VDD}
T {drives a 16 unit switch gate} 2060 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -350 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -380 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1980 -350 0 0 {name=l69 lab=swnd}
C {devices/lab_pin.sym} 2020 -320 0 1 {name=l70 lab=SWP}
C {devices/lab_pin.sym} 2020 -350 0 1 {name=l71 lab=VDD}
T {drives a 16 unit switch gate} 2060 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l72 lab=SWP}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l73 lab=y}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l74 lab=pa}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l75 lab=VSS}
T {series pair, 1 um each} 2060 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 350 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l76 lab=pa}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l77 lab=swnd}
C {devices/lab_pin.sym} 2020 380 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l79 lab=VSS}
T {series pair, 1 um each} 2060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -150 0 0 {name=M19 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l82 lab=SWN}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l83 lab=VDD}
T {drives a 16 unit switch gate} 2460 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -350 0 0 {name=M20 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -380 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 2380 -350 0 0 {name=l85 lab=swpd}
C {devices/lab_pin.sym} 2420 -320 0 1 {name=l86 lab=SWN}
C {devices/lab_pin.sym} 2420 -350 0 1 {name=l87 lab=VDD}
T {drives a 16 unit switch gate} 2460 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l88 lab=SWN}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l89 lab=q}
C {devices/lab_pin.sym} 2420 180 0 1 {name=l90 lab=pb}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l91 lab=VSS}
T {series pair, 1 um each} 2460 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 350 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 320 0 1 {name=l92 lab=pb}
C {devices/lab_pin.sym} 2380 350 0 0 {name=l93 lab=swpd}
C {devices/lab_pin.sym} 2420 380 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 2420 350 0 1 {name=l95 lab=VSS}
T {series pair, 1 um each} 2460 310 0 0 0.2 0.2 {}
T {overlap delays} 2800 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -150 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -180 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l97 lab=SWP}
C {devices/lab_pin.sym} 2820 -120 0 1 {name=l98 lab=swpi}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l99 lab=VDD}
T {2x nmos width} 2860 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 150 0 0 {name=M24 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 120 0 1 {name=l100 lab=swpi}
C {devices/lab_pin.sym} 2780 150 0 0 {name=l101 lab=SWP}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l103 lab=VSS}
T {L=0.5 slows the falling side for overlap} 2860 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -150 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -180 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 3180 -150 0 0 {name=l105 lab=swpi}
C {devices/lab_pin.sym} 3220 -120 0 1 {name=l106 lab=swpd}
C {devices/lab_pin.sym} 3220 -150 0 1 {name=l107 lab=VDD}
T {2x nmos width} 3260 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 150 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 120 0 1 {name=l108 lab=swpd}
C {devices/lab_pin.sym} 3180 150 0 0 {name=l109 lab=swpi}
C {devices/lab_pin.sym} 3220 180 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 3220 150 0 1 {name=l111 lab=VSS}
T {minimum} 3260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -150 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -180 0 1 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 3580 -150 0 0 {name=l113 lab=SWN}
C {devices/lab_pin.sym} 3620 -120 0 1 {name=l114 lab=swni}
C {devices/lab_pin.sym} 3620 -150 0 1 {name=l115 lab=VDD}
T {2x nmos width} 3660 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 150 0 0 {name=M28 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 120 0 1 {name=l116 lab=swni}
C {devices/lab_pin.sym} 3580 150 0 0 {name=l117 lab=SWN}
C {devices/lab_pin.sym} 3620 180 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 3620 150 0 1 {name=l119 lab=VSS}
T {L=0.5 slows the falling side for overlap} 3660 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -150 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -180 0 1 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 3980 -150 0 0 {name=l121 lab=swni}
C {devices/lab_pin.sym} 4020 -120 0 1 {name=l122 lab=swnd}
C {devices/lab_pin.sym} 4020 -150 0 1 {name=l123 lab=VDD}
T {2x nmos width} 4060 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 150 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 120 0 1 {name=l124 lab=swnd}
C {devices/lab_pin.sym} 3980 150 0 0 {name=l125 lab=swni}
C {devices/lab_pin.sym} 4020 180 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 4020 150 0 1 {name=l127 lab=VSS}
T {minimum} 4060 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 0 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4400 -30 0 1 {name=l128 lab=SWP}
C {devices/lab_pin.sym} 4400 30 0 1 {name=l129 lab=VSS}
T {wire load estimate} 4430 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 0 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4600 -30 0 1 {name=l130 lab=SWN}
C {devices/lab_pin.sym} 4600 30 0 1 {name=l131 lab=VSS}
T {wire load estimate} 4630 -10 0 0 0.2 0.2 {}
