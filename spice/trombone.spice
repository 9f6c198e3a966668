* trombone: two lumped 70-ohm lines of 22.5 deg pi-sections with the switch array between them
.subckt trombone A0 B0
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G1_8 G1_9 G1_10 G1_11 G1_12 G1_13
+ G2_0 G2_1 G2_2 G2_3 G2_4 G2_5 G2_6 G2_7 G2_8 G2_9 G2_10 G2_11 G2_12 G2_13
+ VB VDD VSS
* LINE A
XAn0 A0 VB VSS trombone_node_half  $ the line starts with a half section
XAl1 A0 A1 ind_q12 l={trombone_l}
XAn1 A1 VB VSS trombone_node
XAl2 A1 A2 ind_q12 l={trombone_l}
XAn2 A2 VB VSS trombone_node
XAl3 A2 A3 ind_q12 l={trombone_l}
XAn3 A3 VB VSS trombone_node
XAl4 A3 A4 ind_q12 l={trombone_l}
XAn4 A4 VB VSS trombone_node
XAl5 A4 A5 ind_q12 l={trombone_l}
XAn5 A5 VB VSS trombone_node
XAl6 A5 A6 ind_q12 l={trombone_l}
XAn6 A6 VB VSS trombone_node
XAl7 A6 A7 ind_q12 l={trombone_l}
XAn7 A7 VB VSS trombone_node
XAl8 A7 A8 ind_q12 l={trombone_l}
XAn8 A8 VB VSS trombone_node
XAl9 A8 A9 ind_q12 l={trombone_l}
XAn9 A9 VB VSS trombone_node
XAl10 A9 A10 ind_q12 l={trombone_l}
XAn10 A10 VB VSS trombone_node
XAl11 A10 A11 ind_q12 l={trombone_l}
XAn11 A11 VB VSS trombone_node
XAl12 A11 A12 ind_q12 l={trombone_l}
XAn12 A12 VB VSS trombone_node
XAl13 A12 A13 ind_q12 l={trombone_l}
XAn13 A13 VB VSS trombone_node
* termination: behind cell 13's closed switches in every state
XAlt A13 VSS ind_q12 l={trombone_l}
* LINE B
XBn0 B0 VB VSS trombone_node_half
XBl1 B0 B1 ind_q12 l={trombone_l}
XBn1 B1 VB VSS trombone_node
XBl2 B1 B2 ind_q12 l={trombone_l}
XBn2 B2 VB VSS trombone_node
XBl3 B2 B3 ind_q12 l={trombone_l}
XBn3 B3 VB VSS trombone_node
XBl4 B3 B4 ind_q12 l={trombone_l}
XBn4 B4 VB VSS trombone_node
XBl5 B4 B5 ind_q12 l={trombone_l}
XBn5 B5 VB VSS trombone_node
XBl6 B5 B6 ind_q12 l={trombone_l}
XBn6 B6 VB VSS trombone_node
XBl7 B6 B7 ind_q12 l={trombone_l}
XBn7 B7 VB VSS trombone_node
XBl8 B7 B8 ind_q12 l={trombone_l}
XBn8 B8 VB VSS trombone_node
XBl9 B8 B9 ind_q12 l={trombone_l}
XBn9 B9 VB VSS trombone_node
XBl10 B9 B10 ind_q12 l={trombone_l}
XBn10 B10 VB VSS trombone_node
XBl11 B10 B11 ind_q12 l={trombone_l}
XBn11 B11 VB VSS trombone_node
XBl12 B11 B12 ind_q12 l={trombone_l}
XBn12 B12 VB VSS trombone_node
XBl13 B12 B13 ind_q12 l={trombone_l}
XBn13 B13 VB VSS trombone_node
XBlt B13 VSS ind_q12 l={trombone_l}
* SWITCHES AND THEIR WELLS
Xsw A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G1_8 G1_9 G1_10 G1_11 G1_12 G1_13
+ G2_0 G2_1 G2_2 G2_3 G2_4 G2_5 G2_6 G2_7 G2_8 G2_9 G2_10 G2_11 G2_12 G2_13
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13
+ pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 pm8 pm9 pm10 pm11 pm12 pm13
+ VDD VSS switch_array
Xw pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13
+ pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 pm8 pm9 pm10 pm11 pm12 pm13
+ VDD VSS array_wells
.ends trombone

* SECTION VALUES
* omega sqrt(L C) = 2 sin(theta / 2) at 22.5 deg and 2.45 GHz, 70 ohm: 1.774 nH and 0.362 pF a node.
* The node's parts are drawn in line_node, centred on the section bench with the extracted core.
.param trombone_l = 1.774n
* fF a full node booked for what is not drawn: the two inductor terminals and the routes to them
.param trombone_book = 20

* LINE NODES
* The drawn tile, its well's junction, its wiring and the booked load. The varactor pair's common well
* W swings at RF, so its junction to the substrate is the kit's diode at the drawn area, not Magic's
* plain capacitor. signoff refuses the tile's extraction without that capacitor (signoff/pending), so
* the tile is its schematic here and its extracted wiring is written beside it. The node_wiring bench
* (signoff/line_node.toml) holds Cnw and Cns to the extraction and Xj to the drawn n-well.
.subckt trombone_node N VB VSS
Xt N VB W VSS line_node
Xl N W VSS trombone_node_load
.ends trombone_node

* What the tile's schematic leaves out: the well's junction, the extracted wiring and the booked load
.subckt trombone_node_load N W VSS
Xj VSS W well_ps2nw area=771.24 perim=112.36
* EXTRACTED WIRING OF THE TILE
* gate bars over the common n-well, and the N bus with its landings
Cnw N W 62.6f
Cns N VSS 11.3f
* BOOKED WIRE LOAD, NOT DRAWN
* Scaled with the MIM's area coefficient, so that it moves with the cap corner as a plate would.
Cbook N VSS {trombone_book * 1f * sw_cap_mim_ca / 2e-15}
.ends trombone_node_load

.subckt trombone_node_half N VB VSS
Xt N VB W VSS line_node_half
Xl N W VSS trombone_node_half_load
.ends trombone_node_half

.subckt trombone_node_half_load N W VSS
Xj VSS W well_ps2nw area=401.255 perim=81.36
Cnw N W 32.3f
Cns N VSS 10.2f
Cbook N VSS {0.5 * trombone_book * 1f * sw_cap_mim_ca / 2e-15}
.ends trombone_node_half_load
