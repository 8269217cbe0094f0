# Spread of the output common mode

## What sets Voc

The integrator of the core (pair MCA and MCB, mirror MCD and MCM, capacitor CI) moves VR until the tap midpoint TM equals VCM. At DC, Voc is therefore VCM plus the input offset of the integrator. The tap string adds its ratio error times Vod, which is nil at code 128 and averages out over the sweep. Every other device of the core acts on Voc only through the DC gain of the integrator, so the triode strings, the loads and the tails that set Voc in the first cut (doc/notes/tia_vocm_mismatch.md) now add less than 0.4 mV together.

VCM itself is 1.5 times VREF plus the offset of the VCM op-amp (`xopc`, a `komtrim_opamp`), and the ratio of the 48-unit string in `komtrim_vcmref` adds a little. The offset of that op-amp reaches Voc at a gain of 1.49, and the offset of the integrator mirror reaches it at gm(MCD)/gm(MCA) = 0.66.

## Contributions

Each MOS of the core, of the VCM op-amp and of the bias block gets a source in series with its gate, and each resistor of the tap string and of the vcmref string a source in series with its body. Each source is stepped by 2 mV on its own from the operating point at code 128, tt, schematic netlists. The slope of Voc is multiplied by the sigma of the device from the kit's terms, A_VT / sqrt(W L mult) for the threshold (with the geometry factors that the kit puts on nfet_01v8 and nfet_03v3_nvt), and 0.45 % for a res_high_po_1p41 unit of 19.15 um (body and head).

    signoff sim signoff/komtrim.toml highop --corner tt --schematic -j 1 --out /tmp/highop
    python3 tools/vocm_sensitivity.py /tmp/highop/spec/highop/tt /tmp/vocm_sensitivity --jobs 3

| group | before | share | after | share |
|---|---|---|---|---|
| VCM op-amp input pair M1, M2 | 4.05 mV | 42.6 % | 1.35 mV | 36.6 % |
| integrator mirror MCD, MCM | 3.58 mV | 33.1 % | 1.22 mV | 29.5 % |
| VCM op-amp loads M3, M4 | 2.33 mV | 14.0 % | 0.73 mV | 10.5 % |
| integrator pair MCA, MCB | 1.91 mV | 9.5 % | 0.96 mV | 18.3 % |
| vcmref string | 0.41 mV | 0.4 % | 0.41 mV | 3.4 % |
| tails MPB, MT1 to MT4 and the integrator bias MNB, MNT | 0.33 mV | 0.3 % | 0.27 mV | 1.5 % |
| rest of the VCM op-amp | 0.08 mV | 0.0 % | 0.03 mV | 0.0 % |
| rest of the core, tap string, bias block | 0.07 mV | 0.0 % | 0.06 mV | 0.1 % |
| total | 6.21 mV | | 2.24 mV | |

## Sizing

The VCM op-amp and the integrator carried all but 0.5 mV of the spread, so only those devices were changed. Each was scaled in W and L together, so that its W/L, its current density and its overdrive stay as they were.

| device | before | after | reason |
|---|---|---|---|
| MCA, MCB (komtrim_tia) | nfet_01v8_lvt 2/8 | 4/16 | four times the area halves the pair's share. At the same W/L the gm of the integrator moves from 12.97 to 13.19 uS (+1.7 %) with CI unchanged at 45 x 45 um. L = 16 stays inside the kit's last length bin (8 to 20 um). |
| MCD, MCM (komtrim_tia) | pfet_01v8_lvt 2/4 | 6/12 | the mirror's offset is that of a pfet_01v8_lvt, whose term is twice the nfet's, so it takes nine times the area. V_SG rises by 23 mV and V_DSAT stays at 0.30 V, so VR keeps its reach to VDD - 0.2 V. |
| M1, M2 of xopc | pfet_01v8_lvt 32/1 | 96/3 | the largest single share. Its offset reaches Voc at 1.49. |
| M3, M4 of xopc | nfet_01v8 4/2 | 12/6 | the load offset is referred to the input at gm3/gm1 = 0.88 |
| M7 of xopc | nfet_01v8 4/2, mult 2 | 12/6, mult 2 | keeps the density of M3, so the systematic offset stays at -0.85 mV |

