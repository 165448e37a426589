<!--
---------------------------------------------------------------------------
cell_3db.md
Design notes for the 3 dB bridged-T cell
---------------------------------------------------------------------------
-->

# cell_3db design notes

## 1. Design

cell_3db is a bridged T with 50 ohm arms RA1 and RA2, a 23.1 ohm bridge RB across the series switch M1 (400 um), and a 113.2 ohm shunt RS with CPH (150 fF) over the stack M2 (350 um) and M3 (220 um). The step is centred between the highest and lowest of the four corners at 3.1 GHz. The cell figures in this note are from that first cut. In the cascade, RB was later raised to 23.9 ohm and RS lowered to 109.5 ohm, and metal-4 wiring estimates RWB (0.4 ohm) and RWS (0.3 ohm) were added in series with the series switch and the shunt stack, so that code 1111 sits midway over the corners (see the notes on centring and on wiring resistance). The figures below come from the schematic netlist with the pw2dn and ps2dn diodes of section 3 added. The step resistors were later drawn as groups of res_high_po_5p73 segments, whose model carries the contact heads, and the values given here are those of the cut before that (see the note on contact heads).

## 2. Failures met and their fixes

### 2.1 Off shunt stack split 57/43

The middle node m of the off shunt stack carries the body and island load of both switches to ground, so the top switch takes the larger share. With M2 at 240 um, 1.1 times M3, the split was 57.6/42.4 at tt (M2 0.59 V, M3 0.43 V peak drain to source). M2 at 350 um, 1.6 times M3, gives 50.2/49.8 at tt, and the larger share stays between 50.2 and 50.9% at every corner. The run was a transient at +10 dBm (a 3.1 GHz carrier of 2 V from a 50 ohm source into a 50 ohm load) for 60 ns, with the peaks taken over the last 10 ns.

### 2.2 False solution with the kit junction diodes

The kit's pw2dn and ps2dn diodes carry a series resistance of 900e-12 ohm divided by the area, a few picoohm here. Where such a diode shares a node with a MOSFET body and a res_xhigh_po, ngspice returns a solution that breaks the current law. With 1 uA driven into pw3, whose body resistor is 21.9 kohm, the node read 74.8 mV with the SPARSE solver and 136 mV with KLU. The error reached the S-parameters as well. In cell_6db the reference loss read 0.020 dB low and the step 0.005 dB high at tt.

Every deck that holds these diodes must set their series resistance to zero before the first analysis, with one line for each diode instance:

```
altermod xdpw1:diodeint rs = 0
altermod xddn1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs = 0
```

The model name is the instance name, a colon and the model, as the IKR warning of each diode prints it. After the change the node read 21.9 mV and every bias time constant matched its resistor.

## 3. Island diodes

The fingers are folded into rows inside one p-well, with the island 1.5 um larger on each side. The layout must keep these outlines. The areas and perimeters are given in the following table.

| Switch | Rows | pw2dn area (um2) | pw2dn perimeter (um) | ps2dn area (um2) | ps2dn perimeter (um) |
|---|---|---|---|---|---|
| M1 | 3 | 473.9 | 87.6 | 614.2 | 99.6 |
| M2 | 3 | 421.2 | 82.2 | 553.5 | 94.2 |
| M3 | 2 | 257.4 | 65.6 | 364.8 | 77.6 |

## 4. Drawn cell

The sizes and island figures above are those of the first cut on the schematic. The drawn cell has every switch at 0.6 times that width, the MIMs scaled with them and the step resistors centred again on the extracted cascade, for the reasons given in the note on the reference-state match. The schematic's comments carry the present values, and the island areas and perimeters are the drawn ones that layout/cell_3db.tcl prints and spice/crustep_rf.spice carries.

## 5. Landings and metal to the nodes

Every landing of a step resistor covers its whole head strap. The out heads of RA2 and RB run up and down their straps on metal 1 to 4 into the metal-4 out line, and under RA2 the metal 4 stops short of the link from CPH to the tee. The in heads of RA1 and RB lie under the out line, so they carry metal 1 to 3 and metal 5 over the whole strap, and metal 4 with the via3 and via4 cuts above and below the line, 0.4 um clear of it (met4.5b). Both rows of in heads are joined on every layer but metal 4 across the gap between them. The metal-5 route runs from the in stub back over M1 to the in heads (8.5 um wide, from 0.5 um above the line to 14 um), and the in port changes from metal 4 to metal 5 over the whole in stub with six via4 cuts. The heads of RS rise to metal 4, the top row for CPH and the bottom row for M2 and CPH. The cut counts that layout/cell_3db.tcl prints on commit ab0f2ff are given in the following table.

| Landing | Top metal | via1 | via2 | via3 | via4 |
|---|---|---|---|---|---|
| RA1 in | 5 | 216 | 132 | 48 | 4 |
| RB in | 5 | 372 | 225 | 141 | 11 |
| RA2 out | 4 | 216 | 132 | 120 | |
| RB out | 4 | 372 | 225 | 225 | |
| RS t, RS a | 4 | 140 | 84 | 84 | |
| In port change | 5 | | | | 6 |

The middle of the in route is drawn as res_generic_m5 with the rm5 marker, RWI (8.5 by 24.445 um, 0.080 ohm at 27 C), and the metal-4 strip from the bottom heads of RS down to the collector of M2 as res_generic_m4 with the rm4 marker, RWA (2.8 by 3.88 um, 0.064 ohm). The cuts are estimated in section 4 of the note on wiring resistance. RB was centred again at five segments of 0.89 um (24.6 ohm at 27 C) on the extracted cascade (note on centring, section 4). The shorter bridge narrows the cell to 42.88 by 70.34 um in build/layout/cell_3db.gds (42.93 um wide before).

## 6. Phase capacitor

CPH was enlarged to 9.32 um square (177 fF) to remove most of the phase advance of code 0100 over the 0000 reference, and RB was shortened to five segments of 0.78 um (23.4 ohm at 27 C) to take out the loss that CPH adds (note on centring, section 5). RWA becomes 2.69 by 6.61 um (0.11 ohm), the landings keep their cut counts, and the cell measures 42.77 by 73.07 um.

CPH was reduced to 8.59 um square (150 fF) to narrow the step spread between the crossing corners, and RB was lengthened to five segments of 0.82 um (23.9 ohm at 27 C) on the extracted cascade (note on centring, section 6). RWA becomes 2.73 by 5.88 um (0.10 ohm), and the cell measures 42.81 by 72.34 um.
