* array_wiring: the switch array's extracted wiring as a wire load on the line nodes
* For the model bench's schematic ladder only, a level above switch_array (never inside it:
* switch_array.spice is the LVS reference). Every bench of the product simulates the extraction
* itself, which holds this. Per node, the extraction's load at a line node less the schematic's, with
* the cell in propagation: 119.3 against 79.0 fF (section bench at tt). Most of it is the fingers' own
* drain and source metal to M, which SW2 grounds in every cell but the connection. The kit's
* extraction gives wiring no corner, so neither does this.
.subckt array_wiring A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 VSS cw=40.3f
Ca0 A0 VSS {cw}
Ca1 A1 VSS {cw}
Ca2 A2 VSS {cw}
Ca3 A3 VSS {cw}
Ca4 A4 VSS {cw}
Ca5 A5 VSS {cw}
Ca6 A6 VSS {cw}
Ca7 A7 VSS {cw}
Ca8 A8 VSS {cw}
Ca9 A9 VSS {cw}
Ca10 A10 VSS {cw}
Ca11 A11 VSS {cw}
Ca12 A12 VSS {cw}
Ca13 A13 VSS {cw}
Cb0 B0 VSS {cw}
Cb1 B1 VSS {cw}
Cb2 B2 VSS {cw}
Cb3 B3 VSS {cw}
Cb4 B4 VSS {cw}
Cb5 B5 VSS {cw}
Cb6 B6 VSS {cw}
Cb7 B7 VSS {cw}
Cb8 B8 VSS {cw}
Cb9 B9 VSS {cw}
Cb10 B10 VSS {cw}
Cb11 B11 VSS {cw}
Cb12 B12 VSS {cw}
Cb13 B13 VSS {cw}
.ends array_wiring
