* attenuator: 4-bit switched attenuator, 0 to 7.5 dB in 0.5 dB steps, on the 70 ohm line
* Sits between the 11.25 deg fine bit (P, the side toward RF1) and the trombone's port A0 (N), inside
* the macro's DC block, so it needs no DC path of its own: the line's 0 V comes through the switches
* of the trombone. Bit x is 0.5 x 2^x dB (0.5, 1, 2, 4 dB), each a matched bridged T switched
* against a through path (design review P1, P4, architecture A1):
*
*      P --+---- Ra ---- X ---- Ra ----+-- N       Ra = 70 ohm, the line's impedance
*          +----------- Rb ------------+           Rb = Z0 (K - 1), K = 10^(A/20)
*          +------- bypass switch -----+           on in the reference state (GxB high)
*                        X -- Rs -- Y -- shunt switch -- VSS
*                                                  Rs + Ron = Z0 / (K - 1), on in the pad state (GxS high)
*
* A bridged T, not a plain T: its arms are the line's 70 ohm and its bridge Rb is twice a T's series
* arm (4 to 43 ohm in place of 2 to 16), so every resistor is a practical res_high_po, and in the
* reference state Rb sits across the bypass switch, which shrinks the reference loss and how much
* of the switch's corner reaches the step.
*
* RESISTORS: the kit's sky130_fd_pr__res_high_po, one card for every pad resistor, so that a pad
* sees one common scale and stays matched and nearly stationary over the corners (architecture A1).
* Its widths are the generator's five (0.35 to 5.73 um), its least length 0.5 um; a resistor below
* one 5.73 um unit (about 101 ohm at l = 0.5) is m units in parallel, with mult = m so that the card's
* mismatch falls as 1/sqrt(m) as for m separate units. The card moves the body (325 ohm/sq) +13.8 /
* -14.8 % at res high / low, plus +0.051 %/K from 30 C, and the heads (about 59 ohm a 5.73 um unit)
* +-12.5 % with no temperature term: at slow (85 C) a pad's resistors rise 12.5 to 17 %, at fast
* (-40 C) fall 12.5 to 18 %, all one way. The scale is not exactly common: Rb and Ra are more than
* half heads, Rs mostly body, so Rs moves a few % more than Rb, which shrinks each step at slow and
* grows it at fast, the same sign as the bypass's Ron. The bench gives the sum of both as one
* signed scale a corner; their shares are not separated here.
*
* SWITCHES: nfet_01v8, L = 0.15 um, 6 um fingers, each in its own p-well island in one deep n-well,
* gate and body through res_high_po as in the switch array (att_sw), so that the cells can be drawn
* in the array's lattice. Island of nf fingers: 8.10 x (1.67 + 0.48 nf) um, the lattice of the drawn
* array and fine bits (17.03 um for 32 fingers, 24.71 for 48, 30.47 for 60).
*
* ABSORBING SECTION (design review P1): the bits' switch capacitance is not left as a lump at the
* ends. The two bit pairs sit at the two ends of one 70 ohm pi-section (series ind_q12 from A to B):
* P to A holds the 4 dB and 0.5 dB bits, B to N the 1 dB and 2 dB bits, and the MIM at A and at B
* tops each end up to the pi-section's end capacitance, so that the reference state is a matched
* 70 ohm line.

* BOOKED WIRE LOAD, NOT DRAWN
* fF for each bit terminal and its route (as fine_bit_book), scaled with the MIM's area coefficient
.param att_book = 10

.subckt attenuator P N G0B G0S G1B G1S G2B G2S G3B G3S VDD VSS
* Each bit's pad is cut a little over its step (apad below), by the bypass path's reference loss
* (Ron || Rb || 2 Z0, and the gate, body and off-shunt losses): the steps are then 0.494, 0.988,
* 1.978 and 3.955 dB at tt, 1.1 % under nominal, which centres the corner scale (-3.6 % at slow,
* +3.8 % at fast: atten_cell bench, with the first Cc plates; in the macro, with the plates below,
* +0.6 / +0.9 / +3.0 % at tt / slow / fast). Rb = Z0 (K - 1) and Rs + Ron = Z0 / (K - 1) at K = 10^(apad/20).
* The bypass widths trade Ron against the gate and body resistors' loss (both grow with width at a
* fixed time constant) and the junction capacitance that the section absorbs. At slow, bypasses of
* 16/22/32/36, 24/34/48/54, 30/44/60/68 and 36/54/74/84 fingers (bits 0/1/2/3) lost 1.64, 1.51,
* 1.47 and 1.44 dB in the reference state, with 1.31, 1.48, 1.66 and 1.95 deg rms phase change and
* scales of -6.6, -3.6, -2.1 and -0.8 %: the third is taken (design note 22).

