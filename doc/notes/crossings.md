# Crossings of the specification's ranges

The five sign-off corners leave out some combinations that the specification's ranges allow. Each block's shortest bench was run once outside CI at four crossings, with the configuration `signoff/crossings/komtrim_crossings.toml` (`make crossings`). That configuration has no limits of its own, so its figures were compared with the rows of `signoff/komtrim.limits.toml` and the project's own rows.

| crossing | process | res, cap | VDD | temperature |
|---|---|---|---|---|
| ss_cold_rhigh | ss | high | 1.62 V | -40 C |
| ff_hot | ff | low | 1.62 V | 125 C |
| ff_cold_rhigh | ff | high | 1.98 V | -40 C |
| ss_cold_hivdd | ss | low | 1.98 V | -40 C |

ss transistors with low resistors at -40 C are the sign-off corner ss_cold itself.

## Runs

The idd, highstart, trim, loop, vi_loop and startup runs were made by `make crossings` at commit 797a5b7, on the schematics with their estimated wire loads (the tia was not drawn yet). The two DC sweeps were made at commit d86357c with `signoff sim signoff/crossings/komtrim_crossings.toml dcsweep --corner ss_cold_rhigh,ff_hot --samples 0 -j 2 --at gtrim=16 --at otrim=0`, on the schematics. The tia schematic had lost its wire loads by then, which leaves a DC figure unchanged. Loops, sweeps and start-up ran at GTRIM 16 and OTRIM 0, start-up with the 1 us ramp only, and no mismatch sample was run.

| figure | limit | ss_cold_rhigh | ff_hot | ff_cold_rhigh | ss_cold_hivdd |
|---|---|---|---|---|---|
| idd_ma (code 255) | 1.5 | 0.708 | 0.924 | 0.759 | 0.997 |
| highstart_us | 10 | 2.52 | 1.19 | 1.79 | 1.22 |
| highstart_voc_v | 0.875 to 0.925 | 0.8982 | 0.8953 | 0.8985 | 0.8989 |
| trim gain_error_pct | -1 to 1 | -0.096 | -0.241 | -0.041 | -0.115 |
| trim offset_lsb | -0.5 to 0.5 | -0.0004 | -0.0010 | -0.0002 | -0.0005 |
| loop pm_dm_deg | 55 | 100.3 | 83.5 | 102.1 | 90.4 |
| loop pm_cm_deg | 55 | 70.4 | 66.9 | 73.8 | 69.2 |
| vi_loop pm_deg (least of both loops) | 55 | 85.5 | 73.3 | 85.1 | 74.7 |
| vi_loop iref_ua | | 7.28 | 8.78 | 7.17 | 9.70 |
| startup_us (1 us ramp) | 10 | 4.55 | 3.65 | 3.63 | 3.22 |
| reset_vod_v | -0.55 | -0.5956 | -0.5933 | -0.5959 | -0.5955 |
| dcsweep span_v | 1.1594 to 1.2312 | 1.1912 | 1.1866 | | |
| dcsweep dnl_max_lsb | 0.5 | 0.0002 | 0.0009 | | |
| dcsweep inl_max_lsb | 1 | 0.004 | 0.019 | | |
| dcsweep vocm_min_v, vocm_max_v | 0.875 to 0.925 | 0.8982, 0.8982 | 0.8953, 0.8953 | | |

The trim bench trims at 27 C and 1.8 V in the crossing's process and resistors, then reads the gain error at the crossing's supply and temperature.

## Result

Every block worked at every crossing, and every figure met its row. The least margins are the trimmed gain error at ff_hot (-0.24 %, the point that the lvt drivers MN1 and MN2 were chosen for, see gain_drift_ff_hot.md) and the common-mode phase margin at ff_hot (66.9 deg). No row was added for a crossing.

## Range around the corners

