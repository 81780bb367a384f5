# convergence_ss_cold

Met, and off the pending list: with the flat-top preselector and the trapezoidal rule at xtrtol 5, `make convergence` passes at tt, ss_cold and ff_hot (attempts 6 to 14 below). The first part records the attempts on the old preselector, whose carrier sat on a skirt.

make convergence requires the burst's transient settings to give the detector step within 3% of a run with a 2 ps step ceiling. On the old preselector it passed at tt (-0.57%). At ss_cold the same deck gives 11.33 mV against 20.71 mV (-45%); at ff_hot 3.901 against 3.790 mV (+2.9%). Best figure at ss_cold with settings that CI could afford: 17.04 mV (10 ps ceiling, -18%).

## Analysis

The detector's output is the rectified part of Q1's current, which depends on the peaks of an exponential in the base voltage. At -40 C the exponential is steeper, and the coarse steps under the carrier lose more of it. The carrier's points are set by gear's truncation test on the RF capacitors, about 31 a period; finer settings cost points in proportion.

## Attempts

All are the first transient of benches/convergence.sp at ss_cold (extracted rf_core, its inductors, the bias block, the amplifier's input capacitors, 1 us of carrier at -40 dBm), scratch runs with one setting changed, 2026-12-25.

| Attempt | Setting | Step (mV) | Points | Against 2 ps |
|---|---|---|---|---|
| 0 | burst settings (gear, reltol 1e-4, xtrtol 10, 5 ns print step) | 11.33 | 69,005 | -45% |
| 1 | xtrtol 7 | 13.04 | 78,873 | -37% |
| 2 | xtrtol 3 | 16.40 | 108,440 | -21% |
| 3 | trapezoidal integration, xtrtol 10 | 16.02 | 44,379 | -23% |
| 4 | 10 ps ceiling | 17.04 | 106,010 | -18% |
| 5 | 5 ps ceiling | 19.97 | 212,010 | -3.6% |
| ref | 2 ps ceiling | 20.71 | 530,011 | |
| check | 2 ps ceiling, no RF | 0.00 | 530,011 | |

Only a 5 ps ceiling comes within 4%, at three times the points of the burst's settings, and the burst and overload runs alone already take most of the CI budget. Out of reach within the budget. The consequences are in doc/design_notes.md (System model) and the design review (V16).

## Attempts on the flat-top preselector

The preselector of commit 73b1086 holds the carrier within 0.5 dB of its peak at every corner. The same deck, extracted core, scratch runs of its first transient with one setting changed, 2026-12-25 (CPU seconds of ngspice on one thread).

| Attempt | Corner | Setting | Step (mV) | Points | CPU s | Against 2 ps |
|---|---|---|---|---|---|---|
| 6 | ss_cold | Gear, xtrtol 10 (the old burst settings) | 24.18 | 66,569 | 48 | -16.4% |
| 7 | ss_cold | Gear, xtrtol 7 | 25.49 | 77,340 | 53 | -11.9% |
| 8 | ss_cold | Gear, xtrtol 4 | 26.88 | 96,134 | 65 | -7.1% |
| 9 | ss_cold | Gear, xtrtol 10, 8 ps ceiling | 28.22 | 132,511 | 69 | -2.4% |
| 10 | ss_cold | Gear, xtrtol 10, 5 ps ceiling | 28.72 | 212,011 | 105 | -0.7% |
| 11 | ss_cold | trapezoidal, xtrtol 10 | 27.96 | 43,733 | 31 | -3.3% |
| 12 | ss_cold | trapezoidal, xtrtol 7 | 28.25 | 50,965 | 55 | -2.3% |
| 13 | ss_cold | trapezoidal, xtrtol 5 | 28.45 | 59,177 | 54 | -1.6% |
| 14 | ff_hot | trapezoidal, xtrtol 7 / 5 / 4 / 3 | 7.040 / 6.982 / 6.961 / 6.930 | 55,528 / 64,081 / 69,749 / 77,725 | 54 / 62 / 57 / 76 | +3.7% / +2.8% / +2.5% / +2.1% |

The 2 ps references are 28.92 mV at ss_cold, 13.98 mV at tt and 6.791 mV at ff_hot (530,011 points each). Gear with xtrtol 10 gives 13.04 mV at tt (-6.7%) and 6.647 mV at ff_hot (-2.1%) on this preselector.

The loss is the tanks' and not the detector's. At ss_cold the rms voltage across L2 over the last 100 ns of carrier is 9.08 mV with Gear at xtrtol 10, 10.03 mV with the 2 ps ceiling and 9.86 mV with the trapezoidal rule at xtrtol 10, so Gear's numerical damping lowers the resonators' Q at the step that the truncation test allows, and the trapezoidal rule, which does not damp, keeps it. Gear's maximum order of 3 or 4 changed nothing.

The trapezoidal rule with xtrtol 5 is within 3% at every locked corner and takes fewer points than the old settings, so the burst, overload, frame and 125 kb/s benches use it, and the eye bench uses trtol 5 with the same rule. In the whole chain it ran without a step failure: the burst at tt took 261,850 points and 10.2 CPU minutes (0 bit errors), at ss_cold 242,200 points and 9.8 minutes (0 errors), and the overload at ss_cold 9.8 minutes (0 errors, -20 dBm now at its true level). `make convergence` on the committed benches, 2026-12-25: tt +0.14%, ss_cold -1.63%, ff_hot +2.81% (64,079, 59,177 and 64,081 points against 530,011), 12.4 CPU minutes for the three corners.
