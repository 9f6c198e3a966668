* array_wells: island and deep n-well junctions of switch_array
* Magic's C-only extraction writes none of them. Areas and perimeters are measured on the drawn core
* (SW1 islands 17.03 x 8.10 um, SW2 24.71 x 8.10 um, deep n-well 585.36 x 20.60 um).
.subckt array_wells
+ PA0 PA1 PA2 PA3 PA4 PA5 PA6 PA7 PA8 PA9 PA10 PA11 PA12 PA13
+ PB0 PB1 PB2 PB3 PB4 PB5 PB6 PB7 PB8 PB9 PB10 PB11 PB12 PB13
+ PM0 PM1 PM2 PM3 PM4 PM5 PM6 PM7 PM8 PM9 PM10 PM11 PM12 PM13
+ VDD VSS
+ sw1_area=137.943 sw1_perim=50.26 sw2_area=200.151 sw2_perim=65.62 dnw_area=12543.8 dnw_perim=1215.12
Xpa0 PA0 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpb0 PB0 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpm0 PM0 VDD island_pw2dn area={sw2_area} perim={sw2_perim}
Xpa1 PA1 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpb1 PB1 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpm1 PM1 VDD island_pw2dn area={sw2_area} perim={sw2_perim}
Xpa2 PA2 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpb2 PB2 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpm2 PM2 VDD island_pw2dn area={sw2_area} perim={sw2_perim}
Xpa3 PA3 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpb3 PB3 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpm3 PM3 VDD island_pw2dn area={sw2_area} perim={sw2_perim}
Xpa4 PA4 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpb4 PB4 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpm4 PM4 VDD island_pw2dn area={sw2_area} perim={sw2_perim}
Xpa5 PA5 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpb5 PB5 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpm5 PM5 VDD island_pw2dn area={sw2_area} perim={sw2_perim}
Xpa6 PA6 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpb6 PB6 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpm6 PM6 VDD island_pw2dn area={sw2_area} perim={sw2_perim}
Xpa7 PA7 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpb7 PB7 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpm7 PM7 VDD island_pw2dn area={sw2_area} perim={sw2_perim}
Xpa8 PA8 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpb8 PB8 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpm8 PM8 VDD island_pw2dn area={sw2_area} perim={sw2_perim}
Xpa9 PA9 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpb9 PB9 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpm9 PM9 VDD island_pw2dn area={sw2_area} perim={sw2_perim}
Xpa10 PA10 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpb10 PB10 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpm10 PM10 VDD island_pw2dn area={sw2_area} perim={sw2_perim}
Xpa11 PA11 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpb11 PB11 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpm11 PM11 VDD island_pw2dn area={sw2_area} perim={sw2_perim}
Xpa12 PA12 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpb12 PB12 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpm12 PM12 VDD island_pw2dn area={sw2_area} perim={sw2_perim}
Xpa13 PA13 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpb13 PB13 VDD island_pw2dn area={sw1_area} perim={sw1_perim}
Xpm13 PM13 VDD island_pw2dn area={sw2_area} perim={sw2_perim}
Xdnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area={dnw_area} perim={dnw_perim}
.ends array_wells
