# Narrow long nfet_01v8 at ss, 125 C

An nfet_01v8 of W=0.42, L=20 with the drain and source squares that the kit symbol computes (nrd = nrs = 0.29/W) drew 109 uA instead of about 1.5 uA at ss, 125 C (Vgs 1.62 V, Vds 0.75 V). The same device with nrd = nrs = 0, or with W=1, behaves. In the TIA this device is the weak pull-down of the high-state detector, and the excess current pulled the detector node down, turned the kick devices partly on and moved Voc by tens of millivolts at ss hot only.

The pull-down is now W=1, L=20. Long devices should use W of 1 um or more, or be checked hot before use.
