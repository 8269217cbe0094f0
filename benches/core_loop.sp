* core_loop: loop gains of komtrim_tia alone, loaded by the array and 2 pF a side, codes 0, 128 and 255

.param vdd=1.8
.include ../build/xschem/komtrim_bias.spice
.include ../build/xschem/komtrim_swdrv.spice
.include ../build/xschem/komtrim_csc.spice
.include ../build/xschem/komtrim_otrim.spice
.include ../spice/komtrim_array.spice
.include trims.inc
.include codes.inc

* The array and the offset trim are the summing nodes' real load. An ideal 8 uA reference and an
* ideal 0.9 V common-mode level stand in for the v2i and the vcm reference, which the core
* does not see at loop frequencies.
.subckt komtrim_core VDD VSS CLK RST_N
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0
+ OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 OUTP OUTN
iref VDD iref 8u
xbias VDD VSS iref vbn vcn ib_tia VDD VDD komtrim_bias
xarray VDD VSS vbn vcn CLK RST_N
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0 sump sumn komtrim_array
xotrim VDD VSS vbn vcn OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 sump sumn komtrim_otrim
vvcm vcm VSS 0.9
xtia VDD VSS sump sumn OUTP OUTN fbp fbn vcm ib_tia komtrim_tia
vbreakp fbp OUTP 0
vbreakn fbn OUTN 0
cw_sump sump VSS 60f
cw_sumn sumn VSS 60f
.ends komtrim_core

vdd VDD 0 {vdd}
vclk clk_s 0 0
rclk clk_s CLK 1k
vrst rst_s 0 {vdd}
rrst rst_s RST_N 1k
xdut VDD 0 CLK RST_N
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0
+ OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 OUTP OUTN komtrim_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p
vcode code 0 128

.include loopgain.inc
.end
