# Gain drift at ff, 125 C

With ff transistors and low resistors, the gain trimmed at 27 C and 1.8 V drifts out of the gain_error row at 125 C. The trim bench gave -1.71 % at 1.62 V and -1.64 % at 1.98 V, against +0.08 % and +0.11 % at -40 C. Both runs trimmed to GTRIM 18 and OTRIM 0.

```
signoff sim signoff/komtrim.toml trim --corner ff_cold --samples 0 --at vdd=1.62,1.98 --at temp=-40,125 -j 2
```

## Cause

The loss is in the tia and not in the current. Operating points of komtrim_analog at GTRIM 18 and code 0 were compared at ff, res low, with ammeters in series with the array, the offset trim and the IREF line. The supply plays no part, because the same point at 125 C and 1.8 V gives the same summing-node error as at 1.62 V.

| quantity | 27 C, 1.8 V | 125 C, 1.62 V |
|---|---|---|
| Vod at code 0 | -0.59748 V | -0.58743 V |
| I_REF | 9.342 uA | 8.826 uA |
| array current over 255/16 I_REF | 0.99964 | 0.99970 |
| v2i op-amp error, V(FB) - VREF | 0.02 mV | 0.08 mV |
| off-side switch leakage into SUMP | 0.15 nA | 2.0 nA |
| offset trim current at OTRIM 0 | 0.02 nA | 0.24 nA |
| V(SUMP) - V(SUMN) | 2.62 mV | 12.76 mV |
| tia XM2 V_SD, V_DSAT | 0.336 V, 0.186 V | 0.212 V, 0.233 V |
| tia XM1 V_SD, V_DSAT | 0.419 V, 0.185 V | 0.309 V, 0.223 V |
| tia XM1 threshold | 0.378 V | 0.197 V |
| tia XMN2 V_GS | 0.821 V | 0.797 V |
| first-stage gain, (X2 - X1) / (SUMP - SUMN) | 31 | 7.5 |

The reference, the array, the switch drivers and the offset trim hold their ratio to within 0.01 % between the two points. The product of I_REF and the tia transimpedance, less the summing-node error, moves by +0.07 %. The summing-node error alone accounts for -1.69 % of span.

The input pair (pfet_01v8_lvt) has its sources at V_SUM plus its own V_SG, and its drains at the gates of the second-stage nfet_01v8 drivers. At ff, 125 C the lvt threshold falls to 0.2 V, so the sources drop by 0.15 V, while the driver gates drop by only 25 mV because the drivers need more overdrive hot. The pair leaves saturation on the side whose driver carries more current, and the first-stage gain falls from 31 to 7.5. The DC loop gain is then about 46, so the summing nodes differ by 12.8 mV at full scale and the span shrinks by 2.1 % instead of 0.4 % at the trim point.

## Fix

The second-stage drivers MN1 and MN2 of komtrim_tia are now nfet_01v8_lvt with the same W and L. Their lower threshold lowers X1 and X2, so the input pair keeps its V_SD above V_DSAT at 125 C. Raising IB_TIA in the bias block was not used, because it moves both the pair's V_SG and the drivers' V_GS and sets the second-stage current that the tia's budget fixes.

With the drivers changed (and the tia's common-mode integrator and high-state detector in place), the trim bench at the failing point gave -0.24 % (GTRIM 18, OTRIM 0, untrimmed -0.40 %):

```
signoff sim signoff/komtrim.toml trim --corner ff_cold --samples 0 --at vdd=1.62 --at temp=125 -j 1
```

The row's other points and corners are run by the sign-off in CI.