* 4 dB BIT, at P: apad 4.095 dB
* bypass 68 fingers (Ron 1.86 ohm tt, 2.61 slow) across Rb 42.2 ohm (3 units of 5.73 x 0.947 um);
* shunt 16 fingers (7.9 ohm) with Rs 108.3 ohm (one 5.73 x 0.626 um); Cc 9.4 x 9.4 um across Rs
* puts back, in the pad state, the phase lag that the off bypass's 0.1 pF across Rb takes: cut in the
* macro, where 6 um (cut between 70-ohm ports) left +1.64 deg and 8 um +0.79 deg (design note 22)
X3 P n1 G3B G3S VDD VSS att_bit nfb=68 nfs=16 rb_m=3 rb_l=0.947 ra_l=1.185 rs_w=5.73 rs_l=0.626 wc=9.4
* 0.5 dB BIT: apad 0.641 dB
* bypass 30 fingers (4.2 ohm) across Rb 5.36 ohm (19 units of 5.73 x 0.513 um), which carries half
* the reference current and cuts the bit's share of Ron's corner to a fifth; shunt 2 fingers
* (63 ohm) with Rs 851 ohm (one 1.41 x 2.483 um); Cc 2.6 x 2.6 um, cut in the macro (2 um left
* +0.13 deg, 3 um -0.10 deg)
X0 n1 A G0B G0S VDD VSS att_bit nfb=30 nfs=2 rb_m=19 rb_l=0.513 ra_l=1.185 rs_w=1.41 rs_l=2.483 wc=2.6
* ABSORBING PI-SECTION
* P to A holds about 305 fF and B to N about 290 fF of the bits' switches, resistors and booked wire
* in the reference state (the two-port's end admittances at 2.45 GHz): 2.6 nH between them makes
* the reference state a matched 70 ohm pi-section (at tt, worst S11 over the 16 states -27.2 dB; with
* the earlier, smaller bypasses 2.45, 2.55 and 2.65 nH gave -25.1, -25.1 and -24.0 dB, a flat
* optimum). The MIMs top B up to A: A's is the least plate, trim room for the drawn block.
XCa A VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1
XL A B ind_q12 l=2.6n
XCb B VSS sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1
* 1 dB BIT: apad 1.118 dB
* bypass 44 fingers (2.9 ohm) across Rb 9.62 ohm (11 units of 5.73 x 0.582 um); shunt 4 fingers
* (32 ohm) with Rs 478 ohm (one 1.41 x 0.867 um); Cc 4.5 x 4.5 um, cut in the macro (3 um left
* +0.48 deg, 5 um -0.18 deg)
X1 B n3 G1B G1S VDD VSS att_bit nfb=44 nfs=4 rb_m=11 rb_l=0.582 ra_l=1.185 rs_w=1.41 rs_l=0.867 wc=4.5
* 2 dB BIT, at N: apad 2.109 dB
* bypass 60 fingers (2.1 ohm) across Rb 19.2 ohm (6 units of 5.73 x 0.752 um); shunt 8 fingers
* (15.8 ohm) with Rs 239 ohm (one 2.85 x 0.838 um); Cc 6.1 x 6.1 um, cut in the macro (4 um left
* +0.79 deg, 7 um -0.43 deg)
X2 n3 N G2B G2S VDD VSS att_bit nfb=60 nfs=8 rb_m=6 rb_l=0.752 ra_l=1.185 rs_w=2.85 rs_l=0.838 wc=6.1
* DEEP N-WELL, estimated: the eight islands hold 1010 um2; the array's deep n-well is 1.88 times its
* islands, as a strip 20.6 um high: about 1900 um2, 92 x 20.6 um
XDnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=1900 perim=225
.ends attenuator

* ONE BIT: a bridged T and its two switches
.subckt att_bit P N GB GS VDD VSS nfb=64 nfs=24 rb_m=3 rb_l=1 ra_l=1.185 rs_w=5.73 rs_l=1 wc=2
* BYPASS SWITCH, on in the reference state, and its island (the lattice's 8.10 um strip)
Xb P N GB PWB VSS att_sw nf={nfb}
XDb PWB VDD island_pw2dn area={8.10 * (1.67 + 0.48 * nfb)} perim={2 * (8.10 + 1.67 + 0.48 * nfb)}
* BRIDGE Rb: m units of 5.73 um in parallel (below one unit's 101 ohm at the least length)
XRb P N VSS sky130_fd_pr__res_high_po w=5.73 l={rb_l} m={rb_m} mult={rb_m}
* ARMS Ra, 70 ohm each: two 5.73 x 1.185 um units in parallel (one unit's heads alone are 59 ohm)
XRa1 P X VSS sky130_fd_pr__res_high_po w=5.73 l={ra_l} m=2 mult=2
XRa2 X N VSS sky130_fd_pr__res_high_po w=5.73 l={ra_l} m=2 mult=2
* SHUNT ARM: Rs, the phase-trim MIM Cc across it, and the shunt switch to VSS. The switch sits at the
* ground end so that, off, its junctions hang behind Rs and load X little (0.2 dB less reference
* loss, 0.12 dB less than 1.5 to 2 times wider shunt switches with a full booked load at Y).
XRs X Y VSS sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
XCc X Y sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc} MF=1
Xs Y VSS GS PWS VSS att_sw nf={nfs}
XDs PWS VDD island_pw2dn area={8.10 * (1.67 + 0.48 * nfs)} perim={2 * (8.10 + 1.67 + 0.48 * nfs)}
* BOOKED WIRE LOADS: P and N one terminal each, X two (two arms and Rs meet there), Y half (the
* switch abuts Rs)
Cbp P VSS {att_book * 1f * sw_cap_mim_ca / 2e-15}
Cbn N VSS {att_book * 1f * sw_cap_mim_ca / 2e-15}
Cbx X VSS {2 * att_book * 1f * sw_cap_mim_ca / 2e-15}
Cby Y VSS {0.5 * att_book * 1f * sw_cap_mim_ca / 2e-15}
.ends att_bit

* ONE SWITCH, as the array's bulk_switch: D the nf/2 drain strips, S the nf/2 + 1 source strips,
* 0.33 um between gates and 0.31 um at the two source ends
.subckt att_sw D S G PW VSS nf=32
.param wf = 6
XM D gi S PW sky130_fd_pr__nfet_01v8 L=0.15 W={nf * wf} nf={nf}
+ ad={floor((nf + 1) / 2) * wf * 0.33} as={(floor((nf + 2) / 2) - 2) * wf * 0.33 + 2 * wf * 0.31}
+ pd={2 * floor((nf + 1) / 2) * (wf + 0.33)} ps={2 * (floor((nf + 2) / 2) - 2) * (wf + 0.33) + 4 * (wf + 0.31)}
* l = 125 / nf on the 5 nm grid: tau_g about 2 ns with sw_driver, scaled by hand from the array's
* 105 / nf (1.6 to 1.8 ns), not simulated here. An on bypass's gate follows the line, so its
* resistor is a shunt loss that falls as 1 / tau_g: 0.25 dB of the reference loss at 105 / nf, the
* four bypasses together
XRg G gi VSS sky130_fd_pr__res_high_po w=0.35 l={floor(125 / nf / 0.005 + 0.5) * 0.005}
* l = 240 / nf on the 5 nm grid: tau_b about 1.9 ns, scaled from the array's 192 / nf (1.5 ns), so
* the body floats at RF; 192 / nf cost 0.12 dB of reference loss with the earlier sizes
XRb PW VSS VSS sky130_fd_pr__res_high_po w=0.35 l={floor(240 / nf / 0.005 + 0.5) * 0.005}
.ends att_sw
