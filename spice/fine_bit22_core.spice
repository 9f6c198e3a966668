* fine_bit22_core: the drawn core of the 22.5 deg bit (layout/fine_bit.tcl), the layout-to-schematic netlist
* X is the MIM's top plate, where the level above (fine_bit22 in spice/fine_bit.spice) joins its two
* lumped inductors. The island bodies come out as ports (B1, B2): their junctions, and the deep
* n-well's, sit in the level above. VDD only ties the deep n-well round the islands.
.subckt fine_bit22_core P N X EN ENB B1 B2 VDD VSS
* SHUNT CAPACITOR: the T's shunt arm, top plate on X
XCs X Y sky130_fd_pr__cap_mim_m3_1 W=13.57 L=13.57 MF=1

* BYPASS SWITCH M1, ON AT BIT 0 (P odd strips, N even strips; 0.33 um between gates, 0.31 um at the ends)
* 60 fingers of 6 um, 2.1 ohm: wider than SW1 so that both states lose alike; bit 0 and bit 1
* lose 0.41 and 0.40 dB at 70 ohm (fine_bit bench, tt, extracted, l = 0.994 nH)
XM1 P g1 N B1 sky130_fd_pr__nfet_01v8 L=0.15 W=360 nf=60
+ ad=59.4 as=61.14 pd=379.8 ps=392.38
* tau_g 1.6 ns with the driver
XRg1 ENB g1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.2
* tau_b 1.5 ns
XRb1 B1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3

* SHUNT SWITCH M2, ON AT BIT 1 (Y odd strips, VSS even strips)
* 32 fingers: in series with Cs (about 380 fF, 170 ohm at 2.45 GHz by the card's area and edge
* terms), 32 are enough
XM2 Y g2 VSS B2 sky130_fd_pr__nfet_01v8 L=0.15 W=192 nf=32
+ ad=31.68 as=33.42 pd=202.56 ps=215.14
* l = 96 / nf2: tau_g 1.3 to 1.5 ns
XRg2 EN g2 VSS sky130_fd_pr__res_high_po w=0.35 l=3.0
XRb2 B2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3

* Y needs a DC path while M2 is off, or the operating point at -40 C stalls on leakage. 10 kohm keeps
* its time constant near 5 ns and costs about 0.01 dB in the bit's 0 state.
XRbl Y VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10
.ends fine_bit22_core
