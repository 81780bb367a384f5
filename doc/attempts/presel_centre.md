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

Attempt 2 meets the row on the schematic at all three corners, with the gain (11.2 to 12.5 dB) and the rejections (60.5 dB at 900 MHz and 23.6 dB at 1.8 GHz at worst) still met. So the row is not out of reach. It is not in the product yet, because the drawn core would need both MOS devices, their wells and ties, a new extraction and a retune of C1 and C2, and every chain bench would evaluate two more MOSFETs at each carrier point.
