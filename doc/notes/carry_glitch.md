# Glitch at the major carry

At the major carry (code 127 to 128) the four binary bits, 15 units, leave one summing node while
the segment T7, 16 units, arrives on it, so the one-LSB change of output is the difference of two
large moves. Every switch pair in the array is driven by the same make-before-break switch driver
(komtrim_swdrv), while the switch pair it drives scales with the units of the cell. Because DVS steps
are one LSB, this step is measured against the plain one-LSB step in the same direction.

## Bench

The carry bench (`benches/carry.sp`) drives komtrim as the step bench does: CLK at 4 MHz through
1 kohm, every code and trim pin through 1 kohm with 200 ps edges, 2 pF per output, GTRIM 16 and
OTRIM 0. The transient starts from the operating point at code 126 and then runs one code a clock.

| code | registered (CLK rising) | applied (CLK falling) |
|---|---|---|
| 126 | operating point | operating point |
| 127 | 250 ns | 375 ns |
| 128 | 500 ns | 625 ns |
| 129 | 750 ns | 875 ns |
| 128 | 1000 ns | 1125 ns |
| 127 | 1250 ns | 1375 ns |

With CLK low the slave latches of the code register are bistable at the operating point. A
`.nodeset` on their storage nodes was dropped when ngspice fell back to gmin stepping, and the first
run came up at code 0. The storage nodes are therefore held by `.ic` without `uic`, which ngspice
applies through the whole operating point of the transient and releases at its start. The post
script reads the decoded lines T14 to T0 and B3 to B0 at t = 0 and 1 ns before every applying edge
and fails unless they carry the code of the table. It also fails unless each settled step is one
LSB within 0.5 LSB.

The time step is capped at 1 ns, and at 10 ps for 5 ns from the applying edges of the four measured
steps. ngspice has one maximum step for a run, so a train of 128 pulses (10 ps ramps and top, 40 ps
period) from each of those edges puts a breakpoint every 10 ps. After a breakpoint the solver starts
again at a tenth of the spacing, so each window costs about 2,250 of the run's 10,800 time points.
The edge that applies 129 is not measured and keeps the 1 ns cap.

## Figures

A step is Vod after its applying edge less Vod 1 ns before that edge. The up difference is the step
from 127 to 128 less the step from 126 to 127, and the down difference the step from 128 to 127 less
the step from 129 to 128, each pair aligned at its applying edges and taken over the 125 ns from the
applying edge to the next registering edge (`measure.step_difference`).

| figure | meaning |
|---|---|
| carry_glitch_mv | largest size of the difference, the worse direction (row carry_glitch, at most 0.5 LSB, 2.34375 mV) |
| carry_glitch_mvns | magnitude of the net signed area of the difference, the worse direction |
| carry_up_mv, carry_down_mv | difference of largest size, with its sign (carry step less plain step) |
| carry_up_ns, carry_down_ns | time of that peak after the applying edge |
| carry_up_mvns, carry_down_mvns | net signed area |

## Results

These come from `signoff sim signoff/komtrim.toml carry --corner CORNER`, one run a corner and two
at a time, at 7bfcff7, with the extracted tia and every other cell as its schematic. The CPU time is
that of the whole `signoff sim` command.

| corner | carry_glitch_mv | carry_glitch_mvns | up peak | up area | down peak | down area | CPU |
|---|---|---|---|---|---|---|---|
| tt | 0.335 mV | 3.31 mV ns | -0.335 mV at 0.49 ns | -3.31 mV ns | 0.205 mV at 0.49 ns | 1.91 mV ns | 153 s |
| ss_hot | 0.324 mV | 4.28 mV ns | 0.324 mV at 0.87 ns | -4.28 mV ns | -0.102 mV at 0.42 ns | -0.98 mV ns | 121 s |
| ss_hot_rlow | 0.391 mV | 4.50 mV ns | 0.391 mV at 0.87 ns | -4.50 mV ns | -0.099 mV at 0.42 ns | -0.54 mV ns | 116 s |
| ss_cold | 0.258 mV | 3.05 mV ns | 0.258 mV at 0.89 ns | -3.05 mV ns | -0.169 mV at 0.92 ns | 1.82 mV ns | 148 s |
| ff_cold | 0.463 mV | 3.31 mV ns | -0.373 mV at 0.38 ns | -3.15 mV ns | 0.463 mV at 0.38 ns | 3.31 mV ns | 129 s |

The worst peak, 0.463 mV at ff_cold in the down direction, is a fifth of the limit.

## Cause

A run of the same deck at tt with the switch gates saved gives the times below, after the CLK edge
that applies 128, at half of VDD.

| gate | moves | time |
|---|---|---|
| SWP of T7 (16 units) | rises | 335 ps |
| SWN of T7 | falls | 558 ps |
| SWN of B3 to B0 | rise | 320 to 329 ps |
| SWP of B3 to B0 | fall | 502 to 529 ps |

In every cell the making edge comes near 330 ps and the breaking edge about 200 ps later, but the
segment breaks 29 to 56 ps after the binary bits, because its driver carries 16 unit switches
against 8 to 1. For those tens of picoseconds the segment still sinks part of its current from the
node it leaves while the binary bits have already left theirs, so the carry step starts late. The
gate charge of the making switches, 16 units into SUMP and 15 into SUMN, lifts both summing nodes by
about 3.6 mV at 0.46 ns, against 0.3 mV in the plain step. With the late break of the segment this
gives a doublet of a few tenths of a millivolt within the first nanosecond, where the peak falls.
What follows is a tail of about 0.1 mV that decays with the loop's settling over some 50 ns and
holds most of the area. At tt the up carry step lags the plain step by about 0.7 ns (3.31 mV ns over
the 4.64 mV step) and the down carry step by about 0.4 ns. At ss_hot and ss_hot_rlow the down carry
step leads the plain one slightly instead, which gives its negative area.
