# Prelume

Prelume is a 2.44 GHz on-off-keyed wake-up receiver, hard IP for a low-power radio SoC on IHP SG13G2 (sg13_lv devices, npn13G2, rhigh and cap_cmim, 1.08 to 1.32 V, -40 to 85 C). It has no LNA and no local oscillator. A passive coupled-resonator preselector filters the antenna signal and steps it from 50 ohm up to the detector's level, so a square-law npn13G2 detector sees more voltage than the antenna delivers. The detector is read pseudo-differentially against an unexcited replica, amplified by 30 dB, and sliced against a threshold that tracks the no-carrier level. A SystemVerilog correlator on the 8 MHz clock wakes the host on preamble 1110 and its 8-bit address with at most one bit error.

```
            L1 (ind_q15)     L2 (ind_q15, to vb)
            |                |
RFIN ---[ rf_core: tap, C1, Ck, C2 | Q1 on resonator 2 ]--- det_p --+
50 ohm  [          Q2 on vb, no RF (replica)         ]--- det_n --+
                                                                  |
        [ bbamp: Cin/Cf = 31.6, two-stage Miller OTA ]<-----------+
                          | bbout
        [ threshold: bbout + I Roff, averaged while DOUT is low ]-- thr --+
                          |                                               |
        [ comparator: hysteresis, kit buffer on VDDD ]<-------------------+--> DOUT --> correlator --> WAKE
        [ bias: cascode mirrors from IREF = 1 uA, vb, RATE, power-on pulse ] --> every block
```

## Results

RESULTS_TABLE

## Use

`make burst` runs the whole chain at the typical corner, with the correlator co-simulated, and prints its figures. `make test` runs every check: the tests of the measurement scripts, the correlator's bench and reset test, and `signoff run` on each configuration in `signoff/`. `make BENCH` runs one bench at one corner (`make presel CORNER=ss_cold`).

The sign-off command `signoff` is a tool that the project needs. It is installed on the design machines and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed stands in `signoff/pending`, which CI prints.

Other tools used: ngspice 45 with its Icarus bridge (`ivlng`), Icarus Verilog 13, Python 3 with pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and `prelume_analog`, the level that wires them |
| rtl/ | the correlator |
| benches/ | ngspice decks of the sign-off benches, and the burst's bit counter |
| tb/ | the correlator's Icarus benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement scripts, test decks in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | datasheet, design notes, design review, attempts on unmet rows |
