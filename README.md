# Komtrim

Komtrim is a trimmed 8-bit current-steering setpoint DAC hard macro on SKY130 (sky130A). It
gives a 1.2 Vpp differential full scale about a 0.9 V output common mode and sets the
dynamic-voltage-scaling reference of a multiphase buck controller. A code written on D[7:0] is
registered on the rising CLK edge, decoded while CLK is high and applied by the switch-driver
latches at the falling edge. One LSB is 4.6875 mV differential, and Vod = (code - 127.5) x LSB.

The full-scale current and the feedback resistors are built from one res_high_po unit, so the
gain is a resistor ratio and tracks over process and temperature. The output common mode is held
by triode-region nfet_03v3_nvt devices ratioed against a reference device on VCM. Gain (GTRIM,
5 bits, 0.25 % steps) and offset (OTRIM, sign and 5 bits, 0.5 LSB steps) are static trim pins,
set by the production trim procedure in `komtrim/trim.py`.

## Block diagram

```
 VREF --> [opamp + v2i: PMOS pass device, trimmed string, GTRIM tap tree] --I_REF 8 uA--> [bias] --VBN, VCN, IB_*-->
 VREF --> [opamp + vcmref: 3-unit string, tap at 2 units] --VCM 0.9 V--> [tia: CMFB reference devices]
 D[7:0], CLK, RST_N --> [logic: code register, 4:15 thermometer decoder] --T[14:0], B[3:0]--> [19 swdrv latches]
 [swdrv] --> [array: 15 x 16, 8, 4, 2, 1 unit cells] and [otrim] sink from SUMP, SUMN
 SUMP, SUMN --> [tia: two-stage Miller OTA, lvt PMOS pair, Rf = 1 unit, triode CMFB] --> OUTP, OUTN
```

## Results

Every figure below is from the schematic (leaf cells as transistors with estimated wire loads)
of the first cut, made by one whole `signoff run signoff/komtrim.toml` on commit 67518bf. The tt
column is the typical corner (27 C, 1.8 V), the worst over its trim combinations where a row has
them, and the last column says whether the row holds at every corner of the limits file. The
gain_error_rlow figure is from ss_hot_rlow, the only corner of that row. In that run the ff_cold
DC sweeps were stopped after about 30 minutes without a result.

| row | figure | limit | tt | status over every corner |
|---|---|---|---|---|
| function_tt | span, code 0 to 255 | 1.1714 to 1.2192 V | 1.19104 V | met |
| function_span | span, every corner | 1.1594 to 1.2312 V | 1.19104 V | pending (ss_cold, ff_cold) |
| dnl | abs DNL | 0.5 LSB | 0.00018 LSB | pending (ss_cold, ff_cold) |
| inl | abs INL | 1 LSB | 0.0039 LSB | pending (ss_cold, ff_cold) |
| dnl_mismatch | abs DNL, 8 samples | 0.5 LSB | 0.132 LSB worst | met |
| inl_mismatch | abs INL, 8 samples | 1 LSB | 0.196 LSB worst | met |
| vocm_low | lowest Voc, all trims | 0.875 V | 0.8986 V | pending (ss_cold, ff_cold) |
| vocm_high | highest Voc, all trims | 0.925 V | 0.9009 V | pending (ss_cold, ff_cold) |
| settle | full-scale settling | 250 ns | 145.1 ns | met |
| settle_fast | settling, stretch | 120 ns | 145.1 ns | missed (stretch) |
| pm_dm | differential phase margin | 55 deg | 89.6 deg | pending (ss_cold) |
| pm_cm | common-mode phase margin | 55 deg | 80.3 deg | pending (ss_cold) |
| ugf_ratio | CM over DM unity gain, stretch | 1 | 0.074 | missed (stretch) |
| pm_v2i | reference loops | 55 deg | 81.7 deg | met |
| startup | start-up after 90 % VDD | 10 us | 3.55 us | pending (ss_cold, 1 ms ramp) |
| offset_trimmed | offset after trim, 16 samples | +-0.5 LSB | -0.24 to +0.21 LSB | met |
| offset_untrimmed | offset before trim, stretch | reported | -1.37 to +1.04 LSB | reported |
| gain_error | trimmed gain error | +-1 % | -0.53 to +0.11 % | pending (ff_cold) |
| idd | supply current, code 255 | 1.5 mA | 0.812 mA | met |
| model_agreement | model against transistors | 0.25 LSB | no model yet | pending |
| logic_bench, logic_reset | logic bench and reset test | 0 | no bench yet | pending |
| flow_setup, flow_hold, flow_route | OpenROAD flow | 0 | no flow yet | pending |
| latch_hold (own) | early_mv | 2.34 mV | 0.008 mV | met |
| sum_excursion (own) | summing-node excursion | 100 mV | 74.1 mV | met |
| gain_error_rlow (own) | trimmed gain error, ss_hot_rlow | +-1 % | -0.17 to +0.13 % (ss_hot_rlow) | met |
| highstart (own) | recovery from both outputs at VDD | 10 us | 0.089 us | met |
| power_up_code (own) | Vod after power-up, CLK high | -0.55 V | -0.5955 V | met |

