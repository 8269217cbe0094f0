# Start-up bench time step

The first start-up deck gave `tran 1n {ramp+14u}` inside `.control`, where ngspice does not
evaluate braces, so the run stopped with "TSTOP is invalid". With a `.tran` card the expression is
evaluated, but a print step of 1 ns also limits the largest step to 1 ns, which makes the 1 ms ramp
a million steps long. The deck now gives `.tran {ramp/2000} {ramp+14u} 0 {ramp/2000} uic`, so the
largest step is 0.5 ns for the 1 us ramp and 0.5 us for the 1 ms ramp. At tt the run gave
startup_us = 3.55 for the 1 us ramp.
