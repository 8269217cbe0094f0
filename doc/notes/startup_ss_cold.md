# Start-up at ss_cold with the 1 ms ramp

The start-up bench holds the analog part at code 0 with RST_N low while VDD ramps, and measures from the moment VDD reaches 90 % of its final value. With the 1 ms ramp at ss_cold the supply is still rising through that window. It reaches 1.458 V at 900 us, 1.474 V at 910 us and 1.62 V at 1000 us. Every block must therefore hold Vod and Voc at their final values from about 1.47 V upwards, at ss, -40 C with low resistors.

## Failure

At commit 4944e6d the row missed with the 1 ms ramp and met with the 1 us ramp.

| ramp | startup_us | reset_vod_v |
|---|---|---|
| 1 us | 3.64 | -0.59503 |
| 1 ms | 31.89 | -0.59503 |

Command: `signoff sim signoff/komtrim.toml startup --corner ss_cold -j 2`.

Vod was 2.6 mV from its final value at 910 us and still 1.8 mV away at 912 us. Below 1.47 V Voc jumped between about 0.87 V and 1.09 V, and after that it rang by up to 10 mV until about 930 us.

## Vod: the I_REF copy in v2i

The pass device MP and the copy MC leave saturation when VDD falls. Their drains are held near 1.165 V by the cascodes MPC and MCC, whose gates sit on the string tap 10 units above VSS (0.375 V) and whose V_SG is 0.79 V at ss, -40 C. With 4 degeneration units the source of MP is 0.15 V below VDD, so MP keeps only 0.304 V of V_SD at 1.62 V against a V_DSAT of 0.212 V, and 0.155 V at 1.47 V. The two cascodes do not hold A and B exactly equal, because MPC drains into the string top (0.625 V) and MCC into the bias diode (0.845 V). B sits 3.8 mV above A. That is harmless while MP and MC are saturated, but in triode their output conductance grows twelvefold and the same offset moves the copy by 0.47 %. Vod follows the copy, which accounts for nearly all of the 2.6 mV.

The cascode gates were moved to the tap 8 units above VSS (0.30 V) and each degeneration string was cut from 4 to 3 units. This gives MP and MC 113 mV more V_SD. MPC then keeps 0.456 V at ss_cold and 0.177 V at ss_hot with GTRIM 31, against a V_DSAT of 0.164 V.

| VDD | copy error, 10-unit tap, 4 units | copy error, 8-unit tap, 3 units | MP V_SD after the change |
|---|---|---|---|
| 1.62 V | -0.045 % | -0.020 % | 0.416 V |
| 1.55 V | -0.135 % | -0.039 % | 0.346 V |
| 1.50 V | -0.304 % | -0.076 % | 0.296 V |
| 1.47 V | -0.466 % | -0.121 % | 0.266 V |

These are operating points of the op-amp, v2i, vcmref and bias cells alone at ss, -40 C, res low, GTRIM 16, run in plain ngspice with the models that signoff loads for ss_cold. The copy error is I(MC) / I(MP) - 1. Between 1.62 and 1.98 V the change of the copy stays below 0.015 % at ss_cold, tt, ss_hot, ss_hot_rlow and ff_cold with GTRIM 31.

The other blocks keep their accuracy over the same range. In the bias block M3 leaves saturation below about 1.55 V (its drain is at 0.14 V at 1.47 V, against a V_DSAT of 0.197 V), and VCN falls by 28 mV, but the array cascodes and their replica share VCN, so the unit current does not move. The reference op-amp tail keeps 0.165 V of V_SD at 1.47 V, and the second-stage source MP1 of the tia at OUTN near 1.19 V carries 324 uA at 1.474 V against 340 uA at 1.62 V. With the v2i change the Vod error left at 910 us is the copy error alone.

## Voc: the tia below 1.47 V

The jumps of Voc are real. The summing nodes sit near 0.58 V and the input pair needs about 0.79 V of V_SG at ss, -40 C, so S1 and S2 sit at 1.38 V when VDD is 1.474 V. There the tails MT1 and MT2 keep 0.10 V of V_SD and carry 22 uA instead of 31 uA. Below about 1.47 V the tails collapse, the first stage can no longer hold X1 and X2, and the outputs rise to the high state. The integrator then winds VR down until the outputs return, and the cycle repeats.

The recovery from the last excursion is slow because the integrator has no headroom at this corner. Its PMOS pair MCA and MCB takes its inputs at 0.90 V and needs 0.67 V of V_SG, which puts SC at 1.568 V. At 1.62 V the tail MT4 therefore keeps 52 mV of V_SD and carries 1.17 uA of its 2.5 uA. At 1.474 V it carries 0.15 uA, and VR moved at only 17 mV/us in the fine-step run. The detector tail MT5 likewise carries 5.6 uA of its 10 uA at 1.62 V. For full tail current the PMOS integrator needs about 1.77 V at ss, -40 C (0.90 V + 0.67 V + 0.2 V). That is above the 1.62 V low end of the specification's supply range, and far above the 1.47 V that the slow ramp has reached by the end of the window. The integrator must take its inputs on NMOS devices, or at a lower level, to gain that headroom. This is a change to komtrim_tia, and it is not made here. Headroom alone is not enough. A trial netlist with an NMOS pair (MCA, MCB W=32 L=4), an NMOS tail mirrored from MT4, and a pfet_01v8_lvt mirror (W=4 L=4) gave the integrator its full 2.5 uA at 1.47 V. In the fine-step run described below, Voc then oscillated at about 10 MHz by up to 100 mV until VDD reached 1.50 V, and startup_us was 24.21. The weak integrator of today is then the likely reason the common-mode loop stays quiet at that supply, so a redesign must lower the integrator gain (less tail current or more CI) together with the headroom fix, and recheck pm_cm at ss_cold.

