# Glitch at a code change

In the full-scale step of the step bench, Vod first moves against the step. When the switches change, the step current is drawn through Cf from the output before the loop answers, and the summing-node dip (sum_dip_mv) carries the outputs the wrong way. At tt the move peaks at 72.0 mV about 2.4 ns after the applying CLK falling edge, and Vod is back at its start value about 4.4 ns after the edge.

glitch_mv is the largest move of Vod against the direction of the step, from the applying edge until Vod has passed its value at the edge by 10 % of the step, and the worse of the two steps. The window is not closed at the first crossing of the start value, because the switch drivers' feedthrough first carries Vod up to 3.8 mV the right way within 0.5 ns of the edge, and a window closed there reads a glitch of zero. Once the step has covered 10 % of its size, a move back past the start value would be ringing of the whole step, which settle_ns already covers.

| step | glitch at tt |
|---|---|
| 0 to 255 | 72.0 mV |
| 255 to 0 | 71.6 mV |

These come from `signoff sim signoff/komtrim.toml dcsweep step loop noise --corner tt --samples 0 --at gtrim=16 --at otrim=0 -j 2` at fc3217a, with the extracted tia. The solver takes steps of up to 1 ns around the peak, so the true peak between saved points can be a few millivolts higher.
