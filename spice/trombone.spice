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
* The node total is MIM + the off switch SW1 (gate and body floating) + wiring. The MIM side is set so
* that the node's total, measured by the section bench at tt, is 0.362 pF.
* Node 0 (at the port) is a half node, about 0.181 pF (a 6.7 um MIM, not measured on its own), so the
* line starts with a half section.
*
* Z_L = 70 ohm is above 50 ohm so that each port's L-match has a series capacitor, which is the DC block;
* every line node sits at 0 V DC through the L-match's shunt inductor and the termination.
*
* ESTIMATED WIRING LOAD: 15 fF to VSS at every line node (about 60 um of 2 um metal over the
* substrate) and nothing at M_i. An estimate, marked as such: it goes when the extracted core replaces
* the schematic.
*
* Ports: A0 B0 (line ends at the ports), G1_0..G1_13, G2_0..G2_13 (driver outputs), VDD, VSS.

.subckt trombone A0 B0
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G1_8 G1_9 G1_10 G1_11 G1_12 G1_13
+ G2_0 G2_1 G2_2 G2_3 G2_4 G2_5 G2_6 G2_7 G2_8 G2_9 G2_10 G2_11 G2_12 G2_13
+ VDD VSS
* line A: node 0 is a half node; sections of ind_q12 L = 1.774 nH
* line A
XAn0 A0 VSS trombone_node half=1
XAl1 A0 A1 ind_q12 l={trombone_l}
XAn1 A1 VSS trombone_node half=0
XAl2 A1 A2 ind_q12 l={trombone_l}
XAn2 A2 VSS trombone_node half=0
XAl3 A2 A3 ind_q12 l={trombone_l}
XAn3 A3 VSS trombone_node half=0
XAl4 A3 A4 ind_q12 l={trombone_l}
XAn4 A4 VSS trombone_node half=0
XAl5 A4 A5 ind_q12 l={trombone_l}
XAn5 A5 VSS trombone_node half=0
XAl6 A5 A6 ind_q12 l={trombone_l}
XAn6 A6 VSS trombone_node half=0
XAl7 A6 A7 ind_q12 l={trombone_l}
XAn7 A7 VSS trombone_node half=0
XAl8 A7 A8 ind_q12 l={trombone_l}
XAn8 A8 VSS trombone_node half=0
XAl9 A8 A9 ind_q12 l={trombone_l}
XAn9 A9 VSS trombone_node half=0
XAl10 A9 A10 ind_q12 l={trombone_l}
XAn10 A10 VSS trombone_node half=0
XAl11 A10 A11 ind_q12 l={trombone_l}
XAn11 A11 VSS trombone_node half=0
XAl12 A11 A12 ind_q12 l={trombone_l}
XAn12 A12 VSS trombone_node half=0
XAl13 A12 A13 ind_q12 l={trombone_l}
XAn13 A13 VSS trombone_node half=0
* shorted-section termination after cell 13: one more section into a short
XAlt A13 VSS ind_q12 l={trombone_l}
* line B
XBn0 B0 VSS trombone_node half=1
XBl1 B0 B1 ind_q12 l={trombone_l}
XBn1 B1 VSS trombone_node half=0
XBl2 B1 B2 ind_q12 l={trombone_l}
XBn2 B2 VSS trombone_node half=0
XBl3 B2 B3 ind_q12 l={trombone_l}
XBn3 B3 VSS trombone_node half=0
XBl4 B3 B4 ind_q12 l={trombone_l}
XBn4 B4 VSS trombone_node half=0
XBl5 B4 B5 ind_q12 l={trombone_l}
XBn5 B5 VSS trombone_node half=0
XBl6 B5 B6 ind_q12 l={trombone_l}
XBn6 B6 VSS trombone_node half=0
XBl7 B6 B7 ind_q12 l={trombone_l}
XBn7 B7 VSS trombone_node half=0
XBl8 B7 B8 ind_q12 l={trombone_l}
XBn8 B8 VSS trombone_node half=0
XBl9 B8 B9 ind_q12 l={trombone_l}
XBn9 B9 VSS trombone_node half=0
XBl10 B9 B10 ind_q12 l={trombone_l}
XBn10 B10 VSS trombone_node half=0
XBl11 B10 B11 ind_q12 l={trombone_l}
XBn11 B11 VSS trombone_node half=0
XBl12 B11 B12 ind_q12 l={trombone_l}
XBn12 B12 VSS trombone_node half=0
XBl13 B12 B13 ind_q12 l={trombone_l}
XBn13 B13 VSS trombone_node half=0
* shorted-section termination after cell 13: one more section into a short
XBlt B13 VSS ind_q12 l={trombone_l}
Xsw A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G1_8 G1_9 G1_10 G1_11 G1_12 G1_13
+ G2_0 G2_1 G2_2 G2_3 G2_4 G2_5 G2_6 G2_7 G2_8 G2_9 G2_10 G2_11 G2_12 G2_13
+ VDD VSS switch_array
.ends trombone

* Section values, one place for the trombone and the section bench:
*   trombone_l: the section inductance, 1.774 nH (periodic sizing at 70 ohm, 22.5 deg)
*   trombone_s, trombone_s0: MIM sides (um) of a full and a half node; cap_mim_m3_1 is about
*   2.04 fF/um2 at tt. Full node: 0.362 pF less the off switch SW1 and 15 fF of wiring.
.param trombone_l = 1.774n
.param trombone_s = 11.5
.param trombone_s0 = 6.7

* The fixed part of one line node: its MIM to VSS and the estimated wiring load (wire = 0 leaves the
* MIM alone, for the section bench's split).
.subckt trombone_node N VSS half=0 wire=1
XC N VSS sky130_fd_pr__cap_mim_m3_1 W={half ? trombone_s0 : trombone_s} L={half ? trombone_s0 : trombone_s} MF=1
* ESTIMATED WIRING LOAD (see the header): goes with extraction
Cwire N VSS {wire * 15f}
.ends trombone_node
