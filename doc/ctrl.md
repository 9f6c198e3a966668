# ctrl: register and decoder

The control logic of okaphase: the gain control's equalising add and clamp, a 9-bit latch register
with clear (the 5-bit word and the 4-bit attenuation code), and the decoder from the latched word to
the 32 switch-driver inputs of the phase bits and the 8 of the attenuator. Source: `rtl/okaphase_ctrl.sv` (module `okaphase_ctrl`,
parameter `J`, default 3). Mapped to sky130_fd_sc_hd cells by `make ctrl`; the SPICE view is the
subcircuit `ctrl` in `spice/ctrl.spice`.

## Module

| port | dir | what |
|---|---|---|
| WORD[4:0] | in | state w = 0..31 |
| ATT[3:0] | in | attenuation a = 0..15, 0.5 dB a step |
| EQ | in | high: a also takes the phase state's equalising code E(w), the sum clamped at 15 |
| STROBE | in | latch enable: the register follows WORD, ATT and EQ while STROBE is high and holds from its falling edge |
| RST_N | in | low clears the register to state 0 and a = 0, asynchronously; it overrides STROBE |
| SW1_N[13:0], SW2_N[13:0] | out | complement of "switch on" for SW1 and SW2 of cells 0..13 (each drives an inverting driver) |
| F11, F11_N, F22, F22_N | out | fine bits w[0] (11.25 deg) and w[1] (22.5 deg) and their complements |
| AT[3:0], AT_N[3:0] | out | latched a and its complement: AT[b] high puts attenuator bit b (0.5 x 2^b dB) in its pad state; each pair drives inverting drivers as F11 / F11_N do |

Decoder (architecture, "State map"), with k = w[4:2]: SW1 of cell i is on iff i = k or i > k + J;
SW2 is on iff i != k. So SW1_N[i] = !(i == k || i > k + J), SW2_N[i] = (i == k). The bypass switch
of a fine bit (on at bit 0) is driven through an inverter from F11 / F22; its shunt-C switch (on at
bit 1) through an inverter from F11_N / F22_N. J = 3 is decision D1 of the plan; the RTL is also
simulated at J = 2 and J = 4 (cells past 13 do not exist: with k + J >= 13 no cell is short).

Attenuation code (architecture, "Gain control", A3 and A4; design review P3): the register's four
extra latches take a = EQ ? min(15, ATT + E(WORD)) : ATT, formed ahead of the latches from the
pins, so the latch-to-output paths are the decoder's and the STROBE-to-output bound stays 3.5 ns;
the setup before STROBE rises carries the add instead (below). E(w) is `eq_code(w)` of
`rtl/gen/okaphase_eq_table.svh`, included by the RTL.

With J = 3 eleven outputs are the same in every state: SW1_N[11..13] = 0 (cells 11 to 13 are
always short) and SW2_N[8..13] = 0 (k <= 7, so SW2 is on in cells 8 to 13).

## Mapping (`make ctrl`)

`yosys -c scripts/ctrl_synth.tcl` with the kit's tt Liberty
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib), TMPDIR=/tmp:

- `read_verilog -sv`, not `read_slang`: Yosys's own front end turns the latch with its clear into
  a latch cell with a clear pin (`$adlatch`), which maps to `sky130_fd_sc_hd__dlrtp_1` (D, GATE,
  RESET_B). `read_slang` leaves a plain latch with the clear folded into its data and enable logic,
  a glitch-prone enable.
- `synth -flatten`, `dfflibmap` (latches), `abc -liberty` (logic) with probe, lpflow (power
  gating), clock, clock-gating and delay cells excluded. No delay target and no constraints file,
  so abc inserts no buffers.
- `hilomap`: each constant output gets its own `sky130_fd_sc_hd__conb_1` (LO pin), so no two output
  ports share a net. `insbuf`: an output that is the same signal as another port gets a
  `buf_1` (J = 3: SW2_N[7] = SW1_N[10], both "k = 7").
- The script asserts nine dlrtp_1 and no unmapped cell.

`scripts/ctrl_netlist.py` then writes `rtl/gen/okaphase_ctrl_mapped.v` (Yosys's netlist behind a
generated-file header) and `spice/ctrl.spice`: subcircuit `ctrl` with the flat ports

    WORD0..WORD4 ATT0..ATT3 EQ STROBE RST_N SW1_N0..SW1_N13 SW2_N0..SW2_N13
    F11 F11_N F22 F22_N AT0..AT3 AT_N0..AT_N3 VDD VSS

