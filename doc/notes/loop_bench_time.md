# Loop bench run time

With the extracted core in place, one loop run (three codes, differential and common mode, a voltage and a current injection each) took 1 to 4.5 minutes, and the 50 loop runs of a sign-off came to about 105 CPU minutes. Nearly all of it was spent on operating points. ngspice solves the operating point again from a cold start before every ac analysis, and for this circuit Newton, dynamic and true gmin stepping and source stepping mostly failed in turn before the pseudo-transient (optran) found the point. An operating point took about 50 s that way and the ac sweep itself about 3 s.

`benches/loopgain.inc` now sets `optran 0 0 0 100n 10u 0`, so the pseudo-transient runs first, and uses klu. The sweep has 20 points a decade instead of 40.

| run | before | after |
|---|---|---|
| loop, ss_cold, GTRIM 0, OTRIM 0 (pm_dm, pm_cm) | 88.196, 57.627 deg | 88.191, 57.618 deg |
| core_loop, ss_cold (pm_dm, pm_cm) | 86.600, 56.286 deg | 86.607, 56.286 deg |
| loop, CPU time of one run | 0.7 to 4.5 min (sign-off at b6885bf) | 56 s (ss_cold, GTRIM 0, OTRIM 0) |

The figures before are from `signoff run` at b6885bf (loop) and 1197559 (core_loop); those after from `signoff sim signoff/komtrim.toml loop --corner ss_cold --at gtrim=0 --at otrim=0 -j 1` and `signoff sim signoff/komtrim_tia.toml core_loop --corner ss_cold -j 1` with the change. The loop bench's checks (gain above 20 dB and phase within 90 deg at 1 kHz) still reject an operating point in the wrong state.

## Pseudo-transient step

The pseudo-transient later ran 40 us with a 1 us step, so that the common-mode integrator settles before each operating point. Outside the sign-off corners that stalled or failed, with the core of 43a0f40 and with the redrawn one alike. With slow transistors and high resistors and capacitors it had not finished after 20 minutes of CPU at 27 C, 1.62 V, code 0 (GTRIM 0, OTRIM -31). A plain transient from the same cold start with steps of at most 200 ns settled there in 31 s, with Voc alternating by 0.1 mV from step to step, the ringing of the trapezoidal rule. Shorter steps and a first Newton try were then tried on the operating points of the loop deck, each at the points where the one before had stalled.

| optran | tt, 125 C, 1.98 V, GTRIM 31, OTRIM -31 | ss_hot, 27 C, 1.62 V, GTRIM 0, OTRIM -31 | ss_hot, -40 C, 1.98 V, GTRIM 0, OTRIM -31 | ss_hot, -40 C, 1.98 V, GTRIM 0, OTRIM 31 |
|---|---|---|---|---|
| 0 0 0 1u 40u 0 | pm_cm 68.997 deg | stalled | stalled | |
| 0 0 0 200n 40u 0 | pm_cm 69.035 deg, 94 s | finished | stalled | |
| 0 0 0 100n 40u 0 | pm_cm 69.024 deg, 129 s | finished | pm_cm 73.065 deg | finished |
| 1 0 0 200n 40u 0 | pm_cm 69.006 deg, 85 s | pm_cm 73.822 deg, 116 s | pm_cm 73.064 deg, 153 s | code 0 failed (timestep too small) |
| 1 0 0 100n 40u 0 | | | | finished, three operating points in 59 s |

The bench now uses `optran 1 0 0 100n 40u 0`: Newton first, then the pseudo-transient in steps of at most 100 ns. The loop runs of the whole range (crossings.md) and of CI use it. Times are wall-clock times of one loop run, or of the operating points alone where so stated, on a machine loaded by other runs.
