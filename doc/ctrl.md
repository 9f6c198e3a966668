# ctrl: register and decoder

The control logic of okaphase: a 5-bit latch register with clear, and the decoder from the latched
word to the 32 switch-driver inputs. Source: `rtl/okaphase_ctrl.sv` (module `okaphase_ctrl`,
parameter `J`, default 3). Mapped to sky130_fd_sc_hd cells by `make ctrl`; the SPICE view is the
subcircuit `ctrl` in `spice/ctrl.spice`.

## Module

| port | dir | what |
|---|---|---|
| WORD[4:0] | in | state w = 0..31 |
| STROBE | in | latch enable: the register follows WORD while STROBE is high and holds from its falling edge |
| RST_N | in | low clears the register to state 0, asynchronously; it overrides STROBE |
| SW1_N[13:0], SW2_N[13:0] | out | complement of "switch on" for SW1 and SW2 of cells 0..13 (each drives an inverting driver) |
| F11, F11_N, F22, F22_N | out | fine bits w[0] (11.25 deg) and w[1] (22.5 deg) and their complements |

Decoder (architecture, "State map"), with k = w[4:2]: SW1 of cell i is on iff i = k or i > k + J;
SW2 is on iff i != k. So SW1_N[i] = !(i == k || i > k + J), SW2_N[i] = (i == k). The bypass switch
of a fine bit (on at bit 0) is driven through an inverter from F11 / F22; its shunt-C switch (on at
bit 1) through an inverter from F11_N / F22_N. J = 3 is decision D1 of the plan; the RTL is also
simulated at J = 2 and J = 4 (cells past 13 do not exist: with k + J >= 13 no cell is short).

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
- The script asserts five dlrtp_1 and no unmapped cell.

`scripts/ctrl_netlist.py` then writes `rtl/gen/okaphase_ctrl_mapped.v` (Yosys's netlist behind a
generated-file header) and `spice/ctrl.spice`: subcircuit `ctrl` with the flat ports

    WORD0..WORD4 STROBE RST_N SW1_N0..SW1_N13 SW2_N0..SW2_N13 F11 F11_N F22 F22_N VDD VSS

and each cell instantiated with the pin order of its `.subckt` in
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, read from that file for
every cell used (VPWR, VPB to VDD; VGND, VNB to VSS). The script stops, writing nothing, if a
cell is missing from that file, its SPICE pins differ from its Liberty pins, a used net has no
driver or two, a cell pin is tied to a constant, or two ports share a net. The unused HI pin of
each tie cell is left open (node `nc_<n>_HI`). ctrl.spice includes neither the kit cells nor the
models: the benches include them.

### Cells (Yosys `stat -liberty`, J = 3)

39 cells, 238.98 um2 of Liberty cell area (before placement):

| cells | type |
|---:|---|
| 5 | sky130_fd_sc_hd__dlrtp_1 (the register) |
| 9 | sky130_fd_sc_hd__conb_1 (constant outputs) |
| 4 | sky130_fd_sc_hd__inv_1 |
| 4 | sky130_fd_sc_hd__and2_0 |
| 3 | sky130_fd_sc_hd__and3_1 |
| 3 | sky130_fd_sc_hd__nand2_1 |
| 3 | sky130_fd_sc_hd__nor2_1 |
| 2 | sky130_fd_sc_hd__a21oi_1 |
| 2 | sky130_fd_sc_hd__nor3_1 |
| 2 | sky130_fd_sc_hd__or2_0 |
| 1 | sky130_fd_sc_hd__or3_1 |
| 1 | sky130_fd_sc_hd__buf_1 |

For the record, the same script gives 41 cells at J = 2 and 35 at J = 4 (not committed).

### Regenerating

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
the cell modes of the architecture's state map (connection, propagation, short), not from the
RTL's expressions. For each of the 32 words:

- word: STROBE high, WORD = w: all 32 outputs equal the rule's (the state arrives while STROBE is
  high);
