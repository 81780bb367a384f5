* amplifier: gain and band from det_n - det_p to bbout and to the slicer input at one rate, and the output limits

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u
vrate rate_src 0 {rate * vdd}
rrate rate_src rate 1k

* rate-change hold low, leak off, as the correlator leaves them with DOUT low
vhold hold 0 0
vleak leak_n 0 {vdd}

* detector outputs at their idle level, driven in antiphase
vdet_p det_p 0 dc {vdd - 0.35} ac 0.5 180 pwl(0 {vdd - 0.35} 1u {vdd - 0.35} 6u {vdd - 0.375} 8u {vdd - 0.375}
+ 16u {vdd - 0.335} 18u {vdd - 0.335})
vdet_n det_n 0 dc {vdd - 0.35} ac 0.5 pwl(0 {vdd - 0.35} 1u {vdd - 0.35} 6u {vdd - 0.325} 8u {vdd - 0.325}
+ 16u {vdd - 0.365} 18u {vdd - 0.365})

* the blocks as in prelume_analog, without the RF core
xbias iref vb iamp icmp ioff bbout ithr rate_n por pore vdda 0 bias
vrate_n rate_n 0 {(1 - rate) * vdd}
xamp det_p det_n bbout bbout iamp por pore vdda 0 bbamp
xthr bbout dout ioff ithr thr hold leak_n por vdda 0 threshold
xcmp bbout thr icmp hold rate dout vdda 0 vddd 0 comparator
cwire_bbout bbout 0 30f
cwire_thr thr 0 15f
cwire_dout dout 0 20f
cwire_iamp iamp 0 20f
cwire_ioff ioff 0 20f

.csparam rails = {rails}

.control
op
let bbout_idle = v(bbout)
print bbout_idle
ac dec 40 10 100meg
wrdata amplifier.txt v(bbout)
wrdata slicer.txt v(xcmp.band)

* The differential input ramps to +50 mV, then to -30 mV, far enough to pin bbout at each rail.
* The slopes keep the amplifier in its loop until it gets there. The rails are taken at rate 1 only.
if rails > 0.5
  tran 20n 18u
  meas tran bbout_high max v(bbout) from=6u to=8u
  meas tran bbout_low min v(bbout) from=16u to=18u
  print bbout_high bbout_low
end
.endc
.end
