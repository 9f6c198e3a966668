* okaphase: 5-bit passive trombone phase shifter, 2.4 to 2.5 GHz
.subckt okaphase RF1 RF2 WORD0 WORD1 WORD2 WORD3 WORD4 ATT0 ATT1 ATT2 ATT3 EQ STROBE RST_N VDD VSS
* RF PATH
Xm1 RF1 l1 VSS lmatch
Xf11 l1 t0 f11_cap f11_byp VDD VSS fine_bit11
* GAIN CONTROL: 0 to 7.5 dB in 0.5 dB steps on the 70-ohm line, inside the DC block (spice/attenuator.spice)
Xatt t0 a0 att0_byp att0_sh att1_byp att1_sh att2_byp att2_sh att3_byp att3_sh VDD VSS attenuator
Xtr a0 b0
+ g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1_7 g1_8 g1_9 g1_10 g1_11 g1_12 g1_13
+ g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 g2_7 g2_8 g2_9 g2_10 g2_11 g2_12 g2_13
+ vb VDD VSS trombone
Xf22 l2 b0 f22_cap f22_byp VDD VSS fine_bit22
Xm2 RF2 l2 VSS lmatch
* VARACTOR WELL BIAS
* 0.65 VDD keeps the varactors inside the kit's gate-to-well bound at the rated input power
XRb1 VDD vb VSS sky130_fd_pr__res_high_po w=0.35 l=2260  $ 6 Mohm in all, 0.3 uA
XRb2 vb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4200
XCb vb VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1  $ 10 pF, corner near 12 kHz
* SUPPLY DECOUPLING
* 40 pF: the strobe's gate charge (8.6 pC from 31 to 0) and the deep n-wells' RF return close here
Xdec VDD VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1 m=16
* CONTROL
Xctrl WORD0 WORD1 WORD2 WORD3 WORD4 ATT0 ATT1 ATT2 ATT3 EQ STROBE RST_N
+ sw1n_0 sw1n_1 sw1n_2 sw1n_3 sw1n_4 sw1n_5 sw1n_6 sw1n_7 sw1n_8 sw1n_9 sw1n_10 sw1n_11 sw1n_12 sw1n_13
+ sw2n_0 sw2n_1 sw2n_2 sw2n_3 sw2n_4 sw2n_5 sw2n_6 sw2n_7 sw2n_8 sw2n_9 sw2n_10 sw2n_11 sw2n_12 sw2n_13
+ f11 f11_n f22 f22_n at0 at1 at2 at3 at_n0 at_n1 at_n2 at_n3 VDD VSS ctrl
* DRIVERS
Xd1_0 sw1n_0 g1_0 VDD VSS sw_driver
Xd1_1 sw1n_1 g1_1 VDD VSS sw_driver
Xd1_2 sw1n_2 g1_2 VDD VSS sw_driver
Xd1_3 sw1n_3 g1_3 VDD VSS sw_driver
Xd1_4 sw1n_4 g1_4 VDD VSS sw_driver
Xd1_5 sw1n_5 g1_5 VDD VSS sw_driver
Xd1_6 sw1n_6 g1_6 VDD VSS sw_driver
Xd1_7 sw1n_7 g1_7 VDD VSS sw_driver
Xd1_8 sw1n_8 g1_8 VDD VSS sw_driver
Xd1_9 sw1n_9 g1_9 VDD VSS sw_driver
Xd1_10 sw1n_10 g1_10 VDD VSS sw_driver
Xd1_11 sw1n_11 g1_11 VDD VSS sw_driver
Xd1_12 sw1n_12 g1_12 VDD VSS sw_driver
Xd1_13 sw1n_13 g1_13 VDD VSS sw_driver
Xd2_0 sw2n_0 g2_0 VDD VSS sw_driver
Xd2_1 sw2n_1 g2_1 VDD VSS sw_driver
Xd2_2 sw2n_2 g2_2 VDD VSS sw_driver
Xd2_3 sw2n_3 g2_3 VDD VSS sw_driver
Xd2_4 sw2n_4 g2_4 VDD VSS sw_driver
Xd2_5 sw2n_5 g2_5 VDD VSS sw_driver
Xd2_6 sw2n_6 g2_6 VDD VSS sw_driver
Xd2_7 sw2n_7 g2_7 VDD VSS sw_driver
Xd2_8 sw2n_8 g2_8 VDD VSS sw_driver
Xd2_9 sw2n_9 g2_9 VDD VSS sw_driver
Xd2_10 sw2n_10 g2_10 VDD VSS sw_driver
Xd2_11 sw2n_11 g2_11 VDD VSS sw_driver
Xd2_12 sw2n_12 g2_12 VDD VSS sw_driver
Xd2_13 sw2n_13 g2_13 VDD VSS sw_driver
Xdf11b f11 f11_byp VDD VSS sw_driver
Xdf11c f11_n f11_cap VDD VSS sw_driver
Xdf22b f22 f22_byp VDD VSS sw_driver
Xdf22c f22_n f22_cap VDD VSS sw_driver
* attenuator bit b: AT[b] high puts it in its pad state, so its bypass gate falls and its pad gate rises
Xda0b at0 att0_byp VDD VSS sw_driver
Xda0s at_n0 att0_sh VDD VSS sw_driver
Xda1b at1 att1_byp VDD VSS sw_driver
Xda1s at_n1 att1_sh VDD VSS sw_driver
Xda2b at2 att2_byp VDD VSS sw_driver
Xda2s at_n2 att2_sh VDD VSS sw_driver
Xda3b at3 att3_byp VDD VSS sw_driver
Xda3s at_n3 att3_sh VDD VSS sw_driver
.ends okaphase
