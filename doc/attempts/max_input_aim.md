# max_input_aim

The plan aims for a maximum input level of -10 dBm and requires at least -20 dBm. The datasheet states -20 dBm, which the overload row shows at every corner. Best figure for the aim: -10 dBm is read at tt and ff_hot but not at ss_cold, where the lone zero after a strong one is lost.

## Analysis

At -10 dBm Q1 saturates hard. At ss_cold RL and the collector capacitors are at their high corner, so the detector's pole is slowest (207 ns), and vb drops by about 0.2 V during the burst, so the detector takes longer to come back within a few millivolts of its idle level than the 1 us of a lone zero. Note also that every transient at ss_cold understates the detected signal (convergence_ss_cold), so a run labelled -10 dBm there is about 2.6 dB softer.

## Attempts

| Attempt | Change | Run | Result at ss_cold, -10 dBm |
|---|---|---|---|
| 1 | peak-following veto with a PMOS pair | overload bench at -10 dBm, schematic core | the veto cut the pulse to 75 ns, since its pair had no headroom with pk and bbout near VDDA |
| 2 | veto with an NMOS pair (the committed circuit) | the same | DOUT falls 0.95 us after the first strong one and rises again 0.08 us later: the lone zero is lost |
| 3 | vb fed through 10 kohm of rhigh instead of 30 kohm, so that vb recovers faster after the burst | overload bench at -10 dBm (`--at max_dbm=-10`), extracted core, scratch copy, 2026-12-25 | 1 bit error in the strong burst: DOUT falls 2.12 us after the last strong one, the lone zero is lost; the weak burst is read; thr - bbout 46.7 mV 10 us after the burst against 57.7 mV before |
| 4 | the baseband of "A quieter baseband": band filter in front of the slicer, Cin 1.9 pF with 2.8 pF collector capacitors, so the detector decays faster while bbout is held at its rail | overload bench at -20, -15 and -10 dBm at ss_cold, scratch copies of benches/overload.sp with the level changed, 2026-12-26 | -20 dBm: no error (DOUT falls 1.24 us after the last one); -15 dBm: 1 error in the strong burst (1.38 us); -10 dBm: 1 error (1.76 us). Not even -15 dBm is reached |

None of the four reaches -10 dBm at ss_cold. A freeze of the averager while bbout sits below idle does not help the lone zero, which is lost inside the strong burst, and a veto level that does not depend on a Vgs would need a reference that tracks bbout's idle level. We keep -20 dBm as the stated maximum, which the overload row holds at every corner.
