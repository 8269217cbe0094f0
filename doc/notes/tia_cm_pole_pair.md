# Common-mode pole pair of the drawn core

The common-mode return ratio of the drawn core at 947bf77 was flat near 100 dB to about 3 kHz, peaked at 3.5 to 7 kHz and then ran within a few degrees of +-180 deg up to several hundred kilohertz. At code 128 its phase rose through the peak, which marks a pole pair on the right half plane of the return ratio. Two separate faults make this shape, and each was isolated by a run.

## Runs

Every run below is the loop deck that `signoff sim signoff/komtrim.toml loop --corner tt` wrote at 947bf77, run again in ngspice with the trims at their nominal codes (GTRIM 16, OTRIM 0) and the common-mode injection only, at code 128 and 50 points a decade from 100 Hz to 1 GHz. The return ratio T and the two Tian terms tv and ti were written apart. One change was made to the deck for each row.

| deck | peak of T (dB, kHz) | least distance of the phase from +-180 deg |
|---|---|---|
| extracted core as drawn | 120.1 at 4.8 | 0.01 deg |
| extracted core, gates of the reference strings held at their operating point (VR = 0.9143 V) | no peak, 57.3 dB flat to 4.5 kHz | 78.8 deg |
| extracted core, gates of the sense strings held (GP = 0.8988 V, GN = 0.8982 V) | 109.5 at 4.0 | 0.00 deg |
| extracted core without Cw97, the 13.3 fF from OUTN to VR | no peak | 13.0 deg |
| schematic core | no peak | 12.8 deg |

The held gates were fed by DC sources at the values that an `op` of the same deck printed, so the operating point did not move. Cw97 was removed with `grep -v '^Cw97 '` on the extracted subcircuit. At codes 0 and 255 the drawn core peaked at 122.4 dB near 5.2 kHz with the phase falling through the peak, and without Cw97 the peak was gone there too (least distance 13.5 deg).

## Cause

The first fault is the coupling of 13.3 fF from OUTN to VR in the drawn core, against 0.3 fF from OUTP. VR is the integrator output, a node of about 4 pF and tens of megohms, and its gain to the outputs through the reference strings, the loads, the first-stage outputs and the drivers is large. A rise of OUTN lifts VR through the coupling, the reference strings conduct more, the loads sink more, X1 and X2 fall and the outputs rise further. This loop lies wholly inside the core and does not pass the loop break, so it is part of the network whose poles are the poles of the return ratio. With a loop gain of order ten it turns the pair formed by VR and the first-stage outputs into a resonance of high Q, and at code 128 the pair crosses onto the right half plane. The schematic has no such capacitor and shows no peak.

The second fault is the placement of the integrator. The proportional path (sense strings, diode, loads) alone has a single pole at 4.5 kHz, the first-stage outputs with their Miller capacitors, and 78.8 deg of floor. The integrator path has two poles, VR and the same first-stage outputs, and it is 44 dB above the proportional path at 1 kHz. The two paths cross only near 500 kHz, so from about 5 kHz to 300 kHz the loop is two integrators in cascade and its phase stays within 13 deg of -180 deg even on the schematic. The closed loop is then stable only while the loop keeps its gain, which a slewing, starting or low-supply core does not.

## Fix

The core was changed on both counts (doc/notes/tia_cm_loop.md). A diode and cross-coupled load on X1 and X2 is low in common mode only, which moves their common-mode pole far above the integral path's crossing, and VR is drawn away from every output net. At eac98e7 the common-mode return ratio at tt, GTRIM 0, OTRIM -31, code 128 is flat at 63.6 dB to about 2 kHz and falls at 20 dB a decade to its crossover near 2.7 MHz, with its phase never below -115 deg in between, and the least distance from +-180 deg over every corner, code and trim extreme of the loop bench is 59.2 deg (ss_hot_rlow).
