# okaphase datasheet

okaphase is a 5-bit passive phase shifter for the 2.4 GHz band, built as a hard macro on SKY130. It
gives 32 states of 11.25 deg between two interchangeable 50-ohm ports. The RF path draws no DC
power, neither port has a DC path into the macro, and nothing is trimmed.

## Design

### Lumped lines sized as a periodic structure

The coarse section is a switched trombone line after "A Low-Loss Passive D-Band Phase Shifter for
Calibration-Free, Precise Phase Control" (Abbasi and Lee, IEEE JSSC, 2024), sections II and III. At
2.45 GHz the lines of that paper would be centimetres long, so we build each line from lumped LC
pi-sections of 22.5 deg at a line impedance Z_L of 70 ohm.

A chain of identical sections is a periodic structure, so we size it with omega sqrt(LC) =
2 sin(theta/2) rather than the short-line form omega sqrt(LC) = theta. This gives L = 1.774 nH and
a node total of 0.362 pF. The short-line values would give 22.65 deg a section, a 0.66 % delay
ramp across the states. The inductors are lumped models with a Q of 12 at 2.45 GHz, outside the
drawn core, and every figure here assumes that Q.

Each line node holds the drawn tile (a cap_mim_m3_1 and a varactor pair, see below), the off
capacitance of the cell's switch with the drawn array's wiring (119 fF a node at tt, 40 fF of it
wiring), and 20 fF booked for the undrawn inductor terminals and routes. The line impedance sits
above 50 ohm so that each port's L-match is a series MIM (2.70 pF, the DC block) and a shunt
inductor (5.7 nH), centred on the drawn port side (below). The shunt inductor and the lines' last
sections hold every line node at 0 V DC.

Two switched-LC bits give 11.25 and 22.5 deg, one at each port. Each is a T of two inductors and a
MIM, bypassed by a switch when its bit is 0. The fine bits are not true-time delay, so their step
grows a little faster with frequency than a delay would.

### The trombone's three modes

The trombone has 14 unit cells between its two lines. Cell i joins node A_i to node B_i through two
series switches (SW1a, SW1b) and grounds their midpoint through a shunt switch (SW2). With
k = WORD[4:2] and a stub length J, every cell is in one of three modes:

- connection (i = k): SW1 on, SW2 off. The signal runs out along line A, crosses at cell k and
  returns along line B.
- propagation (i < k, or k < i <= k + J): SW1 off, SW2 on. The cell only loads its two nodes with
  the off SW1.
- short (i > k + J): SW1 and SW2 on. Both lines are grounded at that cell.

The signal passes 2k sections, so each coarse step is 45 deg of true-time delay and the coarse phase
is (2k+1) tau0 omega with tau0 omega = 22.5 deg. Every state has exactly one connection cell. The J
propagating cells after it, closed by the first short, form a shorted stub on each line. The stub
hangs in shunt at the connection node and must look like an open circuit there.

### Bulk switches with floating gates and bodies

Every switch is an nfet_01v8 at L = 0.15 um (SW1 192 um wide, SW2 288 um) in its own p-well island.
All 42 islands sit in one deep n-well, which is tied to VDD. Each gate is driven through its own
res_high_po (4.3 kohm for SW1, 3.1 kohm for SW2), and each body is tied to VSS through its own
res_high_po (6.9 kohm and 4.9 kohm).

At 2.45 GHz these resistors are nearly an open circuit, so an off switch's gate and body follow
its drain and source. The swing then divides across the overlaps and junctions instead of
appearing whole between a grounded gate or body and the line, and the compression point lies well
above the input-power rating (see below). One shared p-well would ground every body through the
grounded midpoints and load each line with the full drain junction, so every switch has its own
island. The resistors give gate and body time constants of 1.4 to 1.8 ns, under the 2 ns that the
transient benches assume.

The drawn core is this switch array (586 x 40 um, 14 cells at a 36.46 um pitch with a dummy cell
past each end, `make layout-png`). Every bench simulates its C-only extraction. The line nodes are
drawn too, as tiles at the same pitch (below), and so are the fine bits' cores and the L-matches'
capacitor (the port side, below). The inductors, the drivers and the bias network are simulated as
schematics and are not drawn.

![layout of the switch array](img/switch_array_layout.png)

Each cell has the two SW1 islands side by side next to the line edge, with SW2's island below them
and the six resistors on the substrate below the deep n-well. The line pins (A_i over SW1a, B_i over
SW1b) are on metal3 at the top edge and the gate pins (G1_i, G2_i) on metal3 at the bottom edge,
above a VSS bus that runs along the row. All 14 cells are drawn alike in one orientation, so their
wiring is equal: 42.1 fF on each line node and 147.6 fF on each midpoint, the same in every cell
within 0.02 fF. Most of it is the fingers' own drain-to-source metal. The island bodies are ports of
the core. Magic's extraction writes each island's junction to the deep n-well, and the deep n-well's
to the substrate, only as plain capacitors with no bias or corner, so the kit's junctions are placed
in the level above at the drawn areas (SW1 islands 137.9 um2, SW2 200.2 um2) and the extraction
that the benches simulate drops Magic's capacitors for them (scripts/merge_fingers.py).

The control logic is the gain control's equalising add, a latch register and a decoder in
sky130_fd_sc_hd cells, followed by 40 inverter drivers (32 for the phase switches, 8 for the
attenuator). Its routed picture is below.

![routed control logic](img/ctrl_layout.png)

### Choice of stub length

The stub should be a shorted quarter wave, and a first count gave four propagating cells for it.
The connection and the first short each sit at a cell's tap, so J propagating cells span J + 1
sections. Four cells would make a 112.5 deg stub, which loads the connection node capacitively. Two would make
67.5 deg, which loads it inductively. Only J = 3 gives 90 deg and an open circuit at 2.45 GHz. The
decoder takes J as a parameter, and the product uses J = 3.

We ran the sparams bench at tt with the decoder mapped for each J (`make stub`, which writes its
table in build/stub/stub.txt). The J = 3 run is the product at tt, so it repeats the results table.
All three runs simulate the drawn blocks as the results table's runs do (the extracted switch array
and fine-bit cores, the line nodes and the L-match capacitor with their extracted wiring), with the
other blocks as schematics, the attenuator at ATT = 0 among them; they ran with the gain control in
(J = 2, 3 and 4 in 159, 191 and 279 s, with other studies beside them).

| J | stub | worst S11 | worst S22 | rms phase error | average IL | rms gain error |
|---|---|---|---|---|---|---|
| 2 | 67.5 deg | -12.61 dB (state 8, 2.50 GHz) | -10.44 dB (state 2, 2.40 GHz) | 1.04 deg | 6.39 dB | 0.75 dB |
| 3 | 90 deg | -16.33 dB (state 1, 2.50 GHz) | -15.29 dB (state 21, 2.50 GHz) | 0.63 deg | 5.92 dB | 0.80 dB |
| 4 | 112.5 deg | -11.04 dB (state 1, 2.50 GHz) | -9.02 dB (state 1, 2.50 GHz) | 1.29 deg | 6.99 dB | 0.86 dB |

