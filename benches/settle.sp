* settle: okaphase phase settling after the strobe (stretch row: within 2 deg 5 ns after STROBE rises)
*
* A small 2.45 GHz carrier (-20 dBm available) at port 1, port 2 into 50 ohm. The host's sequence:
*   RST_N low 0 to 5 ns (state 0); WORD = 31 from 10 ns; STROBE high 20 to 30 ns (0 to 31);
*   WORD = 0 from 40 ns, while STROBE is low (the latches must hold 31); STROBE high 100 to 110 ns
*   (31 to 0); end at 180 ns.
* The post (benches/settle_post.py) takes the output phase against the source from two carrier cycles
* starting 5 ns after each rising edge, and the final phase from the last two cycles before the next
* edge (or the end). The edges are 80 ns apart because the final phase must wait for ten time
* constants of the slowest node, the fine bits' bleed node (fine_bit XRbl, 10 kohm, with Cs and M2's
* drain): about 5.4 ns at tt and 7 ns at slow, scaled from the 22 ns read off the phase's tail with
* the earlier 41 kohm. The switches' gates and bodies (2 ns, DR9) and the supply's 1 nH against the
* macro's 40 pF (4 ns) are faster.
* reltol = 1e-4 (the default is 1e-3): with the default the slow corner's run stopped at 40 ns, where
* WORD changes, with "timestep too small"; Gear integration stopped at 60 ns (doc/design-notes.md,
* note 4).
* The 32 gate-driver outputs go into the raw file too: the post checks them against the rule for
* state 31 just before the second strobe and for state 0 at the end (risk R2), and prints no figure
* when one differs. vdd is the VDD pin after the supply's 1 nH and 0.5 ohm; the post prints its droop
* after each strobe (design review V5).
* Step at most 10 ps. Every PWL source runs past the end (1 us): a source whose last point falls
* inside the run left ngspice a timestep too small at the last step. Output: settle.raw (time, vs,
* vout, strobe, vdd and the gates).
.include spice/trombone.spice
.include spice/okaphase.spice

* supply through a stated impedance (1 nH, 0.5 ohm): the macro's own decoupling must close the RF
* return and the strobe's gate charge (risk R7)
Vdd vsup 0 dc {vdd}
Lsup vsup vsupl 1n
Rsup vsupl vdd 0.5
Vrst rst 0 pwl(0 0 5n 0 5.1n {vdd} 1u {vdd})
Vstb stb 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 1u 0)
Vw0 w0 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0 1u 0)
Vw1 w1 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0 1u 0)
Vw2 w2 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0 1u 0)
Vw3 w3 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0 1u 0)
Vw4 w4 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0 1u 0)
* -20 dBm available: Vs = sqrt(8 x 50 x 10 uW) = 63.2 mV
Vs1 src1 0 dc 0 sin(0 0.0632 2.45e9)
R1 src1 prt1 50
R2 prt2 0 50
Xdut prt1 prt2 w0 w1 w2 w3 w4 stb rst vdd 0 okaphase

.option reltol=1e-4

* The varactors' charge expression overflows cosh when an operating-point iterate swings a node by
* hundreds of volts (an ngspice error voids the run): gmin stepping in steps of 1.5 from the nodesets
* keeps the iterates in range (doc/design-notes.md, note 7).
* KLU was tried here and left out: with it this deck stopped at tt with "timestep too small" at
* the initial time point.
.option noopiter gminfactor=1.5
.include benches/well_nodeset.spice

.control
set filetype=ascii
shell rm -f settle.raw
tran 5p 180n 0 10p
let vs = v(src1)
let vout = v(prt2)
let strobe = v(stb)
let vdd = v(vdd)
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let sw1_$i = v(xdut.g1_$i)
  let sw2_$i = v(xdut.g2_$i)
end
let f11_byp = v(xdut.f11_byp)
let f11_cap = v(xdut.f11_cap)
let f22_byp = v(xdut.f22_byp)
let f22_cap = v(xdut.f22_cap)
write settle.raw time vs vout strobe vdd sw1_0 sw1_1 sw1_2 sw1_3 sw1_4 sw1_5 sw1_6 sw1_7 sw1_8 sw1_9 sw1_10 sw1_11 sw1_12 sw1_13 sw2_0 sw2_1 sw2_2 sw2_3 sw2_4 sw2_5 sw2_6 sw2_7 sw2_8 sw2_9 sw2_10 sw2_11 sw2_12 sw2_13 f11_byp f11_cap f22_byp f22_cap
echo "settle: written to settle.raw"
.endc
.end
