* lmatch: L-match from a 50-ohm port to the 70-ohm line, the level above the drawn capacitor
* 50 to 70 ohm at 2.45 GHz: Q = sqrt(70/50 - 1) = 0.632, series X = 50 Q = 31.6 ohm, shunt X = 70 / Q
* = 110.7 ohm
.subckt lmatch P50 PL VSS
* series C on the 50-ohm side, 31.6 ohm: the drawn MIM (spice/lmatch_cap.spice), and the port's DC
* block; its top plate faces the port, its bottom plate the line
XCser P50 PL VSS lmatch_cap
Xw P50 PL VSS lmatch_cap_load
* shunt L on the line side, 110.7 ohm: 7.19 nH, and the lines' DC return; the bottom plate's stray to
* VSS stands across it
XLsh PL VSS ind_q12 l=7.19n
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
Cp P50 VSS 5.05f
* the bottom plates' metal3 and the east landing
Cl PL VSS 23.8f
Cbook PL VSS {lmatch_book * 1f * sw_cap_mim_ca / 2e-15}
.ends lmatch_cap_load