J = 2 meets the -10 dB match by only 0.44 dB (S22), and J = 4 misses it at S22 by about 1 dB. J = 3
is best in every column but the gain error, where J = 2's 0.75 dB is lower. With ideal switches the
plan's ladder analysis gave a worst S11 of -8.9, -19.9 and -8.3 dB for J = 2, 3 and 4, so the real
switches, the attenuator's section and the L-matches narrow the gap without changing the order.

![S11 against the stub length](img/stub_s11.png)

### The shorted-section termination

After cell 13 each line ends in one more section into VSS. With J = 3 the highest connection cell
is 7 and its stub closes at cell 11 at the latest, so cells 11 to 13 are short in every state. The
termination therefore always sits behind cell 13's closed switches. It gives the lines a defined
end and, with the L-matches' shunt inductors, a DC path for every line node.

It does not form the stub, which the switches of cell k + J + 1 close. It sets no state's phase or
match and it is not a matched load that absorbs power. No bench measures it alone, and we credit
it with nothing more.

### The corner-tracking line node (decision D3)

In this kit every part of a line node moves with the capacitor corner. The MIM moves by about
+13 % at slow and -12 % at fast, and the off switch's junctions and island diodes move about as
much. Every section's delay stretches alike, which makes one ramp across the states. With MIM
alone the 6 deg rms phase error cannot be met at slow or fast.

