# eye_rate0

Best figure: clean at ff_hot (-42 and -20 dBm) and at ss_cold at -20 dBm (attempt 5); at ss_cold at -42 dBm DOUT makes an extra pulse inside the zero after each one, until 0.69 bit into it (attempt 5; 0.50 bit in attempt 4). The analysis and attempts below are the history.

The correlator's read point must sit inside the eye at both rates, with DOUT's rise and fall delays measured on the chain. At 1 Mb/s they are measured from -42 to -20 dBm at tt, ss_cold and ff_hot (rises 0.03 to 0.15 bit, falls 0.23 to 0.71 bit). Best figure at 125 kb/s: measured at tt and -40 dBm only, rises 0.042 and 0.047 bit and falls 0.270 and 0.282 bit, inside the 1 Mb/s ranges that the logic bench draws at both rates.

## Analysis

A bit at 125 kb/s is 8 us, so every pulse carries eight times the carrier of one at 1 Mb/s, at about 73k points and 3 CPU minutes a microsecond. The eye bench's pattern 10110 at rate 0 holds 24 us of carrier, about an hour of CPU for one level at one corner, and a sweep of levels and corners would take a day of CPU.

## Attempts

| Attempt | Run | Result |
|---|---|---|
| 1 | the first cut: one 8 us bit at -40 dBm, tt (scratch run) | rise 0.04 bit, fall 0.61 bit |
| 2 | `make burst125k`: 1110 10 at 125 kb/s through the chain with the correlator, tt, -40 dBm, 91.5 CPU minutes | 0 bit errors; rises 0.042 and 0.047 bit, falls 0.270 and 0.282 bit; read phases 2 to 7 inside the eye |
| 3 | the eye bench at RATE = 0 and -20 dBm, the level with the longest stretch, at ss_cold and ff_hot (`signoff sim mk/eye.toml eye --corner C --at dbm=-20 --at rate=0 --samples 0 -j 1`, side by side), 2026-12-25 | no figure: both runs passed the bench's 60-minute limit and signoff stopped them after about 60 CPU minutes each; at -20 dBm a microsecond of carrier takes more points than at -40 dBm |
| 4 | the eye bench at RATE = 0 at ss_cold and ff_hot, -42 and -20 dBm, on the baseband of "A quieter baseband" (commit 991af7c, `signoff sim mk/eye.toml eye --corner C --at dbm=L --at rate=0 --samples 0 -j 1`, four runs side by side with the bench's limit at 150 minutes), 2026-12-26 | ff_hot: rises 0.011 to 0.042 bit, falls 0.022 to 0.178 bit, read phases 1 to 7 inside; ss_cold, -42 dBm: four DOUT pulses for two carrier pulses (the veto lets go inside the zero while the rate-0 filter still holds the slicer input above thr), so the bench fails; ss_cold, -20 dBm: the same, an extra pulse from 12.13 to 13.60 us (0.27 to 0.45 bit into the zero); the read point at about 16 us reads the zero low at both levels (doc/design_notes.md, "Eye at 125 kb/s") |
| 5 | the veto also shorts the rate-0 filter's resistor while it holds DOUT low (commit f9cf6d3) | the model's fall deck at each corner and ss_hot_low: DOUT falls once, 0.03 to 0.07 bit after the strongest one; `make eye` at 125 kb/s on this circuit: clean at ff_hot (-42 and -20 dBm) and at ss_cold, -20 dBm (falls 0.061 to 0.067 bit); at ss_cold, -42 dBm, the veto lets go after 0.3 us while bbout is still above thr, and DOUT is high again from 0.07 to 0.69 bit into the zero, so the bench fails (doc/design_notes.md, "The slow rate ahead") |

Other levels and corners at rate 0 are not measured. A run of the eye bench at -20 dBm and rate 0 needs more than an hour of CPU, so a sweep over levels and corners stays out of reach of a design session; the row is listed with the one measured point. The system model could estimate the delays at every corner, but it has not been checked against the transistors on timing, only on the step, so it is not used for this.
