* comparator: continuous time, internal hysteresis, kit buffer on VDDD
.subckt comparator inp inn icmp dout vdda vssa vddd vssd

* bias
xmp_d icmp icmp vdda vdda sg13_lv_pmos w=4u l=2u ng=2       $ 1 uA from the bias block
xmp_tail tail icmp vdda vdda sg13_lv_pmos w=8u l=2u ng=4    $ 2 uA tail

* input pair
* PMOS for the 0.25 V input level. 16 um2 each: 0.55 mV sigma per device.
* The well is tied to the tail. On VDDA, the gate-to-well capacitance of xmp_1 coupled
* supply ripple straight into bbout.
xmp_1 na inp tail tail sg13_lv_pmos w=8u l=2u
xmp_2 nb inn tail tail sg13_lv_pmos w=8u l=2u

* loads with positive feedback
xmn_3 na na vssa vssa sg13_lv_nmos w=2u l=4u                $ 8 um2
xmn_4 nb nb vssa vssa sg13_lv_nmos w=2u l=4u
xmn_5 na nb vssa vssa sg13_lv_nmos w=2.2u l=4u              $ 1.1 times the diodes: about 5 mV of hysteresis
xmn_6 nb na vssa vssa sg13_lv_nmos w=2.2u l=4u

* gain stage
* na falls when inp rises above inn, so the output rises.
xmp_7 out icmp vdda vdda sg13_lv_pmos w=8u l=2u ng=4        $ 2 uA load
xmn_8 out na vssa vssa sg13_lv_nmos w=4u l=4u               $ twice xmn_3, against the 2 uA load
xmp_9 outb out vdda vdda sg13_lv_pmos w=0.3u l=0.13u        $ squares the edge for the buffer
xmn_9 outb out vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xmp_10 outs outb vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xmn_10 outs outb vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* output
xbuf dout outs vddd vssd sg13g2_buf_1
.ends comparator