Each line node is therefore a drawn tile (line_node, 36.46 x 40 um, one beside each array cell)
with a 3.4 um MIM and a pair of kit varactors (sky130_fd_pr__cap_var_lvt, 270 fingers of 1 x 0.18
um each) in anti-series in one n-well. The first varactor's gate sits on the line and the second's
on VSS, and their common well W sits on vb = 0.65 VDD through 100 kohm, so both stay in depletion.
Their capacitance follows the MOS corner and moves against the MIM (one varactor of the product's
fingers at its bias, 0.65 VDD: 296 fF at tt, -8.7 % at slow and +9.3 % at fast, Q 143 / 99 / 254 at
2.45 GHz in the kit's models). At RF each varactor carries about half the line's swing, which raises
the input at which the kit card's gate-to-well bound is reached by about 4 dB over a single
varactor. W swings too, so the well's junction to the substrate (771 um2 drawn) is part of the
branch and moves with the junction corner, against the varactors. The half nodes at A0 and B0 have
half the pair and half the MIM's area (2.4 um). The fine bits keep their MIMs.

The kit's card holds two fixed strays of 0.15 fF (gate and well to the substrate) once a device,
and scales only its gate capacitance with the finger count vm. The layout-to-schematic compare
counts fingers only as m, which would repeat the strays once a finger (40.5 fF from the line and
81 fF from W to VSS a full node, which no drawing has). So spice/line_node*.spice keep m for that
compare, and the benches simulate the same devices with vm, written by `make node-netlist`. The
section bench builds the node both ways and the row section_node_strays holds the simulated node to
the vm reading (design note 14). Fewer, wider fingers would keep the repeated strays under 1 % of
the node, but at a Q of about 14 instead of 143.

![the line-node tiles, full and half](img/line_node_layout.png)

The gate bars over the common well put 62.6 fF between the line and W, and the line bus with its
two inductor landings 11.3 fF to VSS (32.3 and 10.2 fF in the half node). signoff will not simulate
the tile's extraction once Magic's linear capacitor for the well's junction is replaced by the
kit's diode (signoff/pending), so the benches simulate the tile's schematic with this wiring beside
it. The node_wiring bench of signoff/line_node.toml reads both sides. Its rows hold the written
wiring to the extraction's capacitors at the line within 1 % (0.43 % at most on the current tile),
and the junction's area and perimeter to the drawn n-well in the GDS within 0.1 %. The extraction's
well resistor, drawn as four pieces with about 1 fF from each joint to VSS, adds a little loss that
the schematic lacks, about 2 uS a node on the 216-finger tile (design note 12), below 0.001 dB a
node.

The specification names cap_mim_m3_1 for capacitors. Every line capacitor that is not a varactor
is a MIM, and the varactors are added as the corner-tracking element that a MIM cannot supply. We
tried a single varactor beside a larger MIM, with its well decoupled by a 1.37 pF MIM (decision D2),
and the pair won on the phase rows and the rating (doc/design-notes.md notes 11 and 12). Beside the
product (rms phase error, worst over the band):

| line node | tt | slow | fast | run |
|---|---|---|---|---|
| all MIM | 0.65 deg | 7.26 deg | 7.09 deg | sparams bench, schematic nodes, on a copy with the varactors taken out (note 1), port side not drawn |
| MIM and one varactor (D2), drawn | 0.76 deg | 2.24 deg | 1.55 deg | sparams bench, the D2 tile at commit 7b27794, port side not drawn |
| MIM and the pair (D3), drawn, the product | 0.63 deg | 2.09 deg | 1.14 deg | `signoff run`, the results table (with the gain control; 0.80 / 1.81 / 1.37 deg with the port side drawn before it, 0.81 / 1.99 / 1.12 deg before the port side) |

The tile's wiring has no corner in the kit's extraction, and it is nearly a fifth of the node.

If the card's fixed strays were real once a finger, the node as centred would be 7.7 % slow
(section bench, 24.24 deg a section). `make strays` runs the sparams bench with the line nodes
simulated from spice/line_node*.spice, where m repeats the strays, in a copy of the project:

| corner | rms phase error | delay ramp | rms gain error | worst S11 / S22 |
|---|---|---|---|---|
| tt | 8.39 deg | +7.89 % | 0.816 dB | -14.22 / -12.69 dB |
| slow | 9.74 deg | +9.17 % | 0.849 dB | -15.26 / -11.92 dB |
| fast | 7.40 deg | +6.88 % | 0.803 dB | -12.95 / -13.08 dB |

These figures are a sensitivity, not a design: such a node would be re-centred, as it was before
design note 14. They were run with the gain control in, its attenuator at ATT = 0 (623 s with three
runs at once and other studies beside them; before the gain control 8.11 / 9.29 / 7.31 deg).

### Booked capacitance and the integrator's allowance

The inductors are lumped models with no capacitance of their own, and the routes from the tile to
their terminals are not drawn. We book 20 fF on every line node for them (10 fF at A0 and B0): two
50 um runs of 4 um metal5 to the two spiral terminals are about 10 fF, and we allow as much again
for the spirals' own terminal capacitance that their model leaves out. The booked load scales with
the MIM's area coefficient, so it moves with the cap corner as a plate would, and the node is
centred with it (22.51 deg a section at tt, section bench). A spiral can carry more than this. The
table gives the phase rows with other amounts booked in its place, the node left as centred for
20 fF (`make allowance`, studies/allowance.toml, sparams bench):

| booked a full node | rms phase error tt / slow / fast | delay ramp tt / slow / fast | worst S11 or S22 |
|---|---|---|---|
| 0 fF | 2.99 / 2.21 / 3.79 deg | -2.70 / -1.53 / -3.56 % | -14.89 dB (S22, fast) |
| 10 fF | 1.51 / 1.33 / 2.43 deg | -1.26 / +0.07 / -2.26 % | -14.86 dB (S11, fast) |
| 20 fF, the product | 0.63 / 2.09 / 1.14 deg | +0.16 / +1.63 / -0.99 % | -14.65 dB (S11, fast) |
| 40 fF | 3.15 / 5.05 / 1.71 deg | +2.94 / +4.69 / +1.50 % | -14.01 dB (S22, slow) |

The phase, gain and match rows hold from 0 to 40 fF a node (gain_rms 0.76 to 0.85 dB in the same
runs). Beyond the booked 20 fF the phase error at slow grows by about 0.15 deg a fF, and the worst
match (S22 at slow) loses about 0.05 dB a fF, so an integrator can add about 20 fF a node to what
is booked and keep 1 deg of phase margin and 4 dB of match margin. The table was run with the gain
control in, its attenuator at ATT = 0 (make allowance, 839 s with three runs at once and other
studies beside them); the product's row is the results table's.

At power-up vb charges through the bias divider's 1.4 Mohm into about 30 pF: the 10 pF bias MIM,
and each well with both its varactors (the line is at DC ground through the L-matches' shunt
inductors) and its junction, about 0.74 pF a full node. This is a time constant of about 42 us by
hand calculation (no bench simulates the power-up). Until vb has settled the varactors sit near
0 V and the phase can be off by up to 6 % of the delay, so the integrator should allow about five
time constants (0.2 ms) after VDD rises before relying on the phase.

### The port side, drawn (design review E2)

Between each port and the trombone sit an L-match and a fine bit. Their capacitors and switches are
drawn; their inductors are lumped models with ports for their ends.

![layout of the fine bits' cores, 11.25 deg (left) and 22.5 deg](img/fine_bit_layout.png)

- The fine bits' cores (layout/fine_bit.tcl; fine_bit11_core 51.96 x 35.09 um, fine_bit22_core
  55.80 x 37.82 um). Each holds the bypass switch M1 (60 fingers of 6 um) and the shunt switch M2
  (24 or 32 fingers), each in its own p-well island in one deep n-well tied to VDD. The MIM (9.84 or
  13.57 um) sits above M2, and the gate, body and bleed resistors below the well. The level above
  (spice/fine_bit.spice) holds the T's two inductors and the kit's junction cards for the islands
  and the deep n-well at the drawn areas. The fine_bit_wells bench holds those areas to the GDS
  within 0.1 %. Every bench simulates the cores' C-only extraction, with the gate fingers merged.
  Magic's plain capacitors for the junctions are dropped, and so is its plate overlap beside the MIM,
  which the MIM's card already holds. The bypass switch's strips put 64 fF from P to N. Each bit's
  inductance is centred on its drawn core and the booked loads: 0.542 and 0.994 nH give steps of
  11.255 and 22.495 deg at 2.45 GHz at tt between 70-ohm ports (fine_bit bench, signoff/fine_bit.toml).
- The L-matches' series capacitor (layout/lmatch_cap.tcl; lmatch_cap, 35.69 x 55.56 um). It is two
  MIM plates of 25.83 um, because the kit's generator stops at 30 um a side. Their top plates face
  the port and their bottom plates the line, so the larger stray stands across the shunt inductor
  and not at the port. It gives 2.700 pF at tt (lmatch_cap_shielded bench). signoff's extraction of
  the cell writes the top plates' metal4 over the bottom plates' metal3 as a plain 120 fF capacitor
  beside the MIMs. That counts the plate capacitance twice (+4.4 %: a tool item on signoff/pending).
  The benches therefore simulate the cell's schematic with its extracted strays to VSS written
  beside it (5.68 fF at the port, 29.24 fF at the line; rows lmatch_cap_cp and lmatch_cap_cl).
- The joins outside every drawing (block to block, and to each inductor) are booked as 10 fF for
  each inductor terminal and its route, scaled with the MIM corner. That is 20 fF at each T's
  middle, 10 fF at each of its ends, and 10 fF at the L-match's line side.

![layout of the L-match capacitor](img/lmatch_cap_layout.png)

With the port side drawn, the first L-match (2.05 pF and 7.19 nH) gave S11 -10.01 dB and S22
-9.93 dB at tt, both at 2.50 GHz. The strays from l1 to a0 (about 150 fF) had pulled the match's
centre down to about 2.27 GHz. It was re-centred by `make match-grid` (design note 21). That study
runs the line side with the L-matches taken out at the three corners, puts the L-matches back as
two-ports, and scores every pair of series capacitance and shunt inductance on the worst S11 and
S22 over the 32 states, the band and the three corners together. The product's pair, 2.70 pF and
5.7 nH, scores -13.79 dB, within 0.01 dB of the best (2.65 pF), and it puts the typical match's
least reflection inside the band. With the gain control in (its attenuator and its absorbing
section between the 11.25 deg bit and A0), `make match-grid` was run again: the product's pair
scores -14.65 dB, and the grid's best, 5.6 nH and 2.5 pF, -14.89 dB, so the drawn capacitor stays as
it is; the typical match's least reflection now sits at the band's low edge. The figures below are
from the sparams bench of the clean-clone CI run of the results table. The envelope is each
frequency's worst state; its least value and that frequency show where the match sits:

| corner | worst S11 | worst S22 | S11 envelope: least (at); at 2.40 / 2.50 GHz | S22 envelope: least (at); at 2.40 / 2.50 GHz |
|---|---|---|---|---|
| tt | -16.33 dB (state 1, 2.50 GHz) | -15.29 dB (state 21, 2.50 GHz) | -16.69 dB (2.40 GHz); -16.69 / -16.33 dB | -16.26 dB (2.40 GHz); -16.26 / -15.29 dB |
| slow | -16.19 dB (state 18, 2.50 GHz) | -14.91 dB (state 24, 2.50 GHz) | -17.95 dB (2.40 GHz); -17.95 / -16.19 dB | -16.20 dB (2.40 GHz); -16.20 / -14.91 dB |
| fast | -14.65 dB (state 1, 2.50 GHz) | -15.14 dB (state 24, 2.50 GHz) | -14.78 dB (2.42 GHz); -14.77 / -14.65 dB | -15.80 dB (2.44 GHz); -15.32 / -15.14 dB |

The worst point sits at the band's top edge at every corner. At tt and slow the match's centre lies
at or under the band's low edge, and at fast inside the band. A single-section L-match has its least
reflection at one frequency in each state, so the worst over the band falls at an edge. What the
centring moves is which edge, and how far the two edges differ.

### Gain control: a 4-bit attenuator with an equalising mode (architecture A1 to A4)

A switched attenuator of 0 to 7.5 dB in 0.5 dB steps (ATT[3:0]) sits on the 70-ohm line between the
11.25 deg bit and the trombone's port A0, inside the DC block, so that neither port gains a DC path
(spice/attenuator.spice). It is simulated as its schematic: it is not drawn yet, and its islands'
and deep n-well's junctions and its joins are estimates written beside the devices, in the array's
lattice so that the cells can be drawn there later.

- Four bits of 0.5, 1, 2 and 4 dB. Each is a matched bridged T switched against a through path: two
  70-ohm arms, a bridge Rb = Z (K - 1) that the bypass switch shorts in the reference state, and a
  shunt arm Rs + Ron = Z / (K - 1) with its switch at the ground end, on in the pad state. A bridged
  T and not a plain T, because a plain T's series arms would be 2 to 16 ohm; the bridge is 5 to 42
  ohm, and the bypass carries the reference current beside it.
- Every pad resistor is the kit's res_high_po, one card, so that a pad sees one common resistor scale
  and stays matched (a matched pad is nearly stationary against it). Units below 101 ohm are units
  of 5.73 um in parallel.
- Every switch is an nfet_01v8 of 6 um fingers in its own p-well island in one deep n-well, with gate
  and body res_high_po as the array's (time constants about 2 ns). Bypasses of 30, 44, 60 and 68
  fingers (bits 0 to 3), shunt switches of 2, 4, 8 and 16.
- The bits' switch capacitance is not a lump at a0 (design review P1): the 4 dB and 0.5 dB bits sit
  at one end and the 1 dB and 2 dB bits at the other end of one extra 70-ohm pi-section (2.6 nH,
  a lumped Q = 12 inductor), whose end capacitance they are, each end topped up by a small MIM.
- A MIM across each Rs (2.6, 4.5, 6.1 and 9.4 um plates) adds, in the pad state only, the shunt lag
  that cancels the lead of the off bypass across Rb. The plates were first cut with the attenuator
  alone between 70-ohm ports (1.44 deg rms phase change at tt) and then re-cut in the macro, where
  the same plates gave 1.86 deg (design note 22).

Its reference loss (ATT = 0) raises the macro's average insertion loss from 4.63 to 5.92 dB at tt,
from 5.19 to 6.65 dB at slow and from 4.10 to 5.23 dB at fast (the locked il_avg row, 8 dB). The
attenuator alone between 70-ohm ports loses 1.29 / 1.46 / 1.14 dB (`make attenuator`); the plan's
budget was about 1 dB at slow. The floor is the four series bypasses, whose Ron and whose gate and
body resistors' conductance both grow with width at a fixed time constant (design note 22).

The atten bench runs the sparams deck over the 16 attenuation states at WORD = 0 and EQ = 0. The
attenuation of state a is |S21| of ATT = 0 less |S21| of ATT = a; its error is that less a x 0.5 dB,
and the rms is over the 15 attenuated states, as "RMS Phase and Amplitude Errors" (Microwaves101)
defines it. Its rows are in the results table; the states at 2.45 GHz:

<!-- attenuation table: generated by scripts/atten_table.py; do not edit by hand -->

From the atten bench of `signoff run signoff/okaphase.toml` (figures of 2026-12-22 01:31 UTC): WORD = 0, EQ = 0, attenuation and insertion-phase change against ATT = 0 at 2.45 GHz, and each state's largest |error| against a x 0.5 dB over 2.40 to 2.50 GHz.

| ATT | nominal dB | tt dB | slow dB | fast dB | tt deg | slow deg | fast deg | worst error tt / slow / fast dB |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.0 | 0.000 | 0.000 | 0.000 | +0.00 | +0.00 | +0.00 | 0.000 / 0.000 / 0.000 |
| 1 | 0.5 | 0.487 | 0.457 | 0.549 | +0.00 | -0.00 | -0.06 | 0.013 / 0.044 / 0.049 |
| 2 | 1.0 | 1.006 | 0.997 | 1.051 | +0.01 | -0.06 | -0.01 | 0.013 / 0.011 / 0.059 |
| 3 | 1.5 | 1.494 | 1.453 | 1.602 | +0.03 | -0.04 | -0.07 | 0.014 / 0.056 / 0.110 |
| 4 | 2.0 | 2.008 | 2.020 | 2.053 | +0.00 | -0.19 | -0.03 | 0.018 / 0.030 / 0.063 |
| 5 | 2.5 | 2.495 | 2.472 | 2.604 | +0.04 | -0.15 | -0.07 | 0.015 / 0.038 / 0.114 |
| 6 | 3.0 | 3.011 | 3.007 | 3.102 | -0.13 | -0.39 | -0.13 | 0.025 / 0.022 / 0.117 |
| 7 | 3.5 | 3.498 | 3.459 | 3.655 | -0.08 | -0.34 | -0.17 | 0.016 / 0.057 / 0.170 |
| 8 | 4.0 | 4.032 | 4.088 | 4.071 | +0.06 | +0.34 | -0.43 | 0.044 / 0.105 / 0.076 |
| 9 | 4.5 | 4.521 | 4.543 | 4.618 | +0.01 | +0.27 | -0.49 | 0.032 / 0.060 / 0.122 |
| 10 | 5.0 | 5.026 | 5.058 | 5.123 | +0.06 | +0.21 | -0.44 | 0.044 / 0.080 / 0.136 |
| 11 | 5.5 | 5.517 | 5.514 | 5.673 | +0.04 | +0.19 | -0.49 | 0.035 / 0.036 / 0.185 |
| 12 | 6.0 | 6.025 | 6.071 | 6.125 | -0.02 | -0.08 | -0.45 | 0.042 / 0.092 / 0.139 |
| 13 | 6.5 | 6.514 | 6.524 | 6.674 | -0.01 | -0.08 | -0.48 | 0.031 / 0.045 / 0.188 |
| 14 | 7.0 | 7.018 | 7.038 | 7.175 | -0.13 | -0.32 | -0.55 | 0.040 / 0.063 / 0.195 |
| 15 | 7.5 | 7.510 | 7.494 | 7.726 | -0.12 | -0.30 | -0.58 | 0.032 / 0.031 / 0.245 |

<!-- end of attenuation table -->

Every step shrinks or grows with one sign at a corner (design review P4): the bench prints the
fitted scale of the 15 attenuations against a x 0.5 dB: +0.61 / +0.86 / +3.04 % at tt / slow / fast,
at the frequency of each corner's worst rms error. The pads are cut so that tt sits near zero.

**The equalising mode (A3).** With EQ high the attenuation code is min(15, ATT + E(w)), where E(w) is
a 32-entry table of the phase state w, so that every phase state falls to the lossiest one. The table
(rtl/gen/okaphase_eq_table.svh and .hex) is generated by `make eq-table` from the sparams run at tt
with the attenuator in (the committed files name the run): E(w) = round((IL_max - IL(w)) / 0.5 dB),
IL(w) the state's loss averaged over the band.

| w | 0-7 | 8-15 | 16-23 | 24-31 |
|---|---|---|---|---|
| E(w) | 5 5 5 5 4 4 4 4 | 3 4 3 3 3 3 2 3 | 2 2 2 2 1 1 1 2 | 1 1 1 1 0 0 0 0 |

The largest code is 5, so EQ holds (no state clamped) for ATT up to 10; above that the lossiest
states keep their code and the others clamp at 15. With EQ = 1 and ATT = 0 the rms gain error over the
32 phase states is 0.141 / 0.162 / 0.170 dB at tt / slow / fast (row gain_rms_eq, at most 0.35 dB),
against 0.80 / 0.84 / 0.78 dB with EQ low, and the states then lose 7.11 / 7.81 / 6.51 dB
on average (the sparams_eq bench, the same deck with EQ high). The half-step quantisation alone
leaves about 0.14 dB rms. `make gain-sweep` gives the EQ mode's gain error for every ATT from the 512
states at a corner (the table generated at tt applied to each corner):

| ATT | 0 to 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|
| phase states clamped | 0 | 4 | 9 | 15 | 21 | 28 |
| rms gain error, tt | 0.141 to 0.156 dB | 0.228 dB | 0.406 dB | 0.605 dB | 0.771 dB | 0.846 dB |
| rms gain error, slow | 0.162 to 0.198 dB | 0.254 dB | 0.424 dB | 0.626 dB | 0.797 dB | 0.871 dB |
| rms gain error, fast | 0.158 to 0.173 dB | 0.230 dB | 0.400 dB | 0.591 dB | 0.755 dB | 0.832 dB |

The sweep's ATT = 0 column repeats the sparams_eq bench's figure at each corner, by another route
(the 16 attenuation states at each WORD, picked by the table, against the bench's EQ pin through
the logic).

**Every phase state at every attenuation state.** The atten bench holds the attenuator at WORD = 0.
`make gain-sweep` runs the 16 attenuation states at each of the 32 phase states, with EQ low, and
gives the attenuation figures at each WORD (build/gain_sweep/CORNER/gain_sweep.csv, and every
state's attenuation and phase change in gain_sweep_states.csv). Worst over the 32 phase states:

| corner | rms attenuation error | least step | rms phase change | worst S11 / S22 | largest scale | run |
|---|---|---|---|---|---|---|
| tt | 0.081 dB (WORD 5) | 0.417 dB (WORD 23) | 1.07 deg (WORD 19) | -16.33 / -15.17 dB | +1.42 % | 779 s, 3 runs at once |
| slow | 0.120 dB (WORD 5) | 0.432 dB (WORD 22) | 1.28 deg (WORD 22) | -16.19 / -14.21 dB | +0.92 % | 679 s, 4 runs at once |
| fast | 0.277 dB (WORD 23) | 0.208 dB (WORD 23) | 1.64 deg (WORD 9) | -14.65 / -14.09 dB | +5.67 % | at low priority beside a CI run, source stepping (design note 24) |

Every state of the 512 meets the attenuator's rows at all three corners. The fast corner is the
worst: in some phase states (WORD 23) every step grows by up to 5.7 %, so the rms error reaches
0.28 dB and the least step 0.21 dB. The phase change is larger away
from WORD = 0 (0.09 deg rms there at tt): the Cc plates cancel the bridge's lead against the
impedance that the trombone shows in state 0, and the trombone's input moves a little with its
state. All were run with other studies beside them.

**Control (A4).** ATT and EQ are pins of the control logic. The table, the sum and the clamp are
formed from the pins ahead of four more latches, which STROBE latches with WORD and RST_N clears
(design review P3), so the latch-to-driver paths stay as short as the decoder's and the setup before
STROBE rises grows instead (the timing table below). Each latched bit drives its bit's bypass and
shunt switches through two more sw_drivers. The decoder bench checks all 32 x 16 x 2 control words,
the clamp included, in the RTL and the mapped netlist.

## Ports

| port | direction | description |
|---|---|---|
| RF1 | inout | 50-ohm RF port behind a series MIM (DC block). Port 1 of the Touchstone files. |
| RF2 | inout | 50-ohm RF port behind a series MIM. Port 2. The network is reciprocal, so RF1 and RF2 are interchangeable. |
| WORD[4:0] | input | state w = 0 to 31. The insertion phase grows by w x 11.25 deg. |
| ATT[3:0] | input | attenuation a = 0 to 15: \|S21\| falls by a x 0.5 dB at phase state 0 (0.5, 1, 2 and 4 dB bits). |
| EQ | input | high: the attenuator also takes the phase state's equalising code E(w), the sum clamped at 15. |
| STROBE | input | latch enable. The register follows WORD, ATT and EQ while STROBE is high and holds from its falling edge. |
| RST_N | input | active low, asynchronous. Clears the register to state 0 and ATT = 0 (no attenuation) and overrides STROBE. |
| VDD | supply | 1.62 to 1.98 V. Ties the deep n-wells and biases the varactor wells. |
| VSS | supply | ground and RF return. |

WORD must be stable for the whole high phase of STROBE, and the new state reaches the switches from
STROBE's rising edge. From power-up until RST_N is asserted or a strobe is given, the state is
undefined, and every code is a legal state. The macro holds 40 pF of MIM from VDD to VSS. It closes
the RF return of the deep n-wells and supplies the strobe's gate charge (about 8.6 pC from state 31
to state 0). The benches feed VDD through 1 nH and 0.5 ohm, and the pin then droops by 14 mV at tt
on that strobe, 15 mV with EQ high (settle bench, extracted switch array). The quiescent current is
given for one state only, the one that the idle bench holds: WORD 21, ATT 0, EQ 0, STROBE low after
a strobe, both RF ports into 50 ohm. There it is 0.29 uA at tt and 1.35 uA at ff, 1.62 V and 85 C
with the passives low (doc/design-notes.md, note 8). Operating points outside the project's
benches show many other states higher, among them most states held with STROBE high, and at ff and
85 C the current rising with the supply, so 1.35 uA is not the highest within 1.62 to 1.98 V and
-40 to 85 C. No bench of the project measures the current in the other states or at 1.98 V and
85 C, and this datasheet gives no figure for them.

## States

WORD[4:2] = k selects the trombone's connection cell (45 deg steps), WORD[1] the 22.5 deg bit and
WORD[0] the 11.25 deg bit. The nominal phase is the insertion phase relative to state 0 at
2.45 GHz. Across the band it is WORD x 11.25 deg x f / 2.45 GHz, the true-time delay against which
the phase error is measured.

| WORD[4:2] (k) | WORD[1:0] = 0 | WORD[1:0] = 1 | WORD[1:0] = 2 | WORD[1:0] = 3 |
|---|---|---|---|---|
| 0 | 0: 0.00 deg | 1: 11.25 deg | 2: 22.50 deg | 3: 33.75 deg |
| 1 | 4: 45.00 deg | 5: 56.25 deg | 6: 67.50 deg | 7: 78.75 deg |
| 2 | 8: 90.00 deg | 9: 101.25 deg | 10: 112.50 deg | 11: 123.75 deg |
| 3 | 12: 135.00 deg | 13: 146.25 deg | 14: 157.50 deg | 15: 168.75 deg |
| 4 | 16: 180.00 deg | 17: 191.25 deg | 18: 202.50 deg | 19: 213.75 deg |
| 5 | 20: 225.00 deg | 21: 236.25 deg | 22: 247.50 deg | 23: 258.75 deg |
| 6 | 24: 270.00 deg | 25: 281.25 deg | 26: 292.50 deg | 27: 303.75 deg |
| 7 | 28: 315.00 deg | 29: 326.25 deg | 30: 337.50 deg | 31: 348.75 deg |

ATT[3:0] = a sets the attenuation, a x 0.5 dB against ATT = 0: ATT[0] the 0.5 dB bit, ATT[1] 1 dB,
ATT[2] 2 dB and ATT[3] 4 dB. With EQ high the latched code is min(15, ATT + E(WORD)) (the gain
control, above). Every row of the specification is measured at ATT = 0, EQ = 0.

## Control timing

STROBE is a latch enable. WORD (and the gain control's ATT and EQ, which the control logic
latches with it) must be valid before STROBE rises and held until after it falls, and the new state
reaches the switches from the rising edge. The figures below are those that the
routed control logic is constrained to and meets at the slow and fast corners with a 5 % derate
(`flow` bench, OpenROAD on sky130hd, doc/ctrl.md), with a 50 MHz strobe and each output loaded by
one switch driver.

| parameter | value | note |
|---|---|---|
| STROBE frequency | 50 MHz at most | 10 ns high |
| WORD, ATT and EQ setup before STROBE rises | 5.0 ns min | covers the equalising table, add and clamp: pins to latch D 4.33 ns at slow (WORD[3]), 1.22 ns at fast; slack 1.14 ns at slow |
| WORD, ATT and EQ hold after STROBE falls | 1.0 ns min | slack 0.52 ns at slow |
| RST_N release after STROBE falls, and before it rises | 1.0 ns min | removal slack 0.36 ns at slow; RST_N low clears to state 0 and ATT = 0 at any time |
| STROBE rise to the drivers' inputs | 3.5 ns max | 3.07 ns at slow (SW1_N[0]), slack 0.43 ns; 1.05 ns at fast |
| STROBE rise to settled phase | within 0.73 deg 5 ns after the edge | settle bench, extracted switch array and fine-bit cores: 0.721 / 0.592 / 0.433 deg at tt / slow / fast, the EQ-high strobe 0.018 / 0.327 / 0.038 deg |
| STROBE rise to the gate drivers' outputs, simulated | 1.43 ns at slow, reads low | settle bench: 0.93 / 1.43 / 0.66 ns at tt / slow / fast, the last driver output to cross vdd/2. The bench simulates the kit cells from their plain netlists, which carry no junction areas and no internal wiring, so these figures read low. Design to the STA bound two rows above (3.5 ns to the drivers' inputs) and to the settled-phase row |

