# Prelume datasheet

Prelume is a 2.44 GHz on-off-keyed wake-up receiver, hard IP for IHP SG13G2. It wakes a sleeping transceiver when it receives preamble 1110 and its own 8-bit address with at most one bit error, at 1 Mb/s (RATE = 1) or 125 kb/s (RATE = 0), from a 1.08 to 1.32 V supply over -40 to 85 C. It has no LNA and no local oscillator: a passive preselector raises the antenna's voltage to a square-law detector, a 30 dB baseband amplifier and a slicer turn the envelope into bits, and a correlator on the host's 8 MHz clock matches the frame. It draws about 54 uW of analog power and 46 uW in the correlator.

The RF core (preselector capacitors and detector pair) is drawn, and every figure of the chain below comes from its extracted netlist (capacitance only). The baseband blocks are schematics of kit devices with estimated wire loads, and the correlator is RTL that has been through the kit's stock OpenROAD flow. Sensitivity and false wakes come from the system model, which is fed by block runs at the same corner.

## Ports

| Pin | Direction | Description |
|---|---|---|
| RFIN | in | antenna, 50 ohm, DC-blocked by the input tap |
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | logic supply, same range; feeds the slicer's output buffer and the correlator |
| IREF | in | 1 uA reference current into the pin, sunk to VSSA by an NMOS diode |
| RATE | in | 1 selects 1 Mb/s, 0 selects 125 kb/s (VDDA logic level) |
| DOUT | out | slicer output, VDDD logic level |
| CLK | in | 8 MHz clock |
| RST_N | in | active-low reset, asynchronous assert, synchronous release |
| ADDR[7:0] | in | node address, sent most significant bit first after the preamble |
| WAKE | out | set on a match, held until RST_N |
| BIT, BIT_STB | out | the recovered bit stream and a one-clock strobe for each bit |

## Operation

The preselector is a two-resonator coupled bandpass of cap_cmim and two lumped 8 nH inductors (outside the drawn core, Q = 15). Its capacitive input tap steps 50 ohm up to about 0.7 kohm, so the detector base sees 12.8 to 13.5 dB more voltage than the antenna's available source voltage. The -3 dB band is 22 to 24% of 2.44 GHz, wider than the 18% that the specification names, because the MIM corners move the centre by about 5% either way, and the carrier must stay on the flat top at both: the gain at 2.44 GHz lies within 0.5 dB of the passband peak at every corner. Q1 (npn13G2, 8 uA) detects the envelope on a 22 kohm rhigh load with 2.8 pF to VDDA and the amplifier's 1.9 pF input capacitor, a pole of 75 to 210 ns over the corners. Q2 is an identical replica without RF, and both share the bias node vb through L2, so bias noise is common to both sides. The amplifier reads det_n - det_p with a gain of 31.6 (30 dB) set by MIM capacitors (1.9 pF and 61 fF) and a closed-loop bandwidth of about 3 to 4 MHz, the same at both rates, so that it leaves its rails quickly after a strong burst. Pseudo-resistors set its high-pass corner, 160 Hz at tt, 60 Hz at ss_cold and 590 Hz at ff_hot, where the input gates leak most. bbout idles near 0.28 V (0.21 V at ss_cold, 0.34 V at ff_hot) and rises with a carrier.

