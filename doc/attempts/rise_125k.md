# rise_125k

Project row: after a bbout step of 1.5 times the rate-0 offset and the comparator's upper trip point, DOUT rises within half a bit at 125 kb/s (model.rise_125k_bits, from the model's rise deck: bias, threshold and comparator at rate 0 with bbout from an ideal source). Best figures on the circuit of commit f9cf6d3 (`signoff sim signoff/prelume.toml model --corner C --samples 0 -j 1`, 2026-12-26): 0.21 bit at tt, 0.11 bit at ff_hot and 0.24 bit at ss_hot_low; at ss_cold DOUT does not rise within two bits.

## Analysis

While DOUT is low, thr follows bbout with the averager's 9 to 13 us, and the slicer sees bbout through the rate's band filter (104 kHz at ss_cold, 1.5 us). A step S leaves at most S (exp(-t / tau_a) - exp(-t / tau_f)) for the slicer. With the offset now near 20 mV at rate 0 instead of 58 mV at ss_cold, a step of 1.5 times offset and trip is 39 mV there, and the race takes more than the third of it that rises above the threshold. The model carries the same race and also finds no rise at ss_cold. The sensitivity at ss_cold is still under -50 dBm, because the detector steps there are large.

## Attempts

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | averager tail 60 nA at every rate (the committed circuit) | model at each corner, commit f9cf6d3 | no rise at ss_cold; 0.21, 0.11, 0.24 bit at tt, ff_hot, ss_hot_low |
| 2 | averager at a third of its tail at rate 0 (20 nA, 21 to 33 us), with the rate-0 offset current 0.2 uA | model at ff_hot and ss_hot_low (scratch configuration) | 0.10 and 0.20 bit; tt and ss_cold gave no figure because operating points fell back to ngspice's transient solve before the model retried decks |
| 3 | attempt 2 with 0.3 uA at rate 0 so that ff_hot keeps 17.9 mV of offset | model at each corner and at ss_hot_low, with the model's deck retries | 0.17, 0.28, 0.10 and 0.20 bit at tt, ss_cold, ff_hot and ss_hot_low (model 0.16, 0.29, 0.09 and 0.19), but 125 kb/s sensitivity fell to -45.56 dBm at ff_hot (from -46.19) and -46.25 at ss_hot_low, and four bench decks' operating points fell back with their factors; not kept |

A fast comparison of bbout against thr that stops the averager at the start of a one was tried in the model only (averager frozen once bbout - thr exceeds half the offset): at ff_hot and ss_cold the bit error rate then stayed above 1e-3 up to -20 dBm, because thr could no longer follow bbout up as the high-pass recovered after strong runs of ones.