and each cell instantiated with the pin order of its `.subckt` in
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, read from that file for
every cell used (VPWR, VPB to VDD; VGND, VNB to VSS). The script stops, writing nothing, if a
cell is missing from that file, its SPICE pins differ from its Liberty pins, a used net has no
driver or two, a cell pin is tied to a constant, or two ports share a net. The unused HI pin of
each tie cell is left open (node `nc_<n>_HI`). ctrl.spice includes neither the kit cells nor the
models: the benches include them.

### Cells (Yosys `stat -liberty`, J = 3)

74 cells, 502.98 um2 of Liberty cell area (before placement): 9 sky130_fd_sc_hd__dlrtp_1 (the
register), 9 conb_1 (constant outputs), 10 inv_1, 8 nor2_1, 5 nand2_1, 4 and2_0, 4 nor2b_1, 3 each of
a21boi_0, a21oi_1 and xnor2_1, 2 each of maj3_1, nand2b_1 and xor2_1, and one each of a21o_1,
a311o_1, and3_1, buf_1, nor4bb_1, o211ai_1, o21a_1, o21ai_0, or2_0 and or3b_1 (spice/ctrl.spice's
header). The decoder alone was 39 cells and 238.98 um2; the table, the add and the clamp are most of
the rest. The table's codes set the logic: the first table (from the run without the attenuator)
mapped to 78 cells.

### Regenerating

    make eq-table EQ_RUN=build/signoff/okaphase.sim.sparams/spec/sparams/tt
                       # rtl/gen/okaphase_eq_table.svh and .hex from the sparams run at tt
    make ctrl          # rtl/gen/okaphase_ctrl_mapped.v and spice/ctrl.spice
    make ctrl-check    # regenerate into a scratch folder, diff against the committed files

Both outputs are generated files, committed with their generator (mk/ctrl.mk,
scripts/ctrl_synth.tcl, scripts/ctrl_netlist.py); edit the sources and rerun `make ctrl`. Two
runs give identical files; `ctrl-check` fails on any difference (for instance a different Yosys
version, whose banner is in the Verilog file).

## Decoder bench (`make decoder`, `benches/decoder.sh`)

Icarus Verilog runs `benches/decoder_tb.sv` on four views: the RTL (J = 3), the mapped netlist
with the kit's Verilog cell models (`primitives.v`, `sky130_fd_sc_hd.v`, `-DFUNCTIONAL
-DUNIT_DELAY=#1`), and the RTL at J = 2 and J = 4. The testbench computes the expected outputs from
the cell modes of the architecture's state map (connection, propagation, short) and from
a = EQ ? min(15, ATT + E(WORD)) : ATT with E read from `rtl/gen/okaphase_eq_table.hex`
($readmemh; every one of the 32 codes must be read), not from the RTL's expressions. For each of
the 1024 control words (32 WORD x 16 ATT x 2 EQ, the clamp included: 92 of them clamp):

- load: STROBE high, the control word on the pins: all 40 outputs equal the rules' (the state
  arrives while STROBE is high);
- hold: after STROBE falls, WORD, ATT and EQ go to their bitwise inverses while STROBE stays low:
  the outputs still equal the loaded word's and none of them moves in the window (a monitor flags
  any change);
- reset: STROBE low, WORD = 31, ATT = 15, EQ = 1, RST_N pulsed low: the outputs go to state 0 with
  AT = 0 and AT_N all ones, and stay there, without moving, after RST_N rises; then RST_N low with
  STROBE high and the same inputs gives the same.

It prints each failing output (check, view, word, att, eq, output, expected, got), then four
figures, each over every view: `word_failures`, the WORD values (of the 32) whose phase outputs
(SW1_N, SW2_N, F11.., F22..) break the configuration rule; `att_failures`, the control words (of
the 1024) whose AT or AT_N break the attenuation rule; `hold_failures` and `reset_failures`, the
control words failing those checks. It prints no figure and exits non-zero if a tool or file is
missing, a compile or a simulation fails, a run times out (300 s), or a run does not reach the
testbench's end with 32 words and 1024 control words. Scratch: $SIGNOFF_DIR/decoder if set, else a
mktemp folder. `make decoder` also fails unless all four figures are 0. Result at this revision: 0,
0, 0, 0 (6 s).

Two planted faults are [[fault]] entries of signoff/okaphase.toml; signoff applies each to a copy
and its row must fail there. `decoder_latch_enable` (tests/faults/decoder_latch_enable.patch, the
latch enable stuck high) fails decoder_hold_word: 1024 hold and 1024 reset failures.
`att_bits_swapped` (tests/faults/att_bits_swapped.patch, attenuator bits 0 and 1 swapped at AT and
AT_N) fails decoder_att_words: 470 att failures (and 470 hold failures). Both run on the RTL views;
the mapped view stays clean, since the patch does not remap. A clamp left out (the sum's low four
bits taken, tried once on a copy) gave 92 att failures, the 92 clamped words.

