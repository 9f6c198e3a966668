* fine_bit: switched-LC phase bit (11.25 and 22.5 deg) at 70 ohm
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
