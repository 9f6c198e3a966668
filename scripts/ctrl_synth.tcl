set rtl  $::env(CTRL_RTL)
set lib  $::env(CTRL_LIB)
set j    $::env(CTRL_J)
set work $::env(CTRL_WORK)

# Cells kept out of the mapping: probe, power-gating (lpflow), clock-tree, clock
# gating and delay cells. Left: plain logic gates, the latches and the tie cell.
set dont_use {}
foreach pat {sky130_fd_sc_hd__probe* sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__clk*
             sky130_fd_sc_hd__dly* sky130_fd_sc_hd__dlclkp* sky130_fd_sc_hd__sdlclkp*} {
    lappend dont_use -dont_use $pat
}

# The register is nine latches by design (the word w and the attenuation code a): their
# inference messages are logged, not warned. Any other latch still warns, and the count is
# asserted below.
yosys logger -nowarn {Latch inferred for signal `\\okaphase_ctrl\.\\w'}
yosys logger -nowarn {Latch inferred for signal `\\okaphase_ctrl\.\\a'}

# The kit cells as black boxes with pin directions (for check and insbuf).
yosys read_liberty -lib $lib
# read_verilog -sv, not read_slang: its proc_dlatch makes the latch with its
# clear one $adlatch, which maps to a kit latch with a RESET_B pin (dlrtp).
# read_slang leaves a plain latch with the clear folded into its data and
# enable logic.
# -I: the RTL includes gen/okaphase_eq_table.svh, beside it.
yosys read_verilog -sv -I [file dirname $rtl] $rtl
yosys chparam -set J $j okaphase_ctrl
yosys hierarchy -check -top okaphase_ctrl
yosys synth -top okaphase_ctrl -flatten

# Latches: $_DLATCH_PN0_ (enable high, clear low) -> sky130_fd_sc_hd__dlrtp_1.
yosys dfflibmap -liberty $lib {*}$dont_use
# Logic. No delay target and no constraints file: abc then adds no buffers.
yosys abc -liberty $lib {*}$dont_use
yosys opt_clean -purge

# Constants (outputs that are the same in every state) each get their own tie
# cell, so that no two output ports share a net.
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
# An output port that is the same net as another port gets a buffer.
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean -purge

yosys check -assert
# Nine kit latches with clear, and no cell left unmapped.
yosys select -assert-count 9 t:sky130_fd_sc_hd__dlrtp_1
yosys select -assert-none {t:$*}
# Internal cells and nets get short names (_0_, _1_, ...), the same in both outputs.
yosys rename -enumerate
yosys tee -q -o $work/stat.txt stat -liberty $lib

yosys write_verilog -noattr -noexpr -nohex -nodec $work/mapped.v
yosys write_json $work/mapped.json
