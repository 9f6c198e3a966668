* idle: okaphase quiescent supply current (array, drivers and decoder), from a transient (DR9)
*
* A DC operating point cannot be trusted to set the latches (risk R2), so the state is set as a host
* sets it: RST_N low from 0 to 5 ns (state 0), then WORD = 21 (0b10101: a mid coarse state and the
* 11.25 deg bit) and a STROBE pulse from 12 to 22 ns. The new state reaches the switches from the
* rising edge; the longest time constant in the macro is a switch gate or body at 2 ns or less (DR9), so
* the supply current is averaged from ten of them after the strobe's falling edge, 42 ns, to 100 ns.
* Ports: RF1 and RF2 into 50 ohm, no signal. Every PWL source runs past the end of the run (as in the
* settle bench, doc/design-notes.md note 4).
* Figures: idd_ua (mean current from VDD, uA), idle_window_start_ns (where the average starts).
* The post (benches/idle_post.py) checks, at the end of the run, every gate-driver output against the
* rail the configuration rule gives for word 21, prints each one that differs, and then fails the run:
* a current taken in the wrong state is no figure (risk R2).
.include spice/trombone.spice
.include spice/okaphase.spice

* supply through a stated impedance (1 nH, 0.5 ohm): the macro's own decoupling must close the RF
* return and the strobe's gate charge (risk R7)
Vdd vsup 0 dc {vdd}
Lsup vsup vsupl 1n
Rsup vsupl vdd 0.5
Vrst rst 0 pwl(0 0 5n 0 5.1n {vdd} 200n {vdd})
Vstb stb 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0 200n 0)
* WORD = 21 from 10 ns: bits 0, 2 and 4 high
Vw0 w0 0 pwl(0 0 10n 0 10.1n {vdd} 200n {vdd})
Vw1 w1 0 dc 0
Vw2 w2 0 pwl(0 0 10n 0 10.1n {vdd} 200n {vdd})
Vw3 w3 0 dc 0
Vw4 w4 0 pwl(0 0 10n 0 10.1n {vdd} 200n {vdd})
R1 prt1 0 50
R2 prt2 0 50
Xdut prt1 prt2 w0 w1 w2 w3 w4 stb rst vdd 0 okaphase

* The varactors' charge expression overflows cosh when an operating-point iterate swings a node by
* hundreds of volts (an ngspice error voids the run): gmin stepping in steps of 1.5 from the nodesets
* keeps the iterates in range (doc/design-notes.md, note 7)
.option noopiter gminfactor=1.5
.include benches/well_nodeset.spice

.control
tran 20p 100n 0 100p
meas tran iavg avg i(vdd) from=42n to=100n
let idd_ua = -1e6*iavg
let idle_window_start_ns = 42
print idd_ua idle_window_start_ns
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
write idle.raw time word vdd sw1_0 sw1_1 sw1_2 sw1_3 sw1_4 sw1_5 sw1_6 sw1_7 sw1_8 sw1_9 sw1_10 sw1_11 sw1_12 sw1_13 sw2_0 sw2_1 sw2_2 sw2_3 sw2_4 sw2_5 sw2_6 sw2_7 sw2_8 sw2_9 sw2_10 sw2_11 sw2_12 sw2_13 f11_byp f11_cap f22_byp f22_cap
.endc
.end
