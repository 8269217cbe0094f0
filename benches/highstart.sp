* highstart: komtrim_analog at code 128 released from both outputs at VDD

.param vdd=1.8
.include harness.inc
vcode code 0 128
.ic v(OUTP)={vdd} v(OUTN)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN)
* without a largest step, ngspice would take the print step as one
tran 5n 20u 0 5n
wrdata highstart.txt v(OUTP) v(OUTN)
.endc
.end
