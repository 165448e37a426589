<!--
---------------------------------------------------------------------------
poly_heads.md
Contact heads of the step resistors
---------------------------------------------------------------------------
-->

# Contact heads of the step resistors

## 1. Finding

Every step resistor (the T arms, the bridges and the shunt resistors) is a res_generic_po. The kit's model of that device is the body alone, rsh times L over W, with no head or contact resistance, and signoff's extraction is capacitance only, so no netlist carries the heads. Magic's resistance extraction of one generator segment, with its technology's 152 ohm for each poly contact and 48.2 ohm/sq of poly, gives 78.6 ohm for each head at W = 2 um and 52.8 ohm at W = 2.85 um (a single segment extracted on its own while the switched-T cells were drawn). The kit's own res_high_po model carries heads of the same order (345.8 ohm um divided by the width).

## 2. Effect

With a head of 157 ohm um divided by the width added at both ends of every res_generic_po of the merged extracted cells (a scratch copy of the sparam deck at tt, with the drawn cells before their step resistors were centred again), the steps at 3.1 GHz became the following.

| Code | Step (dB) |
|---|---|
| 0001 | 2.20 |
| 0010 | 3.34 |
| 0100 | 4.31 |
| 1000 | 7.07 |
| 1111 | 15.17 |

If the heads are as large as Magic's extraction says, the attenuator as drawn would miss every step in silicon, while every figure of the present sign-off, schematic or extracted, meets its row. The T arms of the switched-T cells (2.85 and 5.0 ohm) can't be made of poly segments with heads of this size at all.

## 3. Checks that can and cannot see the heads

signoff's own resistance extraction (`signoff extract` with parasitics = "rc") stopped on the drawn cell_0p75db (unchanged since commit f9c73f9) with Magic exiting on signal 11 after "Cell flat boundary was redefined", so the sign-off can't carry the heads through an rc extraction of these cells. The estimate of section 2 is the only check of them.

The PDK's model of res_high_po carries its heads (a head element of 345.8 ohm um over the effective width, for both ends together), and so does that of res_xhigh_po (188.2 ohm over the effective width plus 1.41 um, at each end). A step resistor drawn as that device would be simulated with its heads in every bench. For the values here it takes several segments in parallel: a 63.6 ohm bridge, for example, is two res_high_po_5p73 segments of about 1.2 um in parallel. The switched-T arms (2.8 and 4.9 ohm) would need about twenty such segments, with their poly capacitance on the RF line, so a metal resistor suits them better.

## 4. Attempt 1: PDK devices that carry their heads

The first attempt replaced every step resistor in the merged extracted netlists of commit 8621fdb by PDK devices whose models carry their contacts, at the same resistance at typical, and ran the sparam bench on them. The bridged-T resistors and the switched-T shunt resistors became parallel res_high_po_5p73 segments (heads of 58.8 ohm a segment at tt, body 56.7 ohm/um), each group with the fewest segments that keep a segment at least 0.5 um long. The switched-T arms, below 15 ohm, became res_generic_m1 straps 1 um wide. The substitutions are listed in the following table.

| Cell | Resistor | Value at tt (ohm) | Device |
|---|---|---|---|
| cell_6db | RA1, RA2 | 49.28 | res_high_po_5p73, 3 x 1.323 um |
| cell_6db | RB | 62.66 | res_high_po_5p73, 2 x 0.926 um |
| cell_6db | RS | 38.32 | res_high_po_5p73, 3 x 0.744 um |
| cell_3db | RA1, RA2 | 49.28 | res_high_po_5p73, 3 x 1.323 um |
| cell_3db | RB | 25.24 | res_high_po_5p73, 5 x 0.942 um |
| cell_3db | RS | 100.50 | res_high_po_5p73, 2 x 2.260 um |
| cell_1p5db | R1 (each) | 4.87 | res_generic_m1, 1 x 38.95 um |
| cell_1p5db | R2 | 192.80 | res_high_po_5p73, 1 x 2.116 um |
| cell_0p75db | R1 (each) | 2.79 | res_generic_m1, 1 x 22.32 um |
| cell_0p75db | R2 | 337.64 | res_high_po_5p73, 1 x 4.669 um |

The netlists were simulated as schematics through a scratch configuration (`signoff sim CONFIG sparam --corner CORNER --samples 0`, with the four substituted netlists as the cells' schematics), at the locked corners and at the crossings of benches/crossings.toml. Magic's capacitance of the old poly bodies stays in these netlists beside the capacitance that the res_high_po model adds, so the match figures are pessimistic. The results are given in the following table.

| Corner | RMS attenuation error (dB) | RMS phase (deg) | Worst S11 (dB) | Worst S22 (dB) |
|---|---|---|---|---|
| tt | 0.121 | 4.11 | -10.63 | -10.57 |
| ss_cold | 0.092 | 3.49 | -10.24 | -10.18 |
| ss_hot | 0.193 | 3.61 | -10.27 | -10.26 |
| ff_hot | 0.198 | 4.87 | -11.20 | -11.04 |
| ff_hot_1v62 | 0.335 | 5.01 | -11.18 | -10.97 |
| ff_cold_1v98 | 0.355 | 4.54 | -11.01 | -10.92 |
| ss_hot_rclow | 0.436 | 5.61 | -10.50 | -10.32 |
| ff_cold_rchigh | 0.467 | 2.58 | -10.75 | -10.75 |

With the heads carried by the models and the values unchanged, every row of the sparam bench holds at every locked corner and every crossing, with S22 at ss_cold the thinnest margin (0.18 dB). The crossing ff_cold_rchigh, which misses at 0.572 dB with the present resistors, reads 0.467 dB here, because the res_high_po and metal values spread differently over the corners. The attempt was made on the netlists only. Nothing was drawn.

## 5. Status

Not fixed. It stands in signoff/pending as poly_heads. Attempt 1 shows a way: draw the step resistors as res_high_po_5p73 segments and the switched-T arms as res_generic_m1 straps, centre the values again on the extracted cascade, and extract the cells again. The heads are then in every simulated netlist through the PDK's models, so no resistance extraction is needed to see them. The PDK's Magic generator draws such a group: sky130_fd_pr__res_high_po_5p73 with l = 0.926 and nx = 2 (the 6 dB bridge) came out as two segments side by side inside their guard ring, 13.6 by 6.75 um, with no error in Magic's DRC, and extracted as two sky130_fd_pr__res_high_po_5p73 of l = 0.93 with the ring as their third terminal (a lone trial cell, not part of the build).
