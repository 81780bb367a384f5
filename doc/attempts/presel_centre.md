# presel_centre

Stretch row: passband centre sqrt(fl fu) within 4% of 2.44 GHz, on the extracted core at every corner. Best figures on the committed extracted core: 0.25% at tt, 4.74% at ss_cold, 4.96% at ff_hot (CI).

## Analysis

Every tank capacitor (taps, C1, the Ck string, C2) is a MIM, and the cap corners move the MIM by 10%, so the centre moves by about 5% each way. Capacitance that does not follow the MIM corner narrows the spread: the extracted core's wiring already does a little (a spread of 9.7% against 10.8% on the schematic).

## Attempts

Each is `signoff sim signoff/prelume.toml presel --corner C --schematic --samples 0 -j 1` on a scratch copy of cells/rf_core.spice, 2026-12-25. The schematic has no wiring capacitance, so its centre sits higher than the extracted core's; the spread between ss_cold and ff_hot is what an attempt changes.

| Attempt | Change | Centre error tt / ss_cold / ff_hot | Spread | Gain at tt |
|---|---|---|---|---|
| 0 | none (schematic) | 1.84 / 2.98 (low) / 7.54 (high) % | 10.8% | 11.61 dB |
| 1 | a quarter of C1 as an inverted PMOS gate (gate on r1, which sits at 0 V, body at VDDA) and a quarter of C2 as an inverted NMOS gate (r2 sits at vb, about 0.8 V) | 0.93 / 2.79 / 4.99 % | 7.9% | 11.77 dB |
| 2 | half of C1 and of C2 as those gates | 0.08 / 2.48 / 2.76 % | 5.2% | 11.94 dB |

Attempt 2 meets the row on the schematic at all three corners, with the gain (11.2 to 12.5 dB) and the rejections (60.5 dB at 900 MHz and 23.6 dB at 1.8 GHz at worst) still met.

## Attempt 3, drawn and extracted, not adopted

Both gates were drawn into a copy of the core (layout/rf_core.py on a side branch: each MOS a kit PCell above its MIM, gate fingers on a poly bar strapped to the MIM's top plate, an ntap1 in the PMOS's n-well and a ptap1 beside the NMOS), C1 and C2 were cut to 6.9 um and 11.5 um so that each node keeps its total, and `signoff run signoff/rf_core.toml` passed DRC, LVS, extraction and both planted faults on it.

| Run (extracted core, `signoff sim signoff/prelume.toml presel --corner C --samples 0 -j 1`) | tt | ss_cold | ff_hot |
|---|---|---|---|
| C1 8.0 um, C2 12.1 um, 1 um fingers | 2.48 % (low) | 5.05 % (low) | 0.23 % (high) |
| C1 6.8 um, C2 11.35 um, 1 um fingers | 0.15 % (low) | 2.64 % (low) | 2.48 % (high) |
| C1 6.9 um, C2 11.5 um, 5 um fingers | 0.14 % (high) | 2.42 % (low) | 2.84 % (high) |

With the last sizes the gain is 12.13, 12.60 and 11.60 dB and the rejections at least 61.0 dB at 900 MHz and 24.6 dB at 1.8 GHz, and psrr (ss_cold), burst (tt, 0 bit errors), overload (ss_cold, 0 bit errors) and rate_switch (ss_cold) met their rows with every operating point from a DC solve. The row is therefore reachable, and the variant stays out of the product for two reasons:

- The extracted netlist holds one device per finger, and every one is evaluated at each carrier point. With 1 um fingers (60 devices) the burst took 986.8 CPU s against 671.8 s for the committed core, side by side; with 5 um fingers (12 devices) 762.5 s, and the overload about 20% more than in CI. Over CI's eight burst and three overload runs that is 15 to 20 CPU minutes more than the 146.4 of the last clean run, which breaks the budget of 160.
- The kit's quasi-static MOS models give the gates a Q of about 6100 (PMOS) and 410 (NMOS) at 2.44 GHz, because they leave out the channel's distributed resistance, so the simulated gain with the gates in the tanks is optimistic by an amount not measured here.

The row stays listed. A variant with fewer, shorter fingers, or a CI that spends less elsewhere, would let it in.

## On the wider band

The preselector of commit 73b1086 is widened to 22 to 24% so that the carrier stays on the flat top at every corner (project rows presel_band and presel_carrier_flat). Its centre error on the extracted core is 1.18% at tt, 3.19% at ss_cold and 6.22% at ff_hot (`signoff sim signoff/prelume.toml presel --corner tt,ss_cold,ff_hot --samples 0 -j 3`, 2026-12-25), so the row is missed at ff_hot and at the bcs crossings (6.20 to 6.21%).

Scratch AC runs of the schematic with the extracted strays added as lumped capacitors, every capacitor side scaled by the same factor to move the centre down (2026-12-25):

| Sides scaled by | Centre error tt / ss_cold / ff_hot | Gain at the carrier tt / ss_cold / ff_hot (dB) | Rejection at 1.8 GHz, ss_cold (dB) |
|---|---|---|---|
| 1.000 (the committed sizes) | 1.31 / 3.08 / 6.36 % | 13.45 / 12.87 / 13.44 | 18.1 |
| 1.004 | 0.94 / 3.43 / 5.98 % | 13.42 / 12.79 / 13.48 | 17.7 |
| 1.008 | 0.61 / 3.74 / 5.64 % | 13.40 / 12.73 / 13.50 | 17.4 |

The centre error moves by about 0.8% for each 1% of capacitance, so the two ends meet near 4.7%, above the 4% of the row, while ss_cold loses gain and 1.8 GHz rejection. The sizes stay as committed. The MOS-gate variant above was drawn on the old band; on the new one it would still cost the same CI minutes.