The phase figure is the worst of the four strobes that the settle bench gives (from reset into 31,
and into 0 from state 31 held, each with EQ low and with EQ high, when the attenuator moves from
E(31) to E(0) as well), read over two carrier cycles from 5 ns after STROBE rises, against the final
phase 80 ns after it. The stretch target is 2 deg. WORD, ATT and EQ must not change while STROBE is
high. The simulated control netlist carries each routed net's wire capacitance (flow/ctrl/routed_wires.txt,
design review E7), but not the routed STROBE clock tree of four buffers (about 0.5 ns at slow), which
the STA figure above includes.

## Results

The table is the README's, from the same clean-clone run of the sign-off. "Extracted switch array"
means the drawn array's C-only extraction with every other block as its schematic (signoff labels
these runs "schematic" because the other blocks have no layout). p1db_in is the lower of states 0
and 31.

<!-- results: generated by scripts/results_table.py; do not edit by hand -->

From `signoff run signoff/okaphase.toml` (netlists: configured, schematic), figures of 2026-12-22 01:35 UTC; the worst over 2.40 to 2.50 GHz. 'MISSED' rows are on signoff/pending with these figures.

| row | limit | unit | tt | slow | fast | mismatch (slow, worst sample) | kind | bench, netlist | note |
|---|---|---|---|---|---|---|---|---|---|
| phase_rms | <= 6 | deg | 0.6266 met | 2.088 met | 1.139 met | - | binding | sparams, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring |  |
| phase_rms_tt | <= 6 | deg | 0.6266 met | - | - | - | binding | sparams, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring |  |
| phase_rms_ref0 (state-0-referred rms phase error) | none | deg | 1.628 | 5.614 | 2.467 | - | information | sparams, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | for information, gates nothing: the phase error of a host that calibrates to state 0; the rows above use the rms about the 32-state mean |
| gain_rms | <= 1 | dB | 0.8038 met | 0.8413 met | 0.7788 met | - | binding | sparams, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring |  |
| il_avg | <= 8 | dB | 5.916 met | 6.654 met | 5.226 met | - | binding | sparams, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring |  |
| s11 | <= -10 | dB | -16.33 met | -16.19 met | -14.65 met | - | binding | sparams, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring |  |
| s22 | <= -10 | dB | -15.29 met | -14.91 met | -15.14 met | - | binding | sparams, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring |  |
| p1db_in | >= 0 | dBm | 12.68 met | - | - | - | binding | p1db, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | states 0 and 31, the lower; the p1db bench flags every level past a varactor bound (datasheet, ratings) |
| phase_rms_mismatch | <= 6 | deg | - | - | - | 2.142 met | binding | sparams, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | 50 samples |
| idd_quiescent | <= 1 | uA | 0.2916 met | - | - | - | binding | idle, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring |  |
| model_phase_rms | <= 1 | deg | 0.01551 met | 0.2529 met | 0.005879 met | - | binding | model, Verilog-A cells against the extracted array |  |
| decoder_words | <= 0 |  | 0 met | - | - | - | binding | decoder, RTL and mapped netlist | RTL and mapped netlist, J = 2, 3, 4 |
| decoder_setup | >= 0 | ns | 0.4294 met | - | - | - | binding | flow, routed (OpenROAD, sky130hd) |  |
| decoder_hold | >= 0 | ns | 0.3616 met | - | - | - | binding | flow, routed (OpenROAD, sky130hd) |  |
| decoder_electrical | <= 0 |  | 0 met | - | - | - | binding | flow, routed (OpenROAD, sky130hd) |  |
| phase_rms_typ_stretch | <= 2.5 | deg | 0.6266 met | - | - | - | stretch | sparams, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring |  |
| settle_stretch | <= 2 | deg | 0.721 met | 0.592 met | 0.433 met | - | stretch | settle, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring |  |
| decoder_area | none | um2 | 586 reported | - | - | - | stretch | flow, routed (OpenROAD, sky130hd) | reported only |
| sparams_gates | <= 0 |  | 0 met | 0 met | 0 met | - | binding | sparams, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | the project's own row: gates against the configuration rule |
| decoder_hold_word | <= 0 |  | 0 met | - | - | - | binding | decoder, RTL and mapped netlist | the project's own row |
| decoder_reset | <= 0 |  | 0 met | - | - | - | binding | decoder, RTL and mapped netlist | the project's own row |
| decoder_att_words | <= 0 |  | 0 met | - | - | - | binding | decoder, RTL and mapped netlist | the project's own row: 32 WORD x 16 ATT x 2 EQ, the clamp included (A4) |
| extraction_shift | <= 1 | deg | 0.05172 met | 0.04142 met | 0.06632 met | - | binding | model, Verilog-A cells against the extracted array | the project's own row: the extracted ladder against the schematic ladder with the extracted wiring (DR2, E1) |
| section_node_strays | <= 1 | % | 0 met | 0 met | 0 met | - | binding | section, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | the project's own row: the simulated line node against the varactor strays counted once a device (L1) |
| s11_stretch | <= -13 | dB | -16.33 met | -16.19 met | -14.65 met | - | stretch | sparams, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | the project's own row: the match re-centred on the drawn port side (E2) |
| s22_stretch | <= -13 | dB | -15.29 met | -14.91 met | -15.14 met | - | stretch | sparams, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | the project's own row: the match re-centred on the drawn port side (E2) |
| section_delay_stretch | <= 4.8 | % | 0.04447 met | 1.098 met | 0.8469 met | - | stretch | section, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | the project's own row: one section's delay (R1) |
| atten_gates | <= 0 |  | 0 met | 0 met | 0 met | - | binding | atten, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | the project's own row: gates against the rule in the 16 attenuation states |
| att_err_rms | <= 0.5 | dB | 0.02927 met | 0.05339 met | 0.1422 met | - | binding | atten, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | the project's own row: 16 attenuation states at WORD = 0 against a x 0.5 dB, the reference the physical ATT = 0 (A2, P4) |
| ref_loss (insertion loss at ATT = 0, WORD = 0) | none | dB | 4.58 | 5.383 | 3.833 | - | information | atten, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | for information, gates nothing: the whole macro's loss in the attenuation bench's reference state |
| att_err_rms_stretch | <= 0.25 | dB | 0.02927 met | - | - | - | stretch | atten, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | the project's own row (A2) |
| att_steps | >= 0 | dB | 0.4865 met | 0.4514 met | 0.406 met | - | binding | atten, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | the project's own row: the least step of the 15 (A2) |
| att_phase_rms | <= 3 | deg | 0.08595 met | 0.2336 met | 0.4266 met | - | binding | atten, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | the project's own row: insertion-phase change against ATT = 0, rms over the 15 (A2) |
| att_phase_rms_stretch | <= 1.5 | deg | 0.08595 met | - | - | - | stretch | atten, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | the project's own row (A2) |
| att_s11 | <= -10 | dB | -20.88 met | -21.58 met | -17.49 met | - | binding | atten, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | the project's own row: worst of the 16 attenuation states (P1) |
| att_s22 | <= -10 | dB | -15.79 met | -14.85 met | -15.39 met | - | binding | atten, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | the project's own row: worst of the 16 attenuation states (P1) |
| eq_gates | <= 0 |  | 0 met | 0 met | 0 met | - | binding | sparams_eq, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | the project's own row: gates against the rule with EQ high, each attenuator bit at min(15, ATT + E(w)) |
| gain_rms_eq | <= 0.35 | dB | 0.1406 met | 0.1621 met | 0.17 met | - | binding | sparams_eq, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | the project's own row: the 32 phase states with EQ = 1, ATT = 0 (A3) |
| il_avg_eq (average insertion loss with EQ = 1) | none | dB | 7.111 | 7.812 | 6.51 | - | information | sparams_eq, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring | for information, gates nothing: the loss that EQ levels the 32 states to |

