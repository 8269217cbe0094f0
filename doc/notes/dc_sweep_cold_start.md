# DC sweep and the cold operating point

With `set ngbehavior=hsa` in `.spiceinit`, ngspice 45 solves every point of a `.dc` sweep as a new operating point that starts from the device initial values (`MODEINITJCT`: every MOSFET at Vds = 0.1 V, Vgs = Vth0 + 0.1 V). The previous point's solution is not used as the starting guess, which is the behaviour in the default and `kiss` modes. A sweep therefore runs at the speed of a cold operating point of the whole `komtrim_analog` at every code, and a block that converges from its own solution but not from the initial values makes every point fall back to gmin stepping, source stepping or the transient operating point.

The runs below use the models of the sign-off deck at tt, 27 C, 1.8 V, with `.option klu reltol=1e-5 abstol=1e-14`.

| run | gmin or source stepping | transient op | iterations | time |
|---|---|---|---|---|
| `dc vcode 0 0.4 0.1` (5 points, all code 0), hsa | every point, gmin stepping fails and source stepping succeeds | none | 33330 | 78 s |
| same, kiss | first point only | first point only | 8457 | 17.5 s |
| `op` at code 128, hsa, `itl1=3000` | fails | yes | 23389 | 62 s |

The tolerance options do not change this. Direct Newton is not chattering at the solution, because the `kiss` sweep reconverges from the previous point without help.

## Blocks that do not converge from cold

Each block was run alone in `komtrim_analog` with the others replaced by ideal stand-ins (8 uA into IREF, VCM = 0.9 V from a source, bias outputs as sources and ideal sinks, code currents as ideal sinks on SUMP and SUMN, or SUMP and SUMN held at 0.6 V), always with the op-amp loops of the block under test closed. The `op` used direct Newton only (`gminsteps=0 srcsteps=0`), so a failure shows as the transient operating point.

| block under test, code 128 | direct Newton, `itl1=100` | iterations |
|---|---|---|
| bias | converges | 15 |
| otrim | converges | 24 |
| array with latches | converges | 72 |
| vcmref with its op-amp | converges | 8 |
| v2i with its op-amp | fails, also with `itl1=1000` | |
| v2i, tap mux replaced by a short from tap 16 to FB | converges | 8 |
| v2i, only the 5 selected transmission gates kept | fails | |
| v2i, one transmission gate from tap 16 to FB | fails | |
| tia with the former detector | fails, converges with `itl1=1000` | 959 |
| tia with no escape devices | converges | 24 |
| tia with the tap followers MF1, MF2 | converges | 18 |
| tia with the former detector and nodesets on K, X1, X2, VG, OUTP, OUTN | converges | 8 |

The v2i failure comes from the Kelvin sense path. With the mux shorted the loop converges in 8 iterations, and a single transmission gate between the string and FB is enough to break it. The start-up devices are not involved, because removing MU1 to MU3 leaves the failure. In a smaller case, the op-amp as a follower through one nfet_01v8 switch to its input needs 363 iterations (`itl1=500`), while the same follower through a 1 kohm resistor or through a full transmission gate converges in 8. Changing the source and drain sides of the mux PMOS devices did not help in the v2i.

The tia failure came from the former high-state detector. It closed a second loop around the output stage (K, MKP1 and MKP2, X1 and X2, the drivers, the outputs, the taps GP and GN, MK1 and MK2), which worked against the CMFB loop while Newton was far from the solution. Replacing MKS by a 250 kohm resistor, an ideal 7 uA sink or an L=4 device did not help, and neither did a detector that drives two output pull-downs (nfet_01v8, W=2, L=1) from an inverter on K. The tia now leaves the high state through the two tap followers MF1 and MF2 described in `tia_high_state.md`. Alone, it converges from the initial values in 56, 18 and 43 iterations at codes 0, 128 and 255 (tt), and in 77 and 81 iterations at code 255 at ff, -40 C and ff, 125 C, both 1.98 V. At ss, 125 C, 1.62 V it still fails. Vod and Voc at codes 0, 128 and 255 are unchanged to within 1 uV, and the phase margins of `benches/loop.sp` at tt stay at 91 to 92 deg (differential) and 80 to 81 deg (common mode).

## Blocks that fail together

With the new tia, the tia still fails from cold together with the otrim block (615 iterations, then the transient operating point), although each converges alone. Without any escape devices the tia converges with the otrim block in 25 iterations but fails with the array of current cells and latches, and the full `komtrim_analog` fails in every combination tried, also with the v2i replaced by an ideal 8 uA source. The cause of these combined failures was not found.

The sweep is also slow without `hsa`. Under `kiss`, a 256-code sweep of the full part (tt, previous cell set) had logged 130 gmin-stepping messages when it was stopped after 15 minutes, so changing the code bits from one point to the next is enough to lose convergence from the previous point. A 16-code sweep under `hsa` had not finished after 200 s, both with the former and with the new tia (34 and 43 gmin-stepping messages and 6 and 7 transient operating points at that time).

## Status

Only the tia has changed. For a sweep that converges at every point under `hsa`, the v2i still needs a sense path that converges from the initial values, and the combined failures of the tia with the otrim block and with the array remain to be found. Nodesets are not enough on their own: on the full `komtrim_analog` at code 128, nodesets on the bias, reference, summing, output and tia internal nodes still left the cold `op` failing after 376 iterations. Nodesets on the v2i string and mux nodes were not tried. Every circuit change must keep `benches/highstart.sp` and `benches/startup.sp` passing.

## What the sweep bench does instead

`benches/dcsweep.sp` steps the code in time rather than with `.dc`: a source sets node code to floor(t / 3 us), and a transient with backward Euler (`method=gear maxord=1`), steps of 1 us and no truncation-error control (`trtol=1e9`) solves each step warm from the previous one. A step of 1 us is long against every time constant of the analog part (the slowest, the VCM filter, is about 75 ns), so after three steps at one code the sample is the operating point of that code, and where Newton fails after a code change the solver shortens the step and the capacitors carry it over. `komtrim/post.py` takes the last sample of each code and fails the run if it still differs from the one before by more than 0.01 LSB. At tt the 256 codes take 107 s, against about 15 minutes for the `.dc` sweep. Codes 3 and 15 agree with cold operating points of the same netlist to 0.1 uV.
