Design review
=============

Findings from the review of the plan, from a second pass over the plan, from the review of the
first cut, from the review of the corner-tracking node (decision D2), from the review of the drawn
and extracted design (E1 to E7), from the review of the plan beyond the specification (P1 to P5)
and from the review of the drawn line node (L1 to L4).
A finding is serious when a binding row could pass wrongly, or could not be measured, without its
fix. Open items stay on signoff/pending. E7, P1, P3, P4 and P5 are guarded by the gain control's
benches and the flow (architecture, "Gain control").

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - four propagating cells make a 112.5 deg stub: worst S11 -8.3 dB in every coarse state
     - serious
     - J = 3 (90 deg), a parameter of the decoder
     - rows s11 and s22 at every corner; the datasheet's S11 for J = 2, 3 and 4 (make stub)
   * - DR1
     - the switch's junctions move with the MIM, not against it: an all-MIM line gives 6.8 and 7.4 deg
       at slow and fast
     - serious
     - node capacitance split by share; D2 adds a varactor that moves against the MIM
     - section bench at every corner; rows phase_rms at slow and fast
   * - DR2
     - one deep n-well gave one shared body, so extraction shifts the phase by about 7 deg and the
       junctions conduct near +4 dBm
     - serious
     - one p-well island per switch, each with its body resistor; the island and deep n-well junctions
       in the netlist at the drawn areas
     - LVS of the drawn core (signoff/switch_array.toml); every bench on the extraction; the section
       bench reads all 42 junctions; p1db; row extraction_shift (the model bench's schematic ladder,
       with the extraction's wiring as a wire load, within 1 deg of the extracted ladder at every
       corner)
   * - DR3
     - a latch register does not change on STROBE's rising edge: hold slack about -10 ns at 50 MHz
     - serious
     - STROBE is a latch enable; WORD is timed to its falling edge
     - decoder bench (row decoder_hold_word) and its planted fault; the flow's constraints (rows
       decoder_setup, decoder_hold)
   * - DR4
     - F11 and F11_N swapped: every gate sits at a rail, the wrong one
     - minor
     - every RF bench checks each gate against the configuration rule and prints no figure when one
       differs
     - row sparams_gates; planted fault swap_f11
   * - DR5
     - two signs for the phase error score a perfect shifter at about 100 deg rms
     - minor
     - phi = -arg S21
     - measurement test: an ideal delay line scores 0 deg, its mirror fails
   * - DR6
     - the short-line formula gives 22.65 deg a section, a 0.66 % ramp
     - minor
     - omega sqrt(L C) = 2 sin(theta / 2)
     - section bench: 22.50 deg at tt on the extracted core
   * - DR7
     - the cap corner, the extraction shift and a sizing offset are one ramp, not independent terms
     - serious
     - one signed delay budget per corner, centred at tt
     - the sparams post prints the ramp beside the residual
   * - DR8
     - the stubs' loss was under-booked (4.6 to 4.9 dB against 4.5)
     - minor
     - stubs budgeted at 0.8 to 1.2 dB
     - row il_avg
   * - DR9
     - undefined transient lengths make P1dB slow or optimistic and put gate charge into the idle current
     - serious
     - gate and body time constants of 2 ns at most; a P1dB level counts only when two windows agree
       within 0.05 dB; idle averaged from ten time constants after the strobe
     - p1db prints each level's window change; idle prints its window start
   * - case 1
     - Magic's C-only extraction has no junction device for the wells, only plain capacitors with no
       bias or corner: silicon about 1.7 % slower than the benches
     - serious
     - island bodies are ports of the core; array_wells puts the kit's junctions at the drawn areas, and
       the merge drops Magic's plain capacitors for them (E4)
     - section bench (a missing junction voids it); tests/test_merge_fingers.py
   * - case 2
     - no row checks that the register holds its word or resets
     - serious
     - decoder bench checks hold and reset on the RTL and the mapped netlist
     - rows decoder_hold_word, decoder_reset; planted fault decoder_latch_enable
   * - case 3
     - every path of ctrl starts or ends at a port, so slack depends on port timing that was never given
     - serious
     - WORD setup and hold constrained at STROBE's falling edge with the datasheet's figures,
       STROBE-to-output bounded, unconstrained paths fail
     - flow bench (rows decoder_setup, decoder_hold, decoder_electrical)
   * - C1
     - the wiring estimate had no corner, so slow and fast read about 0.25 deg optimistic
     - minor
     - estimate scaled with the MIM, then replaced by the extraction
     - section bench (the array's extracted wiring, 40 fF a node); line nodes with their extracted wiring
   * - C2
     - the combined library's island diode card (rs = 900e-12 over the area) stalled transients above
       +2 dBm
     - serious
     - island_pw2dn with rs = 900 ohm um2, as the kit's ngspice library has it
     - p1db sweeps to compression in states 0 and 31
   * - C3
     - the p1db gate check read one sample, which carries the carrier's ripple
     - minor
     - each gate judged by its mean over whole carrier cycles
     - p1db's gate check at every level
   * - C4
     - the settle window was centred on 5 ns and the final phase still drifted on the bleed node
     - minor
     - window starts at 5 ns; final phase after ten bleed time constants; bleed resistor 10 kohm
     - settle bench (stretch row)
   * - C5
     - an ideal VDD source hid the deep n-wells' RF return and the strobe's gate charge
     - serious
     - 40 pF of VDD decoupling in the macro; 1 nH and 0.5 ohm supply in every RF bench
     - settle bench prints the VDD droop (16 mV at tt)
   * - C6
     - the kit's cell netlists carry no junction areas, so the decoder's edges are a little fast
     - minor
     - none: the project does not copy kit cells, and the settle figure is read 5 ns after the strobe
     - none
   * - C7
     - SW2's larger side sat at M
     - minor
     - SW2's drain (fewer strips) at M, its source at VSS
     - sparams rows
   * - C8
     - the shorted-section termination always sits behind cell 13's closed switches
     - minor
     - none: it sets the line's end and no state's phase, and the datasheet credits it with no more
     - datasheet
   * - V1
     - a well bias of 0.8 VDD breaks the varactor's bound below the P1dB target
     - serious
     - wells at 0.65 VDD from a 6 Mohm divider
     - p1db prints the most negative gate-to-well voltage; the datasheet rates the input power
   * - V2
     - the gain budget exceeded 1.0 dB, and large varactor fingers miss it
     - serious
     - varactor fingers of w = 1 um, l = 0.18 um
     - section bench prints the line node's Q; row gain_rms at every corner
   * - V3
     - the well's decoupling in series with the varactor dilutes its tracking
     - serious
     - decoupling 10.9 times the varactor
     - section bench's split; rows phase_rms at slow and fast
   * - V4
     - a varactor in a fine bit's shunt branch would sit at 0 V, on the steep part of its curve
     - serious
     - the fine bits keep their MIMs
     - none needed
   * - V5
     - power-up time, the strobe's gate charge and the RF return were not stated
     - minor
     - VDD decoupling (C5); the bias node's power-up time in the datasheet (about 42 us with the pairs)
     - settle bench with the supply impedance
   * - E1
     - nothing booked on a line node outside the drawn core: +20 fF a node gives 6.14 deg at slow
     - serious
     - the line node drawn as a tile (decision D3's pair, its MIM and well resistor, the inductor
       landings); 20 fF a node booked for the inductors' terminals and routes, scaled with the MIM
       corner; re-centred; the allowance for 0 to 40 fF in the datasheet
     - rows phase_rms at slow and fast; the node_wiring rows (signoff/line_node.toml); make allowance
   * - E2
     - the match margin rests on the undrawn port side: +40 fF on four port-side nodes takes S11 at
       fast to -10.27 dB
     - serious
     - the fine bits' cores (both switches, the MIM, the resistors, the islands and their deep n-well)
       and the L-matches' series capacitor drawn, DRC clean and LVS matched; the cores' extraction in
       every bench (junctions and the MIM's plate overlap dropped, the kit's junction cards a level
       above at the drawn areas), the capacitor's schematic with its extracted strays beside it (its
       extraction counts the plate overlap twice: a tool item); 10 fF booked for each inductor
       terminal and route at the joins, scaled with the MIM corner. On the drawn port side S22 at tt
       was -9.93 dB; the L-match re-centred (2.70 pF and 5.7 nH) for the least worst reflection over
       the states, the band and the three corners; the fine bits re-centred on their cores (design
       notes 19 to 21)
     - rows s11 and s22 at every corner and the stretch rows s11_stretch and s22_stretch (-13 dB);
       rows f11_step and f22_step and the junction rows (signoff/fine_bit.toml, fault
       fine_bit_island_area); rows lmatch_cap_c_shielded, lmatch_cap_cp and lmatch_cap_cl
       (signoff/lmatch_cap.toml, faults lmatch_cap_side and lmatch_cap_load_cl); the sparams post's
       match figures (the envelope's least, its frequency and the band's edges)
   * - E3
     - every row assumes Q = 12 at 85 C; Q = 10 at slow gives gain_rms 1.038 dB
     - serious
     - the inductor stays Q = 12 (the specification's); the datasheet states the assumption and the gain
       row's sensitivity to Q at slow
     - make inductor-q (Q = 10, 12 and 14 at slow), recorded in the datasheet
   * - E4
     - the island junctions counted twice (Magic's plain capacitors and the kit's junctions)
     - minor
     - the merge drops the array's island-to-deep-n-well and deep-n-well-to-substrate capacitors by rule
       (scripts/merge_fingers.py --junction), failing when a rule matches nothing; the tile's pair well
       carries the kit's diode a level above, its plain capacitor outside the simulated netlist
     - tests/test_merge_fingers.py; row extraction_shift
   * - E5
     - P1dB read past the varactor card's bounds, and the rating taken in two states only
     - minor
     - the p1db post flags every level past a bound and prints the on-gate drivers' mean offset from
       their rails; the rating found over every state at 1.98 V on both varactors of each pair
     - p1db bench notes; make rating, recorded in the datasheet's ratings
   * - E6
     - the state-0-referred rms phase error is not published beside the rms about the mean
     - minor
     - both in the results table and the datasheet; the rows stay as locked
     - scripts/results_table.py and its test
   * - E7
     - the settle figure at slow comes from a control netlist without routed wire loads
     - minor
     - the control netlist carries each routed net's wire capacitance from the flow's parasitics
       (flow/ctrl/routed_wires.txt, generated by make ctrl-wires and written into spice/ctrl.spice by
       make ctrl); the settle bench prints its simulated STROBE-to-gate latency beside the routed STA
       figure, and runs with EQ low and high, so that a strobe moves the attenuator too
     - row settle_stretch over the four strobes; the settle bench's strobe_to_gate_ns and its note;
       make ctrl-check (the committed netlist equals a fresh make ctrl with the committed wires)
   * - P1
     - the attenuator's switch capacitance as a lump at a0 breaks S11 and S22 at ATT = 0
     - serious
     - the four bits sit in two pairs at the two ends of one extra 70-ohm pi-section (2.6 nH), whose
       end capacitance they are, topped up by small MIMs; S11 and S22 checked in every attenuation
       state at the three corners (design note 22)
     - rows att_s11 and att_s22 (16 states, every corner); the locked rows s11 and s22 at ATT = 0
   * - P2
     - the D3 trial left out the pair's n-well junction, which can erase its tracking gain
     - serious
     - the pair drawn with its junction carried at the drawn area by the kit's card; D3 adopted by its
       rule (phase at slow and fast better than D2's, rating +11 dBm or more at 1.98 V in every state)
     - design note 11; rows phase_rms at slow and fast; make rating
   * - P3
     - an equalising adder after the latches breaks decoder_setup
     - serious
     - the table, sum and clamp are formed from the pins ahead of four more latches; WORD, ATT and EQ
       are set up 5.0 ns before STROBE rises (the adder's pins-to-latch delay is 3.6 ns at slow), as the
       SDC constrains and the datasheet's timing table publishes (design note 23)
     - rows decoder_setup and decoder_hold from the flow; row decoder_att_words over 32 x 16 x 2 words,
       the clamp included, with the planted fault att_bits_swapped; the settle bench with EQ = 1
   * - P4
     - the attenuation scale drifts with the corners, so every state's error adds with one sign
     - serious
     - four bits, every one a matched bridged T of one resistor card (one common scale); the bypass
       switches sized against the reference loss; the atten bench prints the signed scale at each
       corner and the pads are cut so that tt sits near zero
     - rows att_err_rms (every corner) and att_err_rms_stretch (tt); att_steps
   * - P5
     - CI time and il_avg at slow
     - serious
     - CI quotes each configuration's CPU time and each bench's run time; studies stay make targets
       (the sweep over every phase and attenuation state is make gain-sweep); four attenuator bits,
       whose reference loss the atten bench prints
     - CI's printout and the README; row il_avg at slow, which carries the reference loss
   * - L1
     - the line node was centred on the varactor card's two fixed strays repeated once a finger: m =
       216 on each varactor put 32.4 fF from N and 64.8 fF from W to VSS in every full node that the
       card means once a device; with them counted once the section read 21.02 deg and phase_rms at
       tt 7.13 deg
     - serious
     - the benches simulate each varactor as one device of vm fingers, written by make node-netlist
       from the layout-to-schematic netlist (which keeps m, the only count that compare takes) and
       tested device by device; short 1 um fingers kept (Q 143 against 14 for fifteen 14.4 um fingers
       with the repeated strays under 1 %); the node re-centred with 270 fingers a varactor and a
       3.4 um MIM; mismatch now scales with the fingers as the card means
     - row section_node_strays (the simulated node against the once-counted reading, at every
       corner) and its fault line_node_strays_repeated; tests/test_line_node_netlist.py; make strays
       (the phase rows with the strays repeated, in the datasheet)
   * - L2
     - the line node's written load drifts from the tile and nothing fails: +10 fF on Cnw and -100 um2
       on the junction's area in trombone_node_load passed every row of signoff/line_node.toml, whose
       bench compared the extraction with typed capacitances and whose junction figures were typed
       from the layout script's printout
     - serious
     - the node_wiring bench reads both sides: Cnw and Cns against signoff's own extraction of each
       tile (capacitors from N to W and to VSS), the other capacitors at N bounded, and Xj's area and
       perimeter against the drawn n-well's merged polygons in the GDS; a missing or unread file,
       cell, subcircuit, element or line fails; the typed bench is removed
     - rows node_cnw, node_cns, node_other_wiring, node_well_area, node_well_perimeter and the same
       for node_half (signoff/line_node.toml); faults node_load_wiring and node_load_well (one edit,
       tests/faults/node_load_edit.patch), caught by node_cnw and node_well_area;
       tests/test_node_wiring.py
   * - L3
     - the crossings carried one varactor a node (decision D2); with the pair, S22 at ss with the
       passives low is -10.5 dB, the design's closest margin, at a corner that the sign-off does not
       run; the supply's effect on each state's phase was not recorded
     - minor
     - the crossings rerun with the re-centred node and recorded (S22 -10.59 dB at ss with the passives
       low, phase at most 1.60 deg); each state's phase against supply at tt recorded (at most
       1.39 deg from 1.62 to 1.98 V, 0.22 deg rms less the change common to the states, with the port
       side drawn); the match
       is re-centred with the port side drawn (E2)
     - make crossings (design note 8) and make supply, both in the datasheet; rows s11 and s22 at
       every corner
   * - L4
     - CI took 35 minutes idle and 43 with other work against an aim of 30: each sparams state solved
       three operating points (op for the gate check, one ac for each driven port)
     - minor
     - ngspice's sp analysis drives both ports from one operating point, which it keeps as a plot
       (.option keepopinfo) where the gate check reads every gate; figures equal to 1e-13 on all 32
       states at tt and slow before the switch (design note 13); the model bench's ladders run the
       same deck; the p1db bench runs states 0 and 31 side by side, and the settle bench its two strobes (design note 15)
     - CI's printout of each configuration's CPU time and each bench's summed runs, in the README;
       row sparams_gates and its fault swap_f11
