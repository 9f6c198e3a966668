* ind_q12: lumped inductor, Q = 12 at 2.45 GHz
* Not drawn, and with no corner: the kit has no inductor model.
* A global .param cannot override a subcircuit's own default, so the default reads the global
* ind_q12_q, which a study's corner sets again (studies/inductor_q.toml). The product's value is 12.
.param ind_q12_q = 12
.subckt ind_q12 a b l=1n q={ind_q12_q}
L1 a mid {l}
* omega0 L / Q
R1 mid b {2*3.14159265358979*2.45e9*l/q}
.ends ind_q12
