# eye_rate0

The correlator's read point must sit inside the eye at both rates, with DOUT's rise and fall delays measured on the chain. At 1 Mb/s they are measured from -42 to -20 dBm at tt, ss_cold and ff_hot (rises 0.03 to 0.15 bit, falls 0.23 to 0.71 bit). Best figure at 125 kb/s: measured at tt and -40 dBm only, rises 0.042 and 0.047 bit and falls 0.270 and 0.282 bit, inside the 1 Mb/s ranges that the logic bench draws at both rates.

## Analysis

A bit at 125 kb/s is 8 us, so every pulse carries eight times the carrier of one at 1 Mb/s, at about 73k points and 3 CPU minutes a microsecond. The eye bench's pattern 10110 at rate 0 holds 24 us of carrier, about an hour of CPU for one level at one corner, and a sweep of levels and corners would take a day of CPU.

## Attempts

| Attempt | Run | Result |
|---|---|---|
| 1 | the first cut: one 8 us bit at -40 dBm, tt (scratch run) | rise 0.04 bit, fall 0.61 bit |
| 2 | `make burst125k`: 1110 10 at 125 kb/s through the chain with the correlator, tt, -40 dBm, 91.5 CPU minutes | 0 bit errors; rises 0.042 and 0.047 bit, falls 0.270 and 0.282 bit; read phases 2 to 7 inside the eye |
| 3 | the eye bench at RATE = 0 and -20 dBm, the level with the longest stretch, at ss_cold and ff_hot (`signoff sim mk/eye.toml eye --corner C --at dbm=-20 --at rate=0 --samples 0 -j 1`, side by side), 2026-12-25 | no figure: both runs passed the bench's 60-minute limit and signoff stopped them after about 60 CPU minutes each; at -20 dBm a microsecond of carrier takes more points than at -40 dBm |

Other levels and corners at rate 0 are not measured. A run of the eye bench at -20 dBm and rate 0 needs more than an hour of CPU, so a sweep over levels and corners stays out of reach of a design session; the row is listed with the one measured point. The system model could estimate the delays at every corner, but it has not been checked against the transistors on timing, only on the step, so it is not used for this.
