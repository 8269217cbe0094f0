# Komtrim datasheet

Komtrim is a trimmed 8-bit current-steering setpoint DAC hard macro on SKY130 (sky130A). It sets
the dynamic-voltage-scaling reference of a multiphase buck controller with a 1.2 V differential
full scale about a 0.9 V common mode, and settles within 250 ns of the clock edge that applies a
code. One LSB is 4.6875 mV differential, and the ideal transfer is Vod = (code - 127.5) x LSB.

The 0.6 V reference is forced across a res_high_po string by a two-stage op-amp and a PMOS pass
device, whose matched copy gives the reference current I_REF. A cascode NMOS bias bank mirrors it
into a segmented array of NMOS unit sinks (four thermometer MSBs of 16 units each, four binary
LSBs of 8, 4, 2 and 1 units). The array sinks from the summing nodes of a fully differential
two-stage Miller OTA with a PMOS input pair and res_high_po feedback resistors Rf, which turns the
steered current into Vod. The output common mode is held at 1.5 x VREF by triode-region
transistors ratioed against a reference device. Because the full-scale current and Rf share one
resistor type, the gain is a resistor ratio and tracks over process and temperature with typical,
slow and fast transistors. With fast NMOS and slow PMOS at 125 C the core's open-loop gain falls,
and the gain trimmed at 27 C is seen failing the specification's +-1 % there. Gain and
offset trims are static pins, set once by the production trim procedure.

## Block diagram