The small ringing of Voc after 910 us in the sign-off run is a time-step effect. The bench allows trapezoidal steps of up to 0.5 us on the 1 ms ramp. The same deck, run in plain ngspice with an added pulse source (40 ns period, 1 ns edges) whose breakpoints keep the steps below 20 ns from 850 us, shows the same excursions up to 908 us, followed by a smooth recovery with no ringing. Gear integration with 0.5 us steps shows neither the excursions nor the ringing, so it hides real behaviour and the bench stays on the trapezoidal method.

The table gives startup_us at ss_cold with the 1 ms ramp.

| design | sign-off deck | steps below 20 ns from 850 us |
|---|---|---|
| 4944e6d | 31.89 | 13.15 |
| 28f9229 (v2i change) | 11.71 | 12.30 |

## Runs after the change

The v2i change was committed as 28f9229, and these runs were made on it. Command: `signoff sim signoff/komtrim.toml startup --corner CORNER -j 2`, one corner at a time.

| corner | startup_us, 1 us ramp | startup_us, 1 ms ramp | reset_vod_v |
|---|---|---|---|
| tt | 3.63 | 0 | -0.59569 |
| ss_hot | 4.76 | 0 | -0.59569 |
| ss_hot_rlow | 4.12 | 0 | -0.59465 |
| ss_cold | 3.45 | 11.71 | -0.59519 |
| ff_cold | 2.76 | 0 | -0.59541 |

A figure of 0 means that Vod and Voc were already inside their bands when VDD reached 90 %. Before the change the rows other than ss_cold with the 1 ms ramp were 4.59 us or less.

The loops were run with `signoff sim signoff/komtrim.toml loop --corner CORNER -j 2 --at gtrim=16 --at otrim=0` and `signoff sim signoff/komtrim.toml vi_loop --corner CORNER`, and vi_loop at ss_cold again with `--at gtrim=0,31`.

| figure | tt | ss_cold |
|---|---|---|
| pm_dm_deg | 92.3 | 89.9 |
| pm_cm_deg | 72.1 | 57.0 |
| v2i loop phase margin, GTRIM 16 | 77.5 | 69.6 |
| v2i loop phase margin, GTRIM 0 and 31 | | 70.7, 69.5 |
| vcmref loop phase margin | 88.7 | 91.0 |

vi_loop at ss_hot, ss_hot_rlow and ff_cold with `--at gtrim=0,16,31` gave 70.4 deg or more on both loops. At ss_cold highstart gave 1.71 us and highop 0.8982 V, and dcsweep at tt with `--at gtrim=16 --at otrim=0` gave a span of 1.1914 V, with every dcsweep row met over its eight mismatch samples.

Removing one degeneration unit raised the v2i loop gain, so its phase margin at ss_cold fell from the 75.7 deg recorded with four units to 69.5 deg. The same loop deck at ss_cold with the v2i of 4944e6d swapped in gave 56.96 deg for pm_cm_deg, so the thin common-mode margin there belongs to the tia and is not moved by the change.

## Open

The row still misses at ss_cold with the 1 ms ramp, at 11.71 us. From 910 us on, Vod now stays within 1.5 mV of its final value in the sign-off deck and within 0.7 mV in the fine-step run. The remaining miss is the recovery of Voc from the last excursion of the tia at 1.471 V, which needs more first-stage and integrator headroom in komtrim_tia. The specification's supply range starts at 1.62 V, where the tia has 0.21 V of tail V_SD, so the miss lies only in the part of the ramp that the row covers below that range.

## Attempts

| attempt | change | startup_us at ss_cold, 1 ms ramp |
|---|---|---|
| 1 | followers MF1 and MF2 on the far taps lift X1 and X2 (tia_high_state.md) | no figure, the part stayed in the high state (Voc 1.256 V) |
| 2 | current detector and common-mode integrator in the tia (4944e6d) | 31.89 us |
| 3 | v2i cascode tap and degeneration (28f9229), schematic tia | 11.71 us |
| 3 | the same with the extracted tia (013d3b9) | 10.04 us |
| trial | NMOS-input integrator, not committed | 24.21 us |

The extracted figure came from `signoff sim signoff/komtrim.toml startup --corner ss_cold --at ramp_us=1000 -j 1` at 013d3b9, with the 5 ns floor on the largest step, where the 1 us ramp gave 3.71 us. The row stays in signoff/pending with its best figure.

## Resolution

The core was changed so that its first stage and its whole common-mode loop keep their bias down to 1.42 V at ss, -40 C, res low (doc/notes/tia_cm_loop.md): an NMOS-input integrator and detector fed from an NMOS bias, and the input pair at 160/0.75, whose lower threshold leaves S1 0.14 V below VDD at 1.42 V. The bench lowsupply holds the outputs there at every corner. At eac98e7, on the extracted core, `signoff sim signoff/komtrim.toml startup --corner ss_cold,ss_hot,tt -j 3` gave startup_us 3.87 at ss_cold, 5.24 at ss_hot and 3.93 at tt on the 1 us ramp, and 0 on the 1 ms ramp at all three: Vod and Voc are already in their bands when VDD reaches 90 %. The row startup has left signoff/pending.
