# CMFB diode headroom at ss, 125 C

With four-element sense and reference strings the sense node reached 0.41 V at ss, 125 C, 1.62 V, because the triode conductance falls with mobility when hot. The CMFB diode gate VG followed it to 1.08 V and the replica input devices M3A and M3B, whose drains sit on VG, fell into triode. The diode current then no longer matched the tails and Voc came out 31 mV low at the trim extreme in a DC run of the TIA alone.

The strings were cut to two elements, which puts the sense node at 0.09 V at tt and 0.15 V at ss, 125 C. The smaller degeneration exposed the output conductance of the first-stage loads, whose V_DS was 0.115 V above that of the diode, and Voc rose 13 mV at tt. Loads and diode were moved to W=16, L=4 and the drivers widened to W=30 so that X1 and X2 sit within 10 mV of VG. The mid-code Voc error is now -3.3 to +5.0 mV over tt, ss hot, ss cold and ff cold.
