<!--
---------------------------------------------------------------------------
match.md
Reference-state match before and after drawing
---------------------------------------------------------------------------
-->

# Reference-state match

## 1. Failure

The first whole circuit met S11 and S22 with little room. The sign-off run on commit 4676c15 gave a worst S11 of -10.9 dB (state 0000, 3.5 GHz, ss_cold) on the schematic, and the core alone with the pads and lines replaced by shorts gave -11.4 dB (a scratch copy of the sparam deck). Each cell alone between 50 ohm ports was at -19 to -26 dB, but all four are capacitive in state 0000 and the cascade is electrically short, so their reflections add almost in phase.

The first drawn cells, simulated from their extraction, made it much worse. With cell_6db, cell_1p5db and cell_0p75db drawn at their first sizes and cell_3db still from its schematic, the worst S11 was -7.97 dB at ss_cold (`signoff sim` of the sparam bench with a scratch configuration that listed the three layouts). The transmission phase of each cell alone at 3.5 GHz, a direct read of its shunt capacitance, moved as follows.

| Cell, state 0000, ss_cold | Schematic (deg) | First extraction (deg) |
|---|---|---|
| cell_6db | -6.60 | -10.92 |
| cell_1p5db | -3.65 | -6.65 |
| cell_0p75db | -2.74 | -6.02 |

## 2. Cause

Three loads dominate, found by removing one class at a time from the first extracted netlists and running the cascade again at ss_cold.

| Removed from the extraction | Worst S11 (dB) |
|---|---|
| Nothing | -7.97 |
| RF nodes (in, out, t, tee) to vss | -9.47 |
| Deep n-well capacitance (p-well to island, island to vss) | -8.57 |
| Drain-to-source strap metal of the shunt stacks | -8.16 |
| Gate terms | -8.05 |

The island chain of every series switch (its junctions to the p-well, p-well to island, island to substrate) is the largest load in the schematic: scaling the diodes of the 6 dB series islands by 0.01 moved that cell from -6.60 to -3.18 deg. Drawing adds metal on the RF nodes (wide lower-metal bars, the T-arm arrays and their joining metal), about 0.2 fF per um of switch width of drain-to-source strap metal from the kit generator's finger straps, and the well capacitance that Magic extracts (see the note on island capacitance).

## 3. Fix

Insertion loss was 1.9 of the 7 dB allowed, so it was spent on the switches.

- Every switch is 0.6 times its first width (cell_6db 2 x 255 and 2 x 165 um, cell_3db 240, 210 and 135 um, cell_1p5db 210, 85 and 75 um, cell_0p75db 165, 45 and 45 um), and the MIMs follow.
- The cells were redrawn for low capacitance on the RF nodes: RF on metal 4 and metal 5 plates over the islands, lower metal only where a contact needs it, resistor heads on narrow via stacks, the row count of each island chosen for the smallest outline, and each MIM's bottom plate on the inner node (CPH on a or arm, CS on s, CT and Ctop on m or stack). The capacitance of in, out and t to vss in cell_6db fell from 15.9, 18.8 and 14.9 fF to 6.8, 9.0 and 6.0 fF.
- The drawn islands are smaller than the planning estimates (the generator's finger pitch is 0.48 um), and crustep_rf now carries the drawn areas.
- The step resistors were centred again on the extracted cascade at the four corners, with each bit's step centred between its corner extremes and code 1111 centred as well. RB of cell_6db went from 58.0 to 63.6 ohm, RB of cell_3db from 23.9 to 25.7 ohm, and R2 of the switched-T cells from 222 to 198 ohm and from 409 to 347 ohm, with RS following the bridge.

## 4. Result

| Figure | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|
| Worst S11, schematic before (dB) | -11.6 | -10.9 | -10.9 | -12.6 | sign-off run, commit 4676c15 |
| Worst S11, extracted after (dB) | -11.22 | -10.88 | -10.95 | -11.75 | `signoff sim ... sparam --samples 0`, commit f9c73f9 with the centred resistors |
| Worst S22, extracted after (dB) | -11.10 | -10.80 | -10.76 | -11.48 | as above |
| Worst S11, schematic after, no wire loads (dB) | | -15.42 | -14.75 | | `signoff sim ... --schematic`, same sizes |

The aim of -13 dB on the schematic before drawing was not used as the gate, because the extraction showed that the wire estimates of 5 to 8 fF a node were far too small. The schematic without wire loads reaches -14.7 dB at the new sizes, but the figure that is signed off is the extracted one, and it meets the specification's -10 dB with 0.76 dB of margin (S22 at ss_hot). The extracted core still counts the island junctions twice, once as Magic's linear well capacitance and once as the kit's diodes in crustep_rf, which makes these figures pessimistic by about half a decibel.

Further room would need narrower switches again (each further step costs step accuracy over the corners, since the Ron spread grows as the switches shrink), shorter resistor heads, or compensating series inductance between the cells, which changes the architecture.

After the step resistors were redrawn as PDK devices that carry their heads (doc/notes/poly_heads.md), the worst extracted match is S11 of -10.75 dB at ss_hot, and S22 of -11.00 dB at ss_cold (`signoff run signoff/crustep.toml` on commit 980feaa).
