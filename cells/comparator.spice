* comparator: continuous time, internal hysteresis, kit inverter on VDDD
.subckt comparator inp inn icmp hold rate dout vdda vssa vddd vssd

* bias
xmp_d icmp icmp vdda vdda sg13_lv_pmos w=4u l=2u ng=2       $ 1 uA from the bias block
xmp_tail tail icmp vdda vdda sg13_lv_pmos w=8u l=2u ng=4    $ 2 uA tail

* band filter
* The main pair sees bbout through one RC pole scaled with the rate, so the amplifier's loop stays
* wide for overload recovery while its noise and supply ripple above the data's band are cut.
* The veto below still works on bbout itself. Nothing here draws DC, so thr - bbout is unchanged.
xrb_1 inp band_mid vssa rhigh w=0.5u l=17u b=0              $ 50 kohm: 2.5 MHz with xcb at rate 1
xrb_0 band_mid band vssa rhigh w=0.5u l=267u b=0             $ 790 kohm more at rate 0: 160 kHz
xrb_sw band_mid rate band vssa sg13_lv_nmos w=0.5u l=0.13u   $ shorts xrb_0 at rate 1
* While the veto holds DOUT low after a strong one, it also shorts xrb_0, so the slicer input
* follows bbout down within 50 ns. Without it the rate-0 filter held the slicer input above thr for
* microseconds after the veto let go, and DOUT came back high inside the next zero.
xrb_veto band_mid veto band vssa sg13_lv_nmos w=0.5u l=0.13u
xcb band vssa cap_cmim w=25.8u l=25.8u                       $ 1 pF

* input pair
* PMOS for the 0.25 V input level. 16 um2 each: 0.55 mV sigma per device.
* The well is tied to the tail. On VDDA, the gate-to-well capacitance of xmp_1 coupled
* supply ripple straight into bbout.
xmp_1 na band tail tail sg13_lv_pmos w=8u l=2u
xmp_2 nb inn tail tail sg13_lv_pmos w=8u l=2u

* loads with positive feedback
xmn_3 na na vssa vssa sg13_lv_nmos w=2u l=4u                $ 8 um2
xmn_4 nb nb vssa vssa sg13_lv_nmos w=2u l=4u
* Cross-coupled at 1.1 times the diodes. Static hysteresis 3.1 mV at tt, 4.1 at ss_cold, 0.3 at ff_hot,
* none at ff, 1.08 V, 85 C (DC sweep of this cell alone at RATE = 1).
xmn_5 na nb vssa vssa sg13_lv_nmos w=2.2u l=4u              $ 1.1 times the diodes
xmn_6 nb na vssa vssa sg13_lv_nmos w=2.2u l=4u

* gain stage
* na falls when inp rises above inn, so the output rises.
xmp_7 out icmp vdda vdda sg13_lv_pmos w=8u l=2u ng=4        $ 2 uA load
xmn_8 out na vssa vssa sg13_lv_nmos w=4u l=4u               $ twice xmn_3, against the 2 uA load
xmn_hold out hold vssa vssa sg13_lv_nmos w=0.5u l=0.13u     $ DOUT held low through a rate change
xmn_veto out veto vssa vssa sg13_lv_nmos w=0.5u l=0.13u      $ DOUT low once bbout falls below peak
xmp_9 outb out vdda vdda sg13_lv_pmos w=0.3u l=0.13u        $ squares the edge for the output inverter
xmn_9 outb out vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* peak-following veto
* After a strong pulse the detector takes a microsecond to recover from saturation, and bbout stays
* above thr long after the carrier stops. An NMOS follower holds bbout's peak less one Vgs on cpk,
* and a small comparator pulls out low once bbout falls below it. cpk decays at about 0.25 V/us,
* so the peak is gone a few microseconds after a strong burst; at idle pk sits near VSSA. The veto
* must hold until the band filter has brought the main pair low too: at 0.5 V/us it let go at
* ss_cold 0.6 us after a -40 dBm one, while the filtered input was still above thr, and DOUT
* came back high for 0.2 us inside the following zero.
xpk_f vdda inp pk vssa sg13_lv_nmos w=8u l=0.5u             $ wide: weak inversion, a small Vgs when cold
xcpk pk vssa cap_cmim w=18.2u l=18.2u                       $ 0.5 pF
xpk_b pkb icmp vdda vdda sg13_lv_pmos w=1u l=2u             $ 0.25 uA
xpk_d pkb pkb vssa vssa sg13_lv_nmos w=1u l=2u
xpk_s pk pkb vssa vssa sg13_lv_nmos w=0.5u l=2u             $ 0.125 uA decay

* veto comparator
* An NMOS pair, because pk and a clipped bbout sit near VDDA. At idle both inputs are too low
* for it to conduct, and the output stage then rests in the no-veto state.
xvt_t vtail pkb vssa vssa sg13_lv_nmos w=2u l=2u            $ 0.5 uA tail
xvt_a veto_a inp vtail vssa sg13_lv_nmos w=4u l=0.5u
xvt_b veto_b pk vtail vssa sg13_lv_nmos w=4u l=0.5u
xvt_da veto_a veto_a vdda vdda sg13_lv_pmos w=2u l=1u
xvt_db veto_b veto_b vdda vdda sg13_lv_pmos w=2u l=1u
xvt_7 veto pkb vssa vssa sg13_lv_nmos w=2u l=2u             $ 0.5 uA load
xvt_8 veto veto_b vdda vdda sg13_lv_pmos w=4u l=1u          $ twice xvt_db: veto rises once pk takes over half the tail
* veto swings from rail to rail once the pair decides and drives xmn_veto directly; at idle
* xvt_7 holds it at VSSA.

* output
* One kit inverter on VDDD drives DOUT from the squared edge; each device here is evaluated at
* every carrier time point of the chain benches, so the stage is kept to one cell.
xinv dout outb vddd vssd sg13g2_inv_1
.ends comparator
