v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {komtrim_swdrv
switch driver: latch transparent while CLK is low, reset to the code-0 side by RST_N,
complementary outputs that overlap so that one switch always conducts} -40 -860 0 0 0.4 0.4 {}
T {single stage so
the latch closes fast} 3750 -494 0 0 0.2 0.2 {}
T {minimum} 3750 -94 0 0 0.2 0.2 {}
T {input gate} 190 -394 0 0 0.2 0.2 {}
T {input gate} 190 -194 0 0 0.2 0.2 {}
T {2x nmos width} 610 -494 0 0 0.2 0.2 {}
T {minimum} 710 -194 0 0 0.2 0.2 {}
T {minimum} 710 -94 0 0 0.2 0.2 {}
T {weak keeper} 1150 -494 0 0 0.2 0.2 {}
T {weak keeper} 1150 -394 0 0 0.2 0.2 {}
T {weak keeper} 1150 -194 0 0 0.2 0.2 {}
T {weak keeper} 1150 -94 0 0 0.2 0.2 {}
T {2x nmos width} 1450 -494 0 0 0.2 0.2 {}
T {minimum} 1450 -94 0 0 0.2 0.2 {}
T {series pair, 1 um each} 2870 -194 0 0 0.2 0.2 {}
T {series pair, 1 um each} 1850 -194 0 0 0.2 0.2 {}
T {2x nmos width} 3190 -494 0 0 0.2 0.2 {}
T {L=0.5 slows the falling
side for overlap} 3190 -94 0 0 0.2 0.2 {}
T {2x nmos width} 3430 -494 0 0 0.2 0.2 {}
T {minimum} 3430 -94 0 0 0.2 0.2 {}
T {2x nmos width} 2170 -494 0 0 0.2 0.2 {}
T {L=0.5 slows the falling
side for overlap} 2170 -94 0 0 0.2 0.2 {}
T {2x nmos width} 2410 -494 0 0 0.2 0.2 {}
T {minimum} 2410 -94 0 0 0.2 0.2 {}
T {drives a 16 unit
switch gate} 3010 -590 0 0 0.2 0.2 {}
T {drives a 16 unit
switch gate} 1990 -590 0 0 0.2 0.2 {}
T {2x nmos width} 850 -590 0 0 0.2 0.2 {}
T {series pair, 1 um each} 2890 -94 0 0 0.2 0.2 {}
T {series pair, 1 um each} 1870 -94 0 0 0.2 0.2 {}
T {wire load estimate} 3020 -220 0 0 0.2 0.2 {}
T {wire load estimate} 2000 -220 0 0 0.2 0.2 {}
T {input gate, open
while CLK is low} 200 -720 0 0 0.3 0.3 {}
T {reset nand} 540 -720 0 0 0.3 0.3 {}
T {keeper, on while
CLK is high} 1000 -720 0 0 0.3 0.3 {}
T {true state} 1340 -720 0 0 0.3 0.3 {}
T {output nand, SWN} 1640 -720 0 0 0.3 0.3 {}
T {overlap delay, SWN} 2060 -720 0 0 0.3 0.3 {}
T {output nand, SWP} 2660 -720 0 0 0.3 0.3 {}
T {overlap delay, SWP} 3080 -720 0 0 0.3 0.3 {}
T {clock inverter} 3640 -720 0 0 0.3 0.3 {}
N -40 -640 3760 -640 {}
N -40 0 3760 0 {}
N 3740 -550 3740 -640 {}
N 600 -550 600 -640 {}
N 800 -550 800 -640 {}
N 1140 -550 1140 -640 {}
N 1440 -550 1440 -640 {}
N 2760 -550 2760 -640 {}
N 2960 -550 2960 -640 {}
N 1740 -550 1740 -640 {}
N 1940 -550 1940 -640 {}
N 3180 -550 3180 -640 {}
N 3420 -550 3420 -640 {}
N 2160 -550 2160 -640 {}
N 2400 -550 2400 -640 {}
N 3740 -90 3740 0 {}
N 700 -90 700 0 {}
N 1140 -90 1140 0 {}
N 1440 -90 1440 0 {}
N 2860 -90 2860 0 {}
N 1840 -90 1840 0 {}
N 3180 -90 3180 0 {}
N 3420 -90 3420 0 {}
N 2160 -90 2160 0 {}
N 2400 -90 2400 0 {}
N 3740 -520 3760 -520 {}
N 3760 -520 3760 -550 {}
N 3760 -550 3740 -550 {}
N 3740 -120 3760 -120 {}
N 3760 -120 3760 -90 {}
N 3760 -90 3740 -90 {}
N 600 -520 620 -520 {}
N 620 -520 620 -550 {}
N 620 -550 600 -550 {}
N 700 -120 720 -120 {}
N 720 -120 720 -90 {}
N 720 -90 700 -90 {}
N 1140 -520 1160 -520 {}
N 1160 -520 1160 -550 {}
N 1160 -550 1140 -550 {}
N 1140 -120 1160 -120 {}
N 1160 -120 1160 -90 {}
N 1160 -90 1140 -90 {}
N 1440 -520 1460 -520 {}
N 1460 -520 1460 -550 {}
N 1460 -550 1440 -550 {}
N 1440 -120 1460 -120 {}
N 1460 -120 1460 -90 {}
N 1460 -90 1440 -90 {}
N 2760 -520 2780 -520 {}
N 2780 -520 2780 -550 {}
N 2780 -550 2760 -550 {}
N 2860 -120 2880 -120 {}
N 2880 -120 2880 -90 {}
N 2880 -90 2860 -90 {}
N 1740 -520 1760 -520 {}
N 1760 -520 1760 -550 {}
N 1760 -550 1740 -550 {}
N 1840 -120 1860 -120 {}
N 1860 -120 1860 -90 {}
N 1860 -90 1840 -90 {}
N 3180 -520 3200 -520 {}
N 3200 -520 3200 -550 {}
N 3200 -550 3180 -550 {}
N 3180 -120 3200 -120 {}
N 3200 -120 3200 -90 {}
N 3200 -90 3180 -90 {}
N 3420 -520 3440 -520 {}
N 3440 -520 3440 -550 {}
N 3440 -550 3420 -550 {}
N 3420 -120 3440 -120 {}
N 3440 -120 3440 -90 {}
N 3440 -90 3420 -90 {}
N 2160 -520 2180 -520 {}
N 2180 -520 2180 -550 {}
N 2180 -550 2160 -550 {}
N 2160 -120 2180 -120 {}
N 2180 -120 2180 -90 {}
N 2180 -90 2160 -90 {}
N 2400 -520 2420 -520 {}
N 2420 -520 2420 -550 {}
N 2420 -550 2400 -550 {}
N 2400 -120 2420 -120 {}
N 2420 -120 2420 -90 {}
N 2420 -90 2400 -90 {}
N 800 -520 780 -520 {}
N 780 -520 780 -550 {}
N 780 -550 800 -550 {}
N 2960 -520 2940 -520 {}
N 2940 -520 2940 -550 {}
N 2940 -550 2960 -550 {}
N 1940 -520 1920 -520 {}
N 1920 -520 1920 -550 {}
N 1920 -550 1940 -550 {}
N 300 -420 280 -420 {}
N 300 -220 280 -220 {}
N 1140 -420 1160 -420 {}
N 700 -220 720 -220 {}
N 1140 -220 1160 -220 {}
N 2860 -220 2880 -220 {}
N 1840 -220 1860 -220 {}
N 300 -450 200 -450 {}
N 200 -450 200 -190 {}
N 200 -190 300 -190 {}
N -40 -320 200 -320 {}
N 300 -390 300 -250 {}
N 340 -420 380 -420 {}
N 340 -220 380 -220 {}
N 600 -490 600 -470 {}
N 600 -470 800 -470 {}
N 800 -470 800 -490 {}
N 700 -470 700 -250 {}
N 700 -190 700 -150 {}
N 560 -520 500 -520 {}
N 500 -520 500 -220 {}
N 500 -220 660 -220 {}
N 300 -320 500 -320 {}
N 840 -520 880 -520 {}
N 660 -120 620 -120 {}
N 700 -320 1000 -320 {}
N 1100 -520 1000 -520 {}
N 1000 -520 1000 -120 {}
N 1000 -120 1100 -120 {}
N 1140 -490 1140 -450 {}
N 1140 -390 1140 -250 {}
N 1140 -190 1140 -150 {}
N 1100 -420 1060 -420 {}
N 1100 -220 1060 -220 {}
N 1140 -320 1180 -320 {}
N 1400 -520 1360 -520 {}
N 1360 -520 1360 -120 {}
N 1360 -120 1400 -120 {}
N 1440 -490 1440 -150 {}
N 1360 -320 1320 -320 {}
N 1740 -490 1740 -470 {}
N 1740 -470 1940 -470 {}
N 1940 -470 1940 -490 {}
N 1840 -470 1840 -250 {}
N 1840 -190 1840 -150 {}
N 1700 -520 1640 -520 {}
N 1640 -520 1640 -220 {}
N 1640 -220 1800 -220 {}
N 1440 -320 1640 -320 {}
N 1980 -520 2020 -520 {}
N 1800 -120 1760 -120 {}
N 2760 -490 2760 -470 {}
N 2760 -470 2960 -470 {}
N 2960 -470 2960 -490 {}
N 2860 -470 2860 -250 {}
N 2860 -190 2860 -150 {}
N 2720 -520 2660 -520 {}
N 2660 -520 2660 -220 {}
N 2660 -220 2820 -220 {}
N 2620 -320 2660 -320 {}
N 3000 -520 3040 -520 {}
N 2820 -120 2780 -120 {}
N 2620 -320 2580 -320 {}
N 1840 -320 2080 -320 {}
N 2120 -520 2080 -520 {}
N 2080 -520 2080 -120 {}
N 2080 -120 2120 -120 {}
N 2160 -490 2160 -150 {}
N 2160 -320 2320 -320 {}
N 2360 -520 2320 -520 {}
N 2320 -520 2320 -120 {}
N 2320 -120 2360 -120 {}
N 2400 -490 2400 -150 {}
N 2400 -320 2440 -320 {}
N 2860 -320 3100 -320 {}
N 3140 -520 3100 -520 {}
N 3100 -520 3100 -120 {}
N 3100 -120 3140 -120 {}
N 3180 -490 3180 -150 {}
N 3180 -320 3340 -320 {}
N 3380 -520 3340 -520 {}
N 3340 -520 3340 -120 {}
N 3340 -120 3380 -120 {}
N 3420 -490 3420 -150 {}
N 3420 -320 3460 -320 {}
N 3000 -320 3000 -280 {}
N 3000 -220 3000 0 {}
N 1980 -320 1980 -280 {}
N 1980 -220 1980 0 {}
N 3700 -520 3660 -520 {}
N 3660 -520 3660 -120 {}
N 3660 -120 3700 -120 {}
N 3740 -490 3740 -150 {}
N 3660 -320 3620 -320 {}
N 3740 -320 3780 -320 {}
N -40 -580 0 -580 {}
N -40 -40 0 -40 {}
N 3920 -580 3880 -580 {}
N 3920 -40 3880 -40 {}
C {devices/iopin.sym} -40 -640 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -40 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -40 -580 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -40 -40 0 0 {name=p4 lab=RST_N}
C {devices/ipin.sym} -40 -320 0 0 {name=p5 lab=D}
C {devices/opin.sym} 3920 -580 0 0 {name=p6 lab=SWP}
C {devices/opin.sym} 3920 -40 0 0 {name=p7 lab=SWN}
C {sky130_fd_pr/pfet_01v8.sym} 3720 -520 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3720 -120 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 -420 0 1 {name=M3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -220 0 1 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -520 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 -520 0 1 {name=M6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 -220 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 -120 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -520 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -420 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -220 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -120 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -520 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -120 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -520 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -520 0 1 {name=M16 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 -220 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 -120 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -520 0 0 {name=M19 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -520 0 1 {name=M20 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -220 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -120 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3160 -520 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -120 0 0 {name=M24 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -520 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -120 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -520 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -120 0 0 {name=M28 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -520 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -120 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 3000 -250 0 0 {name=Cw1 m=1 value=5f}
C {devices/capa.sym} 1980 -250 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -420 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -220 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2880 -220 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 -220 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -420 0 1 {name=l8 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 380 -220 0 1 {name=l9 sig_type=std_logic lab=clkb}
C {devices/lab_wire.sym} 380 -320 0 0 {name=l10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 880 -520 0 1 {name=l11 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l12 sig_type=std_logic lab=RST_N}
C {devices/lab_wire.sym} 700 -400 1 0 {name=l13 sig_type=std_logic lab=y}
C {devices/lab_wire.sym} 700 -170 1 0 {name=l14 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1060 -420 0 0 {name=l15 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1060 -220 0 0 {name=l16 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1180 -320 0 1 {name=l17 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 1140 -470 1 0 {name=l18 sig_type=std_logic lab=kp}
C {devices/lab_wire.sym} 1140 -170 1 0 {name=l19 sig_type=std_logic lab=kn}
C {devices/lab_wire.sym} 1440 -260 1 0 {name=l20 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1320 -320 0 0 {name=l21 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2020 -520 0 1 {name=l22 sig_type=std_logic lab=swpd}
C {devices/lab_pin.sym} 1760 -120 0 0 {name=l23 sig_type=std_logic lab=swpd}
C {devices/lab_wire.sym} 1840 -400 1 0 {name=l24 sig_type=std_logic lab=SWN}
C {devices/lab_wire.sym} 1840 -170 1 0 {name=l25 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3040 -520 0 1 {name=l26 sig_type=std_logic lab=swnd}
C {devices/lab_pin.sym} 2780 -120 0 0 {name=l27 sig_type=std_logic lab=swnd}
C {devices/lab_wire.sym} 2860 -400 1 0 {name=l28 sig_type=std_logic lab=SWP}
C {devices/lab_pin.sym} 2580 -320 0 0 {name=l29 sig_type=std_logic lab=y}
C {devices/lab_wire.sym} 2860 -170 1 0 {name=l30 sig_type=std_logic lab=pa}
C {devices/lab_wire.sym} 2160 -260 1 0 {name=l31 sig_type=std_logic lab=swni}
C {devices/lab_wire.sym} 2400 -260 1 0 {name=l32 sig_type=std_logic lab=swnd}
C {devices/lab_pin.sym} 2440 -320 0 1 {name=l33 sig_type=std_logic lab=swnd}
C {devices/lab_wire.sym} 3180 -260 1 0 {name=l34 sig_type=std_logic lab=swpi}
C {devices/lab_wire.sym} 3420 -260 1 0 {name=l35 sig_type=std_logic lab=swpd}
C {devices/lab_pin.sym} 3460 -320 0 1 {name=l36 sig_type=std_logic lab=swpd}
C {devices/lab_pin.sym} 3620 -320 0 0 {name=l37 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 3780 -320 0 1 {name=l38 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 0 -580 0 1 {name=l39 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 0 -40 0 1 {name=l40 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 3880 -580 0 0 {name=l41 sig_type=std_logic lab=SWP}
C {devices/lab_pin.sym} 3880 -40 0 0 {name=l42 sig_type=std_logic lab=SWN}
