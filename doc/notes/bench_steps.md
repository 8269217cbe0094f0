# Bench time steps and the demo

Three faults of the benches made CI slow or broke the demo.

The dc sweep changed the code as a step with no breakpoint. At ff_cold the switch-driver latches regenerate within picoseconds, so the solver cut its step to about 1 ps at every code change, and it needed over a hundred points to grow the step back: 20 codes took 1,603 time points and 235 s, and whole ff_cold sweeps ran into their 15-minute limit. A pulse source (vtick) now marks every code edge as a breakpoint, and the code ramps over 200 ps from it: the same 20 codes take 581 points and 46 s, and a whole ff_cold sweep 5 min 17 s.

The step deck's print step of 0.2 ns was also its largest step, since ngspice takes the print step as the largest step when none is given. The deck now gives its largest step, 1 ns, which still resolves the settling band, with the edges as breakpoints; a step run at tt takes 2 min 44 s. startup and highstart give theirs too (5 ns at least).

`make demo` still expected the 256 points of a .dc sweep and stopped on a fresh clone with 'demo: Vod: expected 256 values, got 1345'. It had no test, so nothing saw the change of deck. The demo now reads the staircase through komtrim.post, prints its progress, and finished in 3 min 43 s at 781305f. Its tests run its two decks in ngspice on a short case (the first six codes and the first full-scale step) and its parsing on waveforms shaped like the staircase.

The demo then ran its two benches one after the other, and `make demo` took 237 s on a fresh clone. They now run at once, each in its own folder and its own single-threaded ngspice, and at 37cb4d2 `make demo` took 1 min 45 s on a fresh clone with a load average of 3 to 4.4 on the 8 cores. The step run sets that time (98 s, against 77 s for the sweep), and installing the packages and `make all` take about 12 s before it. The demo simulates the schematic core, so its settling and summing-node figures come out lower than the extracted core's in the sign-off run (145 ns and 71 mV at tt, against 153 ns and 84 mV), and its table names that view.

## CI time after the core's changes

The clean-clone `.ci/run` at b96c535 took 3,603 s (60.1 minutes, rc 0) on this 8-core machine with nothing else running, against the 60 minutes that the core's issue allowed. Its sign-off of komtrim took 3,339 s. The run folders' first and last file times give these wall-clock minutes summed over each bench's runs, with eight runs at a time: dcsweep 186.4 (58 runs), loop 84.2 (68), model 54.3 (5), trim 34.6 (32), step 18.2 (5), carry 17.9 (5), lowsupply 9.9, startup 9.2, highstart 7.4, idd 3.3, model_fit 2.5, noise 1.5, highop 1.2, flow 1.0, vi_loop 0.2; 431.8 in all, so the run is bound by its CPU.

The model bench spent about ten minutes a corner in one clocked transient of the whole DAC in transistors through 24 codes, held to steps of 1 ns although it reads only settled holds. The clocked deck (`komtrim.model.clocked_deck`) now allows steps of 5 ns; the clock and code edges stay breakpoints of their sources. On the tt run's deck of that CI run, alone on the machine, the transistor run took 144 s against 330 s, with 4,728 time points against 14,831, and its 48 readings moved by 2.1e-5 LSB at most. `signoff sim signoff/komtrim.toml model --corner tt -j 1` then took 3 min 40 s and gave model_err_lsb 0.008256 (0.0082773 in the CI run) and model_err_bits_lsb 0.030251.

The clean-clone `.ci/run` at c5cc99e, with the 5 ns clocked steps and the loop bench's separate operating point gone, took 3,752 s (62.5 minutes, rc 0), against 3,603 s at b96c535. The model bench fell from 54.3 to 23.5 summed minutes, but the same decks ran slower on the machine in that run: dcsweep 205.9 against 186.4 minutes with no change to it, step 21.5 against 18.2, the Python tests 85 s against 64 s, and the loop 95.5 against 84.2 minutes with one pseudo-transient fewer in thirteen. Summed over every bench it came to 435.9 minutes against 431.8. CI within 60 minutes is therefore not shown on this machine: the work of the run fell by about 38 CPU minutes (the model bench's 31 and about a thirteenth of the loop's), which the slower machine took back.

A shorter dcsweep was tried and not kept. On the tt run deck of the b96c535 CI run, run by hand with ngspice beside an unchanged copy of the deck, the code edge was made 10 ns long with the tick pulse's fall right after its rise (`pulse(0 1 3u 10n 10n 0 3u)`), in place of 200 ps with the fall just before the next edge. The sweep took 1,365 time points in place of 6,895, but 342 s of CPU against 289 s, since a longer first step after each edge needs more Newton iterations. The sweep's time goes into the iterations at its edges, not into its points, so the deck was left as it is.
