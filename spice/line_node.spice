* line_node: a full line node of the trombone, the drawn tile (layout/line_node.tcl)
* The varactor pair's common well W is a port: its junction to the substrate sits a level above.
.subckt line_node N VB W VSS
* 2.7 um side, centred on the section bench: most of the node is the pair and the array
XC N VSS sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 MF=1
* the pair in anti-series, 8 rows of 27 fingers each: each sees about half the line's swing
XV0 N W VSS sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=216
XV1 VSS W VSS sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=216
* 100 kohm to the shared bias: the wells stay isolated at RF
XRw W VB VSS sky130_fd_pr__res_high_po w=0.35 l=107
.ends line_node
