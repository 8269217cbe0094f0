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
