# Summing-node excursion in a full-scale step

The first compensation (0.53 pF Miller capacitor, 1.1 kohm nulling resistor, drivers W=40, L=1) let the summing node fall 126 mV in a full-scale step of ideal currents at tt, against a budget of 100 mV. The step current is first drawn through Cf from the output node, whose impedance at high frequency is about (1 + C_X/Cc)/gm2, so raising the loop unity-gain frequency alone moved the excursion by only a few millivolts.

The drivers were reduced to W=30, L=0.5 to cut the capacitance on X1 and X2, the input degeneration to one unit, and the nulling resistor raised to 4.4 kohm (res_high_po_1p41, L=18). The excursion is now 68 mV at tt and at most 81 mV at ss, -40 C, 1.62 V, with the phase margin of the differential loop above 85 degrees.

## Margin at ss_hot_rlow

On the extracted core the excursion reached 98.6 mV at ss_hot_rlow (CI run at 2570a6b), 1.4 mV inside its 100 mV row, and 99.5 mV with the 80/0.35 input pair of a later trial. While the output slews, the degenerated pair needs more input to steer its tail current, and that input is the summing-node excursion. RS1 was cut to two units in parallel (2.34 kohm between the split tails) and the Miller capacitors raised to 18 x 18 um to keep the differential margin, and the core at eac98e7 gives 88.1 mV at ss_hot_rlow and 82.4 mV at ss_hot (`signoff sim signoff/komtrim.toml step --corner ss_hot_rlow,ss_hot -j 2`). The schematic core gave 90.0, 79.9 and 75.2 mV at ss_hot_rlow with one, two and three units (doc/notes/tia_cm_loop.md).
