# Trim on transistors over mismatch

Written by tools/trim_record.py from the trim bench's runs at tt in the clean-clone CI run at 2570a6b. Each sample is komtrim_analog in transistors with its own fixed-seed mismatch, trimmed at 27 C and 1.8 V by the production procedure and read again at the same point. The limits are the specification's (trimmed offset within +-0.5 LSB, gain error within +-1 %).

| sample | offset before (LSB) | gain error before (%) | GTRIM | OTRIM | offset after (LSB) | gain error after (%) |
|---|---|---|---|---|---|---|
| 1 | +0.727 | -1.011 | 20 | -1 | +0.229 | -0.015 |
| 2 | -0.164 | +0.745 | 13 | +0 | -0.167 | -0.011 |
| 3 | -0.436 | -0.136 | 17 | +1 | +0.066 | +0.114 |
| 4 | -0.294 | -0.503 | 18 | +1 | +0.209 | -0.005 |
| 5 | -1.054 | -0.650 | 19 | +2 | -0.049 | +0.104 |
| 6 | -0.311 | +0.044 | 16 | +1 | +0.190 | +0.043 |
| 7 | -1.125 | +0.387 | 14 | +2 | -0.135 | -0.121 |
| 8 | -0.609 | -0.744 | 19 | +1 | -0.102 | -0.010 |
| 9 | -0.507 | +1.452 | 10 | +1 | -0.010 | -0.054 |
| 10 | -0.753 | -1.094 | 20 | +2 | +0.227 | -0.117 |
| 11 | -0.792 | -2.532 | 26 | +2 | +0.215 | -0.086 |
| 12 | -0.283 | -0.652 | 19 | +1 | +0.223 | +0.100 |
| 13 | -0.205 | +0.443 | 14 | +0 | -0.210 | -0.057 |
| 14 | -1.583 | -0.609 | 18 | +3 | -0.093 | -0.113 |
| 15 | -1.236 | -0.115 | 16 | +2 | -0.246 | -0.117 |
| 16 | +0.134 | -0.196 | 17 | +0 | +0.135 | +0.053 |

Trimmed offset -0.246 to +0.229 LSB, trimmed gain error -0.121 to +0.114 % over the 16 samples that gave figures.
