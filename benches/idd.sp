* idd: supply current of komtrim at code 255, clock running

.param vdd=1.8
.include ../spice/komtrim.spice
.include trims.inc

vdd VDD 0 {vdd}
vref vref_s 0 0.6
rref vref_s VREF 10k
vclk clk_s 0 pulse(0 {vdd} 250n 0.2n 0.2n 124.8n 250n)
rclk clk_s CLK 1k
vrst rst_s 0 pwl(0 0 400n 0 400.2n {vdd})
rrst rst_s RST_N 1k
vd d_s 0 {vdd}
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

.save i(vdd) v(OUTP) v(OUTN)
.tran 0.5n 2500n
.meas tran idd_a avg i(vdd) from=1500n to=2500n
.meas tran idd_ma param='-1000*idd_a'
.end
