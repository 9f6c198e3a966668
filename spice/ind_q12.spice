* ind_q12: lumped inductor, Q = 12 at 2.45 GHz
* Not drawn, and with no corner: the kit has no inductor model.
.subckt ind_q12 a b l=1n
L1 a mid {l}
* omega0 L / Q
R1 mid b {2*3.14159265358979*2.45e9*l/12}
.ends ind_q12
