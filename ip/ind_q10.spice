* Lumped inductor, Q 10
.subckt ind_q10 a b l=1n

* series loss for Q of 10 at 2.44 GHz
l1 a mid {l}
r1 mid b {2*3.14159265*2.44e9*l/10}
.ends ind_q10
