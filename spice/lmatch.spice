* lmatch: L-match from a 50-ohm port to the 70-ohm line
* 50 to 70 ohm at 2.45 GHz: Q = sqrt(70/50 - 1) = 0.632, series X = 50 Q = 31.6 ohm, shunt X = 70 / Q
* = 110.7 ohm
.subckt lmatch P50 PL VSS
* series C on the 50-ohm side, 31.6 ohm: the drawn MIM (spice/lmatch_cap.spice), and the port's DC
* block; its top plate faces the port, its bottom plate the line
XCser P50 PL VSS lmatch_cap
* shunt L on the line side, 110.7 ohm: 7.19 nH, and the lines' DC return; the bottom plate's stray to
* VSS stands across it
XLsh PL VSS ind_q12 l=7.19n
.ends lmatch
