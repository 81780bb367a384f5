Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against
the specification, and fixed where a finding held. A second review of the revised plan added
cases S1 to S5, and a review of the first cut, run on a clean clone and given cases of its own
(a strong burst before a weak one, a convergence run, an independent check of the correlator
with drawn delays), added V1 to V13, and the work on CI's cost added V14. The system model's runs added V15 to
V18. A review of the finished specification, rerun on a clean clone and given runs at points of
the range that the locked corners leave out, added V19 to V23, and a review of the third
revision of the plan added V24 to V28, and a review of its fourth revision V29 to V32, and a start-up run with mismatch samples V33, and a check of the datasheet V34. Each row gives the failing case, how serious it is, what was done about it, and
the run that covers it now or the later run that will. Runs named ``signoff sim BENCH`` are
``signoff sim signoff/prelume.toml BENCH --corner CORNER``; their figures are in
``doc/design_notes.md`` with the netlist they came from.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - A 2.5 nH resonator makes its top a 300 ohm node, and a capacitive tap can only step
       down from there, so Q1 never sees a 1 kohm level (3.4 dB at centre).
     - serious
     - Both resonators at 1 kohm (about 8 nH, 0.5 pF), Q1's base on the top of resonator 2,
       no output tap.
     - ``signoff sim presel`` at tt, ss_cold and ff_hot (schematic); extracted once rf_core
       is drawn
   * - R2
     - 20 kohm base resistors, amplified by gm RL, carried about 90% of the detector noise.
     - serious
     - L2 returns to vb, which also biases Q2, so the bias noise is common to both outputs.
       No base resistors.
     - ``det_noise_nv`` from the .noise run of ``signoff sim presel``; sensitivity row of
       the model at every corner, whose noise comes from .noise of the whole chain
   * - R3
     - A fixed offset against rhigh loads that move 0.65 to 1.45 of nominal gave 3 to 9 false
       wakes in 10 s at ss_cold.
     - serious
     - Offset made as I Roff with Roff the same rhigh strip as RL.
     - ``thr_offset_mv`` printed by ``signoff sim psrr`` at each corner; false_wake row of
       the model at every corner (ss_cold 8.6e-110 in 10 s)
   * - R4
     - A sourced and a sunk 0.1 uA copy, differenced through the megohm averager, moved the
       threshold by 10 to 30 mV sigma.
     - serious
     - One sourced copy into Roff, returned into bbout by the OTA. The averager is a
       transconductor whose output is thr, so it carries no DC.
     - ``thr_offset_mv`` over the 10 mismatch samples of the psrr rows;
       ripple_toggles_mismatch
   * - R5
     - At ss_cold -40 dBm gives 0.8 V at bbout against 0.55 V of swing, and a linear model
       misses the step by about 3 dB.
     - serious
     - Ic RL of 0.35 V at tt, bbout idles near 0.25 V, and the model clips at limits from a
       DC sweep.
     - model_step row at every corner (0.15 to 0.53 dB); the model clips at rails from a
       ramp of the amplifier's input
   * - R6
     - A plain 100 us average settles at half the step under random data (bit error rate
       near 0.35 at -42 dBm).
     - serious
     - The averager integrates only while DOUT is low, with an always-on leak ten times
       slower.
     - ``signoff sim burst`` at tt through the gated averager; sensitivity row of the model
       on 256 streams of 200 random bits
   * - R7
     - With preamble 1010 a sliding correlator matched {1010, 0x00} eight bits into a frame
       for 0x0A, so most nodes woke on other nodes' frames.
     - serious
     - Preamble 1110 and a guard of eight idle bits. The correlator now also takes its phase
       from the first rise after idle (S1) and frame slots (S2).
     - ``make logic``: frames for 0x0A and 0xAA sent to nodes 0x00 and 0xA0, and their own
       frames
   * - R8
     - Switching load capacitance at RATE = 0 pulls the OTA's output pole under the
       crossover (20 to 41 degrees of margin).
     - serious
     - RATE divides every OTA current by 8 and doubles the Miller capacitor.
     - ``signoff sim stability --at rate=0,1`` at every corner
   * - R9
     - At RATE = 0 a 100 us averager spans a frame and the offset keeps its 1 Mb/s value, so
       the -47 dBm step sits under it.
     - moderate
     - RATE lowers the averager's transconductance by 8 and halves the offset current.
     - sensitivity_125k (stretch), not met: the offset stays 1 uA at rate 0 (V11, V12), and
       the stretch is listed in ``signoff/pending`` with its attempts
   * - R10
     - The comparator offset was budgeted from one device's AVT and left out the loads.
     - moderate
     - Pair and loads both counted, sized for 3 mV.
     - sampled ripple and burst rows; the model's offset sigma from the kit's coefficients
       at the operating points (1.5 to 1.8 mV for the comparator)
   * - R11
     - The CI table counted runs per row, not per corner, sample and planted fault.
     - moderate
     - Runs recounted from the locked rows, and one tt burst run timed.
     - CPU time and run count in ``doc/design_notes.md``
   * - S1
     - DOUT rises about 0.12 us after the carrier and falls about 0.35 us after it stops, so
       one of the eight sample phases reads the current bit OR the previous one. With every
       phase tried, 0x54 reads as 0x7E with one preamble error and wakes node 0x7E.
     - serious
     - The correlator takes its phase from the first DOUT rise after idle and samples each
       bit six samples (0.75 us) after that edge. The chain at tt showed DOUT falling up to
       0.86 us after the carrier with 44 kohm loads, so the loads were halved as well.
     - ``make logic``: 0x54 with stretched pulses sent to 0x7E and to 0x54
   * - S2
     - The idle guard drops a valid frame that follows other traffic, such as the clean
       second copy of a repeated frame.
     - serious
     - 12-bit frame slots are counted from the first frame after idle, and a frame is also
       accepted in the slot directly after another. The chain of slots ends at a slot whose
       first four bits are two or more errors from 1110, so a repeat after a copy with two
       preamble errors is still lost; a transmitter that repeats frames must leave eight
       idle bits after such a copy.
     - ``make logic``: back-to-back and repeated frames
   * - S3
     - At ss_cold well above sensitivity bbout clips, and DOUT falls over a bit late, so a
       lone zero between ones is lost and a strong frame never wakes the node.
     - serious
     - The amplifier inputs keep their charge under overload, a peak-following veto ends
       DOUT once bbout falls from its peak, and the maximum input level is stated as
       -20 dBm (V1, V2).
     - ``overload`` row at every corner
   * - S4
     - The start-up row could pass with the amplifier pinned: the supply ramp couples about
       0.8 V onto the OTA inputs through Cin, and the pseudo-resistors need milliseconds to
       recover, while DOUT stays low.
     - serious
     - A power-on pulse from the bias block closes switches across both pseudo-resistors.
       The startup bench also requires bbout and both OTA inputs to stop moving, and slices a
       -40 dBm pulse afterwards.
     - ``signoff sim startup`` at every corner (``settle_us``, ``pulse_sliced``)
   * - S5
     - A reset that clears the sample register to zero makes eight received idle bits, so a
       node released during another node's frame can wake on it.
     - serious
     - After reset the guard must be received again: the correlator needs eight bit periods
       of DOUT low before it accepts a frame.
     - ``make logic``: reset released in the last preamble bit of a frame for 0xE5 at node
       0x50
   * - V1
     - A -20 dBm burst then a -40 dBm burst 5 us later (tt, ss_cold): Q1 saturates, Cin drives
       inn below VSSA where the start-up switch's n+ drain clamps it, bbout stays pinned at
       VSSA for about 14 us, thr drifts 90 mV down and the weak burst is lost.
     - serious
     - PMOS start-up switches in a well on VDDA, so nothing on inn or inp can forward-bias;
       faster detector pole and amplifier (Cin 0.8 pF, Miller 40 fF); peak-following veto in
       the comparator. Maximum input level -20 dBm. After the burst thr follows bbout's slow
       return, and thr - bbout stays at or above its idle value (ff_hot: 24.7 mV before,
       28.3 mV 10 us after), so the averager is not frozen. -10 dBm loses the lone zero at
       ss_cold.
     - ``overload`` row at every corner: 101 at -20 dBm, then a lone one at -40 dBm 10 us
       later; the bench prints margin_before_mv and margin_after_mv
   * - V2
     - DOUT falls up to 0.85 bit after the carrier while rises spread over 0.1 to 0.3 bit,
       so a read 0.75 bit after the first rise landed in the next bit in 552 of 9816 frames.
     - serious
     - The stretch is bounded by the veto and the faster baseband. Measured delays at 1 Mb/s
       from -42 dBm to -20 dBm are rises of 0.03 to 0.15 bit and falls of 0.23 to 0.71 bit,
       which leave one read point at every corner, six samples after the first rise, which
       the correlator keeps. The logic bench draws both delays afresh for every pulse.
     - ``make logic`` (drawn-delay cases at both rates); ``overload`` and ``burst`` rows;
       ``make eye``. Rate 0 delays are measured only at tt and -40 dBm (``make burst125k``;
       pending ``eye_rate0``)
   * - V3
     - CI took 176 CPU minutes, 152 of them in eight burst runs of 708k points, about
       90 minutes on two cores before any new row.
     - serious
     - ``option xtrtol=10`` in the burst and overload decks more than halves the carrier's points;
       shorter startup pulse, ripple step ceiling and idle step ceiling; ten devices fewer
       at every carrier point. .ci/run prints its CPU minutes against a budget of 160.
     - ``cpu_minutes`` printed by .ci/run; ``make convergence``
   * - V4
     - psrr and ripple drove VDDA alone, while the specification's VDD also feeds VDDD.
     - minor
     - Both benches drive VDDA and VDDD together.
     - psrr and ripple rows
   * - V5
     - The datasheet gave 44 kohm detector loads; the design has 22 kohm.
     - minor
     - Corrected in the datasheet.
     - datasheet
   * - V6
     - The passband centre moves about 5% at the cap corners, since every tank capacitor is a
       MIM.
     - stretch
     - Not met. Half of C1 and C2 as inverted MOS gates meets it on a drawn and extracted
       variant (2.84% at worst), which stays out: its extracted fingers add 15 to 20 CPU
       minutes to CI, and the models leave out the gates' channel resistance.
     - presel_centre (stretch), listed in ``signoff/pending``
   * - V7
     - An overload row with the weak frame 5 bit periods after the strong one tests nothing,
       because the correlator drops a frame that is neither back to back nor after 8.5 bit
       periods of silence.
     - serious
     - The weak burst starts 10 us after the strong one ends, and the strong one 10 us after
       reset.
     - ``overload`` row
   * - V8
     - Budgeting by time points alone, with full frames in the overload row, put CI near 190
       CPU minutes before the model, flow and layout.
     - serious
     - Budget by points times cost per point; the overload bench carries 4 us of carrier
       (101 and 101); full frames stay a make target.
     - ``cpu_minutes`` printed by .ci/run
   * - V9
     - A peak-following threshold that decays over frames keeps a weak frame under it for
       tens of microseconds at ff_hot, and a symmetric limiter across Cf returns its charge in
       over a millisecond.
     - serious
     - Neither is used. The veto holds bbout's peak less one Vgs on 0.5 pF, which decays at
       about 0.5 V/us and acts on the slicer only, never on the threshold.
     - ``overload`` row at every corner
   * - V10
     - The power-on pulse ends about 30 us after vcn rises, long before a 1 ms supply ramp
       ends, so the rest of the ramp couples onto the OTA inputs with the switches open.
     - moderate
     - No change: with 1 ms and 10 ms ramps the inputs sit up to 0.2 V above their usual
       level but equal, the slicer settles within 530 us, and a -40 dBm pulse is sliced at
       every crossing. The crossings found one miss of their own, supply rejection at 5 MHz
       at ss_hot_low (-18.5 dB), listed as ``crossing_psr_5meg`` and now a row of
       ``signoff/ss_hot_low.toml`` that stands in ``signoff/pending``.
     - ``make crossings`` (startup with 1 ms and 10 ms ramps)
   * - V11
     - RATE from 0 to 1 without RF kicks bbout 200 to 310 mV above thr and makes one false
       DOUT pulse of about 0.8 us at every corner.
     - moderate
     - Miller plate parked at ref, offset current 1 uA at both rates with a 1 uA return from
       bbout, and a hold of a few microseconds after each rate change that holds DOUT low and
       restarts thr from the new bbout.
     - ``rate_switch`` row at every corner
   * - V12
     - At RATE = 0 thr sat 18 mV above bbout at tt and 7.8 mV at ff_hot, which a 3-sigma
       slicer offset overturns.
     - serious
     - The offset current stays 1 uA at rate 0. The limit, 16 mV, is three comparator
       offset sigmas plus three noise sigmas at rate 0, derived in ``doc/design_notes.md``.
     - ``thr_offset_rate0`` rows at every corner and over 10 mismatch samples;
       false_wake_125k row of the model at every corner
   * - V13
     - A frame whose preamble bit 0 or bit 2 is received as 0 also wakes the node whose address
       is the frame's shifted by one bit (node 01's frame with bit 0 lost wakes node 02, node
       ff's with bit 2 lost wakes node 7f), with one error in its own reading.
     - minor
     - A property of accepting one error, not a fault. The datasheet states it with the rule
       for choosing addresses on one network: at least three bits apart, and none another
       shifted by one bit.
     - datasheet; logic bench cases marked as either verdict
   * - V14
     - An operating point that gmin and source stepping cannot reach is taken from ngspice's
       transient fallback without an error: the offset bench printed 190.5 mV at ss_cold
       (57.0 mV from a DC solve), and after the device cuts sample 2 of psrr and ripple
       fell back as well (29.2 mV against 39.6 mV).
     - serious
     - gminfactor 2 in signoff/prelume.toml, with which every offset and psrr run reaches
       its DC point; every deck's post fails the run on the fallback.
     - ``benches/op_check.py`` after every deck bench in CI; its tests
   * - V15
     - The amplifier's high-pass corner at ff_hot is 5.5 kHz at rate 1 and 4.3 kHz at rate 0,
       against the specification's 1 kHz: the PMOS start-up switches leak across the
       pseudo-resistors, and the input pair's gate leakage biases the single pseudo-resistor
       to a low resistance.
     - moderate
     - Not changed. Smaller switches give 2.65 kHz and 0.3 dB more sensitivity at ff_hot;
       without switches the corner is 2.2 kHz. It decides the 125 kb/s stretch at ff_hot.
     - amp_highpass_hz printed by the model at every corner; ``highpass_ff_hot`` in
       ``signoff/pending``
   * - V16
     - The chain's transient settings were shown converged at tt only. At ss_cold the burst's
       settings give a detector step 45% below a 2 ps run (11.3 against 20.7 mV), and ngspice's
       default trtol 37% below, so every chain transient there is driven about 2.6 dB softer
       than its label; ff_hot is +2.9%.
     - serious
     - At the time no change fitted the CI budget (a 5 ps ceiling was within 4% at 2.9 times
       the points). Mended later with the flat-top preselector and the trapezoidal rule (V20).
     - ``make convergence`` at tt, ss_cold and ff_hot (V20)
   * - V17
     - Small device cuts for CPU time left operating points to the transient fallback: one
       two-unit offset copy (model amplifier deck at ss_cold, rate 0), bbamp's rate inverter
       shared with the threshold (offset bench, tt sample 5), a pass-gate hold gate
       (rate_switch at ss_cold).
     - moderate
     - All three reverted; the circuit stays as it was verified. Every deck's post and the
       model fail a run that falls back.
     - ``benches/op_check.py`` after every deck; the model's own check of its ngspice notes
   * - V18
     - Long random data at 125 kb/s: the always-on leak (154 us at tt, 19 bits) lifts thr
       through a run of ones while the high-pass lowers bbout, and at ff_hot the -47 dBm step
       (about 23 mV) is under the rate-0 offset plus three sigmas.
     - stretch
     - Not met (-44.5 dBm at tt, -44.9 at ss_cold, worse than -33 at ff_hot). A quarter-speed
       leak, a quarter of the high-pass and three quarters of the offset together reach
       -47.2 dBm at tt in the model, but not ff_hot.
     - sensitivity_125k (stretch); ``doc/attempts/sensitivity_125k.md``
   * - V19
     - The preselector's band was 13.4% (2.276 to 2.603 GHz at tt), not the specification's
       18%. At ss_cold the carrier sat 2% under the upper -3 dB edge, at ff_hot 1.6% over the
       lower one, and at ff_hot the gain at 2.44 GHz was 2.4 dB under the peak (10.96 against
       13.36 dB), 4.8 dB of detector step at the corner that binds sensitivity.
     - serious
     - Widened from the source side (V24) to 22.3 to 23.6%, so that the carrier stays on the
       flat top at both capacitor corners: 0.00 / 0.21 / 0.41 dB under the peak at tt /
       ss_cold / ff_hot, gain 13.4 / 12.8 / 13.5 dB (extracted core). Rejection at 1.8 GHz
       falls to 17.9 dB at ss_cold (limit 15). The centre stretch stays missed (6.2% at
       ff_hot).
     - project rows presel_band and presel_carrier_flat at every corner; the presel rows in
       ``make crossings``
   * - V20
     - The carrier transients were not converged where the capacitors sit at wcs: the
       detector step of the convergence deck was 44 to 45% under a 2 ps run (ss_cold, ss at
       27 C, tt with wcs capacitors), so every carrier run at ss_cold, the model's included,
       saw about 2.6 dB too little signal.
     - serious
     - The flat top halves the loss but leaves -16% at ss_cold, and Gear also loses 6.7% at
       tt on the new band. Gear's numerical damping lowers the tanks' Q at the step that the
       truncation test allows (9.08 against 10.03 mV rms across L2 at ss_cold). The carrier
       benches now use the trapezoidal rule with xtrtol 5: +0.14 / -1.63 / +2.81% at tt /
       ss_cold / ff_hot, with fewer points than the old settings. The model's decks are
       checked the same way.
     - ``make convergence`` at tt, ss_cold and ff_hot; ``make model-convergence``;
       ``doc/attempts/convergence_ss_cold.md``
   * - V21
     - The model as CI ran it gave -41.04 and -40.73 dBm at the crossings ss_hot_low and
       ff_hot_wcs, and 0.57 dB of margin at ff_hot, less than its own step error there. With
       converged decks its bit error rate at ss_cold rose again at strong signals, so the
       locked row would fail once the signal was right, while the chain's eye at ss_cold and
       -30 dBm stayed open. The model extended the square law without bound past -39 dBm and
       clipped only bbout, not its internal states, and it had no peak-following veto.
     - serious
     - The detector is characterised at nine levels from -50 to -20 dBm, with no level
       outside them; the model's states are held to the transistors' limits; the veto is
       characterised at the corner; the bit error rate is computed on a 1 dB grid up to
       -20 dBm and the sensitivity is the lowest level from which it stays under 1e-3. The
       crossing ss_hot_low is a configuration of its own in CI.
     - rows sensitivity and sensitivity_margin (-43.5 dBm) at every locked corner and in
       ``signoff/ss_hot_low.toml``; the model in ``make crossings``; ``make eye CORNER=ss_cold
       DBM=-30``
   * - V22
     - The overload repair widened the amplifier's closed loop to about 4 MHz (Miller 160 to
       40 fF). The slicer-input noise doubled (2 to 3.8 mV rms at 1 Mb/s) and the supply
       rejection at 5 MHz at ss_hot_low fell to -18.5 dB.
     - serious
     - The loop stays wide; an RC of rhigh and MIM in front of the slicer's main pair sets the
       band of each rate (2.5 MHz and 164 kHz at tt), with the veto still on bbout. Noise at
       1 Mb/s 2.7 to 3.0 mV, at 125 kb/s 1.0 to 1.5 mV; psr at 5 MHz -29.2 dB at worst at the
       locked corners and -32.8 dB at ss_hot_low. The overload row holds at -20 dBm at every
       corner; -15 and -10 dBm lose the lone zero at ss_cold.
     - psr rows at every corner, sample and at ss_hot_low; the overload row; the model's
       noise; ``make crossings``; max_input_aim in ``signoff/pending``
   * - V23
     - The high-pass corner was 5.5 kHz at ff_hot at 1 Mb/s and 4.3 kHz at 125 kb/s, and with
       the same offset at both rates 125 kb/s was less sensitive than 1 Mb/s at every corner.
     - serious
     - Minimum start-up switches in the pseudo-resistors' wells, 30 um pseudo-resistors, Cf
       61 fF with Cin 1.9 pF and rf_core's collector capacitors cut to 2.8 pF: 159 / 61 /
       593 Hz at both rates. Each rate's offset is derived from its own noise in
       ``doc/design_notes.md``; the 16 mV row at rate 0 keeps both rates at 1 uA. 125 kb/s
       reaches -47.4 dBm at ss_cold but -46.6 at tt and -45.9 at ff_hot, still behind 1 Mb/s.
     - project rows highpass and highpass_125k at every corner and at ss_hot_low;
       sensitivity_125k and sensitivity_125k_lead (stretch) with their attempts
   * - V24
     - Widening the band by loading resonator 2 to Q = 8.7 would pull the flat top to about
       10.5 dB, no better at ff_hot than the old skirt and about 2 dB of sensitivity lost at tt.
     - serious
     - Resonator 1 is loaded by the tap (0.44 pF series, 0.54 pF shunt, about 0.7 kohm at
       r1), the coupling string raised to about 100 fF, and resonator 2 left alone: the flat
       top is 12.8 to 13.5 dB at the corners.
     - presel rows at every corner and crossing; sensitivity rows
   * - V25
     - A one-way clamp across Cf, proposed for overload once the band is narrowed, would move
       about 0.6 pC onto inn at -20 dBm and ss_cold, which returns only through the
       pseudo-resistor and pins bbout for 20 to 40 us.
     - serious
     - No clamp: nothing conducts onto inn or inp (the start-up switches sit in the wells of
       the pseudo-resistors' far ends and add no junction there). The band is set after the
       amplifier.
     - the overload row at every corner
   * - V26
     - The droop budget assumed eight ones under a frozen threshold. Two 0xFF frames back to
       back hold eleven, and the always-on leak raised thr meanwhile.
     - serious at 31.25 kb/s, moderate at 125 kb/s
     - The correlator enables the leak (LEAK_N) only after more than 16 bits of DOUT high.
       With the leak off, thr still drifts by its node's leakage, -99 mV/ms at ff_hot, which
       the model's threshold deck measures; the averager keeps 60 nA at 125 kb/s so that a
       zero restores it. Every fourth stream of the model carries back-to-back 0xFF frames.
     - the model's sensitivity at each rate; the correlator's bench (LEAK_N through eleven
       ones at both rates)
   * - V27
     - Thirty more MOSFETs for the rates would add about 18% to every carrier run.
     - serious
     - The rate-change hold and the leak enable are in the correlator; the xor2, the leak
       pair and the amplifier's rate switching are gone. The baseband went from 103 MOSFETs
       and an xor2 to 86, and a tt burst from 630.5 to 504.0 CPU s on the same points.
     - the CPU sum printed by ``.ci/run``
   * - V28
     - The plan did not show that the flat top cures ss_cold's convergence: with the carrier at
       ss_cold's own peak the old deck still read 24% low.
     - moderate
     - Confirmed on the new band (-16.4% at ss_cold with the old settings), and mended by the
       integration rule rather than finer steps (V20), inside the CI budget.
     - ``make convergence`` at three corners
   * - V29
     - While DOUT is low thr follows bbout with about 12 us, but the slicer sees bbout through
       the rate's band filter, so at the start of a one at 125 kb/s thr rises with the step
       until the filtered input crosses it, and 0.65 to 0.82 of the step is left.
     - serious
     - Not mended. A block run now shows it: a step of 1.5 times the rate-0 offset and the upper
       trip point raises DOUT after 0.11 to 0.24 bit at tt, ff_hot and ss_hot_low, and not at all
       at ss_cold, where the offset fell to 23 mV. A third of the averager's tail at rate 0 raised
       DOUT everywhere but cost 0.6 dB at ff_hot, and a freeze on bbout itself left a bit error
       floor at ff_hot in the model.
     - the project row rise_125k (pending at ss_cold)
   * - V30
     - DOUT falls once the filtered input has decayed to the offset less the lower trip, so a
       smaller offset makes strong ones fall late, and at ss_cold the veto let go inside the zero
       while the rate-0 filter still held the slicer input high.
     - serious
     - While the veto holds DOUT low it also shorts the rate-0 filter's resistor, so the slicer
       input follows bbout down. DOUT falls once, 0.03 to 0.07 bit after the strongest one, at
       the nominal offset and three sigmas toward the noise, and the eye at 125 kb/s is clean at
       ff_hot and at ss_cold at -20 dBm. At ss_cold and -42 dBm the veto still lets go before the
       detector has fallen, and DOUT is high again until 0.69 bit into the zero (eye_rate0).
     - the project row fall_125k at every corner and at ss_hot_low; ``make eye`` at 125 kb/s
   * - V31
     - CI printed 132 to 155 CPU minutes against 160, and each MOSFET in the chain costs about
       0.7 of them.
     - serious
     - Bench settings without the carrier (ripple, rate_switch, startup, the idle parts of
       burst and overload) take about 3.8 CPU minutes out; the chain gained three MOSFETs.
     - the CPU sum printed by ``.ci/run``
   * - V32
     - Both rates sliced against 1 uA through Roff, 25 to 58 mV over corners, while the need is
       three offset sigmas, the lower trip and a noise term, and the 16 mV row at rate 0 holds in
       every mismatch sample.
     - moderate
     - The offset is I Roff plus n Vt ln 1.5 from the averager pair's ratio, with 0.2 uA at rate 0
       and 0.5 uA at rate 1: 18.1 to 23.3 mV at rate 0 over the corners and ss_hot_low (need 13.3
       to 14.2 mV), 26.8 to 41.4 mV at rate 1 (need 18.5 to 19.6 mV).
     - thr_offset_rate0 and thr_offset_rate0_mismatch; the derivation in ``doc/design_notes.md``
   * - V33
     - After a 10 us ramp, mismatch left the amplifier railed for milliseconds at ss_cold:
       PMOS switches gated from VSSA barely conduct at 0.2 V.
     - serious
     - Switch gate kicked below VSSA during the pulse.
     - startup_rest rows, every corner and sample
   * - V34
     - Datasheet claimed 4 to 8 mV hysteresis, statically none at ff, 1.08 V, 85 C, and no
       DOUT pulse inside 1 Mb/s zeros, false there.
     - moderate
     - Datasheet corrected; hosts sample DOUT at the read point.
     - comparator DC sweep, scratch