## Equalising table (`make eq-table`)

`scripts/eq_table.py` (with `okameas/eq_table.py`) reads a sparams run folder at tt through
`okameas.bench.load_run`, so a run whose gates are off the rule's rails, or a missing or incomplete
raw file, is an error and writes nothing. IL(w) is -20 log10 |S21| of state w averaged in dB over
the band's grid points (okameas.sparams.BAND, 2.40 to 2.50 GHz), and
E(w) = round((IL_max - IL(w)) / 0.5 dB), a half rounding up, clamped to 0..15. It writes
`rtl/gen/okaphase_eq_table.svh` (the function eq_code that the RTL includes) and
`rtl/gen/okaphase_eq_table.hex` (32 lines for $readmemh, and read by `okameas.eq_table.read_hex`),
each headed by the command, the run folder and raw file relative to the run's project, the corner,
and every state's IL. The table committed now comes from the sparams run at tt with the attenuator
in the macro (11 points, IL from 4.577 dB in state 0 to 7.086 dB in state 28):

| w | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| E(w) | 5 | 5 | 5 | 5 | 4 | 4 | 4 | 4 | 3 | 4 | 3 | 3 | 3 | 3 | 2 | 3 |

| w | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| E(w) | 2 | 2 | 2 | 2 | 1 | 1 | 1 | 2 | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 0 |

With codes up to 5, EQ holds the equalised loss for ATT <= 10. The first table, from the run
without the attenuator (IL 3.275 to 6.165 dB), had codes up to 6: the attenuator's match narrows
the loss span. After a sparams run that moves the loss, rerun `make eq-table`, then `make ctrl`,
`make flow` and `make ctrl-wires` (the wire file fits one mapping).

## Transistor-level check

Run once from a scratch deck (outside the tree) with the kit's combined library (`tt`) and cell
SPICE, ctrl.spice, 10 fF on each output, VDD = 1.8 V, STROBE and RST_N high: `.op` at every one of
the 32 words puts every output within 20 nV of the rail the rule gives (0 mismatches); supply
current 0.21 to 0.25 nA at 27 C. A transient (reset, strobe 31, strobe 5, then WORD = 26 with
STROBE low) gave all 32 outputs at the rule's rails for states 31 and 5 and at the end of the
hold window; SW1_N1, the output sampled through the window, stayed within 4 uV of 0 V.

Rerun with the gain control and the routed wire loads in ctrl.spice, the same way: `.op` at 128
control words (every WORD with ATT = 0 and 9 at EQ = 1, ATT = 12 at EQ = 1, which clamps in 12
states, and ATT = 5 at EQ = 0) put AT[3:0] and AT_N[3:0] within 5 nV of the rails that
a = EQ ? min(15, ATT + E(WORD)) : ATT gives (0 mismatches; 33 s of ngspice on one thread).

## Place and route (`make flow`, bench `flow`)

We take the committed mapped netlist through the kit's stock OpenROAD flow (sky130hd) with
SYNTH_NETLIST_FILES, so the routed block holds exactly the cells that spice/ctrl.spice simulates.
The bench fails if the flow's netlist differs from rtl/gen/okaphase_ctrl_mapped.v. Two settings
keep it so: DONT_BUFFER_PORTS = 1, and GPL_TIMING_DRIVEN = 0, because timing-driven placement
removes the buf_1 that keeps SW2_N[7] and SW1_N[10] on separate nets. The flow times CORNERS = slow
fast (sky130_fd_sc_hd__ss_100C_1v60 and ff_n40C_1v95) with a 5 % derate each way and 0.1 ns setup
and hold margins (OR_SEED = 1). The die is 60 x 60 um (46 x 46 um before the gain control's 39
cells).

The constraints (flow/ctrl/constraint.sdc) encode the port timing that the datasheet gives. Every
figure is taken at the STROBE pin, so the clock tree counts against the block.

| rule | value |
|---|---|
| STROBE | 50 MHz, 10 ns high |
| WORD, ATT and EQ valid before STROBE rises | 5.0 ns |
| WORD, ATT and EQ held after STROBE falls | 1.0 ns |
| WORD, ATT and EQ change | only while STROBE is low |
| RST_N released | at least 1.0 ns after STROBE falls and 1.0 ns before it rises |
| STROBE rise to every output settled | 3.5 ns |
| output load | 15 fF (one sw_driver input, 10 fF, and the wire) |
| input transition | 0.2 ns |

