# Design notes

These notes record where the design departs from the plan, and each design failure met so far with its cause and fix. Figures name the run that made them. rf_core is drawn (layout/rf_core.py) and every bench of the chain simulates its extracted netlist (capacitance only) since the section "Drawn core" below; the other blocks are schematics of kit devices with junction areas from the kit's subcircuits and estimated wire loads. Figures from runs made before the core was drawn say so. The system model (section System model) takes its parameters from block runs at each corner, and the correlator has been through the kit's stock OpenROAD flow.

## Departures from the plan

**Preselector.** The specification asks for a two-pole Butterworth of 18% bandwidth. The present preselector is wider on purpose: its -3 dB band is 22.9% at tt, 22.3% at ss_cold and 23.6% at ff_hot, because every tank capacitor is a MIM and the MIM corners move the centre by about 5% either way, so an 18% band would leave the carrier on a skirt at both capacitor corners. The band is widened from the source side. The input tap (0.44 pF in series, 0.54 pF to ground) steps 50 ohm up to about 0.7 kohm at r1, which with L1's loss loads resonator 1 to a Q near 4, and the coupling string is raised to about 100 fF (k about 0.19). Resonator 2 keeps the Q of L2 and Q1's input, so the flat top stays near 13 dB instead of the 10.5 dB that loading resonator 2 would give. C1 is now only a 4.9 um trim, since the tap supplies most of resonator 1's capacitance. The figures are in "Margin over the whole range" below. Ck is built as a string of four MIM units, and the string's inner nodes need a DC path, so three 100 kohm rhigh bleeds tie them to r1. A bleed across the last unit would carry vb's current into L1, so there is none. The first cut had a 13.7% band from a 1.7 kohm tap, and more coupling alone gave a double hump 1.3 to 1.5 dB deep.

**Passband centre (stretch).** With every tank capacitor a MIM, the centre error is 1.2% at tt, 3.2% at ss_cold and 6.2% at ff_hot on the extracted core, so the 4% stretch is missed at ff_hot. Meeting it needs capacitance that does not track the MIM corners, or a trim (see "Margin over the whole range").

**Detector loads.** The plan's Ic RL of 0.35 V (44 kohm) assumed 8.6 dB of preselector gain. With 12 dB the -40 dBm step at bbout was 641 mV at tt, bbout reached 0.92 V, and DOUT fell 0.86 us after the carrier stopped (a 1 us pulse in a scratch run of the chain at tt), which nearly closed the eye of a zero after the preamble. The loads are now 22 kohm (Ic RL = 0.18 V at tt) with 3.9 pF collector capacitors, which keep the 1.3 MHz detector pole (2.8 pF since "A quieter baseband", where Cin grew to 1.9 pF). A 1 us pulse then gives a 324 mV step, DOUT rises 0.14 us after the carrier and falls 0.68 us after it (same scratch run). Roff stays at 40 kohm of the same rhigh width, about twice RL, so the offset keeps its 40 mV at tt and still tracks the loads.

**Detector base bias.** vb is a diode-connected npn13G2 (Nx = 1) fed 2 uA by a plain long-channel PMOS, without a cascode. At ss_cold the diode sits near 0.78 V, which leaves too little of 1.08 V for a cascode. Q1 and Q2 (Nx = 4) carry 8.0, 7.9 and 8.5 uA at tt, ss_cold and ff_hot.

**Amplifier pseudo-resistors.** Each side uses one diode-connected PMOS that conducts in the direction of the input gates' leakage, since a back-to-back pair needed about 0.5 V to pass 0.3 pA at -40 C and starved the tail. The high-pass corner is I_leak / (2 pi n Vt Cf). It was 570 Hz at tt, 170 Hz at ss_cold and 5.5 kHz at ff_hot, set mostly by the start-up switches' off-state leakage. Since "A quieter baseband" the switches are 0.15 um wide PMOS in the wells of the pseudo-resistors' far ends, the pseudo-resistors are 30 um long and Cf is 61 fF, which gives 159 Hz, 61 Hz and 593 Hz at both rates (the model's amplifier runs). The amplifier no longer changes with the rate, so bbout idles at the same level at both rates: 0.28 V at tt, 0.21 V at ss_cold and 0.34 V at ff_hot.

**Threshold averager.** The averager is a subthreshold transconductor whose output is thr itself, on a 10 pF capacitor: about 12 us at both rates (eight times longer at rate 0 before "A quieter baseband"), with a leak of about 3 nA that the correlator enables only after more than 16 bits of DOUT high. The plan's 50 us would need tail currents of a few nanoamps, and at ff_hot an lv NMOS leaks about 10 nA per square at zero gate voltage (see the failures below). Because the averager works only while DOUT is low, bbout is then at its no-carrier level, so the shorter time constant does not follow the data. Since "The slow rate ahead" the averager's mirror output has DOUT as its source, so with DOUT high it is reverse biased and thr holds.

**Rates.** The plan scales the amplifier's current and band, the averager's time constant and the offset current with the rate. The slicer's band filter and the offset current change with RATE: the offset current is 0.2 uA at rate 0 and 0.5 uA at rate 1 ("The slow rate ahead"), while the amplifier and the averager are the same at both rates, and the rate-change hold and the leak enable come from the correlator. "A quieter baseband" below gives the reasons and the runs.

**Start-up.** The bias block makes two power-on pulses after the supply ramp, both from the slow fall of one node (pnode): por, which ends 20 to 29 us after a 10 us ramp, precharges thr to the offset node, and pore ends 8 to 13 us before it, when pnode passes a skewed inverter's trip point (0.59 V at ss_cold to 0.87 V at ff_hot, against 0.43 V for por). Between the two the start-up switches join inn to fb and inp to ref. They are PMOS, whose gate on VSSA would hardly open them with their terminals at the amplifier's 0.2 to 0.35 V, so pore's fall kicks their gate below VSSA through 61 fF, to -0.6 V at ss_cold and -0.9 V at ff_hot, and por's fall lifts it to VDDA. Nothing that touches that gate node is n+ on the substrate, so it keeps the kick through the window. Each switch is 2 um long, so that with the 1.9 pF on its input it rings by only a few mV inside the amplifier's loop, and the inputs settle within 3.5 us of the kick. The bench startup_rest runs the supply ramp with mismatch samples and measures (inn - fb) - (inp - ref) 60 us later, 30 us after the pulses have ended, which is bbout's distance from the level where the pseudo-resistors' equal drops settle it: at most 3.6 mV over ten samples at each locked corner and 1.6 mV over five at ss_hot_low (CI run of commit 7be280b, extracted core, schematic baseband). One tt burst, timed with /usr/bin/time side by side on a loaded machine: 603.4 CPU s and 260,016 points on commit c2c266c, 629.4 CPU s and 260,030 points with the five MOSFETs and the MIM of this change (+4.3%), 0 bit errors. This answers review cases S4 and V33.

**Correlator.** The plan tried every sample phase and demanded eight idle bits before every frame. The correlator instead takes its phase from the first DOUT rise after idle, reads each bit six samples (0.75 us at 1 Mb/s) after that rise, and counts 12-bit slots, so a frame directly after another is read in place (review cases S1, S2, S5). It has two outputs more than the plan's port table, BIT and BIT_STB (the recovered bit and a one-clock strobe when it is taken), which the burst bench uses to count bit errors and which a host can use to read the frame.

**Supply rejection.** The first cut gave -14 dB at 5 MHz at every corner and -11.5 dB at 1 MHz at ss_cold (`signoff sim psrr`), against -20 dB. Several paths added up, each found by simulation: the mirror gates iamp and vgp lagged VDDA at a few MHz, so the PMOS sources fed current ripple into bbout and vb (2 pF from each gate to VDDA); the comparator's input pair and the threshold's leak pair had their wells on VDDA, whose gate-to-well capacitance coupled the ripple into bbout (wells now on their tails); currents injected into bbout above the 1.3 MHz crossover see the open-loop output impedance (second stage raised from 4 to 8 uA); and the vb diode's own supply ripple now passes a 30 kohm rhigh before the vb bypass. The bias block also gained two diode-connected npn13G2 on iref, which give IREF a path while the cascodes are still off. With the halved loads the psrr bench then gives -40.3 / -24.1 dB at tt, -42.0 / -25.3 dB at ss_cold and -37.9 / -23.3 dB at ff_hot (1 MHz / 5 MHz). Analog power rose from 47 to 52 uW at tt (`signoff sim power`).

**Simulator option.** Every run uses `gmin=1e-15`. The amplifier's input nodes carry picoamps through their pseudo-resistors, and ngspice's default gmin of 1e-12 S across each junction is of the same size, so it moved the operating point (16.5 degrees of phase margin at ss_cold, rate 1, where the corrected run gives 103 degrees).

## Overload, the eye and rate changes

**What the first cut did.** A -20 dBm burst saturates Q1 (det_p falls to about 25 mV), so bbout clips at the top and the amplifier leaves its loop. Cin then drives inn down with det_p. The start-up switches were NMOS with their n+ drains on inn and inp, and that junction to the substrate clamped inn at about -0.2 V. The charge it let in stayed on inn once the carrier stopped, so inn sat about 0.35 V high, bbout was pinned at VSSA for about 14 us, and the averager pulled thr down meanwhile (scratch run of a 1 us pulse at -20 dBm, tt, first-cut cells: 10 us after the pulse bbout was still under 11 mV and thr had fallen 68 mV).

**Inputs that keep their charge.** The start-up switches are now PMOS (w = 2 um, l = 0.13 um) in a well on VDDA, driven by an inverted power-on pulse. Nothing on inn or inp can forward-bias any more. In the same scratch run with the new switch inn swings to -0.53 V during the pulse, the amplifier is back in its loop as soon as det_p has recovered, and 7 us after the pulse bbout is 12 mV below its idle level instead of pinned at VSSA. The pseudo-resistor's p+ source also sits on inn, but its well is on fb, which is at the top of the swing whenever inn goes low.

**Faster recovery.** With the memory gone, the stretch after a strong pulse is set by how fast det_p comes back from saturation, and by the amplifier's own settling out of clipping. Cin is now 0.8 pF and Cf 25 fF (same gain), which moves the detector pole from about 121 ns to about 100 ns, and the Miller capacitor is 40 fF instead of 160 fF. The loop then crosses over at 3.5 MHz at rate 1 (82 degrees of phase margin and 35 dB of gain margin at tt; `signoff sim stability --at rate=0,1` at every corner gives at least 81.2 degrees and 34.4 dB). The price is noise: the slicer input sees 3.8 mV rms at rate 1 and tt from .noise (10 Hz to 100 MHz), against about 2 mV before, most of it the OTA's own noise between 1 and 10 MHz.

**Peak-following veto.** A lone zero after a strong one still closed, because bbout stays clipped until the detector is within about 20 mV of its idle level. The comparator now holds bbout's peak, less one NMOS Vgs, on 0.5 pF (node pk), which decays at about 0.5 V/us. A second, small comparator with an NMOS pair pulls the slicer's gain stage low once bbout falls below pk. For a clipped pulse at tt DOUT then falls once bbout is back at about 0.8 V, that is once det_p is within about 17 mV of its idle level rather than 1.3 mV, and pk is gone 2 us after the burst. At idle pk sits near VSSA and the veto pair does not conduct, so it cannot act on weak signals or noise. The first version of the veto had a PMOS pair, whose tail ran out of headroom with both inputs near VDDA, and it vetoed the whole of a -10 dBm pulse (scratch run, tt).

**Overload row.** The `overload` bench sends 101 at the maximum input level from 10 us, after the correlator's idle guard since reset, and a lone one at -40 dBm from 23 us, 10 us after the strong burst ends, with the correlator co-simulated and `option xtrtol=10` (see Convergence). benches/bit_errors.py counts each burst against the strobes from half a bit into it to three quarters of a bit after its last bit, so the weak burst is read as 100. The level is a parameter of the deck (`max_dbm`), and the row runs at the stated maximum, -20 dBm.

The first runs were made at -10 dBm with the schematic of rf_core and a weak burst of 101 (`signoff sim signoff/prelume.toml overload --corner C --at max_dbm=-10`, one corner at a time):

| Corner | Strong 101 at -10 dBm | Weak 101 at -40 dBm | Fall after the last strong one | thr 10 us after the strong burst |
|---|---|---|---|---|
| tt | 0 errors | 0 errors | 0.46 us | 4.0 mV lower |
| ss_cold | 1 error (the zero read as one) | 0 errors | 0.76 us | 11.1 mV lower |
| ff_hot | 0 errors | 0 errors | 0.26 us | 17.4 mV lower |

At ss_cold the lone zero is lost: DOUT falls 0.95 us after the first strong one and rises again 0.08 us later, and after the burst a 0.23 us stray pulse follows at 14.5 us, once the veto has let go while bbout is still settling above the lowered thr. The detector recovers more slowly there (RL and the collector capacitors are both at their high corner, and vb falls by about 0.2 V during a -10 dBm burst), and the veto acts later because pk sits one cold Vgs below a rail of 1.08 V. The likely next steps are a freeze of the averager while bbout is below idle, which the stray pulse shows is needed after all, and a veto level that does not depend on a Vgs. Until then the maximum input level is -20 dBm.

At -20 dBm on the extracted core, with the weak burst still 101 (`signoff sim signoff/prelume.toml overload --corner C --samples 0 -j 1`, eight runs side by side on the machine), every corner reads both bursts without error:

| Corner | Strong 101 at -20 dBm | Weak 101 at -40 dBm | Fall after the last strong one | thr 10 us after the strong burst | CPU min |
|---|---|---|---|---|---|
| tt | 0 errors | 0 errors | 0.47 us | 7.5 mV lower | 16.4 |
| ss_cold | 0 errors | 0 errors | 0.71 us | 1.2 mV higher | 17.4 |
| ff_hot | 0 errors | 0 errors | 0.24 us | 38.5 mV lower | 16.5 |

At ff_hot thr ends 38 mV lower 10 us after the strong burst, more than its 25 mV offset there, and the weak one is still read. A scratch run of the ff_hot overload deck with bbout, thr, pk and the amplifier inputs written out (extracted rf_core, schematic baseband, 2026-12-25, before the device cuts of "CPU time of CI" below, which leave these nodes as they were: thr_shift_mv -38.47 against -38.49) shows that thr follows bbout rather than drifting away from it. bbout falls to 0.086 V 0.5 us after the burst, while the veto holds DOUT low, and then comes back slowly: 0.197 V at 14 us, 0.274 V at 17 us and 0.305 V at 22.9 us, still 42 mV under its idle level of 0.348 V. The amplifier's inputs are back within 1 mV of their idle levels by 14 us, so the slow part is in what drives the amplifier; we have not found which node holds it. The averager follows that return. thr - bbout is 24.7 mV before the burst, 134 mV at 14.5 us, 59.7 mV at 18 us, 28.3 mV at 22.9 us and 24.7 mV again at 26 us, so the margin that the weak burst and the noise see is never below its idle value once the veto lets go. A freeze of the averager is therefore not needed for the margin, and none was added. The overload bench now prints margin_before_mv and margin_after_mv (thr - bbout at 9.9 and 22.9 us) beside thr_shift_mv. The weak burst was then cut to a lone one, because every microsecond of carrier costs about 86k points, and one such run now costs about 330k points.

**Eye and read point.** The delays below are DOUT against the carrier, in bit periods at rate 1, from benches/eye_delays.py on the chain.txt that the overload and eye benches write. The first rise follows idle, the later ones follow a lone zero. The extracted rows come from the -20 dBm overload runs above (their weak pulses give the -40 dBm rows) and from the eye bench at -42 dBm (`make eye CORNER=C DBM=-42`, 10110 with no correlator); the schematic rows come from the first -10 dBm overload runs.

| Corner | Level | Netlist | First rise | Later rise | Falls |
|---|---|---|---|---|---|
| tt | -42 dBm | extracted | 0.118 | 0.119 | 0.366 to 0.374 |
| tt | -40 dBm | extracted | 0.103 | 0.104 | 0.378 to 0.381 |
| tt | -20 dBm | extracted | 0.034 | 0.038 | 0.462 to 0.464 |
| tt | -10 dBm | schematic | 0.033 | 0.041 | 0.455 to 0.464 |
| ss_cold | -42 dBm | extracted | 0.141 | 0.142 | 0.413 to 0.419 |
| ss_cold | -40 dBm | extracted | 0.114 | 0.114 | 0.477 to 0.482 |
| ss_cold | -20 dBm | extracted | 0.035 | 0.032 | 0.706 to 0.708 |
| ss_cold | -10 dBm | schematic | 0.032 | 0.032 | 0.756 to 0.954 (zero lost) |
| ff_hot | -40 dBm | extracted | 0.114 | 0.114 | 0.300 to 0.302 |
| ff_hot | -20 dBm | extracted | 0.034 | 0.048 | 0.230 to 0.241 |
| ff_hot | -10 dBm | schematic | 0.033 | 0.042 | 0.252 to 0.255 |

A bit is read between SAMPLE_PHASE/8 and (SAMPLE_PHASE + 1)/8 of a bit after the first rise, because the correlator reads DOUT as its first synchroniser flop sampled it, SAMPLE_PHASE clocks after the edge that first sampled the rise. The read must come after the latest fall and rise of its own bit and before the earliest edge of the next, which benches/eye_delays.py turns into the phases that fit. Within a frame the level is the same for every pulse, so the eye is taken level by level. At -42 dBm every phase from 3 to 7 fits, and the ss_cold run at -20 dBm (falls of 0.71 bit after a first rise of 0.035 bit) allows only 6, the read point that the correlator already has. There the read lands 0.04 to 0.17 bit after DOUT has fallen and at least 0.12 bit before the next rise. A first version of the script placed the read one clock early and asked for 7, which would have put the read of a zero as late as 0.003 bit before the next rise.

Over every row the rises span 0.03 to 0.15 bit and the falls 0.23 to 0.71 bit, and the logic bench draws each pulse's delays afresh within those ranges at both rates (`make logic`). At rate 0 the delays are measured only at tt and -40 dBm, by `make burst125k` (see Full frame and 125 kb/s burst): rises of 0.042 and 0.047 bit and falls of 0.270 and 0.282 bit, inside the same ranges. Other levels and corners at rate 0 are not measured, because a run there carries eight times the carrier of one at 1 Mb/s (the 125 kb/s burst took 91.5 CPU minutes).

