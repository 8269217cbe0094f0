* komtrim_analog with the reference, CLK low (latches transparent), reset released, 2 pF loads
* the deck drives node code

.include ../spice/komtrim_analog.spice
.include trims.inc
.include codes.inc

vdd VDD 0 {vdd}
vref vref_s 0 0.6
rref vref_s VREF 10k
vclk clk_s 0 0
rclk clk_s CLK 1k
vrst rst_s 0 {vdd}
rrst rst_s RST_N 1k

xdut VDD 0 VREF CLK RST_N
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0
+ GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 OUTP OUTN komtrim_analog
cloadp OUTP 0 2p
cloadn OUTN 0 2p
