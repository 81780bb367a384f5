* bbamp: capacitive-feedback baseband amplifier, gain Cin/Cf = 31.6
.subckt bbamp det_p det_n out fb iamp por vdda vssa

* input and feedback capacitors
* Cin loads the detector pole, so it is kept small: 0.8 pF puts the pole at about 100 ns with
* rf_core's 22 kohm and 3.9 pF, which shortens the recovery after a strong burst.
xcin_p det_p inn cap_cmim w=23u l=23u                   $ 0.8 pF
xcf_p fb inn cap_cmim w=4.05u l=4.05u                   $ 25 fF, Cin/Cf = 31.6 with edges
xcin_n det_n inp cap_cmim w=23u l=23u                   $ same as the inverting side
xcf_n inp vssa cap_cmim w=4.05u l=4.05u

* pseudo-resistors
* Each input gate leaks about 1 pA (5 pA at ff_hot) into its node, and that current
* biases the pseudo-resistor, so both sides are built alike and the drops cancel at out.
* The conducting direction is the leak's. A long, narrow device keeps the zero-bias
* conductance low at ff_hot, so the high-pass corner stays under 100 Hz.
xpr_p fb fb inn fb sg13_lv_pmos w=0.15u l=10u
xpr_n ref ref inp ref sg13_lv_pmos w=0.15u l=10u

* start-up switches
* PMOS in a well on VDDA, so no junction on the inputs can forward-bias. NMOS switches here
* put an n+ drain on each input, which clamped inn at -0.2 V in overload and stored the charge.
xsu_p inn por_n fb vdda sg13_lv_pmos w=2u l=0.13u
xsu_n inp por_n ref vdda sg13_lv_pmos w=2u l=0.13u
xpor_p por_n por vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xpor_n por_n por vssa vssa sg13_lv_nmos w=0.15u l=0.13u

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
* Currents injected into out above the 1.3 MHz crossover see the open-loop output
* impedance, so the stage runs at 8 uA to lower it.
* The threshold's offset current is taken out of out again by bias, so the stage carries exactly
* 4x the mirror and its input offset does not depend on the offset current.
xdrive out stage1 vssa vssa sg13_lv_nmos w=8u l=2u      $ 4x the mirror, against the 8 uA load
xload out iamp vdda vdda sg13_lv_pmos w=16u l=2u        $ 8 uA, wide for a 0.18 V drop at the top of the swing

* Miller capacitor
* The closed loop runs at about a thirtieth of the unity-gain frequency, so the Miller capacitor
* sets its width: 40 fF gives about 4.5 MHz, well above the detector pole, so the loop recovers
* quickly from overload. The band of each rate is set after it, in front of the slicer.
* The amplifier runs at full current at both rates: at an eighth of it, at 125 kb/s, its own
* thermal noise inside the data's band was most of the slicer's noise.
xcc stage1 out cap_cmim w=5.1u l=5.1u                   $ 40 fF: 160 MHz with 40 uS
.ends bbamp
