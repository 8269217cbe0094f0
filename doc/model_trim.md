# Trim procedure on the model

Written by `python3 -m komtrim.modelsweep` (`make model-sweeps`) at commit ee4852c, from the model parameters in build/model/fit/spec/model_fit/tt/model_parameters.spice.

The production trim procedure (komtrim.trim) was run on the Verilog-A model at tt, 27 C and 1.8 V for 1000 cases. Each case sets the model's gain error to a value drawn uniformly within +-3.5 % through its parameter iunit, and adds an offset drawn uniformly within +-14 LSB to its own through vos (seed 20261225). The limits are the specification's trimmed offset (+-0.5 LSB) and gain error (+-1 %).

| result | value |
|---|---|
| cases | 1000 |
| cases the procedure refused | 0 |
| cases outside a limit after trim | 0 |
| trimmed offset, least and greatest | -0.251 LSB, +0.251 LSB |
| trimmed gain error, least and greatest | -0.131 %, +0.125 % |
| GTRIM used | 3 to 30 |
| OTRIM used | -28 to 28 |
