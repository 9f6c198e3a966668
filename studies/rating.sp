* rating: okaphase input power at the varactors' long-term gate-to-well bound, one state a run
.include spice/trombone.spice
.include spice/okaphase.spice
.include spice/fine_bit.spice
.include spice/lmatch.spice
.include spice/attenuator.spice

* STATE AND LEVELS
* signoff's --at sets state; check_state also runs a third level between the two
.param state=31 check_state=31

* SUPPLY
* as in benches/p1db.sp: 1 nH and 0.5 ohm to the macro's own decoupling
Vdd vsup 0 dc {vdd}
Lsup vsup vsupl 1n
Rsup vsupl vdd 0.5
Vstb stb 0 dc {vdd}
Vrst rst 0 dc {vdd}
Vw0 w0 0 dc 0
Vw1 w1 0 dc 0
Vw2 w2 0 dc 0
Vw3 w3 0 dc 0
Vw4 w4 0 dc 0
Vs1 src1 0 dc 0 sin(0 0.01 2.45e9)
R1 src1 prt1 50
R2 prt2 0 50
* ATT = 0, EQ = 0
Xdut prt1 prt2 w0 w1 w2 w3 w4 0 0 0 0 0 stb rst vdd 0 okaphase

.csparam vddv = {vdd}
.csparam st = {state}
.csparam stcheck = {check_state}

.option noopiter gminfactor=1.3
.include benches/well_nodeset.spice

.control
set filetype=ascii
set appendwrite
shell rm -f rating.raw

* WORD BITS
* Comparisons stay out of let lines, where ngspice reads > as a redirection (design note 5).
let b0 = st - 2*floor(st/2)
let b1 = floor(st/2) - 2*floor(st/4)
let b2 = floor(st/4) - 2*floor(st/8)
let b3 = floor(st/8) - 2*floor(st/16)
let b4 = floor(st/16)
let v0 = b0*vddv
let v1 = b1*vddv
let v2 = b2*vddv
let v3 = b3*vddv
let v4 = b4*vddv
alter vw0 dc = $&v0
alter vw1 dc = $&v1
alter vw2 dc = $&v2
alter vw3 dc = $&v3
alter vw4 dc = $&v4

if st eq stcheck
  set levels = ( 12 13 14 )
else
  set levels = ( 12 14 )
end
let nlv = $#levels

foreach lvl $levels
  let amp = sqrt(400*1e-3*10^($lvl/10))
  alter @vs1[sin] = [ 0 $&amp 2.45e9 ]
  tran 5p 25n 0 10p

  * VARACTOR GATE TO WELL
  * the same reading as benches/p1db.sp, which okameas/p1db_run.py reads
  let tfirst = 25e-9 - 2*6/2.45e9
  let early = 100*(time lt tfirst)
  let vgw_lo = 100
  let vgw_at = -1
  * each node's pair: the line-side varactor (line to W) and the VSS-side one (VSS to W)
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13
    if $i = 0
      let ga = min(vecmin(v(xdut.a0) - v(xdut.xtr.xan0.w) + early), vecmin(early - v(xdut.xtr.xan0.w)))
      let gb = min(vecmin(v(xdut.b0) - v(xdut.xtr.xbn0.w) + early), vecmin(early - v(xdut.xtr.xbn0.w)))
    else
      let ga = min(vecmin(v(xdut.xtr.a$i) - v(xdut.xtr.xan{$i}.w) + early), vecmin(early - v(xdut.xtr.xan{$i}.w)))
      let gb = min(vecmin(v(xdut.xtr.b$i) - v(xdut.xtr.xbn{$i}.w) + early), vecmin(early - v(xdut.xtr.xbn{$i}.w)))
    end
    if ga lt vgw_lo
      let vgw_lo = ga
      let vgw_at = $i
    end
    if gb lt vgw_lo
      let vgw_lo = gb
      let vgw_at = $i + 14
    end
  end

  * OUTPUT
  let state = st + 0*time
  let level_dbm = $lvl + 0*time
  let n_levels = nlv + 0*time
  let vs = v(src1)
  let vout = v(prt2)
  let t_end = 25e-9 + 0*time
  let n_cycles = 6 + 0*time
  let vgw_min = vgw_lo + 0*time
  let vgw_node = vgw_at + 0*time
  let vdd = v(vdd)
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13
    let sw1_$i = v(xdut.g1_$i)
    let sw2_$i = v(xdut.g2_$i)
  end
  let f11_byp = v(xdut.f11_byp)
  let f11_cap = v(xdut.f11_cap)
  let f22_byp = v(xdut.f22_byp)
  let f22_cap = v(xdut.f22_cap)
  let att0_byp = v(xdut.att0_byp)
  let att0_sh = v(xdut.att0_sh)
  let att1_byp = v(xdut.att1_byp)
  let att1_sh = v(xdut.att1_sh)
  let att2_byp = v(xdut.att2_byp)
  let att2_sh = v(xdut.att2_sh)
  let att3_byp = v(xdut.att3_byp)
  let att3_sh = v(xdut.att3_sh)
  write rating.raw time state level_dbm n_levels vs vout t_end n_cycles vgw_min vgw_node vdd sw1_0 sw1_1 sw1_2 sw1_3 sw1_4 sw1_5 sw1_6 sw1_7 sw1_8 sw1_9 sw1_10 sw1_11 sw1_12 sw1_13 sw2_0 sw2_1 sw2_2 sw2_3 sw2_4 sw2_5 sw2_6 sw2_7 sw2_8 sw2_9 sw2_10 sw2_11 sw2_12 sw2_13 f11_byp f11_cap f22_byp f22_cap att0_byp att0_sh att1_byp att1_sh att2_byp att2_sh att3_byp att3_sh
  destroy all
end
echo "rating: levels written to rating.raw"
.endc
.end