The threshold is bbout plus an offset made of two parts. I Roff, where Roff is the same rhigh strip as the detector loads and I a copy of IREF (0.2 uA at 125 kb/s, 0.5 uA at 1 Mb/s), falls with temperature and rises on slow resistors, while the averager's input pair, 1.5 to 1 in width, adds n Vt ln 1.5, about 13 mV, which rises with temperature. The sum is 18 to 23 mV at 125 kb/s and 27 to 41 mV at 1 Mb/s over the corners, each near its rate's need for false wakes. A transconductor averages that node onto 10 pF only while DOUT is low, with a time constant of about 10 us at both rates, so the threshold follows the no-carrier level of bbout and not the mean of the data. While DOUT is high the averager's mirror output is reverse biased, so the threshold holds within 1 mV over eleven ones at every corner, and the correlator enables a slow leak (LEAK_N) that can only raise it after more than 16 bits of DOUT high, longer than any frame's run of ones, so a DOUT stuck high by a steady carrier is freed. The comparator sees bbout through an RC of rhigh and MIM that sets each rate's noise band (about 2.5 MHz at 1 Mb/s and 160 kHz at 125 kb/s at tt) and has hysteresis, which shrinks at the fast, hot corners and is gone at ff, 1.08 V and 85 C. A static sweep of bbout up and down past a fixed thr, on the comparator alone at RATE = 1, puts the trip points 3.1 mV apart at tt, 4.1 mV at ss_cold, 2.9 mV at ss_hot_low, 3.1 mV at ff_cold_high, 0.3 mV at ff_hot and within one 0.02 mV step of the sweep at ff, 1.08 V and 85 C (scratch DC runs on the schematic of commit 6173d29, nominal devices, no mismatch samples). Where it is gone, noise at the slicer input can toggle DOUT more than once on a slow edge. After a strong pulse the detector needs up to a microsecond to leave saturation, so the comparator also holds bbout's peak less one NMOS gate voltage on 0.5 pF and ends DOUT once bbout falls below it; while it does so it also shorts the 125 kb/s filter's resistor, so the slicer input follows bbout down and DOUT does not come back inside the next zero; at 125 kb/s this fails at ss_cold (eye_rate0), and at 1 Mb/s DOUT can pulse high briefly inside the zero after a run of ones at fast, hot corners with a low supply. At idle and for weak signals that node sits near VSSA and does nothing. For 5 us after each change of RATE the correlator raises RATE_HOLD, which holds DOUT low and restarts the threshold from bbout while the band filter settles.

The correlator synchronises DOUT, takes its bit phase from the first rise after at least 8.5 bit periods of silence, reads each bit six samples (0.75 to 0.875 bit) after that edge, and compares 12-bit slots with {1110, ADDR}. A frame that follows another one directly is read in the next slot. After reset the silence must be received again before any frame is accepted. WAKE stays high until RST_N.

After power-up the bias block makes two pulses from one slowly falling node. The longer one, por, ends 20 to 29 us after the end of a 10 us supply ramp and precharges the threshold. The other, pore, ends 8 to 13 us before it; at its end a 61 fF capacitor kicks the gate of the amplifier's two start-up switches to -0.6 V (ss_cold) to -0.9 V (ff_hot), so that they short each pseudo-resistor, joining inn to bbout and inp to the amplifier's reference, until por ends. The inputs settle within 3.5 us of the kick (the 8 to 13 us, the gate levels and this settling come from scratch runs of the chain at five corners). 60 us after the end of a 10 us ramp, 30 us after the pulses have ended, the charge left on the feedback capacitor is at most 3.6 mV at bbout over ten mismatch samples at each corner and five at ss_hot_low, and the slicer settles low 7 to 23 us after the ramp. With 1 ms and 10 ms ramps the pulses end before the ramp does: the inputs then sit at 0.45 to 0.54 V instead of 0.21 to 0.35 V, within 1.4 mV of each other, the slicer settles within 595 us, and a -40 dBm pulse 1.1 ms after the ramp is sliced at each corner (startup and startup_rest benches of the CI run of commit 7be280b, and the startup bench with slow ramps on the same circuit at commit 89eca41; extracted core, schematic baseband).

## Addresses on one network

The correlator accepts a frame with at most one wrong bit, so a node also wakes on a clean frame for any address one bit from its own, and on a frame with one error for an address two bits from its own. A frame whose first or third preamble bit is received as 0 is read one bit late, and then it also wakes the node whose address is the sent one shifted by one bit. For example, node 0x01's frame with its first bit lost wakes node 0x02, and node 0xFF's frame with its third bit lost wakes node 0x7F. The received bits cannot tell such a frame from a clean one for the shifted address, so this is a property of the one allowed error and not a fault.

