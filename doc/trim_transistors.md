# Trim on transistors over mismatch

Written by tools/trim_record.py from the trim bench's runs at tt in the clean-clone CI run at e2dae4a. Each sample is komtrim_analog in transistors with its own fixed-seed mismatch, trimmed at 27 C and 1.8 V by the production procedure and read again at the same point. The limits are the specification's (trimmed offset within +-0.5 LSB, gain error within +-1 %).

| sample | offset before (LSB) | gain error before (%) | GTRIM | OTRIM | offset after (LSB) | gain error after (%) |
|---|---|---|---|---|---|---|
| 1 | +0.310 | -1.086 | 20 | -1 | -0.184 | -0.090 |
| 2 | +0.646 | +0.683 | 13 | -1 | +0.134 | -0.074 |
| 3 | -0.591 | -0.615 | 18 | +1 | -0.092 | -0.118 |
| 4 | -1.010 | -1.237 | 21 | +2 | -0.008 | +0.001 |
| 5 | +0.375 | -0.823 | 19 | -1 | -0.120 | -0.069 |
| 6 | -0.893 | -0.086 | 16 | +2 | +0.114 | -0.088 |
| 7 | -0.784 | +0.641 | 13 | +2 | +0.205 | -0.121 |
| 8 | -0.835 | -1.365 | 22 | +2 | +0.175 | +0.106 |
| 9 | -0.182 | +0.489 | 14 | +0 | -0.184 | -0.010 |
| 10 | +0.315 | -1.092 | 20 | -1 | -0.182 | -0.112 |
| 11 | +0.741 | -1.997 | 24 | -2 | -0.236 | -0.027 |
| 12 | -0.047 | -0.741 | 19 | +0 | -0.042 | +0.012 |
| 13 | +0.337 | -0.342 | 17 | -1 | -0.163 | -0.089 |
| 14 | -0.235 | -1.081 | 20 | +0 | -0.232 | -0.082 |
| 15 | +1.371 | -0.365 | 17 | -3 | -0.118 | -0.120 |
| 16 | +0.873 | -0.150 | 17 | -2 | -0.116 | +0.097 |

Trimmed offset -0.236 to +0.205 LSB, trimmed gain error -0.121 to +0.106 % over the 16 samples that gave figures.
