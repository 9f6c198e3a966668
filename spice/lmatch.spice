* lmatch: L-match from a 50-ohm port to the 70-ohm line, the level above the drawn capacitor
* 50 to 70 ohm alone would take series X = 50 sqrt(70/50 - 1) = 31.6 ohm and shunt X = 110.7 ohm at
* 2.45 GHz. The line side also carries the port side's strays (the fine bit's bypass switch, the
* plates, the booked joins: about 150 fF from l1 to a0), which pulled that match's centre to 2.27 GHz
* (S11 -10.0 dB, S22 -9.9 dB at tt, worst at 2.50 GHz). Both elements are re-centred on them, for
* the least worst S11 and S22 over the 32 states, the band and the three corners together (design
* note 21): 24.1 ohm and 87.7 ohm.
.subckt lmatch P50 PL VSS
* series C on the 50-ohm side, 24.1 ohm: 2.70 pF, the drawn MIM (spice/lmatch_cap.spice), and the
* port's DC block; its top plate faces the port, its bottom plate the line
XCser P50 PL VSS lmatch_cap
Xw P50 PL VSS lmatch_cap_load
* shunt L on the line side, 87.7 ohm: 5.7 nH, and the lines' DC return; it also resonates the line
* side's strays, the bottom plate's among them
XLsh PL VSS ind_q12 l=5.7n
.ends lmatch

* BOOKED WIRE LOAD, NOT DRAWN
* fF for the shunt inductor's terminal and the line side's half of the route to the fine bit (which
* books the other half); scaled with the MIM's area coefficient, as the line nodes' trombone_book
.param lmatch_book = 10

* What the drawn capacitor's schematic leaves out: the plates' extracted strays to the substrate and
* the booked load. signoff's extraction of the cell counts the plate overlap twice (signoff/pending,
* lmatch_cap:spec:lmatch_cap_c), so the benches simulate the cell's schematic with its strays written
* here; the lmatch_cap_shielded bench (signoff/lmatch_cap.toml) holds Cp and Cl to the extraction.
.subckt lmatch_cap_load P50 PL VSS
* EXTRACTED WIRING OF THE CELL
* the west landing and the top plates to the substrate tap
Cp P50 VSS 5.68f
* the bottom plates' metal3 and the east landing
Cl PL VSS 29.24f
Cbook PL VSS {lmatch_book * 1f * sw_cap_mim_ca / 2e-15}
.ends lmatch_cap_load