Addresses on one network should therefore differ from each other in at least three bits, and no address should equal another shifted left or right by one bit, whatever bit is shifted in. With such a set, a frame with at most one error wakes only its own node. (Worked through for every address pair with a bit-level model of the correlator's rule; the logic bench holds the shifted cases as either verdict.)

## Input range

The maximum input level is -20 dBm. A frame at that level is read without error, and a -40 dBm frame that starts 10 us after it (the correlator's 8.5 bit periods of silence) is read without error too, at every corner (`overload` row). At ss_cold a lone zero after a one is lost at -15 and -10 dBm, because the detector recovers too slowly, so no level above -20 dBm is guaranteed. Every carrier transient behind these figures uses settings that `make convergence` holds within 3% of a 2 ps step ceiling at tt, ss_cold and ff_hot.

At 1 Mb/s DOUT rises 0.03 to 0.15 bit after the carrier and falls 0.23 to 0.74 bit after it stops, from -42 dBm to -20 dBm (extracted core, overload and eye benches at tt, ss_cold and ff_hot; the longest fall is 0.737 bit after 101 at -20 dBm at ss_cold). On the circuit of commit c510abd the overload runs of the CI run (101 at -20 dBm then 100 at -40 dBm) give rises of 0.04 to 0.14 bit and falls of 0.11 to 0.56 bit (benches/eye_delays.py on their DOUT), inside that range. The read point, six samples after the first rise of a frame, sits inside that eye at every level. A host that uses DOUT directly must sample it at that read point, not count its edges: DOUT can pulse high briefly inside a zero and can toggle more than once on a slow edge (Operation). At 125 kb/s (`make eye` on the circuit of commit f9cf6d3) DOUT rises 0.010 to 0.037 bit after the carrier and falls 0.022 to 0.20 bit after it at ff_hot at -42 and -20 dBm and at ss_cold at -20 dBm. At ss_cold and -42 dBm DOUT comes back high inside the zero after a one, from 0.07 to 0.69 bit into it, because the peak-following veto lets go before the detector has fallen and the slicer's 125 kb/s filter starts again from a high input; the read point still reads the zero, but this is an open fault (eye_rate0 in signoff/pending).

## Figures

From the CI run of 2026-12-26 and 27 (23:31 to 00:09) on commit 7be280b (`signoff run signoff/prelume.toml` on a fresh clone). "extracted core" is rf_core's extracted netlist with the inductors as models; "schematic baseband" adds the other blocks as schematics of kit devices; "model" is the system model at that corner, and "schematic blocks, run by the model" are block runs of the threshold and comparator inside the model's bench. Every operating point comes from a DC solve. Blank cells belong to rows that the sign-off holds at tt only.

| Figure | tt | ss_cold | ff_hot | Limit | From |
|---|---|---|---|---|---|
| Preselector gain to detector base (dB) | 13.4 | 12.8 | 13.5 | at least 6 | extracted core |
| Rejection at 900 MHz / 1.8 GHz (dB) | 57.8 / 22.0 | 55.1 / 17.9 | 60.1 / 25.6 | at least 30 / 15 | extracted core |
| Preselector -3 dB band (% of 2.44 GHz) | 22.9 | 22.3 | 23.6 | at least 18 | extracted core |
| Gain at 2.44 GHz below the passband peak (dB) | 0.00 | 0.21 | 0.41 | at most 1 | extracted core |
| Passband centre error (%) | 1.18 | 3.19 | 6.22 | at most 4 (stretch) | extracted core |
| Detector noise det_p - det_n at 1 MHz (nV/sqrt(Hz)) | 48.1 | 54.0 | 39.0 |  | extracted core |
| Step at bbout in the -40 dBm burst (mV) | 426 | 836 | 210 |  | extracted core, schematic baseband |
| Threshold above bbout, RATE = 1 / 0 (mV) | 33.2 / 20.5 | 41.4 / 23.3 | 26.8 / 18.1 | RATE = 0 at least 16 | extracted core, schematic baseband |
| Bit errors, 6 us burst at -40 dBm | 0 | 0 | 0 | 0 | extracted core, schematic baseband |
| Bit errors, 101 at -20 dBm then 100 at -40 dBm | 0 | 0 | 0 | 0 | extracted core, schematic baseband |
| Slicer toggles over a RATE change each way | 0 | 0 | 0 | 0 | extracted core, schematic baseband |
| Slicer toggles under 20 mV, 5 MHz supply ripple | 0 | 0 | 0 | 0 | extracted core, schematic baseband |
| Supply rejection at 1 MHz / 5 MHz (dB) | -42.8 / -33.1 | -48.4 / -38.2 | -38.5 / -29.1 | at most -20 | extracted core, schematic baseband |
| Phase margin, RATE = 0 / 1 (deg) | 88.0 / 91.1 | 84.3 / 88.3 | 93.0 / 89.2 | at least 60 | extracted core, schematic baseband |
| Gain margin, RATE = 0 / 1 (dB) | 29.8 / 32.6 | 29.7 / 31.1 | 29.1 / 34.2 | at least 10 | extracted core, schematic baseband |
| Start-up settling after a 10 us ramp (us) | 14.9 | 23.1 | 7.2 | at most 1000 | extracted core, schematic baseband |
| Charge left on Cf 60 us after a 10 us ramp, nominal / worst sample (mV at bbout) | 2.06 / 2.35 | 0.75 / 0.90 | 3.00 / 3.58 | at most 10 | extracted core, schematic baseband |
| Analog power at 1.2 V, 27 C, 1 Mb/s (uW) | 53.7 |  |  | at most 100 | extracted core, schematic baseband |
| Analog power at 1.2 V, 27 C, 125 kb/s (uW) | 53.3 |  |  |  | extracted core, schematic baseband |
| Sensitivity, 1 Mb/s (dBm) | -47.94 | -49.56 | -44.97 | at most -42 (-43.5 with margin) | model (noise from .noise) |
| Sensitivity, 125 kb/s (dBm) | -48.56 | -50.00 | -46.19 | at most -47 (stretch) | model (noise from .noise) |
| False wakes in 10 s, 1 Mb/s | 1.3e-48 | 3.6e-96 | 1.3e-20 | at most 1 | model (noise from .noise) |
| False wakes in 10 s, 125 kb/s | 9.3e-70 | 4.3e-160 | 3.7e-27 | at most 1 | model (noise from .noise) |
| Model step against the transistors at -40 dBm (dB) | 0.43 | 0.70 | 0.76 | at most 1.5 | model (noise from .noise) |
| Noise at the slicer input, RATE = 1 / 0 (mV rms) | 2.81 / 1.24 | 2.67 / 1.00 | 3.03 / 1.50 |  | model (noise from .noise) |
| Slicer offset sigma, RATE = 1 / 0 (mV) | 2.08 / 1.98 | 2.27 / 2.09 | 1.94 / 1.89 |  | model (noise from .noise) |
| Drift of thr over eleven ones at 125 kb/s (share of the offset) | 0.001 | 0.000 | 0.054 | at most 0.25 | schematic blocks, run by the model |
| DOUT rise after a step of 1.5 x (offset + trip), 125 kb/s (bit) | 0.21 | 2.00 | 0.11 | at most 0.5 | schematic blocks, run by the model |
| DOUT fall after the strongest one, 125 kb/s (bit) | 0.044 | 0.067 | 0.028 | at most 0.6 | schematic blocks, run by the model |
| Amplifier high-pass, RATE = 1 / 0 (Hz) | 160 / 160 | 61 / 61 | 595 / 594 | at most 1000 | model (noise from .noise) |
| Slicer band, RATE = 1 (MHz) / 0 (kHz) | 2.54 / 163 | 1.60 / 103 | 4.20 / 274 |  | model (noise from .noise) |
| Sensitivity at 125 kb/s ahead of 1 Mb/s (dB) | 0.62 | 0.44 | 1.22 | at least 1.5 (stretch) | model (noise from .noise) |

Over the mismatch samples at tt the supply rejection is at worst -26.8 dB at 1 MHz and -30.9 dB at 5 MHz, the slicer makes 0 toggles under ripple, the five burst samples have 0 bit errors, and the threshold sits 18.7 to 22.2 mV above bbout at RATE = 0. Over ten samples at each corner the charge left on the amplifier's feedback capacitor 60 us after a 10 us supply ramp is at most 3.58 mV at bbout.

The step error compares the model with the transistor chain at the end of a 0.2 us pulse. The model's bit error rate is computed up to the -20 dBm maximum input, and the sensitivity is the lowest level from which it stays under 1e-3 all the way up. At ss_cold 125 kb/s is under 1e-3 already at -50 dBm, the weakest level that the model's detector runs measure, so -50 dBm is a bound there. Every fourth stream of the model carries frames for 0xFF back to back, whose runs of eleven ones the threshold must hold through. 125 kb/s leads 1 Mb/s by 0.4 to 1.2 dB, not the 1.5 dB aimed at: with each rate's offset near its own need, only the noise terms differ. The DOUT rise after a step of 1.5 times the offset and the upper trip point fails at ss_cold, where the averager follows the step faster than the 103 kHz filter passes it (design notes, "The slow rate ahead").

At the crossing ss_hot_low (ss devices, 1.08 V, 85 C, wcs passives; signoff/ss_hot_low.toml in the same CI run) the model gives -45.38 dBm at 1 Mb/s and -46.22 dBm at 125 kb/s, 5.1e-58 and 2.5e-78 false wakes in 10 s, and a step error of 0.48 dB. The threshold sits 23.0 mV above bbout at RATE = 0, the supply rejection is -41.3 dB at 1 MHz and -33.1 dB at 5 MHz, the 125 kb/s rise and fall take 0.24 and 0.05 bit, and the charge left on Cf 60 us after a 10 us ramp is at most 1.58 mV at bbout over five mismatch samples.

| Figure | Value | From |
|---|---|---|
| Analog power at 1.2 V, 27 C, 1 Mb/s / 125 kb/s | 53.7 / 53.3 uW | power bench, tt |
| Correlator power at 8 MHz, typical library, DOUT toggling once in 16 clocks | 46.2 uW | stock flow, OpenSTA |
| Correlator slack, 5% derate, slow / fast Liberty | setup 1.638 / 1.853 ns, hold 0.377 / 0.130 ns | stock flow, OpenSTA on the routed design |
| Correlator route violations, kit DRC errors on its GDS | 0, 0 | stock flow |
| Correlator | 411 cells, 14,230 um2 of core | stock flow |
| Drawn RF core | 298 x 138 um (41,193 um2) | layout/rf_core.py |
| Full 12-bit frame at -40 dBm, own address 0xA5 | read without error, WAKE set; DOUT rises 0.09 bit and falls 0.43 to 0.45 bit after the carrier | `make frame`, tt, extracted core, schematic baseband |
| The same frame for 0x21, two bits away | read without error, WAKE stays low | `make frame`, tt |
| Burst 1110 10 at 125 kb/s, -40 dBm | 0 bit errors; DOUT rises 0.04 bit and falls 0.27 to 0.28 bit after the carrier | `make burst125k`, tt |

The frame and 125 kb/s burst rows come from runs made before the present baseband (the 125 kb/s one also before the present preselector and transient settings) and have not been run again. The inductors (two 8 nH, Q = 15) are outside the drawn core and are not included in its area.

![Preselector gain, extracted core, three corners](presel_gain.png)

![Bit error rate against input level from the system model, both rates](ber_model.png)

![Burst at tt, 1110 10 at -40 dBm](burst_tt.png)

![Layout of rf_core](rf_core_layout.png)
