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

The pseudo-transient runs 40 us with a 1 us step (`optran 0 0 0 1u 40u 0`), so that the common-mode integrator settles before each operating point. It finishes at the five sign-off corners and at fast transistors, 125 C, but not at every point of the range around them. With slow transistors and high resistors and capacitors it had not finished after 20 minutes of CPU at 27 C, 1.62 V, code 0 (GTRIM 0, OTRIM -31), with the core of 43a0f40 and with the redrawn one alike. A plain transient from the same cold start with steps of at most 200 ns settled there in 31 s, with Voc alternating by 0.1 mV from step to step, the ringing of the trapezoidal rule.

Shorter steps and a first Newton try were tried on the operating points of the loop deck. Each cured the points where the one before had stalled and failed elsewhere.

| optran | tt, 125 C, 1.98 V, GTRIM 31, OTRIM -31 | ss_hot, 27 C, 1.62 V, GTRIM 0, OTRIM -31 | ss_hot, -40 C, 1.98 V, GTRIM 0, OTRIM +-31 | sign-off corners |
|---|---|---|---|---|
| 0 0 0 1u 40u 0 | pm_cm 68.997 deg | stalled | stalled | every run finished (CI at e2dae4a) |
| 0 0 0 200n 40u 0 | pm_cm 69.035 deg, 94 s | finished | stalled at OTRIM -31 | not run |
| 0 0 0 100n 40u 0 | pm_cm 69.024 deg, 129 s | finished | finished | not run |
| 1 0 0 200n 40u 0 | pm_cm 69.006 deg, 85 s | pm_cm 73.822 deg | OTRIM -31 finished, OTRIM 31 failed at code 0 (timestep too small) | not run |
| 1 0 0 100n 40u 0 | | | finished | ss_hot_rlow, GTRIM 0, OTRIM -31 failed at every operating point (timestep too small), tt, GTRIM 16 and 31, OTRIM -31 stalled at code 255 (clean clone of 3c0bb9f) |

The bench keeps the 1 us step that CI has run at every corner. The points of the range where it stalls are listed in signoff/pending and in crossings.md. Solving them needs an operating point that does not start cold before every ac analysis, which ngspice does not offer, or a bench that retries with another pseudo-transient when one fails. Times are wall-clock times of one loop run on a machine loaded by other runs.
