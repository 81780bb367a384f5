# ss_hot_low:spec:psr_5meg

Met since the work in "A quieter baseband" (doc/design_notes.md): -32.8 dB at ss_hot_low (`signoff sim signoff/ss_hot_low.toml psrr --corner ss_hot_low --samples 0 -j 1`, 2026-12-26). The record below is the history that led there.

psrr.psr_5meg_db at the corner crossing ss_hot_low (ss devices, 1.08 V, 85 C, wcs passives), against at most -20 dB. It was found by `make crossings` and listed as crossing_psr_5meg; it is now the row psr_5meg of signoff/ss_hot_low.toml, which CI runs (-18.50 dB in the CI run of 4820bf4, with the new preselector). Best figure: -19.14 dB (attempt 2); the committed circuit gives -18.50 dB. The locked corners meet the row (-21.7 to -23.6 dB in CI).

## Analysis

At 5 MHz the amplifier's loop gain is below one (it crosses near 4 MHz), so supply ripple that reaches bbout is not corrected, and thr, which follows bbout only slowly, does not follow it. The paths are the PMOS current sources of the second stage and the mirror gates that lag VDDA. At ss_hot_low the second stage's headroom and gm are at their lowest.

## Attempts

Each is `signoff sim mk/crossings.toml psrr --corner ss_hot_low --samples 0 -j 1` on a scratch copy with one change to cells/bbamp.spice, 2026-12-25.

| Attempt | Change | psr_1meg_db | psr_5meg_db |
|---|---|---|---|
| 0 | none | -32.96 | -18.50 |
| 1 | iamp bypass 4 pF instead of 2 pF | -32.84 | -18.11 |
| 2 | second stage 12 uA instead of 8 uA (xdrive and xload 1.5 times wider) | -31.24 | -19.14 |
| 3 | attempts 1 and 2 together | -30.83 | -18.55 |
| 4 | iamp bypass 1 pF | -32.86 | -18.29 |
| 5 | second stage 16 uA | -29.42 | -18.57 |
| 6 | an RC of 50 kohm rhigh and 1 pF MIM in front of the comparator's main pair (2.0 MHz at ss_hot_low), second stage 10 uA, Cf 61 fF (committed, 2026-12-26) | -39.73 | -32.83 |

Attempts 1 to 5, on the amplifier alone, did not reach -20 dB, and the larger second stage cost 1 MHz rejection and power. The loop cannot reject 5 MHz, so attempt 6 filters the ripple after it, where the data's band allows.