<!-- end of results -->

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 85 C, resistors and capacitors high) and fast
(ff, 1.98 V, -40 C, resistors and capacitors low). The crossed corners that the specification's
ranges allow were run once outside the sign-off with the product's line node (`make crossings`,
doc/design-notes.md note 8):

| corner | rms phase error | rms gain error | worst S11 / S22 | quiescent current in the idle bench's state (Ports) |
|---|---|---|---|---|
| ss, 1.62 V, -40 C, passives high | 1.46 deg | 0.81 dB | -16.9 / -15.1 dB | 0.24 uA |
| ff, 1.62 V, 85 C, passives low | 0.61 deg | 0.80 dB | -16.4 / -15.4 dB | 1.35 uA |
| ss, 1.62 V, 85 C, passives low | 0.73 deg | 0.84 dB | -16.3 / -14.6 dB | 0.32 uA |
| ff, 1.98 V, -40 C, passives high | 1.73 deg | 0.78 dB | -14.6 / -15.2 dB | 0.27 uA |

Every RF row holds there, and so does the project's -13 dB stretch for the match (run with the gain
control in, its attenuator at ATT = 0). The closest match margin is S22 at ss with the passives low
(-14.6 dB); before the port side was drawn and the match re-centred it was -10.59 dB. The quiescent
current column is for the idle bench's one state only (Ports). In that state the current at ff,
1.62 V and 85 C is over the 1 uA that the specification holds at typical only (signoff/pending):
1.35 uA, against 1.06 uA before the gain control's logic and drivers.

