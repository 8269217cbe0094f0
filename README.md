# Komtrim

Komtrim is a trimmed 8-bit current-steering setpoint DAC hard macro on SKY130 (sky130A). It
gives a 1.2 Vpp differential full scale about a 0.9 V output common mode and sets the
dynamic-voltage-scaling reference of a multiphase buck controller. A code written on D[7:0] is
registered on the rising CLK edge, decoded while CLK is high and applied by the switch-driver
latches at the falling edge. One LSB is 4.6875 mV differential, and Vod = (code - 127.5) x LSB.

The full-scale current and the feedback resistors are built from one res_high_po unit, so the
gain is a resistor ratio and tracks over process and temperature with typical, slow and fast
transistors. With fast NMOS and slow PMOS at 125 C the core's open-loop gain falls, and the gain
trimmed at 27 C is seen failing the specification's +-1 % there. The output common mode is held
by triode-region nfet_03v3_nvt devices ratioed against reference devices, whose gate an
integrator moves until the midpoint of the output tap string equals VCM. A diode and
cross-coupled load on the first-stage outputs is low in common mode only, so the integral path
crosses under the triode path below the first stage's common-mode pole and the common-mode loop
keeps its phase far from -180 deg at every gain above 0 dB. Gain (GTRIM,
5 bits, 0.25 % steps) and offset (OTRIM, sign and 5 bits, 0.5 LSB steps) are static trim pins,
set by the production trim procedure in `komtrim/trim.py`.

## Block diagram

```
 VREF --> [opamp + v2i: PMOS pass device, trimmed string, GTRIM tap tree] --I_REF 8 uA--> [bias] --VBN, VCN, IB_*-->
 VREF --> [opamp + vcmref: 3-unit string, tap at 2 units] --VCM 0.9 V--> [tia: CMFB integrator and high-state detector]
 D[7:0], CLK, RST_N --> [logic: code register, 4:15 thermometer decoder] --T[14:0], B[3:0]--> [19 swdrv latches]
 [swdrv] --> [array: 15 x 16, 8, 4, 2, 1 unit cells] and [otrim] sink from SUMP, SUMN
 SUMP, SUMN --> [tia: two-stage Miller OTA, lvt PMOS pair, Rf = 1 unit, triode CMFB with integrator, cm load on X1, X2] --> OUTP, OUTN
```

## Results

The figures below come from the clean-clone `.ci/run` at commit c5cc99e (62.5 minutes on 8
cores, rc 0, with an empty HOME; 174 Python tests passed): one whole `signoff run
signoff/komtrim.toml`, with the tia drawn and extracted (Magic, C only) and every other leaf cell
as its schematic with estimated wire loads, which ended SIGNOFF PASS with 40 of 40 spec items passed and
its three planted faults caught; one whole `signoff run signoff/komtrim_tia.toml` for the core's
own rows, which ended SIGNOFF PASS; and `signoff run signoff/komtrim_array.toml`, which ended
SIGNOFF OPEN on its pending row array_inl, since the array block is not drawn yet. The tt column
is the worst at the typical corner (27 C, 1.8 V) over the trims, samples, ramps or supply and
temperature points that the row runs there. The worst column is the worst over every corner of
the row, with where it fell. `make results-tables` writes this table and the datasheet's from a
run's reports (`tools/results_table.py`).

