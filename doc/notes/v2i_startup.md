# v2i start-up

The op-amps take their bias from I_REF through the bias block, so the whole reference has a zero-current state. A transient that started from that state (pass gate at VDD, bias nodes discharged, VDD already at 1.8 V) with the start-up device disabled stayed there for the full 10 us, with the IREF node at 0.30 V and VCM at 0 V.

The start-up device is a weak pull-up (pfet_01v8, L=15) on the node START, which an nfet with its gate on IREF clears once the bias diode conducts. While START is high, MU3 pulls the pass gate low, so the pass device and the I_REF copy conduct and the bias block starts. In running state START sits within a few mV of VSS and MU3 is off. From the zero state the reference recovered at tt, ss_hot, ss_hot_rlow, ss_cold, ff_cold and ff at 125 C, 1.62 V. With a 1 us VDD ramp, I_REF settled to 0.5 % within 0.65 us and VCM to 5 mV within 1.6 us of VDD reaching 90 % at those corners.
