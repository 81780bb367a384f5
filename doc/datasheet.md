# Prelume datasheet

Prelume is a 2.44 GHz on-off-keyed wake-up receiver for IHP SG13G2. It wakes a sleeping transceiver when it receives preamble 1110 and its own 8-bit address with at most one bit error, at 1 Mb/s (RATE = 1) or 125 kb/s (RATE = 0). The RF core (preselector capacitors and detector pair) is drawn and every figure of the chain below comes from its extracted netlist; the baseband blocks are schematics of kit devices. The system model that will give the sensitivity and false-wake figures does not exist yet.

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

The preselector is a two-resonator coupled bandpass of cap_cmim and two lumped 8 nH inductors (outside the drawn core, Q = 15). Its capacitive input tap steps 50 ohm up toward 1 kohm, so the detector base sees about 12 dB more voltage than the antenna's available source voltage. Q1 (npn13G2, 8 uA) detects the envelope on a 22 kohm rhigh load; Q2 is an identical replica without RF, and both share the bias node vb through L2, so bias noise is common to both sides. The amplifier reads det_n - det_p with a gain of 31.6 set by MIM capacitors (0.8 pF and 25 fF), with a pseudo-resistor high-pass far below 1 kHz, and its output bbout idles near 0.28 V and rises with a carrier. Its loop crosses over at about 3.5 MHz at RATE = 1.

The threshold is bbout plus a fixed offset I Roff, where Roff is the same rhigh strip as the detector loads and I is a copy of IREF, so the offset tracks the signal over process and temperature (about 39 mV at tt, 54 mV at ss_cold and 25 mV at ff_hot, from `signoff sim psrr`). A transconductor averages that node onto 10 pF only while DOUT is low, so the threshold follows the no-carrier level of bbout and not the mean of the data. The comparator has about 5 mV of hysteresis. After a strong pulse the detector needs up to a microsecond to leave saturation, so the comparator also holds bbout's peak less one NMOS gate voltage on 0.5 pF and ends DOUT once bbout falls below it; at idle and for weak signals that node sits near VSSA and does nothing. For a few microseconds after each change of RATE the threshold block holds DOUT low and restarts the threshold from the new bbout.

The correlator synchronises DOUT, takes its bit phase from the first rise after at least 8.5 bit periods of silence, reads each bit six samples (0.75 us at 1 Mb/s) after that edge, and compares 12-bit slots with {1110, ADDR}. A frame that follows another one directly is read in the next slot. After reset the silence must be received again before any frame is accepted.

After power-up the bias block makes a pulse of 30 to 40 us, which shorts the amplifier's pseudo-resistors and precharges the threshold.

## Input range

The maximum input level is -20 dBm. A frame at that level is read without error, and a -40 dBm frame that starts 10 us after it (the correlator's 8.5 bit periods of silence) is read without error too, at every corner (`overload` row). At -10 dBm the same held at tt and ff_hot in runs with the schematic of the RF core, but at ss_cold the detector recovers too slowly and a lone zero after a one is lost, so -10 dBm is not guaranteed.

At 1 Mb/s DOUT rises 0.03 to 0.15 bit after the carrier and falls 0.23 to 0.71 bit after it stops, from -42 dBm to -20 dBm (extracted core, overload and eye benches at tt, ss_cold and ff_hot, of which -42 dBm at tt and ss_cold only; design notes, "Eye and read point"). The correlator reads each bit six samples (0.75 to 0.875 bit) after the first rise of a frame, which sits inside that eye at every level. The delays at 125 kb/s have not been measured on this chain yet.

## Figures

From the CI run of 2026-12-25 (`signoff run signoff/prelume.toml` on a fresh clone): the RF core is its extracted netlist, the baseband blocks are schematics. Every operating point in it comes from a DC solve (benches/op_check.py after each deck).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Preselector gain to detector base (dB) | 12.2 | 11.4 | 11.0 | at least 6 |
| Rejection at 900 MHz (dB) | 62.5 | 59.7 | 63.5 | at least 30 |
| Rejection at 1.8 GHz (dB) | 26.8 | 22.4 | 29.1 | at least 15 |
| Passband centre error (%) | 0.25 | 4.74 | 4.96 | at most 4 (stretch) |
| Detector noise det_p - det_n at 1 MHz (nV/sqrt(Hz)) | 48.1 | 54.0 | 39.0 |  |
| Step at bbout, -40 dBm burst (mV) | 319 | 346 | 116 |  |
| Threshold offset at RATE = 1 (mV) | 39.0 | 57.7 | 24.7 |  |
| Threshold offset at RATE = 0 (mV) | 37.8 | 57.0 | 21.2 | at least 16 |
| Bit errors, 6 us burst at -40 dBm | 0 | 0 | 0 | 0 |
| Bit errors, 101 at -20 dBm then 100 at -40 dBm | 0 | 0 | 0 | 0 |
| Slicer toggles over a RATE change each way | 0 | 0 | 0 | 0 |
| Supply rejection 1 MHz / 5 MHz (dB) | -36.4 / -22.3 | -38.2 / -23.6 | -35.6 / -21.7 | at most -20 |
| Phase margin, RATE = 0 / 1 (deg) | 93.3 / 81.6 | 93.3 / 81.3 | 96.4 / 81.2 | at least 60 |
| Gain margin, RATE = 0 / 1 (dB) | 39.0 / 35.4 | 39.1 / 34.4 | 39.4 / 35.6 | at least 10 |
| Start-up settling after a 10 us ramp (us) | 12.3 | 9.4 | 204.2 | at most 1000 |
| Analog power (uW) | 53.5 |  |  | at most 100 |

Over the mismatch samples at tt the supply rejection is at worst -23.4 dB at 1 MHz and -21.9 dB at 5 MHz, the slicer makes 0 toggles under ripple, the five burst samples have 0 bit errors, and the threshold sits at least 34.9 mV above bbout at RATE = 0. The maximum input level is -20 dBm (above). The core is 298 x 146 um (43,541 um2) with 243 fF of extracted wiring. Sensitivity and false-wake rate wait for the system model.

![Preselector gain](presel_gain.png)

![Burst at tt](burst_tt.png)

![Layout of rf_core](rf_core_layout.png)