| row | about | limit | tt | worst, where | view | status |
|---|---|---|---|---|---|---|
| function_tt | Untrimmed span, code 0 to 255, typical | 1.1714 to 1.2192 V | 1.18895 V | 1.18895 V (tt) | transistors, extracted core | met |
| function_span | Untrimmed span within the gain trim's reach | 1.1594 to 1.2312 V | 1.18895 V | 1.186 V (ss_hot_rlow) | transistors, extracted core | met |
| dnl | abs DNL, every code | at most 0.5 LSB | 2.96e-04 LSB | 8.14e-04 LSB (ss_hot_rlow) | transistors, extracted core | met |
| inl | abs INL, every code | at most 1 LSB | 0.00681309 LSB | 0.01726 LSB (ss_hot_rlow) | transistors, extracted core | met |
| dnl_mismatch | abs DNL over the mismatch run | at most 0.5 LSB | 0.10357 LSB | 0.10357 LSB (tt sample 3) | transistors, extracted core | met |
| inl_mismatch | abs INL over the mismatch run | at most 1 LSB | 0.184044 LSB | 0.184044 LSB (tt sample 1) | transistors, extracted core | met |
| vocm_low | Lowest output common mode over all codes and trim extremes | at least 0.875 V | 0.901164 V | 0.89836 V (ss_cold gtrim=31 otrim=-31) | transistors, extracted core | met |
| vocm_high | Highest output common mode over all codes and trim extremes | at most 0.925 V | 0.901361 V | 0.902255 V (ff_cold gtrim=0 otrim=0) | transistors, extracted core | met |
| settle | Full-scale step settling to 0.5 LSB, 2 pF per output | at most 250 ns | 150.522 ns | 202.017 ns (ss_hot) | transistors, extracted core | met |
| settle_fast | Full-scale step settling, typical | at most 120 ns | 150.522 ns | 150.522 ns (tt) | transistors, extracted core | missed (stretch) |
| pm_dm | Differential loop phase margin, codes 0, 128, 255, trim extremes | at least 55 deg | 71.104 deg | 62.9071 deg (ff_cold gtrim=31 otrim=0) | transistors, extracted core | met |
| pm_cm | Common-mode loop phase margin, codes 0, 128, 255, trim extremes | at least 55 deg | 74.7137 deg | 71.1021 deg (ss_hot_rlow gtrim=31 otrim=31) | transistors, extracted core | met |
| pm_dm_fast_hot | Differential loop phase margin, fast transistors, res and cap low, 125 C, both supply ends, codes 0, 128, 255, trim extremes | at least 55 deg |  | 71.9863 deg (ff_cold gtrim=16 otrim=0 temp=125 vdd=1.98) | transistors, extracted core | met |
| pm_cm_fast_hot | Common-mode loop phase margin, fast transistors, res and cap low, 125 C, both supply ends, codes 0, 128, 255, trim extremes | at least 55 deg |  | 66.2486 deg (ff_cold gtrim=31 otrim=-31 temp=125 vdd=1.98) | transistors, extracted core | met |
| ugf_ratio | Common-mode over differential loop unity-gain frequency | at least 1 | 0.0330144 | 0.0296675 (ff_cold) | transistors, extracted core | missed (stretch) |
| pm_v2i | Phase margin of each reference op-amp loop | at least 55 deg | 76.8407 deg | 69.4323 deg (ss_cold) | transistors, extracted core | met |
| startup | Start-up of the analog part after VDD reaches 90 %, 1 us and 1 ms ramps | at most 10 us | 4.07623 us | 5.4082 us (ss_hot ramp_us=1) | transistors, extracted core | met |
| offset_trimmed | Mid-code offset after trim over the mismatch run | -0.5 to 0.5 LSB | 0.227524 LSB | 0.227524 LSB (tt sample 6) | transistors, extracted core | met |
| offset_untrimmed | Mid-code offset before trim over the mismatch run | reported | 1.96519 LSB | 1.96519 LSB (tt sample 4) | transistors, extracted core | measured (stretch) |
| gain_error | Gain error after trim at 27 C and 1.8 V, across supply and temperature | -1 to 1 % | -0.306121 % | -0.689803 % (ff_cold temp=125 vdd=1.62) | transistors, extracted core | met |
| idd | Supply current at full-scale code | at most 1.5 mA | 0.863174 mA | 0.863174 mA (tt) | transistors, extracted core | met |
| model_agreement | Verilog-A model against transistors, static output at 17 codes | at most 0.25 LSB | 0.008256 LSB | 0.00964267 LSB (ss_hot) | model and transistors | met |
| logic_bench | Self-checking logic bench, failed checks | at most 0 | 0 | 0 (tt) | RTL and cell netlist | met |
| logic_reset | Unknown outputs after reset | at most 0 | 0 | 0 (tt) | RTL and cell netlist | met |
| flow_setup | Worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 47.3075 ns | 47.3075 ns (tt) | OpenROAD flow | met |
| flow_hold | Worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.2053 ns | 0.2053 ns (tt) | OpenROAD flow | met |
| flow_route | Violations after detailed routing | at most 0 | 0 | 0 (tt) | OpenROAD flow | met |
| latch_hold | Largest move of a settled Vod between the CLK edge that registers a code and the edge that applies it | at most 2.34375 mV | 0.00644752 mV | 0.00678192 mV (ss_hot) | transistors, extracted core | met |
| sum_excursion | Summing-node excursion during a full-scale step | at most 100 mV | 76.0213 mV | 88.4342 mV (ss_hot_rlow) | transistors, extracted core | met |
| vocm_mismatch_low | Lowest output common mode over the 256-code sweep, each mismatch sample | at least 0.875 V | 0.898411 V | 0.898411 V (tt sample 3) | transistors, extracted core | met |
| vocm_mismatch_high | Highest output common mode over the 256-code sweep, each mismatch sample | at most 0.925 V | 0.904214 V | 0.904214 V (tt sample 6) | transistors, extracted core | met |
| gain_error_rlow | Gain error after trim at 27 C and 1.8 V, slow transistors with low resistors, across supply and temperature | -1 to 1 % |  | -0.290418 % (ss_hot_rlow temp=125 vdd=1.62) | transistors, extracted core | met |
| highstart | Recovery of the analog part from both outputs at VDD, code 128 | at most 10 us | 1.24507 us | 1.4917 us (ss_hot) | transistors, extracted core | met |
| power_up_code | Vod after power-up with CLK held high and RST_N low during the ramp | at most -0.55 V | -0.594477 V | -0.593001 V (ss_hot_rlow ramp_us=1) | transistors, extracted core | met |
| highop | Output common mode of the operating point of the analog part at code 128, solved from both outputs nodeset to 1.4 V | 0.875 to 0.925 V | 0.901249 V | 0.902136 V (ff_cold) | transistors, extracted core | met |
| model_agreement_bits | Verilog-A model against transistors, static output at the codes of single bits (1, 2, 4, ..., 64) | at most 0.25 LSB | 0.0302507 LSB | 0.0302507 LSB (tt) | model and transistors | met |
| model_span | Span of the Verilog-A model with the parameters that the block runs at the corner give | 1.1594 to 1.2312 V | 1.18896 V | 1.18603 V (ss_hot_rlow) | model, from block runs | met |
| output_noise | Differential output noise at code 128, 10 Hz to 1 GHz, from .noise at the static operating point with CLK low | at most 0.1 LSB | 0.0635564 LSB | 0.0694415 LSB (ss_hot) | transistors, extracted core, .noise estimate | met |
| cm_phase_floor | Least distance of the common-mode return ratio's phase from +-180 deg wherever its gain is above 0 dB, codes 0, 128, 255, trim extremes | at least 30 deg | 60.7544 deg | 55.8099 deg (ff_cold gtrim=0 otrim=0) | transistors, extracted core | met |
| lowsupply_vocm_low | Lowest output common mode at VDD 1.42 and 1.62 V, codes 0, 128, 255, started from rest | at least 0.875 V | 0.898089 V | 0.895329 V (ss_cold) | transistors, extracted core | met |
| lowsupply_vocm_high | Highest output common mode at VDD 1.42 and 1.62 V, codes 0, 128, 255, started from rest | at most 0.925 V | 0.900002 V | 0.900792 V (ss_hot) | transistors, extracted core | met |
| lowsupply_vod_shift | Largest change of Vod between VDD 1.62 and 1.42 V, codes 0, 128, 255 | at most 1 LSB | 0.219471 LSB | 0.647726 LSB (ss_cold) | transistors, extracted core | met |
| carry_glitch | Major-carry glitch, code 127 to 128 and back, less the plain one-LSB step | at most 2.34375 mV | 0.299991 mV | 0.428121 mV (ff_cold) | transistors, extracted core | met |
| core_pm_dm | Phase margin of the differential loop of the core alone, extracted | at least 55 deg | 72.3171 deg | 71.018 deg (ff_cold) | extracted core alone | met |
| core_pm_cm | Phase margin of the common-mode loop of the core alone, extracted | at least 55 deg | 74.5752 deg | 72.6794 deg (ss_cold) | extracted core alone | met |