```
 VREF --> [opamp + v2i: PMOS pass device, trimmed string, GTRIM tap tree] --I_REF--> [bias] --VBN, VCN, IB_*-->
 VREF --> [opamp + vcmref: 3-unit string, tap at 2 units] --VCM 0.9 V--> [tia: triode CMFB reference]
 D[7:0], CLK, RST_N --> [logic: code register, 4:15 thermometer decoder] --T[14:0], B[3:0]--> [19 switch-driver latches]
 [latches] --> [array: 15 x 16, 8, 4, 2, 1 unit cells] and [offset trim] sink from SUMP, SUMN
 SUMP, SUMN --> [tia: two-stage Miller OTA, Rf, Cf, triode CMFB with integrator, cm load on X1, X2] --> OUTP, OUTN
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 0.6 V reference, drives gates only |
| CLK | input | code clock |
| RST_N | input | asynchronous, active low, clears the code register and forces every switch-driver latch to the code-0 side |
| D7 to D0 | input | code, registered on the rising CLK edge |
| GTRIM4 to GTRIM0 | input, static | gain trim, 16 nominal, +0.25 % of gain a step |
| OTRIM5 | input, static | offset trim sign, 0 sinks the trim current from SUMP and raises Vod |
| OTRIM4 to OTRIM0 | input, static | offset trim magnitude, 0.5 LSB a step |
| OUTP, OUTN | output | 0.9 V +- 0.3 V each at nominal trims |

A code on D is registered at the rising CLK edge, decoded while CLK is high and applied by the
switch-driver latches at the falling edge, half a clock later. The latches are transparent while
CLK is low. After power-up with RST_N low the output is the code-0 value (Vod = -0.598 V),
whatever CLK does.

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| VREF | 0.6 V, source resistance up to 10 kohm |
| load | 2 pF from each output to VSS |
| CLK | 4 MHz in the testbenches, logic timed at 10 MHz |
| code, clock and trim drive | 200 ps edges through 1 kohm |
| trim | at 27 C and 1.8 V |

## Electrical characteristics

Every figure of the table comes from the clean-clone CI run at c5cc99e (62.5 minutes on 8 cores,
with an empty HOME): one whole `signoff run signoff/komtrim.toml`, with every analog leaf cell as
transistors, the core (tia) drawn and extracted (Magic, capacitance only), the other leaves as
schematics with estimated wire loads and the logic as kit cells, and one whole `signoff run
signoff/komtrim_tia.toml` for the core alone. The tt column is the worst at the typical corner
(27 C, 1.8 V) over what the row runs there. The worst column is the worst over the five corners
(tt; ss_hot and ss_hot_rlow at 125 C, 1.62 V; ss_cold at -40 C, 1.62 V; ff_cold at -40 C,
1.98 V), the trim combinations (GTRIM 0, 16, 31 with OTRIM -31, 0, 31), the mismatch samples and
the supply and temperature points of the row, with where it fell. Rows without corners (logic
and flow) are listed at tt. The status is signoff's. `tools/results_table.py` (`make
results-tables`) writes the table from the run's reports.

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

In that run every binding row was met and the stretch rows settle_fast and ugf_ratio were
missed. The range around the corners (ss, tt and ff with the passives of their corners, -40, 27
and 125 C, 1.62 and 1.98 V) was swept once outside CI for the loop and step figures; every point
met its row, and the thinnest margin there is sum_excursion, 97.2 mV hot with low resistors and
low capacitors (doc/notes/crossings.md). signoff/pending lists the array configuration's row and
the blocks not drawn yet.

## Transfer

![Transfer and linearity at tt](datasheet_transfer.png)

The transfer at tt with nominal trims comes from the dcsweep bench: komtrim_analog with CLK low,
so that the latches are transparent, and the code stepped every 3 us and read once settled. DNL
and INL are taken against the end-point line through codes 0 and 255.

## Full-scale step and glitch

![Full-scale steps at tt](datasheet_step.png)

The step bench clocks komtrim at 4 MHz from code 0 to 255 and back. Settling is timed from the
CLK falling edge that applies the code to the last exit from +-0.5 LSB of the final value.

A full-scale code change first moves Vod against the step. The step current is drawn through Cf
and the summing nodes dip before the loop answers. The glitch_mv figure of the step bench is the
largest move of Vod against the step after the applying edge, until Vod has passed its start
value by 10 % of the step, the worse of the two steps (doc/notes/step_glitch.md). In the run
above it is 72.6 mV (15.5 LSB) at tt (the run at e2dae4a gave 72.9 mV, about 2.4 ns after the
edge, with Vod back at its start value about 4.4 ns after the edge; those times were not read
again). The solver takes steps of up to 1 ns there, so the true peak
can be a few millivolts higher.

## Loop gains

![Loop gains at tt](datasheet_loop.png)

Both loops are broken where the tia brings its feedback side (Rf, Cf and the output tap string)
out to the pins FBP and FBN, and the loop gain is found by double injection of a voltage and a
current there, differentially and in common mode, at codes 0, 128 and 255. The common-mode loop
holds the integrator that trims the CMFB reference gate. A diode and cross-coupled load on the
first-stage outputs keeps their common-mode pole above the integral path's crossing, so the
common-mode gain falls at about 20 dB a decade from a few kilohertz to its crossover, with no
peak. The phase margins are read at the unity-gain crossings, and the bench also prints the least
distance of the common-mode phase from +-180 deg wherever its gain is above 0 dB
(cm_phase_floor_deg, row cm_phase_floor).

## Output noise

![Output noise density at tt](datasheet_noise.png)

The output noise comes from an ngspice `.noise` analysis of V(OUTP, OUTN) at code 128 with
nominal trims, CLK low and 2 pF per output, at the static operating point. ngspice has no periodic
noise analysis and its devices make no noise in a transient, so the figure is an estimate of the
clocked DAC's noise, not a simulation of it. In the run above, at tt, the density is
57.4 nV/rtHz at 10 kHz and the noise is 298 uV rms (0.064 LSB) from 10 Hz to 1 GHz. Over the
corners it lies between 0.056 LSB rms (ss_cold) and 0.069 LSB rms (ss_hot). The resistors give
about half of it, mostly the Miller nulling resistors and the input-pair degeneration of the tia
(doc/notes/noise_bench.md).

## Trim procedure

The procedure is product code (`komtrim/trim.py`). It talks to the part through two calls, write
the trim pins and read Vod at a code, so a tester, the transistor benches and the model serve it
the same way. With both trims at nominal (GTRIM 16, OTRIM 0) it reads Vod at codes 0, 128 and 255
and writes the gain trim that cancels the gain error. It reads the three codes again, and writes
the offset trim that cancels the mid-code offset, with a step of half an LSB of the gain that
this reading shows. A reading that is not finite, beyond the outputs' reach or not monotonic in
code, and an error beyond either trim's range, stop the procedure.

| quantity | definition |
|---|---|
| mid-code offset | (Vod(128) - 2.34375 mV) / 4.6875 mV, in LSB |
| gain error | (Vod(255) - Vod(0) - 1.19531 V) / 1.19531 V, in % |
| gain trim range | -4.0 % to +3.75 % (GTRIM 0 to 31) |
| offset trim range | +-15.5 LSB |

On transistors, the trim bench trims komtrim_analog at 27 C and 1.8 V in each of the typical, slow
and fast process corners and then reads it at the supply and temperature extremes. Over the 16
fixed-seed mismatch samples at tt the trimmed offset lies between -0.187 and +0.228 LSB and the
trimmed gain error between -0.109 and +0.090 % (doc/trim_transistors.md gives each sample). On the
Verilog-A model, 1,000 parts with gain errors drawn within +-3.5 % and offsets within +-14 LSB all
trim within the specification's limits (doc/model_trim.md, `make model-sweeps` at ee4852c, with the
model fitted to the core before its common-mode loop was redesigned; the sweep has not been run
again since).

## Behavioural model

`model/komtrim.va` is a Verilog-A model of the whole macro with the pins of komtrim, compiled by
OpenVAF for ngspice. Its code register and switch-driver latches are nodes that follow their
inputs through a conductance that CLK opens and closes, reset pulls them to the code-0 side, and
the analog part is written as its equations:

| quantity | equation |
|---|---|
| units steered to SUMP | n_P = sum of wt_i over the thermometer lines that are high, plus wb3 B3 + wb2 B2 + wb1 B1 + wb0 B0 |
| units steered to SUMN | n_N = sum of every weight - n_P |
| reference scaling | g = (1 + gain_step (GTRIM - 16)) VREF / 0.6 V |
| summing-node currents | I_P = iunit g (n_P + otrim_step OTRIM when OTRIM5 is low), I_N likewise with OTRIM5 high |
| static output | V_target = vos + r1 dI + r2 dI^2 + r3 dI^3, dI = I_P - I_N |
| settling | dVod/dt = slew_rate tanh((V_target - Vod) / (slew_rate tau)) |
| outputs | V(OUTP, OUTN) = 1.5 VREF + voc_error +- Vod / 2 |

The parameters are fitted at each corner by the model bench from block simulations of the same
run: the reference, bias bank and one array cell of each size sinking into a source at the
summing-node voltage (iunit, the binary weights, gain_step, otrim_step), and the tia with its
references and ideal sinks in place of the array (r1 to r3 and vos from nine settled levels of
differential current, voc_error, and slew_rate and tau from a full-scale current step). The model
and komtrim in transistors are then clocked at 4 MHz through the specification's 17 codes 0, 17,
34, ..., 255 and 128, which show every value of each nibble, and on through the codes of single
bits (1, 2, 4, ..., 64), because bits i and i + 4 move together in the 17 codes. Each code is held
for two clocks and read at the end of its hold.

The fitted parameters and the comparison in the run above, with the extracted core:

| corner | iunit (uA) | r1 (kohm) | LSB (mV) | gain_step (%) | tau (ns) | slew_rate (V/us) | span (V) | largest difference at the 17 codes (LSB) | at the single-bit codes (LSB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.4996 | 4.667 | 4.663 | 0.2502 | 24.46 | 40.5 | 1.18897 | 0.0066 (code 255) | 0.0210 (code 1) |
| ss_hot | 0.4183 | 5.572 | 4.662 | 0.2447 | 32.67 | 29.8 | 1.18841 | 0.0088 (code 255) | 0.0178 (code 1) |
| ss_hot_rlow | 0.5571 | 4.175 | 4.653 | 0.2475 | 24.45 | 38.1 | 1.18602 | 0.0050 (code 255) | 0.0100 (code 1) |
| ss_cold | 0.6057 | 3.847 | 4.660 | 0.2546 | 17.91 | 54.8 | 1.18821 | 0.0032 (code 255) | 0.0113 (code 1) |
| ff_cold | 0.5966 | 3.908 | 4.663 | 0.2547 | 18.19 | 55.3 | 1.18888 | 0.0038 (code 255) | 0.0143 (code 1) |

The code of each largest difference is given beside it. The binary weights came
out at 8, 4, 2 and 1 units and the offset trim step at one unit to within 0.002 %. The model
settles with the fitted tau and slew rate. Only its static output is compared and signed off.

The model represents the mismatch of the array cells through its weights. Over 1,000 samples with
the unit-source matching budget of 1.5 % its largest DNL is 0.323 LSB and its largest INL 0.507
LSB (doc/model_linearity.md, `make model-sweeps` at ee4852c, on the model of the previous core).

## Logic

The code register and the 4:15 thermometer decoder are SystemVerilog (`rtl/komtrim_logic.sv`),
synthesised by Yosys to sky130_fd_sc_hd cells. The binary lines pass through two buffers each, to
match the decoder's depth. A self-checking Icarus testbench checks every code's thermometer and
binary lines, the register and latch timing and the reset, and a reset test counts unknown
outputs after reset, both on the RTL and on the cell netlist (`make logic-bench`). The stock
OpenROAD flow places and routes the logic at 10 MHz with the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty corners and a 5 % derate (`make flow`).

| figure | result | limit |
|---|---|---|
| failed checks, RTL and cell netlist | 0 of 117,368 each | 0 |
| unknown outputs after reset, 16 samples each | 0 | 0 |
| setup slack, slow and fast corner | 47.31 ns and 49.12 ns | at least 0 |
| hold slack, slow and fast corner | 0.423 ns and 0.205 ns | at least 0 |
| route violations (design rules and antenna nets) | 0 | 0 |

These come from the logic and flow benches of the run above.

## Layout of the core

![Layout of the core](komtrim_tia_layout.png)

The tia is drawn by one Magic script (`layout/komtrim_tia.tcl`). The PMOS input pair is a common
centroid with dummies, the triode sense and reference devices share one mirrored row, and Rf, the
degeneration and the output tap string are one interdigitated row of identical res_high_po_1p41
units with dummies. SUMP and SUMN are the outermost spines of the right edge, between two VSS
spines, for the array that will abut there, and every other port is on the left edge. It has no
DRC error in the kit's KLayout deck or Magic's rules, its LVS matches (64 devices, 10 ports), it
covers 59,991 um2 and carries 3,306 fF of extracted wiring capacitance (`signoff run
signoff/komtrim_tia.toml` in the run above).

## Figures and their sources

The plots are written by `tools/datasheet_plots.py` (`make datasheet-plots`) from the runs of
dcsweep, step, loop and noise at tt with nominal trims in the clean-clone CI run at c5cc99e. The
tables above come from the same run, and the records of the trim and the model sweeps name their
own runs.
