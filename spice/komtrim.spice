* komtrim

.include komtrim_analog.spice
.include ../build/logic/komtrim_logic.spice

.subckt komtrim VDD VSS VREF CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0
+ GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 OUTP OUTN

xlogic VDD VSS CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 komtrim_logic

xanalog VDD VSS VREF CLK RST_N
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
+ GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 OUTP OUTN komtrim_analog

* wire load estimates, decoded lines from the logic to the latches
cw_t14 t14 VSS 10f
cw_t13 t13 VSS 10f
cw_t12 t12 VSS 10f
cw_t11 t11 VSS 10f
cw_t10 t10 VSS 10f
cw_t9 t9 VSS 10f
cw_t8 t8 VSS 10f
cw_t7 t7 VSS 10f
cw_t6 t6 VSS 10f
cw_t5 t5 VSS 10f
cw_t4 t4 VSS 10f
cw_t3 t3 VSS 10f
cw_t2 t2 VSS 10f
cw_t1 t1 VSS 10f
cw_t0 t0 VSS 10f
cw_b3 b3 VSS 10f
cw_b2 b2 VSS 10f
cw_b1 b1 VSS 10f
cw_b0 b0 VSS 10f
.ends komtrim
