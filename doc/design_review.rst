Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, working cases by hand
from kit parameters. A second reading of the plan added cases R1 to R5, the work on corners and
mismatch added C1 to C5, and the changed core was reviewed again (T1 to T4). The sweep of the trim
procedure on the model found M1, and a reviewer with no part in the model, the trim change, the
logic bench and the flow found M2 to M7. A reading of the drawn core's loop files and of the plan
for the drawn macro found D1 to D3, and the review of the redesigned common-mode loop and of the
plan for the analog part found 33, 35 and 36, numbered as in that review. Each finding below gives the failing case, its severity,
the fix, and the bench or row that covers it. The status column says what the last recorded run
showed. Every figure is from the schematic at the typical corner unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 16 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - CM loop sign. With the triode sense pair under the first-stage loads, a rise of Voc makes
       the loads sink more and Voc rises further (loop gain about +100).
     - serious
     - Sense pair under a fixed-current diode, reference devices under the loads; sign chain
       written beside the devices in the tia schematic.
     - loop (pm_cm), dcsweep (vocm_low, vocm_high)
     - Sign right at tt: pm_cm 80.2 deg, Voc 0.8986 to 0.9009 V over codes and trims. Corners: see signoff/pending.
   * - 2
     - Second stable state. At ss, -40 C, both outputs near VDD put the summing nodes near
       1.3 V, the PMOS pair is off and a CM loop through the first stage cannot act.
     - serious
     - A path that pulls the outputs down while Voc is high, independent of the first stage.
     - highstart (row highstart), startup
     - Fixed by C2: a current detector in the tia steers current into X1 and X2 once the tap
       midpoint is well above VCM. Row highop lands in the normal state at every corner.
   * - 3
     - CM loop speed. CMFB on 20 uA of first-stage current gives a CM unity gain of 0.5 to 3 MHz.
     - serious
     - CM unity gain of 2 MHz or more budgeted; ugf_ratio stays a stretch row.
     - loop (ugf_cm_mhz, ugf_ratio)
     - ugf_cm 3.9 MHz at tt; ugf_ratio 0.076 (stretch, unmet).
   * - 4
     - I_REF against supply. A PMOS mirror with unequal V_SD moves I_REF by 0.9 % between 1.62
       and 1.98 V.
     - serious
     - PMOS pass device with a matched copy whose drain is held at the string-top voltage.
     - trim (gain_error at 1.62 and 1.98 V), vi_loop (iref_ua)
     - I_REF moves 0.007 % per 100 mV at tt (block run). Trimmed gain error at tt, 1.8 V: -0.09 % at -40 C and -0.53 % at 125 C.
   * - 5
     - Reference follower headroom. An NMOS follower needs a gate above the op-amp's reach at
       ss, -40 C, GTRIM 31.
     - serious
     - PMOS pass device in v2i; the vcmref op-amp drives its string directly.
     - vi_loop and startup at ss_cold
     - Pass gate 0.37 V above its driver's V_DSAT at ss, -40 C, GTRIM 31 (block run); vi_loop pm 81.7 deg at tt.
   * - 6
     - Output stage and slew. With 180 uA second-stage loads the driver keeps 37 uA at code 255
       with full offset trim, and a 0.6 V swing takes up to 110 ns.
     - serious
     - Second stage 2 x 300 uA, each side keeping at least its largest Rf current.
     - step (settle), loop at code 255 with the trim extremes (pm_dm)
     - settle 145.1 ns and pm_dm 90.1 to 91.2 deg over the trim extremes at tt.
   * - 7
     - CMFB sense device out of triode. An lvt sense device leaves triode at outputs of 0.55 V
       at ss, -40 C.
     - serious
     - nfet_03v3_nvt sense and reference devices.
     - dcsweep (vocm rows at every corner and trim extreme)
     - See C3 for the common mode under mismatch; the corner figures are in the README.
   * - 8
     - Array headroom at the wrong corner. Overdrive grows hot and with low resistors, so a stack
       sized at ss, -40 C needs 0.78 V at ss, 125 C, res low.
     - serious
     - Stack budgeted at ss, 125 C, res low, GTRIM 31, otrim 31; corner ss_hot_rlow.
     - dcsweep at ss_hot_rlow (function_span, dnl, inl, vocm rows), row gain_error_rlow
     - At ss_hot_rlow: span 1.1875 V, DNL 0.0016 LSB, INL 0.042 LSB worst over the trims.
   * - 9
     - Trim extremes never run. At GTRIM 31, otrim 31 the outputs reach 0.552 and 1.248 V.
     - serious
     - vocm and phase-margin rows run at GTRIM 0, 16, 31 with otrim -31, 0, 31.
     - dcsweep and loop at every trim combination
     - dcsweep and loop run at all nine trim combinations.
   * - 10
     - CI time. A 256-code clocked transient is 14 to 34 minutes a run.
     - serious
     - Warm-started DC sweep of the analog part with the latches transparent; operating points
       for the trim readings; transients only for step, supply current and the model.
     - the CI log's time per bench
     - The .dc sweep re-solves every point from a cold start under the kit's ngspice setting
       (about 15 minutes a sweep), so the sweep is a warm-started staircase
       (doc/notes/dc_sweep_cold_start.md). See C1 for its code edges and the step deck.
   * - 11
     - Reset. RST_N cleared only the code register, so the driver latches powered up at random.
     - serious
     - RST_N forces every driver latch to the code-0 side.
     - startup with CLK held high and RST_N low during the ramp (row power_up_code)
     - Vod after power-up with CLK high -0.5955 V at tt (row power_up_code).
   * - 12
     - Switch overlap. A driver crossing at 65 % leaves both switches off for part of each edge.
     - minor
     - Overlapping driver outputs, lvt switches.
     - step (settle, sum_dip_mv)
     - Overlap 120 to 162 ps at the corners run (block run); sum_dip_mv 74 at tt.
   * - 13
     - Resistor heads. Narrow units have 12.6 % head resistance with its own drift.
     - minor
     - res_high_po_1p41 units (head about 6 % of a unit).
     - trim (gain_error across temperature)
     - Units are res_high_po_1p41, heads about 6 % of a unit.
   * - 14
     - Trim segments below the nominal tap make R_tap(16) other than 16 units.
     - minor
     - R_tap(16) is exactly 16 units; the segments lie below it.
     - vi_loop (iref_ua), function_tt
     - R_tap(16) within 0.002 % of 16 units at tt (block run); span 1.19104 V at tt.
   * - 15
     - Budget arithmetic. The supply items added to 0.58 mA, not 0.9 mA.
     - minor
     - Supply table corrected.
     - idd
     - idd 0.819 mA at tt.
   * - 16
     - Summing-node excursion. Nothing holds the summing nodes during slewing.
     - minor
     - The step bench prints sum_dip_mv, held to 100 mV by the row sum_excursion.
     - step (row sum_excursion)
     - 74 mV at tt.
   * - 17
     - Latch hold. If CLK reaches the latches later than clk-to-q plus the decoder, a code passes
       half a clock early.
     - minor
     - Clock-skew budget; two matched buffer stages on the binary lines; row latch_hold.
     - step (row latch_hold)
     - early_mv 0.008 mV at tt.
   * - R1
     - Reversed binary bits between the logic and the analog part pass every row, since the
       benches that use the whole macro apply codes whose binary bits are all equal.
     - serious
     - The model's 17 codes become 0, 17, 34, ..., 255 and 128.
     - model bench (not built yet)
     - Not built yet: the model bench is listed in signoff/pending with the code set.
   * - R2
     - Settling and phase margin are never judged on the extracted core.
     - serious
     - A configuration of kind analog for the drawn tia, and its layout in every bench of the
       whole DAC.
     - core_loop (rows core_pm_dm, core_pm_cm); step and loop of signoff/komtrim.toml
     - Extracted core at every corner: core_pm_cm 56.3 deg at ss_cold (least), core_pm_dm 86.6
       deg. Whole DAC at tt on the extracted core: settle 152.6 ns, pm_cm 72.3 deg.
   * - R3
     - A latch race is only printed, and it shortens the settling figure.
     - serious
     - early_mv is a binding row (latch_hold) at every corner.
     - step (row latch_hold)
     - Fixed: row latch_hold, 0.008 mV at tt.
   * - R4
     - Trimmed gain is not checked at slow transistors with low resistors.
     - serious
     - Row gain_error_rlow at ss_hot_rlow over the supply and temperature grid.
     - trim (row gain_error_rlow)
     - Fixed: row gain_error_rlow.
   * - R5
     - The summing-node excursion and settling budgets cannot both be met without a capacitor
       across Rf and a faster, harder-slewing loop.
     - serious
     - A MIM capacitor of 5.15 pF across each Rf (Rf Cf about 24 ns), differential unity gain 47 MHz at tt, 2 x 300 uA second stage slewing at about 50 V/us.
     - step (rows settle, sum_excursion), loop (pm_dm)
     - settle 145.1 ns and sum_dip_mv 74 at tt.
   * - C1
     - CI time. The staircase changed the code as a step with no breakpoint, so at ff_cold the
       solver cut its step to about 1 ps at every code, and 20 codes took 2,125 time points
       (sweeps ran into their 15-minute limit). The step deck's print step of 0.2 ns was also
       its largest step. ``make demo`` still expected the 256 points of a .dc sweep.
     - serious
     - A pulse source marks every code edge as a breakpoint and the code ramps over 200 ps;
       the step deck sets its largest step to 1 ns; the demo reads the staircase, prints its
       progress, and has tests on a short case (tests/test_demo.py): the first six codes of the
       staircase and the first full-scale step simulated in ngspice at tt through the demo's own
       deck writer, and its parsing on written waveforms. With the extracted core
       the loop benches spent their time on cold operating points before every ac analysis, so
       they start with the pseudo-transient (doc/notes/loop_bench_time.md), and start-up and
       highstart got a 5 ns largest step. The trim bench reads its three codes from one warm
       staircase transient instead of three cold operating points (doc/notes/trim_bench_time.md).
     - the CI log's time per bench; ``make demo``; tests/test_demo.py
     - 20 codes at ff_cold: 581 points and 46 s (was 1,603 points and 235 s); a whole ff_cold
       sweep 5 min 17 s. Step at tt 2 min 44 s. ``make demo`` 4 min 28 s at 67b86cf (dcsweep
       121 s, step 138 s). CI at 5691f6e 35.5 min and at 781305f 44.9 min on 8 cores (the
       same benches); the short ngspice case of the demo 68 s; a trim reading 15.4 s (was 29.5 s).
   * - C2
     - Second operating point at ss_cold. The followers MF1 and MF2 could not lift X1 and X2
       above the driver threshold at ss, -40 C, 1.62 V, so the sweep jumped to both outputs at
       1.3 to 1.55 V at code 68 and the 1 ms start-up ended there.
     - serious
     - The followers are replaced by a current detector (MT5, MHA on the tap midpoint, MHB1 and
       MHB2 on VCM) whose current goes into X1 and X2 once the midpoint is about 0.1 V above
       VCM, so no threshold of a follower is involved.
     - highop (own row, operating point from both outputs at 1.4 V), highstart, startup,
       dcsweep at ss_cold
     - highop Voc 0.8979 to 0.8987 V at the five corners; dcsweep at ss_cold (GTRIM 16, OTRIM
       0) span 1.1901 V and Voc 0.8982 V with no jump; startup at ss_cold with the 1 ms ramp
       still misses (T1).
   * - C3
     - Output common mode under mismatch. The triode loop alone turned a 3 % mismatch of the
       tails MT1 to MT3 into tens of millivolts: Voc 0.820 to 0.956 V over 8 samples at tt.
     - serious
     - A slow integrating loop (MCA, MCB, MT4, mirror MCD and MCM, CI) compares the tap
       midpoint with VCM and sets the reference strings' gate VR, so Voc is VCM plus the offset
       of a 128 um2 pair.
     - dcsweep over 8 samples at tt (own rows vocm_mismatch_low, vocm_mismatch_high)
     - Voc 0.8945 to 0.9046 V over the 8 samples at 4944e6d; DNL 0.132 LSB and INL 0.198 LSB
       worst there.
   * - C4
     - Gain drift at ff_cold. Trimmed at 27 C and 1.8 V, the ff part read -1.71 % at 125 C and
       1.62 V. The input pair left saturation there, because the nfet_01v8 drivers set X1 and
       X2 too high (doc/notes/gain_drift_ff_hot.md).
     - serious
     - Drivers MN1 and MN2 are nfet_01v8_lvt.
     - trim (rows gain_error, gain_error_rlow)
     - -0.24 % at ff, 125 C, 1.62 V (4944e6d); the grid of every corner is in the README.
   * - C5
     - The loop bench opened Rf, Cf and the tap-string ends inside the tia by name, which the
       flat, renumbered extracted netlist does not have.
     - serious
     - The tia brings its feedback side out on FBP and FBN; komtrim_analog joins them to the
       outputs through 0 V sources, which the loop benches drive and probe.
     - loop, core_loop on the schematic and on the extracted core
     - The same decks run on both: pm_dm 91.06 deg and pm_cm 72.26 deg at tt on the extracted
       core.
   * - T1
     - Start-up at ss_cold with the 1 ms ramp. From VDD 90 % (1.458 V) the integrator tail MT4
       and the detector tail MT5 have no headroom (their sources would need about 1.57 V), Voc
       cycles between 0.87 and 1.10 V, and Vod still moves 2.8 mV while VDD rises to 1.62 V.
       startup_us 23.0 to 31.9 us.
     - serious
     - The Vod part was the I_REF copy of v2i leaving saturation; its cascode gates moved to a
       lower tap with one degeneration unit less. The Voc part needs more first-stage and
       integrator headroom in the tia, which three attempts did not reach
       (doc/notes/startup_ss_cold.md).
     - startup at ss_cold
     - Fixed by D2. startup 5.24 us at most (ss_hot, 1 us ramp) and 0 on the 1 ms ramp at every
       corner in the clean-clone CI run at e2dae4a.
   * - T2
     - Common-mode phase margin at ss_cold is 56.5 deg on the schematic (least over the trims),
       2.8 deg of which the integrator costs.
     - moderate
     - VG wiring kept short in the layout (doc/notes/tia_cm_margin.md); the row holds.
     - loop, core_loop at ss_cold
     - Superseded by D1, which moved the integral path's crossing. pm_cm 67.2 deg and
       core_pm_cm 65.5 deg at ss_cold in the clean-clone CI run at e2dae4a.
   * - T3
     - The reasons beside MT4 and MT5 give 2.5 uA and 10 uA, but at ss_cold and 1.62 V they
       run in triode at 1.17 uA and 5.6 uA.
     - minor
     - The reasons beside MT4 and MT5 give their ss_cold currents too. The detector still works
       there.
     - highstart at ss_cold
     - Fixed by D2: MT5 is gone and MT4 feeds the NMOS bias of the integrator and the detector.
   * - T4
     - The detector is not wholly off in normal swing: MHB1 and MHB2 carry 58 to 230 nA each,
       common to both sides.
     - minor
     - None needed: a 25 % mismatch of that current refers to about 0.2 mV at the input. Since
       D2 the NMOS detector leaks through MHA, about 0.1 to 0.3 uA in operating points of the
       schematic core, mirrored into both sides.
     - trim (offset rows over mismatch)
     - Estimate, not simulated.
   * - M1
     - A part with a large offset from the amplifier and a large gain error. The procedure
       scaled the offset read at nominal trims by the gain trim's change, which suits an offset
       from currents only: 14 LSB of amplifier offset with -3.4 % of gain ended 0.6 LSB off.
     - serious
     - The gain trim is written first, the three codes are read again, and the offset trim is
       set from that reading (doc/notes/trim_offset_after_gain.md). A trim takes one reading
       more.
     - tests/test_trim.py (both kinds of offset), `make model-sweeps` (1,000 parts on the model)
     - Every part of the sweep within limits: trimmed offset -0.251 to +0.251 LSB.
   * - M2
     - The test cases of the logic bench's reader (tests/cases/logic/*.log) were caught by the
       ignore list's ``*.log``, so a clean clone failed four tests.
     - serious
     - An exception for tests/cases in the ignore list, and the files committed.
     - tests/test_logicbench.py in the clean-clone CI run
     - Fixed at 8557f10.
   * - M3
     - The specification's 17 codes cannot see a model with D0 and D4 swapped (bits i and i + 4
       move together in them, and 128 sets none of bits 0 to 6): 0.000 LSB at the 17 codes, 14.94
       LSB at codes 1 and 16. Nor can they see unequal cell weights between them.
     - moderate
     - The same clocked run goes on through the codes of single bits (1, 2, 4, ..., 64), bound by
       the project row model_agreement_bits. The model's cell weights are fitted equal at a
       corner, so the array's linearity stays with the dcsweep bench on transistors.
     - model (model_agreement, model_agreement_bits), tests/test_model.py (every pair of bits
       differs in some code)
     - See the README's results.
   * - M4
     - Nothing checked the model's register and latch timing: a model that registers on the
       falling edge passed every test and the comparison, since the run sets D up before the
       rising edge and holds it past the falling one.
     - minor
     - A test moves D while CLK is high and reads Vod before and after the next edges.
     - tests/test_model.py
     - Passes.
   * - M5
     - The flow's route count read only the design-rule errors, so a route with antenna
       violations met flow_route.
     - minor
     - route_violations adds the antenna violating nets, and a report without either count fails.
     - tests/test_flowreport.py, flow
     - 0 at the last run.
   * - M6
     - The model's slew rate was the tia step's largest slope (55.4 V/us at tt), used inside the
       tanh of the settling equation, where a full-scale step then peaks at 39.1 V/us.
     - minor
     - tau comes from the step's linear tail, and the slew rate is chosen so that the model's
       equation reaches half the step when the tia does.
     - tests/test_model.py (the equation's own step is recovered), model_fit
     - At tt 36.8 V/us and 24.5 ns; the equation settles to 0.5 LSB in 159 ns against 141 ns
       for the tia block run.
   * - M7
     - tools/trim_record.py wrote no table at all when one sample had no figures, so a refused
       trim left no record.
     - minor
     - A sample without figures is listed as a miss with the last line of its log.
     - tests/test_trim_record.py
     - Passes.
   * - D1
     - The common-mode loop is conditionally stable at every corner. After a peak at 3.5 to
       7 kHz its phase runs within 0.0 to 2.5 deg of +-180 deg while its gain is 50 to 95 dB,
       and at code 128 at tt and ss_hot the phase rises through the peak, a pole pair on the
       right half plane of the return ratio. pm_cm at the crossover (57.6 to 72.6 deg) does not
       show it.
     - serious
     - Two causes, each found by a run (doc/notes/tia_cm_pole_pair.md): 13.3 fF of wiring from
       OUTN to the integrator output VR closes a positive loop inside the core, and the integral
       path crosses under the triode path only near 500 kHz, far above the 4.5 kHz pole of the
       first-stage outputs. A diode and cross-coupled load on X1 and X2 that is low in common
       mode only, and VR drawn away from every output net (doc/notes/tia_cm_loop.md).
     - loop (row cm_phase_floor at 30 deg, pm_cm), core_loop (core_pm_cm)
     - cm_phase_floor 59.2 deg at least (ss_hot_rlow, GTRIM 31, OTRIM -31), pm_cm 58.3 deg and
       core_pm_cm 64.5 deg at least, in the clean-clone CI run at e2dae4a on the extracted core.
       pm_cm at ss_hot_rlow stays under the 60 deg aimed at.
   * - D2
     - At ss, -40 C the integrator tail MT4 carries 1.17 of its 2.5 uA at 1.62 V and the
       first-stage tails collapse below 1.47 V, so start-up on the 1 ms ramp misses (10.04 us)
       and the core cannot hold its outputs at the low end of that ramp.
     - serious
     - NMOS-input integrator and detector fed from an NMOS bias, and the input pair at
       160/0.5, whose lower threshold leaves the tails 0.19 V of V_SD at 1.42 V
       (doc/notes/tia_cm_loop.md).
     - lowsupply (rows lowsupply_vocm_low, lowsupply_vocm_high, lowsupply_vod_shift), startup
     - lowsupply: Voc 0.8961 to 0.9005 V and a Vod shift of 0.645 LSB at most (ss_cold); the
       tails keep 79 to 81 % of their current at 1.42 V, ss, -40 C; startup met at every corner
       (CI run at e2dae4a).
   * - D3
     - DVS steps are one LSB, and the transient at the major carry (127 to 128, where the four
       binary bits and one segment swap) was never measured.
     - moderate
     - Bench carry: the carry step less the plain one-LSB step in the same direction, aligned
       at their applying edges, with 10 ps steps for 5 ns after each edge; its measure has its
       own tests (doc/notes/carry_glitch.md).
     - carry (row carry_glitch at 0.5 LSB)
     - carry_glitch 0.430 mV at most (ff_cold), 3.2 to 4.5 mV ns of area (CI run at e2dae4a).
   * - 33
     - The core labelled every port in one field of spines on its left edge, with SUMP and SUMN
       behind VR, VCM and the sense taps, so the summing lines of an abutted array would cross
       the nets of the common-mode loop.
     - moderate
     - SUMP and SUMN are the outermost spines of the right edge, between two VSS spines, and
       every other port stays on the left (doc/notes/tia_layout.md). SUMP no longer couples to
       GP (13.8 fF before, 1.4 fF after) or VR.
     - drc, lvs and core_loop of komtrim_tia.toml, loop and every whole-DAC bench on the
       extracted core
     - DRC and LVS clean and core_loop met at every corner at 11bd0c8 (core_pm_cm 70.8 deg,
       core_pm_dm 71.1 deg); the loop at ff, 125 C, 1.98 V moved by under 0.2 deg with the
       re-pin. Clean-clone CI run at c5cc99e: komtrim_tia SIGNOFF PASS (DRC and LVS clean, 64
       devices, 59,991 um2; core_pm_cm 72.7 deg, core_pm_dm 71.0 deg at least), and every
       whole-DAC row met on the extracted core.
   * - 35
     - With fast transistors, low resistors and 125 C the common-mode margin fell to 45.5 deg
       (1.98 V, GTRIM 31, OTRIM 31) on the extracted core, and the trim extremes cost 5 to
       6.5 deg more there than at 27 C. No corner holds that point.
     - serious
     - The replica pair's tail node feeds a current in proportion to the rate of change of the
       summing nodes into VG, and at 125 C the diode node turns it into 11.5 to 23 deg of lag at
       the crossover (doc/notes/tia_cm_fast_hot.md). The diode branch (MT3, MD and the sense
       strings) is scaled by two, which halves that impedance and keeps the proportional gain.
       The range around the corners was swept once (doc/notes/crossings.md).
     - loop (rows pm_cm_fast_hot, pm_dm_fast_hot, pm_cm, pm_dm, cm_phase_floor), core_loop
     - Extracted core at 11bd0c8: pm_cm 63.7 deg, pm_dm 72.4 deg and cm_phase_floor 64.1 deg at
       least at ff, 125 C, both supplies, nine trims. Clean-clone CI run at c5cc99e: pm_cm
       66.2 deg and pm_dm 72.0 deg at least at the pm_*_fast_hot points, pm_cm 71.1 deg and pm_dm
       62.9 deg at least at the corners, cm_phase_floor 55.8 deg at least. The range around the
       corners (ss, tt, ff, -40 to 125 C, 1.62 and 1.98 V, six trim extremes) was swept once:
       pm_cm 66.0 deg, pm_dm 62.2 deg and cm_phase_floor 57.3 deg at least
       (doc/notes/crossings.md).
   * - 36
     - Output common mode under mismatch: the 8 samples of CI gave a sample sigma of 5.2 mV
       against the 5 mV budget, and the integrator pair and its mirror put their offset whole
       on Voc.
     - moderate
     - Contributions found by stepping a gate or body source of each device: the VCM op-amp's
       pair and loads and the integrator's mirror and pair carried all but 0.5 mV. The
       integrator pair is 4/16, its mirror 6/12, and the VCM op-amp is three times the area of
       the v2i one on a scale parameter (doc/notes/tia_vocm_sigma.md).
     - dcsweep (rows vocm_mismatch_low, vocm_mismatch_high), 30 samples outside CI
     - sigma(Voc) 1.79 mV over 30 samples at tt (6.54 mV before), Voc 0.8974 to 0.9053 V, on
       c96efdd with the new sizes; the 8 samples of the clean-clone CI run at c5cc99e gave Voc
       0.8984 to 0.9042 V (vocm_mismatch rows met) and a sample sigma of 1.91 mV
       (tools/vocm_samples.py on that run's dcsweep folders).
   * - 37
     - Gain tracking was claimed for any transistors. With fast NMOS, slow PMOS and 125 C the
       core's open-loop gain falls.
     - minor
     - README and datasheet claim it for typical, slow and fast transistors only.
     - none
     - Documents changed.

