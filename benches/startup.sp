* startup: komtrim_analog powered up with code 128 on its inputs, CLK held high and RST_N low

.param vdd=1.8 ramp_us=1
.param ramp={ramp_us*1e-6}

* supply, clock and every high pin ramp together
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vhigh high_s 0 pwl(0 0 {ramp} {vdd})
vref vref_s 0 0.6
rref vref_s VREF 10k
rclk high_s CLK 1k
vrst rst_s 0 pwl(0 0 {ramp+1u} 0 {ramp+1u+0.2n} {vdd})
rrst rst_s RST_N 1k

* code 128, GTRIM 16, OTRIM 0
rt7 high_s T7 1k
rt6 high_s T6 1k
rt5 high_s T5 1k
rt4 high_s T4 1k
rt3 high_s T3 1k
rt2 high_s T2 1k
rt1 high_s T1 1k
rt0 high_s T0 1k
rg4 high_s GTRIM4 1k
rt14 T14 0 1k
rt13 T13 0 1k
rt12 T12 0 1k
rt11 T11 0 1k
rt10 T10 0 1k
rt9 T9 0 1k
rt8 T8 0 1k
rb3 B3 0 1k
rb2 B2 0 1k
rb1 B1 0 1k
rb0 B0 0 1k
rg3 GTRIM3 0 1k
rg2 GTRIM2 0 1k
rg1 GTRIM1 0 1k
rg0 GTRIM0 0 1k
ro5 OTRIM5 0 1k
ro4 OTRIM4 0 1k
ro3 OTRIM3 0 1k
ro2 OTRIM2 0 1k
ro1 OTRIM1 0 1k
ro0 OTRIM0 0 1k

.include ../spice/komtrim_analog.spice
xdut VDD 0 VREF CLK RST_N
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0
+ GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 OUTP OUTN komtrim_analog
cloadp OUTP 0 2p
cloadn OUTN 0 2p

* the longest step scales with the ramp, so the 1 ms ramp stays affordable, and is never under
* 5 ns, which resolves a settling time of microseconds on the 1 us ramp
.param tmax={max(ramp/2000, 5n)}
.tran {tmax} {ramp+14u} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
save v(VDD) v(OUTP) v(OUTN)
run
wrdata startup.txt v(VDD) v(OUTP) v(OUTN)
.endc
.end
