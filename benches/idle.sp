* idle: okaphase quiescent supply current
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
* The latches are set by reset and a strobe, as a host sets them: an operating point can't be trusted
* to set them.
Vrst rst 0 pwl(0 0 5n 0 5.1n {vdd} 200n {vdd})
Vstb stb 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0 200n 0)
* WORD = 21
Vw0 w0 0 pwl(0 0 10n 0 10.1n {vdd} 200n {vdd})
Vw1 w1 0 dc 0
Vw2 w2 0 pwl(0 0 10n 0 10.1n {vdd} 200n {vdd})
Vw3 w3 0 dc 0
Vw4 w4 0 pwl(0 0 10n 0 10.1n {vdd} 200n {vdd})
R1 prt1 0 50
R2 prt2 0 50
* ATT = 0, EQ = 0
Xdut prt1 prt2 w0 w1 w2 w3 w4 0 0 0 0 0 stb rst vdd 0 okaphase

* The varactors' charge expression overflows cosh when an operating-point iterate runs away, and an
* ngspice error voids the run: gmin steps of 1.3 from the nodesets keep the iterates in range.
.option noopiter gminfactor=1.3
.include benches/well_nodeset.spice

.control
tran 20p 100n 0 100p
* from ten gate time constants after STROBE falls
meas tran iavg avg i(vdd) from=42n to=100n
let idd_ua = -1e6*iavg
let idle_window_start_ns = 42
print idd_ua idle_window_start_ns

* GATE LEVELS
set filetype=ascii
shell rm -f idle.raw
let word = 21 + 0*time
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
write idle.raw time word vdd sw1_0 sw1_1 sw1_2 sw1_3 sw1_4 sw1_5 sw1_6 sw1_7 sw1_8 sw1_9 sw1_10 sw1_11 sw1_12 sw1_13 sw2_0 sw2_1 sw2_2 sw2_3 sw2_4 sw2_5 sw2_6 sw2_7 sw2_8 sw2_9 sw2_10 sw2_11 sw2_12 sw2_13 f11_byp f11_cap f22_byp f22_cap att0_byp att0_sh att1_byp att1_sh att2_byp att2_sh att3_byp att3_sh
.endc
.end
