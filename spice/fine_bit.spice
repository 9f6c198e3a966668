* fine_bit: switched-LC phase bits (11.25 and 22.5 deg) at 70 ohm, the level above the drawn cores
* Each bit is a low-pass T (two lumped inductors P-X and X-N, shunt MIM Cs from X to Y, shunt switch
* M2 from Y to VSS) bypassed by switch M1 (P to N). fine_bit11 and fine_bit22 hold the inductors, one
* drawn core (spice/fine_bit11_core.spice, spice/fine_bit22_core.spice: switches, MIM, resistors,
* islands) and the kit's junctions of its islands and deep n-well, which the core's LVS schematic
* cannot hold. The benches simulate the core's extraction, with Magic's plain capacitors for these
* junctions dropped (scripts/merge_fingers.py), so that each is counted once (design review E4).
* Areas and perimeters measured on build/layout/fine_bit.gds (make fine-bit-layout) with KLayout:
* each island is the deep n-well less the n-well, merged.

* 11.25 DEG BIT
.subckt fine_bit11 P N EN ENB VDD VSS l=0.505n
* l sets the step: 0.505 nH gives 10.99 deg with the drawn core at tt, 0.523 nH would give 11.25
* (fine_bit bench; 11.23 deg for the schematic bit at 0.505 nH)
XL1 P X ind_q12 l={l}
XL2 X N ind_q12 l={l}
Xc P N X EN ENB B1 B2 VDD VSS fine_bit11_core
* M1's island 30.47 x 8.10 um, M2's 13.19 x 8.10 um
XD1 B1 VDD island_pw2dn area=246.807 perim=77.14
XD2 B2 VDD island_pw2dn area=106.839 perim=42.58
* deep n-well 48.06 x 11.30 um
XDnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=543.078 perim=118.72
.ends fine_bit11

* 22.5 DEG BIT
.subckt fine_bit22 P N EN ENB VDD VSS l=0.962n
* l sets the step: 0.962 nH gives 22.51 deg with the drawn core at tt (fine_bit bench; 22.52 deg for
* the schematic bit)
XL1 P X ind_q12 l={l}
XL2 X N ind_q12 l={l}
Xc P N X EN ENB B1 B2 VDD VSS fine_bit22_core
* M1's island 30.47 x 8.10 um, M2's 17.03 x 8.10 um
XD1 B1 VDD island_pw2dn area=246.807 perim=77.14
XD2 B2 VDD island_pw2dn area=137.943 perim=50.26
* deep n-well 51.90 x 11.30 um
XDnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=586.47 perim=126.4
.ends fine_bit22

* THE SCHEMATIC BIT
* spice/okaphase.spice still instantiates this one, with estimated junction areas and no wiring,
* until the drawn bits above take its place there.
.subckt fine_bit P N EN ENB VDD VSS l=0.503n s=9.84 nf1=60 nf2=24

* LOW-PASS T
XL1 P X ind_q12 l={l}
XL2 X N ind_q12 l={l}
XCs X Y sky130_fd_pr__cap_mim_m3_1 W={s} L={s} MF=1

* BYPASS SWITCH, ON AT BIT 0
* 60 fingers of 6 um, 2.1 ohm: wider than SW1 so that both states lose alike (within 0.06 dB)
XM1 P g1 N b1 sky130_fd_pr__nfet_01v8 L=0.15 W={nf1 * 6} nf={nf1}
+ ad={floor((nf1 + 1) / 2) * 6 * 0.29} as={floor((nf1 + 2) / 2) * 6 * 0.29}
+ pd={2 * floor((nf1 + 1) / 2) * 6.29} ps={2 * floor((nf1 + 2) / 2) * 6.29}
* tau_g 1.6 ns with the driver
XRg1 ENB g1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.2
* tau_b 1.5 ns
XRb1 b1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3
XD1 b1 VDD island_pw2dn area={(nf1 * 0.44 + 1.5) * 7.5} perim={2 * (nf1 * 0.44 + 9)}

* SHUNT SWITCH, ON AT BIT 1
* in series with Cs (360 ohm for 11.25 deg), so 24 or 32 fingers are enough
XM2 Y g2 VSS b2 sky130_fd_pr__nfet_01v8 L=0.15 W={nf2 * 6} nf={nf2}
+ ad={floor((nf2 + 1) / 2) * 6 * 0.29} as={floor((nf2 + 2) / 2) * 6 * 0.29}
+ pd={2 * floor((nf2 + 1) / 2) * 6.29} ps={2 * floor((nf2 + 2) / 2) * 6.29}
* tau_g 1.3 to 1.5 ns
XRg2 EN g2 VSS sky130_fd_pr__res_high_po w=0.35 l={96 / nf2}
XRb2 b2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3
XD2 b2 VDD island_pw2dn area={(nf2 * 0.44 + 1.5) * 7.5} perim={2 * (nf2 * 0.44 + 9)}

* Y needs a DC path while M2 is off, or the operating point at -40 C stalls on leakage. 10 kohm keeps
* its time constant near 5 ns and costs about 0.01 dB in the bit's 0 state.
XRbl Y VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10

* deep n-well of the bit, twice the islands' planned area
XDnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area={2 * 7.5 * ((nf1 + nf2) * 0.44 + 3)} perim={2 * ((nf1 + nf2) * 0.44 + 30)}
.ends fine_bit
