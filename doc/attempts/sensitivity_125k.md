# sensitivity_125k

Stretch row: sensitivity at 1e-3 bit error rate, 125 kb/s, at most -47 dBm (model). Best figures, on the baseband of "The slow rate ahead" in doc/design_notes.md (commit f9cf6d3, `signoff sim signoff/prelume.toml model --corner C --samples 0 -j 1` and `signoff sim signoff/ss_hot_low.toml model`): -48.56 dBm at tt (met), under -50 dBm at ss_cold (met; the weakest level measured), -46.19 dBm at ff_hot and -46.22 dBm at ss_hot_low. Before that work: -46.56, -47.44, -45.94 and -44.38 dBm. Before that work: -44.5 dBm at tt, -44.9 dBm at ss_cold and worse than -33 dBm at ff_hot.

## Analysis

The offset stays 1 uA into Roff at both rates (V11) and must leave thr at least 16 mV above bbout at rate 0 (the project's row thr_offset_rate0, built from three comparator and three noise sigmas). At ff_hot the offset at rate 0 is 21.2 mV, the offset sigma 2.06 mV and the upper trip point 1.9 mV, so a one must lift bbout by about 29 mV with the offset three sigmas against it. The step at bbout is about 116 mV at -40 dBm there and goes as the input power, so -47 dBm gives about 23 mV. The row is out of reach at ff_hot without a smaller offset, which the false-wake floor forbids, or more gain at rate 0. At tt and ss_cold the offsets leave room, and the losses come from long random data: the always-on leak (154 us at tt, 19 bits at this rate) lifts thr through a run of ones, and the high-pass lowers bbout meanwhile.

## Attempts

| Attempt | Change | Run | tt | ff_hot |
|---|---|---|---|---|
| 1 | start-up switches in bbamp 0.3 um x 1 um instead of 2 um x 0.13 um, so they leak less across the pseudo-resistors | model at tt and ff_hot on a scratch copy | -44.81 dBm (high-pass 415 Hz) | worse than -33 dBm (high-pass 2.65 kHz); 1 Mb/s improves from -42.57 to -42.89 dBm |
| 2 | attempt 1 and a leak tail of a quarter of the current (xmp_tl 0.15 um x 24 um) | model at tt and ff_hot on a scratch copy | no figure: the amplifier deck's rate-0 operating point fell back to ngspice's transient ramp, so the run failed | worse than -33 dBm; rate-0 offset 19.6 mV; 1 Mb/s -43.31 dBm |
| 3 | the model's own parameters varied on the committed corners: leak four times slower, high-pass four times lower at rate 0, both, and both with three quarters of the offset | model streams on the parameters of the three model runs (scratch script) | -46.05, -45.00, -46.21, -47.19 dBm | -33, -39.51, -42.39, worse than -33 dBm |

| 4 | the band filter in front of the slicer (100 kohm and 1 pF at rate 1, 840 kohm at rate 0), the amplifier at full current at both rates, its high-pass at 159 / 61 / 593 Hz, the leak enabled by the correlator after 16 bits of DOUT high, the averager at 7.5 nA at rate 0 | model at each corner, commit 5b595ae with gminfactor 2.5, 2026-12-26 | -47.19 dBm | -34.97 dBm (bit error rate near 1.3e-3 from -45 to -41 dBm: thr walked down over back-to-back 0xFF frames) |
| 5 | attempt 4 with 50 kohm at rate 1 and the averager at 60 nA at both rates (committed) | model at each corner, commit 1ddf706 | -46.56 dBm | -45.94 dBm; ss_cold -47.44, ss_hot_low -44.38 |
| 6 | attempt 5 with 0.75 uA of offset current at rate 0 | offset bench with ten samples at each corner (scratch) | 30.0 mV | 19.2 mV, one sample 16.5 mV, and the ss_cold operating point from ngspice's transient fallback; not carried into the model |

Attempts 1 to 3 were not kept: each moved operating points or the high-pass without reaching the row. Attempts 4 and 5 are the committed baseband. The averager's tail trades tt against ff_hot: at 7.5 nA the decaying tail of a one stays out of thr at tt (-47.19 dBm), at 60 nA the leakage at ff_hot is restored in each zero (-45.94 against -34.97 dBm). What is left is the offset: both rates keep 1 uA, which puts thr 25 to 58 mV above bbout, while the derivation in doc/design_notes.md asks for 11 mV at rate 0 and the project row for 16 mV.

Attempts 7 to 9 belong to "The slow rate ahead" (model at each corner; figures at tt, ss_cold, ff_hot and ss_hot_low in dBm):

| Attempt | Change | tt | ss_cold | ff_hot | ss_hot_low |
|---|---|---|---|---|---|
| 7 | thr held through ones (mirror source on DOUT), offset from the pair ratio plus 0.2 uA at rate 0 and 0.7 uA at rate 1, veto shorting the rate-0 filter | -48.56 | no figure (operating points fell back before the model retried decks) | -46.16 | -46.22 |
| 8 | attempt 7 with 0.5 uA at rate 1 (committed, f9cf6d3) | -48.56 | under -50 | -46.19 | -46.22 |
| 9 | attempt 8 with the averager at a third of its tail at rate 0 and 0.3 uA of offset current there | -48.44 | under -50 | -45.56 | -46.25 |

At ff_hot the 594 Hz high-pass droops a one through back-to-back 0xFF frames (highpass_125k_droop), and at ss_hot_low the offset is 23 mV, 9 mV over that corner's need, because the 16 mV row binds at ff_hot.
