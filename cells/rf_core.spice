* rf_core: preselector capacitors and detector pair
.subckt rf_core rfin r1 r2 vb det_p det_n vdda vssa

* input tap
* The divider steps 50 ohm up to about 0.7 kohm at r1, which with L1's loss loads
* resonator 1 to a Q near 4. Resonator 2 keeps the Q of L2 and Q1's input, and the
* coupling is raised to match, so the -3 dB band is about 23% and the flat top spans
* the 5% that the MIM corners move the centre. The series part also DC-blocks rfin.
xc_tap_top r1 rfin cap_cmim w=17.1u l=17.1u       $ 0.44 pF
xc_tap_bot rfin vssa cap_cmim w=19u l=19u         $ 0.54 pF

* resonator 1, with L1 outside (8 nH to vssa)
xc1 r1 vssa cap_cmim w=4.9u l=4.9u                $ trim, about 40 fF with its wiring; the tap makes up the rest

* coupling
* Ck is about 100 fF. A single plate that small would depend on its stray
* capacitance, so it is a string of four 0.41 pF units in series.
xck1 r1 ck_a cap_cmim w=16.55u l=16.55u
xck2 ck_a ck_b cap_cmim w=16.55u l=16.55u
xck3 ck_b ck_c cap_cmim w=16.55u l=16.55u
xck4 ck_c r2 cap_cmim w=16.55u l=16.55u

* string bleed
* The inner nodes of the string need a DC path, or the operating point is singular.
* The chain ties them to r1 only, because a resistor across the last unit would
* carry vb's current into L1. At 100 kohm against the 160 ohm of a unit at 2.44 GHz
* the string's Q stays above 600.
xrk1 r1 ck_a vssa rhigh w=0.5u l=34u
xrk2 ck_a ck_b vssa rhigh w=0.5u l=34u
xrk3 ck_b ck_c vssa rhigh w=0.5u l=34u

* resonator 2, with L2 outside (8 nH to vb)
xc2 r2 vssa cap_cmim w=16.57u l=16.57u            $ 0.41 pF, Q1's input capacitance makes up the rest

* vb bypass
* Four units of 69.7 um x 47.8 um fill the bottom edge of the drawn core.
xcvb1 vb vssa cap_cmim w=69.7u l=47.8u            $ 4 x 5 pF
xcvb2 vb vssa cap_cmim w=69.7u l=47.8u
xcvb3 vb vssa cap_cmim w=69.7u l=47.8u
xcvb4 vb vssa cap_cmim w=69.7u l=47.8u

* detector and replica
* L2 returns Q1's base to vb, so the bias noise is common to both sides.
xq1 det_p r2 vssa vssa npn13G2 Nx=4 selft=0       $ 4x the Nx=1 diode in bias: 8 uA
xq2 det_n vb vssa vssa npn13G2 Nx=4 selft=0       $ matched to Q1

* collector loads
* 22 kohm, Ic RL = 0.18 V at 8 uA. With 44 kohm the preselector's 12 dB drove bbout into
* clipping at -40 dBm, and DOUT fell 0.86 us after the carrier.
* Each load is two segments in parallel, drawn interleaved p n n p. Two 13.61 um
* segments give the same resistance as one of 6.75 um, heads included.
xrl_p1 vdda det_p vssa rhigh w=0.5u l=13.61u      $ 22 kohm with xrl_p2
xrl_p2 vdda det_p vssa rhigh w=0.5u l=13.61u
xrl_n1 vdda det_n vssa rhigh w=0.5u l=13.61u
xrl_n2 vdda det_n vssa rhigh w=0.5u l=13.61u

* collector bypass to vdda
* 2.8 pF and bbamp's 1.9 pF Cin load each collector with 4.7 pF, about 100 ns with 22 kohm.
xcc_p det_p vdda cap_cmim w=43.12u l=43.12u
xcc_n det_n vdda cap_cmim w=43.12u l=43.12u

.ends rf_core
