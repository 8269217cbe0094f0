# Spread of the output common mode

## What sets Voc

The integrator of the core (pair MCA and MCB, mirror MCD and MCM, capacitor CI) moves VR until the tap midpoint TM equals VCM. At DC, Voc is therefore VCM plus the input offset of the integrator. The tap string adds its ratio error times Vod, which is nil at code 128 and averages out over the sweep. Every other device of the core acts on Voc only through the DC gain of the integrator, so the triode strings, the loads and the tails that set Voc in the first cut (doc/notes/tia_vocm_mismatch.md) now add less than 0.3 mV together.

VCM is 1.5 times the sum of VREF and the offset of the VCM op-amp (`xopc`, a `komtrim_opamp`), and the ratio of the 48-unit string in `komtrim_vcmref` adds 0.4 mV. A threshold shift reaches Voc at 1.35 from the op-amp's input pair, 1.32 from its loads, 1.01 from the integrator pair and 0.49 from the integrator mirror.

## Contributions

The delvto of each MOS of the core, of the VCM op-amp and of the bias block is stepped by 2 mV on its own from the operating point at code 128, tt, schematic netlists. Each resistor of the tap string and of the vcmref string gets a source in series instead. The slope of Voc is multiplied by the sigma of the device from the kit's terms, A_VT / sqrt(W L mult) for delvto (with the geometry factors that the kit puts on nfet_01v8 and nfet_03v3_nvt), and 0.45 % for a res_high_po_1p41 unit of 19.15 um (body and head).

    signoff sim signoff/komtrim.toml highop --corner tt --schematic -j 1 --out /tmp/highop
    python3 tools/vocm_sensitivity.py /tmp/highop/spec/highop/tt /tmp/vocm_sensitivity --jobs 3

Note that delvto must be stepped rather than the gate. In the kit's pfet_01v8_lvt a threshold shift moves the drain current by only about 0.75 of gm times the shift, so a source in series with the gate overstated the mirror by a third and the op-amp pair by a tenth.

| group | before | share | after | share |
|---|---|---|---|---|
| VCM op-amp input pair M1, M2 | 3.67 mV | 44.7 % | 1.22 mV | 36.9 % |
| integrator mirror MCD, MCM | 2.67 mV | 23.6 % | 0.90 mV | 20.3 % |
| VCM op-amp loads M3, M4 | 2.34 mV | 18.1 % | 0.73 mV | 13.4 % |
| integrator pair MCA, MCB | 1.95 mV | 12.6 % | 0.97 mV | 23.7 % |
| vcmref string | 0.41 mV | 0.6 % | 0.41 mV | 4.3 % |
| tails MPB, MT1 to MT4 and the integrator bias MNB, MNT | 0.27 mV | 0.2 % | 0.22 mV | 1.2 % |
| rest of the VCM op-amp | 0.07 mV | 0.0 % | 0.02 mV | 0.0 % |
| rest of the core, tap string, bias block | 0.08 mV | 0.0 % | 0.07 mV | 0.1 % |
| total | 5.49 mV | | 2.00 mV | |

The same 30 highop samples on the schematic were run again once for each leaf cell, with the mismatch of every other cell switched off by a subcircuit parameter `MC_MM_SWITCH=0`. The cells add up to the whole within the spread of 30 samples.

    signoff sim signoff/komtrim.toml highop --corner tt --schematic --samples 30 -j 3 --out /tmp/highop30
    python3 tools/vocm_samples.py /tmp/highop30 highop --cells /tmp/vocm_cells --jobs 3

| mismatch in | before | after |
|---|---|---|
| komtrim_opamp (both instances) | 4.76 mV | 1.48 mV |
| komtrim_tia | 3.26 mV | 1.08 mV |
| komtrim_vcmref | 0.35 mV | 0.43 mV |
| v2i, bias, otrim, csc, swdrv | under 0.01 mV | under 0.01 mV |
| root sum square | 5.78 mV | 1.89 mV |
| every cell | 5.47 mV | 1.75 mV |

## Sizing

The VCM op-amp and the integrator carried all but 0.5 mV of the spread, so only those devices were changed. Each was scaled in W and L together, so that its W/L, its current density and its overdrive stay as they were.

| device | before | after | reason |
|---|---|---|---|
| MCA, MCB (komtrim_tia) | nfet_01v8_lvt 2/8 | 4/16 | four times the area halves the pair's share. At the same W/L the gm of the integrator moves from 12.97 to 13.19 uS (+1.7 %) with CI unchanged at 45 x 45 um. L = 16 um stays inside the kit's last length bin (8 to 20 um). |
| MCD, MCM (komtrim_tia) | pfet_01v8_lvt 2/4 | 6/12 | the pfet_01v8_lvt term is twice the nfet's, so the mirror takes nine times the area. V_SG rises by 23 mV and V_DSAT stays at 0.30 V, so VR keeps its reach to VDD - 0.2 V. |
| M1, M2 of xopc | pfet_01v8_lvt 32/1 | 96/3 | the largest single share |
| M3, M4 of xopc | nfet_01v8 4/2 | 12/6 | the loads reach Voc at nearly the weight of the pair |
| M7 of xopc | nfet_01v8 4/2, mult 2 | 12/6, mult 2 | keeps the current density of M3. The systematic input offset moves from -0.85 to -0.30 mV. |