### The inductors' Q

Every row assumes lumped inductors with Q = 12 at 2.45 GHz at every temperature, the
specification's inductor. A spiral loses about a fifth of its Q between 27 and 85 C, and the
inductors carry most of the gain error, so the gain row at slow depends on the integrator's
spirals. `make inductor-q` runs the sparams bench at the slow corner with Q = 10, 12 and 14
(studies/inductor_q.toml):

| Q at 2.45 GHz | rms gain error | average insertion loss | rms phase error |
|---|---|---|---|
| 10 | 0.971 dB | 7.12 dB | 2.10 deg |
| 12 | 0.841 dB | 6.65 dB | 2.09 deg |
| 14 | 0.749 dB | 6.32 dB | 2.08 deg |

With the gain control in (its attenuator at ATT = 0), the gain row holds down to a Q of about 9.6 at
85 C, where before the attenuator it held only to about 10.2 (1.014 dB at Q = 10); the phase does not
move, and the average loss at Q = 10 stays under the 8 dB row (run with the gain control in, 319 s
with three runs at once and other studies beside them). The slope of the loss over the states is
theta / (2 Q) a section whatever the line impedance, so no resizing of the line helps. The remedy is
to equalise the loss with the gain control's EQ mode (above).

### Phase against supply

The supply moves the pairs through their well bias (0.65 VDD): a higher supply biases the varactors
further into depletion, so every state's delay falls a little. `make supply` runs the sparams bench
at tt and 27 C at 1.62, 1.8 and 1.98 V (studies/supply.toml) and compares every state's insertion
phase, worst over the band:

