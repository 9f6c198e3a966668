* p1db: okaphase input 1-dB compression at 2.45 GHz, states 0 and 31, by transient (design review DR9)
*
* The whole macro on transistors, STROBE high and WORD held, so the latch bank sets the state from the
* operating point; port 1 driven by a 2.45 GHz sine behind 50 ohm, port 2 into 50 ohm.
* Levels: available source power, 3 dB steps from -10 dBm, then 1 dB steps up to +2 dBm (0 dBm left
* out: in state 0 that run stops at 5.4 ns for the reason below; -1 and +1 dBm bracket it); the post
* interpolates the 1-dB point between levels, or, when the gain has not dropped by 1 dB at the highest
* level, prints that level as a lower bound (and says so).
* Why the levels stop at +2 dBm: from +5 dBm on, ngspice stops every run of this circuit with "timestep
* too small" (both states, every integration option tried). The cause is the kit's p-well to deep
* n-well diode card (the islands' junction, design review DR2): its series resistance of 9e-10 ohm is
* not scaled by the card's area, so the junction is an ideal exponential with no resistance, and the
* Newton steps of a large swing do not converge. With that resistance taken out of a scratch copy of
* the card, +8 dBm ran to the end. See docs/design-notes.md, note 6, and signoff/pending (p1db-range).
* Length of each run, from the switches' time constants (each at most 2 ns, DR9): the level is read
* after ten of them, 20 ns, in two successive windows of 6 carrier cycles (2.45 ns each, longer than
* one time constant), 20.1 to 22.55 ns and 22.55 to 25 ns; the post accepts a level only when the two
* windows agree within 0.05 dB, and prints that change.
* Step: at most 10 ps, 1/41 of a cycle (the post needs 1/32 or finer).
* Output: p1db.raw, one transient plot a (state, level), with the vectors the post reads:
* time, state, level_dbm, vs (the open-circuit source), vout (port 2), t_end, n_cycles, and vdd with
* the 32 gate-driver outputs, which the post checks at each run's end against the rule for its state
* (risk R2): a level taken in the wrong state is no figure.
.include spice/trombone.spice
.include spice/okaphase.spice

Vdd vdd 0 dc {vdd}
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
Xdut prt1 prt2 w0 w1 w2 w3 w4 stb rst vdd 0 okaphase

.csparam vddv = {vdd}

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
  foreach lvl -10 -7 -4 -2 -1 1 2
    * open-circuit amplitude for an available power of lvl dBm: Vs = sqrt(8 x 50 x P)
    let amp = sqrt(400*1e-3*10^($lvl/10))
    alter @vs1[sin] = [ 0 $&amp 2.45e9 ]
    tran 5p 25n 0 10p
    let state = $st + 0*time
    let level_dbm = $lvl + 0*time
    let vs = v(src1)
    let vout = v(prt2)
    let t_end = 25e-9 + 0*time
    let n_cycles = 6 + 0*time
    let vdd = v(vdd)
    foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13
      let sw1_$i = v(xdut.g1_$i)
      let sw2_$i = v(xdut.g2_$i)
    end
    let f11_byp = v(xdut.f11_byp)
    let f11_cap = v(xdut.f11_cap)
    let f22_byp = v(xdut.f22_byp)
    let f22_cap = v(xdut.f22_cap)
    write p1db.raw time state level_dbm vs vout t_end n_cycles vdd sw1_0 sw1_1 sw1_2 sw1_3 sw1_4 sw1_5 sw1_6 sw1_7 sw1_8 sw1_9 sw1_10 sw1_11 sw1_12 sw1_13 sw2_0 sw2_1 sw2_2 sw2_3 sw2_4 sw2_5 sw2_6 sw2_7 sw2_8 sw2_9 sw2_10 sw2_11 sw2_12 sw2_13 f11_byp f11_cap f22_byp f22_cap
    destroy all
  end
end
echo "p1db: 2 states x 7 levels written to p1db.raw"
.endc
.end
