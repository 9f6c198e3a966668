* fine_bit: switched-LC phase bits (11.25 and 22.5 deg) at 70 ohm, the level above the drawn cores
* Each bit is a low-pass T (two lumped inductors P-X and X-N, shunt MIM Cs from X to Y, shunt switch
* M2 from Y to VSS) bypassed by switch M1 (P to N). fine_bit11 and fine_bit22 hold the inductors, one
* drawn core (spice/fine_bit11_core.spice, spice/fine_bit22_core.spice: switches, MIM, resistors,
* islands) and the kit's junctions of its islands and deep n-well, which the core's LVS schematic
* cannot hold. The benches simulate the core's extraction, with Magic's plain capacitors for these
* junctions dropped (scripts/merge_fingers.py), so that each is counted once (design review E4).
* Areas and perimeters measured on build/layout/fine_bit.gds (make fine-bit-layout) with KLayout:
* each island is the deep n-well less the n-well, merged.

* BOOKED WIRE LOAD, NOT DRAWN
* fF for one inductor terminal and its route to the next block: the T's X carries two, P and N one
* each (the block beside books its own side of the join). Scaled with the MIM's area coefficient, so
* that it moves with the cap corner as a plate would (as the line nodes' trombone_book).
.param fine_bit_book = 10

* 11.25 DEG BIT
.subckt fine_bit11 P N EN ENB VDD VSS l=0.542n
* l sets the step: 0.542 nH gives 11.25 deg with the drawn core and the booked loads at tt (fine_bit
* bench, about 14 deg/nH); 0.505 nH, the schematic bit's, gave 10.99 deg on the drawn core
XL1 P X ind_q12 l={l}
XL2 X N ind_q12 l={l}
Xc P N X EN ENB B1 B2 VDD VSS fine_bit11_core
* M1's island 30.47 x 8.10 um, M2's 13.19 x 8.10 um
XD1 B1 VDD island_pw2dn area=246.807 perim=77.14
XD2 B2 VDD island_pw2dn area=106.839 perim=42.58
* deep n-well 48.06 x 11.30 um
XDnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=543.078 perim=118.72
Cbx X VSS {2 * fine_bit_book * 1f * sw_cap_mim_ca / 2e-15}
Cbp P VSS {fine_bit_book * 1f * sw_cap_mim_ca / 2e-15}
Cbn N VSS {fine_bit_book * 1f * sw_cap_mim_ca / 2e-15}
.ends fine_bit11

* 22.5 DEG BIT
.subckt fine_bit22 P N EN ENB VDD VSS l=0.994n
* l sets the step: 0.994 nH gives 22.5 deg with the drawn core and the booked loads at tt (fine_bit
* bench, about 15 deg/nH); 0.962 nH, the schematic bit's, gave 22.01 deg with the loads
XL1 P X ind_q12 l={l}
XL2 X N ind_q12 l={l}
Xc P N X EN ENB B1 B2 VDD VSS fine_bit22_core
* M1's island 30.47 x 8.10 um, M2's 17.03 x 8.10 um
XD1 B1 VDD island_pw2dn area=246.807 perim=77.14
XD2 B2 VDD island_pw2dn area=137.943 perim=50.26
* deep n-well 51.90 x 11.30 um
XDnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=586.47 perim=126.4
Cbx X VSS {2 * fine_bit_book * 1f * sw_cap_mim_ca / 2e-15}
Cbp P VSS {fine_bit_book * 1f * sw_cap_mim_ca / 2e-15}
Cbn N VSS {fine_bit_book * 1f * sw_cap_mim_ca / 2e-15}
.ends fine_bit22
