# Trim on transistors over mismatch

Written by tools/trim_record.py from the trim bench's runs at tt in the clean-clone CI run at c5cc99e. Each sample is komtrim_analog in transistors with its own fixed-seed mismatch, trimmed at 27 C and 1.8 V by the production procedure and read again at the same point. The limits are the specification's (trimmed offset within +-0.5 LSB, gain error within +-1 %).

| sample | offset before (LSB) | gain error before (%) | GTRIM | OTRIM | offset after (LSB) | gain error after (%) |
|---|---|---|---|---|---|---|
| 1 | +0.810 | -0.657 | 19 | -2 | -0.187 | +0.078 |
| 2 | -0.072 | -1.484 | 22 | +0 | -0.068 | -0.003 |
| 3 | +0.134 | +0.584 | 14 | +0 | +0.131 | +0.079 |
| 4 | +1.965 | -0.498 | 18 | -4 | -0.010 | -0.006 |
| 5 | +0.685 | +0.250 | 15 | -1 | +0.183 | -0.001 |
| 6 | +0.228 | +0.323 | 15 | +0 | +0.228 | +0.066 |
| 7 | +0.425 | -1.793 | 23 | -1 | -0.067 | -0.079 |
| 8 | +0.117 | +0.224 | 15 | +0 | +0.116 | -0.028 |
| 9 | -0.478 | -0.960 | 20 | +1 | +0.035 | +0.021 |
| 10 | -0.090 | -2.305 | 25 | +0 | -0.080 | -0.104 |
| 11 | +0.839 | -0.858 | 19 | -2 | -0.134 | -0.109 |
| 12 | -0.323 | -0.287 | 17 | +1 | +0.179 | -0.038 |
| 13 | -1.129 | -0.563 | 18 | +2 | -0.136 | -0.070 |
| 14 | -0.388 | -1.386 | 22 | +1 | +0.125 | +0.090 |
| 15 | +0.102 | -0.743 | 19 | +0 | +0.106 | -0.004 |
| 16 | +0.960 | -1.693 | 23 | -2 | -0.023 | +0.030 |

Trimmed offset -0.187 to +0.228 LSB, trimmed gain error -0.109 to +0.090 % over the 16 samples that gave figures.
