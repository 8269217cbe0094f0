# Long pfet_01v8 at the slow corner

A pfet_01v8 of W=0.42 and L=20 stops every ss run with "Fatal: Pclm is not positive" from the BSIM parameter check, while tt runs. The start-up pull-up in v2i was first drawn at that size. It now uses L=15, which runs at tt, ss and ff and gives 0.4 to 0.5 uA at 1.62 V. Check a new long device at ss before relying on it.

The nfet_03v3_nvt models cover L from 0.5 to 0.9 um only. Any other length ends the run with "could not find a valid modelname".
