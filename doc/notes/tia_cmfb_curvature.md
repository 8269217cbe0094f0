# Triode sense pair and output swing

The sense pair reads the output common mode as the sum of two triode conductances. Mobility degradation makes the conductance of an nfet_03v3_nvt concave in its gate voltage, so at full scale the pair reads low and the loop raises Voc. With the gates directly on OUTP and OUTN, a DC run of the TIA alone with ideal code currents gave a rise of 28 mV (ss, 125 C, 1.62 V) to 43 mV (ff, -40 C, 1.98 V) between mid code and the trim extreme, against a 10 mV budget for the CMFB.

A series OUTP/OUTN string in each load branch cancelled the curvature at tt. Its strength follows 1/(Vgs - Vt) while the error follows the mobility-degradation coefficient, so it left +14 mV at ff, -40 C and -5 mV at ss, -40 C. A single string order also added an odd term, which showed as a Voc offset between code 0 and code 255.

The fix is an eight-unit string of the resistor unit across the outputs with the sense gates on the taps at 3/8 and 5/8. The gates then see a quarter of Vod and the error drops sixteenfold, while the common mode reaches them unchanged. The spread of Voc over all codes and the trim extremes is now 2.1 mV or less at tt, ss hot, ss cold and ff cold. The string loads the outputs differentially with 37.5 kohm (at most 19 uA at the trim extreme).
