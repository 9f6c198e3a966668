# okaphase: design notes

Each design failure met while building okaphase, with its cause and its fix (or why it stays open).
Figures name the bench and corner that made them; "schematic" means the hand-written netlists with
estimated wiring (no core drawn yet).

## 1. The corner moves every part of a line node alike (risk R1): phase_rms misses at slow and fast

- Seen: section bench (`make section`), node of cell 5 in propagation mode, schematic:

  | part of the node | tt (fF) | slow | fast |
  |---|---|---|---|
  | MIM (cap_mim_m3_1, 11.5 um square) | 271.4 | +13.3 % | -12.4 % |
  | off SW1, whole (gate and body floating), measured | 75.9 | +11.9 % | -12.8 % |
  | of which overlap, node-effective estimate | 26.2 | +22 % | +2 % |
  | of which junction, node-effective estimate | 48.2 | +28 % | -18 % |
  | island diode (an element on the body node, not at the line) | 40.0 | +26 % | -26 % |
  | wiring estimate (no corner in the model) | 15.0 | 0 | 0 |
  | node total | 362.3 | +12.5 % | -12.0 % |
  | phase per section (22.5 deg target) | 22.51 deg | 23.89 deg, +6.2 % | 21.10 deg, -6.2 % |

  The two node-effective estimates (element value times the fraction of the line's swing across it)
  add up to the measured switch load within 2 % at tt, but overshoot it by 10 % at slow: they show
  the trend, not an exact split. Run: `signoff sim signoff/okaphase.toml section --corner C`.
  sparams bench (signoff run, schematic): phase_rms_deg = 6.82 at slow, a ramp of +6.4 % of delay
  with 0.61 deg rms left after it; 6.88 at fast, -6.5 % and 0.48 deg: the ramp alone is over the
  6 deg limit. At tt 0.53 deg.
- Cause: the architecture (R1, DR1) expected the switch's share of the node to move little, since its
  overlap (cgdo) moves only -3.5 % / +3.7 %. In the kit's models the off switch, with its gate and body
  floating, loads the line mostly through its drain junction, in series with the floating body: the
  n+ junctions move +15.6 % / -16.3 % and more with temperature (+4.6 % at 85 C), and even the
  node-effective overlap moves with the corner, because the floating gate's divider (cgd against
  cgs and cgb) shifts. So the node moves about as the MIM does, whatever the share: a quarter of
  overlap in the node does not exist in this kit at L = 0.15 um (the junction per um of width is
  larger than the overlap per um, for the smallest drain the rules allow).
- The switch's share does not change it. The section bench, run on copies of switch_array with SW1 at
  16, 32 and 64 fingers (MIM unchanged), moved the node total at slow / fast by +12.5 % / -11.9 %,
  +12.5 % / -12.0 % and +12.4 % / -12.1 %: at one sixth or at one third of the node, the off switch
  moves as the MIM does.
- Checked and rejected (hand analysis, section bench numbers):
  - a resistor-dependent part of the node (the gate or body resistor near omega R C = 1, where its
    res_high_po corner, +13.6 % at slow, would pull the capacitance the other way): about 1 % of the
    node for a loss of 0.1 dB a node, which would wreck the gain row;
  - the line's DC level (a reverse bias on the junctions): at slow the supply is 1.62 V, so every
    supply-referred bias moves the capacitance the wrong way;
  - another section topology: for a network of L and C alone the phase lag grows with every C, so no
    reactive arrangement cancels a common C corner; only the inductors (no corner) stand still.
- Attempt 1 was the first cut, centred at tt: 6.82 deg at slow and 6.88 deg at fast (sparams bench,
  signoff run, schematic). The 15 fF wiring estimate had no corner there (review finding C1); scaled
  with the MIM's area coefficient, as every later figure is, the same all-MIM line gives 7.26 deg at
  slow and 7.09 deg at fast (0.65 deg at tt), on a scratch copy of the product with the varactor
  branch taken out and the MIM back at 11.5 um: `signoff sim signoff/okaphase.toml sparams --corner C`.
- Attempt 2, the floor of cap_mim_m3_1 alone. Section bench on scratch copies, MIM re-centred each
  time so that the node is 362 fF at tt:

  | node | delay at slow | delay at fast |
  |---|---|---|
  | all-MIM, as the first cut (wiring scaled) | +6.39 % | -6.49 % |
  | all-MIM, off gates held at AC ground (gate resistor replaced by 1 ohm) | +5.56 % | -5.73 % |

  Holding the off gate at AC ground was the one lever not tried in the first cut: the overlap is then
  counted whole and moves -3.5 % / +3.7 %, but the junction and the island still move with the MIM,
  and the delay still moves by more than 5.5 %, which is 5.8 deg by the ramp rule before any
  residual. It would also tie the off gate to the driver, where its swing sets the P1dB. An
  infinitely large plate, with no edge term and no switch, still gives 5.9 deg (architecture, R1).
  With cap_mim_m3_1 alone the row is out of reach.
- Attempt 3, decision D2: a kit varactor (sky130_fd_pr__cap_var_lvt, w = 1 um, l = 0.18 um, 126
  fingers) beside each line MIM, in depletion, gate on the line and n-well at 0.65 VDD through
  100 kohm, decoupled by a 1.37 pF MIM (10.9 times the varactor, design review V3). Its capacitance
  follows the MOS corner and moves against the MIM. The share is 35 % of the node: at 25 % a trial
  gave 4.3 deg at slow, and the gain error barely changes with the share. Section bench (tt / slow /
  fast): node 362 / 383 / 340 fF, varactor branch 126 / 117 / 134 fF with Q 157 / 107 / 281, delay
  per section 22.46 deg, +2.9 %, -3.1 %. sparams bench (`signoff sim ... sparams --corner C`,
  schematic):

  | figure | tt | slow | fast | all-MIM slow | all-MIM fast |
  |---|---|---|---|---|---|
  | phase_rms (deg) | 0.67 | 3.84 | 3.21 | 7.26 | 7.09 |
  | ramp (% of delay) | +0.15 | +3.53 | -2.97 | +6.81 | -6.67 |
  | residual after the ramp (deg) | 0.65 | 0.87 | 0.61 | 0.78 | 0.61 |
  | gain_rms (dB) | 0.90 | 0.94 | 0.87 | 0.92 | 0.85 |
  | S11 (dB) | -12.6 | -12.4 | -12.6 | -11.4 | -13.7 |

  The varactor costs about 0.02 dB of gain error. The ramp left at slow (3.5 %) is larger than the
  section's 2.9 % because the fine bits keep their MIMs (V4) and move with the cap corner.
- Status: D2 adopted. The figures of record are those of the sign-off run in the README.

## 2. The off switch's loss set the rms gain error

- Seen: sparams bench, tt, schematic, first cut (SW1 40 fingers, gate 2.95 kohm, body 3.95 kohm):
  gain_rms_db = 0.953 (limit 1.0), the loss growing 0.41 dB per 45 deg coarse step, of which the
  inductors' Q of 12 explain 0.28 dB.
- Cause: in propagation mode each line node carries an off SW1 whose floating gate and body leak to
  AC ground through their resistors: Q of about 10 (0.15 mS at 2.45 GHz), 0.06 dB a node, and state k
  passes 2k nodes. The off gate holds only its overlaps, so omega Rg Cg is about 6 there even though the
  on gate's time constant is 1.2 ns.
- Fix: SW1 down to 32 fingers (its off load 94 to 76 fF), gate and body resistors sized against each
  switch's own capacitance to time constants of 1.4 to 1.8 ns (still under DR9's 2 ns): the off
  switch's conductance fell to 0.094 mS. gain_rms_db = 0.862 at tt, il_avg_db = 4.58 (was 4.66).
  The rest is the inductors' Q, 0.64 dB rms alone.

## 3. The fast corner's operating point stalled

- Seen: sparams bench, fast (ff, 1.98 V, -40 C): the 21st state's operating point ran for minutes in
  gmin stepping and did not finish; state 21 alone converged.
- Cause: in each fine bit the node between the shunt MIM and its switch M2 has no DC path while M2
  is off: its level is set by leakage alone, which at -40 C is tiny, so the Newton iterations have no
  hold on it.