The drawn core has no DRC error in the kit's KLayout deck or Magic's rules, and its LVS matches
(64 devices, 10 ports, 59,991 um2, 3,306 fF of extracted wiring). The four planted faults (the
vcmref tap, the reference gate of the layout, the binary bits reversed and the array's unit source
one micron short) were each caught in that run. The margins that are thinnest are pm_dm at
ff_cold (62.9 deg), pm_cm at the fast transistors and 125 C of the row pm_cm_fast_hot (66.2 deg),
sum_excursion at ss_hot_rlow (11.6 mV) and gain_error at ff_cold, 125 C, 1.62 V (-0.69 %). Over
the range around the corners, swept once outside CI, sum_excursion comes to 97.2 mV hot with low
resistors and low capacitors, a point that no corner holds (doc/notes/crossings.md). The
common-mode unity gain is 1.9 MHz at ss_hot, so ugf_ratio (a stretch row) stays missed
(doc/notes/tia_cm_loop.md). The loop and noise benches reach their operating point through a
pseudo-transient first (doc/notes/loop_bench_time.md), which signoff notes. `signoff/pending`,
which CI prints, lists the array configuration's row and the blocks not drawn yet.
doc/datasheet.md is the reference manual.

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
in `xschem/` (see its README). Six are their own sources, edited in xschem, and v2i and otrim
are typed by `xschem/gen/regular.py`. The levels above are SPICE in `spice/`. The array netlist is written by `spice/gen_array.py`, and the logic netlist by Yosys
and `tools/logic_spice.py` into `build/logic/`.

