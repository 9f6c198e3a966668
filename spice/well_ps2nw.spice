* well_ps2nw: n-well to p-substrate junction
* The kit's combined library holds no ps2nw card. This is the ngspice library's, with the combined
* library's n-well junction corner (sw_nw_pw_cj, sw_func_nw_pw_cj) and rs = 900 ohm um2, as
* island_pw2dn has it: the combined library's 900e-12, divided by the area, stalls transients.
.subckt well_ps2nw a c area=1 perim=1
Dwell a c well_ps2nw_card area={area} pj={perim}
.model well_ps2nw_card d
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = {sw_nw_pw_cj*1e-12}
+ mj = 0.4509
+ pb = 0.5348
+ cjsw = {5.822e-010*1e-6*sw_func_nw_pw_cj}
+ mjsw = 0.2433
+ php = 0.5348
+ cta = 0.00165
+ ctp = 0.0008
+ tpb = 0.0022563
+ tphp = 0.00165
+ js = 4.21e-018
+ jsw = 4.94e-018
+ n = 1.0791
+ rs = 900
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.848/sw_func_nw_pw_cj}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 5.2
+ tref = 30
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
.ends well_ps2nw
