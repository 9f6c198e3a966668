* line_node_half: the half line node at A0 and B0, the drawn tile (layout/line_node.tcl)
* The well W is a port: its n-well to substrate junction is carried a level above.
.subckt line_node_half N VB W VSS
* half the full node's area: 7.42 um x sqrt(0.5), to the 0.01 um that the generator draws
XC N VSS sky130_fd_pr__cap_mim_m3_1 W=2.33 L=2.33 MF=1
* half of 126 fingers, drawn as 7 rows of 9
XV0 N W VSS sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=54
* 26 um x sqrt(0.5), likewise
XCd W VSS sky130_fd_pr__cap_mim_m3_1 W=18.39 L=18.39 MF=1
* the full node's resistor: the wells stay isolated alike
XRw W VB VSS sky130_fd_pr__res_high_po w=0.35 l=107
.ends line_node_half
