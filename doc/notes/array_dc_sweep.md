# Array DC sweep convergence

A 256-code `.dc` sweep of `komtrim_array` with the bias block (CLK low, SUMP and SUMN held at
0.6 V, codes through 1 kohm) needed gmin stepping at 248 of the 256 points with ngspice's default
Sparse solver and took about 3 minutes at tt. A single `komtrim_swdrv` or a single `komtrim_csc`
swept alone converged directly; the driver and the cell together did not, and raising `itl1` or
`itl2` did not help on the whole array. With `.option klu` the same sweep needs no gmin stepping and
takes about 1 minute, with identical currents.

The default `reltol` of 1e-3 also lets a branch current settle anywhere within 0.1 % of its value,
which is 0.25 LSB of the 127.5 uA full scale. With KLU and default tolerances the sweep showed a
false 0.005 LSB step at code 255. `reltol=1e-5` and `abstol=1e-14` removed it, so every linearity
deck should set them.

A transient that starts with an ideal 8 uA source into IREF while VDD is still at zero stops at
3 ns with a timestep too small. Ramping the source together with VDD avoids it.
