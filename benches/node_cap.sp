* node_cap: the drawn line nodes against the netlist that the product simulates, at 2.45 GHz

* BIAS AND DRIVE
* W and VB held at 0.65 vdd by a source: the pair's common well is then an AC ground, so Magic's plain
* capacitor for the well's junction, which this extraction keeps, does not enter the figure.
Vw w 0 dc {0.65*vdd}
Vn n 0 dc 0 ac 1
Xt n w w 0 line_node
Vh h 0 dc 0 ac 1
Xh h w w 0 line_node_half

* DESIGN VALUES
* The same measurement on the tiles' schematics with the wiring that trombone_node writes beside
* them (50.4 fF N to W and 10.4 fF N to VSS, 26.1 and 9.1 fF in the half node), at tt.
.csparam c_design = 346.27e-15
.csparam c_half_design = 179.06e-15
.option noopiter

.control
op
ac lin 1 2.45e9 2.45e9
let w0 = 2*pi*2.45e9
let node_c_ff = 1e15*imag(-i(vn))/w0
let node_q = imag(-i(vn))/real(-i(vn))
let node_c_dev_pct = 100*abs(node_c_ff/(1e15*c_design) - 1)
let node_half_c_ff = 1e15*imag(-i(vh))/w0
let node_half_c_dev_pct = 100*abs(node_half_c_ff/(1e15*c_half_design) - 1)
print node_c_ff node_q node_c_dev_pct node_half_c_ff node_half_c_dev_pct
.endc
.end
