* section: one trombone line node with its switch, capacitance split and delay per section (DR1, DR6)
*
* Cell 5 of a switch_array in propagation mode (SW1 off, SW2 on: M_5 grounded), every other line node
* held at AC ground, so the admittance at A_5 is that of one off SW1 with its floating gate and body.
* Beside it, one full trombone_node (MIM + estimated wiring) and one with the MIM alone.
* The node-effective split of the switch's load at 2.45 GHz:
*   overlap:  (cgdo + intrinsic cgd) x (1 - v(gate) / v(A)), the gate floating behind its resistor
*   junction: capbd x (1 - v(body) / v(A)), the body floating behind its resistor; the island diode
*             sits on the body node and shows here through v(body). Its own value is printed too.
* The delay per section follows from the node total C and the section's L (periodic structure):
*   theta = 2 asin(omega sqrt(L C) / 2); target 22.5 deg at 2.45 GHz.
* Figures: section_node_c_ff (total), section_mim_c_ff, section_wire_c_ff (estimate),
* section_switch_c_ff (measured), section_overlap_c_ff, section_junction_c_ff (node-effective),
* section_island_diode_c_ff (element), section_phase_deg, section_delay_ps,
* section_delay_dev_pct = |theta / 22.5 deg - 1| x 100 (the project's own stretch row).
.include spice/trombone.spice

Vdd vdd 0 dc {vdd}
Vg1 g1 0 dc 0
Vg2 g2 0 dc {vdd}
Va a 0 dc 0 ac 1
Xsa 0 0 0 0 0 a 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ g1 g1 g1 g1 g1 g1 g1 g1 g1 g1 g1 g1 g1 g1
+ g2 g2 g2 g2 g2 g2 g2 g2 g2 g2 g2 g2 g2 g2 vdd 0 switch_array
Vn n 0 dc 0 ac 1
Xn n 0 trombone_node half=0 wire=1
Vm m 0 dc 0 ac 1
Xm m 0 trombone_node half=0 wire=0

* the section inductance, from trombone.spice, as a vector for the control block
.csparam lsec = {trombone_l}

.control
op
let cgdo = @m.xsa.xc5.xsw1a.xm.msky130_fd_pr__nfet_01v8[cgdo]
let cgdi = -@m.xsa.xc5.xsw1a.xm.msky130_fd_pr__nfet_01v8[cgd]
let cbd = @m.xsa.xc5.xsw1a.xm.msky130_fd_pr__nfet_01v8[capbd]
let cisl = @d.xsa.xc5.xsw1a.xdpw.dsky130_fd_pr__model__parasitic__diode_pw2dn[cd]
ac lin 1 2.45e9 2.45e9
let w0 = 2*pi*2.45e9
let section_switch_c_ff = 1e15*imag(-i(va))/w0
let section_mim_c_ff = 1e15*imag(-i(vm))/w0
let section_wire_c_ff = 1e15*imag(-i(vn))/w0 - section_mim_c_ff
let section_node_c_ff = section_switch_c_ff + section_mim_c_ff + section_wire_c_ff
let section_overlap_c_ff = 1e15*(op1.cgdo + op1.cgdi)*real(1 - v(xsa.xc5.xsw1a.gi)/v(a))
let section_junction_c_ff = 1e15*op1.cbd*real(1 - v(xsa.xc5.xsw1a.pw)/v(a))
let section_island_diode_c_ff = 1e15*op1.cisl
let x = w0*sqrt(lsec*section_node_c_ff*1e-15)/2
let section_phase_deg = 2*atan(x/sqrt(1 - x*x))*180/pi
let section_delay_ps = 1e12*section_phase_deg/360/2.45e9
let section_delay_dev_pct = 100*abs(section_phase_deg/22.5 - 1)
print section_node_c_ff section_mim_c_ff section_wire_c_ff section_switch_c_ff
print section_overlap_c_ff section_junction_c_ff section_island_diode_c_ff
print section_phase_deg section_delay_ps section_delay_dev_pct
.endc
.end
