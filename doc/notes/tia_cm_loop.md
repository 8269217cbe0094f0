# Common-mode loop and headroom of the core

The common-mode loop of the core has two paths into the first-stage loads. The proportional path runs from the sense strings through the diode MD to the gate VG of the loads ML1 and ML2. The integral path runs from the tap midpoint TM through the integrator (MCA, MCB, CI) to VR, the gate of the reference strings under the loads. Both paths pass the first-stage outputs X1 and X2, whose common-mode pole sets how fast the integral path may be. The integral path must cross under the proportional path below that pole, or the loop is two integrators in cascade with its phase near -180 deg (doc/notes/tia_cm_pole_pair.md).

## Design

| devices | size | reason |
|---|---|---|
| MXD1, MXD2 (diodes on X1, X2), MXC1, MXC2 (cross-coupled) | nfet_01v8 2/2 | in differential mode the diode and the cross-coupled device of a node cancel, in common mode they add, so X1 and X2 see about 1/(2 gm) in common mode while the differential gain stays. The common-mode pole of X1 and X2 moves from 4.5 kHz to well above the integral path's crossing. |
| MCA, MCB | nfet_01v8_lvt 4/16 | NMOS pair on the 0.9 V inputs TM and VCM, so its tail keeps 0.16 V of V_DS at 1.42 V, ss, -40 C. The area sets the spread of Voc (doc/notes/tia_vocm_sigma.md). |
| MCD, MCM | pfet_01v8_lvt 6/12 | mirror into VR, which can rise to VDD - 0.2 V |
| MT4, MNB, MNT, MNH | pfet 2/1, nfet 4/2, 4/2, 16/2 | MT4's 3.5 uA is turned into an NMOS bias NB for the integrator tail (3.2 uA) and the detector tail (15 uA) |
| MHB, MHA, MHD, MHP1, MHP2 | nfet_01v8_lvt 32/1 and 0.5/1, pfet_01v8_lvt 2/1 | NMOS detector. MHA carries almost nothing until TM is about 0.15 V above VCM, and its current is mirrored into X1 and X2 to lift the drivers out of the state with both outputs high. |
| M1, M2, M3A, M3B | pfet_01v8_lvt 160/0.75, 80/0.75 | the shorter channel lowers the threshold of the lvt pair, so S1 stays 0.14 V below VDD at 1.42 V, ss, -40 C, and the tails keep 80 % of their current. A shorter channel costs the first stage its gain at ff, 125 C, 1.62 V. |
| RS1 | two res_high_po units in parallel | less tail degeneration keeps the summing nodes within 90 mV in a full-scale step |
| CC1, CC2 | cap_mim_m3_1 18 x 18 um | the larger Miller capacitors hold the differential margin at ff_cold with the less degenerated pair |

The diode branch (MT3, MD and the sense strings) was later scaled by two to hold the margin with fast transistors at 125 C (doc/notes/tia_cm_fast_hot.md). All ten reference units stay on VR. The layout places CI first in its row, so the VR track is short and meets only VSS and the summing-node tracks, and the VR spine sits between VDD and the cell edge. The integrator row lies next to the reference strings that VR drives, and the common-mode load and the detector share the row of the first-stage loads, so that VG, X1 and X2 span no more rows than before. In the extraction VR couples 0.12 fF to OUTN and 0.15 fF to OUTP, against 13.3 fF to OUTN before.

## Attempts

The first five attempts were trial netlists in place of `build/xschem/komtrim_tia.spice`, run with `signoff sim signoff/komtrim.toml BENCH --schematic` on the working tree before cb23c95 (the loop bench already printed cm_phase_floor_deg), and none of them was committed. The last one is cb23c95 itself, judged by `make signoff` (37.8 minutes on 8 cores).

| attempt | result | cause |
|---|---|---|
| NMOS integrator on three of the ten reference units, no common-mode load | cm_phase_floor_deg 48.8 deg or more at every corner and trim, but startup_us 9.71 at tt on the 1 us ramp and the low-supply outputs still moving after 11 us | the integral path had to be slowed to a time constant of about 6 us, which start-up and every bench from rest then wait for |
| resistors of 100 kohm from X1 and X2 to VG | Voc 0.48 V at tt, VR at VDD | X1 and X2 sit 113 mV below VG, and the resistors fed that difference into the loads, beyond the integrator's reach |
| NMOS sinks at the outputs with their gates on TM (W 1 to 4, L 4) | cm_phase_floor_deg unchanged at 19.7 to 20.0 deg | with the gate on the feedback side the sinks add a path of gain near one across the loop break and do not load the outputs |
| input pair 80/0.35 with the common-mode load | tails keep 93 % at 1.42 V, but the differential return ratio at low frequency fell from 58.9 dB (947bf77, 1 kHz) to 44.6 dB (extracted, tt, code 128, 10 Hz) and the demo's step at codes 0 to 5 came out 1.7 % low | the intrinsic gain of the 0.35 um pair limits the first stage |
| input pair 80/0.35, RS1 one unit | sum_dip_mv 99.5 at ss_hot_rlow on the extracted core | the degenerated pair needs more input to steer the tail current while the output slews |
| cb23c95: input pair 160/0.5, RS1 three units, CC 16 x 16 um | pm_cm 53.5 deg at ss_hot_rlow (GTRIM 31), pm_dm 55.7 deg at ff_cold (GTRIM 31, OTRIM 0), and the trim bench refused its reading at ff_cold, 125 C, 1.62 V (Vod still moving by 0.0118 LSB at code 255); sum_dip_mv 84.8 at most | the extraction took 7 deg of common-mode and 9 deg of differential margin from the schematic's, mostly through the drain stripes of the larger pair and replica (40 fF from VG to S3, 41 fF from X1 to S1 in that extraction) |

