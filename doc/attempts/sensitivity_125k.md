# sensitivity_125k

Stretch row: sensitivity at 1e-3 bit error rate, 125 kb/s, at most -47 dBm (model). Best figures: -44.5 dBm at tt, -44.9 dBm at ss_cold, worse than -33 dBm at ff_hot (`signoff sim signoff/prelume.toml model`, committed circuits, extracted rf_core and schematic baseband).

## Analysis

The offset stays 1 uA into Roff at both rates (V11) and must leave thr at least 16 mV above bbout at rate 0 (the project's row thr_offset_rate0, built from three comparator and three noise sigmas). At ff_hot the offset at rate 0 is 21.2 mV, the offset sigma 2.06 mV and the upper trip point 1.9 mV, so a one must lift bbout by about 29 mV with the offset three sigmas against it. The step at bbout is about 116 mV at -40 dBm there and goes as the input power, so -47 dBm gives about 23 mV. The row is out of reach at ff_hot without a smaller offset, which the false-wake floor forbids, or more gain at rate 0. At tt and ss_cold the offsets leave room, and the losses come from long random data: the always-on leak (154 us at tt, 19 bits at this rate) lifts thr through a run of ones, and the high-pass lowers bbout meanwhile.

## Attempts

| Attempt | Change | Run | tt | ff_hot |
|---|---|---|---|---|
| 1 | start-up switches in bbamp 0.3 um x 1 um instead of 2 um x 0.13 um, so they leak less across the pseudo-resistors | model at tt and ff_hot on a scratch copy | -44.81 dBm (high-pass 415 Hz) | worse than -33 dBm (high-pass 2.65 kHz); 1 Mb/s improves from -42.57 to -42.89 dBm |
| 2 | attempt 1 and a leak tail of a quarter of the current (xmp_tl 0.15 um x 24 um) | model at tt and ff_hot on a scratch copy | no figure: the amplifier deck's rate-0 operating point fell back to ngspice's transient ramp, so the run failed | worse than -33 dBm; rate-0 offset 19.6 mV; 1 Mb/s -43.31 dBm |
| 3 | the model's own parameters varied on the committed corners: leak four times slower, high-pass four times lower at rate 0, both, and both with three quarters of the offset | model streams on the parameters of the three model runs (scratch script) | -46.05, -45.00, -46.21, -47.19 dBm | -33, -39.51, -42.39, worse than -33 dBm |

Only the third attempt's last case reaches -47 dBm, at tt and ss_cold (-47.08 dBm), and it needs an offset below the 16 mV floor at ff_hot. None of the circuit changes was kept: each moved operating points or the high-pass without reaching the row, and the circuit stays as verified in CI.
