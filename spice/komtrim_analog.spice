* komtrim_analog

.include komtrim_array.spice

.subckt komtrim_analog VDD VSS VREF CLK RST_N
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0
+ GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 OUTP OUTN

* reference current, FB follows VREF through the pass device
xopv VDD VSS fb_v2i VREF opout_v2i ib_opv komtrim_opamp
xv2i VDD VSS VREF opout_v2i fb_v2i GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 iref komtrim_v2i

* common-mode reference, 1.5 x VREF
xopc VDD VSS VREF fb_vcm opout_vcm ib_opc komtrim_opamp scale=3
xvcm VDD VSS fb_vcm opout_vcm vcm komtrim_vcmref

xbias VDD VSS iref vbn vcn ib_tia ib_opv ib_opc komtrim_bias

* current steering
xarray VDD VSS vbn vcn CLK RST_N
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0 sump sumn komtrim_array
xotrim VDD VSS vbn vcn OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 sump sumn komtrim_otrim

xtia VDD VSS sump sumn OUTP OUTN fbp fbn vcm ib_tia komtrim_tia

* the loop is closed through these two sources, which the loop bench drives to break it
vbreakp fbp OUTP 0
vbreakn fbn OUTN 0

* wire load estimates, summing nodes across the array and bias lines to the array
cw_sump sump VSS 60f
cw_sumn sumn VSS 60f
cw_vbn vbn VSS 40f
cw_vcn vcn VSS 40f
.ends komtrim_analog
