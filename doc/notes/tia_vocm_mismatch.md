# Output common mode under mismatch

Over the 8 mismatch samples at tt, the first cut put Voc at 0.820 to 0.956 V against 0.9 V +- 25 mV: five of eight out. The triode CMFB alone sets Voc from the ratio of the diode current to the load currents, which the tails MT1 to MT3 (pfet_01v8_lvt, 24 um2 each) set, and from the thresholds of the sense and reference devices against a triode drop of only about 0.09 V. The triode loop turned a 3 % mismatch between the tails, and the threshold mismatch of those devices over so small a drop, into tens of millivolts of Voc.

The fix does not make the triode loop more precise; it closes a slow loop around it. An integrator (pair MCA and MCB, tail MT4, mirror MCD and MCM, capacitor CI) compares the midpoint of the output tap string with VCM and moves VR, the gate of the reference strings, until the two are equal. Voc is then VCM plus the input offset of the integrator. The integrator is slow against the differential loop, so it costs the common-mode loop little phase (2.8 deg at ss_cold, doc/design_review.rst, T2).

| run | lowest Voc | highest Voc |
|---|---|---|
| first cut, schematic | 0.820 V | 0.956 V |
| 4944e6d, schematic | 0.8945 V | 0.9046 V |
| CI at 5691f6e, extracted core | 0.8923 V | 0.9054 V |
| c96efdd with these sizes, extracted core, 30 samples | 0.8974 V | 0.9053 V |

The rows vocm_mismatch_low and vocm_mismatch_high of signoff/komtrim.toml keep the case.

With the integrator in place, the offsets of the VCM op-amp and of the integrator's own pair and mirror set the spread. Their sizing, which took the sigma of Voc from 6.5 to 1.8 mV, is described in doc/notes/tia_vocm_sigma.md.
