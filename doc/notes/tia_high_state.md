# TIA state with both outputs high

Without an escape path the TIA has a second stable state. Started with both outputs at 1.8 V (tt, 27 C, ideal code-128 currents into the summing nodes), the outputs were still at 1.77 V after 3 us. The summing nodes sit near 1.47 V in that state, so the PMOS input pair and its replica are off, the CMFB diode gets no current and X1 and X2 stay low with the drivers off.

The way out is a pair of source followers from VDD into the first-stage outputs. MF2 has its gate on the tap GP and its source on X2, which drives OUTP, and MF1 does the same from GN into X1. When an output side rises towards VDD its tap lifts the follower's gate, the follower pulls its X node up and the driver pulls that output down. In normal operation the tap sits at most about 0.25 V above X, so the followers stay well below threshold, with the body effect of the X node raising it further. At code 255 with ideal code currents the larger of the two followers carries 0.18 pA at tt, 27 C, 23 pA at ss, 125 C, 1.62 V, 53 pA at tt, 125 C and 0.13 nA at ff, 125 C, 1.98 V, which is far below anything visible in Voc or in the transfer.

Released from both outputs at VDD (`benches/highstart.sp`), the whole analog part brings Voc below 0.95 V within 12 ns and to within 5 mV of its final 0.899 V by 124 ns at tt. At ss, -40 C, 1.62 V it is below 0.95 V after 96 ns and within 5 mV of its final 0.901 V by 196 ns. The followers draw no static current.

An earlier version used a detector node K, held at VDD by two PMOS devices on the taps and pulled down by a weak long NMOS, with two PMOS devices from K into X1 and X2. It worked, but cost about 7 uA and made the operating point of the tia fail to converge from the initial values, which is described in `dc_sweep_cold_start.md`.

## The followers at ss_cold

The followers did not hold at every corner. At ss, -40 C, 1.62 V a tap near 1.4 V put an nfet_01v8 follower's source, with its body effect, near 0.5 V, below the threshold of the drivers MN1 and MN2 there. The dc sweep at ss_cold jumped into the state with both outputs at 1.3 to 1.55 V at code 68 and stayed there, and the start-up with the 1 ms ramp ended there (Voc 1.256 V). A way out that rests on a follower's threshold cannot be off in normal swing and on in the high state at every corner.

The followers are gone. A current detector (tail MT5, MHA on the tap midpoint, MHB1 and MHB2 on VCM) steers its current into X1 and X2 once the tap midpoint is about 0.1 V above VCM, so the drivers turn on with no threshold of a follower involved. The highop bench solves the operating point of komtrim_analog at code 128 from both outputs nodeset to 1.4 V, and lands at Voc 0.8979 to 0.8987 V at the five corners (CI run at 5691f6e, extracted core); highstart recovers within 2.28 us at every corner in the same run. In normal swing MHB1 and MHB2 still carry 58 to 230 nA each, common to both sides (doc/design_review.rst, T4).

## NMOS detector

At ss, -40 C the PMOS detector needed its source near 1.55 V and had no headroom at the low end of the supply range. The detector is now an NMOS pair on an NMOS tail MNH (15 uA from the bias NB): MHB (32/1) on VCM and MHA (0.5/1) on the tap midpoint TM. MHA carries almost nothing until TM is about 0.15 V above VCM. Its drain feeds the diode MHD, which MHP1 and MHP2 mirror into X1 and X2, and the drivers pull the outputs down. In the clean-clone CI run at e2dae4a the highop bench lands at Voc 0.8978 to 0.9024 V at the five corners, and highstart recovers within 1.73 us at every corner.