The fast transistors at 125 C, which no sign-off corner held, cost the common-mode loop its margin (doc/notes/tia_cm_fast_hot.md), and the locked rows pm_dm_fast_hot and pm_cm_fast_hot now run the loop bench there in CI. The range around the corners was then swept once for every loop and step figure, on the extracted core of 12c5e70 (the circuit of e6db59e): slow, typical and fast transistors, each with the resistors and capacitors that the sign-off corners give it, at -40, 27 and 125 C and at 1.62 and 1.98 V.

    signoff sim signoff/komtrim.toml loop --corner tt,ss_hot,ss_hot_rlow,ss_cold,ff_cold --at temp=-40,27,125 --at vdd=1.62,1.98 --at gtrim=0,31 --at otrim=-31,0,31 --samples 0 -j 5
    signoff sim signoff/komtrim.toml step --corner tt,ss_hot,ss_hot_rlow,ss_cold,ff_cold --at temp=-40,27,125 --at vdd=1.62,1.98 --samples 0 -j 2

`--at` replaces each corner's own temperature and supply, so a corner's name here stands for its transistors and passives only. The loop ran at the six trim extremes (GTRIM 0 and 31, each with OTRIM -31, 0 and 31): 180 runs, and every one finished. With the pseudo-transient of the committed bench (1 us steps) the loop deck stalls at some of these points (doc/notes/loop_bench_time.md), so the sweep ran in a copy of the project whose `benches/loopgain.inc` had `optran 0 0 0 100n 40u 0` in place of `optran 0 0 0 1u 40u 0` and was otherwise unchanged. That copy also still solved the separate operating point that the committed bench no longer solves, which reads nothing. At ss_cold, -40 C, 1.62 V (the corner's own point) its six trim points agree with the loop runs of the clean-clone CI run of e6db59e within 0.01 deg on pm_dm and cm_phase_floor and within 0.1 deg on pm_cm. At ff_cold's own point they do not agree everywhere: at GTRIM 0, OTRIM 0 the copy gave pm_dm 66.10, pm_cm 73.46 and cm_phase_floor 58.78 deg with a common-mode crossover of 3.41 MHz, and the committed bench in the clean-clone CI runs of b96c535 and c5cc99e gave 65.80, 72.85 and 55.81 deg with 3.18 MHz. The two pseudo-transients end at operating points that differ enough to move the common-mode loop, so the operating point at the end of 40 us is not the same settled point at every trim point, and a figure of this sweep may differ from what the committed bench would give at the same point, as it does by 3.0 deg on the floor there. Only these two corners' points were compared.

### Loop

Least pm_dm / pm_cm / cm_phase_floor in deg over the six trim points; a sign-off corner's own point is in bold.

| transistors, passives | -40 C, 1.62 V | -40 C, 1.98 V | 27 C, 1.62 V | 27 C, 1.98 V | 125 C, 1.62 V | 125 C, 1.98 V |
|---|---|---|---|---|---|---|
| tt | 65.6 / 74.0 / 58.2 | 62.5 / 73.8 / 57.5 | 72.1 / 75.0 / 61.6 | 70.0 / 74.7 / 61.1 | 75.1 / 72.1 / 63.4 | 74.2 / 71.4 / 62.5 |
| ss, res and cap high (ss_hot) | 66.2 / 74.7 / 59.0 | 62.2 / 74.4 / 57.3 | 73.8 / 75.6 / 61.4 | 70.8 / 75.3 / 60.6 | **77.7 / 75.0 / 63.0** | 76.1 / 74.6 / 62.2 |
| ss, res low, cap high (ss_hot_rlow) | 70.3 / 75.9 / 63.3 | 66.9 / 75.5 / 60.1 | 76.4 / 75.9 / 65.0 | 74.4 / 75.6 / 63.3 | **77.9 / 71.2 / 66.0** | 77.1 / 70.0 / 64.6 |
| ss, res and cap low (ss_cold) | **67.1 / 73.4 / 61.8** | 64.7 / 73.2 / 58.5 | 70.1 / 73.1 / 63.4 | 68.8 / 72.7 / 61.7 | 69.7 / 67.5 / 64.3 | 69.2 / 66.0 / 62.9 |
| ff, res and cap low (ff_cold) | 65.1 / 73.6 / 59.0 | **62.9 / 73.3 / 58.7** | 69.9 / 74.1 / 62.9 | 68.6 / 73.8 / 62.4 | 72.3 / 67.2 / 64.2 | 72.1 / 66.2 / 63.2 |

| figure | limit | worst over the range | where | worst at the corners' own points in this sweep | worst of the CI run at c5cc99e (nine trims, committed bench) |
|---|---|---|---|---|---|
| pm_dm | at least 55 deg | 62.2 deg | ss, res and cap high, -40 C, 1.98 V, GTRIM 31, OTRIM 0 | 62.9 deg (ff_cold) | 62.9 deg (ff_cold, GTRIM 31, OTRIM 0) |
| pm_cm | at least 55 deg | 66.0 deg | ss, res and cap low, 125 C, 1.98 V, GTRIM 31, OTRIM -31 | 71.2 deg (ss_hot_rlow) | 71.1 deg (ss_hot_rlow, GTRIM 31, OTRIM 31); 66.2 deg at the pm_cm_fast_hot points |
| cm_phase_floor | at least 30 deg | 57.3 deg | ss, res and cap high, -40 C, 1.98 V, GTRIM 0, OTRIM -31 | 58.7 deg (ff_cold) | 55.8 deg (ff_cold, GTRIM 0, OTRIM 0) |

The five corners do not hold the worst case of the loops, but every point of the range meets its row with margin. The differential loop has its least margin cold and at the high supply with any transistors, where ff_cold sits and ss_hot's transistors give 0.7 deg less. The common-mode loop has its least margin hot with low resistors and capacitors, slow or fast transistors alike (66.0 and 66.2 deg at 1.98 V), which no corner holds; the locked row pm_cm_fast_hot holds the fast half of it. The common-mode floor is least cold; in this sweep it is 1.4 deg under ff_cold's point, and the committed bench gives 55.8 deg at ff_cold itself (above), so the floor has at least 25 deg of margin on either reading.

### Step

settle_ns and sum_dip_mv, at the full-scale step of the bench:

| transistors, passives | -40 C, 1.62 V | -40 C, 1.98 V | 27 C, 1.62 V | 27 C, 1.98 V | 125 C, 1.62 V | 125 C, 1.98 V |
|---|---|---|---|---|---|---|
| tt | 146.2 ns, 68.4 mV | 146.1 ns, 66.6 mV | 150.7 ns, 77.2 mV | 150.5 ns, 76.1 mV | 159.6 ns, 86.8 mV | 159.2 ns, 86.8 mV |
| ss, res and cap high (ss_hot) | 185.2 ns, 64.8 mV | 184.8 ns, 62.5 mV | 190.7 ns, 72.8 mV | 190.5 ns, 70.9 mV | **202.0 ns, 82.4 mV** | 201.7 ns, 79.9 mV |
| ss, res low, cap high (ss_hot_rlow) | 139.8 ns, 69.5 mV | 139.3 ns, 67.4 mV | 143.8 ns, 79.0 mV | 143.5 ns, 77.4 mV | **151.9 ns, 88.4 mV** | 151.5 ns, 89.0 mV |
| ss, res and cap low (ss_cold) | **110.5 ns, 75.7 mV** | 110.2 ns, 72.6 mV | 113.8 ns, 85.4 mV | 113.4 ns, 83.7 mV | 120.0 ns, 96.8 mV | 119.6 ns, 95.9 mV |
| ff, res and cap low (ff_cold) | 111.5 ns, 74.2 mV | **111.5 ns, 72.3 mV** | 115.0 ns, 83.0 mV | 114.8 ns, 82.8 mV | 121.4 ns, 97.2 mV | 120.9 ns, 95.9 mV |

| figure | limit | worst over the range | where | worst at the corners' own points |
|---|---|---|---|---|
| settle | at most 250 ns | 202.0 ns | ss_hot's own point (125 C, 1.62 V) | 202.0 ns (ss_hot) |
| sum_excursion (sum_dip_mv) | at most 100 mV | 97.2 mV | ff, res and cap low, 125 C, 1.62 V | 88.4 mV (ss_hot_rlow) |

Settling is held by ss_hot, whose high resistors and capacitors set the Rf Cf tail. The summing-node excursion is not: it is largest hot with low resistors and low capacitors, with fast or slow transistors (97.2 and 96.8 mV), 8.8 mV above the worst corner and 2.8 mV inside the row. The core of 43a0f40 gave 97.0 mV at the fast point, so neither change of the core moved it. It meets the row at every point, so no design change was made here; it is the thinnest margin of the range.
