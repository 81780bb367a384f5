Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against
the specification, and fixed where a finding held. A second review of the revised plan added
cases S1 to S5. Each row gives the failing case, how serious it is, what was done about it, and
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
     - ``det_noise_nv`` from the .noise run of ``signoff sim presel``; model sensitivity
       later
   * - R3
     - A fixed offset against rhigh loads that move 0.65 to 1.45 of nominal gave 3 to 9 false
       wakes in 10 s at ss_cold.
     - serious
     - Offset made as I Roff with Roff the same rhigh strip as RL.
     - ``thr_offset_mv`` printed by ``signoff sim psrr`` at each corner; model false wakes
       later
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
     - model_step, when the model bench is built (pending)
   * - R6
     - A plain 100 us average settles at half the step under random data (bit error rate
       near 0.35 at -42 dBm).
     - serious
     - The averager integrates only while DOUT is low, with an always-on leak ten times
       slower.
     - ``signoff sim burst`` at tt through the gated averager; model sensitivity on long
       streams later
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
     - model sensitivity_125k, later
   * - R10
     - The comparator offset was budgeted from one device's AVT and left out the loads.
     - moderate
     - Pair and loads both counted, sized for 3 mV.
     - sampled ripple and burst rows; comparator offset in the model later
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
     - Not built yet. The plan is a clamp between det_p and det_n, a stated maximum input
       level, and an alternating pattern run there at every corner.
     - pending (``strong_input``)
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