The op-amp of v2i (`xopv`) keeps its sizes, because its offset only moves the gain, which GTRIM trims. `komtrim_opamp` takes a parameter `scale` (default 1) that multiplies W and L of M1 to M4 and M7, and `xopc` sets `scale=3` in `spice/komtrim_analog.spice`, `benches/vi_loop.sp` and the model benches. The larger sizes were tried on both instances first. They left the vcmref loop at 72.9 deg or more but took the v2i loop from 69.5 to 46.3 deg at ss_cold (GTRIM 31), because the larger input gates and mirror sit close to its 9 MHz crossing.

`layout/komtrim_tia.tcl` draws the new sizes from `integrator_half` (two cells of 2/16 for each of MCA and MCB) and `mirror` (6/12). DRC, LVS and extraction pass (`signoff run signoff/komtrim_tia.toml --only drc,lvs,pex`), and the core grows from 58,434 to 58,903 um2.

## Loops

Before is c96efdd and after is c96efdd with these sizes, one `signoff sim signoff/komtrim.toml loop` or `vi_loop` for each condition.

| loop, condition | figure | before | after |
|---|---|---|---|
| common mode, tt, GTRIM 16, OTRIM 0, schematic | pm_cm_deg | 76.5 | 79.3 |
| | cm_phase_floor_deg | 67.6 | 61.1 |
| | ugf_cm_mhz | 3.23 | 2.97 |
| | pm_dm_deg | 91.5 | 91.6 |
| common mode, tt at 125 C, 1.62 and 1.98 V, schematic | pm_cm_deg | 71.9 | 75.2 |
| common mode, ss_hot_rlow, GTRIM 31, OTRIM -31, 0, 31, extracted | pm_cm_deg | 58.3 | 60.2 |
| | cm_phase_floor_deg | 59.2 | 60.9 |
| common mode, ff_cold at 125 C, 1.62 and 1.98 V, GTRIM 0 and 31, OTRIM -31 and 31, extracted | pm_cm_deg | 45.5 | 48.2 |
| | cm_phase_floor_deg | 47.2 | 48.7 |
| v2i, five corners, GTRIM 0, 16, 31 | pm_deg | 69.5 | 69.4 |
| vcmref, five corners, GTRIM 0, 16, 31 | pm_deg | 79.3 | 68.3 |

The first rows come from `--corner tt --at gtrim=16 --at otrim=0 --schematic`. The pole of the integrator mirror at CD moves from about 15 MHz to 1.8 MHz, below the 3 MHz crossing of the common-mode loop. At tt this lowers the phase floor by 6.5 deg and lifts the margin by 2.8 deg, and at ss_hot_rlow and at the fast hot point both figures rise. The fast hot common-mode margin stays under 55 deg, as before. The vcmref loop loses up to 11 deg to the larger gates of xopc and keeps 68.3 deg at ss_hot_rlow, GTRIM 0.

Other figures moved little. Start-up on the 1 us ramp takes 4.07 us at tt and 4.05 us at ss_cold (3.93 and 3.87 us before), highstart 1.51 us at most (1.73 us), and the low-supply bench at ss_cold gives Voc 0.8969 to 0.8986 V (0.8961 to 0.8979 V). The step bench at ss_hot gives settle_ns 202.8 and sum_dip_mv 82.4, as before.

## Results

Thirty mismatch samples at tt with the project's seeds, the extracted core and the 256-code sweep. The spread is that of each sample's mean Voc over the codes.

    signoff sim signoff/komtrim.toml dcsweep --corner tt --samples 30 -j 3 --out /tmp/vocm_after
    python3 tools/vocm_samples.py /tmp/vocm_after

| run | sigma of Voc | lowest Voc | highest Voc |
|---|---|---|---|
| c96efdd, CI (8 samples) | 5.2 mV | 0.8944 V | 0.9112 V |
| c96efdd, 30 samples | 6.54 mV | 0.8899 V | 0.9159 V |
| c96efdd with these sizes, 30 samples | 1.79 mV | 0.8974 V | 0.9053 V |

The rows vocm_mismatch_low and vocm_mismatch_high hold with 22 mV and 20 mV to spare. The highop bench gives the mean Voc of the sweep within 0.04 mV for a sample. The changed netlists draw other random numbers for every device, so the samples after are not the same draws as those before.
