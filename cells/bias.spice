* bias: cascode mirrors from IREF, detector base bias, power-on pulses
.subckt bias iref vb iamp icmp ioff isink ithr rate_n por pore vdda vssa

* NMOS reference, wide-swing cascode
* The two diodes give IREF a path while vcn and the cascodes are still off, at power-up and
* in the operating-point solve, where iref otherwise ran away. In operation both are reverse
* or near zero biased: iref sits 0.2 to 0.35 V above VSSA and 0.2 to 0.3 V below vcn.
xq_kick iref iref vcn vssa npn13G2 Nx=1 selft=0            $ lifts vcn from iref
xq_clamp iref iref vssa vssa npn13G2 Nx=1 selft=0          $ under 1 nA at 0.35 V
xmn_ref_c iref vcn nref vssa sg13_lv_nmos w=2u l=0.5u     $ cascode, short L for headroom
xmn_ref nref iref vssa vssa sg13_lv_nmos w=4u l=4u ng=4    $ 4 units of 0.25 uA, long L for matching and rout

* PMOS reference, wide-swing cascode, fed by a cascoded copy of IREF
xmn_feed nf iref vssa vssa sg13_lv_nmos w=4u l=4u ng=4     $ 1 uA into the PMOS reference
xmn_feed_c vgp vcn nf vssa sg13_lv_nmos w=2u l=0.5u
xmp_ref_c vgp vcp pr vdda sg13_lv_pmos w=4u l=0.5u
xmp_ref pr vgp vdda vdda sg13_lv_pmos w=4u l=4u ng=2       $ 2 PMOS units of 0.5 uA

* vgp bypass
* Any lag of vgp behind VDDA moves vb, and the collector ripple that follows scales with
* Ic RL, which the HBT mismatch spreads by 10% or more between Q1 and Q2.
xcvgp vgp vdda cap_cmim w=36.5u l=36.5u                    $ 2 pF

* cascode gate levels
* xmn_vcp has no cascode, so vcp comes up from IREF alone at power-up
xmp_vcn_s pvcn vgp vdda vdda sg13_lv_pmos w=4u l=4u ng=2   $ 1 uA into the vcn diode
xmp_vcn_c vcn vcp pvcn vdda sg13_lv_pmos w=4u l=0.5u
xmn_vcn vcn vcn vssa vssa sg13_lv_nmos w=0.5u l=8u         $ unit/16 W/L: vcn one overdrive above vgn
xmn_vcp vcp iref vssa vssa sg13_lv_nmos w=4u l=4u ng=4     $ 1 uA out of the vcp diode
xmp_vcp vcp vcp vdda vdda sg13_lv_pmos w=1u l=4u           $ W/L 1/4: vcp 0.66 V below VDDA at tt, cascodes in saturation

* start-up
* With vcn low, sbias rises and xmn_start pulls vgp down until the PMOS bank feeds the vcn diode.
xmp_start_l sbias vcn vdda vdda sg13_lv_pmos w=0.15u l=20u $ weak, so vcn in operation holds sbias low
xmn_start_l sbias vcn vssa vssa sg13_lv_nmos w=2u l=0.13u
xmn_start vgp sbias vssa vssa sg13_lv_nmos w=0.15u l=1u

* detector base bias: 2 uA into an Nx=1 diode, mirrored 1:4 by Q1 and Q2
* No cascode here, because at ss_cold the diode sits near 0.8 V and leaves 0.28 V for the source.
* The resistor and the vb bypass in rf_core filter the diode's supply ripple above about 200 kHz.
xmp_vb vbd vgp vdda vdda sg13_lv_pmos w=8u l=4u ng=4       $ 4 PMOS units: 2 uA; Vds matches the reference's within 0.2 V
xq_vb vbd vbd vssa vssa npn13G2 Nx=1 selft=0               $ quarter of Q1 and Q2 (Nx=4 each): 8 uA there
xrvb vbd vb vssa rhigh w=0.5u l=9u                         $ 30 kohm: the base current drops under 1 mV

* amplifier current, the same at both rates
xmn_amp na iref vssa vssa sg13_lv_nmos w=8u l=4u ng=8      $ 8 units: 2 uA
xmn_amp_c iamp vcn na vssa sg13_lv_nmos w=4u l=0.5u

* comparator current
xmn_cmp ncm iref vssa vssa sg13_lv_nmos w=4u l=4u ng=4     $ 4 units: 1 uA
xmn_cmp_c icmp vcn ncm vssa sg13_lv_nmos w=2u l=0.5u

* averager current for the threshold
xmn_thr nth iref vssa vssa sg13_lv_nmos w=1u l=4u          $ 1 unit: 0.25 uA
xmn_thr_c ithr vcn nth vssa sg13_lv_nmos w=2u l=0.5u

* offset currents: 0.2 uA at every rate, 0.3 uA more at rate 1
* The second unit's cascode is its switch. With rate_n high it is off, and xmp_off1 pins po1 at VDDA
* with no current, so no node is left floating for the operating point.
xmp_off0 po0 vgp vdda vdda sg13_lv_pmos w=0.8u l=4u        $ 0.4 PMOS unit: 0.2 uA
xmp_off0_c ioff vcp po0 vdda sg13_lv_pmos w=2u l=0.5u
xmp_off1 po1 vgp vdda vdda sg13_lv_pmos w=1.2u l=4u        $ 0.6 PMOS unit: 0.3 uA
xmp_off1_c ioff rate_n po1 vdda sg13_lv_pmos w=2u l=0.5u

* offset current return, out of bbout
* Without it the amplifier's second stage sinks the offset current as well as its load, and the
* ratio between the two moved the amplifier's input offset.
* Not cascoded: bbout idles at 0.21 V at ss_cold.
xmn_sink isink iref vssa vssa sg13_lv_nmos w=2u l=4u ng=2   $ 2 units: 0.5 uA, the rate-1 offset current

* power-on pulse
* pnode follows VDDA up through cpor, then a ~60 nA sink pulls it down in about 30 us.
* The sink takes its gate from vcn, which stays low until the mirrors run: a gate on
* iref rides high during the ramp and held pnode at 0.37 V at ss_cold.
xcpor vdda pnode cap_cmim w=40u l=50u                      $ 3 pF
xmn_por pnode vcn vssa vssa sg13_lv_nmos w=0.15u l=40u     $ ~60 nA pull-down
xmp_pi1 pnb pnode vdda vdda sg13_lv_pmos w=0.15u l=4u      $ long L: limits crowbar current on the slow ramp down
xmn_pi1 pnb pnode vssa vssa sg13_lv_nmos w=0.15u l=4u
xmp_pi2 por pnb vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xmn_pi2 por pnb vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* early end of the power-on pulse, for the amplifier's start-up switches
* pore falls while pnode is still 0.59 V (ss_cold) to 0.87 V (ff_hot), against 0.43 V for por:
* 8 us before por at ss_cold, 13 us at ff_hot. The NMOS is as weak as xmn_pi1 and the PMOS
* strong, so the first stage trips high and draws its crowbar current only on pnode's ramp down.
xmp_pe1 peb pnode vdda vdda sg13_lv_pmos w=1u l=0.5u       $ W/L 53 times the NMOS's: trips near VDDA - |Vtp|
xmn_pe1 peb pnode vssa vssa sg13_lv_nmos w=0.15u l=4u
xmp_pe2 pore peb vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xmn_pe2 pore peb vssa vssa sg13_lv_nmos w=0.15u l=0.13u
.ends bias
