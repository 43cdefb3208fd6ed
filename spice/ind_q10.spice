* ind_q10: lumped inductor, Q of 10 at 2.44 GHz
.subckt ind_q10 a b l=1n
* series loss sets Q and is also the DC resistance
L1 a mid {l}
R1 mid b {2*3.14159265*2.44e9*l/10}
.ends ind_q10
