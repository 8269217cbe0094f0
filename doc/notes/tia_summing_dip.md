# Summing-node excursion in a full-scale step

The first compensation (0.53 pF Miller capacitor, 1.1 kohm nulling resistor, drivers W=40, L=1) let the summing node fall 126 mV in a full-scale step of ideal currents at tt, against a budget of 100 mV. The step current is first drawn through Cf from the output node, whose impedance at high frequency is about (1 + C_X/Cc)/gm2, so raising the loop unity-gain frequency alone moved the excursion by only a few millivolts.

The drivers were reduced to W=30, L=0.5 to cut the capacitance on X1 and X2, the input degeneration to one unit, and the nulling resistor raised to 4.4 kohm (res_high_po_1p41, L=18). The excursion is now 68 mV at tt and at most 81 mV at ss, -40 C, 1.62 V, with the phase margin of the differential loop above 85 degrees.
