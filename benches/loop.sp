* loop: differential and common-mode loop gains of komtrim_analog at codes 0, 128 and 255

.param vdd=1.8
.include harness.inc
vcode code 0 128

.include loopgain.inc
.end
