* lmatch: L-match from a 50-ohm port to the 70-ohm line
.subckt lmatch P50 PL VSS
* series C on the 50-ohm side, 31.6 ohm: 2.05 pF, and the port's DC block
XCser P50 PL sky130_fd_pr__cap_mim_m3_1 W=31.7 L=31.7 MF=1
* shunt L on the line side, 110.7 ohm: 7.19 nH, and the lines' DC return
XLsh PL VSS ind_q12 l=7.19n
.ends lmatch
