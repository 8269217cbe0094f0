* carry: one-LSB steps of komtrim through the major carry, clocked at 4 MHz

.param vdd=1.8
.include ../spice/komtrim.spice
.include trims.inc

vdd VDD 0 {vdd}
vref vref_s 0 0.6
rref vref_s VREF 10k

* CLK rises at 250 ns + n 250 ns and falls 125 ns later
vclk clk_s 0 pulse(0 {vdd} 250n 0.2n 0.2n 124.8n 250n)
rclk clk_s CLK 1k
vrst rst_s 0 {vdd}
rrst rst_s RST_N 1k

* codes 126, 127, 128, 129, 128, 127, each changed 100 ns ahead of the edge that registers it
* and applied at 375, 625, 875, 1125 and 1375 ns
vd0 d0_s 0 pwl(0 0 150n 0 150.2n {vdd} 400n {vdd} 400.2n 0 650n 0 650.2n {vdd}
+ 900n {vdd} 900.2n 0 1150n 0 1150.2n {vdd})
vd6 d6_s 0 pwl(0 {vdd} 400n {vdd} 400.2n 0 1150n 0 1150.2n {vdd})
vd7 d7_s 0 pwl(0 0 400n 0 400.2n {vdd} 1150n {vdd} 1150.2n 0)
rd7 d7_s D7 1k
rd6 d6_s D6 1k
rd5 d6_s D5 1k
rd4 d6_s D4 1k
rd3 d6_s D3 1k
rd2 d6_s D2 1k
rd1 d6_s D1 1k
rd0 d0_s D0 1k

xdut VDD 0 VREF CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0
+ GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 OUTP OUTN komtrim
cloadp OUTP 0 2p
cloadn OUTN 0 2p

* code 126 in the code register at the operating point
* With CLK low the register's slave latches keep whatever the solver finds, and a .nodeset is lost
* once the solver falls back to gmin stepping. The latches' storage nodes are therefore held by .ic,
* which ngspice keeps through the whole operating point and releases at the start of the
* transient. x20 to x27 register D0 to D7, and post checks the decoded lines at t = 0.
.ic v(xdut.xlogic.x20.a_1108_47#)=0
.ic v(xdut.xlogic.x21.a_1108_47#)={vdd}
.ic v(xdut.xlogic.x22.a_1108_47#)={vdd}
.ic v(xdut.xlogic.x23.a_1108_47#)={vdd}
.ic v(xdut.xlogic.x24.a_1108_47#)={vdd}
.ic v(xdut.xlogic.x25.a_1108_47#)={vdd}
.ic v(xdut.xlogic.x26.a_1108_47#)={vdd}
.ic v(xdut.xlogic.x27.a_1108_47#)=0

* 10 ps step cap for 5 ns from each measured applying edge
* ngspice has one maximum step for the whole run, so each pulse train below puts a breakpoint
* every 10 ps there, which the solver cannot step across. Code 129 (applied at 875 ns) is not
* measured, so that edge keeps the 1 ns cap.
vcap1 cap1 0 pulse(0 1 375n 10p 10p 10p 40p 128)
vcap2 cap2 cap1 pulse(0 1 625n 10p 10p 10p 40p 128)
vcap3 cap3 cap2 pulse(0 1 1125n 10p 10p 10p 40p 128)
vcap4 cap4 cap3 pulse(0 1 1375n 10p 10p 10p 40p 128)
rcap cap4 0 1meg

* KLU solves the operating point with the held nodes in about half the time of the default solver
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(CLK)
+ v(xdut.t14) v(xdut.t13) v(xdut.t12) v(xdut.t11) v(xdut.t10) v(xdut.t9) v(xdut.t8) v(xdut.t7)
+ v(xdut.t6) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
+ v(xdut.b3) v(xdut.b2) v(xdut.b1) v(xdut.b0)
* 1 ns step cap elsewhere, as in the step deck
tran 0.2n 1510n 0 1n
wrdata carry.txt v(OUTP) v(OUTN) v(CLK)
+ v(xdut.t14) v(xdut.t13) v(xdut.t12) v(xdut.t11) v(xdut.t10) v(xdut.t9) v(xdut.t8) v(xdut.t7)
+ v(xdut.t6) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
+ v(xdut.b3) v(xdut.b2) v(xdut.b1) v(xdut.b0)
.endc
.end
