# crossing_model_ss_cold_bcs

Resolved on commit 1457e0f: with the peak follower's decay halved (commit 991af7c), `signoff sim mk/crossings.toml model --corner ss_cold_bcs --samples 0 -j 1` solves every operating point with the committed gminfactor 2.5 and gives the same figures as attempt 2. The record below is how it was found.

`make crossings` runs the system model at the crossing ss_cold_bcs (ss devices, 1.08 V, -40 C, bcs passives). On commit 32792c3 it stopped: the rate-0 operating point of the model's chain_idle deck came from ngspice's transient fallback, which the model refuses. Best figure: with gminfactor 2.4 on a copy of the same commit, -49.75 dBm at 1 Mb/s and -49.06 dBm at 125 kb/s, false wakes 1.9e-62 in 10 s, high-pass 74 Hz.

## Analysis

The circuit has one DC solution with DOUT low at this crossing. Newton's path to it depends on ngspice's dynamic gmin stepping, whose steps gminfactor sets. The committed 2.5 solves every op deck of the three locked corners, the psrr and offset runs of ten samples at tt, and ss_hot_low.

## Attempts

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | gminfactor 2.2, 2.4, 2.6, 2.8 and 3 | the chain_idle deck at ss_cold_bcs alone (scratch) | solves with 2.2, 2.4, 2.6 and 2.8; falls back with 2.5 and 3 |
| 2 | gminfactor 2.4 for the whole model | `signoff sim mk/crossings.toml model --corner ss_cold_bcs` on a scratch copy | every row of the model measured (figures above) |
| 3 | the band filter's switch replaced by 1 Gohm, or its body tied to its source | the chain_idle deck at ss_cold_bcs alone (scratch) | both solve; neither is a circuit that can be drawn (a body on a signal node needs an isolated well, and without the switch there is no rate 1 band), so neither is kept |

Changing the global gminfactor again moves other decks, as every earlier change did (design notes, "Offset at rate 0" and "Operating points"), so it is left at 2.5 until a run over every op deck of every corner and crossing can choose it.
