* prelume_analog: the analog receiver, from RFIN to DOUT
* Decks join bbout and fb, which close the amplifier loop, by giving both ports one net.
.subckt prelume_analog rfin iref rate hold leak_n dout bbout fb vdda vssa vddd vssd

* preselector and detector, inductors outside the drawn core
xrf rfin r1 r2 vb det_p det_n vdda vssa rf_core
xl1 r1 vssa ind_q15 l=8n
xl2 r2 vb ind_q15 l=8n

* bias, with the offset current's rate control from the logic supply
xrate rate_n rate vddd vssd sg13g2_inv_1
xbias iref vb iamp icmp ioff bbout ithr rate_n por pore vdda vssa bias

* baseband
xamp det_p det_n bbout fb iamp por pore vdda vssa bbamp
xthr bbout dout ioff ithr thr hold leak_n por vdda vssa threshold
xcmp bbout thr icmp hold rate dout vdda vssa vddd vssd comparator

* wire estimates
* core to amplifier inputs, ~150 um each
cwire_det_p det_p vssa 20f
cwire_det_n det_n vssa 20f
* amplifier output to threshold and comparator, ~200 um
cwire_bbout bbout vssa 30f
cwire_thr thr vssa 15f
cwire_dout dout vssd 20f
* bias lines across the block
cwire_vb vb vssa 30f
cwire_iamp iamp vssa 20f
cwire_ioff ioff vssa 20f
.ends prelume_analog
