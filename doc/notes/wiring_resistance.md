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
