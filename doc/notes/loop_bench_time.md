# Loop bench run time

With the extracted core in place, one loop run (three codes, differential and common mode, a voltage and a current injection each) took 1 to 4.5 minutes, and the 50 loop runs of a sign-off came to about 105 CPU minutes. Nearly all of it was spent on operating points. ngspice solves the operating point again from a cold start before every ac analysis, and for this circuit Newton, dynamic and true gmin stepping and source stepping mostly failed in turn before the pseudo-transient (optran) found the point. An operating point took about 50 s that way and the ac sweep itself about 3 s.

`benches/loopgain.inc` then set `optran 0 0 0 100n 10u 0`, so that the pseudo-transient ran first, and klu; the step and length it has now are in the next section. The sweep had 20 points a decade instead of 40 then; since cb23c95 it runs 40 a decade from 10 Hz, for the common-mode floor.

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

### Why it stalls

The stall is in the time-step control, not in the circuit. The loop deck of ss_hot at 27 C, 1.62 V, GTRIM 0, OTRIM -31 (from a run folder of the clean-clone run of e6db59e, with its control block replaced by a plain transient from the cold start, `uic`, saving the outputs to a raw file) gave:

| transient | points | result |
|---|---|---|
| `tran 100n 40u 0 1u uic` | 146 to 40 us | finished, 2.4 s of analysis, Voc 0.8994 V at 40 us |
| `tran 1u 40u 0 1u uic` | 1,433 to 14.4 us | stopped after 220 s: the outputs moved by about 10 nV between its last points, and its last ten steps were 4 to 67 ns long |
| `tran 1u 8u 0 1u uic`, every node saved | 106 to 8 us | finished |

`optran` sets both the step and the largest step of its transient to its step argument (ngspice's optran.c), and the step sets the first time step and the breakpoints after the start. So the pseudo-transient with a 1 us step starts as the second row does. That it stalls in the same cycle of short steps at a steady state is inferred from that row, since optran keeps its time points to itself; the third row shows that which trajectory the controller takes depends on the stop time as well as the step. The same three operating points that stalled at the 1 us step (ss_hot, 27 C, 1.62 V, OTRIM -31; -40 C, 1.98 V, OTRIM +-31) were tried with `.option method=gear` added: none of the six decks, trapezoidal or Gear, had finished its first operating point after 7.6 minutes of CPU, when they were stopped.

The bench keeps the 1 us step that CI has run at every corner. Times in the table are wall-clock times of one loop run on a machine loaded by other runs. The range around the corners (doc/notes/crossings.md) was run once outside CI in a copy of the project with `optran 0 0 0 100n 40u 0`, the setting that finished at every stalled point above: all 180 of its runs finished, at about 2 to 4 minutes each with seven runs sharing the machine, against about 1 minute for a run of the committed bench alone.

## No separate operating point

The deck solved one operating point of its own before the twelve ac analyses (three codes, two modes, a voltage and a current injection), and nothing read it, since every ac analysis solves its operating point again. It was taken out, which leaves twelve pseudo-transients a run in place of thirteen. `signoff sim signoff/komtrim.toml loop --corner tt --at gtrim=16 --at otrim=0 -j 1` then ran its three points (27 C at 1.8 V, and the pm_*_fast_hot rows' 125 C at 1.62 and 1.98 V) in 3 min 11 s of CPU, and gave pm_dm 72.534 deg, pm_cm 74.901 deg and cm_phase_floor 61.233 deg at 27 C.

## The operating point depends on the pseudo-transient

At ff_cold, GTRIM 0, OTRIM 0 the bench with 1 us steps (clean-clone CI runs of b96c535 and c5cc99e) gave pm_dm 65.80, pm_cm 72.85 and cm_phase_floor 55.81 deg with a common-mode crossover of 3.18 MHz, and the copy with 100 ns steps of the range sweep gave 66.10, 73.46 and 58.78 deg with 3.41 MHz. At ss_cold the two agreed within 0.1 deg at all six trim points compared. So the point where a 40 us pseudo-transient stops is not the same settled operating point at every trim point, and signoff's note on the loop bench (an operating point converged only by the transient fallback, so a node may be unsettled) applies. Which node is unsettled there was not found in this session.
