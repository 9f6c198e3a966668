* cell: one unit cell of switch_array, connection and propagation
.include spice/island_pw2dn.spice
.include spice/array_wells.spice

* CELL 0 IN CONNECTION, EVERY OTHER CELL OFF
* Island junctions come from array_wells: the extraction writes none.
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
* DC AND RF ON RESISTANCE
op
* the path's current flows from b0 into Vb's + terminal: i(vb) is positive
let ron = 1e-3 / i(vb)
echo "ron_ohm = $&ron"
ac lin 1 2.45e9 2.45e9
let zin = v(a0) / (-i(va))
let rrf = real(zin)
echo "ron_rf_ohm = $&rrf"

* PROPAGATION: OFF LOAD AT A0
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
