current_design okaphase_ctrl

# STROBE
set strobe_period 20.0
set strobe_high 10.0
create_clock -name strobe -period $strobe_period -waveform [list 0 $strobe_high] [get_ports STROBE]

# Datasheet figures, against the STROBE pin
# The setup covers the equalising add and clamp ahead of the latches (design review P3): at slow
# the worst path from the pins to a latch's D, through the table, the 4-bit add and the clamp, is
# 4.33 ns routed (1.22 ns at fast), with the 5 % late derate, and the latch's gate comes 0.47 ns
# after the STROBE pin. 5.0 ns lets D settle 1.14 ns before the latch opens at slow, so no time is
# borrowed, the STROBE-to-output paths keep their 3.5 ns bound, and the flow has no cause to
# resize the adder. At 1.0 ns (the setup before the adder) the latches borrowed 1.8 ns and the
# flow resized ten cells and added two buffers (design note 23). The figures are those of the
# table generated from the run with the attenuator in; the first table's mapping took 3.6 ns.
set word_setup 5.0          ;# WORD, ATT and EQ valid before STROBE rises
set word_hold 1.0           ;# WORD, ATT and EQ held after STROBE falls
set output_valid 3.5        ;# STROBE rise to every output settled
set reset_release 1.0       ;# RST_N rises no sooner than this after STROBE falls
set reset_setup 1.0         ;# and no later than this before STROBE rises

# Host drive and switch-driver load
# One sw_driver input is about 10 fF (gates of 2 um and 4 um at 0.15 um, with overlap), and
# 5 fF is added for the wire to it.
set_input_transition 0.2 [all_inputs]
set_load 0.015 [all_outputs]
set_max_fanout 16 [current_design]   ;# latch k[2] drives 13 inputs

# WORD, ATT and EQ change only while STROBE is low, from word_hold after the fall to word_setup
# before the next rise, so the latches see them stable for the whole high phase.
set word_ports [get_ports {WORD[*] ATT[*] EQ}]
set_input_delay -clock strobe -clock_fall -min $word_hold $word_ports
set_input_delay -clock strobe -clock_fall -max [expr {$strobe_period - $strobe_high - $word_setup}] $word_ports

# RST_N is released inside the same window, so the latches' recovery and removal are timed
# to STROBE's fall. Its clear arcs stay disabled (OpenSTA's default), so RST_N reaches no
# output as a timed path and the bound below covers STROBE alone.
set_input_delay -clock strobe -clock_fall -min $reset_release [get_ports RST_N]
set_input_delay -clock strobe -clock_fall -max [expr {$strobe_period - $strobe_high - $reset_setup}] [get_ports RST_N]

# A new state reaches the outputs output_valid after STROBE rises, and none moves before it
set_output_delay -clock strobe -max [expr {$strobe_period - $output_valid}] [all_outputs]
set_output_delay -clock strobe -min 0 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
