# Common-mode margin of the core at ss_cold

The common-mode loop of the core has its least phase margin at ss_cold, at codes 0 and 255. Without the estimated wire loads CW1 to CW6 the schematic misses the row core_pm_cm there, and the extracted core meets it by about 1 deg.

| netlist | commit | core_pm_cm at ss_cold (deg) |
|---|---|---|
| schematic without wire loads | 38e44a0 | 54.25 |
| extracted, first layout of the new device set | 38e44a0 | 55.51 |
| extracted, cmfb nets on the nearest spines | a5cd9e1 | 56.30 |

The schematic figure came from `signoff sim` of core_loop at ss_cold on a copy of `signoff/komtrim_tia.toml` with `layout = ""`, which was not committed. The extracted figures came from `signoff run signoff/komtrim_tia.toml -j 2` and `signoff sim signoff/komtrim_tia.toml core_loop --corner ss_cold`.

## Cause

The extracted devices alone (every wiring capacitor removed) give 56.2 deg, so the schematic's lower figure comes from its device geometry and not from wiring. The wiring then moves the margin both ways. Each row below removes the extracted coupling capacitors of the listed nets from the ss_cold deck of core_loop at 38e44a0, run in ngspice directly, against 55.47 deg with every capacitor in place.

| nets cleared | core_pm_cm (deg) | change (deg) |
|---|---|---|
| VG | 60.32 | +4.9 |
| GP, GN, TM | 57.06 | +1.6 |
| SN, SP, SM | 56.86 | +1.4 |
| R1, R2, RA, RB | 55.30 | -0.2 |
| X1, X2 | 53.80 | -1.7 |
| OUTP, OUTN | 52.99 | -2.5 |
| Z1, Z2 | 51.09 | -4.4 |

VG is the gate node of MD, ML1 and ML2 and the drain of the replica M3A, M3B. Its pole sits inside the common-mode loop, so wiring there costs margin, while capacitance on the outputs and on the Miller nodes lowers the common-mode unity-gain frequency and adds margin.

## Fix

VG, SN, GP, GN and TM were given the spines nearest the devices, which took VG from 105 fF to 90 fF and the margin to 56.30 deg. Most of the remaining VG wiring is inside the replica units and the drain straps (19 fF from VG to S3 alone). The rest of the VG pole is the gate area of MD, ML1 and ML2 (three 16/4 devices), which only a change of the circuit can reduce.