| supply step | worst state | largest change | change common to the states | rms over the states | rms less the common change |
|---|---|---|---|---|---|
| 1.62 to 1.80 V | 24 | 0.93 deg (2.50 GHz) | -0.73 deg | 0.74 deg | 0.13 deg |
| 1.80 to 1.98 V | 28 | 0.75 deg (2.50 GHz) | -0.59 deg | 0.61 deg | 0.11 deg |
| 1.62 to 1.98 V | 24 | 1.68 deg (2.50 GHz) | -1.32 deg | 1.35 deg | 0.25 deg |

A negative change is a phase lead. The rms phase error is 0.65, 0.63 and 0.62 deg at 1.62, 1.8 and
1.98 V (ramp 0.28, 0.16 and 0.06 %); the gain error moves by under 0.01 dB and the worst S11 by
0.49 dB (-16.63 to -16.15 dB). Elements of an array that share one supply see the common change alike, so what steers the
beam is the part that differs between states, at most 0.25 deg rms over the whole supply range (run
with the gain control in, its attenuator at ATT = 0, 309 s with three runs at once and other studies
beside them; before the gain control the same figures were 1.39 deg worst and 0.22 deg rms).

## Measurement

The phase of state w is the insertion phase phi_w = -arg S21, and its error is taken against ideal
true-time delay: e_w(f) = phi_w - phi_0 - w x 11.25 deg x f / 2.45 GHz, wrapped into +-180 deg. The
rms phase error at a frequency is the rms of e_w about their mean over the 32 states, because the
reference state is arbitrary. So that it does not depend on where the +-180 deg cut falls, each
error is first unwrapped about the errors' circular mean. The rms gain error is the standard
deviation of |S21| in dB over the states, and the average insertion loss is the mean of -|S21| in
dB. Each figure is the worst over 2.40 to 2.50 GHz (11 points). S11 and S22 are the worst over
every state and frequency; the bench also prints where the match sits in the band (each frequency's
worst state, its least value and that frequency, and its values at the band's edges). The sparams
bench also prints the ramp (the slope of e_w over w, in %
of the delay) beside the residual rms, because a corner stretches every section alike.

## Switch model

A Verilog-A switch (model/switch_cell.va, compiled by OpenVAF) stands for each transistor switch
of the array: a channel of Ron when the gate is above VDD/2, a capacitance Coff across it when
below, and a capacitance Cj from each terminal to the body, which holds the junctions, the island
diodes and the cell's wiring as the extraction has them. The `model` bench fits Ron, Coff
and Cj at each corner from the extracted array's cell in its three modes, rebuilds the 32-state
ladder with the model cells and every other part unchanged, and compares its rms phase error with
the transistor ladder's. Each branch of the cell's 3-port admittance is fitted over the band as
G + j omega C. SW2's far end is VSS, so only the sum of its Coff and Cj is seen, and it is split in
SW1's ratio. Figures from the model bench of the clean-clone sign-off run of the results table:

| corner | SW1 Ron / Coff / Cj | SW2 Ron / Coff / Cj | rms phase error, model / transistors |
|---|---|---|---|
| tt | 3.95 ohm / 96.8 fF / 22.7 fF | 2.63 ohm / 141.8 fF / 33.3 fF | 0.611 / 0.627 deg |
| slow | 5.54 ohm / 102.7 fF / 27.2 fF | 3.69 ohm / 151.0 fF / 39.9 fF | 1.836 / 2.088 deg |
| fast | 2.24 ohm / 91.1 fF / 18.3 fF | 1.49 ohm / 133.0 fF / 26.7 fF | 1.133 / 1.139 deg |

The model has no loss in its off switches or junctions, so its rms gain error reads about 0.1 dB
low and its insertion loss 0.3 to 0.4 dB low. It serves the phase, not the loss. We use it for
records too long for the sign-off: `make model-sweep` runs the model ladder at tt over 2.0 to
2.9 GHz in 5 MHz steps (about 3 minutes, build/model_sweep/). Over that whole range the rms phase
error stays below 6 deg (worst 1.62 deg), and S11 and S22 stay at or below -10 dB from 2.0 to
2.845 GHz (run with the gain control in, its attenuator at ATT = 0, 151 s; with the port side drawn
and before the gain control, worst 2.37 deg and 2.005 to 2.79 GHz).

## Absolute maximum ratings

| parameter | rating | basis |
|---|---|---|
| supply VDD | 1.98 V | the specification's range, 1.62 to 1.98 V. Nothing above it was simulated. |
| temperature | -40 to 85 C | the specification's range |
| RF input power | +14.6 dBm available | state 19, the lowest of the 32 at 1.98 V: a varactor of a pair at the card's long-term bound (`make rating`, extrapolated past its +14 dBm level) |
| DC on RF1 or RF2 | none needed | each port has a series MIM |

The input-power rating is set by the varactors. The kit's card for cap_var_lvt bounds the
gate-to-well voltage at -2.071 V for longer than 100 ns, -2.161 V for 20 ns and -2.301 V at any
time. Both varactors of a pair stand at -vb at DC, and the signal moves each by about half the
line's swing. `make rating` (studies/rating.toml, tt, 27 C, 1.98 V, where vb and with it the
standing reverse voltage is highest) runs every one of the 32 states at +12 and +14 dBm. It reads
the most negative gate-to-well voltage over both varactors of all 28 pairs and finds the input
where it reaches -2.071 V, linear in source amplitude. With the gain control in, the attenuator's
reference loss ahead of the trombone moved every state's crossing above +14 dBm, so the crossings
are extrapolated past the upper level, by 0.6 to 2.5 dB. A third level in one state (+13 dBm in
state 18) lies 4.4 mV off the line through the other two and moves its crossing by 0.07 dB.
build/rating/summary.txt holds the table (run with the gain control in, 2914 s with four runs at
once and other studies beside them). A run at +14 and +16 dBm, which would bracket the bound, was
not made (design note 24). The long states no longer reach the bound first:

