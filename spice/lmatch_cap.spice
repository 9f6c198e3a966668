* lmatch_cap: the L-match's series MIM with its metal4 landings, the drawn cell (layout/lmatch_cap.tcl)
* The top plate (metal4) faces the 50-ohm port and the bottom plate (metal3) the 70-ohm line: the
* bottom plate carries the larger stray to the substrate, and on the line side that stray stands
* across the shunt inductor, where a slightly larger inductance takes it up, while a stray at the
* port would load the 50-ohm side directly, beside the integrator's pad and any ESD device.
* VSS is the substrate tap beside the plate: the plates' strays to the substrate end on it.
.subckt lmatch_cap P50 PL VSS
* two plates of 25.83 um: 2.70 pF at tt, 2 fF/um2 on (w + 0.15 um)^2, the match's 24.1 ohm at 2.45 GHz;
* two, because the kit's generator stops at 30 um a side; its full metal4 over each keeps the loss low.
XC P50 PL sky130_fd_pr__cap_mim_m3_1 W=25.83 L=25.83 MF=1 m=2
.ends lmatch_cap
