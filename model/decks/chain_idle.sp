* whole analog chain without RF: idle levels, noise at the slicer input, device operating points

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u
vrate rate_src 0 {vdd}
rrate rate_src rate 1k
vrf emf 0 dc 0 ac 1
rsrc emf rfin 50

xana rfin iref rate 0 leak_n dout bbout bbout vdda 0 vddd 0 prelume_analog

* no rate change; the leak is on while DOUT is high, as the correlator holds it in steady state
bleak leak_n 0 v = v(vddd) - v(dout)

.control
op
let bbout_idle_rate1 = v(bbout)
let thr_idle_rate1 = v(xana.thr)
let roff_drop_rate1 = v(xana.ioff) - v(bbout)
print bbout_idle_rate1 thr_idle_rate1 roff_drop_rate1
* operating points of the devices whose mismatch sets the slicer offset
print @n.xana.xcmp.xmp_1.nsg13_lv_pmos[gm] @n.xana.xcmp.xmp_1.nsg13_lv_pmos[ids]
print @n.xana.xcmp.xmp_2.nsg13_lv_pmos[gm] @n.xana.xcmp.xmp_2.nsg13_lv_pmos[ids]
print @n.xana.xcmp.xmn_3.nsg13_lv_nmos[gm] @n.xana.xcmp.xmn_3.nsg13_lv_nmos[ids]
print @n.xana.xcmp.xmn_4.nsg13_lv_nmos[gm] @n.xana.xcmp.xmn_4.nsg13_lv_nmos[ids]
print @n.xana.xcmp.xmn_5.nsg13_lv_nmos[gm] @n.xana.xcmp.xmn_5.nsg13_lv_nmos[ids]
print @n.xana.xcmp.xmn_6.nsg13_lv_nmos[gm] @n.xana.xcmp.xmn_6.nsg13_lv_nmos[ids]
print @n.xana.xthr.xmp_a.nsg13_lv_pmos[gm] @n.xana.xthr.xmp_a.nsg13_lv_pmos[ids]
print @n.xana.xthr.xmp_b.nsg13_lv_pmos[gm] @n.xana.xthr.xmp_b.nsg13_lv_pmos[ids]
print @n.xana.xthr.xmn_la.nsg13_lv_nmos[gm] @n.xana.xthr.xmn_la.nsg13_lv_nmos[ids]
print @n.xana.xthr.xmn_lb.nsg13_lv_nmos[gm] @n.xana.xthr.xmn_lb.nsg13_lv_nmos[ids]
print @n.xana.xbias.xmp_off0.nsg13_lv_pmos[gm] @n.xana.xbias.xmp_off0.nsg13_lv_pmos[ids]
print @n.xana.xbias.xmp_off1.nsg13_lv_pmos[gm] @n.xana.xbias.xmp_off1.nsg13_lv_pmos[ids]
print @n.xana.xbias.xmp_ref.nsg13_lv_pmos[gm] @n.xana.xbias.xmp_ref.nsg13_lv_pmos[ids]

* .noise needs the default sparse solver; KLU gives wrong spectra
noise v(xana.xcmp.band, xana.thr) vrf dec 20 100 100meg
setplot noise1
wrdata noise_rate1.txt onoise_spectrum
setplot op1

alter vrate dc=0
op
let bbout_idle_rate0 = v(bbout)
let thr_idle_rate0 = v(xana.thr)
let roff_drop_rate0 = v(xana.ioff) - v(bbout)
print bbout_idle_rate0 thr_idle_rate0 roff_drop_rate0
noise v(xana.xcmp.band, xana.thr) vrf dec 20 100 100meg
setplot noise3
wrdata noise_rate0.txt onoise_spectrum
.endc
.end
