* ind_q15: lumped inductor, Q = 15 at 2.44 GHz
.subckt ind_q15 a b l=8n

* series loss sized so that 2 pi f0 L / R = 15 at f0 = 2.44 GHz
lcoil a mid {l}
rloss mid b {2*3.14159265*2.44e9*l/15}
.ends ind_q15
