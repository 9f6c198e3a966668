* lmatch: the L-match of okaphase from a 50-ohm port to the 70-ohm line.
*
*   P50 ---| Cser |---+--- PL
*                     |
*                  Lsh (ind_q12)
*                     |
*                    VSS
*
* An L-section for 50 to 70 ohm: Q = sqrt(70 / 50 - 1) = 0.632. The series element sits at the
* low (50 ohm) side, the shunt at the high (70 ohm) side: X_ser = Q x 50 = 31.6 ohm, a capacitor,
* C = 2.05 pF; X_sh = 70 / Q = 110.7 ohm, an inductor, L = 7.19 nH.
* Cser is the port's DC block (no DC path from either port into the macro), and Lsh holds every line
* node at 0 V DC. Lsh with Q = 12 costs about 0.25 dB (its 9.2 ohm series R against 110.7 ohm).
* Ports: P50 (50-ohm side), PL (line side), VSS.
.subckt lmatch P50 PL VSS
* Cser: cap_mim_m3_1, about 2.04 fF/um2 at tt: 31.7 um x 31.7 um is 2.05 pF
XCser P50 PL sky130_fd_pr__cap_mim_m3_1 W=31.7 L=31.7 MF=1
* Lsh: 7.19 nH, Q = 12, not drawn
XLsh PL VSS ind_q12 l=7.19n
.ends lmatch