- Fix: a 41 kohm res_high_po from that node to VSS (fine_bit, XRbl). It defines the node at 0 V and is
  forty times M2's off reactance, so the band sees nothing of it. The 32 states at fast then ran to
  the end (about 4 minutes; every operating point at -40 C still starts with gmin stepping, and
  converges).

## 4. The settle transient stopped with "timestep too small"

- Seen: settle bench, tt, first version: "Timestep too small; time = 1e-07 ... trouble with node
  vw4#branch" at the run's last step; then, with that mended, at slow (ss, 1.62 V, 85 C) at 40 ns,
  where WORD changes while STROBE is low.
- Cause: the first, the WORD, STROBE and RST_N sources' PWL lists ended inside the run and their last
  corner met the run's end. The second is the trapezoidal rule on this stiff circuit (floating gates
  and bodies behind kilo-ohm resistors, the kit cells' fast edges). On scratch copies of the slow
  run, to its end at 100 ns: reltol = 1e-4 ran through, as did Gear integration with it; Gear alone
  stopped at 60 ns (the second strobe) and trtol = 1 at 40 ns.
- Fix: every PWL source runs past the end of the run (200 ns), and the deck sets reltol = 1e-4.

## 5. The P1dB deck's state selection wrote a file instead of comparing

- Seen: p1db bench: a file named `0)*vddv` in the run folder; state 31 would have run as state 0.
- Cause: in ngspice's control language `>` on a `let` line is an output redirection.
- Fix: the WORD level is computed as vdd x state / 31 (states 0 and 31 only).

## 6. Large-signal transients stalled on the island junction card

- Seen: p1db bench, tt, first cut: every level from +5 dBm up, in both states, stopped with "timestep
  too small" within the first few nanoseconds, and 0 dBm in state 0 stopped at 5.4 ns. The bench was
  held to +2 dBm and printed a lower bound.
- Cause: the kit's combined library gives the p-well to deep n-well card
  (sky130_fd_pr__model__parasitic__diode_pw2dn) rs = 900e-12, and ngspice divides rs by the instance
  area in um2. An island of 117 um2 then has about 8e-12 ohm in series, a conductance near 1e11 S
  between the junction's pin and its internal node. One rounding step of a node near 1.8 V (about
  4e-16 V) is tens of microamps through it, while a reverse-biased junction carries picoamps, so the
  Newton iterations cannot settle the junction's current and the step shrinks until ngspice gives up.
  A DC sweep of one island's card alone shows the rounding: its reverse current reads exactly 0 A at
  every bias from 0.1 to 1.7 V, where the card with 900 ohm um2 gives the 1.8 pA of gmin. Every
  junction stays reverse-biased by more than 1.3 V up to the stop. The earlier version of this note
  blamed forward-biased junctions acting as an ideal exponential, which was wrong.
