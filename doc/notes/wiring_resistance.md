<!--
---------------------------------------------------------------------------
wiring_resistance.md
Metal resistance in the bypass and shunt branches
---------------------------------------------------------------------------
-->

# Wiring resistance in the branches

## 1. Failure

The leaf schematics carried wire capacitance only, and Magic's extraction gives capacitance only, so the metal inside each bypass and shunt branch was never simulated. Metal common to both states cancels in every step, but metal in series with a switch does not. A run at tt with 1 ohm added in series with every series switch and with every shunt stack (scratch copies of the netlists, the sign-off sparam deck) moved the step errors at 3.1 GHz as follows.

| Code | Without wiring (dB) | With 1 ohm in every branch (dB) |
|---|---|---|
| 1000 | +0.037 | -0.083 |
| 1111 | +0.091 | -0.196 |
| RMS attenuation error over the band | 0.080 | 0.156 |

Code 1111 moved by 0.29 dB, which at ff_hot (then -0.14 dB) would have broken the function row of 0.375 dB.

## 2. Fix

Every cell now has two metal-4 resistors (res_generic_m4, 10 um wide): RWB in series with the series switch (0.4 ohm, for the line taps, the drain and source buses and the via stacks) and RWS between the shunt stack and ground (0.3 ohm). They carry the kit's temperature coefficient of metal, so the hot corners see 20% more. The cascade was centred again with them in place. The values are estimates until the core is drawn. The layout must draw these branches as kit metal resistors with their own markers, so that the extracted netlist and LVS keep them, and the estimates are then replaced by the drawn values.

## 3. Drawn cells

RWB and RWS are drawn as metal-4 straps with the rm4 marker, so the extraction and LVS keep them at their drawn sizes. The rest of the branch metal is in no netlist, because the extraction is capacitance only and signoff's resistance extraction stops on every drawn cell (tool_rc_extraction in signoff/pending). Estimates from the drawing stand in for it. Before the step resistors were redrawn they were 0.03 to 0.48 ohm in a series branch and up to 2.7 ohm in the shunt arms of the switched-T cells. The redrawn step resistors add the following.

