# sensitivity_125k_lead

Stretch row of the project: the sensitivity at 125 kb/s at least 1.5 dB better than at 1 Mb/s (model.sensitivity_125k_lead_db, the model's own agreement limit). Best figures (commit f9cf6d3, `signoff sim signoff/prelume.toml model --corner C --samples 0 -j 1`): 0.62 dB at tt (-48.56 against -47.94 dBm), at least 0.44 dB at ss_cold (under -50 against -49.56), 1.22 dB at ff_hot (-46.19 against -44.97) and 0.84 dB at ss_hot_low (-46.22 against -45.38). Before that work: -0.82, -0.65, -0.09 and -0.47 dB.

## Analysis

Sensitivity is where the step at the slicer clears the offset, three offset sigmas and the noise. The detector settles within a bit at either rate, so the step is the same at both. The noise at 125 kb/s is 1.0 to 1.5 mV against 2.7 to 3.0 mV at 1 Mb/s, which is worth a few millivolts against an offset of 25 to 58 mV with 1 uA through Roff at both rates. A lead of 1.5 dB needs the rate-0 threshold about 30% lower, which at ff_hot is under the project's 16 mV row, so the lead is not reachable without a rate-0 offset below that row.

## Attempts

| Attempt | Change | Run | tt | ff_hot |
|---|---|---|---|---|
| 1 | band filter in front of the slicer (100 kohm at rate 1), the averager at 7.5 nA at rate 0 | model, commit 5b595ae with gminfactor 2.5 | +0.28 dB (-47.19 against -46.91) | -10.84 dB |
| 2 | 50 kohm at rate 1 and the averager at 60 nA at both rates (committed) | model, commit 1ddf706 | -0.82 dB | -0.09 dB |
| 3 | attempt 2 with 0.75 uA of offset current at rate 0 | offset bench with ten samples at each corner (scratch) | not carried into the model: the ss_cold operating point fell back to ngspice's transient solve and one ff_hot sample gave 16.5 mV against the 16 mV row | |
| 4 | offsets near each rate's need ("The slow rate ahead"): 18 to 23 mV at rate 0, 27 to 41 mV at rate 1; thr held through ones | model, commit f9cf6d3 | 0.62 dB | 1.22 dB |
| 5 | attempt 4 with the averager at a third of its tail at rate 0 | model, scratch | 0.53 dB | 0.59 dB |

With both offsets near their needs, the rates differ by the noise term alone: 2.8 x 1.0 to 1.5 mV at 125 kb/s against 3.05 x 2.7 to 3.0 mV at 1 Mb/s, 4.5 to 5 mV of a need near 30 mV of step, which is about 0.7 dB. The project's 16 mV floor at rate 0 is above that rate's need of 13 to 14 mV. More lead needs a smaller offset sigma (a larger comparator pair and loads) or that floor derived again.