- Evidence: scratch copies of the p1db deck under /tmp, one level each, state 0, tt. The reverse bias
  is VDD less the most positive island body over the whole run (in the four first-cut runs, the
  11.25 deg bit's bypass switch). The present circuit has the varactors, the 1 nH supply and the
  40 pF decoupling.

  | circuit | island card | level | result | time points | Newton iterations | CPU | least reverse bias |
  |---|---|---|---|---|---|---|---|
  | first cut (7525da2) | combined | +5 dBm | stopped at 2.56 ns | 362 | 9172 | 12 s | 1.31 V |
  | first cut | 900 ohm um2 | +5 dBm | ran to 25 ns | 2517 | 7581 | 27 s | 1.31 V |
  | first cut | combined | 0 dBm | stopped at 18.0 ns | 2185 | 35306 | 49 s | 1.52 V |
  | first cut | 900 ohm um2 | 0 dBm | ran to 25 ns | 2520 | 7422 | 18 s | 1.52 V |
  | present | combined | 0 dBm | ran to 25 ns | 2722 | | 91 s | |
  | present | combined | +5 dBm | ran to 25 ns | 3150 | | 192 s | |
  | present | combined | +8 dBm | not finished after 23 min, then stopped | | | | |
  | present | island_pw2dn | +5 dBm | ran to 25 ns | 2515 | | 48 s | |

  Both stops gave "doAnalyses: TRAN: Timestep too small; time = 2.56153e-09, timestep = 1.25e-23:
  trouble with node "vw4#branch"" (at 1.8025e-08 for 0 dBm), naming a node far from the junctions.
  At the +5 dBm stop the island bodies sat between -0.002 and +0.387 V with VDD at 1.8 V, so every
  junction was reverse-biased by 1.41 to 1.80 V. The 0 dBm run stopped at 18.0 ns in this copy,
  which runs one level alone, and at 5.4 ns in the first cut's bench, which ran the levels in
  sequence. In the present circuit the combined card does not stop at 0 or +5 dBm but takes two to
  four times as long, and at +8 dBm it did not finish. With island_pw2dn every level up to +17 dBm
  runs in under a minute. The gain at +5 dBm differs by 0.007 dB between the two cards.
- Fix: the island junctions use spice/island_pw2dn.spice, the kit's card with the ngspice library's
  rs = 900 ohm um2 (7.7 ohm for a 117 um2 island), as risk R8 sets. The p1db bench now sweeps both
  states past their 1 dB point (tt, extracted core: +11.4 dBm in state 31, +14.9 dBm in state 0;
  +11.6 and +15.1 dBm on the schematic).

## 7. The varactor's charge expression overflowed in the operating point

- Seen: sparams bench at tt with the varactors in (D2): "Error: -739.57 out of range for cosh" in
  every state, which voids the run. With `.option noopiter` in the decks (the tool notes' remedy) tt,
  slow and fast ran; then 2 of 50 mismatch samples at slow (samples 1 and 6) stopped the same way in
  gmin stepping, in a varactor of line B (`signoff sim signoff/okaphase.toml sparams --corner slow
  --samples 50`).
- Cause: the kit's card for sky130_fd_pr__cap_var_lvt takes log(cosh(V / 0.22 V)) of its gate-to-well
  voltage, which overflows above about 150 V. Plain Newton iterations, and gmin stepping from an
  arbitrary start, swing the isolated wells (100 kohm to the bias) through hundreds of volts.
- First fix: every bench that holds the whole macro set the wells and their bias to 0.65 vdd as
  starting values (benches/well_nodeset.spice) and kept `noopiter`. Samples 1 and 6 then ran without
  an error (sample 1: 3.68 deg, its run deck copied to a scratch folder and run there).
- Seen again with the extracted core at slow: the same error in line B's varactors (nodes 5, 6, 8)
  in gmin stepping, wells set or not. On copies of that run's deck: starting values on the
  varactors' internal nodes too still left 3 errors; dropping `noopiter` gave 45; `gminsteps=0`
  (source stepping straight after the starting values) and `rshunt = 1e12` each gave none. Source
  stepping gave the same figures as the runs with errors (gain_rms 0.903 dB, il_avg 5.173 dB at slow);
  the shunt resistors moved them (0.941 dB, 5.254 dB), so they were not taken.
- Source stepping did not hold either: with it, 20 of 50 mismatch samples at slow (extracted) failed
  ("source stepping failed", then "3.8e+307 out of range" in a line-A or line-B varactor), and the
  transient operating point (`optran 0 0 0 1u 1m 0`) on sample 6 gave 1053 such errors and took five
  times as long. Starting values on every line and M node helped one case and broke another.
- KLU (`.option noopiter klu`) cleared the three deck copies above, but the 50 samples at slow then
  still had 4 of 51 runs with the error (nominal, samples 32, 33, 37), in states 9, 28 and 29: the
  outcome of a failed gmin step moved with details as small as the order of the deck's lines.
- Cause, as far as it was followed: each error is printed in a gmin step that does not converge and
  is then retried with a smaller step (the log shows the stepping completing after each error).
  Dynamic gmin stepping divides gmin by 10 a step, so a failed step lands far from the last solution.
  How the iterate reaches a varactor was not traced (a guess: the switches' linearised currents
  through the inductors' series resistance move the line nodes). Smaller steps fail less: with steps of 2 the 50 samples at slow ran clean, but the crossing
  corner slow_cold (ss, 1.62 V, -40 C, `make crossings`) still gave 12 errors in states 12 to 15.
  On a copy of that run's deck, steps of 1.5 gave none; steps of 2 with starting values on every line
  and midpoint node gave 3, and steps of 2 with gmin = 1e-10 gave 12.
- Fix: starting values on the wells, the varactors' internal nodes and the bias, and gmin stepping
  in steps of 1.5 (`.option noopiter gminfactor=1.5`, Sparse 1.3) in every deck that holds the whole
  macro. The figures are those of the runs with errors or with other methods where those ran (slow
  nominal: 3.337 deg, 0.903 dB, 5.173 dB). The 50 samples at slow are in the README's table.
- Seen again with the drawn varactor pairs (D3): in the clean-clone CI run of 56ec157, sample 15 of
  50 at slow gave three such errors in one line-side varactor (node a2, xv0), in three states' gmin
  stepping, and signoff voided the run. On copies of that run's deck, steps of 1.3 or 1.2, KLU, and
  starting values of 0 V on every line node each ran clean (and took 99, 120, 58 and 77 s, four at
  once). Steps of 1.3 follow the rule of this note, smaller steps fail less, and every whole-macro
  deck now takes them (`.option noopiter gminfactor=1.3`). The 50 samples at slow then ran clean
  (`signoff sim signoff/okaphase.toml sparams --corner slow --samples 50`), as did the sign-off run
  in the README's table.

## 8. The crossings

Each block's shortest bench ran once, outside CI, at the corners that the specification's ranges
allow beyond the sign-off's three (`make crossings`, studies/crossings.toml; the switch array is its
extraction in every run). The phase figures are rms errors over the 32 states, worst over the band.
The table is from the product as it now stands: the drawn pairs, each varactor simulated with vm and
the node re-centred (note 14), the sparams bench with one operating point a state (note 13), and
the port side drawn with the match re-centred on it (note 21).

| corner | section delay | idle | phase_rms | gain_rms | S11 / S22 |
|---|---|---|---|---|---|
| slow_cold: ss, 1.62 V, -40 C, res and cap high | +0.31 % | 0.24 uA | 1.47 deg | 0.85 dB | -14.6 / -14.0 dB |
| fast_hot_low: ff, 1.62 V, 85 C, res and cap low | -0.11 % | 1.06 uA | 0.69 deg | 0.85 dB | -14.4 / -13.9 dB |
| ss_cap_low: ss, 1.62 V, 85 C, res and cap low | -0.69 % | 0.31 uA | 0.98 deg | 0.88 dB | -13.9 / -13.7 dB |
| ff_cap_high: ff, 1.98 V, -40 C, res and cap high | +0.94 % | 0.27 uA | 1.64 deg | 0.84 dB | -15.0 / -13.9 dB |

- Every binding row that the crossings reach holds, with the phase at most 1.64 deg, and the
  project's -13 dB stretch for S11 and S22 holds there too. The closest margin is S22 at ss_cap_low
  (-13.66 dB against -10 dB), where with the passives low and the switches slow the line impedance
  and the L-match move apart. Before the port side was drawn and the match re-centred it was
  -10.59 dB (design review E2, L3). The section and idle figures, rerun in the same sweep, did not move
  at the digits shown.
- The quiescent current at fast_hot_low is 1.06 uA, over the 1 uA that the specification holds at
  typical only. The bias divider draws 0.27 uA of it at 1.62 V; the rest is the leakage of the
  kit cells and the junctions at 85 C. It is listed on signoff/pending (crossing-idle-fast-hot).
- With one varactor a node (decision D2, the first run of this study) the phase reached 3.0 deg at
  ff_cap_high and S22 -10.9 dB at ss_cap_low. slow_cold then first stopped with cosh errors in the
  operating point (gmin steps of 2), the case that set smaller gmin steps in note 7.
- The varactor's bound at the highest supply (design review V1, p1db at tt and 1.98 V): at 0 dBm the
  most negative gate-to-well voltage is -1.44 V in state 0 and -1.48 V in state 31, inside the card's
  long-term bound (-2.071 V). State 31 stays inside it up to its compression (+11.4 dBm, -1.96 V at
  +12 dBm); state 0 first passes it at +15 dBm (-2.08 V at a0), just under its own P1dB (+15.3 dBm).
  Run with the port side drawn and the match re-centred; before, the P1dB was +11.55 and +15.01 dBm. With
  one varactor a node state 31 crossed the bound near +7 dBm.
- Rerun with the gain control in (`make crossings`, the attenuator at ATT = 0): slow_cold 1.46 deg,
  0.81 dB, -16.9 / -15.1 dB, 0.24 uA; fast_hot_low 0.61 deg, 0.80 dB, -16.4 / -15.4 dB, 1.35 uA;
  ss_cap_low 0.73 deg, 0.84 dB, -16.3 / -14.6 dB, 0.32 uA; ff_cap_high 1.73 deg, 0.78 dB, -14.6 /
  -15.2 dB, 0.27 uA. Every RF row holds; the match is 1 to 2 dB better than before at the worst
  states, and the idle current at fast_hot_low rose from 1.06 to 1.35 uA with the control logic's
  35 more kit cells and the 8 more drivers (still on signoff/pending). p1db at tt and 1.98 V: +12.67 dBm
  in state 31 (-1.94 V at compression), +16.00 dBm in state 0 (-2.03 V), inside the long-term bound.

## 9. The routed control logic drifted from the netlist that the benches simulate

- Seen: the OpenROAD flow of ctrl (`signoff sim signoff/okaphase.toml flow`), started from the
  committed mapped netlist. With timing-driven placement the routed block lost the buf_1 that keeps
  SW2_N[7] and SW1_N[10] apart, so two ports shared a net. With a 0.5 ns WORD hold the slow clock
  tree (0.58 ns) left 0.01 ns of hold slack and the flow began to insert delay cells. With a 3.0 ns
  STROBE-to-output bound it resized two cells.
- Cause: each repair is legal for the flow, but it leaves a routed block whose cells differ from
  spice/ctrl.spice, so the transistor benches would no longer simulate what is routed.
- Fix: GPL_TIMING_DRIVEN = 0 and DONT_BUFFER_PORTS = 1, a WORD hold of 1.0 ns and an output bound of
  3.5 ns in the constraints (and so in the datasheet). The bench fails when the flow's netlist
  differs from the mapped one. The routed block holds the 39 mapped cells and 4 clock-tree cells,
  with 0.35 ns hold slack and 0.53 ns setup slack at slow.

## 10. The schematic switch array runs about 6 % fast against its extraction

- Seen: the model bench runs the ladder with the schematic switch array beside the extracted one.
  At tt the schematic ladder gives 6.73 deg rms phase error against 0.80 deg extracted, and the two
  differ by 12.7 deg rms over the states (`signoff sim signoff/okaphase.toml model --corner tt`).
- Cause: the schematic carries no wiring. The estimate (15 fF a node) was removed when the
  extraction replaced it, and the MIMs were then centred on the extraction, whose wiring is 43 fF of
  each 362 fF node (section bench). The estimate was a third of the drawn wiring, most of which is
  the fingers' own drain-to-source metal.
- Fix: the model bench's schematic ladder carries the extraction's wiring as a marked wire load a
  level above the schematic array (spice/array_wiring.spice, 40.3 fF on each line node: the section
  bench's load at a node, 119.3 fF extracted against 79.0 fF schematic, once Magic's well capacitors
  are dropped as in note 12). switch_array.spice, the LVS reference, stays as it is. The shift is now
  a row of the project's own, extraction_shift (at most 1 deg at every corner): 0.07 deg at tt in
  `signoff sim signoff/okaphase.toml model --corner tt`, the other corners in the README's table.

## 11. Decision D3, the anti-series varactor pair, against D2

- Seen: the D3 trial of the architecture left out the n-well to substrate junction of the pair's
  common well W, which the drawn pair has (review P2). We drew the pair, put the kit's junction on W
  at the drawn area and perimeter, and ran D2 and D3 side by side on scratch copies of commit 23c80a6
  with the same 20 fF booked on every line node, each re-centred at tt on the section bench (D2 MIM
  side 6.82 um, D3 5.59 um). Both line nodes were schematics there, with the extracted switch array.

  | sparams bench | D2 tt | D2 slow | D2 fast | D3 tt | D3 slow | D3 fast |
  |---|---|---|---|---|---|---|
  | phase_rms (deg) | 0.750 | 3.248 | 2.500 | 0.775 | 2.640 | 1.750 |
  | ramp (% of delay) | +0.21 | +2.92 | -2.36 | +0.25 | +2.30 | -1.58 |
  | gain_rms (dB) | 0.874 | 0.905 | 0.853 | 0.883 | 0.913 | 0.862 |
  | S11 (dB) | -12.23 | -12.27 | -12.08 | -12.18 | -12.43 | -11.80 |

  Less the booked load, the D3 branch moves -6.1 / +6.3 % at slow and fast against D2's -7.1 / +7.0 %,
  close to the review's hand figures, but it is 43 % of the node against 35 %, so it cancels more of
  the MIM's and the switch's ramp.
- The junction card: the combined library that signoff supplies holds no card named
  sky130_fd_pr__model__parasitic__diode_ps2nw. Its n-well to substrate junction is the subcircuit
  sky130_fd_pr__model__parasitic__diode_pd2nw ("Nwell to isolated Pwell" in its header, the ps2nw
  values in its body), whose rs = 900e-12 divided by the area is the trap of note 6. spice/well_ps2nw.spice
  is the ngspice library's ps2nw card with the combined library's corner (sw_nw_pw_cj, +13.3 % at ss,
  -13.8 % at ff) and rs = 900 ohm um2.
- The drawn tiles then went side by side on the same benches (note 12): D2's 108-finger tile gave
  0.76 / 2.24 / 1.55 deg at tt / slow / fast, D3's pair of 216-finger varactors 0.78 / 1.92 / 1.16 deg
  (`signoff sim signoff/okaphase.toml sparams --corner C`, each tile re-centred at tt).
- The rating (architecture, D3: the card's long-term bound at +10 dBm or more at 1.98 V in every
  state). `make rating` on the two copies, every state at +6 and +9 dBm, gave +11.07 dBm or more
  with D3 and +7.04 dBm or more with D2, both lowest in state 23. The product's own rating, read
  over both varactors of each pair, is in the datasheet.
- Status: by the rule, D3 is adopted. The phase rows are better at slow and fast, not merely within
  0.2 deg, and the rating rises by about 4 dB. The tt row is 0.02 deg worse, S11 at fast 0.2 to
  0.3 dB worse and the gain error about 0.01 dB higher. The 1.37 pF well-decoupling MIM goes, so the
  tile is 39 um deep instead of 72 um.

## 12. The drawn line node

- D2's tile first. The generator's varactor in rows of 9 with metal1 gate bars along every row gave
  84 fF from N to W, the bars' fringe over the painted n-well: more than the node's MIM (115 fF of a
  351 fF tile against the 240 fF schematic node, from an ac run of the tile's extraction at tt). The
  kit's card also adds a fixed 0.15 fF from each terminal to the substrate per device: with m = 126,
  as the layout-to-schematic compare counts, that is 19 fF more than the schematic's vm = 126.
  Re-centred, the tile held 108 fingers and a 3.3 um MIM, and its own wiring, which the kit's
  extraction gives no corner, took the section's corner movement from +2.4 / -2.3 % to
  +1.39 / -1.37 % (section bench).
- D3's tile (layout/line_node.tcl): each array shares its poly contacts between rows and its n+
  contacts between fingers, with dev_sub_dist 0 so that both arrays sit in one n-well, and only every
  other poly contact row has a gate bar. N to W is 50.4 fF for 216 fingers a side, 37 fF of it inside
  the generator's array (`signoff extract signoff/line_node.toml line_node`).
- signoff refuses the tile's extraction once Magic's plain capacitor for the well's junction (117 fF)
  is dropped: what stays is 65 of 182 fF, under the half of Magic's capacitance that an `extracted`
  netlist must hold. W swings at RF in D3, so that junction must be the kit's diode, with its bias and
  corner: kept as Magic's linear capacitor instead, the section's slow ramp read +0.67 % against
  +1.03 % with the diode (section bench on scratch copies). Nor can the tile go in as signoff's own
  extraction: 216 fingers a side left one by one took a sparams run at tt past ten minutes against
  about 90 s. So the benches simulate the tile's schematic, with the extraction's N to W and N to
  VSS wiring written beside it in trombone_node_load and the kit's diode on W. The refusal stays on
  signoff/pending as a tool item (line-node-extraction).
- The node_wiring bench (signoff/line_node.toml) holds that load to the drawing. Cnw and Cns are
  compared with the extraction's capacitors from N to W and to VSS, the capacitors from N to VB and
  the well resistor's joints are bounded, and Xj's area and perimeter are compared with the drawn
  n-well's merged polygons in the GDS. It replaced an ac run that compared the extraction's
  capacitance at N with typed constants, which passed an edit of the written wiring or a redrawn well
  (design review L2). On the re-centred tile of note 14 (`signoff run signoff/line_node.toml`):
  62.60 against 62.59 fF and 11.30 against 11.30 fF, 32.30 against 32.28 fF and 10.20 against 10.24 fF
  in the half node, 0.014 and 0.016 fF to the other nets, and the wells equal to 0.0001 %.
- The extraction's well resistor, four pieces with 1 fF from each joint to VSS, gives the tile a Q of
  200 against 227 for the schematic with the written wiring (W on its junction, tt): about 2 uS more
  loss a node, below 0.001 dB a node.
- Mismatch: the varactors are one device times m, so each shares one mismatch draw, which overstates
  their mismatch by the square root of the finger count. The mismatch row is therefore read high:
  its worst sample of 50 at slow is 2.52 deg against 1.92 deg nominal (README's table). Written
  with vm (note 14) the pairs draw the mismatch of their whole finger count: the worst of the 50 is
  2.04 deg against 1.99 deg nominal (`signoff sim signoff/okaphase.toml sparams --corner slow
  --samples 50`).
- Magic's full rules flag licon.16 ("All taps must be contacted") at every varactor gate. The kit's
  generator varactor drawn alone with its defaults gets the same flag; the kit's KLayout deck finds
  nothing. It stays on signoff/pending as a tool item.
- The node MIM was 2.7 um (full) and 2.0 um (half, the generator's minimum, 0.6 fF over half a plate:
  the half nodes are in every state's path, so this is a common phase only). Note 14 re-centred the
  node with 3.4 and 2.4 um.

## 13. The sparams bench solved each state's operating point three times

- Seen: the sparams bench takes the largest part of CI's CPU time (106 runs of it in the
  clean-clone run of 1a5f4f4, README). One run at tt took 191 s of ngspice, and its log held 96 operating points, each
  with gmin steps of 1.3 (note 7).
- Cause: each state ran `op` for the gate check, then two `ac` runs, port 1 driven and then port 2.
  Every analysis solves its operating point from the start, so the same operating point was solved
  three times a state.
- Fix: ngspice's sp analysis. The port sources carry `portnum` and `z0 = 50`, which is the ports'
  50 ohm, and one `sp lin 11 2.40e9 2.50e9` a state gives S_1_1, S_2_1, S_1_2 and S_2_2 from one
  operating point. With `.option keepopinfo` the analysis keeps that operating point as a plot of its
  own ("AC Operating Point"), and the gate check reads the same driver-side gate nodes there as it
  read after `op`. The reader takes only that plot and the sp plot, so gate levels from a separate
  `op` fail the run. The model bench's three ladders run the same deck.
- Reading each driver's device parameters after sp (`@m...[vds]`) was tried on a small deck and not
  taken. A parameter that ngspice does not keep after sp (a resistor's current) reads 0 with no
  error, and so does a device name built from a loop variable. The gate check would take either for a
  gate at VSS.
- Figures: the deck before and after, `signoff sim signoff/okaphase.toml sparams --corner C
  --samples 0`, the two runs of each corner side by side. Every figure and pick is the same, and the
  gate levels are equal to the last bit.

  | | tt | slow |
  |---|---|---|
  | phase_rms_deg | 0.780941 | 1.924976 |
  | phase_rms_ref0_deg | 2.149858 | 5.486166 |
  | gain_rms_db | 0.881657 | 0.908395 |
  | il_avg_db | 4.596168 | 5.138762 |
  | s11_db, s22_db | -12.100690, -12.041343 | -12.578195, -12.517964 |
  | phase_ramp_pct | 0.220812 | 1.501135 |
  | largest figure difference | 8e-15 | 2.1e-14 |
  | largest S21 difference, 32 states and 11 frequencies | 2.2e-14 deg, 4.4e-15 dB | 2.3e-14 deg, 5.3e-15 dB |
  | operating points in the log, before / after | 96 / 32 | 96 / 32 |
  | ngspice run, before / after | 234 / 83 s | 200 / 84 s |
  | signoff sim, CPU time before / after | 271 / 117 s | 245 / 128 s |

- The model bench's figures at tt did not move: model_phase_rms 0.082287 deg and extraction_shift
  0.100024 deg before and after, every ladder's figures equal to 1e-6 (the bench's script run one
  ngspice at a time on the header and netlist that signoff gives it). Its cell characterisation keeps
  its `op` and three `ac` runs a mode, which take 2 s. Moved to one 3-port sp a mode, it fitted SW1's
  Coff 0.6 % higher and gave model_phase_rms 0.053 deg. The ports' 50 ohm leaves the cell's terminals
  about 1e-17 V off 0 V, and at Vds = 0 the off switch's capacitance depends on which terminal BSIM4
  takes as the source.

## 14. The line node was centred on strays that the varactor card does not put there

- Seen: the section bench read 22.50 deg a section at tt with the drawn pair, but 21.02 deg (-6.58 %)
  once each varactor was written as one device of vm = 216 fingers in place of one device times
  m = 216, and the sparams bench then gave 7.13 deg rms at tt (design review L1).
- Cause: the kit's card for cap_var_lvt holds two fixed strays of 0.15 fF, gate to substrate and well
  to substrate, once a device. Its vm scales the gate capacitance only, while m repeats every element
  of the subcircuit. With m = 216 every full node carried 32.4 fF from N and 64.8 fF from W to VSS
  that no drawing has: the gates see the well and not the substrate, and W's junction is already the
  kit's diode at the drawn area. The node had been centred on these 45.5 fF (12.6 % of it). m stood in
  the netlist because the layout-to-schematic compare counts only m.
- Fix: spice/line_node*.spice stay as that compare needs them, with m. `make node-netlist`
  (scripts/line_node_netlist.py) writes the same devices with vm for the benches, and signoff's
  configuration names those files. The script fails on anything but w, l and m on a varactor, and
  its test holds every device to the source (name, nodes, w, l, and vm equal to m).
- The other route, fewer and wider fingers, was rejected on the node's Q. At about the same
  capacitance a varactor of fifteen 14.4 um fingers (repeated strays under 1 % of the node) has a Q of
  14 at 2.45 GHz against 143 for 216 fingers of 1 um (tt, -1.17 V, the card's poly resistance grows
  with the finger's width). By hand that is about 0.06 dB more loss a node, which would take the gain
  error past its 1 dB row.
- Re-centring: 45.5 fF had to come back. Section bench at tt, slow and fast (`signoff sim
  signoff/okaphase.toml section --corner C`), the node's delay against 22.5 deg:

  | node | tt | slow | fast | tile Q tt / slow / fast |
  |---|---|---|---|---|
  | 216 fingers, 2.7 um MIM, strays repeated (before) | -0.02 % | +1.03 % | -0.93 % | 247 / - / - |
  | 216 fingers, 2.7 um MIM, strays once | -6.58 % | | | 198 / - / - |
  | 216 fingers, 5.45 um MIM | +0.13 % | +2.17 % | -1.75 % | 244 / 198 / 344 |
  | 270 fingers, 3.4 um MIM, the product | +0.04 % | +1.10 % | -0.85 % | 201 / 157 / 297 |

  The repeated strays had no corner, so a larger MIM in their place doubled the corner movement. More
  fingers move against the MIM and keep it where it was, for a tile Q of about 200 instead of 245
  (gain_rms at tt 0.888 against 0.882 dB). The full tile grew from 8 to 10 rows a varactor and 39.1 to
  39.8 um deep; its wiring (62.6 fF N to W, 11.3 fF N to VSS) and n-well (771.2 um2) come from the new
  drawing, held by the node_wiring rows.
- Figures with the product's node, sparams bench at the three corners (`signoff sim
  signoff/okaphase.toml sparams --corner tt,slow,fast`): phase_rms 0.81 / 1.99 / 1.12 deg, ramp
  +0.28 / +1.58 / -0.81 %, gain_rms 0.888 / 0.915 / 0.868 dB, worst S11 -12.07 / -12.54 / -11.48 dB.
  The figures of record are the sign-off run's (README).
- Guard: the section bench builds the same node twice more from the generated forms, once with vm and
  once with m, and the row section_node_strays holds the simulated node's delay to the vm reading
  within 1 % of 22.5 deg at every corner. The planted fault line_node_strays_repeated points the
  configuration back at the m netlist: on a copy the row read 7.71 % at tt (section 24.24 deg).
- Mismatch: with vm the card scales its mismatch terms as 1/sqrt(vm), so the pairs now draw the
  mismatch that 270 fingers have, where one device times m drew that of a single finger (note 12).
- The rating study (`make rating`) then failed: its two levels, +9 and +12 dBm, no longer bracket
  the input at the card's long-term bound, and the third level in the check state moved the
  extrapolated crossing by 0.102 dB, over the study's 0.1 dB. Without the 81 fF of repeated strays on
  W the pair shares the swing more evenly, and the bound lies higher. The levels are now +12 and
  +14 dBm with +13 dBm in the check state (state 18, the lowest of the failed run): the rating is
  +12.93 dBm (states 12 and 18), and the check level lies 3.3 mV off the line (0.05 dB).

## 15. Two long runs set CI's time

- Seen: the clean-clone CI run of 13b8109 took 1902 s on 8 idle cores, over the 30-minute aim, with
  the sparams bench at 3585 of 8381 summed tool seconds (note 13). The spec group of
  signoff/okaphase.toml took 1419 s, and the p1db run alone 1382 s: for the last ten minutes of the
  group it was the only run, on one core.
- Cause: the p1db deck sweeps state 0 (11 levels) and then state 31 (10 levels) in one ngspice run,
  about 66 s a level at tt. Every other run of the group fits into the same time on the other cores
  (about 7000 s of work on 8 cores), so the group lasted as long as that one run.
- Fix, first step: p1db became a command bench (benches/side_by_side.py). It writes benches/p1db.sp once for
  each state, with signoff's header and cells, runs the two side by side, one thread each, joins
  their raw files (ngspice's ascii raw file is a sequence of plots) and runs the same post on them.
  The deck, the levels and the post are unchanged, and the post's output at tt was the same to the
  byte.
- Seen again: the clean-clone run of c802f35 took 1928 s, the spec group 1396 s. signoff starts the
  runs in the order of the rows that need them, and the settle bench feeds only the last locked
  row, a stretch row, so its three 180 ns transients started after the 50 mismatch samples, at 806 s,
  and ran to 1359 s, the last 300 s beside nothing but each other.
- Fix, second step: the settle bench makes one run a strobe, from its own operating point, the two
  side by side (benches/side_by_side.py). Into 31 the run is the old one's first 100 ns (reset, WORD = 31,
  strobe at 20 ns). Into 0 the operating point holds state 31 with STROBE high, STROBE falls, WORD
  goes to 0 while STROBE is low, and the strobe comes at 20 ns, so the latches' hold is still
  checked before it. Each run ends 80 ns after its strobe, as before. The post reads one strobe a
  run. Its figures against the single run's, `signoff sim signoff/okaphase.toml settle --corner C`:

  | figure | tt | slow | fast |
  |---|---|---|---|
  | 0 to 31, one run / two runs | 0.651 / 0.652 deg | 0.660 / 0.661 deg | 0.417 / 0.417 deg |
  | 31 to 0, one run / two runs | -0.070 / -0.070 deg | -0.332 / -0.332 deg | 0.002 / 0.003 deg |
  | VDD droop 31 to 0, one run / two runs | 16.2 / 16.2 mV | 9.2 / 9.1 mV | 24.5 / 24.5 mV |

- A larger time step for the settle transient was tried on a copy and not taken: with at most 20 ps
  the steps were 16 ps, past the post's bound of 1/32 of a carrier cycle, and the run was no faster.
- With both, the clean-clone run of dd51f53 took 1795 s (spec group 1295 s, where the 12 to 18 ngspice
  threads of the model, p1db and settle benches shared 8 cores). CI then ran its tests beside the
  layouts and its three configurations side by side: the run of 1521676 took 1466 s, the spec group
  1047 s and the faults 330 s (README).

## 16. Magic's extraction counts the L-match MIM's plate overlap twice

- Seen: the drawn L-match capacitor (layout/lmatch_cap.tcl, one 31.9 um cap_mim_m3_1 plate from the
  kit's generator), `signoff extract signoff/lmatch_cap.toml lmatch_cap`: beside the MIM device the
  netlist holds Cw0 P50 PL 89.6 fF, and the bench's series capacitance (-Im(Y21) / omega at 2.45 GHz)
  reads 2.144 pF at tt, +4.29 % on the match's 2.056 pF, where the card alone gives 2.054 pF.
- Cause: Magic's sky130 rules keep capm, the MIM's top plate, in a plane of its own outside the metal
  stack, so it shields nothing: the top plate's metal4 over the bottom plate's metal3 gets the plain
  metal4-to-metal3 overlap (84.03 aF/um2 on 993 um2, 83.4 fF) and its edges (about 8 fF). In silicon
  capm lies between the two metals and ends that field, and the kit's card (2 fF/um2 on (w + 0.15
  um)^2) is the whole plate-to-plate capacitance. The landing's metal4 over the bottom plate's 0.4 um
  metal3 rim, outside capm, is the only true part, under 1 fF (0.04 %).
- An extraction without that capacitor is refused (`extracted = ...`): 25.5 of Magic's 115.1 fF of
  wiring would stay, under the half that signoff asks. The strays to VSS are as drawn: 4.0 fF on the
  top plate (its landing) and 21.5 fF on the bottom plate (metal3 and its landing to the substrate).
- Fix: the row lmatch_cap_c stays on signoff's extraction and is a tool item on signoff/pending; the
  command bench benches/lmatch_cap_shielded.py runs the same deck on signoff's extraction with the
  capacitors between each MIM's plates dropped, and its row holds the drawing within 1 % (-0.06 % at
  tt). When the macro's benches simulate the drawn cell, Magic's 89.6 fF must not go with it: it would
  put +4.3 % on each L-match's series capacitor.
- Since: the cell is two 25.83 um plates (notes 17 and 21), where Magic writes 120 fF between them
  (+4.44 % on the row) and 34.9 of its 154.9 fF would stay without it. The macro's benches simulate
  the cell's schematic with its strays to VSS written beside it (spice/lmatch.spice), held by the
  rows lmatch_cap_cp and lmatch_cap_cl. The fine bits' cores carry the same overlap beside their
  MIMs (9.6 and 17.5 fF from X to Y); their merged extraction drops it (scripts/merge_fingers.py
  --mim-plates) and keeps over half of Magic's capacitance.

## 17. The L-match MIM's 31.7 um side was 1.3 % under the match's value

- Seen: with the side of the old lmatch.spice, 31.7 um, the card gives 2.029 pF at tt, -1.3 % on
  1 / (2 pi 2.45 GHz 31.6 ohm) = 2.056 pF, outside the drawn cell's 1 % row.
- Cause: the card adds dw = 0.15 um to each side of the drawn plate, 2 fF/um2 on (w + 0.15 um)^2 with
  no perimeter term; 31.7 um gives 31.85^2 x 2 fF/um2.
- Fix: 31.9 um (2.054 pF, -0.06 %), on the generator's 0.01 um grid. It is past the 30 um that the
  generator's own parameter check allows; neither DRC deck bounds a plate, and both pass.
- Since: a plate past the generator's (and the card's) 30 um is not the kit's device, so the cell
  became two plates one above the other, 1.4 um apart (capm.2b and capm.11), joined by the landings:
  2 x 22.52 um for 2.056 pF, then 2 x 25.83 um for the re-centred 2.70 pF (note 21).

## 18. The capacitor bench lost its first figures at its second analysis

- Seen: benches/lmatch_cap.sp voided with "RHS c12 * 1e12 invalid": vectors made by let after the
  first ac belong to its plot, and the second ac (the other port driven) makes a new current plot.
- Fix: each run's figures are echoed before the next analysis.

## 19. The drawn fine bits

- Drawn (layout/fine_bit.tcl, E2): each bit's M1 (60 fingers) and M2 (24 or 32) in islands of one
  deep n-well, the MIM above M2, the resistors below the well. The extraction (`signoff extract
  signoff/fine_bit.toml`) puts 64.2 fF from P to N, the bypass switch's interleaved strips, as in
  the array's SW1 (about 1 fF a finger). Each bit's step at tt (fine_bit bench, `signoff sim
  signoff/fine_bit.toml fine_bit --corner tt`, and a scratch copy of it on the schematic bit):

  | bit | schematic fine_bit | drawn core, schematic | drawn core, extracted |
  |---|---|---|---|
  | 11.25 deg, l = 0.505 nH | 11.232 deg | 11.175 deg | 10.993 deg |
  | 22.5 deg, l = 0.962 nH | 22.519 deg | 22.448 deg | 22.512 deg |

  The 11.25 deg bit lands 0.26 deg low, inside its 0.3 deg row; l = 0.523 nH centres it (11.250 deg,
  same bench). Since: with the joins' booked loads in the level above and the MIM's plate overlap
  dropped from the extraction (note 16), 0.542 and 0.994 nH centre the two bits (11.255 and
  22.495 deg); the instances in spice/okaphase.spice take these defaults.
- Seen: `signoff extract` refused the configuration on a clean build, since the merged netlists that
  its `extracted` keys name did not exist yet; pointed at the layout-to-schematic netlists it
  refused them too (0 fF of wiring against Magic's 305.7 fF).
- Cause: signoff checks an `extracted` netlist whenever it reads the configuration, and the merge
  can only run on the extraction that signoff extract writes.
- Fix: the keys read two [vars] entries, which `make fine-bit-extracted` sets to "" (no extracted
  netlist) while it extracts; the merge then writes the files they name.
- Seen: the bench's first cut printed nothing for bit 0 ("no assignment found").
- Cause: a vector made with `let` belongs to the plot that was current, and the bit-1 analyses make
  new plots, so bit 0's vectors were out of reach at the end.
- Fix: the figures are computed once at the end from plot-qualified vectors (ac1, ac2, op1, op2).
- Magic's capacitance (11.25 deg bit / 22.5 deg bit): 305.7 / 339.3 fF, of which the merge drops
  129.0 / 139.4 fF (the two islands to VDD, the deep n-well to VSS); 176.6 / 199.9 fF (58 / 59 %)
  stays, over the half that signoff asks of an `extracted` netlist.

## 20. The port side's written copies, read from both sides

- The drawn port side's levels above carry figures read off the drawing by hand: the fine bits'
  junctions (XD1, XD2, XDnw in spice/fine_bit.spice) and the L-match capacitor's strays (Cp, Cl in
  spice/lmatch.spice's lmatch_cap_load). As with the line node (design review L2), nothing failed if
  either side changed. Fix: the fine_bit_wells bench (signoff/fine_bit.toml) measures each core's
  islands (deep n-well less n-well, merged) and deep n-well on the GDS and holds the written cards
  within 0.1 %; lmatch_cap_shielded (signoff/lmatch_cap.toml) holds Cp and Cl within 1 % of the
  extraction's strays to VSS. Drawn against written at tt: every junction 0.0000 % (written with
  the drawing's digits), Cp 5.05 against 5.0548 fF (0.095 %), Cl 23.8 against 23.805 fF (0.020 %).
  Planted faults: XD2 of fine_bit11 at 103.6 um2 fails f11_d2_area (3.03 %); Cl at 26.2 fF fails
  lmatch_cap_cl (10.06 %).
- Seen: signoff voided the first cut of fine_bit_wells ("never read $SIGNOFF_NETLIST, so its figures
  are not this circuit's"); it read the switches' finger counts from the cores' schematics.
- Cause: a command bench must read the netlist that signoff supplies.
- Fix: the switches that name the islands come from the supplied netlist (the merged extraction,
  which LVS holds to the schematic), and the bench also fails if that netlist still holds a
  capacitor where a written junction stands (counted twice, design review E4).
- Seen: lmatch_cap's faults check errored on lmatch_cap_side ("1 out of 1 hunk FAILED").
- Cause: the patch still edited the one 31.9 um plate after the cell was redrawn as two 22.52 um
  plates.
- Fix: the patch draws and netlists both plates at 22.24 um; lmatch_cap_c_shielded catches it
  (-2.46 %).

## 21. The match on the drawn port side

- Seen: with the fine bits' cores extracted, the L-match capacitor's strays and the joins' booked
  loads in every bench, the first L-match (2.05 pF and 7.19 nH) gave S11 -10.01 dB and S22 -9.93 dB
  at tt, a miss of the locked S22 row, both at 2.50 GHz in state 0 (`signoff sim
  signoff/okaphase.toml sparams --corner tt`). `make s2p` at tt put the worst-state envelope's least
  reflection at 2.25 to 2.30 GHz, 150 to 200 MHz under the band's centre.
- Cause: the port side's strays from l1 to a0, about 150 fF in all (the bypass switch's strips,
  64 fF from P to N; the capacitor's bottom plates, 29 fF; the joins' booked 40 fF; the fine bit's
  junctions and wiring), sit across the shunt inductor and the line's end, and pull the match down.
- Tried first, each a sparams run at tt in a copy of the project: the shunt inductor alone at 6.6,
  6.1, 5.6, 5.0 and 4.5 nH gave a worst S11 / S22 of -10.85 / -10.76, -11.74 / -11.65, -12.84 /
  -12.75, -13.23 / -12.74 and -12.47 / -11.69 dB. The worst point moved from 2.50 GHz to 2.40 GHz
  between 5.0 and 4.5 nH, and S22 stayed 0.5 to 0.8 dB over S11. The capacitor at 2.3 pF (24 um
  plates) with 4.8 and 5.0 nH gave -13.34 / -12.34 and -13.80 / -12.87 dB; at 1.8 pF with 5.6 nH
  -11.43 / -11.35 dB.
- Fix: the two elements together, scored at every corner (`make match-grid`, studies/match_grid.py).
  The sparams bench runs at tt, slow and fast with the L-matches taken out (studies/match.toml). The
  L-matches are then put back around those networks as two-ports, with the written strays, the
  booked load, the inductor's Q and the capacitor's corner from the lmatch_cap bench. On the first
  L-match the cascade gave the full run's S11 and S22 to 0.001 dB. Over 4.0 to 6.0 nH and 1.8 to
  2.8 pF (build/match/summary.txt, 5 minutes), the least worst S11 or S22 over the 32 states, the
  band and the three corners is -13.80 dB, at 5.7 nH and 2.65 pF. 2.70 pF with 5.7 nH scores
  -13.79 dB and puts the typical envelope's least inside the band (2.41 and 2.42 GHz for S11 and
  S22), where 2.65 pF leaves S11's at the band's edge, so the product takes it: two 25.83 um plates
  and 5.7 nH. The fine bits were re-centred on their drawn cores before this (note 19: 0.542 and
  0.994 nH), and their steps at 70 ohm do not depend on the match.
- A single-section L-match on this load has one frequency of least reflection in each state, so the
  worst over the band stays at an edge: the top edge at tt and slow (states 1 and 2 at tt, 22 and 24
  at slow), and for S22 the bottom edge at fast. The table in the datasheet ("The port side, drawn") gives both edges and the
  envelope's least at each corner, from the CI run.
- Rerun with the port side drawn and the match re-centred, and recorded in the datasheet: the stub
  table (J = 3: S11 -14.83 dB), the allowance (40 fF: 4.62 deg at slow), the inductors' Q (Q = 10:
  1.014 dB at slow), the supply table (1.39 deg worst), the strays sensitivity (8.11 deg at tt),
  the crossings (note 8), the model sweep (worst 2.37 deg from 2.0 to 2.9 GHz), and the rating
  (+12.73 dBm, state 18; it was +12.93 dBm in states 12 and 18).


## 22. The gain-control attenuator's first cut (architecture A1, A2; design review P1, P4)

spice/attenuator.spice alone between two 70-ohm ports (benches/atten_cell.sp, `make attenuator`),
schematic with estimated islands and booked wire, every figure the worst over 2.40 to 2.50 GHz.

- First cut: four bridged Ts, bypasses of 32/48/64/64 fingers (bits 0/1/2/3), shunt switches of
  4/8/12/24 with a full booked load at Y, gate and body resistors as the array's (105/nf, 192/nf),
  3.4 nH between the two bit pairs and no cut MIMs. At tt the steps were within 0.04 dB rms, S11
  -21.3 dB, but the reference loss was 1.57 dB and the phase change 4.27 deg rms (state 15 +7.0 deg).
- Cause of the loss, each piece taken out of the tt deck in turn: the gate resistors 0.33 dB (an on
  bypass's gate follows the line, so its resistor is a shunt conductance on the line, and at a fixed
  time constant it grows with the switch's width), the body resistors 0.20 dB, the inductor's Q
  0.32 dB, the off shunt arms 0.21 dB (the switch's junctions and the booked load at Y hang behind
  Rs, a lossy branch), the rest the bypasses' Ron and the mismatch. Cause of the phase: the off
  bypass's capacitance across Rb in the pad state, a phase lead, largest in the 4 dB bit (+3.2 deg).
- Fix, in steps at tt: gate and body resistors to tau_g about 2 ns and tau_b about 1.9 ns (125/nf,
  240/nf); shunt switches 2/4/8/16 and half a booked load at Y; a MIM Cc across each Rs (2, 3, 4 and
  6 um plates), which adds, in the pad state only, the shunt lag that cancels the bridge's lead
  (state 15: +6.7 to +3.4 deg); the pi-section cut from the two-port's end admittances (305 and
  290 fF at 2.45 GHz): 2.6 nH, the MIMs topping B up to A. Bypass width last (the sweep in the
  netlist's comments): 30/44/60/68 fingers, where a wider set gains 0.03 dB at slow and costs 0.3 deg.
  The pads are cut 1.1 % under nominal at tt so that the corner scale falls about equal and opposite.
- Result (atten_cell, tt / slow / fast): rms error 0.050 / 0.167 / 0.178 dB, least step 0.489 /
  0.449 / 0.384 dB, phase change 1.44 / 1.66 / 0.86 deg rms, S11 -27.2 / -21.7 / -22.4 dB, S22
  -28.2 / -20.1 / -21.4 dB, scale -1.09 / -3.60 / +3.77 %, reference loss 1.29 / 1.46 / 1.14 dB.
- Open: the reference loss misses the architecture's "about 1 dB at slow" by 0.46 dB. The floor is
  the four series bypasses: each costs its Ron (less the part Rb carries) and the gate and body
  resistors' conductance, which both scale with width at a fixed time constant, so the widths sit
  near the optimum (1.44 dB at slow with 1.25 times wider). What would move it: longer gate and body
  time constants than R3's 2 ns (the loss falls as 1 / tau), or fewer series bypasses, which A1's
  "every bit a matched pad against a through path" rules out for four bits.
- In the macro (atten bench: the sparams deck over the 16 attenuation states at WORD = 0, the fine
  bit on one side and the trombone's port A0 on the other), the same block gave at tt an rms error of
  0.036 dB and S11 / S22 of -20.9 / -16.4 dB, but a phase change of 1.86 deg rms, over the 1.5 deg
  stretch: every bit led, +0.13, +0.48, +0.79 and +1.64 deg at 2.45 GHz for bits 0 to 3, so the rms
  added. Cause: the port impedances that the block sees in the macro are not the bench's 70 ohm, so
  the Cc plates cut on the 70-ohm bench leave part of the bridge's lead. Fix: the plates re-cut in the
  macro from three runs at tt (plates of 2.2/3.5/4.7/7, 2.5/4/5.5/8 and 3/5/7/10 um for bits 0/1/2/3
  gave 1.36, 0.76 and 0.70 deg rms, each bit's lead falling about linearly with its plate): 2.6, 4.5,
  6.1 and 9.4 um, each bit's zero. Then 0.086 / 0.234 / 0.427 deg rms at tt / slow / fast, with the
  rms error 0.029 / 0.053 / 0.142 dB (scale +0.61 / +0.86 / +3.04 %), S11 -20.9 / -21.6 / -17.5 dB
  and S22 -15.8 / -14.9 / -15.4 dB.
- The reference loss stays as it is: the macro's il_avg rises from 4.63 to 5.92 dB at tt and from
  5.19 to 6.65 dB at slow, against the locked 8 dB, which leaves 1.35 dB at slow for the inductors'
  Q at 85 C (Q = 10 cost 0.42 dB before the attenuator, `make inductor-q`; with it, 0.47 dB, and
  the gain row still holds there at 0.971 dB).
- The match with the attenuator in (the sparams bench at ATT = 0): S11 / S22 -16.33 / -15.29 dB at
  tt, -16.23 / -14.90 at slow, -14.65 / -15.14 at fast, each 1 to 2 dB better than before, because
  the absorbing section is a matched line and the attenuator's resistors damp the mismatch; the
  envelope's least moved to the band's low edge at tt and slow. `make match-grid` again: the
  product's L-match scores -14.65 dB over the corners, the grid's best (5.6 nH, 2.5 pF) -14.89 dB, so
  the drawn capacitor is not re-cut for 0.24 dB.

## 23. The equalising add made the latches borrow time, and the flow resized the block

- Seen: the flow of ctrl with the gain control (`make flow`), the inputs' setup left at 1.0 ns and
  the die grown to 60 x 60 um. Setup slack 0.000 ns at slow: the path WORD[1] through the table,
  the add and the clamp to a latch's D took 3.2 to 3.6 ns, the latches borrowed 1.76 ns, and the
  flow resized ten cells (three latches to dlrtp_2, three inverters to inv_2, four gates) and added
  two buf_2, so the routed block no longer held the cells that spice/ctrl.spice simulates.
- Cause: the sum and clamp sit ahead of the latches (design review P3), so their delay lands on
  the setup of WORD, ATT and EQ; with 1.0 ns of setup D settles after the latch opens, the borrowed
  time runs on through the latch to the outputs, and the 3.5 ns STROBE-to-output bound then
  pressed the flow into repairs.
- Fix: the datasheet's setup of WORD, ATT and EQ before STROBE rises is 5.0 ns (the pins-to-D path
  is 3.60 ns at slow, 1.12 ns at fast; each D settles 1.87 ns before its latch opens at slow). The
  routed block again holds the 78 mapped cells unresized and 4 clock-tree cells, with 0.424 ns of
  setup slack (STROBE to SW1_N[0], 3.08 ns) and 0.363 ns of hold slack at slow. scripts/ctrl_wires.py
  now fails when a routed cell differs from the mapped one, so a repair by the flow cannot pass
  unseen.
- Then the table was generated again from the sparams run at tt with the attenuator in (its codes
  run 0 to 5, not 0 to 6), and `make ctrl` mapped 74 cells. Its pins-to-D path is longer, 4.33 ns at
  slow (WORD[3]) and 1.22 ns at fast, so D now settles 1.14 ns before its latch opens; the 5.0 ns
  setup still holds with no time borrowed, the routed block holds the 74 cells unresized and 4
  clock-tree cells, and the slacks are 0.429 ns (setup, STROBE to SW1_N[0] 3.07 ns) and 0.362 ns
  (hold) at slow (`make flow`, then `make ctrl-wires`).

## 24. Two benches that the gain control broke: the EQ run's operating point at fast, and P1dB's levels

- Seen: the sparams_eq bench (the sparams deck over the 32 phase states with EQ high) at fast. In 25
  of the 32 states ngspice's dynamic gmin stepping failed and true gmin stepping then converged, but
  on the way the varactors' charge expression overflowed cosh in five states (9, 16, 20, 23, 28), an
  ngspice error, so the run was void. The same deck with EQ low (sparams, atten) and with EQ high at
  tt and slow logged no failed step. The control logic alone, with EQ high at fast, converged at
  once, and so did the atten bench's attenuator states at fast: only the two together failed. Which
  states failed moved with their order and with a `reset` before each state, and gmin factors of 1.2
  and 1.3, more iterations or Newton before gmin stepping each still overflowed in one to three of
  the failing states (a copy of the deck, states 15, 16 and 19, or 8 to 28).
- Tried, each on the failing states at fast, each still overflowing in one or more: the EQ-low
  operating point first and then EQ high from it, by gmin steps or by Newton; the same with the ATT
  pins at E(w) in the first step, so that only the logic moved in the second; 1 Tohm shunts on every
  node (gshunt); nodesets on every line node and on VDD.
- Source stepping (`option gminsteps=0`), which ramps every source from zero, converged in all 32
  states at fast with no failed step and no error (gain_rms 0.170 dB), but at tt it overflowed in 16
  states and at slow source stepping failed outright, where gmin stepping had logged nothing.
- Fix: the deck takes sparams_srcstep: 1 sets `option gminsteps=0` for its operating points. The
  sparams_eq bench sets it at the ff process alone (SIGNOFF_PROCESS, benches/side_by_side.py), and
  every other run, the locked rows' among them, keeps the gmin steps they were signed off with.
  Guard: the bench fails on any ngspice error (okameas.ngspice.log_errors), and the gate check reads
  every switch of every state.
- Seen next: `make gain-sweep` at fast (EQ low, the 16 attenuation states at each WORD, gmin steps)
  stopped with the same overflow at WORD = 21. So the logic is not the cause: some phase states with
  the attenuator in its pad states fail at fast by gmin steps, with EQ low as with EQ high; the atten
  bench's WORD = 0 and the locked rows' ATT = 0 do not. The gain sweep takes source stepping at ff
  too. Not found: which node runs away first, and why only at fast.
- Seen in the first clean-clone CI run with the gain control: every run at fast took about 2.5 times
  as long as at tt (sparams 477 s against 179 s; the EQ run, by source stepping, 217 s), and the model
  bench's transistor ladder at fast had not finished after its own 12-minute time-out (29 of 32
  states in that time, with every other bench beside it), so model_phase_rms and extraction_shift
  went unmeasured at fast and the run failed. Fix: the model bench's time-out is 30 minutes a ladder
  and its bench's 40 (benches/model.py, signoff/okaphase.toml).
- Seen: the p1db bench at tt. State 31 no longer compressed by 1 dB at its top level, +12 dBm (it
  compressed at +11.39 dBm before). Cause: the attenuator's reference loss (about 1.3 dB) sits
  ahead of the trombone, so the line sees less of the input. Fix: state 31's levels run to +14 dBm;
  it compresses at +12.68 dBm at tt, state 0 at +15.98 dBm.
- Seen, for the same cause: `make rating` at +12 and +14 dBm found every state's bound above +14 dBm
  (+14.63 dBm in state 19 the lowest, up to +16.45 dBm), extrapolated past the upper level by 0.6 to
  2.5 dB; the check at +13 dBm in state 18 lies 4.4 mV off the line. Not mended: a run at +14 and
  +16 dBm (with +15 dBm in state 19) would bracket the bound; it was started and stopped unfinished
  for the CI run, so the study stays at +12 and +14 dBm and the datasheet gives its figure as
  extrapolated.
