# Triode row wired with one sense string twice

The first layout of the triode row repeated the plus-side sense string in the mirrored half of the row, so MSP1 and MSP2 were drawn twice on GP and SP and MSN1 and MSN2 were missing. LVS reported 6 nfet_03v3_nvt devices in the layout against 8 in the schematic (parallel ones counted as one), with GN, SM and SN unmatched.

The mirrored half now carries MSN2 (SM, GN, VSS) and MSN1 (SN, GN, SM). The row is written as one table of size and nets per cell, so that the two halves can be compared line by line. After the fix LVS matched 42 devices and 10 ports.
