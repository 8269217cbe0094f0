* dcsweep: 256-code transfer of komtrim_analog, latches transparent

.param vdd=1.8
.include harness.inc

* tight tolerances, or a point that needed gmin stepping reads as INL
.option klu reltol=1e-5 abstol=1e-14

.control
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN)
dc vcode 0 255 1
wrdata dcsweep.txt v(OUTP) v(OUTN)
.endc
.end