| cell | ports |
|---|---|
| komtrim_opamp | VDD VSS INP INN OUT IB, parameter scale |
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
Yosys, Magic, Netgen, KLayout, OpenVAF, Icarus Verilog, OpenROAD with its flow in `$FLOW_HOME` and
signoff must be on the machine). The other commands make the records that are too long for CI:

| command | does |
|---|---|
| `make demo` | installs the Python packages, builds the netlists, runs the 256-code transfer and the full-scale step at typical side by side (two single-threaded ngspice runs, each in its own folder under `build/demo`), prints the figures against their limits and writes `build/demo/transfer.png` and `build/demo/step.png`. It simulates the schematic core (`build/xschem/komtrim_tia.spice`) with every other leaf as its schematic, whereas CI signs off the extracted core, and its table names that view |
| `make test` | installs the Python packages, builds everything, runs the Python tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make model-sweeps` | fits the model at tt (`signoff sim` of model_fit), then runs the trim procedure on it for 1,000 drawn parts and its 256-code transfer for 1,000 mismatch samples, and writes `doc/model_trim.md` and `doc/model_linearity.md` |
| `make trim-record RUN=... RUN_NAME=...` | writes `doc/trim_transistors.md`, the trim bench's 16 mismatch samples at tt from a sign-off run's folder |
| `make datasheet-plots` | writes `doc/datasheet_*.png` (transfer with DNL and INL, full-scale step, loop gains, output noise) from the tt runs of dcsweep, step, loop and noise in `DATASHEET_RUNS` (default `build/signoff/komtrim/spec`) |

`.ci/run` calls `make test`.

## Benches

| bench | deck | circuit | figures |
|---|---|---|---|
| dcsweep | `benches/dcsweep.sp` | komtrim_analog, CLK low, the code stepped every 3 us and solved warm (see doc/notes/dc_sweep_cold_start.md) | span_v, dnl_max_lsb, inl_max_lsb, vocm_min_v, vocm_max_v, offset_lsb |
| step | `benches/step.sp` | komtrim, 4 MHz, 0 to 255 and back | settle_ns, sum_dip_mv, early_mv, glitch_mv |
| carry | `benches/carry.sp` | komtrim, 4 MHz, from the operating point at code 126 through 127, 128, 129, 128 and 127 | carry_glitch_mv, carry_glitch_mvns |
| loop | `benches/loop.sp` | komtrim_analog, codes 0, 128, 255, Tian's double injection | pm_dm_deg, pm_cm_deg, ugf_dm_mhz, ugf_cm_mhz, ugf_ratio, cm_phase_floor_deg |
| vi_loop | `benches/vi_loop.sp` | v2i, vcmref, both op-amps, bias | pm_deg (each loop), iref_ua, vcm_v |
| startup | `benches/startup.sp` | komtrim_analog, VDD ramp, CLK held high, RST_N low until after the ramp | startup_us, reset_vod_v |
| idd | `benches/idd.sp` | komtrim, code 255, clock running | idd_ma |
| trim | `komtrim/trimbench.py` | settled outputs of komtrim_analog at codes 0, 128 and 255, one warm staircase transient a trim setting | offset_untrimmed_lsb, offset_lsb, gain_error_pct, gtrim, otrim |
| highstart | `benches/highstart.sp` | komtrim_analog started from both outputs at VDD | highstart_us |
| highop | `benches/highop.sp` | operating point of komtrim_analog at code 128 from both outputs nodeset to 1.4 V | highop_voc_v |
| core_loop | `benches/core_loop.sp` | komtrim_tia alone, array and offset trim as its summing-node load | pm_dm_deg, pm_cm_deg |
| logic | `komtrim/logicbench.py` | komtrim_logic as RTL and as its cell netlist in Icarus, with a model of the 19 latches and the ideal transfer (see Logic) | failures, unknowns |
| flow | `flow/run.sh` | komtrim_logic through the stock OpenROAD flow, slow and fast corners, 5 % derate | setup_slack_ns, hold_slack_ns, route_violations |
| model | `komtrim/modelbench.py` | block runs fit the Verilog-A model, then the model and komtrim in transistors are clocked at 4 MHz through codes 0, 17, ..., 255 and 128, each held for two clocks | model_err_lsb, the fitted parameters, model_span_v |
| model_fit | `komtrim/modelbench.py --fit` | the block runs and the fit alone, and the model's static figures | model_span_v, model_offset_lsb, model_gain_error_pct, the fitted parameters |
| noise | `benches/noise.sp` | komtrim_analog at code 128, CLK low, `.noise` of V(OUTP, OUTN) from 10 Hz to 1 GHz | noise_10k_nv, noise_uv, noise_lsb, noise_resistors_uv |
| lowsupply | `benches/lowsupply.sp` | komtrim_analog, CLK low, started from rest at VDD 1.42 V and at 1.62 V, codes 128, 0 and 255 held in turn (see doc/notes/lowsupply_bench.md) | lowsupply_vocm_min_v, lowsupply_vocm_max_v, lowsupply_vod_shift_lsb |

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
vocm_mismatch_low and vocm_mismatch_high (Voc over the 8 mismatch samples at tt), output_noise
(differential output noise from 10 Hz to 1 GHz at most 0.1 LSB rms at every corner), model_span
(the span of the model fitted at each corner, within the limits of function_span) and
lowsupply_vocm_low, lowsupply_vocm_high and lowsupply_vod_shift (started from rest at VDD 1.42 and
1.62 V, Voc within 0.9 V +- 25 mV and Vod at 1.42 V within 1 LSB of its value at 1.62 V, at every
corner). The row cm_phase_floor holds the least distance of the common-mode return ratio's phase
from +-180 deg, modulo 360, wherever its gain is above 0 dB, to 30 deg at every corner, code and
trim extreme of the loop bench (doc/notes/tia_cm_pole_pair.md). The row carry_glitch holds the
one-LSB step at the major carry (127 to 128 and back), less the plain one-LSB step in the same
direction, to 0.5 LSB at every corner (doc/notes/carry_glitch.md).

glitch_mv is the largest move of Vod against the direction of a full-scale step after the
applying CLK edge, the worse of the two steps (doc/notes/step_glitch.md). The noise figures come
from a `.noise` analysis at the static operating point with the latches transparent. ngspice has
no periodic noise analysis and its devices make no noise in a transient, so they estimate the noise
of the clocked DAC (doc/notes/noise_bench.md).

## Model

`model/komtrim.va` is a Verilog-A model of the whole macro with komtrim's pins, compiled by
OpenVAF into `build/model/komtrim.osdi` by `make model`. The register and the switch-driver latches
are nodes that follow their inputs through conductances that CLK opens, and the analog part is
the weighted unit currents, the reference and both trims, a cubic transresistance and a
first-order settling with a slew limit. Its parameters come from block runs that the model and
model_fit benches make at the run's corner (`komtrim/model.py`, `benches/model/`), never from a
committed table. doc/datasheet.md lists the equations and the fitted values.

## Logic

`make logic-bench` runs the self-checking bench and the reset test of `tb/` in Icarus, on the RTL
and on the netlist of `make logic`, with a behavioural model of the 19 latches and the ideal Vod.
`make flow` takes the RTL through the stock OpenROAD flow (`flow/`) into `build/flow`, timed at
ss, 100 C, 1.60 V and ff, -40 C, 1.95 V with a 5 % derate. At f23ff70,
`signoff sim` gave 0 failures in 117,368 checks on each view, 0 unknowns, 47.31 ns of setup
slack (slow), 0.205 ns of hold slack (fast) and no route violation, in 51 s for the flow.
doc/notes/logic_bench_and_flow.md gives the traps that were met.

## Layout

The core komtrim_tia (the OTA with its triode common-mode feedback, its integrator, Rf, Cf and the
tap string) is drawn by one Magic script, `layout/komtrim_tia.tcl`, from the kit's device
generators. `make all` runs it into `build/layout/komtrim_tia.gds`, and
`doc/komtrim_tia_layout.png` (written by `tools/layout_png.py`) shows it. The input pair is a
common centroid with dummies, the triode sense and reference strings share one mirrored row, and
Rf, RS1 and the tap string are one interdigitated row of identical res_high_po_1p41 units. The
integrator capacitor comes first in its row, so that the integrator output VR meets no output
net (doc/notes/tia_cm_pole_pair.md). SUMP and SUMN are the outermost pins of the right edge,
between two VSS spines, where the current-steering array will abut, and every other port is on
the left edge.
`signoff/komtrim_tia.toml` judges its DRC, LVS and extraction and the loops of the core alone,
and `signoff/komtrim.toml` simulates every bench of the whole DAC with the extracted core in place
of the schematic. doc/notes/tia_layout.md gives its placement and sign-off figures.

## Documents

- `doc/datasheet.md`: the reference manual of the macro, with its electrical table.
- `doc/trim_transistors.md`, `doc/model_trim.md`, `doc/model_linearity.md`: the trim over mismatch on transistors, and the sweeps on the model.
- `doc/design_review.rst`: the findings of the design review, with their fixes and the runs that cover them.
- `doc/datasheet_*.png`: the datasheet's plots, written by `tools/datasheet_plots.py` from a typical-corner run.
- `doc/notes/`: design failures met on the way, each with its cause and fix.
