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

## 5. Present design

The design aims for the match are -13 dB for S11 and S22 at every locked corner and crossing, 3 dB inside the specification's -10 dB. On the extracted cells the worst reflection is state 0000 at 3.5 GHz at every corner, worst at ss_hot, where the input looks like 39.5 - j22.3 ohm on commit bc42053: about 0.5 pF of shunt capacitance along the cascade, pads included, and the series Ron of the four on switches, about 1.5 times its typical value at ss_hot. The pads and lines are planning values outside the core and were left alone.

The attempts are given in the following table. The first four were scratch copies of the merged netlists before the bridged-T landings were redrawn, the others scratch copies of the drawn cells of commit 5ec4ab1 (island areas scaled in spice/crustep_rf.spice, and the switch widths with their junctions scaled in both the merged and the schematic netlists), each through the sparam deck.

| Attempt | Worst S11, ss_hot (dB) | Other figures |
|---|---|---|
| Before, commit bc42053 | -11.42 | tt -12.07, ff_hot -12.73 |
| Every shunt stack 0.7 times as wide | -11.62 | tt -12.37 |
| Every series switch and its island 0.7 times | -11.62 | ff_hot -13.06, RMS error 0.242 dB at ss_hot |
| Every series switch and its island 0.5 times | -11.44 | RMS error 0.507 dB at ss_hot |
| Series 0.85 and shunt 0.7 times, with islands, CPH twice | -11.79 | tt -12.62, ff_hot -13.27 |
| Series islands 0.8 times the drawn area, 5ec4ab1 | -11.55 | S22 -11.85 |
| Series islands 0.6 times the drawn area, 5ec4ab1 | -11.81 | S22 -12.10 |
| Series islands removed, 5ec4ab1 | -13.06 | S22 -13.29, a bound and not a design |
| Series stack of cell_6db 1.3 times, with islands, 5ec4ab1 sizes | -11.04 | crossing error 0.444 dB after centring |

Narrower switches trade Ron for capacitance almost one for one at ss_hot, where Ron is highest, so the width alone moves S11 by under 0.2 dB while the step spread grows. The series islands are the largest single load, but an island outline 0.8 times the drawn area, more than a redraw of the enclosures is likely to save, gives back only 0.23 dB, so the islands were not redrawn, and even with no series island at all ss_hot only reaches -13.06 dB. The rest is the off shunt stacks, the RF-node metal and the pads, all capacitive, and the cascade is too short electrically for their reflections to cancel. Reaching -13 dB at ss_hot would take series inductance between the cells or in the pads, which changes the architecture.

The larger phase capacitors of the note on centring (section 5) cost 0.08 dB of S11 at ss_hot through their larger bottom plates. The worst figures of the drawn design (`signoff sim signoff/crustep.toml sparam --samples 0` and `signoff sim benches/crossings.toml sparam --samples 0` on commit 5ec4ab1, extracted cells) are given in the following table.

| Corner | Worst S11 (dB) | Worst S22 (dB) |
|---|---|---|
| tt | -11.99 | -12.19 |
| ss_cold | -11.48 | -11.65 |
| ss_hot | -11.32 | -11.62 |
| ff_hot | -12.65 | -12.80 |
| ff_hot_1v62 | -12.56 | -12.68 |
| ff_cold_1v98 | -12.69 | -12.80 |
| ss_hot_rclow | -11.69 | -11.82 |
| ff_cold_rchigh | -12.23 | -12.53 |

The aim of -13 dB is missed at every corner after the attempts above. The best figure is -11.42 dB for S11 and -11.72 dB for S22 at ss_hot on commit bc42053, before the phase capacitors were enlarged, -11.32 and -11.62 dB on commit 5ec4ab1, and -11.30 and -11.70 dB on the present design (commit 10909f4), where the larger Cph of the switched-T cells costs 0.03 dB of S11. The specification's -10 dB holds at every corner with 1.30 dB to spare.

The design aims and where the present design stands on them are given in the following table (extracted cells, commit 10909f4, `make crossings`).

| Figure | Specification | Aim | Worst, locked corners | Worst, crossings | Aim |
|---|---|---|---|---|---|
| S11 and S22 (dB) | -10 | -13 | -11.30 (ss_hot) | -11.77 (ss_hot_rclow) | missed, best -11.42 on bc42053 |
| RMS phase variation (deg) | 7 | 3 | 2.10 (ff_hot) | 2.93 (ss_hot_rclow) | met |
| RMS attenuation error, locked (dB) | 0.5 | 0.2 | 0.197 (ff_hot) | | met |
| RMS attenuation error, crossings (dB) | 0.5 | 0.4 | | 0.465 (ff_cold_rchigh) | missed, best 0.425 by centring on bc42053 |

The crossing aim for the attenuation error was missed in every trial of the note on centring (sections 4 to 6) and in the wider series stack above, because the Ron spread of the bridged-T switches sets the span of code 1111 and the larger CPH adds to it at the crossings that tie the capacitors to the resistors.
