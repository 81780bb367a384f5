# ci_cpu_budget

`.ci/run` prints the CPU minutes of the whole run and a line when they pass the budget of 160, which the plan sets so that CI ends within 120 minutes of wall time on a 2-core machine. Best figure: 145.3 CPU minutes (commit 3307657). Runs between them printed more than 160, on a machine that slowed through the day; the run of ba1fa1b, on a faster machine again, printed 158.1, and the next run of the same work (ab8b551) 178.5, so identical runs on this host differ by 13% and 158.1 is no margin.

## Runs

Every run is `.ci/run` on a fresh clone with a read-only copy of shared beside it, CI=true and an empty HOME, alone on the machine. The spec check's time is the sign-off's own wall time for signoff/prelume.toml's rows, about the same work in every run.

| Commit | Work against c2c266c | CPU minutes | spec check (s) |
|---|---|---|---|
| c2c266c | | 135.6 | |
| 3307657 | start-up change; startup_rest 260 us a run at a 50 ns ceiling | 145.3 | 1172 |
| 8363591 | the same (documents only) | 163.7 | 1384 |
| 7be280b | startup_rest 60 us a run | 178.5 | 1490 |
| f835754 | the same (documents only) | 188.0 | 1510 |
| d0ee74f | the same (documents and this list only) | 194.9 | 1558 |
| ba1fa1b | the same (documents and comments only) | 158.1 | 1303 |
| ab8b551 | the same (this list and signoff/pending only) | 178.5 | 1459 |

One fixed scratch deck (a start-up transient of the chain at tt, 5.2k points) took 7.9 CPU s at 21:05 and 8.2 to 11.3 CPU s after 00:00, alone on the machine.

## Analysis

The start-up change adds five MOSFETs and a MIM to every chain run (one tt burst: +4.3% CPU with the same points, run side by side with the old circuit), a 50 ns step ceiling to the three startup runs (22k points before the pulse instead of 5.5k), and 40 startup_rest runs. Scaled by the spec check's time to the speed of the 3307657 run, the work of 7be280b is about 140 CPU minutes, about 5 more than on c2c266c.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | startup_rest reads the amplifier 60 us after the ramp instead of 250 us (1.4k points a run instead of 5.2k) | about 4 CPU minutes less in the same conditions; the printed sum still rose with the machine's slowing |

Not tried: a time point every 25 ns through the power-on window only, from breakpoints, in place of the startup bench's 50 ns ceiling over the whole 1.1 ms (about 1.8 CPU minutes), and five startup_rest samples a corner instead of ten (about 0.3).
