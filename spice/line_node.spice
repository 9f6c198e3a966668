* line_node: one full line node of the trombone, the drawn tile (layout/line_node.tcl)
* The well W is a port: its n-well to substrate junction is carried a level above.
.subckt line_node N VB W VSS
* 7.42 um side (trombone_s), centred on the section bench
XC N VSS sky130_fd_pr__cap_mim_m3_1 W=3.3 L=3.3 MF=1
* 126 fingers of 1 x 0.18 um (trombone_nv), drawn as 14 rows of 9
XV0 N W VSS sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=108
* 26 um side (trombone_sd), about 11 times the varactor
XCd W VSS sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1
* isolates the wells from one another at RF; drawn as four pieces of 26.75 um
XRw W VB VSS sky130_fd_pr__res_high_po w=0.35 l=107
.ends line_node