The op-amp of v2i (`xopv`) keeps its sizes. `komtrim_opamp` takes a parameter `scale` (default 1) that multiplies W and L of M1 to M4 and M7, and `xopc` sets `scale=3` in `spice/komtrim_analog.spice`, `benches/vi_loop.sp` and the model benches. The same sizes on both instances were tried first. They left the vcmref loop at 72.9 deg or more but took the v2i loop from 69.5 deg to 46.3 deg at ss_cold (GTRIM 31), because the larger input gates and mirror load the v2i loop near its 9 MHz crossing. Its own offset only moves the gain, which GTRIM trims.

The layout takes the new integrator sizes from `integrator_half` (two cells of 2/16 for each of MCA and MCB) and `mirror` (6/12) in `layout/komtrim_tia.tcl`. DRC, LVS and extraction pass (`signoff run signoff/komtrim_tia.toml --only drc,lvs,pex`), and the core grows from 58,434 to 58,903 um2.

## Loops

Before is c96efdd and after is c96efdd with the sizes below, one `signoff sim signoff/komtrim.toml loop` each. These runs did not have the doubled diode branch of 11bd0c8 (doc/notes/tia_cm_fast_hot.md), which 3c0bb9f joins with these sizes.

| loop, condition | figure | before | after |
|---|---|---|---|
| common mode, tt, GTRIM 16, OTRIM 0, schematic (`--corner tt --at gtrim=16 --at otrim=0 --schematic`) | pm_cm_deg | 76.5 | 79.3 |
| | cm_phase_floor_deg | 67.6 | 61.1 |
| | ugf_cm_mhz | 3.23 | 2.97 |
| | pm_dm_deg | 91.5 | 91.6 |
| common mode, tt at 125 C, 1.62 and 1.98 V, schematic | pm_cm_deg | 71.9 | 75.2 |
| common mode, ss_hot_rlow, GTRIM 31, OTRIM -31, 0, 31, extracted | pm_cm_deg | 58.3 | 60.2 |
| | cm_phase_floor_deg | 59.2 | 60.9 |
| common mode, ff_cold at 125 C, 1.62 and 1.98 V, GTRIM 0 and 31, OTRIM -31 and 31, extracted | pm_cm_deg | 45.5 | 48.2 |
| | cm_phase_floor_deg | 47.2 | 48.7 |
| v2i, five corners, GTRIM 0, 16, 31 (`vi_loop`) | pm_deg | 69.5 | 69.4 |
| vcmref, five corners, GTRIM 0, 16, 31 (`vi_loop`) | pm_deg | 79.3 | 68.3 |

The mirror pole at CD moves from about 15 MHz to 1.8 MHz, below the crossing of the common-mode loop. At tt this lowers the phase floor by 6.5 deg and lifts the margin by 2.8 deg, and at ss_hot_rlow and at the fast hot point both figures rise. The fast hot common-mode margin stays under 55 deg, as before. The vcmref loop loses up to 11 deg to the larger gates of xopc and keeps 68.3 deg at ss_hot_rlow, GTRIM 0.

## Results

Thirty mismatch samples at tt with the project's seeds, the extracted core and the 256-code sweep. The spread is that of each sample's mean Voc over the codes, from `tools/vocm_samples.py OUT_FOLDER`.

    signoff sim signoff/komtrim.toml dcsweep --corner tt --samples 30 -j 3 --out /tmp/vocm_before
    python3 tools/vocm_samples.py /tmp/vocm_before

| run | sigma of Voc | lowest Voc | highest Voc |
|---|---|---|---|
| c96efdd, CI (8 samples) | 5.2 mV | 0.8944 V | 0.9112 V |
| c96efdd, 30 samples | 6.54 mV | 0.8899 V | 0.9159 V |
| c96efdd with the sizes below, 30 samples | 1.79 mV | 0.8974 V | 0.9053 V |

The rows vocm_mismatch_low and vocm_mismatch_high hold with 22 mV and 20 mV to spare. The 30 samples were not run again on 3c0bb9f, whose diode branch is twice as large. The dcsweep runs of a clean-clone CI run of e6db59e (the circuit of 3c0bb9f), read from their logs before that run had finished as a whole, gave Voc 0.8984 to 0.9042 V over the 8 samples of those rows, with a sample sigma of 1.91 mV of each sample's midpoint between its lowest and highest Voc. The highop bench gives the same Voc as the mean of the sweep within 0.04 mV for a sample, and over the same 30 samples on the schematic it gave 5.47 mV before and 1.75 mV after. The new sizes draw other random numbers for every device, so the two sets of samples are not the same dice. The before and after figures each lie within the spread that 30 samples allow about the predicted 6.21 and 2.24 mV.