| states | input at the long-term bound, 1.98 V |
|---|---|
| 0 to 7 | +15.65 to +16.45 dBm |
| 8 to 11 | +15.26 to +15.78 dBm |
| 12 to 23 | +14.63 to +15.25 dBm, lowest in state 19 (+14.63 dBm) |
| 24 to 31 | +15.22 to +15.63 dBm |

At 1.8 V the bias is 0.12 V lower, so every state's bound lies higher. The p1db bench at tt and
1.8 V flags every level past a bound, and it reads -1.82 V in state 31 at its compression point
(+12.7 dBm) and -1.91 V in state 0 at its own (+16.0 dBm), both inside the long-term bound. In
state 0 the P1dB lies above the rating, so it describes the model beyond the rating and not an
operating level. Before the gain control the rating was +12.7 dBm (state 18) and the P1dB +11.4 and
+15.3 dBm; with the single varactor of decision D2 the rating was +7.0 dBm (state 23), below the
P1dB (design note 11), and with the pair's strays repeated once a finger +11.7 dBm (design note 14).

## Curves

All curves are at tt from the benches named, with the extracted switch array.

Insertion phase and phase error of the 32 states (sparams bench, the sign-off run of the results
table, `make sparams`):

![insertion phase and phase error](img/sparams_phase.png)

Insertion loss of the 32 states with the worst S11 and S22 (same run):

![insertion loss and match](img/sparams_il.png)

Output power and gain compression in states 0 and 31 at 2.45 GHz (p1db bench, `make p1db-plot`).
The dash-dot lines mark the varactors' long-term bound.

![P1dB in states 0 and 31](img/p1db.png)

## Touchstone files

`make s2p` writes one file a state at a sign-off corner, build/s2p/CORNER/okaphase_state_00.s2p to
okaphase_state_31.s2p, with CORNER tt (the default), slow or fast (`make s2p CORNER=slow`). Each set
comes from a run of the sparams bench at that corner of studies/s2p.toml (tt_wide, slow_wide,
fast_wide), which sets the bench's band to 2.0 to 3.0 GHz in 10 MHz steps, while the signed-off runs
keep 2.40 to 2.50 GHz in 11 points. The band's points are on both grids, and the runs print the
sign-off figures. The files go through the same reader, gate check and 2-port builder as the bench's
figures, and scikit-rf's Touchstone writer. Port 1 is RF1 and port 2 is RF2, 50 ohm, real and
imaginary parts. Each file's comment lines name the corner and its conditions, the band, the signoff
command and run folder, and the netlist: the switch array and the fine bits' cores as their C-only
extractions, the line nodes and the L-match capacitor as their schematics with their extracted
wiring beside them, and every other block as its schematic.
The same target writes the 16 attenuation states at WORD = 0 and EQ = 0, okaphase_att_00.s2p to
okaphase_att_15.s2p, from the sparams_att bench of studies/s2p.toml (the same deck with its sweep set
to ATT, at tt_wide_att, slow_wide_att or fast_wide_att), each file's comment naming its ATT and its
nominal attenuation. The two runs go side by side. The files are generated and are not committed.
