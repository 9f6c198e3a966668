* section: one line node and its switch, capacitance split and delay per section
.include spice/trombone.spice

* SWITCH ARRAY, CELL 5 IN PROPAGATION
* Every other line node is held at AC ground, so the admittance at A5 is one off SW1 with its
* floating gate and body and the array's wiring at that node.
Vdd vdd 0 dc {vdd}
Vvb vb 0 dc {0.65*vdd}
Vg1 g1 0 dc 0
Vg2 g2 0 dc {vdd}
Va a 0 dc 0 ac 1
Xsa 0 0 0 0 0 a 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ g1 g1 g1 g1 g1 g1 g1 g1 g1 g1 g1 g1 g1 g1
+ g2 g2 g2 g2 g2 g2 g2 g2 g2 g2 g2 g2 g2 g2
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13
+ pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 pm8 pm9 pm10 pm11 pm12 pm13
+ vdd 0 switch_array
Xw pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13
+ pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 pm8 pm9 pm10 pm11 pm12 pm13
+ vdd 0 array_wells
* ONE FULL LINE NODE: THE DRAWN TILE, ITS WELL JUNCTION AND THE BOOKED LOAD
Vn n 0 dc 0 ac 1
Xn n vb 0 trombone_node

* THE SAME NODE WITH ITS PAIR WRITTEN BOTH WAYS
* Each varactor card holds two fixed strays once a device. Written with vm they count once, as the
* benches must simulate them; the layout-to-schematic netlist's m repeats them once a finger.
.include build/line_node/line_node_forms.spice
Vo no 0 dc 0 ac 1
Xo no vb wo 0 line_node_once
Xol no wo 0 trombone_node_load
Vr nr 0 dc 0 ac 1
Xr nr vb wr 0 line_node_repeated
Xrl nr wr 0 trombone_node_load

.csparam lsec = {trombone_l}
.option noopiter

.control
op
* Each of the 42 island junctions is read by name, so a missing one voids the run. A foreach over
* @ names does not expand.
let njunc = 0
let cj = @d.xw.xpa0.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpb0.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpm0.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpa1.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpb1.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpm1.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpa2.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpb2.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpm2.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpa3.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpb3.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpm3.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpa4.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpb4.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpm4.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpa5.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpb5.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpm5.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpa6.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpb6.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpm6.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpa7.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpb7.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpm7.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpa8.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpb8.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpm8.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpa9.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpb9.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpm9.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpa10.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpb10.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpm10.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpa11.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpb11.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpm11.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpa12.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpb12.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpm12.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpa13.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpb13.disl[cd]
let njunc = njunc + 1
let cj = @d.xw.xpm13.disl[cd]
let njunc = njunc + 1
ac lin 1 2.45e9 2.45e9

* SPLIT AND DELAY
* periodic structure: theta = 2 asin(omega sqrt(L C) / 2)
let w0 = 2*pi*2.45e9
let section_island_junctions = op1.njunc
let section_switch_c_ff = 1e15*imag(-i(va))/w0
let section_tile_c_ff = 1e15*imag(-i(vn))/w0
let section_tile_q = imag(-i(vn))/real(-i(vn))
let section_node_c_ff = section_switch_c_ff + section_tile_c_ff
let x = w0*sqrt(lsec*section_node_c_ff*1e-15)/2
let section_phase_deg = 2*atan(x/sqrt(1 - x*x))*180/pi
let section_delay_ps = 1e12*section_phase_deg/360/2.45e9
let section_delay_dev_pct = 100*abs(section_phase_deg/22.5 - 1)

* STRAYS ONCE AND REPEATED
let section_once_c_ff = section_switch_c_ff + 1e15*imag(-i(vo))/w0
let x = w0*sqrt(lsec*section_once_c_ff*1e-15)/2
let section_phase_once_deg = 2*atan(x/sqrt(1 - x*x))*180/pi
let section_repeated_c_ff = section_switch_c_ff + 1e15*imag(-i(vr))/w0
let x = w0*sqrt(lsec*section_repeated_c_ff*1e-15)/2
let section_phase_repeated_deg = 2*atan(x/sqrt(1 - x*x))*180/pi
let section_strays_dev_pct = 100*abs(section_phase_deg - section_phase_once_deg)/22.5
print section_node_c_ff section_tile_c_ff section_tile_q
print section_switch_c_ff section_island_junctions
print section_phase_deg section_delay_ps section_delay_dev_pct
print section_once_c_ff section_phase_once_deg section_repeated_c_ff section_phase_repeated_deg
print section_strays_dev_pct
.endc
.end
