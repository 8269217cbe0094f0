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

The fast transistors at 125 C, which no sign-off corner held, cost the common-mode loop its margin (doc/notes/tia_cm_fast_hot.md), and the locked rows pm_dm_fast_hot and pm_cm_fast_hot now run the loop bench there in CI. The range around the corners was then to be swept once for every loop and step figure: slow, typical and fast transistors with the passives of their corners, at -40, 27 and 125 C and at 1.62 and 1.98 V, with the trim extremes on the loop. Only part of it ran.

| run | circuit | points | pm_dm | pm_cm | cm_phase_floor |
|---|---|---|---|---|---|
| `signoff sim signoff/komtrim.toml loop --corner tt --at temp=-40,27,125 --at vdd=1.62,1.98 --at gtrim=0,16,31 --at otrim=-31,0,31 -j 5` | b9a4bad, extracted core | tt, six points, nine trims each | 63.2 deg (-40 C, 1.98 V, GTRIM 31, OTRIM 0) | 69.0 deg (125 C, 1.98 V, GTRIM 31, OTRIM -31) | 62.9 deg (-40 C, 1.98 V, GTRIM 31, OTRIM 0) |
| `signoff sim signoff/komtrim.toml loop --corner ff_cold --at temp=125 --at vdd=1.62,1.98 --at gtrim=0,16,31 --at otrim=-31,0,31 -j 3` | 11bd0c8, the same core | ff, 125 C, both supplies, nine trims each | 72.4 deg (1.62 V) | 63.7 deg (1.98 V, GTRIM 31, OTRIM 31) | 64.1 deg (1.98 V) |

By temperature and supply, tt gave these least figures over its nine trims:

| tt | pm_dm | pm_cm | cm_phase_floor |
|---|---|---|---|
| -40 C, 1.62 V | 65.5 deg | 71.7 deg | 63.7 deg |
| -40 C, 1.98 V | 63.2 deg | 71.9 deg | 62.9 deg |
| 27 C, 1.62 V | 72.1 deg | 72.6 deg | 67.0 deg |
| 27 C, 1.98 V | 69.9 deg | 72.4 deg | 65.3 deg |
| 125 C, 1.62 V | 74.7 deg | 69.5 deg | 68.5 deg |
| 125 C, 1.98 V | 74.6 deg | 69.0 deg | 67.4 deg |

At tt the differential loop has its least margin cold and at the high supply, as at ff_cold, and the common-mode loop hot, as with fast transistors. b9a4bad has the doubled diode branch but not the larger integrator and VCM op-amp of 3c0bb9f. The final core (3c0bb9f) was run at tt at seven of those points, each at GTRIM 0 with OTRIM -31 or 31, with the bench's pseudo-transient of that commit (100 ns steps after a first Newton try) before the run was stopped. It gave cm_phase_floor 57.7 deg at -40 C, 1.98 V, OTRIM 31, and 58.2 deg at -40 C, 1.62 V, OTRIM -31, against 63.1 and 63.7 deg at the same points before, so the larger integrator takes about 5 deg of floor in the cold. At e6db59e, ff, 125 C, 1.98 V, GTRIM 31, OTRIM 31 gave pm_cm 66.3 deg, pm_dm 74.3 deg and a floor of 63.5 deg.

What did not run: the loop with slow transistors at -40 and 27 C, and ss_cold and ff_cold away from their own points, because the loop bench's pseudo-transient stalls with slow transistors and high resistors at 27 C and -40 C (doc/notes/loop_bench_time.md). Every setting tried that cured those points failed at a sign-off corner, so the bench kept the one CI runs. The step bench over the range was started at e6db59e and stopped after two of its thirty points to leave the machine to the clean-clone CI run. Both are listed in signoff/pending. Whether the five corners hold the worst case is therefore shown for tt and for fast transistors at 125 C only: at tt the worst points lie at the ends of the temperature range, where ss_cold, ss_hot and ff_cold sit, and fast transistors at 125 C needed rows of their own.
