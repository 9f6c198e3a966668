* switch_array: the 14 unit-cell switches of the coarse trombone (okaphase), the drawn core.
*
* Cell i (0..13, cell 0 next to the ports) joins line node A_i to B_i through SW1a (A_i-M_i) and SW1b
* (M_i-B_i), and grounds its midpoint M_i through SW2. Modes (the decoder's rule, J = 3):
*   connection  (i = k):            SW1 on,  SW2 off: A_k joined to B_k through 2 Ron
*   propagation (i < k, k < i <= k+J): SW1 off, SW2 on:  A_i, B_i loaded by SW1 off, M_i grounded
*   short       (i > k+J):          SW1 on,  SW2 on:  A_i and B_i grounded (ends the stub)
*
* Bulk switches as silicon has them (design review DR2, architecture risk R4): every switch sits in
* its own p-well island inside one deep n-well; the island is its body, tied to VSS only through a
* res_high_po, so the body floats at RF and the off switch's drain junction is seen in series with its
* source junction. Each island's body comes out as a port (PA_i, PB_i, PM_i): Magic's extraction writes
* no p-well to deep n-well junction, so the islands' junctions and the deep n-well's junction to the
* substrate sit in the level above (array_wells in trombone.spice), where the schematic and the
* extracted core both get them.
* ad/as/pd/ps are given on every device (the kit's default is zero junction area).
*
* Sizes (first cut; the resistor lengths and ad/as/pd/ps are those drawn in layout/switch_array.tcl):
*   fingers of wf = 6 um: the 5 to 7 um bin of nfet_01v8 holds every finger.
*   SW1 (a and b): 32 fingers, W = 192 um, L = 0.15 um. Ron = 4.0 ohm at tt (764 ohm um, measured at
*     Vgs = 1.8 V): the connection's 2 Ron = 8 ohm in a 70-ohm line costs 0.5 dB. Off, with gate and body
*     floating, it loads A_i with 75 fF (section bench): a fifth of the 362 fF node. It was 40 fingers
*     first; the off switch's loss (Q about 10 through its gate and body resistors) then gave 0.06 dB a
*     node, a state-dependent loss that set the rms gain error (doc/design-notes.md).
*   SW2: 48 fingers, W = 288 um. In a short it carries the current of both lines, so it is wider
*     than SW1; off (only in the connection cell) it loads M_k, a fixed discontinuity in every state.
*   Drain (fewer strips, nf/2 of them) on the swinging side: A_i / B_i for SW1, M_i for SW2; the source
*     (nf/2 + 1 strips) at M_i for SW1 and at VSS for SW2.
*   Gate resistor Rg: res_high_po w = 0.35, l = 105 / nf um on the 5 nm grid (3.28 um for SW1, 2.19 um
*     for SW2, as drawn; 4.3 kohm and 3.1 kohm).
*     The on gate holds about 1.75 fF per um of W (Cox W L + 2 overlaps): 0.34 pF for SW1, so with the
*     driver's 0.4 kohm tau_g = 1.6 ns, under the 2 ns of DR9; SW2 1.8 ns. Off, the gate holds only
*     its overlaps, so omega Rg Cg is about 9 there: the gate floats, if not far.
*   Body resistor Rb: res_high_po w = 0.35, l = 192 / nf um (6.9 kohm for SW1, 4.9 kohm for SW2). The
*     body holds the drain and source junctions and the island diode, about 1.1 fF per um of W:
*     tau_b = 1.4 ns (SW1), 1.5 ns (SW2); omega Rb Cb about 22.
*
* Ports: A0..A13 B0..B13 G1_0..G1_13 G2_0..G2_13 (driver outputs: each gate resistor sits inside this
* block, at the gate), PA0..PA13 PB0..PB13 PM0..PM13 (the island bodies of SW1a, SW1b and SW2 of each
* cell), VDD (the deep n-well's tie), VSS.
.subckt switch_array A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G1_8 G1_9 G1_10 G1_11 G1_12 G1_13
+ G2_0 G2_1 G2_2 G2_3 G2_4 G2_5 G2_6 G2_7 G2_8 G2_9 G2_10 G2_11 G2_12 G2_13
+ PA0 PA1 PA2 PA3 PA4 PA5 PA6 PA7 PA8 PA9 PA10 PA11 PA12 PA13
+ PB0 PB1 PB2 PB3 PB4 PB5 PB6 PB7 PB8 PB9 PB10 PB11 PB12 PB13
+ PM0 PM1 PM2 PM3 PM4 PM5 PM6 PM7 PM8 PM9 PM10 PM11 PM12 PM13
+ VDD VSS
Xc0 A0 B0 G1_0 G2_0 PA0 PB0 PM0 VSS switch_cell
Xc1 A1 B1 G1_1 G2_1 PA1 PB1 PM1 VSS switch_cell
Xc2 A2 B2 G1_2 G2_2 PA2 PB2 PM2 VSS switch_cell
Xc3 A3 B3 G1_3 G2_3 PA3 PB3 PM3 VSS switch_cell
Xc4 A4 B4 G1_4 G2_4 PA4 PB4 PM4 VSS switch_cell
Xc5 A5 B5 G1_5 G2_5 PA5 PB5 PM5 VSS switch_cell
Xc6 A6 B6 G1_6 G2_6 PA6 PB6 PM6 VSS switch_cell
Xc7 A7 B7 G1_7 G2_7 PA7 PB7 PM7 VSS switch_cell
Xc8 A8 B8 G1_8 G2_8 PA8 PB8 PM8 VSS switch_cell
Xc9 A9 B9 G1_9 G2_9 PA9 PB9 PM9 VSS switch_cell
Xc10 A10 B10 G1_10 G2_10 PA10 PB10 PM10 VSS switch_cell
Xc11 A11 B11 G1_11 G2_11 PA11 PB11 PM11 VSS switch_cell
Xc12 A12 B12 G1_12 G2_12 PA12 PB12 PM12 VSS switch_cell
Xc13 A13 B13 G1_13 G2_13 PA13 PB13 PM13 VSS switch_cell
* VDD only ties the deep n-well round the islands: no device of this block connects to it
.ends switch_array

* One unit cell: SW1a (A-M), SW1b (M-B), SW2 (M-VSS), each a bulk switch in its own island.
.subckt switch_cell A B G1 G2 PA PB PM VSS
Xsw1a A M G1 PA VSS bulk_switch nf=32
Xsw1b B M G1 PB VSS bulk_switch nf=32
Xsw2 M VSS G2 PM VSS bulk_switch nf=48
.ends switch_cell

* A bulk switch: nfet_01v8 in its own p-well island (body PW), gate and body through res_high_po.
* D is the swinging side (nf/2 drain strips), S the other (nf/2 + 1 strips).
.subckt bulk_switch D S G PW VSS nf=32
.param wf = 6
* the switch: fingers of 6 um, L = 0.15 um; as drawn (the generator's finger pitch is 0.48 um at
* L = 0.15), strips 0.33 um wide between gates and 0.31 um at the two ends, which are source strips
XM D gi S PW sky130_fd_pr__nfet_01v8 L=0.15 W={nf * wf} nf={nf}
+ ad={floor((nf + 1) / 2) * wf * 0.33} as={(floor((nf + 2) / 2) - 2) * wf * 0.33 + 2 * wf * 0.31}
+ pd={2 * floor((nf + 1) / 2) * (wf + 0.33)} ps={2 * (floor((nf + 2) / 2) - 2) * (wf + 0.33) + 4 * (wf + 0.31)}
* gate resistor: l = 105 / nf um on the 5 nm grid (3.28, 2.19 um), tau_g 1.6 to 1.8 ns (see the block's header)
XRg G gi VSS sky130_fd_pr__res_high_po w=0.35 l={floor(105 / nf / 0.005 + 0.5) * 0.005}
* body resistor to VSS: l = 192 / nf um on the 5 nm grid (6, 4 um), tau_b about 1.5 ns
XRb PW VSS VSS sky130_fd_pr__res_high_po w=0.35 l={floor(192 / nf / 0.005 + 0.5) * 0.005}
.ends bulk_switch
