* threshold: bbout + I Roff + the pair's own offset, averaged only while DOUT is low, with a slow leak after long runs of ones
.subckt threshold bbout dout ioff ithr thr hold leak_n por vdda vssa

* offset
* Roff is rhigh of the detector loads' width. thr sits I Roff plus n Vt ln 1.5 above bbout: the
* pair's part rises with temperature while rhigh falls, so the sum stays near 18 to 23 mV at
* rate 0 over the corners instead of spreading 2.3 times with rhigh.
xroff ioff bbout vssa rhigh w=0.5u l=12u b=0     $ 40 kohm, about 2 RL

* tails from the 0.25 uA of ithr
* Every NMOS that carries them is long and narrow: at ff_hot an lv NMOS leaks about
* 10 nA per square at zero gate voltage, which would swamp a nanoamp mirror.
* The averager keeps its 60 nA at both rates. It works only while DOUT is low, when bbout is at
* its no-carrier level, so it follows no data at either rate.
xmp_d ithr ithr vdda vdda sg13_lv_pmos w=8u l=4u
xmp_t tsum ithr vdda vdda sg13_lv_pmos w=1.94u l=4u     $ ~60 nA, averager tail
xmp_tl tleak ithr vdda vdda sg13_lv_pmos w=0.15u l=6u   $ ~3 nA, leak tail

* averaging transconductor, on while DOUT is low
* Subthreshold pair, gm = I / (2 n Vt): about 0.8 uS, so about 12 us with cavg.
* Its output is thr itself, so the pair follows ofs with no DC current into the averager.
xmp_g tmain dout tsum vdda sg13_lv_pmos w=0.15u l=2u    $ DOUT gate, long for low leakage when off
xmp_a da ioff tmain vdda sg13_lv_pmos w=4u l=4u         $ 16 um2 for offset
xmp_b thr thr tmain vdda sg13_lv_pmos w=6u l=4u         $ 1.5 times xmp_a: n Vt ln 1.5 of offset

* mirror, its output switched off by DOUT
* The output's source is DOUT itself. While DOUT is high thr is its lower terminal and its gate
* sits 0.2 to 0.35 V below it, so it leaks nothing. With its source on VSSA it leaked 0.7 to
* 0.9 nA at ff_hot with its gate at zero, and thr drifted -99 mV/ms through every run of ones.
xmn_la da da vssa vssa sg13_lv_nmos w=1u l=20u          $ 20 um2 for offset
xmn_lb thr da dout vssa sg13_lv_nmos w=1u l=20u

* leak, far slower
* The correlator enables it only once DOUT has been high for more than 16 bits, which no frame
* does, so thr stays frozen through a run of ones and the leak only frees a DOUT stuck high.
* It feeds the averager's own pair past the DOUT gate, and with the mirror off it can only raise
* thr, which is the way out of a DOUT stuck high.
* A long switch: a short one leaks nanoamps when off at ff_hot, the size of the tail itself.
xmp_le tmain leak_n tleak vdda sg13_lv_pmos w=0.15u l=2u

* rate-change hold
* At a rate change the band filter's switch puts its charge on the slicer input, and the filter
* settles with its new time constant. The correlator raises hold with RATE for 5 us. It keeps
* DOUT low, and it ties thr to the offset node, so the threshold starts again from bbout.
xmn_track thr hold ioff vssa sg13_lv_nmos w=0.3u l=1u

* start-up precharge
* Without it thr starts at 0 V, DOUT sits high and gates the averager off, and only the
* leak lifts thr, which takes about a millisecond.
xmn_pre thr por ioff vssa sg13_lv_nmos w=0.3u l=1u      $ on while the power-on pulse is high

* averaging capacitor
xcavg1 thr vssa cap_cmim w=50u l=66u                     $ 2 x 5 pF
xcavg2 thr vssa cap_cmim w=50u l=66u
.ends threshold
