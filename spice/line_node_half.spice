* line_node_half: the half line node at A0 and B0, the drawn tile (layout/line_node.tcl)
* The varactor pair's common well W is a port: its junction to the substrate sits a level above.
* As in line_node, the fingers are m here and vm in the benches (make node-netlist).
.subckt line_node_half N VB W VSS
* half the full node's plate area
XC N VSS sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1
* half the full node's pair, 5 rows of 27 fingers each
XV0 N W VSS sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=135
XV1 VSS W VSS sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=135
* the full node's resistor: the wells stay isolated alike
XRw W VB VSS sky130_fd_pr__res_high_po w=0.35 l=107
.ends line_node_half
