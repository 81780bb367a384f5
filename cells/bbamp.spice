* bbamp: capacitive-feedback baseband amplifier, gain Cin/Cf = 31.6
.subckt bbamp det_p det_n out fb iamp por pore vdda vssa

* input and feedback capacitors
* The pseudo-resistor across Cf sets the high-pass corner, so Cf is 2.4 times the 25 fF that the
* gain needs and Cin grows with it. Cin and rf_core's 2.8 pF collector capacitors load each
* detector output with 4.7 pF, about 100 ns with 22 kohm. Cin stops at 1.9 pF because inn follows
* det_p in overload and leaves only the collector capacitor. With 3.2 pF the detector fell under
* the rail at ff_hot too soon after a strong pulse for the model to fit its decay.
xcin_p det_p inn cap_cmim w=35.64u l=35.64u             $ 1.91 pF
xcf_p fb inn cap_cmim w=6.30u l=6.30u                   $ 61 fF, Cin/Cf = 31.6 with edges
xcin_n det_n inp cap_cmim w=35.64u l=35.64u             $ same as the inverting side
xcf_n inp vssa cap_cmim w=6.30u l=6.30u

* pseudo-resistors
* Each input gate leaks about 1.6 pA (0.5 pA at ss_cold, 4.4 pA at ff_hot) into its node, and
* that current biases the pseudo-resistor, so both sides are built alike and the drops cancel at
* out. The conducting direction is the leak's. At ff_hot the device's own zero-bias current is
* about as large as the leak and adds to its conductance, hence the long, narrow device.
* At some lengths (50 um here, 20 and 25 um with other sizes around it) ngspice found an ss_cold
* operating point only through its transient fallback, which every bench refuses.
xpr_p fb fb inn fb sg13_lv_pmos w=0.15u l=30u           $ 590 Hz at ff_hot, 950 Hz with l = 10 um
xpr_n ref ref inp ref sg13_lv_pmos w=0.15u l=30u

* start-up switches
* Each PMOS sits in a well on the far end of its pseudo-resistor (fb, ref), as the
* pseudo-resistor does, so it adds no new kind of junction to an input. In a well on VDDA a
* 2 um switch leaked 16 pA into each input at ff_hot. Here, without the body effect, a 0.15 um
* switch leaks 0.3 pA whatever its length.
* NMOS switches here put an n+ drain on each input, which clamped inn at -0.2 V in overload and
* stored the charge.
* With its terminals at 0.2 to 0.35 V a PMOS with its gate on VSSA hardly conducts, so sug is
* kicked below VSSA: pore's fall pulls it down through xck to -0.6 V (ss_cold) to -0.9 V
* (ff_hot) until por falls 8 to 13 us later and xsu_pu lifts it to VDDA.
* 2 um long: each switch with the 1.9 pF on its input is a pole in the amplifier's loop while the
* pulse lasts, and a strong switch puts it where the loop rings. At ss_cold a minimum switch rang
* by 9 mV after the kick and a 2 um one by 4 mV; these settle the inputs within 3.5 us of the 8 us
* there, where 5 um ones took 4.8 us.
xsu_p inn sug fb fb sg13_lv_pmos w=0.15u l=2u
xsu_n inp sug ref ref sg13_lv_pmos w=0.15u l=2u
xck pore sug cap_cmim w=6.30u l=6.30u                   $ 61 fF, about ten times the rest of sug
* Before the kick xcl holds sug at about |Vtp| while pore rises with VDDA. All that touches sug is
* p+ in a well on VDDA or a gate, so nothing forward-biases under it: an NMOS diode here leaked
* 21 nA at -0.4 V (ff_hot) and lost the kick within the pulse.
xcl sug vssa clm vdda sg13_lv_pmos w=0.15u l=1u
xcl_s clm por vssa vssa sg13_lv_nmos w=0.15u l=0.5u    $ opens the clamp once por falls
xsu_pu sug por vdda vdda sg13_lv_pmos w=0.15u l=2u      $ long: at 0.13 um it leaked nA into sug at 2.2 V (ff_cold_high)

* bias mirror
* The bypass keeps the PMOS gates on VDDA at a few MHz. Without it iamp lagged VDDA by 5%
* at 5 MHz, and xload fed the resulting current ripple into out.
xdiode iamp iamp vdda vdda sg13_lv_pmos w=4u l=2u       $ unit of the PMOS copies, 2 uA
xciamp iamp vdda cap_cmim w=36.5u l=36.5u               $ 2 pF

* internal reference
* ref is a strong-inversion Vgs less a weak-inversion Vgs, about 0.21 to 0.35 V over corners.
xref_feed ref_g iamp vdda vdda sg13_lv_pmos w=1u l=2u   $ 0.5 uA
xref_diode ref_g ref_g vssa vssa sg13_lv_nmos w=0.5u l=10u   $ W/L 1/20: strong inversion
xref_follow vdda ref_g ref vssa sg13_lv_nmos w=10u l=0.5u    $ W/L 20: weak inversion
xref_sink ref ref_g vssa vssa sg13_lv_nmos w=0.5u l=10u      $ copy of the diode

* first stage
xtail tail iamp vdda vdda sg13_lv_pmos w=8u l=2u        $ 2x the diode: 4 uA
xin_p mir inn tail tail sg13_lv_pmos w=6u l=0.5u        $ narrow for gate leakage, 40 uS at 2 uA
xin_n stage1 inp tail tail sg13_lv_pmos w=6u l=0.5u
xmir_d mir mir vssa vssa sg13_lv_nmos w=2u l=2u
xmir stage1 mir vssa vssa sg13_lv_nmos w=2u l=2u

* second stage
* Currents injected into out near the loop's crossover see the open-loop output impedance, and
* Cf adds 60 fF to out, so the stage runs at 10 uA. At 8 uA the 5 MHz supply rejection was
* 0.9 dB worse at ff_hot.
* The threshold's offset current is taken out of out again by bias, so the stage carries exactly
* 5x the mirror and its input offset does not depend on the offset current.
xdrive out stage1 vssa vssa sg13_lv_nmos w=10u l=2u     $ 5x the mirror, against the 10 uA load
xload out iamp vdda vdda sg13_lv_pmos w=20u l=2u        $ 10 uA, wide for a 0.18 V drop at the top of the swing

* Miller capacitor
* The closed loop runs at about a thirtieth of the unity-gain frequency, so the Miller capacitor
* sets its width: 40 fF gives about 4.5 MHz, well above the detector pole, so the loop recovers
* quickly from overload. The band of each rate is set after it, in front of the slicer.
* Nothing in the amplifier changes with the rate, so a rate change steps no bias and kicks
* nothing at out.
xcc stage1 out cap_cmim w=5.1u l=5.1u                   $ 40 fF: 160 MHz with 40 uS
.ends bbamp
