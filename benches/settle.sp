* settle: okaphase phase settling after STROBE, 0 to 31 or 31 to 0, with EQ low or high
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
* HOST SEQUENCE
* One strobe a run, into state settle_to. Into 31: reset, WORD = 31, strobe. Into 0: the operating point
* holds state 31 (STROBE high, WORD = 31, the latches transparent), STROBE falls, WORD goes to 0 while
* STROBE is low, strobe. The run ends 80 ns after the strobe so that the final phase waits ten time
* constants of the fine bits' bleed node. Every PWL runs past the end: one whose last point fell inside
* the run ended it with a timestep too small.
* With EQ high (settle_eq = 1) each strobe also moves the attenuator, from E(0) to E(31) or back, as it
* moves with every phase change in the equalising mode (design review E7, architecture A3).
.param settle_to = 31 settle_eq = 0
.param from31 = {vdd*(1 - settle_to/31)}
Vrst rst 0 pwl(0 {from31} 5n {from31} 5.1n {vdd} 1u {vdd})
Vstb stb 0 pwl(0 {from31} 5n {from31} 5.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 1u 0)
Vw0 w0 0 pwl(0 {from31} 10n {from31} 10.1n {vdd - from31} 1u {vdd - from31})
Vw1 w1 0 pwl(0 {from31} 10n {from31} 10.1n {vdd - from31} 1u {vdd - from31})
Vw2 w2 0 pwl(0 {from31} 10n {from31} 10.1n {vdd - from31} 1u {vdd - from31})
Vw3 w3 0 pwl(0 {from31} 10n {from31} 10.1n {vdd - from31} 1u {vdd - from31})
Veq eq 0 dc {settle_eq*vdd}
Vw4 w4 0 pwl(0 {from31} 10n {from31} 10.1n {vdd - from31} 1u {vdd - from31})
* CARRIER, -20 dBm AVAILABLE
Vs1 src1 0 dc 0 sin(0 0.0632 2.45e9)
R1 src1 prt1 50
R2 prt2 0 50
Xdut prt1 prt2 w0 w1 w2 w3 w4 0 0 0 0 eq stb rst vdd 0 okaphase

* The default reltol stopped the slow corner at 40 ns, where WORD changes, with a timestep too small.
.option reltol=1e-4

* The varactors' charge expression overflows cosh when an operating-point iterate runs away, and an
* ngspice error voids the run: gmin steps of 1.3 from the nodesets keep the iterates in range.
.option noopiter gminfactor=1.3
.include benches/well_nodeset.spice

.csparam into = {settle_to}
.csparam eqv = {settle_eq}

.control
set filetype=ascii
shell rm -f settle.raw
tran 5p 100n 0 10p

* CARRIER, STROBE AND GATE LEVELS
let vs = v(src1)
let vout = v(prt2)
let strobe = v(stb)
let vdd = v(vdd)
let state_to = into + 0*time
let eqpin = eqv + 0*time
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
write settle.raw time vs vout strobe vdd state_to eqpin sw1_0 sw1_1 sw1_2 sw1_3 sw1_4 sw1_5 sw1_6 sw1_7 sw1_8 sw1_9 sw1_10 sw1_11 sw1_12 sw1_13 sw2_0 sw2_1 sw2_2 sw2_3 sw2_4 sw2_5 sw2_6 sw2_7 sw2_8 sw2_9 sw2_10 sw2_11 sw2_12 sw2_13 f11_byp f11_cap f22_byp f22_cap att0_byp att0_sh att1_byp att1_sh att2_byp att2_sh att3_byp att3_sh
echo "settle: written to settle.raw"
.endc
.end