| Metal | Estimate | Share |
|---|---|---|
| Turn of the switched-T arms through the T-node bar (about 1.4 squares of metal 1, from a 2-D Laplace solve) | 0.18 ohm a cell | in series with both arms |
| Via stacks where the arms land on the metal-4 line (210 via1, 144 via2 and 120 via3 cuts at Magic's resistance a cut) | 0.07 ohm a landing | in series with one arm |
| Metal-1 strap joining the heads of a res_high_po group (2.045 um wide), farthest segment to its landing | 0.4 to 0.8 ohm | under 0.5% of a segment (125 to 146 ohm) |

The arms' share, about 0.32 ohm a cell, was added to the netlists as 1.28 um more of each arm strap (0.16 ohm at tt) in scratch copies of the merged netlists of commit 980feaa, and the sparam deck was run through a scratch configuration. The RMS attenuation error read 0.118 dB at tt, 0.418 dB at ss_hot_rclow and 0.466 dB at ff_cold_rchigh, against 0.089, 0.439 and 0.445 dB without it, so the row holds with the estimate counted. The head straps of the groups move a resistor by less than its corner spread and were not simulated.

Magic puts the capacitance of each rm1 and rm4 strap body on a node of its own, tied off by a 1e15 ohm resistor, so that capacitance (up to 2.8 fF a switched-T arm to ground, and 2.3 fF between the two arms of cell_1p5db) is not simulated either. At 3.1 GHz its reactance is above 18 kohm.

## 4. Landings of the bridged-T step resistors

### 4.1 Failure

In the first drawing each landing of RA1, RA2 and RB in cell_6db was a 1.6 um box stacked from metal 1 to metal 5, which Magic writes with 16 via1, 9 via2, 9 via3 and one via4 cut (about 1.4 ohm at the values a cut given below), and the change of the in port from metal 4 to metal 5 held two via4 cuts. None of it was in a netlist. Added to copies of the merged netlists it raised the RMS attenuation error from 0.089 to 0.169 dB at tt and from 0.445 to 0.526 dB at ff_cold_rchigh, and the input route of cell_3db back to its port added about 0.9 ohm more (design review, R14).

### 4.2 Fix

Every landing of a step resistor now covers its whole head strap, and each port change fills the in stub or the collector of M2 (six via4 cuts). RB of cell_6db is too short for metal 5 on both rows of heads (met5.2), so its in heads stop at metal 4 and are fed through the top plate of CS. In cell_3db the in heads of RA1 and RB pass under the metal-4 out line, so their metal 4 and the via3 and via4 cuts sit above and below the line, with metal 1 to 3 and metal 5 over the whole strap. The metal between the heads and their node is drawn as kit metal resistors with their markers, in the schematic and the layout, and LVS holds their W and L. Their values at 27 C are given in the following table.

| Cell | Resistor | Device | W x L (um) | Value (ohm) | Between |
|---|---|---|---|---|---|
| cell_6db | RWI | res_generic_m5 | 12.335 x 17.8 | 0.040 | in and the in heads of RA1 and RB, over RWB and M1 |
| cell_6db | RWO | res_generic_m5 | 15 x 6.6 | 0.012 | the out heads of RB and RA2 and the out line, over M2 |
| cell_3db | RWI | res_generic_m5 | 8.5 x 24.445 | 0.080 | in and the in heads of RA1 and RB, back over M1 |
| cell_3db | RWA | res_generic_m4 | 2.8 x 3.88 | 0.064 | the a heads of RS and CPH, and the collector of M2 |

The layout scripts print the cuts of every via level of every landing, counted with `cif see` on the CIF that goes into the GDS, so a via drawn too small for a cut counts zero. tests/landings.test reads these lines from build/layout and fails where a landing that reaches metal 5 has fewer than four via4 cuts, a landing that stops at metal 4 covers part of its strap, any via level of a landing has fewer than four cuts or a port change fewer than six via4 cuts, and where a log is missing or a line does not parse. The scripts also run Magic's DRC on the whole cell at the end and print its count, which is zero for both cells.

### 4.3 Via resistance

The cuts cannot be drawn as marker resistors, so they are estimated from the counts that `make layout` printed on commit ab0f2ff, at the resistances a cut of the extract section of Magic's sky130A technology file (via1 4.5 ohm, via2 3.41 ohm, via3 3.41 ohm, via4 0.38 ohm). The estimates below treat the cuts of a level as parallel.

| Cell | Landing | via1 / via2 / via3 / via4 | Estimate (ohm) |
|---|---|---|---|
| cell_6db | RA1 in, RA2 out, RS a | 216 / 132 / 129 / 11 | 0.108 each |
| cell_6db | RB in (metal 4) | 140 / 84 / 84 | 0.113 |
| cell_6db | RB out | 140 / 84 / 84 / 7 | 0.168 |
| cell_6db | RS t (CPH only) | 216 / 132 / 129 | 0.073 |
| cell_6db | in and out port changes | 6 via4 | 0.063 each |
| cell_3db | RA1 in | 216 / 132 / 48 / 4 | 0.213 |
| cell_3db | RB in | 372 / 225 / 141 / 11 | 0.086 |
| cell_3db | RA2 out (metal 4) | 216 / 132 / 120 | 0.075 |
| cell_3db | RB out (metal 4) | 372 / 225 / 225 | 0.042 |
| cell_3db | RS a, RS t (CPH only) | 140 / 84 / 84 | 0.113 each |
| cell_3db | in port change | 6 via4 | 0.063 |

The in heads of RA1 and RB in cell_3db share metal 1 to 3 and metal 5, so RA1's current also takes RB's cuts and the pair sees less than the sum. The metal that is in no marker is smaller still: the metal 4 of cell_6db from the plate over the top plate of CS to the in heads of RB (about 0.05 ohm), the metal 1 to 3 of the in heads of cell_3db under the out line (about 0.03 ohm an arm), and the spread along each head strap, which the stack covers on four layers in parallel.

The estimates were folded into scratch copies of the merged netlists of commit ab0f2ff as longer bodies of the res_high_po_5p73 segments (56.5 ohm an um at 27 C), with the cuts of each port change counted in series with every resistor behind it, and the sparam deck was run through a scratch configuration. The RMS attenuation error read 0.101 dB at tt, 0.178 dB at ss_hot, 0.403 dB at ss_hot_rclow and 0.449 dB at ff_cold_rchigh, against the figures of section 2 of the note on the crossing corners without them. The rows hold with the estimates counted.

## 5. Partial resistance extraction

### 5.1 Recipe

`make partial-rc` runs scripts/partial_rc.tcl on the four drawn cells. It copies each cell's layout from build/layout with every metal resistor body (rmetal1, rm4, rm5) erased, puts a probe label on the metal just outside each end of every body and on the metal 1 over each poly contact head of every res_high_po segment, and keeps the port labels. Magic 8.3.629 then flattens the cell and runs `extract all`, `extresist simplify off` and `extresist all`. Because the bodies are gone, the network holds exactly the metal that no netlist carries, and every probe is a node of it. The resistance between two nodes is read from the .res.ext file by a Tcl nodal solve: every other node is eliminated, and 1 A is driven into one node with the other held at 0 V. No ngspice run is involved. Magic takes under a second a cell, and the script fails when Magic stops, writes no network, or writes one without a resistor.

### 5.2 What stops extresist

Magic's extresist stops with signal 11 on two things, both seen in backtraces under gdb.

1. A kit metal resistor. Its `device devres` line in the .ext file has no substrate field, so extresist reads the body node as the substrate and the body's length field ("0") as the gate node, finds no such node, and dereferences a null node while reading the devices. Every drawn cell holds at least two of these (RWB and RWS, and the arms or RWI, RWO and RWA).
2. Two port labels on one net. With the bodies painted as plain metal instead, the in and out ports of a switched-T cell are one net through its arms, the second port's node gets no position, and extresist stops while copying that net.

One port a net is handled. The trials on cell_0p75db, each in its own folder, are listed in the following table.

| Layout given to extresist | Result |
|---|---|
| Whole cell, hierarchical, as drawn | Signal 11 reading the first devres line |
| Whole cell, flat, as drawn | Signal 11 |
| Flat, bodies kept, port labels removed | Signal 11 reading the first devres line |
| Flat, bodies painted as plain metal, ports kept | Signal 11 on the second port of the in-out net |
| Flat, bodies painted as plain metal, ports removed | Finished, 402 resistors, with in, out and tee as one net |
| Flat, bodies erased, ports kept | Finished, 395 resistors |

A clip of the upper half with only the metal-4 markers (GDS 71/13) taken out still holds the metal-1 arm resistors, and one with 68/13 also taken out shorts in to out through the arms, which accounts for both stops on the clipped trials. With the bodies erased and ports kept, all four cells finish whole: cell_6db with 1233 resistors, cell_3db 906, cell_1p5db 565 and cell_0p75db 408 (`make partial-rc` on commit 3afa96e).

### 5.3 Figures

The following table sets the extracted figures of `make partial-rc` on commit 3afa96e, from the extracted layouts, against the estimates of sections 3 and 4.3. A head figure runs from the metal 1 over a segment's poly contacts to the nearest marker end or port, and is given for the nearest and the farthest segment of the group.

| Cell | Metal | Estimate (ohm) | extresist (ohm) |
|---|---|---|---|
| cell_0p75db | Turn of the arms through the T-node bar | 0.18 | 0, both arm ends fall on one node |
| cell_0p75db | R1a landing, arm end to the end of RWB | 0.07 | 0.347 |
| cell_0p75db | R1a landing, arm end to the in port | 0.07 | 0.372 |
| cell_0p75db | R1b landing, arm end to the out port | 0.07 | 0.343 |
| cell_0p75db | T node to the T head of R2 | not estimated | 0.719 |
| cell_1p5db | Turn of the arms through the T-node bar | 0.18 | 0, both arm ends fall on one node |
| cell_1p5db | R1a landing, arm end to the end of RWB | 0.07 | 0.351 |
| cell_1p5db | R1b landing, arm end to the out port | 0.07 | 0.374 |
| cell_1p5db | T node to the T head of R2 | not estimated | 0.769 |
| cell_6db | RA1 in heads to RWI | 0.108 | 0.250 to 0.630 |
| cell_6db | RB in heads to RWI | 0.113 | 0.435 to 0.523 |
| cell_6db | RA2 out heads to RWO | 0.108 | 0.407 to 0.787 |
| cell_6db | RB out heads to RWO | 0.168 | 0.519 to 0.606 |
| cell_6db | in port to RWI (port change) | 0.063 | 0.166 |
| cell_3db | RA1 in heads to RWI | 0.213 | 0.167 to 0.332 |
| cell_3db | RB in heads to RWI | 0.086 | 0.149 to 0.606 |
| cell_3db | RA2 out heads to the out port | 0.075 | 0.216 to 0.595 |
| cell_3db | RB out heads to the out port | 0.042 | 0.094 to 0.853 |
| cell_3db | RS a heads to RWA | 0.113 | 0.423 to 0.510 |
| cell_3db | in port to RWI (port change) | 0.063 | 0.197 |

Section 3 puts the metal-1 strap joining the heads of a group at 0.4 to 0.8 ohm from the farthest segment to its landing, which is the size of the farthest-head figures above (0.33 to 0.85 ohm). The nets of the internal nodes of the bridged-T cells (a, t and m in cell_6db) carry no marker end or port, so they have no figure.

### 5.4 Limits of extresist

extresist models every tile as a one-dimensional resistor along one axis and places one node at the centre of every contact area. Both arm ends meet the top edge of the T-node bar, so it merges them into one node and gives the turn no resistance, and the 2-D solve of section 3 stands for it. The same merge drops one row of heads of RA2 in cell_6db and of RA1 in cell_3db, which the script names. At a landing the current from an arm's end must cross half of the 10 um tall via stack in metal 1 (two squares, 0.25 ohm) before it reaches the node of the cuts, so extresist gives 0.35 ohm where the cuts alone give 0.07 ohm. The real current climbs the nearest cuts first, so the extracted figures of the landings are upper bounds and the cut estimates of section 4.3 are lower bounds. The upper bounds were not simulated. At the switched-T landings they exceed the share counted in section 3 by about 0.28 ohm an arm.

## 6. Switched-T arms in metal 4

### 6.1 Failure

The metal-1 arms of cell_1p5db and cell_0p75db landed on the metal-4 line through a via stack 2.5 um wide and the 10 um height of the line, and each arm entered its stack at the bottom edge. The current spread up through a narrow metal-1 plate before it reached the far cuts, so the landing lay between the 0.07 ohm of the cuts in parallel (section 3) and the 0.35 to 0.37 ohm that extresist gives (section 5.4), 3 to 14% of an arm, and no netlist carried it. With 0.47 ohm added to each arm in scratch netlists, the RMS attenuation error at ff_cold_rchigh rose by about 0.06 dB, which the present crossing margin could not take.

### 6.2 Fix

The arms are drawn in metal 4 (res_generic_m4, rm4 marker), the metal of the line, and abut the line at their upper ends, so that no via lies in series with an arm. The T node is a metal-4 bar across their lower ends, and a 2 um square via stack takes it down to the metal-1 drop to R2 and to Cph. These cuts are in series with R2 and Cph only. The arms stay 1 um wide and straight. Metal 4 at 1 um carries more current than the earlier metal-1 strap, and a narrower strap spreads more over the corners (section 6.4).

### 6.3 Figures

The following table gives `make partial-rc` on the drawn cells before (commit 437b66d, metal-1 arms) and after (commit 10909f4, metal-4 arms), from the extracted layouts. The figures are upper bounds for the reasons of section 5.4.

| Cell | Metal | Before (ohm) | After (ohm) |
|---|---|---|---|
| cell_1p5db | R1a upper end to the end of RWB | 0.351 | 0.032 |
| cell_1p5db | R1a upper end to the in port | 0.377 | 0.058 |
| cell_1p5db | R1b upper end to the out port | 0.374 | 0.054 |
| cell_1p5db | Turn through the T-node bar, arm end to arm end | 0, merged | 0.035 |
| cell_1p5db | T node to the T head of R2 | 1.145 | 1.885 |
| cell_0p75db | R1a upper end to the end of RWB | 0.347 | 0.027 |
| cell_0p75db | R1a upper end to the in port | 0.372 | 0.053 |
| cell_0p75db | R1b upper end to the out port | 0.343 | 0.050 |
| cell_0p75db | Turn through the T-node bar, arm end to arm end | 0, merged | 0.035 |
| cell_0p75db | T node to the T head of R2 | 1.020 | 1.729 |

The metal in series with an arm and in no marker is now the line between the arm's end and the branch to M1 (at most 0.032 ohm on the in side, and less than the 0.054 ohm to the port on the out side) and half of the turn through the T bar (0.018 ohm), so at most about 0.05 ohm an arm, none of it a via. In metal 4 the arm ends no longer meet on one node, so extresist now resolves the turn. The path from the T node to R2 gained about 0.7 ohm, the new via stack, but it lies in series with R2 (209 and 372 ohm) and moves a step by under 0.003 dB. The in-port and out-port figures include the line common to both states.

### 6.4 Spread of metal 4

Metal 4 spreads more over the corners than metal 1. At the resistor-high corner its sheet rises 13.4% against 11.2% for metal 1, and its width tolerance is 2.6 times as large. Arms of equal resistance were tried in scratch copies of the merged and schematic netlists of commit 437b66d, at widths of 0.5, 0.7 and 1.0 um (note on centring, section 6). At 0.5 um the worst crossing rose from 0.478 to 0.517 dB and ff_hot from 0.193 to 0.242 dB, at 0.7 um to 0.494 and 0.225 dB, and at 1.0 um to 0.479 and 0.212 dB. The arms were drawn at 1.0 um. They are 96.10 um long in cell_1p5db and 52.24 um in cell_0p75db, which makes those cells 200.8 and 154.5 um tall.

Magic puts the capacitance of each arm body on a node of its own (section 3), so it is not simulated. In cell_1p5db it is 4.5 fF from each arm to vss and 8.4 fF between the two arms. At 3.1 GHz these are 11 and 6 kohm, across arms of 4.6 ohm.
