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

`make decoder-fault` (`benches/decoder_fault.sh`) applies `tests/faults/decoder_latch_enable.patch`
(a deliberate test bug: the latch enable stuck high) to a copy of the RTL and passes only if the
bench completes with hold_failures > 0. Result: hold_failures = 32 (and reset_failures = 32).

## Transistor-level check

Run once from a scratch deck (outside the tree) with the kit's combined library (`tt`) and cell
SPICE, ctrl.spice, 10 fF on each output, VDD = 1.8 V, STROBE and RST_N high: `.op` at every one of
the 32 words puts every output within 20 nV of the rail the rule gives (0 mismatches); supply
current 0.21 to 0.25 nA at 27 C. A transient (reset, strobe 31, strobe 5, then WORD = 26 with
STROBE low) gave all 32 outputs at the rule's rails for states 31 and 5 and at the end of the
hold window; SW1_N1, the output sampled through the window, stayed within 4 uV of 0 V.

## Timing rule for the OpenROAD flow (not built here)

Numbers for `rtl/gen/okaphase_ctrl_mapped.v` from the kit's tt Liberty
(sky130_fd_sc_hd__tt_025C_1v80): setup and hold read from the dlrtp_1 tables (`setup_falling`,
`hold_falling`, `recovery_falling`, `removal_falling`, `min_pulse_width`, interpolated), delays from
OpenSTA; 0.1 ns edges on WORD, STROBE and RST_N, 10 fF on each output (one inverter's gates), no
wiring. The slow column uses sky130_fd_sc_hd__ss_100C_1v60, the nearest kit Liberty to the slow
corner (1.62 V, 85 C), and is more pessimistic than it.

| quantity | tt | ss_100C_1v60 | what it asks of the host and the flow |
|---|---:|---:|---|
| WORD setup before STROBE falls | 0.22 ns (D rising; 0.04 falling) | 0.51 ns | WORD valid before STROBE rises (architecture), at the latest this long before the fall |
| WORD hold after STROBE falls | -0.02 ns (D falling; -0.21 rising) | -0.05 ns | hold WORD >= 0 ns after the fall |
| STROBE high pulse, minimum | 0.30 ns | - | |
| STROBE rise to outputs, max | 0.96 ns (latch k[2] GATE-Q 0.49, and2_0 0.25, and2_0 0.22, to SW2_N[6]) | 2.02 ns (to SW1_N[2]) | the switches see the new state this late after the rise, plus the drivers and gate RC |
| RST_N fall to outputs, max | 0.73 ns (to SW1_N[8]) | - | |
| RST_N rise vs STROBE fall (recovery / removal) | -0.06 / 0.07 ns | -0.07 / 0.10 ns | release RST_N with STROBE low, away from its edges |

At tt and ss_100C_1v60 OpenSTA reports no max-slew, max-capacitance or fanout violation; the
largest load is latch k[2] (13 gate inputs, 25 fF, 0.25 ns slew at tt). For the flow's 50 MHz
strobe (20 ns period, 10 ns high): STROBE is the clock; WORD gets input delays that place its
changes outside [rise - setup, fall + hold]; outputs get an output delay against the rising edge
that budgets the delay above (at 50 MHz, 2.02 ns at slow leaves about 18 ns of the period).

The OpenSTA commands behind the delay rows (tt shown; swap the Liberty for the slow column):

    read_liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    read_verilog rtl/gen/okaphase_ctrl_mapped.v
    link_design okaphase_ctrl
    set sta_preset_clear_arcs_enabled 1
    create_clock -name strobe -period 20 -waveform {0 10} [get_ports STROBE]
    set_clock_transition 0.1 [get_clocks strobe]
    set_input_transition 0.1 [all_inputs]
    set_load 0.010 [all_outputs]
    set_input_delay -clock strobe -clock_fall 0 [get_ports {WORD[*]}]
    set_input_delay -clock strobe 0 [get_ports RST_N]
    set_output_delay -clock strobe 0 [all_outputs]
    report_checks -path_delay max -to [all_outputs]
    report_checks -path_delay min -from [get_ports {WORD[*]}]
    report_checks -path_delay max -from [get_ports RST_N] -unconstrained
    report_check_types -max_slew -max_capacitance -max_fanout -violators