The whole list of rows not met yet, and of parts not built yet, is `signoff/pending`, which CI
prints.

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 0.6 V reference, drives gates only |
| CLK | input | code clock, 4 MHz in the testbenches (logic timed at 10 MHz) |
| RST_N | input | asynchronous, active low: clears the code register and forces every switch-driver latch to the code-0 side |
| D7 to D0 | input | code, registered on the rising CLK edge |
| GTRIM4 to GTRIM0 | input, static | gain trim, 16 nominal, +0.25 % of gain a step |
| OTRIM5 | input, static | offset trim sign, 0 sinks the trim current from SUMP and raises Vod |
| OTRIM4 to OTRIM0 | input, static | offset trim magnitude, 0.5 LSB a step |
| OUTP, OUTN | output | 0.9 V +- 0.3 V each, loaded by 2 pF in the testbenches |

The subcircuits and their ports are listed in the table below. Leaf cells are xschem schematics
in `xschem/`, typed by the scripts in `xschem/gen/` (see its README). The levels above are SPICE
in `spice/`. The array netlist is written by `spice/gen_array.py`, and the logic netlist by Yosys
and `tools/logic_spice.py` into `build/logic/`.

| cell | ports |
|---|---|
| komtrim_opamp | VDD VSS INP INN OUT IB |
| komtrim_v2i | VDD VSS VREF OPOUT FB GTRIM4..0 IREF |
| komtrim_vcmref | VDD VSS FB OUT VCM |
| komtrim_bias | VDD VSS IREF VBN VCN IB_TIA IB_OPV IB_OPC |
| komtrim_csc | VSS VBN VCN SWP SWN SUMP SUMN, parameter units |
| komtrim_swdrv | VDD VSS CLK RST_N D SWP SWN |
| komtrim_otrim | VDD VSS VBN VCN OTRIM5..0 SUMP SUMN |
| komtrim_tia | VDD VSS SUMP SUMN OUTP OUTN FBP FBN VCM IB_TIA |
| komtrim_logic | VDD VSS CLK RST_N D7..0 T14..0 B3..0 |
| komtrim_array | VDD VSS VBN VCN CLK RST_N T14..0 B3..0 SUMP SUMN |
| komtrim_analog | VDD VSS VREF CLK RST_N T14..0 B3..0 GTRIM4..0 OTRIM5..0 OUTP OUTN |
| komtrim | VDD VSS VREF CLK RST_N D7..0 GTRIM4..0 OTRIM5..0 OUTP OUTN |

The bias block hands out currents rather than PMOS gate voltages: each consumer sinks its IB
through its own diode. The VREF pin of v2i and the VDD pin of vcmref are not used inside.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, to judge it. It runs the
benches in `benches/` at the corners, trims and mismatch samples of `signoff/komtrim.limits.toml`
and holds each figure to its limit. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list
`signoff/pending`, so the design is not signed off yet.

## Use

Two commands set up a fresh machine and run everything (the kit in `$PDK_ROOT`, ngspice, xschem,
Yosys and signoff must be on the machine):

