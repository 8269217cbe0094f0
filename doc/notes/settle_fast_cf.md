# Settling at typical against the summing-node excursion

The full-scale step settles in 151 ns at tt against the 120 ns of the stretch row settle_fast. The tail is the feedback pole Rf Cf, 4.6875 kohm and 5.2 pF (four 25 x 25 um plates a side), near 24 ns, and 0.5 LSB of a 1.2 V step takes 6.2 time constants of it.

Cf at three plates a side (3.9 pF) was tried on the redrawn core at b9a4bad, in the schematic and in the layout script (the two capacitor rows `SUMP SUMN SUMP` and `SUMN SUMP SUMN`), with `signoff sim signoff/komtrim.toml step --corner tt,ss_hot_rlow -j 2` on the extracted core.

| Cf a side | corner | settle_ns | sum_dip_mv |
|---|---|---|---|
| 5.2 pF | tt | 151.2 (CI at e2dae4a) | 75.6 (CI at e2dae4a) |
| 5.2 pF | ss_hot_rlow | 152.0 | 88.5 |
| 3.9 pF | tt | 110.6 | 85.1 |
| 3.9 pF | ss_hot_rlow | 111.5 | 99.4 |

Three plates meet settle_fast, but the summing nodes then move 99.4 mV at ss_hot_rlow against the 100 mV of the row sum_excursion, which leaves no margin for the array's drawn wiring. Cf holds the summing nodes while the output stage slews, so any Cf that settles within 120 ns takes that margin. Four plates were kept, and settle_fast stays a missed stretch row.
