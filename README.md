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
        [ threshold: bbout + I Roff, averaged while DOUT is low, RATE hold ]-- thr --+
                          |                                                          |
        [ comparator: hysteresis, peak-following veto, kit inverter ]<-----------------+--> DOUT --> correlator --> WAKE
        [ bias: cascode mirrors from IREF = 1 uA, vb, RATE, power-on pulse ] --> every block
```

## Results

The table is spec/table.md of the CI run of 2026-12-25 (14:26 to 14:55) on commit b1c4855 (`.ci/run` on a fresh clone with an empty HOME, which runs `make test` and so `signoff run` on signoff/prelume.toml and signoff/rf_core.toml; verdict SIGNOFF PASS for both; 146.4 CPU minutes). The chain passes because every locked row that gates is met; the two stretch rows missed gate nothing, and they and the other figures not met are listed in signoff/pending, which the sign-off does not judge. signoff labels the rows "on the schematic" because the baseband blocks are schematics; rf_core in every chain bench is its extracted netlist (capacitance only). The model rows come from the system model (model/prelume_model.py), whose noise is an estimate from .noise, and the flow rows from the correlator's stock flow. Stretch rows gate nothing; they and every other figure not met stand in signoff/pending, with their attempts in doc/attempts/.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Preselector gain at 2.44 GHz, available source voltage to detector input | at least 6 | 10.958 | dB | ff_hot | 10.958 | 12.249 | met on the schematic |
| Rejection at 900 MHz against the gain at 2.44 GHz | at least 30 | 59.703 | dB | ss_cold | 59.703 | 63.476 | met on the schematic |
| Rejection at 1.8 GHz against the gain at 2.44 GHz | at least 15 | 22.373 | dB | ss_cold | 22.373 | 29.142 | met on the schematic |
| Passband centre sqrt(fl*fu) within 4% of 2.44 GHz | at most 4 | 4.9646 | % | ff_hot | 0.2471 | 4.9646 | missed on the schematic (stretch) |
| VDD to slicer input against its threshold at 1 MHz | at most -20 | -35.603 | dB | ff_hot | -38.218 | -35.603 | met on the schematic |
| VDD to slicer input against its threshold at 5 MHz | at most -20 | -21.672 | dB | ff_hot | -23.585 | -21.672 | met on the schematic |
| VDD to slicer input at 1 MHz, every mismatch sample | at most -20 | -23.425 | dB | tt sample 6 | -52.154 | -23.425 | met on the schematic |
| VDD to slicer input at 5 MHz, every mismatch sample | at most -20 | -21.89 | dB | tt sample 10 | -22.679 | -21.89 | met on the schematic |
| Slicer toggles in 50 us without RF under 20 mV, 5 MHz supply ripple | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Slicer toggles under supply ripple, every mismatch sample | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Bit errors in a 6 us burst at -40 dBm, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors in a 6 us burst at -40 dBm, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors in a 6 us burst at -40 dBm, every mismatch sample | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Analog power at 1.2 V, 27 C, 1 Mb/s | at most 100 | 53.484 | uW | tt | 53.484 | 53.484 | met on the schematic |
| Baseband amplifier loop phase margin, both rates | at least 60 | 81.181 | deg | ff_hot rate=1 | 81.181 | 96.382 | met on the schematic |
| Baseband amplifier loop gain margin, both rates | at least 10 | 34.435 | dB | ss_cold rate=1 | 34.435 | 39.388 | met on the schematic |
| Time from the end of a 10 us supply ramp until the slicer is low and stays low, 1 Mb/s | at most 1000 | 204.04 | us | ff_hot | 9.2586 | 204.04 | met on the schematic |
| Sensitivity at 1e-3 bit error rate, 1 Mb/s, slicer offset 3 sigma against the signal | at most -42 | -42.571 | dBm | ff_hot | -45.815 | -42.571 | met on the schematic |
| False wakes in 10 s without RF, worst address, slicer offset 3 sigma toward the noise | at most 1 | 1.1934e-06 |  | ff_hot | 8.4576e-110 | 1.1934e-06 | met on the schematic |
| Model baseband step at -40 dBm against the transistors | at most 1.5 | 0.6303 | dB | ff_hot | 0.25125 | 0.6303 | met on the schematic |
| Sensitivity at 1e-3 bit error rate, 125 kb/s | at most -47 | -33 | dBm | ff_hot | -44.944 | -33 | missed on the schematic (stretch) |
| Self-checking correlator bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 1.6466 | ns | tt | 1.6466 | 1.6466 | met |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.1167 | ns | tt | 0.1167 | 0.1167 | met |
| Correlator power at 8 MHz, reported | no limit | 32.294 | uW | tt | 32.294 | 32.294 | measured (stretch) |
| Area of the drawn RF core, reported | no limit | 43541 | um2 | the bounding box of rf_core | 43541 | 43541 | measured (stretch) |
| Errors of the kit's KLayout DRC on the flow's final GDS, density rules aside | at most 0 | 0 |  | tt | 0 | 0 | met |
| False wakes in 10 s at 125 kb/s without RF, worst address, slicer offset 3 sigma toward the noise | at most 1 | 1.9767e-129 |  | tt | 0 | 2.4834e-22 | met on the schematic |
| A -40 dBm pulse 1.1 ms after the supply ramp is sliced | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Bit errors in 101 at the maximum input level and in 100 at -40 dBm 10 us after it | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Slicer toggles over a change of RATE each way, no RF | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Threshold above bbout at RATE = 0, no RF | at least 16 | 21.168 | mV | ff_hot | 21.168 | 56.963 | met on the schematic |
| Threshold above bbout at RATE = 0, no RF, mismatch samples | at least 16 | 34.899 | mV | tt sample 6 | 34.899 | 40.226 | met on the schematic |

## Use

`make test` runs every check: the tests of the measurement scripts, the model and the layout rule check, and `signoff run` on each configuration in `signoff/` (the whole chain, the system model, the correlator's benches and its stock flow in `prelume.toml`; the model, supply rejection and offset at the crossing ss_hot_low in `ss_hot_low.toml`; the drawn core in `rf_core.toml`). `make layout` draws the RF core into build/layout/rf_core.gds, which the sign-off reads. `make BENCH` runs one bench at one corner (`make presel CORNER=ss_cold`, likewise burst, overload, psrr, ripple, power, startup, rate_switch, offset and stability). `make logic` runs the correlator's self-checking bench (Verilator) and its reset test (Icarus), and `make flow` takes the correlator through the kit's stock OpenROAD flow. The system model runs as `signoff sim signoff/prelume.toml model --corner tt`.

Design runs outside CI, whose results are in doc/design_notes.md: `make frame` (a full 12-bit frame at -40 dBm for the node's own address and for one two bits away), `make burst125k` (the burst's bits at 125 kb/s through the chain), `make crossings` (the shortest bench of each block and the model at the corner crossings), `make convergence` (the carrier benches' transient settings against a 2 ps step ceiling at tt, ss_cold and ff_hot), `make model-convergence` (the same for the model's carrier decks), `make eye CORNER=ss_cold DBM=-20 RATE=1` (DOUT delays against the carrier), `make logic-sweep` (every address at both rates) and `make logic-icarus` (the self-checking bench in Icarus, to compare with Verilator).

The sign-off command `signoff` is a tool that the project needs. It is installed on the design machines and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed stands in `signoff/pending`, which CI prints, with the attempts on each in doc/attempts/.

Other tools used: ngspice 45 with its Icarus bridge (`ivlng`), Icarus Verilog 13, Verilator 5.046, OpenROAD and Yosys with the OpenROAD flow scripts (`$FLOW_HOME`), KLayout with its Python module and the kit's PCells and DRC decks, Python 3 with NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and `prelume_analog`, the level that wires them |
| layout/ | the script that draws rf_core from the kit's PCells |
| scripts/ | the layout rule check (LU.b and wide-metal spacing), the flow's figures, the convergence comparison, the CPU sum of CI and the datasheet's plots and table |
| model/ | the system model and the decks of its block runs |
| flow/ | the correlator's stock-flow settings, constraints and run script |
| mk/ | make fragments, and the configurations of the design runs outside CI (crossings, convergence, eye, frame, burst125k) |
| rtl/ | the correlator |
| benches/ | ngspice decks of the benches, the bit counter and the eye-delay script |
| tb/ | the correlator's self-checking bench (Verilator, and Icarus outside CI) and reset test (Icarus) |
| signoff/ | the sign-off configurations (chain and drawn core), the locked limits and the pending list |
| tests/ | tests of the measurement scripts, test decks in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | datasheet, design notes, design review, attempts on unmet rows |
