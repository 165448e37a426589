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

signoff's own resistance extraction (`signoff extract` with parasitics = "rc") stopped on the drawn cell_0p75db (unchanged since commit f9c73f9) with Magic exiting on signal 11 after "Cell flat boundary was redefined", so the sign-off can't carry the heads through an rc extraction of these cells. The estimate of section 2 is the only check of them. The redrawn cells of section 5 stop the same way, all four of them, in signoff and in Magic's extresist run on its own.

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

The metal-1 arms were sized at 0.125 ohm/sq, but the kit's model gives 0.129 ohm/sq at 27 C, so in this attempt they were 3% above the table's values (5.02 and 2.88 ohm). The netlists were simulated as schematics through a scratch configuration (`signoff sim CONFIG sparam --corner CORNER --samples 0`, with the four substituted netlists as the cells' schematics), at the locked corners and at the crossings of benches/crossings.toml. Magic's capacitance of the old poly bodies stays in these netlists beside the capacitance that the res_high_po model adds, so the match figures are pessimistic. The results are given in the following table.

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

## 5. Attempt 2: the resistors drawn

The second attempt drew the devices of attempt 1 in the four cells. Each bridged-T resistor and each switched-T shunt resistor is a group of sky130_fd_pr__res_high_po_5p73 segments from the PDK's Magic generator (guard 0, so the third terminal is the substrate and the schematic ties it to vss), with the heads of a group joined in metal 1. Each switched-T arm is a straight res_generic_m1 strap 1 um wide, drawn with the rm1 marker and hanging from the RF line, and the two arms of a cell meet in a metal-1 bar at their lower ends. A group is one schematic instance whose mult is its number of segments, and LVS merges the extracted segments into it. Every length lies on the 0.01 um grid, so the extracted L equals the schematic's. The devices as drawn are listed in the following table, with their values from an operating-point run of each device alone under the sign-off run's tt models.

| Cell | Resistor | Device | Value at tt, 27 C (ohm) |
|---|---|---|---|
| cell_6db | RA1, RA2 | res_high_po_5p73, 3 x 1.32 um | 49.2 |
| cell_6db | RB | res_high_po_5p73, 2 x 0.93 um | 62.7 |
| cell_6db | RS | res_high_po_5p73, 3 x 0.74 um | 38.2 |
| cell_3db | RA1, RA2 | res_high_po_5p73, 3 x 1.32 um | 49.2 |
| cell_3db | RB | res_high_po_5p73, 5 x 0.94 um | 25.2 |
| cell_3db | RS | res_high_po_5p73, 2 x 2.26 um | 100.4 |
| cell_1p5db | R1a, R1b | res_generic_m1, 1 x 36.20 um | 4.67 |
| cell_1p5db | R2 | res_high_po_5p73, 1 x 2.12 um | 192.8 |
| cell_0p75db | R1a, R1b | res_generic_m1, 1 x 20.24 um | 2.61 |
| cell_0p75db | R2 | res_high_po_5p73, 1 x 4.67 um | 337.3 |

The table gives attempt 2 as drawn on commit 980feaa. Later centring changed RB of both bridged-T cells and R2 of both switched-T cells, and the switched-T arms are now metal-4 straps (doc/notes/centring.md, sections 4 to 6, and doc/notes/wiring_resistance.md, section 6). The schematics give the present sizes.

The groups are wider than the old 4 um segments, so the gap between the two series switches of cell_6db grew from 9.0 to 12.6 um, and the cells now measure 52.1 x 83.9 um (cell_6db), 42.9 x 70.3 um (cell_3db), 25.7 x 132.4 um (cell_1p5db) and 23.8 x 115.6 um (cell_0p75db). The arms make the switched-T cells taller, and rf_core grows to 153.4 x 139.4 um. Every cell and rf_core pass DRC and LVS in signoff.

The switched-T arms were first drawn at the values of attempt 1 (22.32 and 38.95 um). The steps of codes 0001 and 0010 then read 0.05 and 0.07 dB high at tt and stayed positive at every crossing, because the metal's temperature coefficient moves them with temperature as well as with corner. The arms were shortened to 20.24 and 36.20 um, which moved the worst crossing from ff_cold_rchigh (0.486 dB) to a balance between ss_hot_rclow and ff_cold_rchigh (doc/notes/centring.md, section 3).

The results on the extracted cells are given in the following table, from `signoff run signoff/crustep.toml` (locked corners) and `make crossings` (crossings), both on commit 980feaa.

| Corner | RMS attenuation error (dB) | RMS phase (deg) | Worst S11 (dB) | Worst S22 (dB) | Code 1111 at 3.1 GHz (dB) |
|---|---|---|---|---|---|
| tt | 0.089 | 4.14 | -11.23 | -11.45 | +0.076 |
| ss_cold | 0.120 | 3.58 | -10.81 | -11.00 | -0.035 |
| ss_hot | 0.202 | 3.75 | -10.75 | -11.08 | -0.161 |
| ff_hot | 0.197 | 4.80 | -11.83 | -12.00 | -0.170 |
| ff_hot_1v62 | 0.338 | 4.93 | -11.77 | -11.92 | -0.413 |
| ff_cold_1v98 | 0.348 | 4.43 | -11.76 | -11.89 | +0.458 |
| ss_hot_rclow | 0.439 | 5.56 | -11.02 | -11.17 | -0.554 |
| ff_cold_rchigh | 0.445 | 2.68 | -11.47 | -11.69 | +0.638 |

Every row holds at every locked corner and every crossing, with the heads carried by the PDK's models in every netlist. The thinnest margins are S11 at ss_hot (0.75 dB) and the RMS attenuation error at ff_cold_rchigh (0.055 dB).

## 6. Status

Fixed by attempt 2. No simulated figure rests on a resistor without its heads any more. The head straps of the res_high_po groups and the turn of the switched-T arms are metal that no netlist carries, like the rest of the branch metal, and they are estimated in doc/notes/wiring_resistance.md (section 3).
