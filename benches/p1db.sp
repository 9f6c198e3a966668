* p1db: okaphase input 1-dB compression at 2.45 GHz, states 0 and 31
.include spice/trombone.spice
.include spice/okaphase.spice
.include spice/fine_bit.spice
.include spice/lmatch.spice
.include spice/attenuator.spice

* SUPPLY
* 1 nH and 0.5 ohm, so that the macro's own decoupling closes the RF return and the strobe's charge
Vdd vsup 0 dc {vdd}
Lsup vsup vsupl 1n
Rsup vsupl vdd 0.5
* STROBE high: the latches are transparent, so the operating point sets the state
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

* The varactors' charge expression overflows cosh when an operating-point iterate runs away, and an
* ngspice error voids the run: gmin steps of 1.3 from the nodesets keep the iterates in range.
.option noopiter gminfactor=1.3
.include benches/well_nodeset.spice

.control
set filetype=ascii
set appendwrite
shell rm -f p1db.raw
foreach st 0 31
  * every WORD bit high for state 31, low for state 0
  let b = vddv*$st/31
  alter vw0 dc = $&b
  alter vw1 dc = $&b
  alter vw2 dc = $&b
  alter vw3 dc = $&b
  alter vw4 dc = $&b
  * State 31 compressed at +11.4 dBm before the gain control; the attenuator's reference loss ahead of
  * the trombone moved it above +12 dBm, the old top level (design note 24)
  if $st = 0
    set levels = ( -9 -6 -3 0 3 6 9 12 14 15 16 )
  else
    set levels = ( -9 -6 -3 0 3 6 9 11 12 13 13.5 14 )
  end
  let nlv = $#levels
  foreach lvl $levels
    * open-circuit amplitude for an available power of lvl dBm: Vs = sqrt(8 x 50 x P)
    let amp = sqrt(400*1e-3*10^($lvl/10))
    alter @vs1[sin] = [ 0 $&amp 2.45e9 ]
    tran 5p 25n 0 10p

    * VARACTOR GATE TO WELL
    * 100 V added before the first window keeps that part out of vecmin
    let tfirst = 25e-9 - 2*6/2.45e9
    let early = 100*(time lt tfirst)
    let vgw_lo = 100
    let vgw_at = -1
    * each node's pair: the line-side varactor (line to W) and the VSS-side one (VSS to W)
    foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13
      * nodes a0 and b0 are the trombone's ports, named in the macro
      if $i = 0
        let ga = min(vecmin(v(xdut.a0) - v(xdut.xtr.xan0.w) + early), vecmin(early - v(xdut.xtr.xan0.w)))
        let gb = min(vecmin(v(xdut.b0) - v(xdut.xtr.xbn0.w) + early), vecmin(early - v(xdut.xtr.xbn0.w)))
      else
        * braces, because ngspice reads $i.w as a variable named i.w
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
    let state = $st + 0*time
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
    write p1db.raw time state level_dbm n_levels vs vout t_end n_cycles vgw_min vgw_node vdd sw1_0 sw1_1 sw1_2 sw1_3 sw1_4 sw1_5 sw1_6 sw1_7 sw1_8 sw1_9 sw1_10 sw1_11 sw1_12 sw1_13 sw2_0 sw2_1 sw2_2 sw2_3 sw2_4 sw2_5 sw2_6 sw2_7 sw2_8 sw2_9 sw2_10 sw2_11 sw2_12 sw2_13 f11_byp f11_cap f22_byp f22_cap att0_byp att0_sh att1_byp att1_sh att2_byp att2_sh att3_byp att3_sh
    destroy all
  end
end
echo "p1db: levels written to p1db.raw"
.endc
.end
