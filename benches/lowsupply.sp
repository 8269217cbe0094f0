* lowsupply: komtrim_analog started from rest at VDD 1.42 V and at 1.62 V, codes 128, 0 and 255

.param vdd=1.62
.include ../spice/komtrim_analog.spice
.include trims.inc
.include codes.inc

* supply and reset ramp together from rest, CLK low
vdd VDD 0 pwl(0 0 1u {vdd})
vhigh high_s 0 pwl(0 0 1u {vdd})
vref vref_s 0 0.6
rref vref_s VREF 10k
vclk clk_s 0 0
rclk clk_s CLK 1k
rrst high_s RST_N 1k

* code 128 until 12 us, then 0 until 17 us and 255 until 22 us, as komtrim.post reads them
vcode code 0 pwl(0 128 12u 128 12.0002u 0 17u 0 17.0002u 255)

xdut VDD 0 VREF CLK RST_N
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0
+ GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 OUTP OUTN komtrim_analog
cloadp OUTP 0 2p
cloadn OUTN 0 2p

* Each run sets its own supply. The corner's vdd, which signoff defines after this deck, never
* reaches the circuit, and post checks VDD at every reading.
.control
set wr_singlescale
set wr_vecnames

alterparam vdd=1.42
reset
save v(VDD) v(code) v(OUTP) v(OUTN)
tran 5n 22u 0 5n uic
wrdata lowsupply_142.txt v(VDD) v(code) v(OUTP) v(OUTN)

alterparam vdd=1.62
reset
save v(VDD) v(code) v(OUTP) v(OUTN)
tran 5n 22u 0 5n uic
wrdata lowsupply_162.txt v(VDD) v(code) v(OUTP) v(OUTN)
.endc
.end
