<!--
---------------------------------------------------------------------------
cell_6db.md
Design notes for the 6 dB bridged-T cell
---------------------------------------------------------------------------
-->

# cell_6db design notes

## 1. Design

cell_6db is a bridged T with 50 ohm arms RA1 and RA2, a 56.3 ohm bridge RB across the series stack M1 and M2 (two 420 um switches), and a 44.1 ohm shunt RS with CPH (190 fF) over the stack M3 and M4 (two 260 um switches). The step is centred between the highest and lowest of the four corners at 3.1 GHz. The cell figures in this note are from that first cut. In the cascade, RB was later raised to 58.0 ohm and RS lowered to 42.7 ohm, and metal-4 wiring estimates RWB (0.4 ohm) and RWS (0.3 ohm) were added in series with the series switch and the shunt stack, so that code 1111 sits midway over the corners (see the notes on centring and on wiring resistance). The figures below come from the schematic netlist with the pw2dn and ps2dn diodes of section 4 added. The step resistors were later drawn as groups of res_high_po_5p73 segments, whose model carries the contact heads, and the values given here are those of the cut before that (see the note on contact heads).

## 2. Failures met and their fixes

### 2.1 Off series stack split 71/29

In the attenuation state the off series stack spans in and out, and out swings half as far as in. The middle node s also carries the body and island load of both switches to ground, so it sat well below the midpoint. The first cut (equal switches, nothing across them) gave M1 0.41 V and M2 0.17 V peak drain to source at tt, a split of 71.5/28.5. CS (140 fF, cap_mim_m3_1) from in to s brings the split to 51/49 at every corner. It costs about 0.3 deg of phase in the attenuation state, which CPH absorbs.

### 2.2 Off shunt stack split 58/42

With equal shunt switches the middle node m takes the body and island load of both switches, so the top switch M3 carries the larger share. Without CT the split was 58.1/41.9 at tt (M3 0.64 V, M4 0.46 V peak drain to source). CT (36 fF) across M3 sets it to 51/49 at every corner, with less added reference-state capacitance than a wider M3.

Both splits were found with a transient at +10 dBm (a 3.1 GHz carrier of 2 V from a 50 ohm source into a 50 ohm load) run for 60 ns, with the peaks taken over the last 10 ns.

## 3. Open trade between S11, series loss and shunt Ron

The p-well and island of an on switch load its channel with capacitance to ground through the p-well, island and substrate junctions, and the off shunt stack adds its own capacitance at the T node. At 3.5 GHz the reference-state S11 of -20 dB allows about 180 fF in all, so the switch widths are bounded. The sizes chosen meet S11 at tt with little margin and miss two first-cut aims, as listed below.

| Quantity | Aim | This cut |
|---|---|---|
| Series loss from Ron, tt | about 0.15 dB | 0.24 dB (3.0 ohm) |
| Shunt stack Ron over RS, tt | 5% or less | 11% (4.9 ohm) |
| Reference-state S11, tt | -20 dB or less | -20.3 dB |
| Step error, worst corner | 0.06 dB or less | 0.061 dB |

Shunt switches of 575 um, which meet the 5% aim, give a reference-state S11 of -17.8 dB and a phase difference of 3.3 deg at tt before CPH is retrimmed. The shunt Ron spread moves the step by about 0.07 dB across the corners (0.044 dB per ohm of RS), more than the 0.03 dB that the 5% aim allows.

## 4. Island diodes

The fingers of each switch are folded into three rows inside one p-well (19.5 um by the row length), with the island 1.5 um larger on each side. The compact outline cuts the perimeter of the island to substrate junction by about 40% against a single row, and the sizes above depend on it. The layout must keep these outlines. The areas and perimeters are given in the following table.

| Switch | pw2dn area (um2) | pw2dn perimeter (um) | ps2dn area (um2) | ps2dn perimeter (um) |
|---|---|---|---|---|
| M1, M2 | 491.4 | 89.4 | 634.5 | 101.4 |
| M3, M4 | 315.9 | 71.4 | 432.0 | 83.4 |

## 5. Drawn cell

The sizes and island figures above are those of the first cut on the schematic. The drawn cell has every switch at 0.6 times that width, the MIMs scaled with them and the step resistors centred again on the extracted cascade, for the reasons given in the note on the reference-state match. The schematic's comments carry the present values, and the island areas and perimeters are the drawn ones that layout/cell_6db.tcl prints and spice/crustep_rf.spice carries.

## 6. Landings and metal to the nodes

Every landing of a step resistor covers its whole head strap. The in heads of RA1 and the out heads of RA2 and RB rise to metal 5, the bottom heads of RS (node a) too, and the in heads of RB stop at metal 4, because its body is too short for metal 5 on both rows of heads. The in plate reaches them through a metal-4 column beside the top plate of CS. The top heads of RS rise to metal 4 for CPH, and the tee joins RA1, RA2 and RS on metal 1. The in port changes from metal 4 to metal 5 over the whole in stub, and the out line at the source collector of M2, each with six via4 cuts. CPH moved 0.3 um left to keep 1.34 um from the metal 3 of the in heads of RA1 (capm.11). The cut counts that layout/cell_6db.tcl prints on commit ab0f2ff are given in the following table.

| Landing | Top metal | via1 | via2 | via3 | via4 |
|---|---|---|---|---|---|
| RA1 in, RA2 out, RS a | 5 | 216 | 132 | 129 | 11 |
| RB in | 4 | 140 | 84 | 84 | |
| RB out | 5 | 140 | 84 | 84 | 7 |
| RS t | 4 | 216 | 132 | 129 | |
| In and out port changes | 5 | | | | 6 |

The metal-5 plates between the heads and the line are drawn as res_generic_m5 with the rm5 marker, RWI (12.335 by 17.8 um, 0.040 ohm at 27 C) from in to the in heads over RWB and M1, and RWO (15 by 6.6 um, 0.012 ohm) from the out heads to the line over M2. The cuts are estimated in section 4 of the note on wiring resistance. RB was centred again at two segments of 0.89 um (61.6 ohm at 27 C) on the extracted cascade (note on centring, section 4). The cell measures 52.14 by 83.93 um in build/layout/cell_6db.gds, unchanged by the new landings.

## 7. Phase capacitor

CPH was enlarged to 13.31 um square (358 fF) to remove most of the phase advance of code 1000 over the 0000 reference, and RB was shortened to two segments of 0.83 um (59.9 ohm at 27 C) to take out the loss that CPH adds (note on centring, section 5). At its new height CPH would cover the top landing of RS, so it moves left of M1 far enough to keep 1.5 um from that landing (capm.11). RWI narrows to 12.275 um with the shorter bridge, the landings keep their cut counts, and the cell stays 52.14 by 83.92 um.

CPH was reduced to 11.53 um square (269 fF) to narrow the step spread between the crossing corners, and RB was lengthened to two segments of 0.88 um (61.3 ohm at 27 C) on the extracted cascade (note on centring, section 6). RWI is drawn 12.325 um wide, and the schematic carries that width. The cell stays 52.14 by 83.92 um.
