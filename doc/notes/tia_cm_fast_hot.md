# Common-mode margin with fast transistors at 125 C

With fast transistors, low resistors and 125 C, the common-mode loop of the extracted core at 43a0f40 had 45.5 deg of phase margin (1.98 V, GTRIM 31, OTRIM 31) and 46.8 deg (1.62 V, GTRIM 31, OTRIM -31), against 69.4 deg or more at 27 C. No sign-off corner holds that point, and the locked rows pm_cm_fast_hot and pm_dm_fast_hot now run it.

## Cause

The proportional path of the common-mode loop runs from the sense strings through the diode MD to VG, the gate of the first-stage loads. A second path reaches VG from the summing nodes. In common mode the summing nodes follow the outputs through Rf and Cf, because the array and the offset trim are current sinks. The replica pair M3A and M3B has its wells on its tail node S3, and S3 cannot follow at a few megahertz, so a current in proportion to the rate of change of the summing nodes leaves the replica tail and enters VG. The impedance of the diode node (1/gm of MD in series with the sense strings) turns it into a voltage on VG. That derivative path has the sign of the proportional path at low frequency, so at the crossover, where the proportional path has already turned by 110 to 120 deg, it pulls the phase further back.

The diode node is where temperature enters. At constant current, V(SN) rises from 87 mV at 27 C to 117 mV at 125 C (code 128, nominal trims), so the nvt sense strings have a third more resistance, and gm of MD falls. At the trim extremes the phase of VG at the crossover worsens by another 13 deg at 125 C, and that extra cost is carried entirely by the replica's path, as the runs below show.

The figures come from the loop bench's deck of `signoff sim signoff/komtrim.toml loop --corner ff_cold --at temp=125 --at vdd=1.98 --at gtrim=31 --at otrim=31 --schematic` at c96efdd (the core of 43a0f40), with its control block replaced by a common-mode voltage injection at both loop breaks and a print of V(VG) and V(SN) against the injected voltage. Temperature, trims and code were set in that deck. The path was cut by feeding the gates of M3A and M3B from copies of SUMP and SUMN through 1 Gohm and 1 F, which keeps the operating point and removes the common-mode signal. These diagnostic decks were not committed.

| temperature, code, trims | phase of VG at 3.16 MHz | same, replica path cut | gain of VG at 10 MHz, as is and cut |
|---|---|---|---|
| 27 C, 128, nominal | -11.6 deg | | -20.1 dB |
| 27 C, 255, GTRIM 31, OTRIM 31 | -13.0 deg | -18.4 deg | -19.9 dB, -23.3 dB |
| 125 C, 128, nominal | -30.8 deg | -19.3 deg | -17.0 dB, -22.3 dB |
| 125 C, 255, GTRIM 31, OTRIM 31 | -44.1 deg | -21.2 deg | -15.2 dB, -22.5 dB |

At low frequency VG moves by -17.8 to -19.5 dB of the injected voltage in every case. At 125 C the replica's path costs VG 11.5 deg at nominal trims and 23 deg at the trim extremes, and it raises the gain of VG near 10 MHz by 5 to 7 dB, so the loop gain falls only 4 dB in the octave past the crossover. At 27 C the same path leads by 5 deg. With the path cut, the whole loop bench gave pm_cm 73.5 deg at the worst point, against 53.8 deg on the same schematic core with it (the extraction takes another 8 deg).

## Fix

The diode branch is scaled by two: the replica tail MT3 carries 60 uA (6 units), MD is 32/4, and each sense string has ten units. V(SN), VG and the gain of the proportional path stay as they were, because the branch is a copy of itself at twice the current. The impedance of the diode node halves, so the replica's feedthrough, whose current is set by S3 and the summing nodes alone, reaches VG at half the voltage. The replica pair keeps its size, because a larger pair would add to S3 what the branch took away. At twice its current density it needs 36 mV more source-gate voltage (S3 at 0.904 V against 0.868 V at 125 C, code 255), which MT3 gives up from its V_SD. The supply rises by 30 uA.

## Attempts

Each was a trial netlist of the schematic core in the loop deck above (ff, 125 C, 1.98 V, GTRIM 31, OTRIM 31), and none but the last was committed.

| trial | pm_cm | ugf_cm | result |
|---|---|---|---|
| core of 43a0f40 | 53.8 deg | 3.60 MHz | the point fails |
| ML1, ML2 and MD at 8/2 instead of 16/4 | 55.9 deg | 3.74 MHz | a quarter of the gate area on VG gains 2 deg, so the capacitance of VG is not what limits |
| MT3 at 4 units | 48.7 deg | 3.75 MHz | more current through the same diode raises V(SN), the gain and the crossover |
| sense strings at ten units only | 75.0 deg | 2.40 MHz | the margin is there, but V(SN) halves and so does the proportional gain, which puts the common-mode unity gain under its 2 MHz budget at the slow corners |
| sense strings at ten units, MT3 at 6 units, MD 16/4 | 53.3 deg | 3.12 MHz | twice the current through the same diode lifts VG by 137 mV, VR falls to 0.39 V and Voc still sits 49 mV high (operating point at code 255) |
| sense strings at ten units, MT3 at 6 units, MD 32/4 | 71.4 deg | 3.49 MHz | kept |
| the same with ML1, ML2 at 8/2 and MD at 16/2 | 73.3 deg | 3.52 MHz | 2 deg more for a quarter of the load area, which the loads' matching and noise need |

## Result

The extracted core at 11bd0c8, `signoff sim signoff/komtrim.toml loop --corner ff_cold --at temp=125 --at vdd=1.62,1.98 --at gtrim=0,16,31 --at otrim=-31,0,31 -j 3`: pm_cm 63.7 deg at least (1.98 V, GTRIM 31, OTRIM 31), pm_dm 72.4 deg at least, cm_phase_floor 64.1 deg at least, common-mode unity gain 2.75 to 3.22 MHz. `signoff run signoff/komtrim_tia.toml` at the same commit gave core_pm_cm 70.8 deg and core_pm_dm 71.1 deg at least (ff_cold).

The larger integrator and VCM op-amp of 3c0bb9f (doc/notes/tia_vocm_sigma.md) came after. The clean-clone CI run at c5cc99e (the same circuit) met every loop row at every corner and trim point: pm_cm 66.2 deg at least at the pm_cm_fast_hot points (ff, 125 C, 1.98 V, GTRIM 31, OTRIM -31), pm_dm 72.0 deg at least at the pm_dm_fast_hot points, pm_cm 71.1 deg (ss_hot_rlow, GTRIM 31, OTRIM 31, against 58.3 deg at e2dae4a) and pm_dm 62.9 deg (ff_cold) at least at the corners, and cm_phase_floor 55.8 deg at least (ff_cold, GTRIM 0, OTRIM 0). Its step runs gave settle 202.0 ns (ss_hot) and sum_dip 88.4 mV (ss_hot_rlow) at most. The range around the corners is in crossings.md.
