* fine_bit: a switched-LC phase bit of okaphase (the 11.25 and 22.5 deg bits), at Z_L = 70 ohm.
*
*        P ---+--- L1 ---+--- L2 ---+--- N
*             |          X          |
*             +--- M1 ---|----------+       M1: bypass, on when the bit is 0 (ENB high)
*                        Cs                 Cs: cap_mim_m3_1 from X to Y
*                        Y --- M2 --- VSS   M2: on when the bit is 1 (EN high)
*
* Bit 1: M1 off, M2 on: a low-pass T of L1, Cs, L2 at 70 ohm, phase theta_b.
* Bit 0: M1 on: P and N joined through Ron; Cs hangs off X through the off M2 (a small load).
* Starting values, from the T at Z_L = 70 ohm: omega L = Z_L tan(theta / 2), omega C = sin(theta) / Z_L
* (11.25 deg: L = 0.45 nH, C = 0.18 pF; 22.5 deg: L = 0.91 nH, C = 0.36 pF). The instance values are
* set so that bit 1 less bit 0 is the bit's phase at 2.45 GHz, measured on this schematic at tt: the
* bit-0 path keeps some phase of its own (M1's off capacitance across L1 + L2, Cs through the off M2).
* Not true-time delay: the step grows with f a little faster than a delay (architecture, risk R5).
*
* Switches as in the switch_array (design review DR2): each nfet_01v8 in its own p-well island inside
* a deep n-well (here one well for the bit), gate and body through res_high_po, ad/as/pd/ps given,
* island and well diodes from the planned geometry (fingers of 6 um at 0.44 um pitch).
*
* Ports: P N (line), EN (driver output: bit is 1), ENB (driver output: bit is 0), VDD (deep n-well), VSS.
* Parameters: l (each of L1, L2), s (Cs side, um), nf1 (M1 fingers), nf2 (M2 fingers).
.subckt fine_bit P N EN ENB VDD VSS l=0.503n s=9.84 nf1=60 nf2=24
XL1 P X ind_q12 l={l}
XL2 X N ind_q12 l={l}
* Cs: the T's shunt capacitor, about 2.04 fF/um2
XCs X Y sky130_fd_pr__cap_mim_m3_1 W={s} L={s} MF=1
* M1, the bypass: 60 fingers of 6 um, Ron = 2.1 ohm (0.13 dB in a 70-ohm line): wider than the array's
* SW1 so that bit 0 loses about what bit 1 does (within 0.06 dB at tt)
XM1 P g1 N b1 sky130_fd_pr__nfet_01v8 L=0.15 W={nf1 * 6} nf={nf1}
+ ad={floor((nf1 + 1) / 2) * 6 * 0.29} as={floor((nf1 + 2) / 2) * 6 * 0.29}
+ pd={2 * floor((nf1 + 1) / 2) * 6.29} ps={2 * floor((nf1 + 2) / 2) * 6.29}
* gate 2.16 kohm (tau_g about 1.6 ns: the 0.63 pF gate through it and the driver's 0.4 kohm), body
* 3.95 kohm (tau_b about 1.5 ns)
XRg1 ENB g1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.2
XRb1 b1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3
XD1 b1 VDD island_pw2dn area={(nf1 * 0.44 + 1.5) * 7.5} perim={2 * (nf1 * 0.44 + 9)}
* M2 grounds Cs: its Ron sits in series with Cs (X_C = 360 ohm for the 11.25 bit), so it can be
* narrower than M1: 24 fingers (W = 144 um, Ron = 5.3 ohm) for 11.25 deg, 32 for 22.5 deg
XM2 Y g2 VSS b2 sky130_fd_pr__nfet_01v8 L=0.15 W={nf2 * 6} nf={nf2}
+ ad={floor((nf2 + 1) / 2) * 6 * 0.29} as={floor((nf2 + 2) / 2) * 6 * 0.29}
+ pd={2 * floor((nf2 + 1) / 2) * 6.29} ps={2 * floor((nf2 + 2) / 2) * 6.29}
* gate: l = 96 / nf2 um keeps tau_g at 1.3 to 1.5 ns with the driver (0.25 pF through 4.9 kohm for 24
* fingers, 0.34 pF through 3.95 kohm for 32); body 3.95 kohm, tau_b under 1 ns
XRg2 EN g2 VSS sky130_fd_pr__res_high_po w=0.35 l={96 / nf2}
XRb2 b2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3
XD2 b2 VDD island_pw2dn area={(nf2 * 0.44 + 1.5) * 7.5} perim={2 * (nf2 * 0.44 + 9)}
* Rbl: bleeds Y to VSS, so that Y has a DC level (0 V) while M2 is off; without it Y sits on
* leakage alone, and at -40 C the operating point needs gmin stepping and can stall. 10 kohm: with Cs
* and M2's drain a time constant of about 5 ns (41 kohm gave 22 ns, the slowest node in the macro
* and the settle bench's length); against M2's off reactance of about 1 kohm it costs about 0.01 dB in
* the bit's 0 state
XRbl Y VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10
* the bit's deep n-well to substrate: twice the two islands' area, planned
XDnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area={2 * 7.5 * ((nf1 + nf2) * 0.44 + 3)} perim={2 * ((nf1 + nf2) * 0.44 + 30)}
.ends fine_bit
