Design review
=============

Findings from the review of the plan, from a second pass over the plan, from the review of the
first cut and from the review of the corner-tracking node (decision D2). A finding is serious when a
binding row could pass wrongly, or could not be measured, without its fix. Open items stay on
signoff/pending.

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
       bench reads all 42 junctions; p1db; the model bench prints the extracted-against-schematic
       shift (12.7 deg rms at tt, over the 1 deg budget because the schematic has no wiring, on
       signoff/pending)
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
     - Magic's C-only extraction drops the well junctions: silicon about 1.7 % slower than the benches
     - serious
     - island bodies are ports of the core; array_wells puts the junctions back at the drawn areas
     - section bench (a missing junction voids it)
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
     - section bench (extracted wiring 43 fF a node)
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
     - section bench prints the varactor's Q; row gain_rms at every corner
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
     - VDD decoupling (C5); the bias node's 65 us power-up time in the datasheet
     - settle bench with the supply impedance
