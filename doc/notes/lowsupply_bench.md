# Low-supply bench

The analog part must hold its outputs from VDD 1.42 V at ss, -40 C with low resistors. That is 38 mV below 1.458 V, the 90 % point of the 1 ms start-up ramp, so start-up is met as the ramp passes it (doc/notes/startup_ss_cold.md). The bench `lowsupply` (`benches/lowsupply.sp`) starts komtrim_analog from rest at VDD 1.42 V and again at 1.62 V, and compares the settled outputs at codes 128, 0 and 255. Its three rows hold at every corner.

## Bench

komtrim_analog is driven as in `benches/harness.inc`. CLK is held low, so the switch-driver latches are transparent, RST_N is high through 1 kohm, the decoded T and B lines come from `benches/codes.inc` and the trims (GTRIM 16, OTRIM 0) from `benches/trims.inc`, each through 1 kohm. VREF is 0.6 V through 10 kohm, and each output carries 2 pF.

Each run starts with every node at 0 V (`uic`). VDD and RST_N ramp from 0 V to the run's supply in 1 us, and the code then steps through 200 ps edges.

| hold | code | from | read at |
|---|---|---|---|
| start-up | 128 | 0 us, with the 1 us ramp | 12 us |
| second | 0 | 12 us | 17 us |
| third | 255 | 17 us | 22 us |

The deck runs the transient twice, after `alterparam vdd=1.42` and `reset`, then after `alterparam vdd=1.62` and `reset`. The corner therefore sets the process, temperature and passives, but its own vdd never reaches the circuit. The largest step is 5 ns, as in the startup and highstart benches, and the edges and the end of the ramp are breakpoints. Only VDD, the code node, OUTP and OUTN are saved, and `wrdata` writes `lowsupply_142.txt` and `lowsupply_162.txt`.

## Figures

`python3 -m komtrim.post lowsupply` reads Vod = V(OUTP) - V(OUTN) and Voc = (V(OUTP) + V(OUTN)) / 2 at the end of each hold. A reading is refused, and post exits non-zero, if Vod or Voc moved by more than 0.01 LSB (47 uV) peak to peak over the last microsecond of its hold, or if VDD or the code is not the run's own at that time. Every unsettled reading of both runs is listed in the error.

| figure | definition |
|---|---|
| lowsupply_vocm_min_v | lowest Voc over both supplies and the three codes |
| lowsupply_vocm_max_v | highest Voc over both supplies and the three codes |
| lowsupply_vod_shift_lsb | largest abs(Vod(1.62 V) - Vod(1.42 V)) over the three codes, in LSB of 4.6875 mV |
| lowsupply_vod_shift_code | the code of that largest shift, printed and not judged |

| row | figure | limit |
|---|---|---|
| lowsupply_vocm_low | lowsupply_vocm_min_v | at least 0.875 V |
| lowsupply_vocm_high | lowsupply_vocm_max_v | at most 0.925 V |
| lowsupply_vod_shift | lowsupply_vod_shift_lsb | at most 1 LSB |

A circuit that settles in a wrong state gives a figure that fails the rows. A circuit whose outputs never settle gives no figure, and the rows fail as not measured.

## Hold times

The slow part is the common-mode integrator after start-up. The table gives the time from the end of the ramp, or from a code edge, until Vod and Voc stay within 0.01 LSB of their values at the end of the hold, from the runs listed under Results.

| corner | VDD | Vod, start-up | Voc, start-up | Vod, after a step | Voc, after a step |
|---|---|---|---|---|---|
| tt | 1.42 V | 3.29 us | 5.85 us | 0.37 us | 1.87 us |
| tt | 1.62 V | 2.96 us | 4.67 us | 0.34 us | 0.82 us |
| ss_hot | 1.42 V | 4.05 us | 6.61 us | 0.46 us | 1.63 us |
| ss_hot | 1.62 V | 3.74 us | 6.02 us | 0.43 us | 1.03 us |
| ss_hot_rlow | 1.42 V | 3.53 us | 5.48 us | 0.35 us | 1.42 us |
| ss_hot_rlow | 1.62 V | 3.22 us | 5.12 us | 0.33 us | 0.86 us |
| ss_cold | 1.62 V | 2.79 us | 4.53 us | 0.26 us | 1.30 us |
| ff_cold | 1.42 V | 2.68 us | 5.47 us | 0.31 us | 2.20 us |
| ff_cold | 1.62 V | 2.32 us | 3.63 us | 0.27 us | 0.64 us |

The start-up hold leaves 11 us after the ramp, 1.7 times the slowest 6.61 us, and each code hold 5 us, 2.3 times the slowest 2.20 us. Where a reading was accepted, Vod and Voc moved by at most 8 uV over the last microsecond. A run of the same deck with holds of 39, 20 and 20 us at tt and at ss_cold gave the same settling times and the same settled values to within 3 uV at both supplies, except at ss_cold with 1.42 V.

## Results

Command: `signoff sim signoff/komtrim.toml lowsupply --corner CORNER --out /tmp/lowsupply_runs/CORNER`, at commit 9fdc2b2, with the extracted tia and every other leaf cell as its schematic. Each run is one ngspice process on one thread.

| corner | lowsupply_vocm_min_v | lowsupply_vocm_max_v | lowsupply_vod_shift_lsb | CPU time |
|---|---|---|---|---|
| tt | 0.897652 V | 0.898293 V | 0.180946 (code 255) | 70 s |
| ss_hot | 0.897491 V | 0.897903 V | 0.226442 (code 0) | 72 s |
| ss_hot_rlow | 0.897453 V | 0.898004 V | 0.533392 (code 0) | 76 s |
| ss_cold | no figure | no figure | no figure | 74 s |
| ff_cold | 0.897631 V | 0.898457 V | 0.205791 (code 0) | 69 s |

Where the part settles, the lower supply leaves Voc 0.4 to 0.8 mV lower and shrinks the span. Vod at codes 0 and 255 moves by equal and opposite amounts, while code 128 moves by 0.002 LSB or less, so the shift is a loss of gain and not an offset. ss_hot_rlow has the least margin, at 0.53 LSB of the 1 LSB limit.

At ss_cold with 1.42 V, post refused every reading of the run:

| code | Vod | Voc | moved in the last 1 us |
|---|---|---|---|
| 128 | 0.94 mV | 1.3725 V | Voc 1.38 mV |
| 0 | -591.8 mV | 0.8426 V | Vod 12.2 mV, Voc 69.5 mV |
| 255 | 592.0 mV | 0.8508 V | Vod 0.94 mV, Voc 18.4 mV |

Voc rose to 0.889 V by 8 us and then jumped to the state with both outputs high (1.37 V at code 128). After the code steps, Voc cycles between about 0.83 V and 1.055 V, with the high output near 1.35 V. In the run with longer holds this cycle repeated every 8 to 9 us up to the end at 80 us. The first-stage tails and the common-mode integrator of the tia have no headroom at 1.42 V (doc/notes/startup_ss_cold.md), and the three rows fail at ss_cold until komtrim_tia is changed. The same run at 1.62 V settled at Voc 0.8982 V.

The bench adds about 360 s of CPU time to a whole sign-off run, over five corners.
