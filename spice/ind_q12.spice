* ind_q12: lumped inductor with Q = 12 at 2.45 GHz (okaphase)
* Not drawn: the specification puts the inductors outside the drawn core, as lumped models.
* Model: ideal L with a series R = 2 pi f0 L / Q, f0 = 2.45 GHz, Q = 12. A series R gives Q = 12 at f0
* only (Q grows with f as omega L / R): over 2.40 to 2.50 GHz it spans 11.8 to 12.2.
* No process or temperature corner: the kit has no inductor model.
* Ports: a b. Parameter: l (henry).
.subckt ind_q12 a b l=1n
L1 a mid {l}
* R = omega0 L / Q
R1 mid b {2*3.14159265358979*2.45e9*l/12}
.ends ind_q12
