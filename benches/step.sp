* step: full-scale steps of komtrim, clocked at 4 MHz

.param vdd=1.8
.include ../spice/komtrim.spice
.include trims.inc

vdd VDD 0 {vdd}
vref vref_s 0 0.6
rref vref_s VREF 10k

* CLK rises at 250 ns + n 250 ns; reset released at 400 ns
vclk clk_s 0 pulse(0 {vdd} 250n 0.2n 0.2n 124.8n 250n)
rclk clk_s CLK 1k
vrst rst_s 0 pwl(0 0 400n 0 400.2n {vdd})
rrst rst_s RST_N 1k

* code 255 registered at 1000 ns and applied at 1125 ns, code 0 registered at 3000 ns and applied at 3125 ns
vd d_s 0 pwl(0 0 900n 0 900.2n {vdd} 2900n {vdd} 2900.2n 0)
rd7 d_s D7 1k
rd6 d_s D6 1k
rd5 d_s D5 1k
rd4 d_s D4 1k
rd3 d_s D3 1k
rd2 d_s D2 1k
rd1 d_s D1 1k
rd0 d_s D0 1k

xdut VDD 0 VREF CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0
+ GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 OUTP OUTN komtrim
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(CLK) v(xdut.xanalog.sump) v(xdut.xanalog.sumn)
* ngspice caps the step at the print step unless told otherwise, and 0.2 ns steps cost
* minutes here. A 1 ns cap still resolves the settling band, and the edges are breakpoints.
tran 0.2n 5130n 0 1n
wrdata step.txt v(OUTP) v(OUTN) v(CLK) v(xdut.xanalog.sump) v(xdut.xanalog.sumn)
.endc
.end
