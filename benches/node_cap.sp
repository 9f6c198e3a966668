* node_cap: the drawn full line node, capacitance and Q from N to VSS at 2.45 GHz

* BIAS AND DRIVE
* VB at 0.65 vdd, as in the trombone; the decoupling MIM holds W at AC ground
Vvb vb 0 dc {0.65*vdd}
Vn n 0 dc 0 ac 1
Xt n vb w 0 line_node

* DESIGN VALUE
* The node's 362.3 fF (periodic sizing at 70 ohm, 22.5 deg) less the switch array's load at a line
* node, 119.3 fF (section bench at tt, extracted), less the 20 fF booked in trombone_node.
.csparam c_design = 223.0e-15
.option noopiter

.control
op
ac lin 1 2.45e9 2.45e9
let w0 = 2*pi*2.45e9
let y = -i(vn)
let node_c_ff = 1e15*imag(y)/w0
let node_q = imag(y)/real(y)
let node_c_dev_pct = 100*abs(node_c_ff/(1e15*c_design) - 1)
print node_c_ff node_q node_c_dev_pct
.endc
.end
