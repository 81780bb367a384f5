# convergence_ss_cold

make convergence requires the burst's transient settings to give the detector step within 3% of a run with a 2 ps step ceiling. It passes at tt (-0.57%). At ss_cold the same deck gives 11.33 mV against 20.71 mV (-45%); at ff_hot 3.901 against 3.790 mV (+2.9%). Best figure at ss_cold with settings that CI could afford: 17.04 mV (10 ps ceiling, -18%).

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
