# highpass_125k_droop

Project row: the amplifier's high-pass at 125 kb/s at most 400 Hz, so that eleven ones (two 0xFF frames back to back, 88 us) keep 80% of the step. Best figure: 594 Hz at ff_hot (model's amplifier deck, commit f9cf6d3); 159 Hz at tt, 61 Hz at ss_cold and 46 Hz at ss_hot_low meet it.

## Analysis

The corner is I_leak / (2 pi n Vt Cf). At ff_hot the input pair's gate leakage (about 4.4 pA) biases each pseudo-resistor. Until this work thr drifted -99 mV/ms at ff_hot with DOUT high, which by chance made up for much of the droop. With the hold fixed, the droop shows: swapping only the drift into the model's old ff_hot parameters moves 1 Mb/s sensitivity from -46.03 to -45.06 dBm.

## Attempts

| Attempt | Change | Run | ff_hot | Result |
|---|---|---|---|---|
| 1 | two 30 um pseudo-resistors in series on each side, both in the far end's well | scratch op runs of chain_idle, amplifier, offset and psrr decks at ss_cold, gminfactor 2.5, 3 and 4 | about 300 Hz expected | operating points fell back to ngspice's transient solve at ss_cold at every factor tried, so no figure was taken |
| 2 | one pseudo-resistor 60 um long | the amplifier deck at ff_hot and ss_cold | 489 Hz | ss_cold operating points fell back at gminfactor 3 |
| 3 | one pseudo-resistor 90 um long | the same | 444 Hz | ss_cold operating points fell back at gminfactor 2.5, 3 and 4 in some decks |

A larger Cf with Cin scaled to keep the gain loads the detector more, which the model's overload fit refused at ff_hot before, and changes every carrier run, so it was not tried in this work.
