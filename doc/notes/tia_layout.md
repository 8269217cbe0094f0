# Layout of the tia core

The core `komtrim_tia` is drawn by `layout/komtrim_tia.tcl`, a Magic script that places the PDK's own device generators (the `sky130::` procedures) and wires them with plain rectangles. `make layout` runs it in `build/layout/` and writes `build/layout/komtrim_tia.gds`. The picture `doc/komtrim_tia_layout.png` is written from that GDS by `$PYTHON_EXE tools/layout_png.py`.

## Placement

The devices are placed in seven rows, from the bottom: two rows of MIM capacitors, the thick-oxide triode strings, the NMOS loads and drivers with the res_high_po_1p41 units beside them, the PMOS current sources, and two rows of the input pair. Every transistor cell has a guard ring of its own from the generator. The PMOS input units each sit in their own well, because the bulk of M1, M2 and the replica is its tail node (S1, S2, S3) and not VDD. Dummies are tied to VDD (PMOS) or VSS (NMOS and resistors), so LVS drops them as shorted devices.

Multiplied devices of the schematic are drawn as fingers of the same unit, and LVS merges them back. MR1A to MR2B are split into two cells each, so that the halves can be mirrored about the centre of the triode row.

## Matched groups

| group | devices | unit | arrangement |
|---|---|---|---|
| input pair and replica | M1, M2 (4 units each), M3A, M3B (2 units each) | pfet_01v8_lvt 10/1 as two fingers of 5 um | common centroid over two rows, rows `D M1 M2 M3A M3B M2 M1 D` and `D M2 M1 M3B M3A M1 M2 D` |
| triode strings | MSP1, MSP2, MSN1, MSN2 (1 cell each), MR1A to MR2B (2 cells each) | nfet_03v3_nvt 0.42/0.9, five fingers a cell | one row mirrored about its centre, sense strings inside, reference halves at both sides, a dummy at each end |
| feedback and tap string | RT1 to RT8, RF1, RF2, RS1 | res_high_po_1p41, L = 19.15 um | one row of 13 units, `D RT1 RT2 RT3 RT4 RF1 RS1 RF2 RT5 RT6 RT7 RT8 D`, mirrored about RS1 |
| nulling resistors | RZ1, RZ2 | res_high_po_1p41, L = 18 um | `D RZ1 RZ2 D` |
| feedback capacitors | CF1, CF2 (4 plates each) | cap_mim_m3_1 25 x 25 um | crossed over two rows, `CF1 CF2 CF1 CF2` above `CF2 CF1 CF2 CF1` |
| first-stage loads | ML1, MD, ML2 | nfet_01v8_lvt 16/4 as two fingers | MD between the loads, drivers MN1 and MN2 outside them |
| PMOS sources | MP1, MT1, MT3, MPB, MT2, MP2 | pfet_01v8_lvt 8/1 fingers | in that order, mirrored about the bias diode |

## Wiring

Drains are strapped on metal 2 above each cell and sources below it, and the gate pads are joined on metal 1 along the top of the cell. Every terminal rises on metal 3 to a track of its own net on metal 4 in the channel above its row. The tracks of one net in different rows are joined by a metal 3 spine at the left edge of the cell, where the ports are labelled on metal 4. X1, X2, OUTP, OUTN, Z1 and Z2 take the spines nearest the devices to keep their tracks short, and the VSS spine is placed between the two sides, which halves the coupling from X1 to X2 (about 6 fF extracted).

The CMFB and way-out rows are tables of device size and nets. A resize in the schematic is made by changing the size variables beside those tables (`sense`, `reference_half`, `load`, `cmfb_diode`, `tail`, `follower`) or the rows of the tables.

## Sign-off

The results below were given by `signoff run signoff/komtrim_tia.toml --only drc,lvs,pex` on the layout of this commit.

| check | result |
|---|---|
| drc | no violation in the PDK's KLayout deck and in Magic's full rules |
| lvs | 42 devices and 10 ports match |
| area | 33701 um2 |
| wiring capacitance | 2174 fF |

Magic extracts about 55 fF between the plates of every 25 x 25 um MIM capacitor in addition to the capacitor device (a lone generator cell extracted the same), so SUMP to FBP and SUMN to FBN carry 241 fF and 251 fF as wiring, about 5 % on top of CF1 and CF2. On the first-stage outputs the extracted wiring is about 83 fF (X1, X2), and on the outputs 123 to 141 fF (OUTN, OUTP), against the 10 fF and 30 fF that the schematic estimated before the layout existed.
