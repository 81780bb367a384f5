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
        [ threshold: bbout + offset, averaged while DOUT is low ]-- thr --+
                          |                                               |
        [ comparator: RC band filter by RATE, hysteresis, veto ]<---------+--> DOUT --> correlator --> WAKE
        [ bias: cascode mirrors from IREF = 1 uA, offset current by RATE ]       |
                                          RATE_HOLD, LEAK_N to the threshold <---+
```

## Results

The tables are spec/table.md of the CI run of 2026-12-26 and 27 (23:31 to 00:09) on commit 7be280b (`.ci/run` on a fresh clone with a read-only copy of shared beside it, CI=true and an empty HOME, which runs `make test` and so `signoff run` on signoff/prelume.toml, signoff/rf_core.toml and signoff/ss_hot_low.toml; 168 tests passed). That run printed 178.5 CPU minutes against the budget of 160 on a machine that had slowed: its sign-off spec check took 1490 s where the run of commit 3307657, with more start-up work, took 1172 s and printed 145.3 CPU minutes, and one fixed scratch deck took 8.2 to 11.3 CPU s against 7.9 s earlier. The drawn core and the crossing ss_hot_low (ss devices, 1.08 V, 85 C, wcs passives) are signed off (SIGNOFF PASS). The chain is SIGNOFF OPEN: every locked row is met at tt, ss_cold and ff_hot, and what fails stands in `signoff/pending` with its attempts in doc/attempts/, namely two project rows of the slow rate (the DOUT rise after a step of 1.5 times offset and trip at ss_cold, and the 400 Hz high-pass budget at ff_hot) and a planted fault that the model no longer catches. The stretch rows missed (the passband centre, 125 kb/s at -47 dBm at ff_hot and ss_hot_low, and 125 kb/s ahead of 1 Mb/s by 1.5 dB) gate nothing. At ss_cold 125 kb/s is under 1e-3 bit error rate already at -50 dBm, the weakest level that the model's detector runs measure, so -50 dBm is a bound there. signoff labels the rows "on the schematic" because the baseband blocks are schematics; rf_core in every chain bench is its extracted netlist (capacitance only). The model rows come from the system model (model/prelume_model.py), whose noise is an estimate from .noise, the rise and fall rows from block runs of the schematic threshold and comparator inside the model's bench, and the flow rows from the correlator's stock flow. Every carrier transient runs with settings that `make convergence` holds within 3% of a 2 ps step ceiling at the three locked corners.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Preselector gain at 2.44 GHz, available source voltage to detector input | at least 6 | 12.833 | dB | ss_cold | 12.833 | 13.469 | met on the schematic |
| Rejection at 900 MHz against the gain at 2.44 GHz | at least 30 | 55.103 | dB | ss_cold | 55.103 | 60.097 | met on the schematic |
| Rejection at 1.8 GHz against the gain at 2.44 GHz | at least 15 | 17.945 | dB | ss_cold | 17.945 | 25.557 | met on the schematic |
| Passband centre sqrt(fl*fu) within 4% of 2.44 GHz | at most 4 | 6.2231 | % | ff_hot | 1.1846 | 6.2231 | missed on the schematic (stretch) |
| VDD to slicer input against its threshold at 1 MHz | at most -20 | -38.545 | dB | ff_hot | -48.392 | -38.545 | met on the schematic |
| VDD to slicer input against its threshold at 5 MHz | at most -20 | -29.118 | dB | ff_hot | -38.227 | -29.118 | met on the schematic |
| VDD to slicer input at 1 MHz, every mismatch sample | at most -20 | -26.801 | dB | tt sample 6 | -52.353 | -26.801 | met on the schematic |
| VDD to slicer input at 5 MHz, every mismatch sample | at most -20 | -30.892 | dB | tt sample 6 | -35.956 | -30.892 | met on the schematic |
| Slicer toggles in 50 us without RF under 20 mV, 5 MHz supply ripple | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Slicer toggles under supply ripple, every mismatch sample | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Bit errors in a 6 us burst at -40 dBm, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors in a 6 us burst at -40 dBm, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors in a 6 us burst at -40 dBm, every mismatch sample | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Analog power at 1.2 V, 27 C, 1 Mb/s | at most 100 | 53.728 | uW | tt | 53.728 | 53.728 | met on the schematic |
| Baseband amplifier loop phase margin, both rates | at least 60 | 84.345 | deg | ss_cold rate=0 | 84.345 | 93.018 | met on the schematic |
| Baseband amplifier loop gain margin, both rates | at least 10 | 29.106 | dB | ff_hot rate=0 | 29.106 | 34.224 | met on the schematic |
| Time from the end of a 10 us supply ramp until the slicer is low and stays low, 1 Mb/s | at most 1000 | 23.065 | us | ss_cold | 7.2377 | 23.065 | met on the schematic |
| Sensitivity at 1e-3 bit error rate, 1 Mb/s, slicer offset 3 sigma against the signal | at most -42 | -44.969 | dBm | ff_hot | -49.562 | -44.969 | met on the schematic |
| False wakes in 10 s without RF, worst address, slicer offset 3 sigma toward the noise | at most 1 | 1.3362e-48 |  | tt | 3.5843e-96 | 1.2882e-20 | met on the schematic |
| Model baseband step at -40 dBm against the transistors | at most 1.5 | 0.75833 | dB | ff_hot | 0.42701 | 0.75833 | met on the schematic |
| Sensitivity at 1e-3 bit error rate, 125 kb/s | at most -47 | -46.188 | dBm | ff_hot | -50 | -46.188 | missed on the schematic (stretch) |
| Self-checking correlator bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 1.6383 | ns | tt | 1.6383 | 1.6383 | met |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.1296 | ns | tt | 0.1296 | 0.1296 | met |
| Correlator power at 8 MHz, reported | no limit | 46.226 | uW | tt | 46.226 | 46.226 | measured (stretch) |
| Area of the drawn RF core, reported | no limit | 41193 | um2 | the bounding box of rf_core | 41193 | 41193 | measured (stretch) |
| Preselector -3 dB band in percent of 2.44 GHz | at least 18 | 22.257 | % | ss_cold | 22.257 | 23.576 | met on the schematic |
| Gain at 2.44 GHz below the passband peak | at most 1 | 0.41465 | dB | ff_hot | 0.00251 | 0.41465 | met on the schematic |
| Errors of the kit's KLayout DRC on the flow's final GDS, density rules aside | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sensitivity at 1 Mb/s, 1.5 dB inside the specification | at most -43.5 | -44.969 | dBm | ff_hot | -49.562 | -44.969 | met on the schematic |
| Amplifier high-pass corner at 1 Mb/s | at most 1000 | 594.61 | Hz | ff_hot | 60.927 | 594.61 | met on the schematic |
| Amplifier high-pass corner at 125 kb/s | at most 1000 | 594.4 | Hz | ff_hot | 60.957 | 594.4 | met on the schematic |
| Sensitivity at 125 kb/s better than at 1 Mb/s | at least 1.5 | 0.4375 | dB | ss_cold | 0.4375 | 1.2188 | missed on the schematic (stretch) |
| Drift of thr over eleven ones at 125 kb/s, as a share of that rate's offset | at most 0.25 | 0.053827 |  | ff_hot | 0.00027476 | 0.053827 | met on the schematic |
| Amplifier high-pass corner at 125 kb/s, for 80% of the step after eleven ones | at most 400 | 594.4 | Hz | ff_hot | 60.957 | 594.4 | missed on the schematic |
| DOUT rise after a bbout step of 1.5 times offset and upper trip at 125 kb/s, block run | at most 0.5 | 2 | bit | ss_cold | 0.11029 | 2 | missed on the schematic |
| DOUT fall after the strongest input at 125 kb/s, nominal offset and 3 sigma toward the noise, block run | at most 0.6 | 0.066539 | bit | ss_cold | 0.027501 | 0.066539 | met on the schematic |
| False wakes in 10 s at 125 kb/s without RF, worst address, slicer offset 3 sigma toward the noise | at most 1 | 9.2828e-70 |  | tt | 4.2792e-160 | 3.6875e-27 | met on the schematic |
| A -40 dBm pulse 1.1 ms after the supply ramp is sliced | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Charge left on the amplifier's feedback capacitor against the other side, as mV at bbout, 60 us after the supply ramp | at most 10 | 2.9991 | mV | ff_hot | 0.7535 | 2.9991 | met on the schematic |
| The same, every mismatch sample at every corner | at most 10 | 3.579 | mV | ff_hot sample 5 | 0.0591 | 3.579 | met on the schematic |
| Analog power at 1.2 V, 27 C, 125 kb/s, reported | no limit | 53.336 | uW | tt rate=0 | 53.336 | 53.336 | measured on the schematic (stretch) |
| Bit errors in 101 at the maximum input level and in 100 at -40 dBm 10 us after it | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Slicer toggles over a change of RATE each way, no RF | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Threshold above bbout at RATE = 0, no RF | at least 16 | 18.106 | mV | ff_hot | 18.106 | 23.294 | met on the schematic |
| Threshold above bbout at RATE = 0, no RF, mismatch samples | at least 16 | 18.708 | mV | tt sample 4 | 18.708 | 22.226 | met on the schematic |

At the crossing ss_hot_low (signoff/ss_hot_low.toml, same run):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sensitivity at 1e-3 bit error rate, 1 Mb/s, slicer offset 3 sigma against the signal | at most -42 | -45.375 | dBm | ss_hot_low | -45.375 | -45.375 | met on the schematic |
| Sensitivity at 1 Mb/s, 1.5 dB inside the specification | at most -43.5 | -45.375 | dBm | ss_hot_low | -45.375 | -45.375 | met on the schematic |
| Sensitivity at 1e-3 bit error rate, 125 kb/s | at most -47 | -46.219 | dBm | ss_hot_low | -46.219 | -46.219 | missed on the schematic (stretch) |
| False wakes in 10 s without RF, worst address, slicer offset 3 sigma toward the noise | at most 1 | 5.1051e-58 |  | ss_hot_low | 5.1051e-58 | 5.1051e-58 | met on the schematic |
| False wakes in 10 s at 125 kb/s without RF, worst address, slicer offset 3 sigma toward the noise | at most 1 | 2.4839e-78 |  | ss_hot_low | 2.4839e-78 | 2.4839e-78 | met on the schematic |
| Model baseband step at -40 dBm against the transistors | at most 1.5 | 0.4784 | dB | ss_hot_low | 0.4784 | 0.4784 | met on the schematic |
| VDD to slicer input against its threshold at 1 MHz | at most -20 | -41.262 | dB | ss_hot_low | -41.262 | -41.262 | met on the schematic |
| VDD to slicer input against its threshold at 5 MHz | at most -20 | -33.092 | dB | ss_hot_low | -33.092 | -33.092 | met on the schematic |
| Threshold above bbout at RATE = 0, no RF | at least 16 | 22.954 | mV | ss_hot_low | 22.954 | 22.954 | met on the schematic |
| Amplifier high-pass corner at 1 Mb/s | at most 1000 | 45.894 | Hz | ss_hot_low | 45.894 | 45.894 | met on the schematic |
| Amplifier high-pass corner at 125 kb/s | at most 1000 | 45.911 | Hz | ss_hot_low | 45.911 | 45.911 | met on the schematic |
| Sensitivity at 125 kb/s better than at 1 Mb/s | at least 1.5 | 0.84375 | dB | ss_hot_low | 0.84375 | 0.84375 | missed on the schematic (stretch) |
| Drift of thr over eleven ones at 125 kb/s, as a share of that rate's offset | at most 0.25 | 0.01354 |  | ss_hot_low | 0.01354 | 0.01354 | met on the schematic |
| Amplifier high-pass corner at 125 kb/s, for 80% of the step after eleven ones | at most 400 | 45.911 | Hz | ss_hot_low | 45.911 | 45.911 | met on the schematic |
| DOUT rise after a bbout step of 1.5 times offset and upper trip at 125 kb/s, block run | at most 0.5 | 0.23507 | bit | ss_hot_low | 0.23507 | 0.23507 | met on the schematic |
| DOUT fall after the strongest input at 125 kb/s, nominal offset and 3 sigma toward the noise, block run | at most 0.6 | 0.049194 | bit | ss_hot_low | 0.049194 | 0.049194 | met on the schematic |
| Charge left on the amplifier's feedback capacitor against the other side, as mV at bbout, 60 us after the supply ramp | at most 10 | 1.3856 | mV | ss_hot_low | 1.3856 | 1.3856 | met on the schematic |
| The same, every mismatch sample | at most 10 | 1.5751 | mV | ss_hot_low sample 5 | 0.2913 | 1.5751 | met on the schematic |

## Use

`make test` runs every check: the tests of the measurement scripts, the model and the layout rule check, and `signoff run` on each configuration in `signoff/` (the whole chain, the system model, the correlator's benches and its stock flow in `prelume.toml`; the model, supply rejection and offset at the crossing ss_hot_low in `ss_hot_low.toml`; the drawn core in `rf_core.toml`). `make layout` draws the RF core into build/layout/rf_core.gds, which the sign-off reads. `make BENCH` runs one bench at one corner (`make presel CORNER=ss_cold`, likewise burst, overload, psrr, ripple, power, startup, startup_rest, rate_switch, offset and stability). `make logic` runs the correlator's self-checking bench (Verilator) and its reset test (Icarus), and `make flow` takes the correlator through the kit's stock OpenROAD flow. The system model runs as `signoff sim signoff/prelume.toml model --corner tt`.

Design runs outside CI, whose results are in doc/design_notes.md: `make frame` (a full 12-bit frame at -40 dBm for the node's own address and for one two bits away), `make burst125k` (the burst's bits at 125 kb/s through the chain), `make crossings` (the shortest bench of each block and the model at the corner crossings), `make convergence` (the carrier benches' transient settings against a 2 ps step ceiling at tt, ss_cold and ff_hot), `make model-convergence` (the same for the model's carrier decks), `make eye CORNER=ss_cold DBM=-20 RATE=1` (DOUT delays against the carrier), `make logic-sweep` (every address at both rates) and `make logic-icarus` (the self-checking bench in Icarus, to compare with Verilator).

The sign-off command `signoff` is a tool that the project needs. It is installed on the design machines and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed stands in `signoff/pending`, which CI prints, with the attempts on each in doc/attempts/.

Other tools used: ngspice 45 with its Icarus bridge (`ivlng`), Icarus Verilog 13, Verilator 5.046, OpenROAD and Yosys with the OpenROAD flow scripts (`$FLOW_HOME`), KLayout with its Python module and the kit's PCells and DRC decks, Python 3 with NumPy and pytest (and matplotlib for `make plots`, which CI does not run), and the IHP SG13G2 kit under `$PDK_ROOT`.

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
| signoff/ | the sign-off configurations (chain, drawn core, and the crossing ss_hot_low), the locked limits and the pending list |
| tests/ | tests of the measurement scripts, test decks in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | datasheet, design notes, design review, attempts on unmet rows |
