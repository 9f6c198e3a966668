# okaphase: review table

Every finding of the plan's design review ("okaphase: design review of the plan", held by reading and
hand calculation before any circuit existed), and of the second review of the plan (issue "Cases from
a second review of the plan"), with the guard that covers it and where that guard stands now:
**built and passing**, **built and failing** (on signoff/pending with its figure), or **not built yet**
(on signoff/pending under a key with no colon). "Passing" names the corners at which it was run; every
figure is on the schematic (no core drawn yet).

## The design review of the plan

| id | finding | guard | status |
|---|---|---|---|
| D1 | a four-cell stub is 112.5 deg, worst S11 -8.3 dB | J = 3, a parameter of the decoder (rtl/okaphase_ctrl.sv); rows s11 and s22 at every corner (sparams bench); the datasheet's S11 for J = 2, 3, 4 | s11, s22: built and passing at tt, slow, fast. Decoder bench runs J = 2, 3, 4 against the rule: passing. Datasheet with S11 for J = 2, 3, 4: not built yet |
| DR1 | the cap-corner remedy moved the wrong way | section bench: each node's capacitance split and delay per section at all three corners; rows phase_rms at slow and fast | section bench: built, run at every corner (doc/design-notes.md, note 1: the all-MIM node moves +12.5 % / -12.0 %; with the varactor (D2) and the extracted core the section's delay moves +2.4 % / -2.3 %). section_delay_stretch and phase_rms: built and passing at tt, slow, fast |
| DR2 | one p-well means one body; the schematic lacked the island junctions | the schematic carries an island per switch with its diode to the deep n-well and the well's diode to the substrate (spice/switch_array.spice, spice/fine_bit.spice); LVS of the drawn core; the extracted-against-schematic phase shift in the sparams bench; p1db | schematic: built. Drawn core: built; LVS matched (signoff/switch_array.toml), its C-only extraction in every bench, the island junctions put back at the drawn areas (spice/array_wells.spice; the section bench reads all 42 by name, so a missing one voids it). The extracted-against-schematic shift in the sparams bench: not built (pending extraction-shift; the section bench shows 43 fF a node). p1db: built and passing at tt, a measured compression point (+11.4 dBm) |
| DR3 | a latch register does not change on a rising edge | STROBE is a latch enable (rtl/okaphase_ctrl.sv); the decoder bench changes WORD while STROBE is low and checks that nothing moves (row decoder_hold_word); the flow's constraints time WORD to STROBE's falling edge (decoder_setup, decoder_hold) | latch and hold check: built and passing (RTL and mapped netlist). Flow: not built yet |
| DR4 | the gate check accepted any rail | every bench compares each driver output with the rail the configuration rule gives and prints no RF figure when one differs (okameas/gates.py): sparams in every state (row sparams_gates counts them), p1db in every level's read windows (each gate's mean), settle just before its second strobe (state 31, the latches holding) and at the end, idle at the end; planted fault: F11 and F11_N swapped (tests/faults/swap_f11.patch) must fail a sparams row | built and passing: the fault is caught (signoff's faults check) |
| DR5 | two signs for the phase error | phi = -arg S21 in okameas/sparams.py; test: an ideal delay line scores 0 deg and its advancing mirror fails (tests/test_measure.py) | built and passing |
| DR6 | sections sized by the short-line formula | omega sqrt(LC) = 2 sin(theta/2) (spice/trombone.spice); the section bench prints the phase per section at tt | built and passing: 22.50 deg at tt on the extracted core |
| DR7 | correlated phase terms added in RSS | the sparams post prints the ramp (slope of e_w over w, % of delay) beside the residual rms | built: with D2 and the extracted core the ramp is +3.0 % at slow and -2.3 % at fast, residual about 0.6 to 1.0 deg (sparams bench) |
| DR8 | stub loss under-booked | row il_avg | built and passing at tt, slow, fast |
| DR9 | transient lengths undefined | gate and body time constants sized (1.4 to 1.8 ns in the array, 0.6 to 1.6 ns in the fine bits, written beside the resistors); p1db reads a level only after 20 ns and when two windows agree within 0.05 dB, and prints the change; idle averages from 20 ns after the strobe and prints where | built and passing at tt: window changes at most 0.0006 dB at every level up to compression (extracted core); idle window from 42 ns. The fine bits' bleed node was the slowest node (22 ns, above the 2 ns of DR9): its resistor went to 10 kohm (C4) |

## Cases from the second review of the plan

Each case held for the plan as written (none was wrong); what was run for each, and where it stands.

| case | what it says, in short | what was run | status |
|---|---|---|---|
| 1. The extracted netlist drops the well junctions | Magic's C-only extraction writes devices and wiring but not the p-well to deep n-well diodes; with the MIMs sized to the extracted delay, silicon would sit about 1.7 % slower, about 1.8 deg rms, and the wells' corner would be lost | the island bodies are ports of switch_array (PA, PB, PM); spice/array_wells.spice holds each island's junction and the deep n-well's at the areas measured on the drawn core (SW1 islands 137.9 um2, SW2 200.2 um2), and the trombone and the cell bench put it beside the extracted array; the section bench reads all 42 junctions by name | fixed: a missing junction is an ngspice error, which voids the section bench at every corner |
| 2. No binding row checks that the register holds its word or resets | a latch that lost its enable, or a reset that does not give state 0, passes every row of the plan | the decoder bench (benches/decoder.sh), on the RTL and on the mapped netlist: after each STROBE fall WORD is inverted and the outputs must not move; with STROBE low and WORD = 31, an RST_N pulse must give state 0 and keep it. A planted latch-enable fault (tests/faults/decoder_latch_enable.patch, `make decoder-fault`) gives 32 hold and 32 reset failures. The settle bench also changes WORD while STROBE is low | fixed: rows decoder_hold_word and decoder_reset (the project's own), built and passing |
| 3. Setup and hold rows depend on port timing that the plan never gives | every path of ctrl starts or ends at a port, so its slack is whatever the assumed port delays make it; a constraint at the wrong edge passes hold with 14 ns of slack while a real host breaks it | the port timing was derived from the kit's tt Liberty for the mapped netlist (doc/ctrl.md): WORD setup 0.22 ns before STROBE falls, hold 0 ns after it, STROBE rise to the switches' inputs 0.96 ns | not built yet: the flow is on signoff/pending (key flow); its description carries the rule: constrain WORD to STROBE's falling edge with these setup and hold figures, bound the STROBE-to-output delay, and fail on any unconstrained path |

## Review of the first cut

Findings on the first cut (schematic), with the repair and the guard. Figures are from the runs
named in doc/design-notes.md.

| id | finding | repair | guard | status |
|---|---|---|---|---|
| C1 | the 15 fF wiring estimate at each line node had no corner, so slow and fast read about 0.25 deg optimistic | the estimate scales with the MIM's area coefficient (sw_cap_mim_ca) at every corner until the extraction replaces it; every figure re-quoted (all-MIM line: 7.26 deg at slow, 7.09 deg at fast, against 6.82 and 6.88 before) | section bench prints the wiring part at each corner (16.7 fF at slow, 13.4 fF at fast); phase rows at slow and fast | built; after the extraction the estimate is gone: the array's extracted wiring is 43 fF of each 362 fF line node (12 %) and has no corner. Had it moved with the MIM, the section's delay at slow and fast would move +3.3 % / -3.1 % instead of +2.4 % / -2.3 % (section bench, extracted core, MIM and wiring figures at each corner), about 0.8 deg more rms phase error by the ramp rule |
| C2 | the p1db stall is numerical: the combined library's pw2dn card has rs = 900e-12, divided by the area | spice/island_pw2dn.spice: the kit's card with the ngspice library's rs = 900 ohm um2, every other parameter the kit's; used by every island (array_wells in trombone.spice, fine_bit); note 6 rewritten | p1db sweeps to compression at tt in states 0 and 31 | built and passing: p1db runs 0 dBm again and compresses at +11.4 dBm (state 31) and +14.9 dBm (state 0) at tt, extracted core; p1db-range closed |
| C3 | the p1db gate check read one instantaneous sample, which carries the carrier's ripple | each gate is judged by its mean over the two read windows, whole carrier cycles; the largest excursion from the rail is printed (0.61 V on f11_byp in state 0 at +16 dBm) | p1db's gate check at every level | built and passing at tt at every level up to +16 dBm |
| C4 | the settle window was centred on 5 ns, and the final phase still drifted with the fine bits' bleed node | the 5 ns window starts at 5 ns after STROBE rises; the final phase is read ten bleed time constants after the edge. The bleed resistor (fine_bit XRbl) went from 41 to 10 kohm, which brings that time constant from 22 ns to about 5 ns and the run from 600 to 180 ns | settle_stretch at every corner | built; settle_stretch at every corner in the README's table |
| C5 | every bench held VDD with an ideal source, hiding the RF return of the deep n-wells and the strobe's gate charge | 40 pF of MIM from VDD to VSS in the macro (spice/okaphase.spice); every RF bench feeds VDD through 1 nH and 0.5 ohm | every RF row runs with the supply impedance; settle prints the VDD pin's droop after each strobe | built: the 31 to 0 strobe pulls the VDD pin down by 16 mV at tt, 9 mV at slow and 24 mV at fast (settle bench, extracted core, the clean-clone CI run); every RF row in the README's table runs with the supply impedance |
| lesser | SW2's larger side sat at M, against the block's own rule | SW2's drain (fewer strips) now at M, its source at VSS | sparams rows | built and passing |
| lesser | the generated ctrl cells carry no ad/as/pd/ps | not mended: the kit's cell netlists (sky130_fd_sc_hd.spice) have none, and the project does not copy kit cells. Their only loads are the drivers' inputs, so the decoder's edges in the benches are a little fast; the settle bench's figure is 5 ns after the strobe, far from that | none | open, stated here |
| lesser | the shorted-section termination always sits behind cell 13's closed switches | the trombone's header says so; the datasheet will not credit it with more | datasheet (not built yet) | stated; datasheet not built yet |

## Review of decision D2

| id | finding | repair | guard | status |
|---|---|---|---|---|
| V1 | a well bias at 0.8 VDD breaks the varactor's bound below the P1dB target | the wells sit at 0.65 VDD from a res_high_po divider (6 Mohm, 0.3 uA at 1.8 V) | p1db prints the most negative gate-to-well voltage at each level; the crossings run p1db at 0 dBm at 1.98 V | built: at 1.8 V and tt the gate-to-well voltage reaches the long-term bound (-2.071 V) near +8.5 dBm in state 31 and +10.5 dBm in state 0, interpolated between the p1db bench's levels; both P1dB figures lie beyond it, so the input-power rating, not compression, limits the input. The 1.98 V case is in doc/design-notes.md, note 8 |
| V2 | the gain budget did not add up, and large varactor fingers miss it | fingers of w = 1 um, l = 0.18 um (Q 157 at tt, 107 at slow, 281 at fast, section bench) | gain_rms at every corner; the section bench prints the varactor's Q | built and passing: gain_rms at every corner in the README's table |
| V3 | the well's decoupling sits in series with the varactor and dilutes its tracking | each node's well decoupled by a 1.37 pF MIM, 10.9 times its varactor | the section bench's split carries the varactor branch with its decoupling; phase rows at slow and fast | built and passing: phase_rms at slow and fast in the README's table |
| V4 | a varactor in a fine bit's shunt branch would sit unbiased at 0 V | the fine bits keep their MIMs | none needed | built as reviewed |
| V5 | power-up, the strobe's gate charge, and one rule for the RF return | the macro's 40 pF VDD decoupling (C5); the wells return RF to VSS through their own MIMs; the bias node charges through the divider's 1.4 Mohm into about 48 pF (28 wells and the 10 pF on vb), a time constant of about 65 us, which the datasheet will give | settle bench with the supply impedance, which prints the VDD droop | built: VDD droop as in C5; the power-up time is the datasheet's (not built yet) |
