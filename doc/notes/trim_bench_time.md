# Trim bench run time

Two clean-clone CI runs of the same benches took 35.5 minutes (5691f6e) and 44.9 minutes
(781305f, which only added a 68 s test), with the sign-off of komtrim.toml at 2035 s and 2534 s.
The second run was CPU-bound from start to end: the runs of its benches add up to about 20,000 s
of CPU on 8 workers (dcsweep 10,600 s, trim 4,150 s, loop 3,140 s, step 950 s, startup 580 s,
highstart 310 s, idd 190 s), so the same work takes about a quarter longer on some days, and the
45-minute limit had no margin.

The dc sweep's time is its design (58 sweeps of 256 codes over the locked trim grid and samples,
about 27 time points a code and 8 Newton iterations a point while the outputs settle); tighter or
looser tolerances, a larger iteration limit or edges without the breakpoint before them were
tried on 20 codes at ff_cold and were no faster, or slower.

The trim bench solved each of its readings as three cold operating points (codes 0, 128, 255)
after `alter`, and each one went through dynamic gmin stepping, failed it, and finished with true
gmin stepping: about 10 s an operating point, 30 s a reading and three readings a run. It now
reads the three codes from one transient: the operating point at code 0, then the code moves to
128 and 255 over 200 ps edges, each held 3 us with steps of at most 1 us, as in the dc sweep.
Each value is read at the end of its hold and refused if it still moves by more than 0.01 LSB over
the last microsecond.

| run | before | after |
|---|---|---|
| one reading, ss_hot, 27 C, 1.8 V, run alone | 29.5 s | 15.4 s |
| Vod at codes 0, 128, 255 of that reading | -0.5957541, 0.0023365, 0.5957541 V | -0.5957541, 0.0023364, 0.5957536 V |
| gain_error at ss_hot, 125 C, 1.62 V | -0.156931 % (GTRIM 17, OTRIM 0) | -0.15698 % (GTRIM 17, OTRIM 0) |
| gain_error at ss_hot, -40 C, 1.62 V | -0.110677 % | -0.11074 % |

The figures before come from the CI run at 781305f; those after from the same reading deck run
alone with the change, and from `signoff sim signoff/komtrim.toml trim --corner ss_hot -j 4`.

## Steps under the integrator's time constant

The core at cb23c95 settles its common mode after a code change with a tail of about 0.3 us, which
moves Vod a little at full scale. Backward Euler at 1 us stretches that tail, and the trim bench
refused its reading at ff, 125 C, 1.62 V (Vod at code 255 still moving by 0.0118 LSB) in the
`make signoff` run at cb23c95. The same reading deck with a plain transient of 10 ns steps moved
by 0.8 uV over its last 0.5 us. The bench now caps its steps at 0.25 us (STEP_S). The reading deck
run again in ngspice moved by 57, 33 and 15 uV over the last microsecond with steps of 1, 0.5 and
0.25 us (0.0121, 0.0070 and 0.0032 LSB), and took 14.1, 12.8 and 18.7 s, three decks run at once.
