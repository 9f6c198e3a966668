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
| DR1 | the cap-corner remedy moved the wrong way | section bench: each node's capacitance split and delay per section at all three corners; rows phase_rms at slow and fast | section bench: built, run at tt, slow, fast (docs/design-notes.md, note 1: the whole node moves +12.5 % / -12.0 %). section_delay_stretch: built and failing at slow and fast. phase_rms: built and failing at slow and fast (pending) |
| DR2 | one p-well means one body; the schematic lacked the island junctions | the schematic carries an island per switch with its diode to the deep n-well and the well's diode to the substrate (spice/switch_array.spice, spice/fine_bit.spice); LVS of the drawn core; the extracted-against-schematic phase shift in the sparams bench; p1db | schematic: built. LVS, extraction and the extracted shift: not built yet (no core drawn). p1db: built and passing at tt as a lower bound (no 1-dB compression up to +2 dBm); levels above +2 dBm do not simulate with the kit's island diode card (docs/design-notes.md note 6; pending p1db-range) |
| DR3 | a latch register does not change on a rising edge | STROBE is a latch enable (rtl/okaphase_ctrl.sv); the decoder bench changes WORD while STROBE is low and checks that nothing moves (row decoder_hold_word); the flow's constraints time WORD to STROBE's falling edge (decoder_setup, decoder_hold) | latch and hold check: built and passing (RTL and mapped netlist). Flow: not built yet |
| DR4 | the gate check accepted any rail | every bench compares each driver output with the rail the configuration rule gives and prints no RF figure when one differs (okameas/gates.py): sparams in every state (row sparams_gates counts them), p1db at the end of every level's run, settle just before its second strobe (state 31, the latches holding) and at the end, idle at the end; planted fault: F11 and F11_N swapped (tests/faults/swap_f11.patch) must fail a sparams row | built and passing: the fault is caught (signoff's faults check) |
| DR5 | two signs for the phase error | phi = -arg S21 in okameas/sparams.py; test: an ideal delay line scores 0 deg and its advancing mirror fails (tests/test_measure.py) | built and passing |
| DR6 | sections sized by the short-line formula | omega sqrt(LC) = 2 sin(theta/2) (spice/trombone.spice); the section bench prints the phase per section at tt | built and passing: 22.51 deg at tt |
| DR7 | correlated phase terms added in RSS | the sparams post prints the ramp (slope of e_w over w, % of delay) beside the residual rms | built: tt ramp under 0.1 %; slow +6.4 %, fast -6.5 %, residual about 0.5 to 0.6 deg |
| DR8 | stub loss under-booked | row il_avg | built and passing at tt, slow, fast |
| DR9 | transient lengths undefined | gate and body time constants sized (1.4 to 1.8 ns in the array, 0.6 to 1.6 ns in the fine bits, written beside the resistors); p1db reads a level only after 20 ns and when two windows agree within 0.05 dB, and prints the change; idle averages from 20 ns after the strobe and prints where | built and passing at tt: window changes at the highest level 0.0001 dB (state 0) and 0.002 dB (state 31); idle window from 42 ns |

## Cases from the second review of the plan

Each case held for the plan as written (none was wrong); what was run for each, and where it stands.

| case | what it says, in short | what was run | status |
|---|---|---|---|
| 1. The extracted netlist drops the well junctions | Magic's C-only extraction writes devices and wiring but not the p-well to deep n-well diodes; with the MIMs sized to the extracted delay, silicon would sit about 1.7 % slower, about 1.8 deg rms, and the wells' corner would be lost | nothing: there is no drawn core or extraction yet. The schematic carries every island diode (section bench: 40 fF an island at tt, moving +-26 %) | not built yet: the rule is on signoff/pending (key extraction-well-diodes): when the extracted switch_array replaces the schematic, it is wrapped with each island's diode and the deep n-well's diode at the areas and perimeters measured from the layout, and the bench fails if any island lacks its diode |
| 2. No binding row checks that the register holds its word or resets | a latch that lost its enable, or a reset that does not give state 0, passes every row of the plan | the decoder bench (benches/decoder.sh), on the RTL and on the mapped netlist: after each STROBE fall WORD is inverted and the outputs must not move; with STROBE low and WORD = 31, an RST_N pulse must give state 0 and keep it. A planted latch-enable fault (tests/faults/decoder_latch_enable.patch, `make decoder-fault`) gives 32 hold and 32 reset failures. The settle bench also changes WORD while STROBE is low | fixed: rows decoder_hold_word and decoder_reset (the project's own), built and passing |
| 3. Setup and hold rows depend on port timing that the plan never gives | every path of ctrl starts or ends at a port, so its slack is whatever the assumed port delays make it; a constraint at the wrong edge passes hold with 14 ns of slack while a real host breaks it | the port timing was derived from the kit's tt Liberty for the mapped netlist (docs/ctrl.md): WORD setup 0.22 ns before STROBE falls, hold 0 ns after it, STROBE rise to the switches' inputs 0.96 ns | not built yet: the flow is on signoff/pending (key flow); its description carries the rule: constrain WORD to STROBE's falling edge with these setup and hold figures, bound the STROBE-to-output delay, and fail on any unconstrained path |