- hold: after STROBE falls, WORD goes to its bitwise inverse while STROBE stays low: the outputs
  still equal w's and none of them moves in the window (a monitor flags any change);
- reset: STROBE low, WORD = 31, RST_N pulsed low: the outputs go to state 0 and stay there, without
  moving, after RST_N rises; then RST_N low with STROBE high and WORD = 31 gives state 0.

It prints each failing output (check, view, word, output, expected, got), then
`word_failures`, `hold_failures` and `reset_failures`: the number of words failing that check in
any view. It prints no figure and exits non-zero if a tool or file is missing, a compile or a
simulation fails, a run times out (300 s), or a run does not reach the testbench's end with 32
words. Scratch: $SIGNOFF_DIR/decoder if set, else a mktemp folder. `make decoder` also fails
unless all three figures are 0. Result at this revision: 0, 0, 0.

The planted fault `decoder_latch_enable` (tests/faults/decoder_latch_enable.patch, the latch
enable stuck high) is a [[fault]] entry of signoff/okaphase.toml. signoff applies it to a copy and
the row decoder_hold_word must fail there: it gives 32 hold failures (and 32 reset failures).

## Transistor-level check

Run once from a scratch deck (outside the tree) with the kit's combined library (`tt`) and cell
SPICE, ctrl.spice, 10 fF on each output, VDD = 1.8 V, STROBE and RST_N high: `.op` at every one of
the 32 words puts every output within 20 nV of the rail the rule gives (0 mismatches); supply
current 0.21 to 0.25 nA at 27 C. A transient (reset, strobe 31, strobe 5, then WORD = 26 with
STROBE low) gave all 32 outputs at the rule's rails for states 31 and 5 and at the end of the
hold window; SW1_N1, the output sampled through the window, stayed within 4 uV of 0 V.

## Place and route (`make flow`, bench `flow`)

We take the committed mapped netlist through the kit's stock OpenROAD flow (sky130hd) with
SYNTH_NETLIST_FILES, so the routed block holds exactly the cells that spice/ctrl.spice simulates.
The bench fails if the flow's netlist differs from rtl/gen/okaphase_ctrl_mapped.v. Two settings
keep it so: DONT_BUFFER_PORTS = 1, and GPL_TIMING_DRIVEN = 0, because timing-driven placement
removes the buf_1 that keeps SW2_N[7] and SW1_N[10] on separate nets. The flow times CORNERS = slow
fast (sky130_fd_sc_hd__ss_100C_1v60 and ff_n40C_1v95) with a 5 % derate each way and 0.1 ns setup
and hold margins (OR_SEED = 1). The die is 46 x 46 um.

The constraints (flow/ctrl/constraint.sdc) encode the port timing that the datasheet gives. Every
figure is taken at the STROBE pin, so the clock tree counts against the block.

| rule | value |
|---|---|
| STROBE | 50 MHz, 10 ns high |
| WORD valid before STROBE rises | 1.0 ns |
| WORD held after STROBE falls | 1.0 ns |
| WORD changes | only while STROBE is low |
| RST_N released | at least 1.0 ns after STROBE falls and 1.0 ns before it rises |
| STROBE rise to every output settled | 3.5 ns |
| output load | 15 fF (one sw_driver input, 10 fF, and the wire) |
| input transition | 0.2 ns |

WORD's input delays are set against the falling edge and stay inside the low phase, so OpenSTA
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
| setup slack (worst: STROBE to SW2_N[6] at slow) | 0.535 ns | 1.194 ns |
| hold slack (worst: RST_N removal) | 0.349 ns | 0.402 ns |
| slew, capacitance and fanout violations | 0 | 0 |
| routing DRC violations | 0 | 0 |

The routed block holds the 39 mapped cells and 4 clock-tree cells, 284 um2 of cell area at 23 %
utilisation. `make ctrl-layout-png` draws it.

![routed control logic](img/ctrl_layout.png)
