v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -760 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -200 -720 0 0 {name=p3 lab=FB}
C {devices/ipin.sym} -200 -680 0 0 {name=p4 lab=OUT}
C {devices/opin.sym} -200 -640 0 0 {name=p5 lab=VCM}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=RS48
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 lab=OUT}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 lab=S47}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=VSS}
T {resistor unit, 16 per string unit hold 4 uA} 240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 0 0 0 {name=RS47
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l4 lab=S47}
C {devices/lab_pin.sym} 500 30 0 1 {name=l5 lab=S46}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=VSS}
T {resistor unit, 16 per string unit hold 4 uA} 540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=RS46
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l7 lab=S46}
C {devices/lab_pin.sym} 800 30 0 1 {name=l8 lab=S45}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=VSS}
T {resistor unit, 16 per string unit hold 4 uA} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 0 0 0 {name=RS45
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l10 lab=S45}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l11 lab=S44}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l12 lab=VSS}
T {resistor unit} 1140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 0 0 0 {name=RS44
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l13 lab=S44}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l14 lab=S43}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l15 lab=VSS}
T {resistor unit} 1440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 0 0 0 {name=RS43
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l16 lab=S43}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l17 lab=S42}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l18 lab=VSS}
T {resistor unit} 1740 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 0 0 0 {name=RS42
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l19 lab=S42}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l20 lab=S41}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=VSS}
T {resistor unit} 2040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2300 0 0 0 {name=RS41
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l22 lab=S41}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l23 lab=S40}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l24 lab=VSS}
T {resistor unit} 2340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 200 0 0 {name=RS40
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l25 lab=S40}
C {devices/lab_pin.sym} 200 230 0 1 {name=l26 lab=S39}
C {devices/lab_pin.sym} 180 200 0 0 {name=l27 lab=VSS}
T {resistor unit} 240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 200 0 0 {name=RS39
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 170 0 1 {name=l28 lab=S39}
C {devices/lab_pin.sym} 500 230 0 1 {name=l29 lab=S38}
C {devices/lab_pin.sym} 480 200 0 0 {name=l30 lab=VSS}
T {resistor unit} 540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 200 0 0 {name=RS38
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 170 0 1 {name=l31 lab=S38}
C {devices/lab_pin.sym} 800 230 0 1 {name=l32 lab=S37}
C {devices/lab_pin.sym} 780 200 0 0 {name=l33 lab=VSS}
T {resistor unit} 840 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 200 0 0 {name=RS37
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l34 lab=S37}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l35 lab=S36}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l36 lab=VSS}
T {resistor unit} 1140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 200 0 0 {name=RS36
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l37 lab=S36}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l38 lab=S35}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l39 lab=VSS}
T {resistor unit} 1440 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 200 0 0 {name=RS35
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l40 lab=S35}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l41 lab=S34}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l42 lab=VSS}
T {resistor unit} 1740 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 200 0 0 {name=RS34
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l43 lab=S34}
C {devices/lab_pin.sym} 2000 230 0 1 {name=l44 lab=S33}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l45 lab=VSS}
T {resistor unit} 2040 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2300 200 0 0 {name=RS33
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 170 0 1 {name=l46 lab=S33}
C {devices/lab_pin.sym} 2300 230 0 1 {name=l47 lab=FB}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l48 lab=VSS}
T {resistor unit} 2340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 400 0 0 {name=RS32
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 370 0 1 {name=l49 lab=FB}
C {devices/lab_pin.sym} 200 430 0 1 {name=l50 lab=S31}
C {devices/lab_pin.sym} 180 400 0 0 {name=l51 lab=VSS}
T {resistor unit} 240 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 400 0 0 {name=RS31
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 370 0 1 {name=l52 lab=S31}
C {devices/lab_pin.sym} 500 430 0 1 {name=l53 lab=S30}
C {devices/lab_pin.sym} 480 400 0 0 {name=l54 lab=VSS}
T {resistor unit} 540 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 400 0 0 {name=RS30
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 370 0 1 {name=l55 lab=S30}
C {devices/lab_pin.sym} 800 430 0 1 {name=l56 lab=S29}
C {devices/lab_pin.sym} 780 400 0 0 {name=l57 lab=VSS}
T {resistor unit} 840 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 400 0 0 {name=RS29
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l58 lab=S29}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l59 lab=S28}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l60 lab=VSS}
T {resistor unit} 1140 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 400 0 0 {name=RS28
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l61 lab=S28}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l62 lab=S27}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l63 lab=VSS}
T {resistor unit} 1440 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 400 0 0 {name=RS27
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l64 lab=S27}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l65 lab=S26}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l66 lab=VSS}
T {resistor unit} 1740 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 400 0 0 {name=RS26
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 370 0 1 {name=l67 lab=S26}
C {devices/lab_pin.sym} 2000 430 0 1 {name=l68 lab=S25}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l69 lab=VSS}
T {resistor unit} 2040 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2300 400 0 0 {name=RS25
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 370 0 1 {name=l70 lab=S25}
C {devices/lab_pin.sym} 2300 430 0 1 {name=l71 lab=S24}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l72 lab=VSS}
T {resistor unit} 2340 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 600 0 0 {name=RS24
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 570 0 1 {name=l73 lab=S24}
C {devices/lab_pin.sym} 200 630 0 1 {name=l74 lab=S23}
C {devices/lab_pin.sym} 180 600 0 0 {name=l75 lab=VSS}
T {resistor unit} 240 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 600 0 0 {name=RS23
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 570 0 1 {name=l76 lab=S23}
C {devices/lab_pin.sym} 500 630 0 1 {name=l77 lab=S22}
C {devices/lab_pin.sym} 480 600 0 0 {name=l78 lab=VSS}
T {resistor unit} 540 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 600 0 0 {name=RS22
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 570 0 1 {name=l79 lab=S22}
C {devices/lab_pin.sym} 800 630 0 1 {name=l80 lab=S21}
C {devices/lab_pin.sym} 780 600 0 0 {name=l81 lab=VSS}
T {resistor unit} 840 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 600 0 0 {name=RS21
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l82 lab=S21}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l83 lab=S20}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l84 lab=VSS}
T {resistor unit} 1140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 600 0 0 {name=RS20
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l85 lab=S20}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l86 lab=S19}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l87 lab=VSS}
T {resistor unit} 1440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 600 0 0 {name=RS19
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l88 lab=S19}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l89 lab=S18}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l90 lab=VSS}
T {resistor unit} 1740 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 600 0 0 {name=RS18
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l91 lab=S18}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l92 lab=S17}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l93 lab=VSS}
T {resistor unit} 2040 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2300 600 0 0 {name=RS17
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 570 0 1 {name=l94 lab=S17}
C {devices/lab_pin.sym} 2300 630 0 1 {name=l95 lab=S16}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l96 lab=VSS}
T {resistor unit} 2340 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 800 0 0 {name=RS16
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 770 0 1 {name=l97 lab=S16}
C {devices/lab_pin.sym} 200 830 0 1 {name=l98 lab=S15}
C {devices/lab_pin.sym} 180 800 0 0 {name=l99 lab=VSS}
T {resistor unit} 240 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 800 0 0 {name=RS15
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 770 0 1 {name=l100 lab=S15}
C {devices/lab_pin.sym} 500 830 0 1 {name=l101 lab=S14}
C {devices/lab_pin.sym} 480 800 0 0 {name=l102 lab=VSS}
T {resistor unit} 540 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 800 0 0 {name=RS14
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 770 0 1 {name=l103 lab=S14}
C {devices/lab_pin.sym} 800 830 0 1 {name=l104 lab=S13}
C {devices/lab_pin.sym} 780 800 0 0 {name=l105 lab=VSS}
T {resistor unit} 840 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 800 0 0 {name=RS13
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l106 lab=S13}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l107 lab=S12}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l108 lab=VSS}
T {resistor unit} 1140 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 800 0 0 {name=RS12
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l109 lab=S12}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l110 lab=S11}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l111 lab=VSS}
T {resistor unit} 1440 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 800 0 0 {name=RS11
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l112 lab=S11}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l113 lab=S10}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l114 lab=VSS}
T {resistor unit} 1740 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 800 0 0 {name=RS10
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 770 0 1 {name=l115 lab=S10}
C {devices/lab_pin.sym} 2000 830 0 1 {name=l116 lab=S9}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l117 lab=VSS}
T {resistor unit} 2040 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2300 800 0 0 {name=RS9
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 770 0 1 {name=l118 lab=S9}
C {devices/lab_pin.sym} 2300 830 0 1 {name=l119 lab=S8}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l120 lab=VSS}
T {resistor unit} 2340 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1000 0 0 {name=RS8
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 970 0 1 {name=l121 lab=S8}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l122 lab=S7}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l123 lab=VSS}
T {resistor unit} 240 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 1000 0 0 {name=RS7
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 970 0 1 {name=l124 lab=S7}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l125 lab=S6}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l126 lab=VSS}
T {resistor unit} 540 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1000 0 0 {name=RS6
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 970 0 1 {name=l127 lab=S6}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l128 lab=S5}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l129 lab=VSS}
T {resistor unit} 840 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 1000 0 0 {name=RS5
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 970 0 1 {name=l130 lab=S5}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=l131 lab=S4}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l132 lab=VSS}
T {resistor unit} 1140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1000 0 0 {name=RS4
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 970 0 1 {name=l133 lab=S4}
C {devices/lab_pin.sym} 1400 1030 0 1 {name=l134 lab=S3}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l135 lab=VSS}
T {resistor unit} 1440 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 1000 0 0 {name=RS3
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 970 0 1 {name=l136 lab=S3}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=l137 lab=S2}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l138 lab=VSS}
T {resistor unit} 1740 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 1000 0 0 {name=RS2
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 970 0 1 {name=l139 lab=S2}
C {devices/lab_pin.sym} 2000 1030 0 1 {name=l140 lab=S1}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l141 lab=VSS}
T {resistor unit} 2040 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2300 1000 0 0 {name=RS1
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 970 0 1 {name=l142 lab=S1}
C {devices/lab_pin.sym} 2300 1030 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l144 lab=VSS}
T {resistor unit} 2340 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1200 0 0 {name=RF1
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l145 lab=OUT}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l146 lab=F1}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l147 lab=VSS}
T {filter unit, carries no current} 240 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 1200 0 0 {name=RF2
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 1170 0 1 {name=l148 lab=F1}
C {devices/lab_pin.sym} 500 1230 0 1 {name=l149 lab=F2}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l150 lab=VSS}
T {filter unit, carries no current} 540 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1200 0 0 {name=RF3
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l151 lab=F2}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l152 lab=F3}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l153 lab=VSS}
T {filter unit, carries no current} 840 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 1200 0 0 {name=RF4
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 1170 0 1 {name=l154 lab=F3}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l155 lab=F4}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l156 lab=VSS}
T {filter unit, carries no current} 1140 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1200 0 0 {name=RF5
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l157 lab=F4}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l158 lab=F5}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l159 lab=VSS}
T {filter unit, carries no current} 1440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 1200 0 0 {name=RF6
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l160 lab=F5}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l161 lab=F6}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l162 lab=VSS}
T {filter unit, carries no current} 1740 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 1200 0 0 {name=RF7
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=l163 lab=F6}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=l164 lab=F7}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l165 lab=VSS}
T {filter unit, carries no current} 2040 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2300 1200 0 0 {name=RF8
L=19.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 1170 0 1 {name=l166 lab=F7}
C {devices/lab_pin.sym} 2300 1230 0 1 {name=l167 lab=VCM}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l168 lab=VSS}
T {filter unit, carries no current} 2340 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1400 0 0 {name=CF model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1370 0 1 {name=l169 lab=VCM}
C {devices/lab_pin.sym} 200 1430 0 1 {name=l170 lab=VSS}
T {filter cap, about 2 pF} 240 1330 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1400 0 0 {name=Cw1 m=1 value=10f}
C {devices/lab_pin.sym} 500 1370 0 1 {name=l171 lab=OUT}
C {devices/lab_pin.sym} 500 1430 0 1 {name=l172 lab=VSS}
T {wire load estimate} 540 1330 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1400 0 0 {name=Cw2 m=1 value=20f}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l173 lab=VCM}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l174 lab=VSS}
T {wire load estimate} 840 1330 0 0 0.2 0.2 {}
