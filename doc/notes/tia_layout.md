# Layout of the tia core

The core `komtrim_tia` is drawn by `layout/komtrim_tia.tcl`, a Magic script that places the PDK's own device generators (the `sky130::` procedures) and wires them with plain rectangles. `make layout` runs it in `build/layout/` and writes `build/layout/komtrim_tia.gds`, and `make all` includes that target. The picture `doc/komtrim_tia_layout.png` is written from that GDS by `$PYTHON_EXE tools/layout_png.py`.

## Placement

The devices are placed in eight rows, from the bottom: two rows of MIM capacitors (CI at the start of the first), the NMOS integrator with its PMOS mirror and the NMOS bias, the thick-oxide triode strings, the NMOS loads and drivers with the common-mode load, the high-state detector and the res_high_po_1p41 units beside them, the PMOS current sources, and two rows of the input pair. Every transistor cell has a guard ring of its own from the generator. The PMOS input units each sit in their own well, because the bulk of M1, M2 and the replica is its tail node (S1, S2, S3) and not VDD. Dummies are tied to VDD (PMOS) or VSS (NMOS and resistors), so LVS drops them as shorted devices.

CI comes first in its row, so that the track of VR is short and meets only VSS and the summing nodes, and the integrator row lies next to the reference strings that VR drives. A layout with CI at the end of that row ran the VR track beside OUTN across the whole row, and the 13.3 fF between them closed a positive loop inside the core (doc/notes/tia_cm_pole_pair.md). The common-mode load and the detector share the row of the first-stage loads, so that VG, X1 and X2 span no more rows than the loads and the input pair need.

Multiplied devices of the schematic are drawn as fingers of the same unit, and LVS merges them back. MR1A to MR2B and MCA, MCB are split into two cells each, so that the halves can be placed symmetrically.

## Matched groups

| group | devices | unit | arrangement |
|---|---|---|---|
| input pair and replica | M1, M2 (4 units each), M3A, M3B (2 units each) | pfet_01v8_lvt 40/0.75 as two fingers of 20 um | common centroid over two rows, `D M1 M2 M3A M3B M2 M1 D` above `D M2 M1 M3B M3A M1 M2 D` |
| triode strings | MSP1, MSP2, MSN1, MSN2 (1 cell each), MR1A to MR2B (2 cells each) | nfet_03v3_nvt 0.42/0.9, ten fingers a sense cell and five a reference half | one row mirrored about its centre, sense strings inside, reference halves at both sides, a dummy at each end |
| feedback and tap string | RT1 to RT8, RF1, RF2, RS1 (two units) | res_high_po_1p41, L = 19.15 um | one row of 14 units, `D RT1 RT2 RT3 RT4 RF1 RS1 RS1 RF2 RT5 RT6 RT7 RT8 D`, mirrored about RS1 |
| nulling resistors | RZ1, RZ2 | res_high_po_1p41, L = 18 um | `D RZ1 RZ2 D` |
| feedback capacitors | CF1, CF2 (4 plates each) | cap_mim_m3_1 25 x 25 um | crossed over two rows, `CF1 CF2 CF1 CF2` below `CF2 CF1 CF2 CF1` |
| integrator pair | MCA, MCB (2 cells each) | nfet_01v8_lvt 2/16 | `D MCA MCB MCB MCA D` |
| integrator mirror | MCD, MCM | pfet_01v8_lvt 6/12 | side by side, same orientation |
| common-mode load | MXD1, MXC2, MXC1, MXD2 | nfet_01v8 2/2 | in that order, diode and cross-coupled devices alternating |
| detector lift mirror | MHP1, MHD, MHP2 | pfet_01v8_lvt 2/1 | the diode between its two outputs, MHA and MHB beside them |
| first-stage loads | ML1, MD, ML2 | nfet_01v8_lvt 16/4 as two fingers (MD 32/4 as four) | MD between the loads, drivers MN1 and MN2 (nfet_01v8_lvt) outside them |
| PMOS sources | MP1, MT1, MT3, MT4, MPB, MT2, MP2 | pfet_01v8_lvt 8/1 fingers (MT3 six, MT4 2/1) | in that order about the bias diode |

## Wiring