After cb23c95 the trim bench held its steps under 0.25 us (doc/notes/trim_bench_time.md), and its reading at ff, 125 C, 1.62 V then showed the gain itself off: on the schematic core the trimmed gain error there was -2.65 % with the 160/0.5 pair, whose differential loop gain (the voltage injection alone, code 0) had fallen to 39.6 dB, against 54.4 dB with the 40/1 pair of 947bf77. A 160/0.75 pair gave -0.74 % and 48.0 dB with 80 % of the tail current at 1.42 V, ss, -40 C, and a 240/1 pair -0.56 % and 51.1 dB with 78 % and three times the gate area on the summing nodes. The 160/0.75 pair was kept.

On the schematic at ss_hot_rlow, RS1 at one, two and three units in parallel gave sum_dip_mv 90.0, 79.9 and 75.2, and the differential margin at ff_cold fell from 83.3 to 70.1 and 64.4 deg (GTRIM 31, OTRIM 31). Miller capacitors of 18 x 18 um instead of 16 x 16 um raised the least margins by 9.4 deg (differential, ff_cold) and 3.4 deg (common mode, ss_hot_rlow) with RS1 at two units, and left the settling at ss_hot at 195.4 ns. Two units and 18 x 18 um were kept.

## Results

The core at eac98e7, extracted, in the whole DAC. The loop figures are the least over codes 0, 128 and 255 and the nine trim points of each corner, from `signoff sim signoff/komtrim.toml loop --corner tt,ss_hot,ss_hot_rlow,ss_cold,ff_cold --at gtrim=0,16,31 --at otrim=-31,0,31 -j 4`. core_loop is the core alone (`signoff sim signoff/komtrim_tia.toml core_loop`).

| corner | cm_phase_floor_deg | pm_cm_deg | pm_dm_deg | core_pm_cm (deg) | core_pm_dm (deg) |
|---|---|---|---|---|---|
| tt | 65.5 | 71.0 | 70.9 | 71.2 | 72.4 |
| ss_hot | 67.0 | 68.6 | 77.4 | 64.5 | 73.2 |
| ss_hot_rlow | 59.2 | 58.3 | 78.2 | 69.3 | 79.7 |
| ss_cold | 63.2 | 67.2 | 67.1 | 65.5 | 74.5 |
| ff_cold | 63.4 | 70.5 | 62.7 | 70.3 | 71.1 |

pm_cm at ss_hot_rlow with GTRIM 31 (58.3 deg) is the one figure under the 60 deg aimed at. The common-mode loop there has lost 7 deg to the extraction, as it had with the smaller pairs.

Other benches at eac98e7 on the extracted core, one `signoff sim` each:

| bench, corner | figures |
|---|---|
| step, ss_hot_rlow | sum_dip_mv 88.1, settle_ns 152.5 |
| step, ss_hot | sum_dip_mv 82.4, settle_ns 202.8 |
| startup, ss_cold | startup_us 3.87 (1 us ramp), 0 (1 ms ramp) |
| startup, ss_hot and tt | startup_us 5.24 and 3.93 (1 us ramp), 0 (1 ms ramp) |
| lowsupply, ss_cold | Voc 0.8961 to 0.8979 V, lowsupply_vod_shift_lsb 0.645 |
| trim, ff_cold at 125 C, 1.62 V, no mismatch | gain_error_pct -0.70 (GTRIM 19) |

At 1.42 V, ss, -40 C, res low, code 128 the tails MT1 to MT3 carry 79 to 81 % of their current at 1.62 V, the diode MD 79 %, the integrator tail 88 % and the detector tail 96 %, and Voc is 0.8963 V against 0.8979 V (operating points of the whole analog part with the schematic core at eac98e7). S1 sits 0.14 V below VDD there. The README's results table gives every row from the clean-clone CI run.