| command | does |
|---|---|
| `make demo` | installs the Python packages, builds the netlists, runs the 256-code transfer and the full-scale step at typical with ngspice, prints the figures against their limits and writes `build/demo/transfer.png` and `build/demo/step.png` |
| `make test` | installs the Python packages, builds everything, runs the Python tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` calls `make test`.

## Benches

| bench | deck | circuit | figures |
|---|---|---|---|
| dcsweep | `benches/dcsweep.sp` | komtrim_analog, CLK low, the code stepped every 3 us and solved warm (see doc/notes/dc_sweep_cold_start.md) | span_v, dnl_max_lsb, inl_max_lsb, vocm_min_v, vocm_max_v, offset_lsb |
| step | `benches/step.sp` | komtrim, 4 MHz, 0 to 255 and back | settle_ns, sum_dip_mv, early_mv |
| loop | `benches/loop.sp` | komtrim_analog, codes 0, 128, 255, Tian's double injection | pm_dm_deg, pm_cm_deg, ugf_dm_mhz, ugf_cm_mhz, ugf_ratio |
| vi_loop | `benches/vi_loop.sp` | v2i, vcmref, both op-amps, bias | pm_deg (each loop), iref_ua, vcm_v |
| startup | `benches/startup.sp` | komtrim_analog, VDD ramp, CLK held high, RST_N low until after the ramp | startup_us, reset_vod_v |
| idd | `benches/idd.sp` | komtrim, code 255, clock running | idd_ma |
| trim | `komtrim/trimbench.py` | operating points of komtrim_analog | offset_untrimmed_lsb, offset_lsb, gain_error_pct, gtrim, otrim |
| highstart | `benches/highstart.sp` | komtrim_analog started from both outputs at VDD | highstart_us |
| highop | `benches/highop.sp` | operating point of komtrim_analog at code 128 from both outputs nodeset to 1.4 V | highop_voc_v |
| core_loop | `benches/core_loop.sp` | komtrim_tia alone, array and offset trim as its summing-node load | pm_dm_deg, pm_cm_deg |

Waveform figures are computed by `komtrim/post.py` and `komtrim/measure.py`, which have their
own tests in `tests/`. The tia brings the feedback side of its loop (Rf, Cf and the tap string) out
on FBP and FBN, and komtrim_analog joins them to OUTP and OUTN through 0 V sources. The loop
benches (`benches/loopgain.inc`) inject and probe there, so they run the same on the schematic and
on the extracted core. core_loop runs the tia alone with its real loads (2 pF per output, the
array and offset trim on the summing nodes) for `signoff/komtrim_tia.toml`.

The project's own rows in `signoff/komtrim.toml` are latch_hold (early_mv at most 0.5 LSB at
every corner), sum_excursion (summing-node excursion at most 100 mV), gain_error_rlow (trimmed
gain at slow transistors with low resistors), highstart (recovery from both outputs at VDD within
10 us), power_up_code (Vod below -0.55 V after power-up with CLK high and RST_N low), highop (the
operating point solved from both outputs at 1.4 V has Voc within 0.9 V +- 25 mV) and
vocm_mismatch_low and vocm_mismatch_high (Voc over the 8 mismatch samples at tt).

## Layout

The core komtrim_tia (the OTA with its triode common-mode feedback, its integrator, Rf, Cf and the
tap string) is drawn by one Magic script, `layout/komtrim_tia.tcl`, from the kit's device
generators. `make all` runs it into `build/layout/komtrim_tia.gds`, and
`doc/komtrim_tia_layout.png` (written by `tools/layout_png.py`) shows it. The input pair is a
common centroid with dummies, the triode sense and reference strings share one mirrored row, and
Rf, RS1 and the tap string are one interdigitated row of identical res_high_po_1p41 units.
`signoff/komtrim_tia.toml` judges its DRC, LVS and extraction and the loops of the core alone,
and `signoff/komtrim.toml` simulates every bench of the whole DAC with the extracted core in place
of the schematic. doc/notes/tia_layout.md gives its placement and sign-off figures.

## Documents

- `doc/design_review.rst`: the findings of the design review, with their fixes and the runs that cover them.
- `doc/notes/`: design failures met on the way, each with its cause and fix.
