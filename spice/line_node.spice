* line_node: a full line node of the trombone, the drawn tile (layout/line_node.tcl)
* The varactor pair's common well W is a port: its junction to the substrate sits a level above.
* The layout-to-schematic compare counts only m, so the fingers are m here. The benches simulate the
* same devices written with the card's vm (make node-netlist): the card holds its two fixed strays
* once a device, and m would repeat them once a finger.
.subckt line_node N VB W VSS
* 3.4 um side, centred on the section bench: most of the node is the pair and the array
XC N VSS sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1
* the pair in anti-series, 10 rows of 27 fingers each: each sees about half the line's swing
* Short 1 um fingers keep the card's poly resistance low (Q 143 at tt). Fifteen 14.4 um fingers would
* put the repeated strays under 1 % of the node at Q 14.
XV0 N W VSS sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=270
XV1 VSS W VSS sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=270
* 100 kohm to the shared bias: the wells stay isolated at RF
XRw W VB VSS sky130_fd_pr__res_high_po w=0.35 l=107
.ends line_node
