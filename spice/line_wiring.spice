* line_wiring: the drawn blocks' extracted wiring as a wire load on the line nodes
* For the schematic ladder of the model bench only, a level above switch_array and line_node (never
* inside them: their netlists are the LVS references). Every bench of the product simulates the
* extractions themselves, which hold this. Each value is a drawn block's load at a line node, from its
* extraction less its schematic, at tt:
*   switch array, cell in propagation: 119.3 against 79.0 fF (section bench), most of it the fingers'
*   own drain and source metal to M, which SW2 grounds in every cell but the connection
*   line_node: 222.7 against 149.1 fF, line_node_half: 115.6 against 75.0 fF (node_cap bench), most
*   of it the varactor's gate bars over its n-well (N to W)
* The kit's extraction gives wiring no corner, so neither does this.
.subckt line_wiring A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 VSS
+ array=40.3f tile=73.6f tile_half=40.6f
Ca0 A0 VSS {array + tile_half}
Ca1 A1 VSS {array + tile}
Ca2 A2 VSS {array + tile}
Ca3 A3 VSS {array + tile}
Ca4 A4 VSS {array + tile}
Ca5 A5 VSS {array + tile}
Ca6 A6 VSS {array + tile}
Ca7 A7 VSS {array + tile}
Ca8 A8 VSS {array + tile}
Ca9 A9 VSS {array + tile}
Ca10 A10 VSS {array + tile}
Ca11 A11 VSS {array + tile}
Ca12 A12 VSS {array + tile}
Ca13 A13 VSS {array + tile}
Cb0 B0 VSS {array + tile_half}
Cb1 B1 VSS {array + tile}
Cb2 B2 VSS {array + tile}
Cb3 B3 VSS {array + tile}
Cb4 B4 VSS {array + tile}
Cb5 B5 VSS {array + tile}
Cb6 B6 VSS {array + tile}
Cb7 B7 VSS {array + tile}
Cb8 B8 VSS {array + tile}
Cb9 B9 VSS {array + tile}
Cb10 B10 VSS {array + tile}
Cb11 B11 VSS {array + tile}
Cb12 B12 VSS {array + tile}
Cb13 B13 VSS {array + tile}
.ends line_wiring
