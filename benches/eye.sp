* eye: DOUT rise and fall delays for 10110 at one input level and rate, no correlator
.include ../cells/prelume_analog.spice
.param dbm = -40
.param rate = 1
.param bit = {rate > 0.5 ? 1u : 8u}
.csparam t_stop = {2u + 6.5 * bit}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 1u
vrate rate_src 0 {rate * vdd}
rrate rate_src rate 1k

* antenna: 10110 from 2 us, available power from 50 ohm, 10 ns envelope edges
* The first pulse follows idle, the second a lone zero; the first falls after a lone one,
* the second after two ones.
.param level_dbm = {dbm}
.param emf_pk = {sqrt(8 * 50 * 1e-3 * pow(10, level_dbm / 10))}
venv env 0 pwl(0 0 2u 0 {2u + 10n} 1 {2u + bit} 1 {2u + bit + 10n} 0 {2u + 2 * bit} 0 {2u + 2 * bit + 10n} 1
+ {2u + 4 * bit} 1 {2u + 4 * bit + 10n} 0)
brf emf 0 v = {emf_pk} * v(env) * sin(2 * pi * 2.44e9 * time)
rsrc emf rfin 50

xana rfin iref rate 0 leak_n dout bbout bbout vdda 0 vddd 0 prelume_analog

* no rate change; the leak is on in the operating point, as in the correlator's reset, and off
* from 1 us, since no run of ones here is long enough for the correlator to enable it
vleak leak_n 0 dc 0 pwl(0 0 1u 0 1.01u {vdd})

* Dynamic gmin stepping finds this deck's operating point at every corner and sample of the
* sign-off with a factor of 3.5; with the configuration's 2.5 some fell back to the transient solve.
.option gminfactor=3.5

.control
save v(env) v(dout)
* No XSPICE device here, so trtol itself is set to the burst's xtrtol, with the same rule.
option method=trap trtol=5
tran 1n $&t_stop
wrdata chain.txt v(dout) v(env)
.endc