Drains are strapped on metal 2 above each cell and sources below it, and the gate pads are joined on metal 1 along the top of the cell. Every terminal rises on metal 3 to a track of its own net on metal 4 in the channel above its row. The tracks of one net in different rows are joined by a metal 3 spine, and each port is labelled on metal 4 at the foot of its spine.

Every spine lies at the left edge of the cell except those of SUMP and SUMN, which are placed 3 um beyond the rightmost device, where the current-steering array will abut. From the devices outwards the right edge carries VSS, SUMP, SUMN and VSS, so the array's summing lines cross no net of the common-mode loop and the pair sees VSS on both sides. VSS reaches these two spines only in the channels that hold no summing track, because in the first channel its lane lies beside SUMP alone.

On the left, the spines nearest the devices belong to VG, SN, GP, GN and TM, then to OUTN, Z1, X1, VSS, X2, Z2 and OUTP. VG comes first because its wiring is the largest layout cost to the common-mode loop (see the note on the common-mode margin of the core at ss_cold). VSS runs between the spines of X1 and X2, which keeps their coupling near 4 fF.

The rows are tables of device size and nets. A resize in the schematic is made by changing the size variables beside those tables or the rows of the tables.

The summing pair moved to the right edge at 198085c. The table compares `signoff extract signoff/komtrim_tia.toml` at c96efdd, with every port on the left, and at 198085c.

| capacitance (fF) | c96efdd | 198085c |
|---|---|---|
| SUMP, all wiring | 415.9 | 405.9 |
| SUMN, all wiring | 415.6 | 403.8 |
| SUMP to VSS | 36.1 | 62.6 |
| SUMN to VSS | 30.3 | 59.4 |
| SUMP to SUMN | 20.3 | 39.1 |
| SUMP to GP | 13.8 | 1.4 |
| SUMP to VR, SUMN to VR | 1.75, 0.18 | none |
| SUMP to VG, SUMN to VG | 8.4 each | 6.8 each |
| SUMP to X1, SUMN to X2 | 10.4 each | 10.3 each |
| SUMP to X2, SUMN to X1 | 4.7, 4.6 | 3.0 each |
| VR to OUTP, VR to OUTN | 0.15, 0.12 | 0.15, 0.12 |

SUMP and SUMN couple less than 0.6 fF to TM, GN and SN in both layouts. Their coupling to X1 and X2 is that of the input pair cells. SUMP has 3.2 fF (5 %) more to VSS than SUMN, and their totals differ by 0.5 %. The coupling between SUMP and SUMN doubled. Their tracks now run on from the end of each row to the right edge, 1.8 to 2.7 um apart with no other lane between them. VG couples more than 5 fF only to VSS (37.6), S3 (36.8), SN (7.1), SUMP, SUMN and X1 (5.1), the same as before but for the summing pair.

At 198085c `signoff run signoff/komtrim_tia.toml -j 2` reported SIGNOFF PASS, with 58 devices and 10 ports matched, 59,513 um2 and 3,131 fF of wiring. core_pm_dm was 70.9 deg at least (ff_cold) and core_pm_cm 64.4 deg at least (ss_hot). `signoff sim signoff/komtrim.toml loop --corner ff_cold --at temp=125 --at vdd=1.98 --at gtrim=31 --at otrim=31` gave these figures on the extracted core.

| commit | pm_dm_deg | pm_cm_deg | cm_phase_floor_deg |
|---|---|---|---|
| c96efdd | 74.47 | 45.51 | 47.23 |
| 198085c | 74.32 | 45.50 | 47.21 |

## Sign-off

The results below were given by `signoff run signoff/komtrim_tia.toml -j 2` at commit 8ad2454, which reported SIGNOFF PASS.

| check | result |
|---|---|
| drc | no violation in the PDK's KLayout deck and in Magic's full rules |
| lvs | 50 devices and 10 ports match |
| area | 51324 um2 |
| wiring capacitance | 2786 fF |
| planted fault `reference_gate_on_vcm` | caught by lvs |

The bench core_loop on the extracted core gave these figures in the same run (worst over codes 0, 128 and 255, limit 55 deg for both margins).

