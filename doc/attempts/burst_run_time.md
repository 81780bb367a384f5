# burst_run_time

Met since "A quieter baseband" (doc/design_notes.md): one tt burst took 504.0 CPU s (8.4 minutes, 261.8k points, 1.92 ms a point) on commit 1ddf706, against 630.5 CPU s on dcc72bc with the same points, both run alone with `/usr/bin/time signoff sim signoff/prelume.toml burst --corner tt --samples 0 -j 1`. The burst runs of the CI run of 1457e0f shared the machine with four eye runs (704 to 801 s a run from their folders' file times); in the CI run of 44e7219, alone on the machine, they took 489 to 555 s (8.2 to 9.3 minutes, tt 8.7). The record below is how it was found.

The plan aims for about 9 CPU minutes for one tt burst run. Best figure: 12.3 CPU minutes a run on average over the eight burst runs of the clean CI run of 1cc51e9 (300k points, about 2.5 ms a point). In the clean CI run of b1c4855 each burst run folder spans about 11 minutes of one thread (299k points at tt).

## Analysis

The burst carries 4 us of carrier (1110 10 at 1 Mb/s). Gear's truncation test on the RF capacitors asks for about 31 points a carrier period at reltol 1e-4, so the carrier takes about 73k points a microsecond with xtrtol 10. A point costs 2.5 Newton iterations, 30% of the tried points are rejected, and each iteration evaluates 115 MOSFETs at about 3.9 us each, which is nearly all of the cost (doc/design_notes.md, Cost of a time point).

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | xtrtol 7, then 10, in the burst (the code models had cut trtol to 1) | 708k points to 300k; 26 to 12.3 CPU minutes a run |
| 2 | ten devices fewer at every point (rate inverter, output stage, veto drive) | about 8% less a point; kept |
| 3 | step ceilings of 12 to 17 ps, trapezoidal integration, looser reltol, KLU, bypass, vntol, abstol, maxord | no gain, or the detected level moved by 6% to 19%; none kept |
| 4 | four or six more devices fewer (one offset copy, a shared rate inverter, an 8- or 6-device hold gate) | each left an operating point to ngspice's transient fallback in some bench or sample; reverted |
| 5 | 27 MOSFETs and the xor2 out of the baseband: the rate-change hold and the leak enable moved into the correlator, the leak pair folded into the averager's pair, the amplifier's rate switching removed (design notes, "A quieter baseband") | 630.5 to 504.0 CPU s for one tt burst on the same points; kept |

The remaining lever is fewer MOSFETs in the chain, and the operating points move with every such change. Out of reach within this design. The CI as a whole stays inside its budget.
