# max_input_aim

The plan aims for a maximum input level of -10 dBm and requires at least -20 dBm. The datasheet states -20 dBm, which the overload row shows at every corner. Best figure for the aim: -10 dBm is read at tt and ff_hot but not at ss_cold, where the lone zero after a strong one is lost.

## Analysis

At -10 dBm Q1 saturates hard. At ss_cold RL and the collector capacitors are at their high corner, so the detector's pole is slowest (207 ns), and vb drops by about 0.2 V during the burst, so the detector takes longer to come back within a few millivolts of its idle level than the 1 us of a lone zero. Note also that every transient at ss_cold understates the detected signal (convergence_ss_cold), so a run labelled -10 dBm there is about 2.6 dB softer.

## Attempts

| Attempt | Change | Run | Result at ss_cold, -10 dBm |
|---|---|---|---|
| 1 | peak-following veto with a PMOS pair | overload bench at -10 dBm, schematic core | the veto cut the pulse to 75 ns, since its pair had no headroom with pk and bbout near VDDA |
| 2 | veto with an NMOS pair (the committed circuit) | the same | DOUT falls 0.95 us after the first strong one and rises again 0.08 us later: the lone zero is lost |
