v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=SUMP}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=SUMN}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=VCM}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=IB_TIA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB L=1 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=IB_TIA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IB_TIA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {diode for ib_tia, 10 ua a unit at vov near 0.2 v} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 0 0 0 {name=MT1 L=1 W=8 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 30 0 1 {name=l6 lab=S1}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 lab=IB_TIA}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=VDD}
T {split tail 30 ua, l=1 like the diode} 300 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MT2 L=1 W=8 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 740 30 0 1 {name=l10 lab=S2}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 lab=IB_TIA}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VDD}
T {split tail 30 ua} 660 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=MT3 L=1 W=8 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l14 lab=S3}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l15 lab=IB_TIA}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=VDD}
T {replica tail, same vsd as mt1 and mt2} 1020 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=M1 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l17 lab=S1}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l18 lab=X1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l19 lab=SUMP}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 lab=S1}
T {lvt pair for summing nodes near 0.6 v, l=1 for gain} 1380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M2 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l21 lab=S2}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l22 lab=X2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l23 lab=SUMN}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 lab=S2}
T {lvt pair} 1740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2160 0 0 0 {name=RS1 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 -30 0 1 {name=l25 lab=S1}
C {devices/lab_pin.sym} 2160 30 0 1 {name=l26 lab=S2}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l27 lab=VSS}
T {one unit between the split tails lowers gm1 so the cm loop keeps up} 2100 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 0 0 0 {name=M3A L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l28 lab=S3}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l29 lab=VG}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l30 lab=SUMP}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l31 lab=S3}
T {replica of the pair at its current density} 2460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M3B L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l32 lab=S3}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 lab=VG}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=SUMN}
C {devices/lab_pin.sym} 20 200 0 1 {name=l35 lab=S3}
T {replica half} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 200 0 0 {name=MD L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 1 {name=l36 lab=VG}
C {devices/lab_pin.sym} 380 230 0 1 {name=l37 lab=SN}
C {devices/lab_pin.sym} 340 200 0 0 {name=l38 lab=VG}
C {devices/lab_pin.sym} 380 200 0 1 {name=l39 lab=VSS}
T {cmfb diode, l=4 and w=16 put its vds within 10 mv of the loads} 300 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=ML1 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l40 lab=X1}
C {devices/lab_pin.sym} 740 230 0 1 {name=l41 lab=R1}
C {devices/lab_pin.sym} 700 200 0 0 {name=l42 lab=VG}
C {devices/lab_pin.sym} 740 200 0 1 {name=l43 lab=VSS}
T {first-stage load, copies md} 660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 200 0 0 {name=ML2 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l44 lab=X2}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l45 lab=R2}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l46 lab=VG}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l47 lab=VSS}
T {first-stage load, copies md} 1020 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1440 200 0 0 {name=MSP1 L=0.9 W=0.42 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l48 lab=SN}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l49 lab=SP}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l50 lab=GP}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l51 lab=VSS}
T {sense string, stays in triode down to 0.55 v outputs} 1380 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1800 200 0 0 {name=MSP2 L=0.9 W=0.42 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l52 lab=SP}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l54 lab=GP}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2160 200 0 0 {name=MSN1 L=0.9 W=0.42 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 170 0 1 {name=l56 lab=SN}
C {devices/lab_pin.sym} 2180 230 0 1 {name=l57 lab=SM}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l58 lab=GN}
C {devices/lab_pin.sym} 2180 200 0 1 {name=l59 lab=VSS}
T {sense string on the minus tap} 2100 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2520 200 0 0 {name=MSN2 L=0.9 W=0.42 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 170 0 1 {name=l60 lab=SM}
C {devices/lab_pin.sym} 2540 230 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l62 lab=GN}
C {devices/lab_pin.sym} 2540 200 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 400 0 0 {name=MR1A L=0.9 W=0.42 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l64 lab=R1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l65 lab=RA}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=VCM}
C {devices/lab_pin.sym} 20 400 0 1 {name=l67 lab=VSS}
T {reference string on vcm, as wide as both sense strings together} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 360 400 0 0 {name=MR1B L=0.9 W=0.42 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 380 370 0 1 {name=l68 lab=RA}
C {devices/lab_pin.sym} 380 430 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 340 400 0 0 {name=l70 lab=VCM}
C {devices/lab_pin.sym} 380 400 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 720 400 0 0 {name=MR2A L=0.9 W=0.42 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l72 lab=R2}
C {devices/lab_pin.sym} 740 430 0 1 {name=l73 lab=RB}
C {devices/lab_pin.sym} 700 400 0 0 {name=l74 lab=VCM}
C {devices/lab_pin.sym} 740 400 0 1 {name=l75 lab=VSS}
T {reference string on vcm} 660 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1080 400 0 0 {name=MR2B L=0.9 W=0.42 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l76 lab=RB}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l78 lab=VCM}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1440 400 0 0 {name=RT1 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 370 0 1 {name=l80 lab=OUTP}
C {devices/lab_pin.sym} 1440 430 0 1 {name=l81 lab=TP1}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l82 lab=VSS}
T {tap string, the sense gates at 3/8 and 5/8 see a quarter of vod} 1380 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 400 0 0 {name=RT2 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l83 lab=TP1}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l84 lab=TP2}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2160 400 0 0 {name=RT3 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 370 0 1 {name=l86 lab=TP2}
C {devices/lab_pin.sym} 2160 430 0 1 {name=l87 lab=GP}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2520 400 0 0 {name=RT4 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l89 lab=GP}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l90 lab=TM}
C {devices/lab_pin.sym} 2500 400 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 600 0 0 {name=RT5 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l92 lab=TM}
C {devices/lab_pin.sym} 0 630 0 1 {name=l93 lab=GN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 360 600 0 0 {name=RT6 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 570 0 1 {name=l95 lab=GN}
C {devices/lab_pin.sym} 360 630 0 1 {name=l96 lab=TN2}
C {devices/lab_pin.sym} 340 600 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 600 0 0 {name=RT7 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 570 0 1 {name=l98 lab=TN2}
C {devices/lab_pin.sym} 720 630 0 1 {name=l99 lab=TN1}
C {devices/lab_pin.sym} 700 600 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 600 0 0 {name=RT8 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 570 0 1 {name=l101 lab=TN1}
C {devices/lab_pin.sym} 1080 630 0 1 {name=l102 lab=OUTN}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 600 0 0 {name=MP1 L=1 W=8 nf=1 mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l105 lab=OUTN}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l106 lab=IB_TIA}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l107 lab=VDD}
T {300 ua source, l=1 like the diode} 1380 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=MP2 L=1 W=8 nf=1 mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l109 lab=OUTP}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l110 lab=IB_TIA}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l111 lab=VDD}
T {300 ua source} 1740 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 600 0 0 {name=MN1 L=0.5 W=30 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 570 0 1 {name=l112 lab=OUTN}
C {devices/lab_pin.sym} 2180 630 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l114 lab=X1}
C {devices/lab_pin.sym} 2180 600 0 1 {name=l115 lab=VSS}
T {driver, small gate keeps the second pole high} 2100 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 600 0 0 {name=MN2 L=0.5 W=30 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 570 0 1 {name=l116 lab=OUTP}
C {devices/lab_pin.sym} 2540 630 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l118 lab=X2}
C {devices/lab_pin.sym} 2540 600 0 1 {name=l119 lab=VSS}
T {driver} 2460 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CC1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l120 lab=Z1}
C {devices/lab_pin.sym} 0 830 0 1 {name=l121 lab=OUTN}
T {miller cap, 0.53 pf} -60 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 800 0 0 {name=CC2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 770 0 1 {name=l122 lab=Z2}
C {devices/lab_pin.sym} 360 830 0 1 {name=l123 lab=OUTP}
T {miller cap} 300 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 800 0 0 {name=RZ1 L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 770 0 1 {name=l124 lab=X1}
C {devices/lab_pin.sym} 720 830 0 1 {name=l125 lab=Z1}
C {devices/lab_pin.sym} 700 800 0 0 {name=l126 lab=VSS}
T {nulling resistor, 4.4 kohm puts the zero near the second pole} 660 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 800 0 0 {name=RZ2 L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 770 0 1 {name=l127 lab=X2}
C {devices/lab_pin.sym} 1080 830 0 1 {name=l128 lab=Z2}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l129 lab=VSS}
T {nulling resistor} 1020 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1440 800 0 0 {name=RF1 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 770 0 1 {name=l130 lab=OUTP}
C {devices/lab_pin.sym} 1440 830 0 1 {name=l131 lab=SUMP}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l132 lab=VSS}
T {one unit, sets the lsb} 1380 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 800 0 0 {name=RF2 L=19.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 770 0 1 {name=l133 lab=OUTN}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l134 lab=SUMN}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l135 lab=VSS}
T {one unit} 1740 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 800 0 0 {name=CF1 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2160 770 0 1 {name=l136 lab=SUMP}
C {devices/lab_pin.sym} 2160 830 0 1 {name=l137 lab=OUTP}
T {5.2 pf, rf*cf near 25 ns holds the summing node in a step} 2100 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 800 0 0 {name=CF2 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l138 lab=SUMN}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l139 lab=OUTN}
T {rf*cf near 25 ns} 2460 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MK1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l141 lab=K}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l142 lab=GP}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l143 lab=VDD}
T {detector, holds k at vdd unless both taps sit near vdd} -60 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1000 0 0 {name=MK2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 970 0 1 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 380 1030 0 1 {name=l145 lab=K}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l146 lab=GN}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l147 lab=VDD}
T {detector} 300 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MKS L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 1 {name=l148 lab=K}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l151 lab=VSS}
T {weak pull-down of k, w=1 since narrow long devices misbehave hot} 660 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1000 0 0 {name=MKP1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 970 0 1 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=l153 lab=X1}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l154 lab=K}
C {devices/lab_pin.sym} 1100 1000 0 1 {name=l155 lab=VDD}
T {kick into x1 while k is low} 1020 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1000 0 0 {name=MKP2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 0 1 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 1460 1030 0 1 {name=l157 lab=X2}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l158 lab=K}
C {devices/lab_pin.sym} 1460 1000 0 1 {name=l159 lab=VDD}
T {kick into x2} 1380 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1000 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 970 0 1 {name=l160 lab=SUMP}
C {devices/lab_pin.sym} 1800 1030 0 1 {name=l161 lab=VSS}
T {wire load estimate} 1740 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 2160 1000 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2160 970 0 1 {name=l162 lab=SUMN}
C {devices/lab_pin.sym} 2160 1030 0 1 {name=l163 lab=VSS}
T {wire load estimate} 2100 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 1000 0 0 {name=CW3 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2520 970 0 1 {name=l164 lab=OUTP}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l165 lab=VSS}
T {wire load estimate} 2460 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=CW4 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l166 lab=OUTN}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l167 lab=VSS}
T {wire load estimate} -60 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 1200 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 1170 0 1 {name=l168 lab=X1}
C {devices/lab_pin.sym} 360 1230 0 1 {name=l169 lab=VSS}
T {wire load estimate} 300 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1200 0 0 {name=CW6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l170 lab=X2}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l171 lab=VSS}
T {wire load estimate} 660 1245 0 0 0.2 0.2 {}
T {cmfb sign chain: voc up, sense strings conduct more, sn and vg fall,
ml1 and ml2 sink less, x1 and x2 rise, mn1 and mn2 sink more, voc falls} -400 -200 0 0 0.25 0.25 {}
T {benches/loop.sp opens rf1, rf2, cf1, cf2, rt1 and rt8 for ac by name, so keep these names} -400 -120 0 0 0.25 0.25 {}
