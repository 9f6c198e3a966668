* trombone: the coarse section of okaphase: two lumped 70-ohm lines of 22.5 deg pi-sections with the
* 14-cell switch_array between them and a shorted-section termination after cell 13.
*
* Technique: the switched trombone line of "A Low-Loss Passive D-Band Phase Shifter for
* Calibration-Free, Precise Phase Control" (Abbasi and Lee, IEEE JSSC, 2024), section II, with lumped
* LC sections at 2.45 GHz in place of its lines. With cell k in connection, the signal runs A0..A_k,
* crosses to B_k and returns B_k..B0: 2k sections, so each coarse step is 2 x 22.5 = 45 deg of true-time
* delay. The J = 3 propagating cells after k, shorted at cell k + 4, make a quarter-wave stub on each line
* (the architecture's decision D1).
*
* Section sizing, as a periodic structure (design review DR6): omega sqrt(L C) = 2 sin(theta / 2) with
* theta = 22.5 deg at f0 = 2.45 GHz, Z_L = sqrt(L / C) = 70 ohm: L = 1.774 nH, node total C = 0.362 pF.
* Node 0 (at the port) is a half node, so the line starts with a half section.
*
* Z_L = 70 ohm is above 50 ohm so that each port's L-match has a series capacitor, which is the DC block;
* every line node sits at 0 V DC through the L-match's shunt inductor and the termination.
*
* The termination after cell 13 is one more section into a short. Cells 11 to 13 are short in every
* state, so it always sits behind cell 13's closed switches: it sets the line's end, not any state's
* phase.
.subckt trombone A0 B0
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G1_8 G1_9 G1_10 G1_11 G1_12 G1_13
+ G2_0 G2_1 G2_2 G2_3 G2_4 G2_5 G2_6 G2_7 G2_8 G2_9 G2_10 G2_11 G2_12 G2_13
+ VB VDD VSS
* line A
XAn0 A0 VB VSS trombone_node half=1
XAl1 A0 A1 ind_q12 l={trombone_l}
XAn1 A1 VB VSS trombone_node half=0
XAl2 A1 A2 ind_q12 l={trombone_l}
XAn2 A2 VB VSS trombone_node half=0
XAl3 A2 A3 ind_q12 l={trombone_l}
XAn3 A3 VB VSS trombone_node half=0
XAl4 A3 A4 ind_q12 l={trombone_l}
XAn4 A4 VB VSS trombone_node half=0
XAl5 A4 A5 ind_q12 l={trombone_l}
XAn5 A5 VB VSS trombone_node half=0
XAl6 A5 A6 ind_q12 l={trombone_l}
XAn6 A6 VB VSS trombone_node half=0
XAl7 A6 A7 ind_q12 l={trombone_l}
XAn7 A7 VB VSS trombone_node half=0
XAl8 A7 A8 ind_q12 l={trombone_l}
XAn8 A8 VB VSS trombone_node half=0
XAl9 A8 A9 ind_q12 l={trombone_l}
XAn9 A9 VB VSS trombone_node half=0
XAl10 A9 A10 ind_q12 l={trombone_l}
XAn10 A10 VB VSS trombone_node half=0
XAl11 A10 A11 ind_q12 l={trombone_l}
XAn11 A11 VB VSS trombone_node half=0
XAl12 A11 A12 ind_q12 l={trombone_l}
XAn12 A12 VB VSS trombone_node half=0
XAl13 A12 A13 ind_q12 l={trombone_l}
XAn13 A13 VB VSS trombone_node half=0
XAlt A13 VSS ind_q12 l={trombone_l}
* line B
XBn0 B0 VB VSS trombone_node half=1
XBl1 B0 B1 ind_q12 l={trombone_l}
XBn1 B1 VB VSS trombone_node half=0
XBl2 B1 B2 ind_q12 l={trombone_l}
XBn2 B2 VB VSS trombone_node half=0
XBl3 B2 B3 ind_q12 l={trombone_l}
XBn3 B3 VB VSS trombone_node half=0
XBl4 B3 B4 ind_q12 l={trombone_l}
XBn4 B4 VB VSS trombone_node half=0
XBl5 B4 B5 ind_q12 l={trombone_l}
XBn5 B5 VB VSS trombone_node half=0
XBl6 B5 B6 ind_q12 l={trombone_l}
XBn6 B6 VB VSS trombone_node half=0
XBl7 B6 B7 ind_q12 l={trombone_l}
XBn7 B7 VB VSS trombone_node half=0
XBl8 B7 B8 ind_q12 l={trombone_l}
XBn8 B8 VB VSS trombone_node half=0
XBl9 B8 B9 ind_q12 l={trombone_l}
XBn9 B9 VB VSS trombone_node half=0
XBl10 B9 B10 ind_q12 l={trombone_l}
XBn10 B10 VB VSS trombone_node half=0
XBl11 B10 B11 ind_q12 l={trombone_l}
XBn11 B11 VB VSS trombone_node half=0
XBl12 B11 B12 ind_q12 l={trombone_l}
XBn12 B12 VB VSS trombone_node half=0
XBl13 B12 B13 ind_q12 l={trombone_l}
XBn13 B13 VB VSS trombone_node half=0
XBlt B13 VSS ind_q12 l={trombone_l}
* the switches (the drawn core) and, beside them, the junctions that its extraction does not write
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

* Section values, one place for the trombone and the section bench:
*   trombone_l: the section inductance, 1.774 nH (periodic sizing at 70 ohm, 22.5 deg)
*   trombone_s: MIM side (um) of a full node; cap_mim_m3_1 is about 2.04 fF/um2 at tt. The full node is
*     0.362 pF at tt: MIM + varactor + the off switch SW1 with the extracted wiring, set with the
*     section bench on the extracted core.
*   trombone_nv: varactor fingers (w 1 um, l 0.18 um) of a full node, about 1.0 fF each in depletion
*   trombone_sd: side (um) of the MIM that decouples a node's varactor well
.param trombone_l = 1.774n
.param trombone_s = 7.42
.param trombone_nv = 126
.param trombone_sd = 26

* One line node. The MIM moves with the cap corner (+13 % slow, -12 % fast), and so does every other
* part of the node. The varactor's depletion capacitance follows the MOS corner instead (-9 % slow,
* +10 % fast), so at 35 % of the node it takes out most of the delay ramp (decision D2).
* Its gate sits on the line (0 V DC), its n-well on the bias VB (0.65 VDD) through Rw, so it stays
* in depletion on the flat floor of its curve for any input up to the rated power.
.subckt trombone_node N VB VSS half=0
.param share = {half ? 0.5 : 1}
* half node: half the plate area
XC N VSS sky130_fd_pr__cap_mim_m3_1 W={trombone_s * sqrt(share)} L={trombone_s * sqrt(share)} MF=1
* small fingers for Q (about 140 at tt); vm sums the fingers and scales their mismatch
XV N W VSS sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm={trombone_nv * share}
* well decoupling, about 11 times the varactor: a smaller one follows the cap corner and, in series
* with the varactor, dilutes its tracking (design review V3)
XCd W VSS sky130_fd_pr__cap_mim_m3_1 W={trombone_sd * sqrt(share)} L={trombone_sd * sqrt(share)} MF=1
* 100 kohm from the shared bias: isolates the nodes' wells from one another at RF
XRw W VB VSS sky130_fd_pr__res_high_po w=0.35 l=107
.ends trombone_node
