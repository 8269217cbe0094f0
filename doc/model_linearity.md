# Linearity of the model over mismatch

Written by `python3 -m komtrim.modelsweep` (`make model-sweeps`) at commit ee4852c with uncommitted changes, from the model parameters in build/model/fit/spec/model_fit/tt/model_parameters.spice.

The 256-code transfer of the Verilog-A model at tt, 27 C and 1.8 V was swept for 1000 mismatch samples. In each sample every array cell's weight is drawn with a relative sigma of 1.5 % divided by the square root of its units (the matching budget of one unit source, seed 20261225). The model represents mismatch of the cell currents only, so these figures leave out the tia's nonlinearity beyond its fitted cubic and any code-dependent error of the switches. DNL and INL are taken against the end-point line.

| figure | DNL (LSB) | INL (LSB) |
|---|---|---|
| median of the samples' largest | 0.145 | 0.200 |
| 99th percentile | 0.277 | 0.394 |
| largest | 0.323 | 0.507 |
| samples over the limit (0.5 and 1 LSB) | 0 | 0 |