**Rate changes.** Switching RATE from 0 to 1 kicked bbout by 200 to 310 mV above thr in the first cut. Three causes were found by scratch runs without RF. The Miller capacitor's free plate was parked at VSSA at rate 1, and the jump from bbout's level to VSSA coupled into stage1 (now parked at ref, near bbout's idle level). The threshold's offset current halved at rate 0 and returned through the amplifier's second stage, whose ratio to the first stage then changed with the rate (the offset current is now 1 uA at both rates, and bias takes it out of bbout again with a 1 uA sink, so the second stage is exactly four times the mirror). The remaining kick, about 0.1 V at tt and 0.25 V at ff_hot, comes from the eightfold bias step itself, and the amplifier's input offset also moves by about 1 mV, which shifts bbout by up to 35 mV until the high-pass removes it. The threshold block therefore makes a hold pulse while RATE and a slow copy of it differ (an XOR of RATE with a weak inverter on 2 pF, 5.5 to 9.5 us at tt). The hold pulls the slicer's gain stage low and ties thr to the offset node, so the threshold starts again from the new bbout. The `rate_switch` bench counts no slicer toggle over a change each way at every corner.

**Offset at rate 0.** With 1 uA at both rates, thr sits 37.8 mV above bbout at rate 0 and tt, 57.0 mV at ss_cold, 21.2 mV at ff_hot and 34.9 to 40.2 mV in the ten tt mismatch samples (`signoff sim signoff/prelume.toml offset`, op, 2026-12-25, after the device cuts of "CPU time of CI"). In the first CI runs of this bench the rate-0 operating point did not converge at ss_cold and in mismatch sample 10 (gmin and source stepping both failed), and ngspice fell back to a transient op from a supply ramp, which stopped in another state and printed 190.5 mV and 23.1 mV without any error. A transient that starts at rate 1 and switches to rate 0 gave 55.4 mV at ss_cold, 36.0 mV at tt and 16.7 mV at ff_hot 35 us after the switch, with bbout still settling (scratch runs), so those two op figures were wrong. With the cuts the failures moved: a CI run of the new circuit fell back in mismatch sample 2 of psrr and ripple, and there the fallback state gave thr - bbout 29.2 mV against 39.6 mV from a DC solve. Newton's path, not the circuit, decides it (op-only scratch runs of the CI decks): on the old circuit at ss_cold, rate 0, dynamic gmin stepping reaches the DC point with gminfactor 2 (57.0 mV) but not with 1.5, 3 or the default 10, nor with gmin 1e-12; in psrr's sample 2 of the new circuit gminfactor 2 or 3 and gmin 1e-12 reach it (39.6 mV), while gminsteps 100, srcsteps 100, itl6 200, itl1 1000 and gshunt 1e-15 all fall back. Two things now stand: every deck bench has benches/op_check.py as its post, which fails the run when its log shows ngspice's transient fallback (four tests), and signoff/prelume.toml sets gminfactor 2, with which every offset and psrr run of the new circuit (three corners and ten samples each) reaches its DC point. The rate-0 noise figures below come from those runs. The limit of the thr_offset_rate0 rows is set for false wakes as follows.

| Part | Source | Value |
|---|---|---|
| comparator input pair, 2 x 8 um x 2 um PMOS | 2.2 mV um / sqrt(16 um2), both devices | 0.78 mV |
| diode loads, 2 x 2 um x 4 um NMOS | 3.9 mV um / sqrt(8 um2), both devices, gm ratio about 1 | 1.95 mV |
| cross-coupled loads, 2 x 2.2 um x 4 um NMOS | 3.9 mV um / sqrt(8.8 um2), both devices, 1.1 times the gm | 2.05 mV |
| comparator offset sigma | root sum of squares | 2.9 mV |
| noise at the slicer input, rate 0 | .noise of v(bbout, thr), 10 Hz to 100 MHz, default solver | 2.04 mV (tt), 2.02 mV (ss_cold), 2.02 mV (ff_hot), 2.01 to 2.17 mV in the tt samples |

The threshold's own mismatch is in the figure itself, through the mismatch samples. A false wake at rate 0 needs a noise rise after idle, which starts the correlator, and then at least two of the three preamble ones read high one bit (8 us) apart, which are independent samples of noise that decorrelates in about 2 us. For the worst address (0x00) the rate is about f x exp(-m^2 / 2 sigma^2) x 3 Q(m / sigma)^2, with the rise rate f at most 200 kHz for this spectrum. One false wake in 10 s needs m / sigma of at least 2.8, so the margin is taken as three noise sigmas of 2.2 mV, 6.6 mV. With three comparator sigmas toward the noise (8.8 mV) the threshold must sit at least 16 mV above bbout.

## Design failures

| Block | What failed | Cause | Fix |
|---|---|---|---|
| bias | iamp was 3.3 uA instead of 2 uA | legs of other L (w=1u l=16u for a quarter unit) do not scale with W/L in weak inversion | every leg built from fingers of the w=1u l=4u unit |
| bias | the PMOS bank ran 20% high | its uncascoded feed sat at 0.65 V Vds against 0.2 V in the reference | cascoded feed, with a start-up device that pulls vgp while vcn is low |
| bias | no power-on pulse at ss_cold | the pull-down's gate on iref rides high during the ramp, so pnode reached only 0.37 V | pull-down gate on vcn, which stays low until the mirrors run |
| comparator | no hysteresis | cross-coupled loads at 0.7 of the diodes only add gain | ratio 1.1 (the static hysteresis by corner is in the datasheet's Operation section) |
| threshold | thr 316 mV below bbout at ff_hot, DOUT stuck high | the nanoamp mirror loads leaked more than the 1.4 nA leak tail, so the DOUT-high state was a DC solution | tails of 60 nA and 3 nA, loads at W/L 1/40, switches at L = 1 um |
| threshold | settle_us 1049 us at tt | thr starts at 0 V, DOUT high gates the averager off, and only the leak lifts thr | power-on precharge of thr |
| startup | bbout pinned at 8 mV at ss_cold and the -40 dBm pulse not sliced | no power-on pulse at that corner (above), so the ramp left the inverting input 57 mV high | the bias fix; the bench's pulse_sliced figure found it |
| bbamp | inputs moved about 0.4 V | 7 to 24 pA of gate leakage in a 20 um x 1 um input pair | 6 um x 0.5 um pair, both sides alike so the drops cancel |
| bbamp | inputs stuck high at ss_cold | a back-to-back pseudo-resistor passes 0.3 pA only at about 0.5 V when cold | one diode-connected PMOS a side, conducting with the leakage |
| bbamp | a 253 mV step drooped back within 80 us at ff_hot | the 1 um x 1 um pseudo-resistor put the high-pass at several kHz | 0.15 um x 10 um |
| bbamp | bbout at 0.13 V at ss_cold, rate 0 | the reference current divided by 8 with the rest | reference feed topped up at rate 0 |
| rf_core | singular operating point | the inner nodes of the Ck string had no DC path | rhigh bleeds to r1 |
| correlator | a frame for 0x01 looked like an idle guard (eight low bits) and let 0x55 wake on a 0xAA frame | zero runs inside a frame counted as a guard | a run that starts at slot position 2 or 3 counts only once its slot is compared; the raw guard is 8.5 bit periods |
| correlator | a clean 0x2A after a damaged 0x16 woke 0x54 | a lost first bit puts the slot grid one bit late | after a first slot that reads 110, later slots need an exact match |
| correlator | the first tt burst read 111111 for 111010 | with 44 kohm loads DOUT fell 0.86 us after the carrier, and five samples (0.625 us) after the rise read a zero bit while DOUT was still high | loads halved, and bits read six samples after the rise |
| benches | ripple toggles printed as 0.003 | `>` in the control language redirected to a file named 0.5 | `gt`, `lt`, `and`, `or` |
| bbamp | after a -20 dBm pulse bbout pinned at VSSA for about 14 us and the -40 dBm burst lost | the NMOS start-up switches' n+ drains on inn and inp clamped inn at -0.2 V and stored the charge | PMOS start-up switches in a well on VDDA |
| bbamp | after a 10 us supply ramp the amplifier did not come to rest: 250 us later the charge left on Cf was 156 to 270 mV in all ten mismatch samples at ss_cold (bbout at 8 mV or 0.38 V against 0.21 V, for tens of milliseconds), over 10 mV in seven of ten at tt (up to 282 mV) and 12.5 mV at nominal ss_cold, and in one ss_cold sample the -40 dBm pulse 1.1 ms after the ramp was not sliced | the PMOS start-up switches had their gate on VSSA and their terminals at 0.2 to 0.3 V, so they hardly conducted and the inputs kept what the ramp had coupled onto them; every chain bench starts from the DC solve, and the startup bench ran without mismatch | the switches' gate is kicked below VSSA between an early end of the power-on pulse and its end; startup_rest runs the ramp with mismatch at every corner |
| bbamp | the first kicked gate drifted from -0.4 V back to VSSA within the window at ff_hot | its clamp was a diode-connected NMOS, whose n+ drain leaked 21 nA at -0.4 V | a PMOS clamp in a well on VDDA, and a 2 um long pull-up |
| startup, startup_rest | ngspice stopped on a time step too small just after the kick in about one mismatch sample in ten | with a 200 ns ceiling the step ran into the kick's edge | 50 ns ceiling (none of 210 runs over five corners, gear and trapezoidal, failed; 100 ns: 3 of 210) |
| comparator | a lone zero after a -20 dBm one was never sliced (DOUT high for 4 us over 101) | bbout stays clipped until the detector is back within about 20 mV of idle | faster detector pole and amplifier, and the peak-following veto |
| comparator | the veto cut a -10 dBm pulse to 75 ns | its PMOS pair had no headroom with pk and bbout near VDDA, and the starved pair read as a veto | NMOS pair, whose starved state is no veto |
| comparator, datasheet | the datasheet gave 4 to 8 mV of hysteresis, but a static DC sweep of the comparator alone at RATE = 1 (scratch, commit 6173d29) puts the trip points 3.1 mV apart at tt, 4.1 mV at ss_cold, 0.3 mV at ff_hot and within its 0.02 mV step at ff, 1.08 V, 85 C | the figure was the model's, whose trip points come from a 3 mV/us ramp and include the comparator's delay, and no static sweep had been run at the fast corners; why the cross-coupled loads lose it there has not been worked out | the datasheet gives the static figures and says where the hysteresis is gone and that DOUT can then toggle more than once on a slow edge; the model's table names its figure as a ramp figure; the circuit is unchanged |
| comparator, datasheet | the datasheet said DOUT does not come back inside the next zero; a co-simulated run of 1110 10 at -40 dBm at 1 Mb/s with ff devices, 1.08 V, 85 C and bcs passives showed DOUT high again briefly inside the zero after the three ones, after the veto had ended it, while the read point still read the zero | the comparator's own state catches up only after the veto has let go; the runs behind the datasheet sentence were at the locked corners, and at 125 kb/s the same sentence was already false at ss_cold (eye_rate0) | the datasheet names both exceptions, and tells a host that uses DOUT directly to sample it at the read point and not count its edges; the circuit is unchanged, and the eye bench has not been run at that crossing |
| bbamp, bias | bbout kicked 0.2 to 0.3 V above thr at a change from rate 0 to 1 | Miller plate parked at VSSA, and the offset current changed the second stage's ratio with rate | plate parked at ref, offset current 1 uA at both rates with a 1 uA return from bbout, and a hold pulse |
| bias | operating point failed at ss_cold, rate 0 | the offset-current return was a quarter of its intended 1 uA (w=4u l=16u ng=4 has the unit's W/L) | four units, w=4u l=4u ng=4 |
| threshold | after a hold that only froze the averager, thr sat 10 mV under bbout at ff_hot | the amplifier's input offset moves by about 1 mV with the rate, which shifts bbout by 33 mV | the hold ties thr to the offset node, so it starts again from the new bbout |
| benches | the first overload run lost the whole strong burst | it began 2 us in, before the correlator had seen 8.5 bit periods of silence after reset | the strong burst begins at 10 us |
| benches | a clean weak burst after a strong one counted 4 errors | bit_errors counted the previous slot's last strobe, 0.16 bit into the weak burst | a burst's strobes start half a bit into it |
| benches | presel and convergence stopped with "too few parameters for subcircuit bias" | the bias block gained its offset-return port, and these two decks instantiate bias directly | the port added and parked on VDDA; found by the convergence run before CI |
| benches | the eye bench never ran | `tran 1n {2u + 6.5 * bit}` in the control block, where braces are not evaluated, and `dbm` used bare inside an expression that signoff sets by name | the stop time as a .csparam, and the level through `level_dbm = {dbm}` |
| benches | eye_delays asked for read point 7 at ss_cold, -20 dBm | it placed the read one clock early: the read samples DOUT SAMPLE_PHASE clocks after the edge that first saw the rise, which is up to a clock after the rise | window from SAMPLE_PHASE/8 to (SAMPLE_PHASE + 1)/8 after the rise; 6 is the only fit there |

## Drawn core

rf_core is drawn by layout/rf_core.py from the kit's PCells (cmim, npn13G2, rhigh, ptap1, via_stack), placed one at a time. `make layout` writes build/layout/rf_core.gds and the picture doc/rf_core_layout.png. The resonators sit in one row, left to right: the tap capacitors with RFIN, C1, the four Ck units with their bleeds in a band underneath, and C2. The detector pair follows on the right, and the four vb bypass units fill the bottom edge, with their common bottom plate as the vssa sheet that every ground strap drops to. The pins for L1 (r1) and L2 (r2, vb) are on the top edge of the resonator row. The core is 298.0 um x 146.1 um, 43,541 um² (rf_core.area_um2 from `signoff run signoff/rf_core.toml`).

| Port | Layer | Place |
|---|---|---|
| rfin | TopMetal1 | top plate of the shunt tap capacitor |
| r1 | TopMetal1 | top plate of C1, top edge |
| r2 | TopMetal1 | top plate of C2, top edge |
| vb | TopMetal1 | strap beside C2, top edge; also the bypass top plates |
| det_p, det_n | TopMetal1 | top plates of the two collector capacitors |
| vdda | Metal5 | bottom plates of the collector capacitors |
| vssa | Metal5 | bottom plate of the vb bypass |

The RF nets stay on TopMetal1 and Metal5, the bleed leads along the band under the string included. Q1 and Q2 are placed side by side in the same orientation between three ptap1 ties, so each transistor sees the same ties and metal, mirrored about the pair's axis. Each load is now two 13.61 um rhigh segments in parallel, drawn interleaved p n n p; two such segments have the resistance of the former single 6.75 um segment, heads included, and the schematic has the same segments so that LVS compares them one to one. The collector capacitors are mirror images about the same axis, and det_p and det_n climb to them on mirrored TopMetal1 risers. The vb bypass units are 69.7 um x 47.8 um instead of square, to fill the bottom edge with the same area (within 0.1%).

Extraction is capacitance only, 243.4 fF of wiring in all. The core's own estimates (15 fF on rfin, r1 and r2) are gone from the schematic.

| Net | Extracted | To |
|---|---|---|
| r1 | 7.3 fF, 2.0 fF, 1.5 fF | vssa, rfin, ck_a |
| r2 | 14.2 fF, 0.8 fF | vssa, vb |
| ck_a, ck_b, ck_c | 6.3, 6.0, 6.0 fF | vssa |
| det_p / det_n | 10.37 / 10.34 fF, 5.0 fF each | vssa, vdda |

With the extracted core and the old C1 and C2 the passband centre sat 0.87% low at tt. C1 went from 11.5 to 11.35 um and C2 from 17.2 to 17.08 um, which about balances the two cap corners. The figures below come from `signoff sim signoff/prelume.toml presel --corner X` on the extracted layout, with bias and the inductors from their schematics.

| Corner | presel.gain_db | rej_900m_db | rej_1g8_db | centre_error_pct |
|---|---|---|---|---|
| tt | 12.25 | 62.5 | 26.8 | 0.25 |
| ss_cold | 11.44 | 59.7 | 22.4 | 4.74 |
| ff_hot | 10.96 | 63.5 | 29.1 | 4.96 |

Every bench of the chain now simulates the extracted core. The psrr bench gives -40.1 dB at 1 MHz and -24.1 dB at 5 MHz at tt with it (`signoff sim signoff/prelume.toml psrr --corner tt --samples 0`), as the schematic did.

The 4% centre stretch is still missed at both cap corners, since every tank capacitor is a MIM and the corners move it by about 4.85% either way. Meeting it needs roughly a quarter of each resonator's capacitance in a form that does not follow the MIM corner, or a trim that moves each tank's capacitance by about 3% either way. In scratch runs on the extracted layout, C1 and C2 made smaller by that much (10.87 um and 16.72 um) gave 3.11% at ss_cold, and larger (11.81 um and 17.43 um) gave 3.26% at ff_hot. No trim is built.

signoff/rf_core.toml holds the core alone: DRC, LVS, extraction, its preselector gain with the inductors lumped and a 2 uA diode (one npn13G2 unit) as the bench's vb bias (benches/rf_core_gain.sp, 12.25, 11.43 and 10.96 dB at tt, ss_cold and ff_hot, about 2 s of CPU a corner), and the rows of the project's own layout check.

### Layout rule check

scripts/layout_rules.py measures LU.b and the wide-metal spacings on the GDS and prints counts (`make layout-rules`). It codes the rules as the kit's deck does, with two differences. An npn13G2 is drawn under pSD, so the deck finds no N+ Activ in it, yet its collector is an n region in the substrate, so the script counts its TRANS area as N+ too, and only a tie with a contact counts. Ties are grown with a polygon inscribed in the circle, so a part beyond 20 um is never taken as covered. For the spacings, the deck checks each layer against its own wide part, and that misses two wide lines that face each other. Two 0.5 um Metal1 lines 0.2 um apart over 3 um pass the kit's deck and signoff's drc, and break M1.e (0.22 um). The script checks the wide part's outline against every edge of the layer, and finds them. On rf_core it finds nothing, and every N+ part lies within 7.15 um of a tie.

### Planted faults

The layout fault tests/faults/rf_core_load_length.patch draws the load segments at the single segment's old 6.75 um, which halves each load; LVS of rf_core reports the length. The schematic fault presel_tap_swap (the two tap capacitors swapped in cells/rf_core.spice) no longer moves a presel row, because the chain now simulates the extracted layout, which keeps the right sizes. Simulated on the schematic (`--schematic`), it still fails presel_gain (5.47 dB) and presel_rej_1g8 (13.97 dB) at ff_hot, but no sign-off row simulates that schematic any more. It moved to signoff/rf_core.toml, where LVS catches it.

### Design failures of the drawn core

| What failed | Cause | Fix |
|---|---|---|
| LVS: 22 nets in the layout against 11, most top plates open | a TopMetal1 wire that ends on the MIM edge overlaps only the plate's 0.06 um rim, which the extraction does not join to the top plate | every wire runs 1 um into the MIM |
| DRC MIM.e at those joints | the wire's end lay on the MIM edge | the same fix |
| DRC TM1.b, a 1.44 um notch | r1's strap to the bleed band ran in a 5 um gap between two plates | gaps of 6 um |
| DRC M2.d, M3.d, M4.d | a via stack of 2 x 1 cuts leaves 0.14 um² pads on the middle metals | 2 x 2 cuts |
| DRC M2.a | a 0.02 um sliver between a bleed's via and its lead | the lead drawn over the via |

## Transient settings and CI cost

The burst now runs with the options that every bench gets from signoff/prelume.toml (gear, reltol 1e-4, gmin 1e-15, gminfactor 2), a 5 ns print step with no other step ceiling, and `option xtrtol=10` in its control block (the first version below had a 1 ns print step and xtrtol=7). The correlator's d_cosim model and its bridges are XSPICE devices, and with them in the circuit ngspice truncates with xtrtol (default 1) in place of trtol (default 7). The run log then says "Reducing trtol to 1 for xspice 'A' devices", and the carrier takes twice the time points. With the option the log says "Override trtol to 7" instead.

We found the node that limits the step with short scratch runs of the burst deck at tt, 0.5 us of carrier from 1 us on, taking the chain apart one piece at a time. The point count stays the same down to rf_core with its inductors and bias, so the carrier in the preselector and detector sets the step, and the baseband blocks only add cost per point.

| Circuit (0.5 us of carrier, tt) | Points under the carrier | CPU s |
|---|---|---|
| burst deck, xtrtol at its default | 85,752 | 144 |
| burst deck, xtrtol=7 | 42,168 | 72 |
| analog chain, no XSPICE device | 42,129 | 70 |
| analog chain without threshold and comparator | 42,128 | 48 |
| rf_core, inductors and bias | 42,130 | 30 |

The burst at each corner (`signoff sim signoff/prelume.toml burst --corner C --samples 0 -j 1`, schematic, each corner its own run, CPU time of the whole command):

| Corner | Points | bbout step (mV) | Bit errors | CPU min |
|---|---|---|---|---|
| tt | 356,090 | 323.6 | 0 | 9.8 (10.3 in a first run) |
| ss_cold | 330,900 | 409.6 | 0 | 9.9 |
| ff_hot | 350,430 | 112.6 | 0 | 10.5 |

A point cost 1.65 to 1.8 ms in these runs, which shared the machine with other simulations. The first cut's settings took 708k points for the same burst.

### Convergence

`make convergence` runs benches/convergence.sp at tt: rf_core with its inductors, bias and the amplifier's input capacitors, 1 us of carrier at -40 dBm, and an idle adc_bridge on det_p so that xtrtol applies as in the burst. The deck runs the transient twice, first with the burst's settings and then with a 2 ps step ceiling, and scripts/convergence.py prints both detector steps (det_n - det_p, from the idle level to the last 100 ns of carrier) and fails when they differ by more than 3% of the fine run.

The first run (`make convergence`, tt, schematic of rf_core, with the first cut's 1.6 pF amplifier input capacitors as the detector load, 4.4 CPU minutes) gave 10.62 mV in 85k points against 10.30 mV in 530k points, a difference of +3.14%, and the target failed. The run on the circuit of the drawn core (`make convergence`, tt, extracted rf_core, the 0.8 pF input capacitors of the present bbamp, 2026-12-25) gave 10.80 mV in 85k points against 10.62 mV in 530k points, +1.66%, with xtrtol=7. The settings were then moved to xtrtol=10 and a 5 ns print step (see Cost of a time point), and the recorded run on the present circuit (`make convergence`, 2026-12-25, 10 devices fewer than the drawn-core circuit, gminfactor 2) gives 10.561 mV in 73,431 points against 10.621 mV in 530,011 points, -0.57%, and the target passes; its post found both operating points solved. Scratch runs of the first deck show how the step converges with the step size and hardly with the truncation tolerance:

| Setting (with gear, reltol 1e-4, xtrtol=7 unless stated) | Step (mV) | Points | Against 2 ps |
|---|---|---|---|
| burst settings | 10.622 | 85,184 | +3.14% |
| xtrtol=5 | 10.662 | 96,754 | +3.53% |
| xtrtol=4 | 10.658 | 105,284 | +3.49% |
| xtrtol=3 | 10.629 | 118,291 | +3.20% |
| chgtol=1e-16 | 10.650 | 101,062 | +3.41% |
| reltol=5e-5 | 10.652 | 110,883 | +3.43% |
| reltol=3e-5 | 10.596 | 133,079 | +2.89% |
| 10 ps ceiling | 10.621 | 107,095 | +3.13% |
| 5 ps ceiling | 10.405 | 212,011 | +1.03% |
| 2 ps ceiling | 10.299 | 530,011 | reference |

The coarse runs read high, which is what a resonance pulled slightly toward the carrier would do, but we have not shown the mechanism. With the first circuit reltol 3e-5 was inside 3% only by 0.1 point and cost 1.56 times the points. The difference depends on the circuit as well as on the settings, so `make convergence` must be run again whenever the core or the amplifier's input changes.

### CPU time of CI

The clean CI run of the present circuits (`.ci/run` on a fresh clone with an empty HOME, 2026-12-25 10:30 to 11:00, 8 cores, nothing else running on the machine; green, SIGNOFF OPEN for the chain with only the model and flow rows open, SIGNOFF PASS for the drawn core) printed 155.4 CPU minutes, inside the budget of 160, which is about 80 minutes of wall time on 2 cores. A second clean run of the next commit, which changed only README.md, doc/ and signoff/pending (2026-12-25 11:13 to 11:42), printed 149.6 CPU minutes with the same results table. The table gives the wall time of its runs, from each run folder's first and last file; each run is one single-threaded ngspice with at most eight on eight cores, so the wall time stands for its CPU time.

| Bench | Points a run | Minutes a run | Runs in CI | Minutes |
|---|---|---|---|---|
| burst (xtrtol 10, 5 ns idle ceiling) | 281k to 301k | 12.3 on average | 3 + 5 | 98.6 |
| overload | 242k to 247k | 11.2 on average | 3 | 33.7 |
| ripple (10 ns ceiling) | about 25k | 0.94 | 3 + 10 | 12.2 |
| startup (0.3 us pulse) | | 1.6 | 3 | 4.9 |
| logic (Icarus) | | about 3.7 | 1 | 3.7 |
| rate_switch | | 0.3 | 3 | 1.0 |
| offset, psrr, stability, power, presel | | under 0.05 | 36 | 1.1 |
| rf_core.toml, layout, extraction, tests, build | | | | the rest, about 0.5 |

A point of the chain costs about 2.5 ms here. The earlier clean runs printed 210.6 CPU minutes (xtrtol 7, 1 ns print step, 125 MOSFETs) and 181.7 (after the device and bench cuts, with other simulations running beside it). One burst run at tt is 12.3 minutes, not the 9 that the plan asked for: the carrier points are down from 708k in the first cut to 300k, but a point costs half as much again as then, because the veto, the rate hold and the PMOS start-up switches add devices to every point.

The clean CI run of b1c4855 (`.ci/run` on a fresh clone with a copy of shared beside it, CI=true and an empty HOME, 2026-12-25 14:26 to 14:55, nothing else running on the 8-core machine) added the system model at three corners, its planted fault at three more, the correlator's stock flow and the logic fault's rerun. It printed cpu_minutes = 146.4, with SIGNOFF PASS for both configurations and 131 tests passed. Against the earlier runs, the ripple ceiling of 20 ns saves about 2 minutes (0.69 minutes a run), the startup ceiling of 200 ns about 1 (1.1 minutes a run), and the Verilator bench about 2.8 on each of its two runs. A model run took 53 to 58 CPU seconds of ngspice in CI, of which chain_step 35 s, plus the streams in Python. The burst runs took about 11 minutes each (299k points at tt) and the overload runs about 10.5.

### Cost of a time point

Scratch runs on 2026-12-25 looked for the cost of a carrier point before any device was cut. The deck was the burst's (extracted core, schematic baseband, tt, gear, reltol 1e-4, xtrtol=7) with the carrier from 50 ns or 2 us, run with ngspice's `rusage all`; CPU seconds are /usr/bin/time around ngspice, with up to eight runs side by side.

- Device evaluation is 88% of the time (load 94 s of 107 s for 0.6 us of carrier); factor and solve take 6%. Small decks with 50 devices each, driven by a 100 MHz sine, put one evaluation of the kit's PSP MOSFET at 3.9 us, of the HBT at 2.1 us and of the rhigh resistor at 0.7 us; capacitors and linear resistors cost next to nothing. The 125 MOSFETs of the chain at that time make about 0.49 ms of the 0.56 ms that a Newton iteration took.
- A point takes 2.5 iterations, and 30% of the tried points are rejected by the truncation test, so an accepted point costs about 2 ms. vntol 1e-5 or 1e-4 and abstol 1e-11 left the iteration count as it was (within 0.3%). `option bypass=1` changes nothing, because the kit's MOSFETs and resistors are OSDI models, which ngspice does not bypass. KLU took 16% longer than the default solver. `maxord` 3 and 4 with gear gave the same points as 2.
- The step under the carrier is set by capacitors whose charge is the carrier alone (no DC charge), such as the matching capacitors on rfin and r1: gear's truncation test then asks for (w h)^3 < 12 trtol reltol, that is about 31 points a carrier period with trtol 7 and reltol 1e-4, and the runs take 34. A step ceiling of 12, 14 or 17 ps cut the rejections to 14% to 26% of the tried points but added accepted points (59.4k, 55.7k and 53.6k against 51.6k), and the CPU time did not fall (108 to 112 s against 106 to 109 s for the deck without one).
- Looser settings move the detected level. With the whole chain, bbout rose by 323.4 mV in the first 0.6 us of carrier with the burst's settings, by 262.4 mV with reltol 3e-4 and by 38.6 mV with reltol 1e-3. Runs of the convergence deck's first transient (the detector alone, new circuit, 5 ns print step) against its 2 ps run (10.621 mV) give the table below; trapezoidal integration gives 11.239 mV against 10.604 mV (+6.0%, 33% fewer points), and trapezoidal integration with xmu 0.45 takes the chain's bbout rise down to 188.0 mV.

| xtrtol | Step (mV) | Points | Against 2 ps |
|---|---|---|---|
| 7 | 10.797 | 85,254 | +1.65% |
| 8 | 10.742 | 81,131 | +1.14% |
| 9 | 10.663 | 77,197 | +0.40% |
| 10 | 10.561 | 73,475 | -0.56% |
| 14 | 10.073 | 64,105 | -5.16% |
| 20 | 8.819 | 54,257 | -16.97% |

The step falls smoothly with the tolerance, so the coarse runs' excess at 7 is the carrier read high and the growing deficit above 10 is gear's damping of the tanks. xtrtol=10 is the setting nearest the 2 ps run, with 14% fewer points than 7, and the burst and overload decks now use it; the rest of the cost has to come out of the devices or the benches.
- The machine's load does not change the cost in a way that can be seen through its noise: the same 0.6 us deck took 107 to 127 CPU s in eight runs side by side (mean 115) and 125 and 137 s in two runs side by side.

What changed:

| Change | MOSFETs at every point | Where it shows |
|---|---|---|
| bias: its rate inverter drove nothing since the rate switch moved into the cascode's drain; removed | -2 | power 53.48 uW as before (tt) |
| comparator: out went through two inverters and the kit's two-stage buffer to DOUT; now one inverter and the kit inverter sg13g2_inv_1 on VDDD | -4 | same polarity, two stages fewer |
| comparator: the veto node swings from rail to rail once the pair decides, so it drives the pull-down on out directly, without its two inverters | -4 | overload at every corner, eye delays below |
| burst, overload: 5 ns step ceiling while no carrier is on (was 1 ns) | | burst 346k points instead of 356k |
| ripple: 10 ns step ceiling (was 4 ns) | | 25% fewer points; toggles 0 and margin 34.68 / 20.17 mV at tt / ff_hot as with 4 ns |
| startup: 0.3 us of carrier (was 0.5 us) | | DOUT rises 0.03 to 0.15 us after the carrier |

The chain now has 115 MOSFETs. With the new circuit and still xtrtol 7 (`signoff sim signoff/prelume.toml BENCH --corner C --samples 0 -j 1`, eight runs side by side), the overload row reads 0 errors at tt, ss_cold and ff_hot, with strong stretches of 0.467, 0.714 and 0.233 us (0.467, 0.711 and 0.235 before) and thr shifts of -7.4, +1.2 and -38.5 mV as before; the eye from those runs (benches/eye_delays.py) has rises of 0.029 to 0.115 bit and falls of 0.228 to 0.711 bit, inside the ranges that the logic bench draws, and read phase 6 is still the only one that fits ss_cold. burst at tt reads 0 errors, startup settles in 12.3, 9.4 and 204.2 us at tt, ss_cold and ff_hot and slices its pulse, and rate_switch makes no toggle at any corner. `make convergence` on the new circuit with the 5 ns print step gives 10.797 mV against 10.621 mV, +1.65%. After the move to xtrtol 10, the same kind of runs read 0 errors in the overload at ss_cold and ff_hot and in the burst at ss_cold (281k points against 331k before), with an eye at ss_cold of rises 0.030 to 0.122 bit and falls 0.461 to 0.707 bit (read phase 6 again the only fit); the CI run below covers every corner and sample.

## Corner crossings

`make crossings` runs the shortest bench of each block once at five corners that mk/crossings.toml adds to the locked three. signoff adds up the corners of a configuration and of the files it includes, so mk/crossings.toml includes signoff/prelume.toml, and the locked corners stay as they are. The file lives outside signoff/ because CI runs every configuration there. Each run has its own folder under build/crossings/CORNER/, and four run at a time, with no mismatch samples.

| Corner | Devices | Supply | Temperature | Passives (res, cap, hbt) |
|---|---|---|---|---|
| ss_hot_low | ss | 1.08 V | 85 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ff_cold_high | ff | 1.32 V | -40 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs |

The first three cross supply and temperature and keep the passives that go with their process in the locked corners. The last two cross the passives against the transistors, at the supply and temperature of the locked corner of the same process (ss_cold and ff_hot). The benches are presel, stability at rate 0 and 1, psrr, ripple and startup, and startup again with 1 ms and 10 ms supply ramps (`--at ramp=1m`, `--at ramp=10m`). In the startup deck the pulse comes 1.09 ms after the end of the ramp and settle_us counts from that end, so a 10 us ramp gives the locked case unchanged.

The first run on the first cut's schematic (`make crossings`, 135.0 CPU minutes, 34 minutes of wall time):

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| presel.gain_db | 11.52 | 10.81 | 10.83 | 10.83 | 11.53 |
| presel.rej_900m_db | 59.4 | 62.9 | 62.9 | 62.9 | 59.4 |
| presel.rej_1g8_db | 21.9 | 28.5 | 28.5 | 28.5 | 21.9 |
| presel.centre_error_pct (stretch, 4) | 4.78 | 5.10 | 5.09 | 5.07 | 4.77 |
| stability.phase_margin_deg, rate 0 / 1 | 93.1 / 97.4 | 93.7 / 95.0 | 92.0 / 96.8 | 92.2 / 96.8 | 94.2 / 97.4 |
| stability.gain_margin_db, rate 0 / 1 | 41.2 / 37.7 | 41.5 / 36.7 | 40.7 / 36.6 | 40.6 / 37.0 | 41.3 / 37.1 |
| psrr.psr_1meg_db | -36.2 | -37.0 | -46.7 | -43.2 | -37.2 |
| psrr.psr_5meg_db | -22.7 | -23.0 | -25.9 | -25.4 | -23.2 |
| psrr.thr_offset_mv | 42.1 | 24.6 | 34.7 | 35.1 | 42.4 |
| ripple.toggles | 0 | 0 | 0 | 0 | 0 |
| ripple.margin_min_mv | 37.4 | 20.2 | 30.8 | 31.1 | 37.9 |
| startup.settle_us, 10 us ramp | 0.025 (not judged) | 0 | 0 | 0.39 (not judged) | 0 |
| startup.settle_us, 1 ms ramp | 563 | 542 | 398 | 24 | 555 |
| startup.settle_us, 10 ms ramp | 431 | 386 | 293 | 265 | 426 |
| startup.pulse_sliced, every ramp | 1 | 1 | 1 | 1 | 1 |
| amplifier inputs (V), 10 us / 1 ms / 10 ms ramp | 0.33 / 0.53 / 0.52 | 0.34 / 0.41 / 0.40 | 0.23 / 0.39 / 0.39 | 0.21 / 0.48 / 0.50 | 0.35 / 0.42 / 0.41 |

Every row is met except the passband centre, a stretch row that the locked corners miss as well. The capacitor corner alone sets it, so ss_cold_bcs reads like ff_hot. With the 10 us ramp at ss_hot_low and ss_cold_bcs the startup row is not judged. settle_us is 0.025 and 0.39 us there, and signoff takes a figure that small against a 1000 us limit for one printed without its unit prefix, so the run exits with an error. The startup bench in signoff/prelume.toml needs `as_printed = ["settle_us"]`, or the same can happen in CI.

The slow ramps confirm the concern of the design review. The power-on pulse ends long before a 1 ms or 10 ms ramp does, and the rest of the ramp leaves both amplifier inputs 60 to 290 mV above where a 10 us ramp leaves them, still equal within 1 mV 1.09 ms after the ramp. bbout and thr sit where they do after the fast ramp, and the -40 dBm pulse is sliced at every corner and ramp.

CPU time a run: startup with a 10 ms ramp 12.7 to 14.2 minutes, with a 1 ms ramp 5.8 to 6.8, with a 10 us ramp 4.9 to 6.0, ripple 1.3 to 1.5, and presel, psrr and stability under 0.1 each.

The recorded run on the final circuits (`make crossings` with CROSSING_JOBS=3, 2026-12-25: extracted rf_core, the overload, veto and rate-hold changes, startup at a 50 ns step ceiling with a 0.5 us pulse; rate_switch and offset added to the benches; 67.7 CPU minutes) gives:

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| presel.gain_db | 11.44 | 10.96 | 10.98 | 10.98 | 11.45 |
| presel.rej_900m_db | 59.7 | 63.5 | 63.5 | 63.5 | 59.7 |
| presel.rej_1g8_db | 22.4 | 29.1 | 29.2 | 29.2 | 22.4 |
| presel.centre_error_pct (stretch, 4) | 4.72 | 4.95 | 4.94 | 4.93 | 4.71 |
| stability.phase_margin_deg, rate 0 / 1 | 93.7 / 83.1 | 97.0 / 81.6 | 92.1 / 79.6 | 92.6 / 80.4 | 96.9 / 82.0 |
| stability.gain_margin_db, rate 0 / 1 | 39.3 / 35.4 | 39.5 / 35.6 | 38.6 / 35.2 | 41.1 / 34.9 | 39.6 / 35.7 |
| psrr.psr_1meg_db | -33.0 | -34.1 | -38.6 | -39.3 | -34.7 |
| psrr.psr_5meg_db (limit -20) | **-18.5, missed** | -20.4 | -27.7 | -24.8 | -20.7 |
| psrr.thr_offset_mv | 42.0 | 24.6 | 34.7 | 35.1 | 42.4 |
| ripple.toggles | 0 | 0 | 0 | 0 | 0 |
| ripple.margin_min_mv | 36.9 | 19.9 | 30.9 | 31.2 | 37.6 |
| rate_switch.toggles | 0 | 0 | 0 | 0 | 0 |
| offset.thr_offset_mv, rate 0 (limit 16) | 39.6 | 21.0 | 34.2 | 38.5 | 38.9 |
| startup.settle_us, 10 us / 1 ms / 10 ms ramp | 25 / 530 / 378 | 16 / 430 / 240 | 2.4 / 357 / 249 | 5.5 / 397 / 276 | 91 / 437 / 278 |
| startup.pulse_sliced, every ramp | 1 | 1 | 1 | 1 | 1 |
| amplifier input inn (V), 10 us / 1 ms / 10 ms ramp | 0.33 / 0.51 / 0.50 | 0.36 / 0.40 / 0.39 | 0.24 / 0.38 / 0.38 | 0.31 / 0.50 / 0.49 | 0.37 / 0.41 / 0.41 |

Every row is met at the crossings except one. At ss_hot_low (ss devices, 1.08 V, 85 C, wcs passives) the supply rejection at 5 MHz is -18.5 dB against -20 dB. The first cut gave -22.7 dB there; the wider baseband of the overload work (Miller capacitor 160 to 40 fF, crossover about 3.5 MHz) leaves less loop gain at 5 MHz, so supply current injected into bbout is suppressed less, and the ff crossings at high temperature sit within 0.7 dB of the limit as well. The locked corners still meet the row. Mending it needs more loop gain at 5 MHz or less injection into bbout, which has not been tried, and it was listed in signoff/pending as crossing_psr_5meg until then (now the row psr_5meg of signoff/ss_hot_low.toml, still pending). The slow ramps leave the amplifier inputs up to 0.2 V above where a 10 us ramp leaves them, still equal, and the -40 dBm pulse is sliced at every corner and ramp, so the power-on pulse is not tied to a supply detector.


The run was repeated on the present circuits (`CROSSING_JOBS=8 make crossings`, 2026-12-25 11:03, extracted rf_core and schematic baseband: the device cuts, the 0.3 us startup pulse and 10 ns ripple ceiling, gminfactor 2 and benches/op_check.py after every deck; 51.9 CPU minutes). Every one of the 50 runs reached its operating point by a DC solve. presel, psrr, rate_switch and startup give the figures of the table above to the digits shown (startup 25 / 530 / 378 us at ss_hot_low, 91 / 437 / 278 us at ff_hot_wcs), and stability and ripple differ only at ss_cold_bcs (phase margin 92.5 / 80.4 degrees, gain margin 38.7 / 34.9 dB at rate 0 / 1) and in ripple's margin at ff_hot_wcs (37.7 mV); the one miss is again psr_5meg at ss_hot_low, -18.50 dB, with the stretch row presel_centre. offset reads 39.6, 21.0, 34.2, 34.5 and 38.9 mV at rate 0 (ss_cold_bcs was 38.5 mV in the run above), and the rate-0 noise at the slicer input is 1.81 to 2.21 mV; at ss_hot_low that is 0.01 mV above the 2.2 mV on which the limit of 16 mV is built, while the offset there is 39.6 mV.
## Failures met in the CI and crossing work

| Where | What failed | Cause | Fix |
|---|---|---|---|
| convergence | the burst's settings gave a detector step 3.14% above the 2 ps run, against 3% | the coarse step reads the carrier's detection high; the margin depends on the circuit | none needed on the final circuit (+1.66% with the extracted core and 0.8 pF input capacitors); the target is rerun when the core or the amplifier's input changes |
| startup, crossings | row not judged at ss_hot_low and ss_cold_bcs, 10 us ramp | settle_us of 0.025 and 0.39 us looks to signoff like a missing unit prefix | as_printed on the startup bench, in signoff/prelume.toml |
| convergence bench | both measures failed on the first run | `meas avg v(det_n, det_p)` does not parse in ngspice | the difference taken into a vector with let first |
| burst timing run | `signoff sim ... burst --corner tt` started the five mismatch samples beside the typical run | the burst_mismatch row has samples at tt | `--samples 0 -j 1` on every single run, and in both make targets |
| offset, psrr, ripple, burst | operating points taken from ngspice's transient fallback without an error (offset at ss_cold and sample 10 in the first CI runs; psrr, ripple and burst sample 2 after the device cuts), with figures from another state | gmin and source stepping fail on the nanoamp nodes with gmin 1e-15; which runs fail moves with small changes to the circuit | gminfactor 2, with which all 66 operating points of a CI run solve (op-only scratch runs of every CI deck); benches/op_check.py after every deck fails a run that falls back |
| bias | a rate inverter drove nothing, and cost two device evaluations at every carrier point | left behind when the rate switch moved into the cascode's drain | removed |

## System model

model/prelume_model.py is the command bench `model` of signoff/prelume.toml. At each corner it simulates the blocks through the corner's header and netlist (extracted rf_core, schematic baseband), reduces each run to a few parameters, and streams random OOK data through a baseband model built from them. It exits non-zero when a run fails, when an operating point came from ngspice's transient fallback, or when a figure cannot be read. Its decks are in model/decks/.

| Deck | What it gives the model |
|---|---|
| presel | gain from the available source voltage to Q1's base at 2.44 GHz (AC) |
| detector (nine runs) | det_n - det_p for one 0.3 us carrier pulse at each of -50, -48, -45, -42, -39, -35, -30, -25 and -20 dBm from the idle operating point, with 0.6 us of decay; a first-order fit gives each level's step and rise pole, and the decay its fall pole |
| chain_idle | the whole chain without RF at both rates: bbout and thr at idle, so the offset I Roff; the .noise spectrum of bbout - thr; gm and drain current of the devices whose mismatch sets the slicer offset |
| amplifier (each rate) | gain and -3 dB edges from det_n - det_p to bbout (AC); the rails of bbout from a slow ramp of the input |
| threshold | the averager's time constant with DOUT low at both rates, and the leak's with DOUT high (AC from bbout to thr) |
| comparator | trip points of bbout against thr, rising and falling (slow triangle), and the delays from bbout crossing thr to DOUT for a 10 ns step to 40 mV above thr and back |
| veto | pk against bbout in four steps up to the upper rail, the bbout - pk at which DOUT is forced low as bbout falls at 4 V/us, pk's decay and the pk below which the veto lets go |
| chain_overload | the whole chain from its idle operating point, one 0.25 us carrier pulse at -20 dBm and 0.9 us after it: the detector's decay while bbout is held at its upper rail and the amplifier's recovery from the rail |
| chain_step | the whole chain from its idle operating point, one -40 dBm carrier pulse of 0.2 us |

The detector deck biases vb with the bias block's own diode and 30 kohm rhigh, fed by an ideal 2 uA copy. With the whole bias block the same deck took 137 CPU seconds instead of 10, because its MOSFETs are evaluated at every carrier point.

The baseband model is a chain of first-order sections sampled 32 times a bit at 1 Mb/s and 64 times at 125 kb/s: the detector step and rise pole at the input level (straight lines in log against dBm between the nine measured levels, and no level outside them) with the fall pole after the carrier, the amplifier's gain, upper pole and high-pass, bbout clipped at its rails with the internal states held inside them, the detector's faster decay and the amplifier's recovery while bbout is held at its upper rail, an averager that follows bbout only while DOUT is low plus an always-on leak, the slicer with its two trip points and its own delays, and the peak-following veto. "Strong signals in the model" in the section "Margin over the whole range" gives the reasons for the last four. Gaussian noise with the .noise spectrum up to 16 MHz is added at the slicer input. We take 16 MHz as the band that the slicer follows: it holds 97% of the noise power at rate 1 and 99% at rate 0, while the rest of the spectrum reaches past 30 MHz and would set Rice's rate on its own. The correlator reads each bit 0.75 bit plus up to one clock after the first DOUT rise of the stream.

- Sensitivity: 256 streams of 200 random bits, each starting with a one after idle, with the slicer offset raised by three sigma. The bit error rate is computed on a 1 dB grid from -50 dBm to the maximum input level of -20 dBm, with the same streams, noise and read phases at every level. The sensitivity is the lowest level from which the rate stays under 1e-3 all the way up to -20 dBm, found by bisection to 0.05 dB between the strongest grid level that fails and the next one. A rate that rises again at strong signals therefore moves the sensitivity up, and the model prints the strongest failing level and the highest rate above the sensitivity.
- False wakes: no RF, the offset lowered by three sigma. A slot starts at every upward crossing of the upper trip point, at Rice's rate sqrt(m2/m0) exp(-u^2 / 2 m0) from the spectrum's moments. A bit then reads one with at most the chance that the noise is above the lower trip point, and the wake chance of each address follows from the correlator's rule (at most one error, or the eleven bits after a lost first bit read exactly). The worst address is 0x00 at every corner. The count is checked by a noise stream at a threshold lowered to three noise sigmas, whose counted crossings must lie within 0.8 to 1.25 of Rice's rate; they were 0.92 to 0.94 in every run, a little low because a sampled stream misses some crossings.
- Offset sigma: the kit's Pelgrom coefficients (delvto and factuo in sg13g2_moslv_mismatch.lib) over each device's W L, times gm and drain current from chain_idle, referred to the input of the comparator pair and of the averager's pair, plus the offset current (its two PMOS units and the reference) and Roff (rhigh's sheet, width and length terms). Values below 1e-300 print as 0.
- Step: the model's bbout at the end of a 0.2 us pulse at -40 dBm against chain_step's. The pulse is short because the planted fault reruns the whole bench at every corner, so the bench runs six times in CI; the comparison is made at the same instant in both, while bbout is still rising (about 60% of its final step at ss_cold, 75% at tt and 90% at ff_hot). The first 0.2 us of carrier cost the most points: 0.2 us took 16.9k points and 55 CPU s at tt, 0.3 us 25.3k points and 67 s.

Figures from `signoff sim signoff/prelume.toml model --corner C --samples 0 -j 1` on the circuits of commit b1c4855, with the old preselector and the model as it then was, 2026-12-25 (extracted rf_core, schematic baseband; the noise is an estimate from .noise). The present figures are in the section "Margin over the whole range".

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Sensitivity at 1 Mb/s (dBm) | -45.81 | -45.02 | -42.57 | at most -42 |
| Sensitivity at 125 kb/s (dBm) | -44.52 | -44.94 | above -33 | at most -47 (stretch) |
| False wakes in 10 s, 1 Mb/s | 4.1e-39 | 8.6e-110 | 1.2e-6 | at most 1 |
| False wakes in 10 s, 125 kb/s | 2.0e-129 | under 1e-300 | 2.4e-22 | at most 1 (project row) |
| Step at bbout after 0.2 us, model / transistors (mV) | 232.4 / 239.2 | 224.0 / 233.4 | 95.3 / 102.4 | |
| Step error (dB) | 0.25 | 0.36 | 0.63 | at most 1.5 |
| Noise at the slicer input, rate 1 / 0 (mV rms) | 3.69 / 2.03 | 3.59 / 2.02 | 3.82 / 2.02 | |
| Offset I Roff, rate 1 / 0 (mV) | 39.0 / 37.8 | 57.7 / 57.0 | 24.7 / 21.2 | |
| Offset sigma, comparator / threshold / total (mV) | 1.64 / 1.71 / 2.37 | 1.83 / 2.19 / 2.85 | 1.53 / 1.38 / 2.06 | |
| Trip points apart on a 3 mV/us ramp, comparator delay included (mV) | 7.3 | 7.8 | 3.8 | |
| Amplifier gain (dB), upper edge (MHz), high-pass (Hz), rate 1 | 29.5, 4.04, 568 | 29.6, 4.27, 168 | 29.5, 4.09, 5549 | |
| Detector pole (ns) | 126 | 207 | 75 | |

Sensitivity is set by the offset, as planned: at -42 dBm the step at bbout is about 200 mV at tt against an offset of 39 mV plus three sigmas of 7 mV, and at ff_hot about 70 mV against 25 plus 6 mV, with 3.8 mV of noise. Over the ten mismatch samples of the offset bench in the CI run of b1c4855 (rate 0, tt) the threshold's own offset lies between 34.9 and 40.2 mV with a sigma of 1.54 mV, close to the 1.71 mV that the model takes from the coefficients.

At 125 kb/s the stretch is missed at every corner. At tt and ss_cold the always-on leak (154 us at tt, 19 bits at this rate) lifts thr during a run of ones and the high-pass drops bbout meanwhile, so in long random data the ones fall toward the threshold. At ff_hot the high-pass sits at 4.3 kHz at rate 0 (5.5 kHz at rate 1), and at -47 dBm the step of about 23 mV is under the 21 mV offset plus three sigmas, so the row is out of reach there whatever the dynamics; doc/attempts/sensitivity_125k.md has the attempts.

Two findings of the model's runs:

- The high-pass corner at ff_hot is 5.5 kHz at rate 1, not the 80 Hz in "Amplifier pseudo-resistors" above, and above the specification's 1 kHz. Without the start-up switches it is 2.2 kHz (scratch AC runs of the amplifier deck at ff_hot), so the off-state leakage of the 2 um x 0.13 um PMOS switches sets most of it and the input pair's gate leakage through the single pseudo-resistor the rest. Switches of 0.3 um x 1 um bring it to 2.65 kHz. It costs little at 1 Mb/s, where the model's sensitivity at ff_hot includes it, and decides the 125 kb/s stretch at ff_hot.
- The transient settings of the chain converge at tt and ff_hot but not at ss_cold. `make convergence`'s deck at ss_cold (scratch run with `--corner ss_cold`) gives a detector step of 11.33 mV with the burst's settings against 20.71 mV with a 2 ps ceiling; ff_hot gives 3.901 against 3.790 mV (+2.9%). Scratch runs at ss_cold: xtrtol 7, 13.04 mV; xtrtol 3, 16.40 mV; trapezoidal, 16.02 mV; a 10 ps ceiling, 17.04 mV; 5 ps, 19.97 mV; no RF, 0.00 mV. So every chain transient at ss_cold sees about 55% of the detected signal that it should (about 2.6 dB less input). The model's detector deck and chain_step use ngspice's default trtol of 7 and agree with each other, so the model's figures at ss_cold are pessimistic in the same way; at tt and ff_hot its detector steps lie within 3% of the 2 ps runs. Finer settings in CI would cost two to three times the points. The burst's margin at ss_cold and the read point are not at risk, since a stronger signal only widens DOUT's pulses within the measured delays, but the -20 dBm overload case at ss_cold is driven about 2.6 dB softer than its label (listed in signoff/pending as `convergence_ss_cold`). This was mended later ("Converged at every corner" in the section "Margin over the whole range"), and the item is off the pending list.

The planted fault tests/faults/threshold_roff_length.patch draws Roff at 8 um instead of 12 um. The offset at ff_hot falls to 15.8 mV, the model then gives 5,800 false wakes in 10 s there (scratch run of the patched netlist at ff_hot), and the fault's row is false_wake. A first version at 6 um left the chain's rate-0 operating point to the transient fallback at ff_hot, and a crash does not count as a catch. A slip of the comparator pair to 0.2 um length moved the false-wake figure only to 0.015, and one Cf drawn 4.5 um square to -41.94 dBm, too close to the limit to be a sure catch.

One model run then took about 90 CPU seconds: chain_step about 55, the detector 10 to 14, the other decks 10, the streams about 10. The present model takes 140 to 170 (see "Margin over the whole range").

### Failures met in the model work

| Where | What failed | Cause | Fix |
|---|---|---|---|
| model, detector deck | 137 CPU s for 1.2 us of carrier | the bias block's MOSFETs are evaluated at every carrier point | vb from the bias block's own diode and rhigh fed by an ideal 2 uA copy (10 s) |
| model, detector fit | 36 s of Python at each corner | the first-order fit searched 400 time constants over 26k points a pulse | the pulse resampled to 300 points first |
| model, chain_idle | a device's drain current was not found at ss_cold | ngspice's notes go to stderr unbuffered and split a printed line in the shared log | stdout and stderr to separate files, both checked for errors and the fallback |
| model, noise check | counted crossings were 0.59 of Rice's rate | m2 weighs the spectrum's tail past 10 MHz, which a sampled stream cannot carry | spectrum cut at 16 MHz for both Rice's rate and the streams (97% of the noise power) |
| model, sensitivity search | no crossing of 1e-3 between -70 and -20 dBm at ss_cold | the square law extended far past the detector runs gave volts of step and false ones after long runs of ones | the search stopped at -33 dBm; later the detector was measured up to -20 dBm and the model's states bounded ("Strong signals in the model") |
| model, chain_step | step error 1.29 dB at ss_cold with trtol 10 | trtol 10 is converged at tt only; at ss_cold it lowered the transistors' step by 13% | ngspice's default trtol, the same as the detector deck |
| model, amplifier deck | rate-0 operating point from the transient fallback at ss_cold | the op after an alter from rate 1, with a merged offset copy in bias | each rate from its own run of the deck; the bias change reverted |
| model fault | Roff at 6 um left the chain's rate-0 operating point to the fallback at ff_hot | a crash is not a catch | Roff at 8 um, caught by false_wake at ff_hot (5,800 in 10 s) |
| bias, threshold, bbamp | one offset copy, a shared rate inverter and a smaller hold gate each left an operating point to the fallback (model at ss_cold, offset sample 5 at tt, rate_switch at ss_cold) | which operating points solve moves with small changes to the netlist (V14, V17) | all three reverted |

## Threshold controls in the correlator

The threshold block used to make its rate-change hold with a kit xor2 and a slow RC copy of RATE, and its averager had an always-on slow leak. Both controls now come from the correlator, where logic adds nothing to the cost of the chain's co-simulation, and the analog cells take them as inputs (hold and leak_n of prelume_analog; see "A quieter baseband").

| Output | Asserted | Behaviour | During reset |
|---|---|---|---|
| RATE_HOLD | high | rises with the RATE pin through gates alone, falls 40 clocks (5 us) after the last change of RATE has passed the two-flop synchroniser, 41 to 42 clocks after the pin | high at RATE = 0, low at RATE = 1 |
| LEAK_N | low | registered, falls at the 129th sample in a row that finds DOUT high (more than 16 bit periods), rises at the first sample that finds DOUT low | low |

RATE_HOLD is (RATE != rate_held) or settling. A change of the synchronised RATE starts settling and a count of clocks, a change back during the count restarts it, and rate_held takes the new rate one clock before settling falls. The two flops therefore never switch together under the OR, and the output cannot glitch low at the end of the hold. Reset sets rate_held to 1 and clears the count, so at RATE = 0 the hold also lasts about 40 clocks past the reset's release (43 to 44 clocks after RST_N rises, with both synchronisers). That suits the analog side, whose bias has only just started.

LEAK_N counts the synchronised DOUT in samples, eight to a bit at either rate (every clock at RATE = 1, every eighth at RATE = 0). The longest run of ones in legal traffic is eleven bits, when a frame for 0xFF is followed directly by another frame (eight address bits and then 111), and the slicer lengthens it by under one bit. Sixteen bits leave four bits of margin, so the leak only turns on for a long carrier or a DOUT stuck high. At 1 Mb/s, for example, DOUT held high from a given instant makes LEAK_N fall 16.25 to 16.38 us later. The leak is on during reset, as in the analog block before the correlator runs.

### Checks in the logic bench

The self-checking bench runs 26 cases on the two outputs at each rate, counted with the others. The rate hold is changed both ways, and changed back 20.3, 39.2, 40.2 and 41.2 clocks later, so that the change back lands well inside the hold, just before rate_held takes the new rate, just after it, and after it but before settling falls. Every case must see RATE_HOLD rise in the same time step as RATE, rise and fall exactly once, and fall 40 to 42 clocks after the last change. LEAK_N must stay high through DOUT held high for 11.99 and 15.75 bits, and through two 0xFF frames back to back with every stretch set and with drawn delays (where node 0xff must also wake). For 16.5, 20 and 100 bits it must fall more than 16 bits after DOUT rises and within two clocks and one sample period more, and it must rise within two clocks and one sample period of DOUT's fall. A reset case checks both levels during reset, LEAK_N high after it, and the end of the hold at RATE = 0. The reset test checks both outputs for unknown values with the others.

Mutated copies of the correlator were each caught by these cases, in a scratch copy of the bench with only the new cases: a count of 38 or 43 clocks, a hold taken from the synchroniser instead of the pin, a hold that a change back does not restart, 11 or 17 bits for the leak, a leak not on in reset, and a leak released one sample late. A leak threshold one sample short is caught only at 125 kb/s, because at 1 Mb/s the synchroniser's spread covers it. Switching rate_held and settling on the same clock edge passes, since the zero-delay simulation cannot show the glitch that this would allow.

## Correlator through the stock flow

`make flow` (and the bench `flow` in signoff/prelume.toml) runs flow/run.sh. The script takes rtl/correlator.sv through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2, settings in flow/config.mk, constraints in flow/constraint.sdc) into build/flow, from synthesis to the final GDS. It then times the routed design in one OpenSTA session for each corner, with only that corner's Liberty loaded and the flow's extracted parasitics (6_final.spef), reports power in a third session at the typical library, and runs the kit's KLayout DRC on 6_final.gds on one thread. scripts/flow_figures.py reads those reports and prints the figures. It fails on a missing report, a missing section, a line it cannot read, or a check_setup complaint, and its tests are in tests/test_flow_figures.py.

### Settings

| Setting | Value | Why |
|---|---|---|
| Clock | 125 ns (8 MHz), uncertainty 0.25 ns for setup and 0.05 ns for hold | the correlator's clock |
| CORNERS | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the platform | the flow repairs setup and hold at both, not at one |
| Derate | 5% early and late on cell and net delays, in the SDC | the specification's derate, seen by the flow and by the timing sessions alike |
| HOLD_SLACK_MARGIN | 0.1 ns | the flow's parasitics are estimates until the end |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree's leaves and root too |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid (0.48 um sites, 3.78 um rows) |
| FASTROUTE_TCL | layer adjustment 0.3, where the platform has 0.05 | global routing leaves more room, so detailed routing has fewer conflicts to repair |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2 | no decap cells |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.65 | a small block with room for the clock tree and hold buffers |
| NUM_CORES | 1 (FLOW_CORES in run.sh) | two threads cost more CPU time for the same wall time (see below) |

The ports are constrained as follows.

| Port | Constraint | Reason |
|---|---|---|
| CLK | the clock, driven by sg13g2_buf_4 | |
| ADDR, RATE | input delay 0 to 25 ns | host registers on the same clock, with a fifth of the period left to the host's logic and wiring. The pins are static in use but keep their checks. |
| WAKE, BIT, BIT_STB | output delay 0 to 25 ns, 10 fF load | captured by the host on the same clock |
| DOUT | driven by sg13g2_inv_1, at most 2 ns to its flop, no hold check | asynchronous from the slicer's kit inverter, into the two-flop synchroniser |
| RST_N | at most 2 ns to its flops, no hold or removal check | asynchronous reset into the reset synchroniser |
| RATE_HOLD, LEAK_N | output delay 0, 10 fF load, no hold check | switches in the threshold block, which has no clock |
| RATE to RATE_HOLD | at most 30 ns from the launch edge | the host's 25 ns and 5 ns through the correlator's gates |

DOUT and RST_N have no clock relation, so a setup or hold check against clk would mean nothing. We bound their delay with set_max_delay -ignore_clock_latency and drop their hold checks with set_false_path -hold. The threshold block samples nothing on clk either, so RATE_HOLD and LEAK_N keep only the setup check against the period, which any flop meets, and their hold checks are dropped. The path from RATE to RATE_HOLD has no flop at all. OpenSTA counts RATE's input delay in a set_max_delay from the port, so the bound is the host's budget plus 5 ns.

### Results

The figures come from `make flow` on commit c00c670 (2026-12-25), on the routed layout with the parasitics that the flow extracted (OpenRCX).

| Figure | slow | fast |
|---|---|---|
| Worst setup slack, 5% derate (ns) | 1.647 | 1.856 |
| Worst hold slack, 5% derate (ns) | 0.349 | 0.117 |

The worst setup slack belongs to the 2 ns bound on RST_N to the reset synchroniser. The worst hold slack is the prescale counter's own loop at the fast corner. The worst setup path of the clock group itself, ADDR[7] to WAKE, has 96.6 ns of slack at slow.

| Figure | Value |
|---|---|
| Violations after detailed routing | 0 (62, 29 and 21 in the first three iterations, 0 after the fourth) |
| Antenna violations after detailed routing | 0 nets |
| Errors of the kit's DRC on 6_final.gds (main and extra rules, density off) | 0 |
| Cells | 275, with 44 flip-flops, 9 clock buffers and 7 hold buffers (fill cells aside) |
| Cell area | 4385 um2 |
| Core area | 9812 um2, 45% used |
| Die | 135.4 um by 135.4 um, with the flow's 17.5 um margins for the power ring |
| Power at the typical library (1.20 V, 25 C), 8 MHz | 32.3 uW: 22.4 flip-flops, 5.7 clock tree, 4.2 other logic |

The power is OpenSTA's vectorless estimate from the final netlist and its parasitics. Its workload is random bits at 1 Mb/s on DOUT, which toggles once in 16 clocks, with ADDR, RATE and RST_N steady. With DOUT steady it reads 24.5 uW, and with DOUT toggling twice as often 33.0 uW (scratch sessions on the same design), so most of it is the clock into the 44 flip-flops.

One run of `make flow` took 149.7 s of user and 17.8 s of system time (2.8 CPU minutes, `/usr/bin/time -v`, 2 minutes 42 s of wall time, while other simulations shared the machine). An earlier run of the same script gave 146.0 s (2.4 CPU minutes). With two threads for the flow the script took 155.0 s for the same wall time, so it runs on one. The flow's own steps take about 58 s of it, mostly detailed routing (31 s) and global routing (11 s). The kit's DRC takes about 55 s, and the rest is make starting each step and the three timing sessions.

The rows flow_violations, flow_setup, flow_hold, flow_drc and logic_power were judged by `signoff sim signoff/prelume.toml flow --corner tt --samples 0 -j 1`, which printed every one of them met (logic_power is only reported). `signoff run --only` selects whole groups, and the group spec holds every bench of the chain, so it was not run. No failure was met in the flow itself, and the first run routed clean.

### With the threshold controls

RATE_HOLD and LEAK_N (commit e3f55e9) add 20 flip-flops, and `FLOW_CORES=1 bash flow/run.sh` on that commit gave the figures below. The run routed clean, and the kit's DRC found no errors.

| Figure | slow | fast |
|---|---|---|
| Worst setup slack, 5% derate (ns) | 1.638 | 1.853 |
| Worst hold slack, 5% derate (ns) | 0.377 | 0.130 |

| Figure | Value |
|---|---|
| Violations after detailed routing | 0 |
| Antenna violations after detailed routing | 0 nets |
| Errors of the kit's DRC on 6_final.gds | 0 |
| Cells | 411, with 64 flip-flops, 17 clock buffers and 9 hold buffers (fill cells aside) |
| Cell area | 6461 um2 |
| Core area | 14230 um2 |
| Power at the typical library (1.20 V, 25 C), 8 MHz | 46.2 uW: 31.6 flip-flops, 9.4 clock tree, 5.2 other logic |

The worst setup slack still belongs to the 2 ns bound on RST_N. RATE to RATE_HOLD takes 1.80 ns at slow and has 3.20 ns of slack against its 5 ns. Most of that delay is two hold buffers that the flow put on the RATE pin for its paths into the flops, which the path to RATE_HOLD shares. The power grows by 13.9 uW, nearly all of it the clock into the new flip-flops and the larger clock tree, because the workload holds RATE steady and DOUT changes rarely.

### Planted logic fault

tests/faults/correlator_guard_bound.patch compares the zero-run counter with the guard length by > instead of >=. The counter stops at GUARD_BITS, so while the slot chain runs no rise can start a new frame, and a frame sent eight idle bits after another one is missed. `make -s logic` on a patched copy of the tree gives 18 failures, every case with eight idle bits between two frames at both rates, against 0 on the clean tree (3.7 CPU minutes each). With RATE_HOLD and LEAK_N in the correlator the patch's hunk moved five lines down (it now starts at line 107), and on commit e3f55e9 a patched copy still gives 18 failures in `make logic`, against 0 on the clean tree. signoff's fault run of logic_bench on its own patched copy gave the same 18 (`signoff run signoff/prelume.toml --only faults -j 2`). That command also starts a clean run of every spec bench to compare against, so it was stopped once the patched run had finished.

The flow bench costs about 2.7 CPU minutes a run. The clean CI run of b1c4855 (see CPU time of CI) printed 146.4 CPU minutes with the flow, the model and both new faults in it; by then the logic bench ran under Verilator (below).

## Self-checking bench under Verilator

`make logic` builds tb/correlator_tb.sv and rtl/correlator.sv with Verilator 5.046 (`--binary`, one build job, Verilator's default -Os for g++ 12.4) into build/logic/verilator, and runs the binary at both rates side by side with the same plusargs as before. The reset test stays in Icarus, because Verilator has only two states and cannot show an unknown output. `make logic-sweep` uses the same build. `make logic-icarus` runs the self-checking bench in Icarus with the CI cases, outside CI, so that the two simulators can be compared whenever the bench or the correlator changes.

### Change to the testbench

Under Verilator an intra-assignment delay in procedural code (`dout <= #(delay) 1'b1`) blocks the calling process for the delay, so every later bit of the case would move. Each DOUT edge is now handed to a small task, `drive`, which forks a process that waits for the delay and then assigns DOUT, and does not join it. The cases, their order, the seeds and the draws are unchanged. In Icarus the update still lands in the NBA region at the same time, and on the clean tree the Icarus logs of both rates match those from before the change line for line, except for the line number in the `$finish` message.

Verilator runs that delayed assignment as a blocking one (its INITIALDLY warning, which mk/logic.mk turns off with WIDTHEXPAND for the 8-bit literals passed as int and ZERODLY for the runtime delays). The order could only matter if a DOUT edge fell on a rising clock edge, and none does. Every case starts 3.1 + n ns after a rising edge, bit periods, shifts and fixed stretches are whole nanoseconds, and the drawn delays move in steps of 0.12 ns or multiples of it, so every DOUT edge and every reset release lies at least 20 ps off the clock's rising edges.

### Comparison

All runs are from this branch on 2026-12-25, on the clean tree and on a copy with tests/faults/correlator_guard_bound.patch applied (`patch -p1`), each from an empty build/logic. CPU time is user plus system from `/usr/bin/time -v`, build included.

| Tree | Command | Simulator | Cases (1 Mb/s, 125 kb/s) | failures | CPU s |
|---|---|---|---|---|---|
| clean, before the change | `make -s logic` | Icarus 13.0 | 282, 74 | 0 | 226.7 |
| clean | `make -s logic` | Verilator, reset test in Icarus | 282, 74 | 0 | 59.4 |
| clean | `make -s logic-icarus` | Icarus, no reset test | 282, 74 | 0 | 241.1 |
| patched | `make -s logic` | Verilator, reset test in Icarus | 282, 74 | 18 | 57.4 |
| patched | `make -s logic-icarus` | Icarus, no reset test | 282, 74 | 18 | 224.9 |

On the patched copy both simulators print the same 126 FAIL lines in the same order, the 18 cases with eight idle bits between two frames, at both rates. `unknown_outputs = 0` in both `make -s logic` runs.

A scratch copy of the bench that also printed the simulation time and the whole 256-bit WAKE vector at every check gave identical lines in both simulators for all 356 cases of the clean tree (Icarus 102.4 and 142.0 CPU s at 1 Mb/s and 125 kb/s, Verilator 2.8 and 6.2 s), so the nodes see the same DOUT at the same picosecond in both.

`make -s logic-sweep` under Verilator gives 2458 and 634 cases with 0 failures in 53.7 CPU s, with the binary already built. The sweep has not been run in Icarus on this commit.

### CPU time

`make -s logic` falls from 226.7 to 59.4 CPU s on the clean tree, 74% less. The Verilator build takes about 50 s of it (46.9 s user and 3.0 s system in a scratch build), because Verilator generates about 7 MB of C++ with each of the 256 nodes specialised to its own address. The two runs take 2.6 and 5.3 s. A scratch build with -O2 took 74.9 CPU s and its runs were no faster (3.9 and 5.9 s), so the default is kept. CI runs the bench twice, clean and with the planted fault, so its share of CI falls from about 7.4 to about 2 CPU minutes. In the clean CI run of b1c4855 the logic bench's run folder spans 0.9 minutes.

## Full frame and 125 kb/s burst

Two runs outside CI take the whole chain through a complete frame and through the burst at the low rate. Both decks are built like benches/burst.sp: the extracted rf_core (capacitance only) with the baseband blocks as schematics, the correlator co-simulated through d_cosim with node address 0xA5 tied, the transient started from the no-signal operating point at tt, `option xtrtol=10`, and the 5 ns print step as the only step ceiling, so the idle stretches stay coarse and the carrier sets its own steps.

### Full frame at 1 Mb/s

`make frame` runs benches/frame.sp twice side by side, as `signoff sim mk/frame.toml frame --corner tt --at addr=165 --samples 0 -j 1 --out build/frame/own` and the same with `addr=33` into build/frame/other. The frame is the preamble 1110 followed by the sent address, most significant bit first, at -40 dBm from 10 us, after the correlator's idle guard since reset. Each address bit ramps from the level of the bit before, so a run of ones is one carrier pulse.

The foreign address is 0x21. It differs from 0xA5 in bits 7 and 2, it has only two ones (5 us of carrier against 7 us for 0xA5), and it is none of the one-bit shifts of 0xA5 (0x4A, 0x4B, 0x52, 0xD2), which the correlator may take for its own address after a lost preamble bit. Its frame also holds a run of four zeros before a lone one.

The deck prints wake (WAKE at the end of the run), wake_before_frame, and wake_error, which is 1 when WAKE does not match whether the frame carries 0xA5 or when WAKE rose before the frame. The row frame_wake in mk/frame.toml holds wake_error at 0, so a wrong decision fails the run and the target. We first tried one row per case with `at = {addr = ...}`, but `signoff sim` judges every row on every run of its bench and ignores the row's `at` (a probe bench showed each row judged on both cases), so the expected value is worked out in the deck instead. bit_errors.py runs with `--gap 10e-6`, since its default gap of four bit periods would split the 0x21 frame at its four zeros.

| Sent address | Bits sent | Bits received | Bit errors | WAKE | bbout step | Points | CPU min |
|---|---|---|---|---|---|---|---|
| 0xA5 | 111010100101 | 111010100101 | 0 | 1 | 318.8 mV | 522,089 | 19.1 |
| 0x21 | 111000100001 | 111000100001 | 0 | 0 | 318.8 mV | 375,186 | 13.6 |

Neither run woke before its frame, and both operating points came from a DC solve. The CPU time of each case is the `times` line that the target writes at the end of build/frame/NAME.log, and the whole `make frame` took 32.7 CPU minutes (/usr/bin/time) in 19.3 minutes of wall time, beside the 125 kb/s run. A microsecond of carrier costs about 73k points and 2.7 CPU minutes. benches/eye_delays.py on each run's chain.txt (`python3 benches/eye_delays.py --period 1e-6 --file build/frame/own/spec/frame/tt_addr_165.0/chain.txt`) gives a first rise of 0.098 bit, later rises of 0.099 to 0.102 bit and falls of 0.398 to 0.421 bit over the five pulses of the 0xA5 frame, and read phases 3 to 7. The 0x21 frame gives the same first rise and falls of 0.409 to 0.421 bit.

### Burst at 125 kb/s

`make burst125k` runs benches/burst125k.sp as `signoff sim mk/burst125k.toml burst125k --corner tt --samples 0 -j 1 --out build/burst125k`. It sends the burst's six bits, 1110 and then 10, at 8 us a bit and -40 dBm, with the RATE pin pulled low through 1 kohm and the correlator's rate input tied low. At RATE = 0 the correlator samples DOUT once every eight clocks, so its raw idle guard of 68 samples lasts 68 us. The burst therefore starts at 80 us, one bit period after the guard has run out since the reset at 0.5 us, and the run stops at 136 us. The post is benches/op_check.py, then `bit_errors.py --bits 6 --period 8e-6` and `eye_delays.py --period 8e-6` on the run's own traces.

| Figure | Value |
|---|---|
| Bits sent / received | 111010 / 111010 |
| Bit errors | 0 |
| bbout step, first pulse against the idle level | 312.7 mV |
| DOUT rise after idle | 0.042 bit (0.33 us) |
| DOUT rise after a lone zero | 0.047 bit (0.38 us) |
| DOUT fall after three ones / after a lone one | 0.282 / 0.270 bit (2.26 / 2.16 us) |
| Read phases inside the eye | 2 to 7 |
| Points | 2,376,087 |
| CPU time | 91.5 min |

These are the first DOUT delays at rate 0 on this chain. They lie inside the ranges that the logic bench draws at both rates (rises 0.03 to 0.15 bit, falls 0.23 to 0.71 bit), and read phase 6 sits well inside the eye. Nearly all of the points lie under the 32 us of carrier (about 73k points a microsecond, as at 1 Mb/s), while the 104 us without carrier take about 45k. The run shared the machine with the two frame runs for its first 19 minutes and with other simulations throughout, and its traces take about 430 MB (bits.txt and chain.txt).

### Checks before the runs

Two shortened copies of the decks, kept under build/ and not in the repository, were run once before the runs above. The 125 kb/s deck with 0.2 us of carrier at 80 us and the stop at 82 us (1.5 CPU minutes, 49,424 points) parsed, solved its operating point and wrote both traces, and DOUT rose 0.038 us after the carrier at RATE = 0. Its bit count failed as it had to, because the run ends before the burst's bits. The frame deck with 0.1 us of carrier and the stop at 11 us ran at `addr=33` and `addr=165` (0.5 CPU minutes each), which printed wake_error 0 and 1 with WAKE low in both and so confirmed the deck's address test. The address bits of the envelope were checked for 0x00, 0x21, 0x5A, 0xA5 and 0xFF in small ngspice decks of the envelope source alone.

## Margin over the whole range

The specification was signed off at its three corners with little to spare: the preselector's carrier sat on a skirt at both capacitor corners, the carrier transients at ss_cold were not converged, and the model's sensitivity at ff_hot passed by 0.57 dB. This section records the changes that give margin over every corner and crossing, and the runs behind them.

### Preselector on its flat top

The preselector was widened from the source side, as in "Departures from the plan". We tuned the five capacitor sides in a scratch loop of ngspice AC runs of the schematic at the three locked corners, with the extracted core's stray capacitances added as lumped capacitors (about 8 fF at r1, 15 fF at r2, 9 fF at rfin and 7 fF at each inner node of the Ck string), maximising the lowest gain at 2.44 GHz with the band held above 19.5% and the carrier within 0.5 dB of the peak. The lumped strays reproduced the old extracted core within 0.1 dB, and the new one agrees with the loop's prediction within 0.1 dB as well. rf_core was then redrawn with the new sides (layout/rf_core.py) and signed off again (`signoff run signoff/rf_core.toml`: DRC, LVS, extraction, both faults, SIGNOFF PASS).

`signoff sim signoff/prelume.toml presel --corner tt,ss_cold,ff_hot --samples 0 -j 3`, extracted core, 2026-12-25:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Gain at 2.44 GHz (dB) | 13.43 | 12.83 | 13.47 | at least 6 |
| Gain at the passband peak (dB) | 13.44 | 13.04 | 13.88 | |
| Carrier below the peak (dB) | 0.00 | 0.21 | 0.41 | at most 1 (project row) |
| -3 dB band (GHz) | 2.205 to 2.764 | 2.106 to 2.649 | 2.320 to 2.895 | |
| -3 dB band (% of 2.44 GHz) | 22.9 | 22.3 | 23.6 | at least 18 (project row) |
| Rejection at 900 MHz / 1.8 GHz (dB) | 57.8 / 22.0 | 55.1 / 17.9 | 60.1 / 25.6 | at least 30 / 15 |
| Centre error (%) | 1.18 | 3.19 | 6.22 | at most 4 (stretch) |

At ff_hot, the corner that binds sensitivity, the gain at the carrier rose from 10.96 to 13.47 dB, which is 5 dB of detector step. The price is rejection at 1.8 GHz, which falls from 22.4 to 17.9 dB at ss_cold and still meets its 15 dB. The centre error grows at ff_hot (6.2% against 5.0% before), because the centre sits 1.2% above 2.44 GHz at tt. Recentring would trade ss_cold's gain and 1.8 GHz rejection for ff_hot's centre without meeting the 4% stretch at both ends, since the MIM corners alone move the centre by about 5% each way. The MOS-gate variant of rf_core (doc/attempts/presel_centre.md) met the stretch on the old band, but it adds 15 to 20 CPU minutes of extracted gate fingers to CI and rests on a gate Q that the kit does not model, so it stays out.

### Converged at every corner

On the new band the convergence deck with the old settings (Gear, xtrtol 10) still read the detector step 16% low at ss_cold and, newly, 6.7% low at tt. The rms voltage across L2 showed why: 9.08 mV with those settings against 10.03 mV with a 2 ps step ceiling at ss_cold, so Gear's numerical damping lowers the resonators' Q at the step that its truncation test allows. The trapezoidal rule does not damp, and with xtrtol 5 it puts the step within 3% of the 2 ps run at every locked corner with fewer points than the old settings. doc/attempts/convergence_ss_cold.md has the settings that were tried.

`make convergence` now runs the deck at tt, ss_cold and ff_hot and fails unless each is within 3%. The recorded run (2026-12-25, extracted core, 12.4 CPU minutes for the three corners):

| Corner | Step with the bench settings (mV) | Points | Step with 2 ps ceiling (mV) | Points | Difference |
|---|---|---|---|---|---|
| tt | 13.995 | 64,079 | 13.975 | 530,011 | +0.14% |
| ss_cold | 28.446 | 59,177 | 28.918 | 530,011 | -1.63% |
| ff_hot | 6.982 | 64,081 | 6.791 | 530,011 | +2.81% |

The burst, overload, frame and 125 kb/s benches use `option method=trap xtrtol=5`, and the eye bench, which has no XSPICE device, uses trtol 5 with the same rule. In the whole chain the rule ran without a step failure. Scratch runs before the change gave the burst at tt in 261,850 points and 10.2 CPU minutes, at ss_cold in 242,200 points and 9.8 minutes, both with 0 bit errors, and the overload at ss_cold in 9.8 minutes with 0 errors, now at the true -20 dBm. The eye bench at ss_cold and -30 dBm (`make eye CORNER=ss_cold DBM=-30 RATE=1`, 7.6 CPU minutes) gives a first rise of 0.043 bit, a later rise of 0.041 bit and falls of 0.566 to 0.571 bit, with read phases 5 and 6 inside the eye. With the old settings the same case fell after 0.45 bit. `make frame` was run again on the new preselector and settings (2026-12-25, extracted core, schematic baseband, tt, -40 dBm): the frame for 0xA5 was read without error and WAKE was set (456,360 points, 17.2 CPU minutes), and the frame for 0x21 was read without error with WAKE low (328,540 points, 11.8 CPU minutes), neither waking before its frame. benches/eye_delays.py on the 0xA5 run gives a first rise of 0.087 bit, later rises of 0.088 to 0.090 bit, falls of 0.429 to 0.453 bit and read phases 3 to 7. `make burst125k` uses the same settings but was not run again, so its figures in "Full frame and 125 kb/s burst" come from the old preselector and the old settings.

### Strong signals in the model

With converged decks, the model's bit error rate at 1 Mb/s and ss_cold rose again at strong signals (0 from -46 to -36 dBm, 5.3e-3 at -32 dBm, 4.9e-2 at -20 dBm), so its sensitivity would have been -20 dBm and the locked row would have failed. The chain does not do this. The eye bench at ss_cold and -30 dBm (above) reads every bit, and the overload bench reads 101 at -20 dBm without error at every corner, so the floor was the model's. Four things were missing from it, and each is now taken from a block run at the same corner.

- The detector. The detector deck runs one 0.3 us pulse at each of nine levels from -50 to -20 dBm, each from the idle operating point, so no pulse starts from the tail of the one before. The model takes step and rise pole on straight lines in log against dBm between the measured levels, and refuses any level outside them, so nothing is extrapolated. The square law holds only at the weak end: at ss_cold the step grows from 19 mV at -42 dBm to 876 mV at -20 dBm, because Q1 saturates into its 22 kohm load, and the rise pole falls from 204 to 15 ns. The detector state is held at the largest swing that the transistors showed.
- The amplifier's states. The upper-pole state is held inside the rails, so a clipped pulse moves the high-pass state only as far as the clipped output drives it, and bbout starts its fall from the rail and not from tens of volts.
- Overload recovery. While bbout sits at its upper rail the loop is open, inn follows det_p instead of holding a virtual ground, and Cin no longer loads the detector. det_n - det_p then decays faster than the detector deck shows (142 against 168 ns at ss_cold, 89 against 105 ns at tt, 53 against 62 ns at ff_hot). The amplifier also needs time to come back, because stage1 sits at 0 V until inn returns to inp: bbout leaves the rail 104 ns (ss_cold), 60 ns (tt) or 27 ns (ff_hot) after the amplified detector output has fallen under it. Both come from chain_overload, one 0.25 us pulse at -20 dBm through the whole chain.
- The slicer. The comparator's own delays (39 to 49 ns on the rise, 52 to 118 ns on the fall) come from a 10 ns step of bbout in the comparator deck, and the peak-following veto from a deck of its own. At ss_cold the veto acts 93 mV under pk, pk sits 349 mV under bbout's peak and decays at 0.58 V/us, and the veto lets go below 0.34 V, so at idle it does nothing.

The model's DOUT delays, measured from the first rise as the correlator reads them, now lie within 0.06 bit of the transistors' and slightly early. For the eye bench's pattern 10110 at ss_cold and -30 dBm the model rises 0.051 bit after the carrier and falls 0.551 bit after it, against 0.043 and 0.566 to 0.571 bit in the eye run above. At ss_cold and -30 dBm a lone 1 us pulse gives a fall 0.50 bit after the first rise in the model against 0.53 bit in a scratch chain run, and 101 at -20 dBm falls after 0.67 / 0.42 / 0.24 bit at ss_cold / tt / ff_hot against the chain's 0.71 / 0.46 / 0.24 bit. The rate at ss_cold now stays at 0 from -47 to -20 dBm.

The converged overload run at ss_cold falls 0.737 bit after the last one of 101 at -20 dBm, just past the 0.71 bit that the logic bench used to draw. The logic bench now draws falls up to 0.74 bit (mk/logic.mk) and gives 0 failures. Scratch runs of `make logic` with falls drawn up to 0.78 and 0.82 bit gave 0 failures too.

`make model-convergence` runs the model's carrier decks with their own settings and with a 2 ps step ceiling at tt, ss_cold and ff_hot, and fails beyond 3%: the detector step at -42 and -20 dBm, chain_step's bbout step, and chain_overload's held decay and rail exit. The detector deck uses Gear with trtol 1 (the trapezoidal rule was 3.6% low at -20 dBm at ss_cold), and chain_step and chain_overload use the trapezoidal rule with trtol 5. The recorded run (`make model-convergence`, 2026-12-25, the three corners side by side; differences against the 2 ps runs):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| detector step at -42 dBm | -0.55% | -2.04% | +0.67% |
| detector step at -20 dBm | -0.78% | -1.84% | -0.02% |
| chain_step's bbout step | +0.13% | -1.70% | +2.92% |
| chain_overload's held decay | 0% | 0% | 0% |
| chain_overload's rail exit | -0.59% | **-5.93%** | -0.10% |

The held decay is fitted on a grid of time constants 1.5% apart, so 0% means within that step. The target fails at ss_cold on the rail exit: under the 2 ps ceiling the -20 dBm carrier drives the detector about 6% deeper (942 against 889 mV at the end of the pulse), and the amplifier then takes 134 instead of 104 ns to leave its rail. No setting within the model's budget converged it (doc/attempts/model_overload_convergence.md). With the 2 ps run's 134 ns in place of the model's own figure, a scratch copy of the model gives the same sensitivity at ss_cold and a bit error rate of 0 up to -20 dBm, so the item is listed in signoff/pending and the model keeps its settings. The three fine overload runs took 777 to 785 CPU s each, and the whole target about 17 CPU minutes a corner.

### Sensitivity at every corner and crossing

The crossings of mk/crossings.toml with the model (`signoff sim mk/crossings.toml model --corner C --samples 0 -j 1`, 2026-12-25, extracted core, schematic baseband, noise estimated from .noise). ss_hot_low also runs in CI, in signoff/ss_hot_low.toml.

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs | Limit |
|---|---|---|---|---|---|---|
| Sensitivity at 1 Mb/s (dBm) | -44.56 | -45.28 | -49.00 | -49.72 | -44.31 | at most -42, and -43.5 (project row) |
| Bit error rate at -20 dBm, 1 Mb/s | 0 | 0 | 0 | 0 | 0 | |
| False wakes in 10 s, 1 Mb/s | 3.8e-43 | 3.5e-6 | 9.4e-34 | 3.5e-34 | 1.7e-44 | at most 1 |
| False wakes in 10 s, 125 kb/s | 3.4e-121 | 1.4e-20 | 3.2e-130 | 8.4e-117 | 6.0e-143 | at most 1 |
| Sensitivity at 125 kb/s (dBm) | -42.97 | -33.56 | -32.94 | -48.75 | -35.03 | at most -47 (stretch) |
| Model step error (dB) | 0.17 | 0.70 | 0.56 | 0.36 | 0.57 | at most 1.5 |
| Fall after a lone one at -20 dBm (bit) | 0.527 | 0.254 | 0.319 | 0.361 | 0.459 | |

The circuit benches of `make crossings` on the new preselector (2026-12-25, the same benches as in "Corner crossings" run without the model, CROSSING_JOBS=4, 31.3 CPU minutes; extracted core, schematic baseband):

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| presel.gain_db | 12.84 | 13.47 | 13.48 | 13.48 | 12.85 |
| presel.band_pct (limit 18) | 22.3 | 23.6 | 23.6 | 23.6 | 22.3 |
| presel.carrier_below_peak_db (limit 1) | 0.20 | 0.41 | 0.40 | 0.40 | 0.20 |
| presel.rej_900m_db / rej_1g8_db | 55.1 / 17.9 | 60.1 / 25.6 | 60.1 / 25.6 | 60.1 / 25.6 | 55.1 / 18.0 |
| presel.centre_error_pct (stretch, 4) | 3.17 | 6.21 | 6.21 | 6.20 | 3.16 |
| psrr.psr_1meg_db / psr_5meg_db (limit -20) | -33.0 / **-18.5, missed** | -34.1 / -20.4 | -38.6 / -27.7 | -39.3 / -24.8 | -34.7 / -20.7 |
| stability, phase margin rate 0 / 1 (deg) | 93.7 / 83.1 | 97.0 / 81.6 | 92.1 / 79.6 | 92.5 / 80.4 | 96.9 / 82.0 |
| ripple.toggles, rate_switch.toggles | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| offset.thr_offset_mv, rate 0 (limit 16) | 39.6 | 21.0 | 34.2 | 34.5 | 38.9 |
| startup.settle_us, 10 us / 1 ms / 10 ms ramp | 25 / 530 / 378 | 16 / 430 / 241 | 2.3 / 357 / 249 | 5.3 / 397 / 276 | 91 / 437 / 278 |

Every row is met except the 5 MHz supply rejection at ss_hot_low, which the preselector does not touch (signoff/pending, and its row in signoff/ss_hot_low.toml), and the centre stretch. The baseband rows agree with the earlier crossing runs within the last digit shown, since only rf_core changed.

### CI run and its cost

The clean CI run of commit 4820bf4 (`.ci/run` on a fresh clone with a read-only copy of shared beside it, CI=true and an empty HOME, 2026-12-25 20:16 to 20:43, nothing else running on the 8-core machine) passed: 160 tests, SIGNOFF PASS for signoff/prelume.toml (34 of 34 spec items and both planted faults) and signoff/rf_core.toml, and SIGNOFF OPEN for signoff/ss_hot_low.toml, whose only open item is its 5 MHz supply rejection in signoff/pending. It printed cpu_minutes = 146.0 against the budget of 160, about 75 minutes of wall time on 2 cores.

| Runs (wall time of each run folder, one single-threaded ngspice each) | Minutes a run | Runs | Minutes |
|---|---|---|---|
| burst, 261.8k to 261.9k points at tt, ff_hot and in each sample, 242.2k at ss_cold | 9.9 to 11.0 | 8 | 82.8 |
| overload | 8.1 to 9.0 | 3 | 25.6 |
| model, locked corners and the planted fault's reruns | 2.6 to 2.8 | 6 | about 16 |
| model, psrr and offset at ss_hot_low | | | about 2.6 |
| flow, logic, startup, ripple and the short benches | | | the rest |

A second clean run on commit def7b3a (2026-12-25 21:08 to 21:37, the same circuits, benches and model figures, with documentation changes and the overload table read once) gave the same tables and cpu_minutes = 155.3. The overload runs took 9.8 to 10.5 minutes there against 8.1 to 9.0, and the model runs 2.8 to 3.2 against 2.6 to 2.8, on the same point counts, so this host moves the sum by about 6% between identical runs and the budget is met with 4.7 minutes to spare in the slower one. A third clean run on commit 1c0e56f (the model's detector tables through the same helper as the chain runs, one baseband for two figures, no pk measure in the comparator deck; the model's figures at tt unchanged in a run before it) gave the same tables again and cpu_minutes = 136.2.

Against the run of b1c4855 (146.4 CPU minutes) the trapezoidal rule took about 0.7 minutes off each burst and 2 off each overload run, and the model, now with nine detector levels, the veto, the comparator's delays and the overload run, costs 1.2 to 1.4 minutes more a run.

### Failures met in this work

| Where | What failed | Cause | Fix |
|---|---|---|---|
| model, 1 Mb/s at ss_cold | with converged decks the bit error rate rose above 1e-3 again from -32 dBm up, so the sensitivity was -20 dBm | the detector's square law extended without bound, no limit on the model's internal states, and no veto, overload recovery or comparator delay in the model | each taken from a block run at the corner (Strong signals in the model) |
| model at ff_hot_wcs | exited with "the comparator's delay step reached the veto" | the check compared pk with the veto's floor, and pk passed it by 3 mV at that crossing without the veto acting | the deck measures the veto node itself during the step, and the model fails only if it rose past half the supply |
| convergence deck, tt and ss_cold | the detector step 6.7% and 16% under the 2 ps run on the new band | Gear's numerical damping of the tanks at the carrier's step | trapezoidal rule with xtrtol 5 in every carrier bench |
| layout, rf_core | KLayout DRC failed TM1.a (1.64 um minimum width) five times | the TopMetal1 feeds beside C1 were drawn from C1's side less 4 um, 0.9 um wide once C1 shrank to 4.9 um | feeds 2 um wide about C1's centre |
| rf_core sign-off, presel_tap_swap fault | the planted fault did not apply | its patch carried the tap lines and comments of the old preselector as context | patch written again against the new tap |

## A quieter baseband

The overload repair had left the amplifier's closed loop about 4 MHz wide, so the slicer saw the OTA's noise and the supply ripple up to 10 MHz, and the high-pass corner was 5.5 kHz at ff_hot. We now keep the loop wide for recovery and set each rate's band after it, in front of the slicer, and the amplifier no longer changes with the rate. The figures below come from single runs of the schematic blocks with the extracted rf_core (`signoff sim signoff/prelume.toml BENCH --corner C --samples 0 -j 1`, commit 1ddf706 unless named), and the model's figures from its own block runs at the corner.

### What changed

| Block | Change | Why |
|---|---|---|
| comparator | an RC of rhigh and MIM in front of the main pair: 50 kohm and 1 pF at rate 1, 840 kohm at rate 0, one NMOS switch | the band of each rate without touching the loop; the veto and its peak follower stay on bbout |
| bbamp | Cf 25 to 61 fF and Cin 0.8 to 1.9 pF (same gain), pseudo-resistors 10 to 30 um long, start-up switches of minimum size in the wells of the pseudo-resistors' far ends | the high-pass corner, which is I_leak / (2 pi n Vt Cf) |
| bbamp | second stage 8 to 10 uA | the 61 fF on out cost 0.9 dB of 5 MHz supply rejection at ff_hot |
| bbamp, bias | the amplifier runs at 2 uA at both rates; its Miller switch, reference boost and rate inverter are gone | nothing left to kick at a rate change, nine fewer MOSFETs |
| rf_core | collector capacitors 3.9 to 2.8 pF, redrawn | the detector pole stays near 100 ns with the larger Cin |
| threshold | the leak pair is gone; a 3 nA leak tail now feeds the averager's own pair past the DOUT gate, switched by LEAK_N from the correlator | a frozen thr through runs of ones (V26), and one mirror output on thr instead of two |
| threshold | the averager keeps its 60 nA tail at rate 0 | at 7.5 nA the leakage of the mirror output walked thr down over back-to-back 0xFF frames |
| threshold, correlator | the xor2 and the slow RC copy of RATE are gone; RATE_HOLD comes from the correlator | twelve MOSFETs fewer at every carrier point (V27) |

`make convergence` on the changed rf_core (commit b357dc2) gives +0.13 / -1.64 / +2.81% at tt / ss_cold / ff_hot, as before, and `signoff run signoff/rf_core.toml` passes with both planted faults caught. The baseband went from 103 MOSFETs and one xor2 to 86 MOSFETs. One tt burst (`signoff sim signoff/prelume.toml burst --corner tt --samples 0 -j 1`) took 630.5 CPU s on commit dcc72bc and 504.0 CPU s on 1ddf706, both with 261.8k points, so a point now costs 1.92 ms against 2.41 ms.

### Band, noise and supply rejection

| Figure | tt | ss_cold | ff_hot | ss_hot_low |
|---|---|---|---|---|
| slicer band at 1 Mb/s (MHz) | 2.54 | 1.61 | 4.20 | 2.00 |
| slicer band at 125 kb/s (kHz) | 164 | 104 | 274 | 137 |
| noise at the slicer, 1 Mb/s (mV rms) | 2.80 | 2.67 | 3.02 | 2.91 |
| noise at the slicer, 125 kb/s (mV rms) | 1.24 | 1.00 | 1.50 | 1.38 |
| high-pass corner, both rates (Hz) | 159 | 61 | 593 | |
| psr at 1 MHz / 5 MHz (dB) | -41.0 / -32.9 | -45.7 / -37.6 | -37.1 / -29.2 | -39.7 / -32.8 |

rhigh's temperature coefficient and the resistor and capacitor corners spread the filter's band by 2.6 times between ss_cold and ff_hot. The first cut had 100 kohm at rate 1 (1.31 MHz at tt): the noise at 1 Mb/s fell from 3.7 to 2.5 mV at tt, but at ss_cold the band was 0.83 MHz, and the model's bit error rate rose to 1e-2 between -37 and -29 dBm, because after a strong one the slicer input fell too slowly for the next zero. With 50 kohm the noise is 2.7 to 3.0 mV and the sensitivity at 1 Mb/s is better at every corner (-47.38, -48.09 and -46.03 dBm against -46.91, -29.25 and -45.81 dBm). The supply rejection at 5 MHz at ss_hot_low went from -18.5 to -32.8 dB.

At 125 kb/s the noise is under half that at 1 Mb/s, but not an eighth of its power. Most of it lies between the averager's corner and the filter's, and at 7.5 nA the averager followed bbout only up to about 2 kHz, so the pseudo-resistors' noise between 2 and 20 kHz reached the slicer. With the averager at 60 nA at both rates it follows to about 16 kHz, and the rate-0 noise fell from 1.60 to 1.24 mV at tt.

### Threshold through runs of ones

With the leak off, thr moves only by the leakage on its node while DOUT is high. The threshold deck of the model steps bbout by 30 mV with DOUT high and reads thr 88 us later: -22 mV/ms at tt, -14 mV/ms at ss_cold and -99 mV/ms at ff_hot, most of it the mirror output xmn_lb at 0.7 to 0.9 nA (its current hardly depends on W, L or the drain voltage here, scratch op runs). The leak pair added another 0.85 nA through its own mirror output, which is why it went. At ff_hot eleven ones at 125 kb/s lower thr by about 9 mV. With the averager at 7.5 nA a zero restored a tenth of that, so back-to-back 0xFF frames walked thr down and the model's bit error rate at 125 kb/s and ff_hot stayed near 1.3e-3 from -45 to -41 dBm. At 60 nA a zero restores more than half of it.

### Offset at each rate

A false wake needs a noise rise that starts the correlator and then two of the three preamble ones read high. For the worst address the rate is about f exp(-m^2 / 2 sigma^2) 3 Q(m / sigma)^2, with f the noise's rise rate (at most the slicer band). One in 10 s then needs m / sigma of 3.05 at 1 Mb/s (f about 2.5 MHz) and 2.8 at 125 kb/s (f about 160 kHz). With three offset sigmas toward the noise (the model's figure of comparator and threshold together), the offset must be at least:

| Rate | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 Mb/s: 3 x offset sigma + 3.05 x noise (mV) | 7.2 + 8.5 = 15.8 | 8.6 + 8.1 = 16.7 | 6.4 + 9.2 = 15.6 |
| 125 kb/s: 3 x offset sigma + 2.8 x noise (mV) | 7.2 + 3.5 = 10.7 | 8.6 + 2.8 = 11.4 | 6.4 + 4.2 = 10.6 |
| offset, 1 uA through Roff (mV) | 39.1 | 57.7 | 25.3 |

The project's row at rate 0 keeps its 16 mV, derived earlier with a hand figure of 2.9 mV for the comparator's sigma and 2.2 mV of noise. Both rates keep 1 uA. At ff_hot, where I Roff is smallest, the rate-0 offset used to collapse to 8 mV at half the current; its cause was the leak pair's mirror output and the 7.5 nA tail, and with both gone the rate-0 offset at ff_hot is 25.3 mV, the same as at rate 1. A rate-0 current of 0.75 uA was tried (scratch offset runs with ten samples at each corner): 30.0 mV at tt and 19.2 mV at ff_hot, but 16.5 mV in one ff_hot sample and an operating point at ss_cold that fell back to ngspice's transient solve, so it was not kept. The model gives false wakes of at most 2.2e-15 in 10 s at 1 Mb/s and 8.6e-79 at 125 kb/s.

### Eye at 125 kb/s

`make eye` at RATE = 0 (10110 with 8 us bits) on commit f9cf6d3, the four runs side by side on one thread each (`signoff sim mk/eye.toml eye --corner C --at dbm=L --at rate=0 --samples 0 -j 1`, about 50 to 75 CPU minutes each):

| Corner, level | DOUT rise (bit) | DOUT fall (bit) | Read phases inside the eye |
|---|---|---|---|
| ff_hot, -42 dBm | 0.035 to 0.037 | 0.19 to 0.20 | 2 to 7 |
| ff_hot, -20 dBm | 0.010 to 0.016 | 0.022 to 0.024 | 1 to 7 |
| ss_cold, -20 dBm | 0.018 to 0.032 | 0.061 to 0.067 | 1 to 7 |
| ss_cold, -42 dBm | 0.04 | 0.034, then high again from 0.07 to 0.69 | bench fails (four pulses for two) |

At ss_cold and -20 dBm the extra pulse of the old circuit (0.27 to 0.45 bit into the zero) is gone: the veto holds long enough for the shorted filter to bring the slicer input down with bbout. At -42 dBm it is not. bbout's peak there is only a little above the veto's floor, so pk decays to the floor and the veto lets go 0.3 us after the carrier stops, while the detector (207 ns at ss_cold) still holds bbout above thr. The rate-0 filter then starts again from a slicer input near bbout and falls with its 1.5 us, and DOUT stays high until 15.49 us, 0.69 bit into the zero, later than the 0.50 bit of the old circuit. The read point of that zero, six samples after the frame's first rise, lies at about 16.3 us and still reads it low, with less margin than before. The fall row (fall_125k) drops bbout from its rail, where the veto holds long, so it does not see this case. The fix is to hold the veto, or the shorted filter, until the slicer input has fallen under thr; eye_rate0 stays in signoff/pending.

### Sensitivity

| Rate | tt | ss_cold | ff_hot | ss_hot_low |
|---|---|---|---|---|
| 1 Mb/s (dBm) | -47.38 | -48.09 | -46.03 | -44.84 |
| 125 kb/s (dBm) | -46.56 | -47.44 | -45.94 | -44.38 |

The 125 kb/s stretch of -47 dBm is met at ss_cold only, and the slow rate is not yet the more sensitive one. With the same offset at both rates and a step that is the same at both (the detector settles within a bit either way), the lower noise at 125 kb/s buys only a few millivolts against an offset of 25 to 58 mV. doc/attempts/sensitivity_125k.md and doc/attempts/sensitivity_125k_lead.md have the attempts.

### Maximum input

The overload bench at ss_cold (scratch copies of benches/overload.sp with the level changed, commit 1ddf706) reads 101 and the weak 100 without error at -20 dBm, but loses the lone zero at -15 dBm and at -10 dBm (one error in the strong burst each, DOUT falling 1.38 and 1.76 us after the last one). The stated maximum input stays -20 dBm, and max_input_aim stays pending.

### Operating points

The new circuit moved ngspice's Newton path again. With gminfactor 2.2 the operating points of six decks at ss_cold and tt fell back to the transient solve (the stability bench at rate 0, the model's amplifier deck at rate 0, its chain_idle and the ripple bench among them), and with 2 and 3 others did. Every op deck of the locked corners (39 decks, scratch runs) solved with gminfactor 2.5, and so did the psrr and offset runs of ten samples at tt. In benches without the correlator the leak enable is a behavioural inverse of DOUT in the operating point, which is the correlator's steady state: with the leak held off the DOUT-high state with thr 245 mV under bbout is itself a DC solution, and psrr at tt found it.

### Corner crossings

`make crossings` (commit 32792c3 with CROSSING_JOBS=3, 36.2 CPU minutes) ran the shortest bench of each block and the model at the five crossings. Every circuit row holds: psr at 5 MHz -29.1 dB at worst (ff_hot_low) and -32.8 dB at ss_hot_low, 0 toggles in ripple and rate_switch, phase margins 86.6 to 93.7 degrees and gain margins 29.3 to 34.0 dB at both rates, start-up within 610 us for 1 ms and 10 ms ramps. The model gives:

| Crossing | 1 Mb/s (dBm) | 125 kb/s (dBm) | high-pass (Hz) | false wakes in 10 s, 1 Mb/s |
|---|---|---|---|---|
| ss_hot_low | -44.84 | -44.38 | 46 | 1.8e-80 |
| ff_hot_low | -46.09 | -46.06 | 583 | 9.4e-15 |
| ff_cold_high | -49.38 | -48.94 | 465 | 3.8e-61 |
| ss_cold_bcs | -49.75 | -49.06 | 74 | 1.9e-62 |
| ff_hot_wcs | -44.72 | -44.13 | 488 | 4.4e-85 |

At ss_cold_bcs the model stopped in `make crossings`: the rate-0 operating point of its chain_idle deck came from ngspice's transient fallback with gminfactor 2.5. The row above is a scratch rerun with gminfactor 2.4 on a copy of the same commit, and the same deck solves with 2.2, 2.4, 2.6 and 2.8 but not 2.5 or 3 (scratch runs of the deck alone). On commit 1457e0f, after the peak follower's change below, the model at ss_cold_bcs solves with 2.5 and gives the same figures (`signoff sim mk/crossings.toml model --corner ss_cold_bcs --samples 0 -j 1`). The other crossings were not run again after that change, which acts only after strong pulses.

### Eye at 125 kb/s

`make eye` at RATE = 0 (10110 with 8 us bits, about 24 us of carrier) on commit 991af7c, each run alone on one thread:

| Corner, level | DOUT rise (bit) | DOUT fall (bit) | Read phases inside the eye | CPU |
|---|---|---|---|---|
| ff_hot, -42 dBm | 0.040 to 0.042 | 0.172 to 0.178 | 2 to 7 | about 70 minutes |
| ff_hot, -20 dBm | 0.011 to 0.017 | 0.022 to 0.024 | 1 to 7 | about 70 minutes |
| ss_cold, -42 dBm | 0.057 | 0.034, then high again from 0.071 to 0.50 | not measured (bench fails) | about 70 minutes |
| ss_cold, -20 dBm | 0.026 to 0.040 | 0.067, then high again from 0.27 to 0.45 | not measured (bench fails) | about 75 minutes |

At ss_cold the bench fails at both levels: DOUT makes four pulses for two carrier pulses. At -42 dBm: After each one the veto pulls DOUT low 0.28 us after the carrier (10.28 us), then lets go 0.29 us later when pk has decayed to its floor, while the slicer input, behind the 1.5 us pole of the rate-0 filter at ss_cold, is still far above thr. DOUT is then high again until 13.99 us, 0.5 bit into the zero. At -20 dBm the extra pulse runs from 12.13 to 13.60 us. The correlator's read point for that zero, six samples after the frame's first rise, lies at about 16 us and reads it low in both, and a rise inside a tracked frame does not restart the correlator, so the frame is read; but the extra pulse is a real fault of the eye at that corner. The fix is to let the veto act only at 1 Mb/s, where it is needed (at 125 kb/s the detector's recovery is a small part of a bit), or to hold it until the slicer input has fallen. Neither is built, because each needs the four eye runs again (about five CPU hours), and eye_rate0 stays in signoff/pending with this finding.

The logic bench now draws DOUT delays at 125 kb/s from 0.01 bit for rises and 0.02 bit for falls up to the 1 Mb/s upper bounds (`make logic`: 308 and 100 cases, 0 failures). It does not draw the short notch at ss_cold.

### Failures met in this work

| Where | What failed | Cause | Fix |
|---|---|---|---|
| psrr at tt | thr 245 mV below bbout in the operating point | with the leak held off and DOUT high, thr floats, so that state solves too | leak enable tied to the inverse of DOUT in op-based benches, as the correlator holds it |
| model, 1 Mb/s at ff_hot | bit error rate of 0.15 to 0.2 from -47 to -43 dBm once the streams carried back-to-back 0xFF frames | the 5.5 kHz high-pass drooped bbout over eleven ones | the high-pass under 600 Hz |
| threshold at ff_hot | thr fell 16 mV over eleven ones at 125 kb/s with the leak off | two mirror outputs on thr at 0.85 nA each | the leak pair removed, the leak fed into the averager's pair |
| model, 125 kb/s at ff_hot | bit error rate near 1.3e-3 from -45 to -41 dBm | the 7.5 nA averager restored only a tenth of thr's drop in each zero of back-to-back 0xFF frames | the averager at 60 nA at both rates |
| model, 1 Mb/s at ss_cold | bit error rate up to 1.1e-2 between -37 and -29 dBm | the 0.83 MHz filter at ss_cold slowed the slicer's fall after a strong one | 50 kohm at rate 1 |
| make eye at ss_cold | `make layout` failed with a missing /tmp/via_stack_code_pre.py | two make targets ran the kit's PCell library at once, which shares that file | the run started again once the layout was built |
| offset at rate 0, 0.75 uA | op at ss_cold from the transient fallback, 16.5 mV in one ff_hot sample | Newton's path; the offset's own spread | kept at 1 uA |
| make crossings, model at ss_cold_bcs | chain_idle's rate-0 op from the transient fallback | Newton's path with gminfactor 2.5 | solves with 2.5 on the circuit of commit 991af7c |
| burst at ss_cold, first CI run of the new baseband (commit ee51e1c) | 111010 read as 111110: DOUT came back high from 13.70 to 13.90 us, inside the lone zero | the veto let go when pk decayed to its floor, 0.6 us after the one, while the filtered slicer input was still above thr; without the filter the latch had fallen about 0.1 us sooner | the peak follower decays at 0.25 V/us instead of 0.5 V/us (commit 991af7c); the same burst then reads 111010 with 0 errors (`signoff sim signoff/prelume.toml burst --corner ss_cold --samples 0 -j 1`) |
| planted fault threshold_roff_length, same CI run | not caught: the model at ss_cold gave no value | the patched circuit's rate-0 operating point came from the transient fallback with gminfactor 2.5 | with the peak follower of commit 991af7c every op deck of the locked corners, the fault's model decks, the psrr and offset samples at tt and the model at ss_cold_bcs solve with 2.5 (scratch runs of each deck) |

## The slow rate ahead

At 125 kb/s the slicer's band is sixteen times narrower than at 1 Mb/s, so this rate should be the more sensitive one. Before this work it trailed 1 Mb/s by 0.1 to 0.8 dB, and DOUT pulsed twice after each one at ss_cold. The changes below make thr hold through runs of ones, give each rate an offset near its own need, and let the veto empty the slow filter while it holds DOUT low. The averager's race at the start of a one, the high-pass budget at ff_hot and one case of the eye at ss_cold stay open. The model's figures come from `signoff sim signoff/prelume.toml model --corner C --samples 0 -j 1` (and `signoff/ss_hot_low.toml` for the crossing) on commit f9cf6d3 with the model of commit dadb4f0, with rf_core extracted and the baseband schematic.

### What changed

| Block | Change | Why |
|---|---|---|
| threshold | the averager's mirror output (xmn_lb) has DOUT as its source | with DOUT high its gate sits 0.2 to 0.35 V under both terminals, so it leaks nothing; on VSSA it leaked 0.7 to 0.9 nA at ff_hot (op of the threshold deck at ff_hot, scratch) |
| threshold | the pair is 1.5 to 1 (xmp_b 6 um, xmp_a 4 um), the mirror 20 um2 | thr sits n Vt ln 1.5 (about 13 mV) above I Roff; this part rises with temperature while rhigh falls |
| bias | offset current 0.2 uA at every rate and 0.3 uA more at rate 1, through the second unit's cascode, driven by rate_n | each rate's offset near its need (V32); the sink out of bbout is 0.5 uA, the rate-1 current |
| prelume_analog | one kit inverter (sg13g2_inv_1) makes rate_n from RATE on VDDD | the cascode switch needs the inverted pin |
| comparator | an NMOS across the rate-0 filter's 790 kohm, gated by the veto node | while the veto holds DOUT low after a strong one, the slicer input follows bbout down within 50 ns, so DOUT does not come back inside the next zero |

The chain gained three MOSFETs at every carrier point (the inverter's two and the filter switch). One tt burst (`signoff sim signoff/prelume.toml burst --corner tt --samples 0 -j 1`, timed with /usr/bin/time) took 392.6 CPU s with 261,840 points on commit 8610ea8, before any change, and 421.8 CPU s with 260,020 points on the new circuit (0 bit errors, step 426.0 against 425.4 mV). A point cost 1.50 ms and 1.62 ms; the second run shared the machine with four eye runs and a CI run, and the three devices account for about 2% of the 8%.

### Offset at each rate

A false wake needs a noise rise that starts the correlator and then two of the three preamble ones read high, so the offset must cover three offset sigmas toward the noise, the comparator's lower trip point, and the noise margin for one wake in 10 s (3.05 noise sigmas at 1 Mb/s and 2.8 at 125 kb/s, derived in "A quieter baseband"). With the model's figures at each corner:

| Figure (mV) | tt | ss_cold | ff_hot | ss_hot_low |
|---|---|---|---|---|
| 125 kb/s: 3 offset sigmas + lower trip + 2.8 noise sigmas | 5.95 + 4.2 + 3.5 = 13.6 | 6.3 + 4.6 + 2.8 = 13.7 | 5.7 + 3.4 + 4.2 = 13.3 | 5.8 + 4.5 + 3.9 = 14.2 |
| offset at 125 kb/s | 20.5 | 23.3 | 18.1 | 23.0 |
| 1 Mb/s: 3 offset sigmas + lower trip + 3.05 noise sigmas | 6.2 + 4.2 + 8.6 = 19.0 | 6.8 + 4.6 + 8.2 = 19.6 | 5.8 + 3.4 + 9.2 = 18.5 | 6.1 + 4.5 + 8.9 = 19.5 |
| offset at 1 Mb/s | 33.2 | 41.4 | 26.8 | 36.5 |

At 125 kb/s the offset now spreads 1.29 times over the corners and the crossing instead of 2.3 times. The project's 16 mV row at rate 0, which predates this derivation, binds at ff_hot, so 125 kb/s keeps 5 to 10 mV more than its need. 1 Mb/s keeps its margin over its need at every corner; it no longer needs 1 uA, and its sensitivity moves by less than the 1.5 dB that the project row holds in reserve.

### Threshold through runs of ones

The threshold deck steps bbout by 30 mV with DOUT high and the leak off and reads thr 88 us later. thr now moves by -0.15, -0.07, +11.1 and +3.5 mV/ms at tt, ss_cold, ff_hot and ss_hot_low (it was -22, -14, -99 and -27). Over eleven ones at 125 kb/s that is at most 1 mV, 5% of the offset, against the quarter that the row thr_drift_125k allows. What is left at ff_hot is the off-state leakage of the DOUT gate (xmp_g, now 0.15 um x 2 um) and of the leak switch into the pair, which flows into thr through xmp_b. With the mirror off, the leak can only raise thr, which is the only way it is needed (a DOUT stuck high); the model now takes it as a slope from the same deck.

The old drift had a use nobody had planned for. At ff_hot the high-pass is 594 Hz, and over a run of ones bbout droops while thr is frozen; -99 mV/ms lowered thr by about as much. With the drift gone the droop shows: swapping the new drift alone into the model's old ff_hot parameters moves the 1 Mb/s sensitivity from -46.03 to -45.06 dBm. The high-pass budget of 400 Hz is not met at ff_hot (highpass_125k_droop in signoff/pending).

### Rise and fall at 125 kb/s

Two block runs of bias, threshold and comparator at rate 0, with bbout from an ideal source, now feed the model and its rows. The fall deck drops bbout from its upper rail after a one, at the nominal offset and with thr three sigmas toward the noise. DOUT falls once, 0.044, 0.067, 0.028 and 0.049 bit after the carrier stops at tt, ss_cold, ff_hot and ss_hot_low (the model's own read of the same fall: 0.037, 0.060, 0.021 and 0.048 bit), where the old circuit at ss_cold made a second pulse that ended 0.45 to 0.5 bit into the zero.

The rise deck steps bbout by 1.5 times the rate-0 offset and the upper trip point. DOUT rises 0.21, 0.11 and 0.24 bit later at tt, ff_hot and ss_hot_low (model 0.23, 0.11 and 0.25 bit), but at ss_cold it does not rise within two bits, and the model agrees. This is the averager race of V29. The 104 kHz filter at ss_cold passes the step in about 1.5 us, while thr follows it with 9 us, and with an offset of 23 mV instead of 58 mV the part of the step left over is no longer enough. The averager at a third of its current at rate 0 (one more switch) raised DOUT at every corner (0.17, 0.28, 0.10 and 0.20 bit), but with the offset current raised to keep 16 mV at ff_hot it cost 0.6 dB of 125 kb/s sensitivity there, so it is not in the circuit; rise_125k stays in signoff/pending with doc/attempts/rise_125k.md.

### Eye at 125 kb/s

`make eye` at RATE = 0 (10110 with 8 us bits) on commit f9cf6d3, the four runs side by side on one thread each (`signoff sim mk/eye.toml eye --corner C --at dbm=L --at rate=0 --samples 0 -j 1`, about 50 to 75 CPU minutes each):

| Corner, level | DOUT rise (bit) | DOUT fall (bit) | Read phases inside the eye |
|---|---|---|---|
| ff_hot, -42 dBm | 0.035 to 0.037 | 0.19 to 0.20 | 2 to 7 |
| ff_hot, -20 dBm | 0.010 to 0.016 | 0.022 to 0.024 | 1 to 7 |
| ss_cold, -20 dBm | 0.018 to 0.032 | 0.061 to 0.067 | 1 to 7 |
| ss_cold, -42 dBm | 0.04 | 0.034, then high again from 0.07 to 0.69 | bench fails (four pulses for two) |

At ss_cold and -20 dBm the extra pulse of the old circuit (0.27 to 0.45 bit into the zero) is gone: the veto holds long enough for the shorted filter to bring the slicer input down with bbout. At -42 dBm it is not. bbout's peak there is only a little above the veto's floor, so pk decays to the floor and the veto lets go 0.3 us after the carrier stops, while the detector (207 ns at ss_cold) still holds bbout above thr. The rate-0 filter then starts again from a slicer input near bbout and falls with its 1.5 us, and DOUT stays high until 15.49 us, 0.69 bit into the zero, later than the 0.50 bit of the old circuit. The read point of that zero, six samples after the frame's first rise, lies at about 16.3 us and still reads it low, with less margin than before. The fall row (fall_125k) drops bbout from its rail, where the veto holds long, so it does not see this case. The fix is to hold the veto, or the shorted filter, until the slicer input has fallen under thr; eye_rate0 stays in signoff/pending.

### Sensitivity

| Rate | tt | ss_cold | ff_hot | ss_hot_low |
|---|---|---|---|---|
| 1 Mb/s (dBm) | -47.94 | -49.56 | -44.97 | -45.38 |
| 125 kb/s (dBm) | -48.56 | under -50 | -46.19 | -46.22 |
| 125 kb/s ahead of 1 Mb/s (dB) | 0.62 | at least 0.44 | 1.22 | 0.84 |

At ss_cold the bit error rate at 125 kb/s is under 1e-3 at -50 dBm already, the weakest level that the model's detector runs measure, so -50 dBm stands as a bound. The -47 dBm stretch is met at tt and ss_cold and missed at ff_hot (by the droop above) and at ss_hot_low (by the offset of 23 mV there). The lead is well short of 1.5 dB. The 16 mV floor at rate 0 sits close to the need at 1 Mb/s, so with both offsets near their needs only the noise terms differ, which is worth about 0.7 dB.

### Operating points

The new circuit moved ngspice's operating points again, and this time no single gminfactor solved every deck. Scratch op runs of the model's decks and of offset, psrr and stability at ss_cold, at gminfactor 2.2, 2.6, 3.2 and 3.6, fell back to the transient solve in 12 of 36 solves on the new circuit and in 5 of 32 on the old one. The failures move with any change of the netlist, so they are the path of dynamic gmin stepping and not one node: in the failing runs the direct Newton iteration first went to NaN at iref, and gmin stepping then stopped near 6e-13 S. Options that did not help across the decks: gmin 1e-14 and 1e-13, gshunt 1e-14 and 1e-13, vntol 1e-5 and 1e-4, noopiter, gminsteps and srcsteps 50, itl1 400 and 1000, a 1 Gohm test resistor on the veto comparator's loads, and nodesets for DOUT and iref.

Two measures now keep every figure on a DC solve:

- The model runs a deck again with another gmin-stepping factor (3, 2, 4, 2.2, 2.8, 3.5, 5) when an operating point falls back, and says so on its error stream. The final gmin stays 1e-15, so the solution is the same one.
- Each bench deck was run as an op-only copy at every corner and mismatch sample that the sign-off gives it (10 at tt for psrr, ripple and offset, 5 for burst, ss_hot_low for psrr and offset, and the eye at ss_cold and ff_hot) with factors from 1.8 to 6. Each carries a factor that solved all of its runs. After the start-up change (commit 89eca41) the search was run again on the decks that signoff wrote in that commit's CI run, with factors from 2.0 to 7.0: burst now carries `.option gminfactor=2.2`, offset 2.3, ripple 3.1 and stability 3.0, overload and eye keep 3.5 and rate_switch 2.2, and power, psrr and the rest keep the configuration's 2.5 (the eye's decks were not run again). Ten of the 85 runs of that CI run had fallen back (burst samples 3 and 5, power at tt, psrr at ss_cold and samples 5, 7 and 9, ripple samples 6 and 10, stability at tt, rate 1); that run was stopped once they were known, while offset at ss_cold and sample 3 were still in their operating points, so offset's own fallbacks showed only in the next CI run (commit ca8ae6c), whose decks the offset search then used. ripple found no factor that solves all thirteen of its runs between 2.0 and 3.0 or between 3.2 and 3.8, nor offset between 2.4 and 3.6. In that second run every deck of the other benches solved with its own factor (op-only copies of all of them). The op-only copies were first written by hand and missed one case: the first clean CI run of the new circuit (commit 2ea3ca1) fell back in the stability deck at ss_cold, rate 0, because signoff writes the header and cells inline and in another order, which moves Newton's path. The stability factor was then found on the very decks that signoff wrote in that run.

### Corner crossings

`make crossings` (commit c510abd, CROSSING_JOBS=4, 34.4 CPU minutes, beside the eye runs below) ran the shortest bench of each block and the model at the five crossings. The model gives:

| Crossing | 1 Mb/s (dBm) | 125 kb/s (dBm) | rise / fall at 125 kb/s (bit) | high-pass (Hz) | false wakes in 10 s, 1 Mb/s / 125 kb/s |
|---|---|---|---|---|---|
| ss_hot_low | -45.38 | -46.22 | 0.24 / 0.049 | 46 | 5.1e-58 / 2.5e-78 |
| ff_hot_low | -45.00 | -46.19 | 0.11 / 0.027 | 584 | 1.6e-20 / 4.3e-26 |
| ff_cold_high | -49.97 | under -50 | 0.19 / 0.039 | 466 | 4.0e-39 / 2.9e-57 |
| ss_cold_bcs | under -50 | under -50 | 0.18 / 0.043 | 74 | 1.2e-39 / 2.0e-60 |
| ff_hot_wcs | -44.94 | -46.06 | 0.24 / 0.044 | 489 | 1.6e-58 / 1.2e-75 |

1 Mb/s stays 1.4 dB or more inside the specification's -42 dBm at every crossing, and inside the project's -43.5 dBm row. The drift of thr over eleven ones is at most 4.4% of the offset. The high-pass budget of 400 Hz is missed at the three ff crossings as at ff_hot. Of the circuit benches, psr at 5 MHz is -29.3 dB at worst (ff_hot_low), stability keeps 86 degrees and 29 dB at both rates, start-up settles within 610 us for 1 ms and 10 ms ramps, and the offset at rate 0 is 17.6 to 23.0 mV. Three runs gave no figure because their operating points fell back to the transient solve: rate_switch at ff_cold_high, and ripple and offset at ss_cold_bcs. The per-deck factors were found at the locked corners and ss_hot_low only.

### Room in CI

The bench settings were changed one bench at a time, each against its figures at tt, ss_cold and ff_hot (`signoff sim signoff/prelume.toml BENCH --corner C --samples 0 -j 1`):

| Bench | Change | Points at tt | CPU s at tt | Figures |
|---|---|---|---|---|
| ripple | trtol 20 | 21,555 / 12,610 | 28.8 / 16.4 | 0 toggles, margins within 0.004 mV at three corners and 0.007 mV over ten samples |
| rate_switch | xtrtol 7, 20 ns print step | 27,678 / 15,357 | 30.4 / 21.7 | 0 toggles, margins within 0.6% |
| startup | trapezoidal rule | 32,363 / 23,128 | 46.8 / 38.4 | pulse sliced, settling within 0.2% at tt and ss_cold; at ff_hot the figure is the first step after the ramp (0.016 / 0.020 us) |
| burst | 20 ns print step with no carrier | 261,836 / 260,048 | | 0 errors and the same step at three corners; the carrier's points are the same to 0.03% |
| overload | the same | 217,044 / 213,869 | | 0 errors, stretches within 0.3%, the carrier's points within 0.08% |

Together they take about 3.8 CPU minutes out of a CI run (13 ripple, 3 rate_switch, 3 startup, 8 burst and 3 overload runs). Tried and not kept: trtol 14 for startup (DOUT glitched after the pulse), the trapezoidal rule for ripple (more points), and a shorter startup pulse, which would change the stimulus. `make convergence` was not run again: the carrier steps of burst and overload did not change.

### Checks added

- The planted fault that draws Roff 8 um long instead of 12 um is no longer caught: with about 13 mV of the offset from the averager pair's ratio, the model still gives 3.8e-9 false wakes in 10 s at ff_hot at 1 Mb/s (scratch model run with the patch). It stays in signoff/prelume.toml and is listed in signoff/pending. A second planted fault draws the pair 1:1, the slip that now matters most for the offset; the model then gives 3.9e4 false wakes at 1 Mb/s and 2.6e6 at 125 kb/s at ff_hot, and its row fails as it must.

- rate_switch fails when the rate-change hold never rises. A run without the correlator's simulation file still passed with 0 toggles before, because ngspice only warns about the missing file.
- power runs at either rate, and a reported row gives the analog power at 125 kb/s.

### Failures met in this work

| Where | What failed | Cause | Fix |
|---|---|---|---|
| model, 125 kb/s at ff_hot, variants with a slower averager | bit error rate above 1e-3 up to -20 dBm | thr lagged bbout as the 594 Hz high-pass recovered after strong runs of ones, and the old drift walked thr down over back-to-back 0xFF frames | drift fixed; averager kept at 60 nA |
| model, rate-0 offset with a 20 nA averager tail | 15.4 mV at ff_hot, under the 16 mV row | the pair's offset shrinks in deeper weak inversion | tail kept at 60 nA |
| op decks at ss_cold | transient fallback in a third of the solves | the path of dynamic gmin stepping (see Operating points) | model retries, per-deck factors |
| rise deck on the old circuit | ngspice error: DOUT never crossed, so the measure failed | the race at the lower offset | the deck writes its waveform and the model reads the first rise, two bits if none |
| fall deck on the old circuit at ff_hot | DOUT high to the end | with the leak off in the operating point, DOUT high with thr far under bbout also solves | the leak is on in the operating point and off from 1 us, as in the eye bench |
| model at ss_cold | no sensitivity: under 1e-3 already at -50 dBm | 125 kb/s is more sensitive there than the detector runs reach | the weakest measured level is given as a bound |
| first clean CI run, commit 2ea3ca1 | stability at ss_cold, rate 0, from the transient fallback; the planted Roff fault's patch did not apply | the op search's own decks differed in order from signoff's; the threshold cell's Roff line had changed | stability's own factor from signoff's decks; both fault patches written against the new cell |
