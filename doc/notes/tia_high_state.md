# TIA state with both outputs high

Without an escape path the TIA has a second stable state. Started with both outputs at 1.8 V (tt, 27 C, ideal code-128 currents into the summing nodes), the outputs were still at 1.77 V after 3 us. The summing nodes sit near 1.47 V in that state, so the PMOS input pair and its replica are off, the CMFB diode gets no current and X1 and X2 stay low with the drivers off.

The fix is a detector on the sense taps. MK1 and MK2 hold node K at VDD whenever either tap is more than about 0.5 V below VDD, which covers every code and trim in normal operation. With both taps near VDD only the weak pull-down MKS acts, K falls and MKP1 and MKP2 pull X1 and X2 up, so the drivers pull the outputs down until the input pair takes over. In runs of the same kind the output common mode is back below 0.95 V within 46 ns at tt and 134 ns at ss, -40 C, 1.62 V, and the whole analog part released from both outputs at VDD settles to within 5 mV of its final Voc by 200 ns at tt. In normal operation MKP1 and MKP2 leak less than 0.1 pA (tt, ss cold, ff hot), so Voc and the transfer are unchanged. MKS costs about 7 uA.
