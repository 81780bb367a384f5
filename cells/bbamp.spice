* bbamp: capacitive-feedback baseband amplifier, gain Cin/Cf = 31.6
.subckt bbamp det_p det_n out fb iamp rate por vdda vssa

* input and feedback capacitors
xcin_p det_p inn cap_cmim w=32.4u l=32.4u               $ 1.58 pF
xcf_p fb inn cap_cmim w=5.72u l=5.72u                   $ 50 fF, Cin/Cf = 31.6 with edges
xcin_n det_n inp cap_cmim w=32.4u l=32.4u               $ same as the inverting side
xcf_n inp vssa cap_cmim w=5.72u l=5.72u

* pseudo-resistors
* Each input gate leaks about 1 pA (5 pA at ff_hot) into its node, and that current
* biases the pseudo-resistor, so both sides are built alike and the drops cancel at out.
* The conducting direction is the leak's. A long, narrow device keeps the zero-bias
* conductance low at ff_hot, so the high-pass corner stays under 100 Hz.
xpr_p fb fb inn fb sg13_lv_pmos w=0.15u l=10u
xpr_n ref ref inp ref sg13_lv_pmos w=0.15u l=10u

* start-up switches
xsu_p inn por fb vssa sg13_lv_nmos w=0.3u l=0.5u        $ long L: fA off-leakage at Vgs = -0.25 V
xsu_n inp por ref vssa sg13_lv_nmos w=0.3u l=0.5u

* bias mirror
* The bypass keeps the PMOS gates on VDDA at a few MHz. Without it iamp lagged VDDA by 5%
* at 5 MHz, and xload fed the resulting current ripple into out.
xdiode iamp iamp vdda vdda sg13_lv_pmos w=4u l=2u       $ unit of the PMOS copies, 2 uA at rate 1
xciamp iamp vdda cap_cmim w=36.5u l=36.5u               $ 2 pF

* internal reference
* ref is a strong-inversion Vgs less a weak-inversion Vgs, about 0.21 to 0.35 V over corners.
* Its feed is topped up at rate 0, so the idle level of out does not move with rate.
xref_feed ref_g iamp vdda vdda sg13_lv_pmos w=1u l=2u   $ 0.5 uA at rate 1
xref_boost ref_g iamp ref_sw vdda sg13_lv_pmos w=7u l=2u $ 7 x 1/16 at rate 0, back to 0.5 uA
xref_sw ref_sw rate vdda vdda sg13_lv_pmos w=2u l=0.13u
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
xdrive out stage1 vssa vssa sg13_lv_nmos w=9.0u l=2u    $ 4.5x the mirror: 8 uA load plus 1 uA from the threshold
xload out iamp vdda vdda sg13_lv_pmos w=16u l=2u        $ 8 uA, wide for a 0.18 V drop at the top of the swing

* Miller capacitors
xcc stage1 out cap_cmim w=10.3u l=10.3u                 $ 160 fF: 40 MHz with 40 uS
xcc_slow stage1 miller2 cap_cmim w=10.3u l=10.3u        $ switched in at rate 0
xcc_on miller2 rate_n out vssa sg13_lv_nmos w=1u l=0.5u $ its Ron puts a zero above 30 MHz
* The free plate is held at vssa at rate 1, so it cannot float below ground and turn xcc_on on.
xcc_park miller2 rate vssa vssa sg13_lv_nmos w=0.3u l=0.5u

* rate inverter
xinv_p rate_n rate vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xinv_n rate_n rate vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends bbamp
