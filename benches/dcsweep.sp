* dcsweep: 256-code transfer of komtrim_analog, latches transparent

.param vdd=1.8
.include harness.inc

* The code steps every 3 us and each step is solved warm from the last one. With the kit's
* ngspice setting (ngbehavior=hsa) a .dc sweep re-solves every point from a cold start, which
* this circuit needs gmin stepping for. Backward Euler with 1 us steps, long against every time
* constant here, makes each sample the operating point of its code within the tolerance.

* Each code edge is a 200 ps ramp. The pulse source only marks the edges as breakpoints, so
* the solver shortens its step at the edge and not later, when a latch regenerates.
vtick tick 0 pulse(0 1 3u 200p 200p 2.9996u 3u)
bcode code 0 v={max(0, min(255, floor(time/3u) - 1 + min(1, (time - 3u*floor(time/3u))/200p)))}
.option klu reltol=1e-5 method=gear maxord=1 trtol=1e9

.control
set wr_singlescale
set wr_vecnames
save v(code) v(OUTP) v(OUTN)
tran 1u 768u 0 1u
wrdata dcsweep.txt v(code) v(OUTP) v(OUTN)
.endc
.end
