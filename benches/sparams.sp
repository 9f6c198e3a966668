* sparams: okaphase, 32 states, 2-port S-parameters over 2.40 to 2.50 GHz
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
* STROBE high: the latches are transparent, so the operating point sets each state
Vstb stb 0 dc {vdd}
Vrst rst 0 dc {vdd}
Vw0 w0 0 dc 0
Vw1 w1 0 dc 0
Vw2 w2 0 dc 0
Vw3 w3 0 dc 0
Vw4 w4 0 dc 0
Va0 a0 0 dc 0
Va1 a1 0 dc 0
Va2 a2 0 dc 0
Va3 a3 0 dc 0
Veq eq 0 dc {sparams_eq * vdd}
* WHAT THE RUN SWEEPS
* sparams_sweep = 0: the 32 phase states (WORD) at ATT = 0, EQ = sparams_eq (the locked rows, EQ = 0;
* the sparams_eq bench, EQ = 1). sparams_sweep = 1: the 16 attenuation states (ATT) at WORD =
* sparams_word, EQ = 0 (the atten bench at WORD = 0; make gain-sweep at every WORD). sparams_srcstep
* picks the operating point's method (below). Those run this deck with the line below changed
* (benches/side_by_side.py, studies/gain_sweep.py).
.param sparams_eq = 0 sparams_sweep = 0 sparams_word = 0 sparams_srcstep = 0
* PORTS
* Each port source holds its 50 ohm (z0), so that one sp analysis drives both ports from one
* operating point.
Vp1 prt1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 prt2 0 dc 0 ac 1 portnum 2 z0 50
Xdut prt1 prt2 w0 w1 w2 w3 w4 a0 a1 a2 a3 eq stb rst vdd 0 okaphase

* BAND
* A study's corner can set these again (studies/s2p.toml), because signoff writes its values after the deck.
.param sparams_start_hz = 2.40e9
.param sparams_stop_hz = 2.50e9
.param sparams_points = 11

.csparam vddv = {vdd}
.csparam eqv = {sparams_eq}
.csparam sweep = {sparams_sweep}
.csparam sweep_word = {sparams_word}
.csparam srcstep = {sparams_srcstep}
.csparam band_start = {sparams_start_hz}
.csparam band_stop = {sparams_stop_hz}
.csparam band_points = {sparams_points}

* The varactors' charge expression overflows cosh when an operating-point iterate runs away, and an
* ngspice error voids the run: gmin steps of 1.3 from the nodesets keep the iterates in range.
.option noopiter gminfactor=1.3
.include benches/well_nodeset.spice
* The sp analysis keeps its operating point as a plot of its own, where the gate levels are read.
.option keepopinfo

.control
set filetype=ascii
set appendwrite
shell rm -f sparams.raw
* sparams_srcstep = 1: each state's operating point by source stepping, not by gmin steps. The EQ run
* at fast takes it: there dynamic gmin stepping failed from most states and the varactors' cosh
* overflowed on the way (an ngspice error, which voids the run), while source stepping erred at tt
* and slow (design note 24). Every other run keeps the gmin steps.
if srcstep = 1
  option gminsteps=0
end
foreach st 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  if $st > 15 and sweep = 1
    break
  end
  let wd = $st*(1 - sweep) + sweep_word*sweep
  let at = $st*sweep
  * WORD BITS
  let b0 = wd - 2*floor(wd/2)
  let b1 = floor(wd/2) - 2*floor(wd/4)
  let b2 = floor(wd/4) - 2*floor(wd/8)
  let b3 = floor(wd/8) - 2*floor(wd/16)
  let b4 = floor(wd/16)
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
  * ATT BITS
  let c0 = (at - 2*floor(at/2))*vddv
  let c1 = (floor(at/2) - 2*floor(at/4))*vddv
  let c2 = (floor(at/4) - 2*floor(at/8))*vddv
  let c3 = floor(at/8)*vddv
  alter va0 dc = $&c0
  alter va1 dc = $&c1
  alter va2 dc = $&c2
  alter va3 dc = $&c3

  * S-PARAMETERS
  sp lin $&band_points $&band_start $&band_stop
  let word = wd + 0*real(frequency)
  let att = at + 0*real(frequency)
  write sparams.raw frequency word att s_1_1 s_2_1 s_1_2 s_2_2

  * GATE LEVELS
  * The plot before the sp plot is the operating point that sp kept ("AC Operating Point"), and the
  * post checks that name.
  setplot previous
  let word = wd
  let att = at
  let eqpin = eqv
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
  write sparams.raw word att eqpin vdd sw1_0 sw1_1 sw1_2 sw1_3 sw1_4 sw1_5 sw1_6 sw1_7 sw1_8 sw1_9 sw1_10 sw1_11 sw1_12 sw1_13 sw2_0 sw2_1 sw2_2 sw2_3 sw2_4 sw2_5 sw2_6 sw2_7 sw2_8 sw2_9 sw2_10 sw2_11 sw2_12 sw2_13 f11_byp f11_cap f22_byp f22_cap att0_byp att0_sh att1_byp att1_sh att2_byp att2_sh att3_byp att3_sh
  destroy all
end
echo "sparams: the states written to sparams.raw"
.endc
.end
