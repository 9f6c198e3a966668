* okaphase: the top of the 5-bit passive trombone phase shifter, 2.4 to 2.5 GHz. Wiring only.
*
*  RF1 - lmatch - fine_bit 11.25 - A0 [trombone, 14 cells] B0 - fine_bit 22.5 - lmatch - RF2
*  WORD[4:0] STROBE RST_N - ctrl (latches + decoder, kit cells) - 32 sw_driver - gate resistors
*
* State w = WORD: insertion phase grows by w x 11.25 deg. w[4:2] = k selects the trombone's
* connection cell (45 deg steps), w[1] the 22.5 deg bit, w[0] the 11.25 deg bit.
* The ports are interchangeable (the network is reciprocal); each has a series MIM (the DC block).
* The driver outputs g1_i, g2_i (cells) and f11_byp, f11_cap, f22_byp, f22_cap (fine bits) are the
* nets that every RF bench checks against the configuration rule (design review DR4, risk R2).
* Ports: RF1 RF2 WORD0..WORD4 STROBE RST_N VDD VSS.
.subckt okaphase RF1 RF2 WORD0 WORD1 WORD2 WORD3 WORD4 STROBE RST_N VDD VSS
* RF path
Xm1 RF1 l1 VSS lmatch
* 11.25 deg bit at port 1: EN (f11_cap) high when w[0] = 1, ENB (f11_byp) high when w[0] = 0
Xf11 l1 a0 f11_cap f11_byp VDD VSS fine_bit l=0.505n s=9.84 nf1=60 nf2=24
Xtr a0 b0
+ g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1_7 g1_8 g1_9 g1_10 g1_11 g1_12 g1_13
+ g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 g2_7 g2_8 g2_9 g2_10 g2_11 g2_12 g2_13
+ vb VDD VSS trombone
* 22.5 deg bit at port 2
Xf22 l2 b0 f22_cap f22_byp VDD VSS fine_bit l=0.962n s=13.57 nf1=60 nf2=32
Xm2 RF2 l2 VSS lmatch
* varactor well bias, vb = 0.65 VDD (design review V1): 6 Mohm of res_high_po draws 0.3 uA at 1.8 V.
* Both legs track in corner and temperature, so the ratio holds.
XRb1 VDD vb VSS sky130_fd_pr__res_high_po w=0.35 l=2260
XRb2 vb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4200
* 10 pF on vb holds it against supply noise above about 12 kHz (with the divider's 1.4 Mohm)
XCb vb VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
* supply decoupling, 40 pF: a strobe from 31 to 0 takes about 8.6 pC within the gate time constants, and
* the deep n-wells return the islands' RF current to VDD; both close here rather than through the supply
Xdec VDD VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1 m=16
* control: latch register and decoder, kit cells (generated netlist)
Xctrl WORD0 WORD1 WORD2 WORD3 WORD4 STROBE RST_N
+ sw1n_0 sw1n_1 sw1n_2 sw1n_3 sw1n_4 sw1n_5 sw1n_6 sw1n_7 sw1n_8 sw1n_9 sw1n_10 sw1n_11 sw1n_12 sw1n_13
+ sw2n_0 sw2n_1 sw2n_2 sw2n_3 sw2n_4 sw2n_5 sw2n_6 sw2n_7 sw2n_8 sw2n_9 sw2n_10 sw2n_11 sw2n_12 sw2n_13
+ f11 f11_n f22 f22_n VDD VSS ctrl
* drivers: each inverts the decoder's "switch off" into the gate level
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
* fine bits: F11 = w[0] drives the bypass (on when w[0] = 0), F11_N the shunt-C switch; likewise F22
Xdf11b f11 f11_byp VDD VSS sw_driver
Xdf11c f11_n f11_cap VDD VSS sw_driver
Xdf22b f22 f22_byp VDD VSS sw_driver
Xdf22c f22_n f22_cap VDD VSS sw_driver
.ends okaphase