| corner | pm_dm_deg | pm_cm_deg | ugf_dm_mhz | ugf_cm_mhz |
|---|---|---|---|---|
| tt | 91.1 | 71.8 | 42.1 | 3.87 |
| ss_hot | 93.7 | 66.8 | 31.4 | 3.89 |
| ss_hot_rlow | 86.7 | 67.0 | 33.2 | 3.96 |
| ss_cold | 86.6 | 56.3 | 50.6 | 4.51 |
| ff_cold | 88.1 | 72.9 | 53.2 | 3.78 |

## Extracted capacitance

| net | wiring (fF) | of which to the other plate of CF1 or CF2 (fF) |
|---|---|---|
| SUMP | 372 | 242 |
| SUMN | 372 | 251 |
| X1 | 110 | |
| X2 | 105 | |
| OUTP | 143 | |
| OUTN | 134 | |
| VG | 90 | |

Magic extracts about 60 fF between the plates of every 25 x 25 um MIM capacitor in addition to the capacitor device (a lone generator cell extracted the same), so SUMP to FBP and SUMN to FBN carry about 5 % on top of CF1 and CF2. The schematic estimated 20 fF on the summing nodes, 10 fF on X1 and X2 and 30 fF on the outputs before the layout existed. Those estimates (CW1 to CW6) have been removed from the schematic, and `signoff/komtrim.toml` gives komtrim_tia its layout, so every bench of the whole DAC simulates the extracted core.

## Whole DAC on the extracted core

| bench | command | figures |
|---|---|---|
| loop | `signoff sim signoff/komtrim.toml loop --corner tt --at gtrim=16 --at otrim=0 -j 1` | pm_dm_deg 91.06, pm_cm_deg 72.26, ugf_dm_mhz 42.18, ugf_cm_mhz 3.85, ugf_ratio 0.083 |
| step | `signoff sim signoff/komtrim.toml step --corner tt -j 1` | settle_ns 152.6 (rise 149.5, fall 152.6), sum_dip_mv 83.9, early_mv 0.007 |
| loop | `signoff sim signoff/komtrim.toml loop --corner ss_cold --at gtrim=16 --at otrim=0 -j 1` | pm_dm_deg 88.65, pm_cm_deg printed as 417.87 (57.9 after a whole turn is taken off), ugf_dm_mhz 57.55, ugf_cm_mhz 6.04 |

The runs at tt were made at commit a5cd9e1 and the run at ss_cold at 29e3d23, whose layouts are the same. The netlist that ngspice read holds the Magic extraction of komtrim_tia and the schematics of the other leaf cells. settle and the stretch row settle_fast (120 ns) are judged at tt only here, and ugf_ratio (a stretch row) is missed.

The loop benches took the phase at the unity-gain crossing as ngspice unwraps it from 1 kHz, and in the common-mode runs it sometimes came out one turn high (pm_cm_deg printed as 417.87 in the ss_cold run above, and at code 128 in core_loop at every corner but ff_cold). The least over the codes then ignored that run, so a margin below 55 deg could have passed. The per-code lines of the logs were read for every figure in this note, and no margin read one turn high would have been the least of its corner. `benches/loopgain.inc` now folds the margin into -180 to 180 deg, and the ss_cold loop above then printed pm_cm_deg 57.87 (commit d86357c).

## The redrawn core at e2dae4a

The core of the redesigned common-mode loop (doc/notes/tia_cm_loop.md) is drawn by the same script with the rows above. In the clean-clone CI run at e2dae4a `signoff run signoff/komtrim_tia.toml` reported SIGNOFF PASS: no DRC violation in either deck, LVS with 58 devices and 10 ports matched, 58,434 um2, 3,133 fF of extracted wiring, and the planted fault `reference_gate_on_vcm` caught by lvs. core_pm_dm was 71.1 deg at least (ff_cold) and core_pm_cm 64.5 deg at least (ss_hot).

| net | wiring (fF) |
|---|---|
| SUMP, SUMN | 416 each |
| VR | 285 |
| OUTP, OUTN | 153, 145 |
| X1, X2 | 141, 140 |
| VG | 121 |

VR couples 0.12 fF to OUTN and 0.15 fF to OUTP. VG couples 37 fF to S3 and X1 38 fF to S1, through the drain and source stripes of the 40/0.75 pair units, which are four times the height of the former 10/1 units; that wiring costs the common-mode loop about 7 deg at ss_hot_rlow against the schematic.
