* cell: one unit cell of switch_array in the connection mode: on resistance from A_0 to B_0
*
* Cell 0 with SW1a and SW1b on (G1_0 at vdd) and SW2 off (G2_0 at 0); every other cell off (gates at 0)
* and every other line node at 0 V, as the lines hold them (DC 0 through the match's shunt L).
* A 1 mV source at A_0 drives the path to B_0, held at 0 V; ron_ohm = 1 mV / I(B_0): the two on
* switches in series (SW1a + SW1b) with M_0 between them, SW2 off from M_0 to VSS. Row
* switch_array.ron_connection: at most 10 ohm at typical (the insertion-loss budget books 2 Ron at
* about 8 ohm there); ron_connection_stretch holds the same at every corner and gates nothing.
* Also printed, and judged by no row: the same path's resistance at 2.45 GHz (ron_rf_ohm, the real
* part of A_0's impedance with B_0 grounded), and cell 0 then switched to propagation (SW1 off, SW2
* on: M_0 grounded): the capacitance that A_0 sees at 2.45 GHz (aload_off_ff, the off SW1 with its
* floating gate and body, its island junction and the wiring) and that load's Q (aload_off_q).
*
* The block's extraction holds no p-well to deep n-well junction (tool-notes, Layout and flow): the
* islands' junctions and the deep n-well's are put back on the body ports by array_wells, at the
* areas measured on the drawn core, as in the trombone.
.include spice/island_pw2dn.spice
.include spice/array_wells.spice

Vdd vdd 0 dc {vdd}
Vg1 g1 0 dc {vdd}
Vg2 g2 0 dc 0
Va a0 0 dc 1m ac 1
Vb b0 0 dc 0
Xsa a0 0 0 0 0 0 0 0 0 0 0 0 0 0  b0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ g1 0 0 0 0 0 0 0 0 0 0 0 0 0
+ g2 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13
+ pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 pm8 pm9 pm10 pm11 pm12 pm13
+ vdd 0 switch_array
Xw pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13
+ pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 pm8 pm9 pm10 pm11 pm12 pm13
+ vdd 0 array_wells

.control
op
* the path's current flows from b0 into Vb's + terminal: i(vb) is positive
let ron = 1e-3 / i(vb)
echo "ron_ohm = $&ron"
ac lin 1 2.45e9 2.45e9
let zin = v(a0) / (-i(va))
let rrf = real(zin)
echo "ron_rf_ohm = $&rrf"
* propagation: SW1 off, SW2 on
let vsup = v(vdd)
alter vg1 dc = 0
alter vg2 dc = $&vsup
op
ac lin 1 2.45e9 2.45e9
let yin = -i(va) / v(a0)
let cload = imag(yin) / (2 * pi * 2.45e9) * 1e15
let qload = imag(yin) / real(yin)
echo "aload_off_ff = $&cload"
echo "aload_off_q = $&qload"
.endc
.end