The setup carries the equalising add and clamp (design review P3). The worst path from the pins to
a latch's D, WORD[3] through the table, the add and the clamp, is 4.33 ns at slow and 1.22 ns at
fast (routed, 5 % late derate), and the latch's gate sits 0.47 ns behind the STROBE pin at slow. At
5.0 ns every D settles 1.14 ns before its latch opens, so no latch borrows
time and the STROBE-to-output paths keep the decoder's 3.5 ns bound. At 1.0 ns (the setup before
the gain control) the latches borrowed 1.76 ns and the flow resized ten cells and added two
buffers (doc/design-notes.md, note 23). RST_N keeps its own 1.0 ns before STROBE rises.

The input delays of WORD, ATT and EQ are set against the falling edge and stay inside the low phase, so OpenSTA
checks its setup against the rising edge. Recovery and removal of RST_N are timed to STROBE's fall.
OpenSTA's clear arcs stay off, so the RST_N-to-output delay is not bounded by the flow (0.73 ns at
tt from the kit's Liberty). The hold figure was raised from 0.5 to 1.0 ns because at 0.5 ns the
slow clock tree (0.58 ns) left 0.01 ns and the flow began to insert delay cells. The output bound
is 3.5 ns rather than 3.0 ns because at 3.0 ns the flow resized two cells.

The bench (benches/flow.sh) reads the routed block with each corner loaded alone and prints the
worst over both. It fails on a missing tool or report section, an unparsed line, an unconstrained
path, a routing DRC violation or a flow failure. Results (`signoff sim signoff/okaphase.toml flow`,
about 2 minutes):

| figure | slow | fast |
|---|---|---|
| setup slack (worst: STROBE to SW1_N[0] at slow, SW1_N[5] at fast) | 0.429 ns | 2.452 ns |
| worst STROBE rise to an output (clock tree included) | 3.071 ns | 1.049 ns |
| worst pins to a latch's D (the setup's logic) | 4.327 ns | 1.222 ns |
| setup slack of the pins to the latches' D (against the opening edge) | 1.142 ns | - |
| hold slack (worst: RST_N removal at slow) | 0.362 ns | 0.394 ns |
| slew, capacitance and fanout violations | 0 | 0 |
| routing DRC violations | 0 | 0 |

The routed block holds the 74 mapped cells, unresized, and 4 clock-tree cells, 586 um2 of cell area
at 24 % utilisation; the flow re-makes the 9 tie cells, one
for each constant output, under its own names. The STROBE-to-output path at slow grew from 2.97 to
3.08 ns with the larger die (longer wires, 0.52 ns of clock tree), and is 3.07 ns with the regenerated table. `make ctrl-layout-png` draws it.

![routed control logic](img/ctrl_layout.png)

## Routed wire loads (`make ctrl-wires`, design review E7)

After `make flow FLOW_RUN=DIR`, `make ctrl-wires FLOW_RUN=DIR` runs `scripts/ctrl_wires.py` on the
flow's 6_final.spef, 6_final.v and STA figures (sta_slow.txt, sta_fast.txt) and writes
`flow/ctrl/routed_wires.txt`, a generated and committed file, then reruns `make ctrl`, whose
`scripts/ctrl_netlist.py` writes one capacitor a net (`Cw_<net> <net> VSS`) into the subcircuit
ctrl. Each routed net's total wire capacitance (ground plus coupling, the coupling lumped to ground;
the SPEF holds no pin capacitance) is matched to the mapped net that connects the same cell pins
and ports, so the flow's renamed tie nets are found. The file holds the sha256 of the mapped
netlist it was made for, and the routed STA figures (STROBE to an output, pins to a latch's D, at
slow and fast), which spice/ctrl.spice repeats in its header for the settle bench to quote.

The mapping is one to one but for STROBE: the routed block buffers it through a clock tree (4
cells, 12.1 fF of wire on its 4 nets) that spice/ctrl.spice does not hold, so those nets are
listed with their reason and get no capacitor; the benches' STROBE source drives the 9 latch gates
directly. 85 nets carry 158.0 fF in all (0.1 to 8.5 fF a net). ctrl_wires.py fails on a resized,
added or missing cell, on a mapped net with no routed net, and on a flow run that did not start
from the committed mapped netlist; ctrl_netlist.py fails on a wire row whose net is not in the
netlist, on a net of the subcircuit with neither a row nor a reason, and on a file made for another
mapped netlist (`make ctrl CTRL_WIRES=` writes the netlist without wire loads, for a new mapping
that the flow has not yet routed). `make ctrl-check` reads the committed file, so it needs no flow
run.
