* switch_array: the 14 unit-cell switches of the coarse trombone, the drawn core
* Island bodies come out as ports (PA, PB, PM): their junctions sit in array_wells, a level above.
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
* VDD only ties the deep n-well round the islands
.ends switch_array

.subckt switch_cell A B G1 G2 PA PB PM VSS
* SW1: 32 fingers, 4.0 ohm on (2 Ron cost 0.5 dB); 40 fingers lost 0.06 dB a node when off
Xsw1a A M G1 PA VSS bulk_switch nf=32
Xsw1b B M G1 PB VSS bulk_switch nf=32
* SW2: 48 fingers, it carries both lines' current in a short
Xsw2 M VSS G2 PM VSS bulk_switch nf=48
.ends switch_cell

* D is the swinging side (nf/2 drain strips), S the other (nf/2 + 1)
.subckt bulk_switch D S G PW VSS nf=32
.param wf = 6
* strips 0.33 um between gates and 0.31 um at the two source ends, as drawn
XM D gi S PW sky130_fd_pr__nfet_01v8 L=0.15 W={nf * wf} nf={nf}
+ ad={floor((nf + 1) / 2) * wf * 0.33} as={(floor((nf + 2) / 2) - 2) * wf * 0.33 + 2 * wf * 0.31}
+ pd={2 * floor((nf + 1) / 2) * (wf + 0.33)} ps={2 * (floor((nf + 2) / 2) - 2) * (wf + 0.33) + 4 * (wf + 0.31)}
* l = 105 / nf on the 5 nm grid: tau_g 1.6 to 1.8 ns with the driver
XRg G gi VSS sky130_fd_pr__res_high_po w=0.35 l={floor(105 / nf / 0.005 + 0.5) * 0.005}
* l = 192 / nf on the 5 nm grid: tau_b about 1.5 ns, so the body floats at RF
XRb PW VSS VSS sky130_fd_pr__res_high_po w=0.35 l={floor(192 / nf / 0.005 + 0.5) * 0.005}
.ends bulk_switch
