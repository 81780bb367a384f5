# highpass_ff_hot

Met since the work in "A quieter baseband" (doc/design_notes.md): the model's amplifier runs give 159 Hz at tt, 61 Hz at ss_cold and 593 Hz at ff_hot at both rates, and the project rows highpass and highpass_125k hold it at every corner and at ss_hot_low. The record below is the history that led there.

The specification asks for a pseudo-resistor high-pass below 1 kHz. The model's amplifier runs give 568 Hz at tt, 168 Hz at ss_cold and 5.5 kHz at ff_hot at rate 1 (4.3 kHz at rate 0). Best figure at ff_hot: 2.2 kHz (attempt 2, which is not a usable circuit) and 2.65 kHz with a usable one (attempt 1).

## Analysis

Each pseudo-resistor is one diode-connected PMOS that carries the input pair's gate leakage, because a back-to-back pair needed about 0.5 V to pass 0.3 pA at -40 C. At 85 C on ff devices that leakage is large, so the device sits at a higher current and a lower incremental resistance. The start-up switches (2 um x 0.13 um PMOS) across the pseudo-resistors add their off-state leakage.

## Attempts

Each is the model's amplifier deck at ff_hot (scratch runs of the deck alone, 2026-12-25), rate 1 and rate 0.

| Attempt | Change | High-pass, rate 1 / rate 0 |
|---|---|---|
| 0 | none | 5549 / 4277 Hz |
| 1 | start-up switches 0.3 um x 1 um | 2652 / 1670 Hz |
| 1b | start-up switches 0.15 um x 2 um | 2389 / 1427 Hz |
| 2 | no start-up switches at all (start-up then fails, as in the first cut) | 2178 / 1231 Hz |
| 3 | start-up switches of minimum size (0.15 um x 0.13 um) in the wells of the pseudo-resistors' far ends, pseudo-resistors 30 um long, Cf 61 fF and Cin 1.91 pF, rf_core's collector capacitors 2.8 pF (committed, 2026-12-26; `signoff sim signoff/prelume.toml model --corner ff_hot --samples 0 -j 1`) | 593 / 593 Hz |

Before attempt 3, the remaining 2.2 kHz belonged to the pseudo-resistor at its leakage current. A smaller input pair would leak less but raise the offset and the noise, and two pseudo-resistors in series fail at ss_cold, where one already needs most of the headroom. Attempt 1 also moved an operating point of the model's amplifier deck to the transient fallback at tt when combined with a weaker leak (sensitivity_125k, attempt 2), so it was not taken into the circuit without a full CI run.

In a well on VDDA a 2 um switch leaked 16 pA into each input at ff_hot; in its pseudo-resistor's well, without the body effect, the minimum switch leaks 0.3 pA and still closes within the power-on pulse. The 30 um pseudo-resistor cuts its own zero-bias current, which at 10 um was as large as the leak (950 Hz with 10 um). Lengths of 20, 25 and 50 um left the ss_cold operating point to ngspice's transient fallback in some bench. Cin stops at 1.9 pF because with 3.2 pF the detector fell under the rail at ff_hot too soon after a strong pulse for the model to fit its held decay.
