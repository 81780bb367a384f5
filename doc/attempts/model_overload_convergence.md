# model_overload_convergence

`make model-convergence` compares the model's carrier decks with runs under a 2 ps step ceiling at tt, ss_cold and ff_hot and fails beyond 3%. Every figure passes except the rail exit of chain_overload at ss_cold: bbout leaves its upper rail 597.6 ns after a 0.25 us pulse at -20 dBm with the model's settings (trapezoidal rule, trtol 5) and 635.2 ns under the 2 ps ceiling, -5.9%. The held decay that the model takes from the same run agrees (142.3 ns in both), and the recovery that it takes (rail exit less the time at which the amplified detector output falls under the rail) is 104.3 against 134.4 ns. Best figure: -4.5% (attempt 4).

## Analysis

At the end of the pulse det_n - det_p is 889 mV with the model's settings and 942 mV under the 2 ps ceiling, so the strong carrier drives Q1 deeper into saturation in the fine run, and the amplifier, whose inn has followed det_p further, takes longer to return. A 20 ps ceiling changes nothing (attempt 7), so the difference lies in what only steps of a few picoseconds resolve under a -20 dBm carrier, not in the truncation of the decay. At tt and ff_hot the rail exit agrees within 0.6%.

## Attempts

Scratch runs of model/decks/chain_overload.sp at ss_cold with the corner's netlist from `make model-convergence` (extracted rf_core, schematic baseband), one setting changed each, 2026-12-25; CPU seconds of ngspice on one thread.

| Attempt | Setting | Recovery (ns) | Rail exit (ns) | Points | CPU s | Against 2 ps |
|---|---|---|---|---|---|---|
| 0 | trapezoidal, trtol 5 (the model's) | 104.3 | 597.6 | 18,475 | 56 | -5.9% |
| 1 | trapezoidal, trtol 3 | 105.9 | 600.0 | 22,692 | 60 | -5.5% |
| 2 | trapezoidal, trtol 2 | 107.2 | 601.8 | 26,536 | 72 | -5.3% |
| 3 | trapezoidal, trtol 1 | 110.0 | 605.7 | 33,638 | 83 | -4.6% |
| 4 | Gear, trtol 1 | 111.1 | 606.9 | 48,335 | 109 | -4.5% |
| 5 | trapezoidal, trtol 5, 0.5 ns ceiling | 104.3 | 597.7 | 20,123 | 49 | -5.9% |
| 6 | trapezoidal, trtol 5, 0.1 ns ceiling | 104.4 | 597.7 | 27,547 | 61 | -5.9% |
| 7 | trapezoidal, trtol 5, 20 ps ceiling | 104.3 | 597.6 | 64,859 | 98 | -5.9% |
| ref | trapezoidal, trtol 5, 2 ps ceiling | 134.4 | 635.2 | 600,017 | 785 | |

A ceiling fine enough to resolve the difference would hold for the whole 1.2 us run, about 240k points at 5 ps, and the model runs seven times in CI. The effect on the figures was checked instead: the model at ss_cold with the recovery scaled to the 2 ps run's 134.4 ns (a scratch copy of the model that replaces only that figure, 2026-12-25) gives the same sensitivity (-48.59 dBm), a bit error rate of 0 from -47 to -20 dBm, and a fall after a lone one at -20 dBm of 0.683 bit against 0.671 bit. The item stays listed until a setting within the CI budget converges.

## On the baseband of "A quieter baseband"

`make model-convergence` on commit 32792c3 (2026-12-26): every figure within 3% at tt and ff_hot (largest +2.92%, chain_step's bbout step at ff_hot) and at ss_cold except the rail exit, 417.2 against 449.7 ns after the pulse (-7.2%). The detector steps at ss_cold are -2.05% (-42 dBm) and -1.85% (-20 dBm), chain_step -1.72%, and the held decay 0%. No new attempt was made on the rail exit.
