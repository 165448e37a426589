<!--
---------------------------------------------------------------------------
cell_0p75db.md
Design notes for the 0.75 dB switched T cell
---------------------------------------------------------------------------
-->

# cell_0p75db design notes

## 1. Design

cell_0p75db is a matched switched T like cell_1p5db. The 2.85 ohm arms R1a and R1b meet at the T node tee, and the series switch M1 (275 um) bypasses both in the reference state. The shunt arm from tee is R2 (417 ohm) with Cph (37 fF) across it, over the stack M2 and M3 (75 um each) with Ctop (21 fF) across M2. The arms are sized for a 0.99 dB T because the reference state itself loses 0.25 dB at tt, and R2 is reduced by the 20 ohm of on-stack Ron. The step is centred between ss_cold and ss_hot at 3.1 GHz. The cell figures in this note are from that first cut. In the cascade, R2 was later lowered to 409 ohm, and metal-4 wiring estimates RWB (0.4 ohm) and RWS (0.3 ohm) were added in series with the series switch and the shunt stack, so that code 1111 sits midway over the corners (see the notes on centring and on wiring resistance). The bias resistors have the same values as in cell_1p5db. The arms were later drawn as metal-1 straps and R2 as one res_high_po_5p73 segment, whose models carry their contacts, and the values given here are those of the cut before that (see the note on contact heads).

The figures below come from the netlist of xschem/cell_0p75db.sch between 50 ohm ports, with the diodes of section 4 added and the simulator settings of cell_1p5db (KLU, gear, vss at node 0). Steps and losses are at 3.1 GHz, the other rows are the worst over 2.7 to 3.5 GHz in both states.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Step (dB) | 0.769 | 0.770 | 0.731 | 0.766 |
| Step error over the band (dB) | 0.023 | 0.025 | 0.023 | 0.021 |
| Reference-state loss (dB) | 0.250 | 0.260 | 0.311 | 0.251 |
| S11 and S22 (dB) | -27.3 | -26.5 | -25.8 | -28.4 |
| Phase difference (deg) | 0.05 | 0.20 | 0.18 | 0.08 |
| Off-stack split, top share | 0.493 | 0.485 | 0.490 | 0.496 |

## 2. Large signal

The transient is the one used for cell_1p5db (+10 dBm at 3.1 GHz, 20 ns, peaks over the last 2 ns against the lower of drain and source). The peaks of the off devices are listed in the following table.

| Device, state | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| M2 Vgs, reference (V) | 0.265 | 0.258 | 0.247 | 0.269 |
| M2 Vbs, reference (V) | 0.337 | 0.334 | 0.323 | 0.334 |
| M3 Vgs, reference (V) | 0.251 | 0.247 | 0.242 | 0.253 |
| M3 Vbs, reference (V) | 0.281 | 0.275 | 0.272 | 0.275 |
| M1 Vgs, attenuation (V) | 0.113 | 0.124 | 0.128 | 0.103 |
| M1 Vbs, attenuation (V) | 0.187 | 0.215 | 0.231 | 0.172 |

## 3. Failures met and their fixes

### 3.1 Shunt Ron 6% of R2 and off stack split 56/44

The first cut had shunt switches of 60 um (25.5 ohm of stack Ron, 6.1% of R2) and 10 fF across M2. Its off stack split 55.8/44.2 at tt (M2 Vgs 0.31 V, Vbs 0.38 V), because the stack node carries the junction, p-well and island load of both switches. M2 and M3 were widened to 75 um (20.4 ohm, 4.9% of R2), and Ctop was raised to 21 fF (3.1 um square), which puts between 48.5% and 49.6% of the swing on M2 at every corner.

### 3.2 Bias time constants

The time constants were measured as for cell_1p5db and are given in the following table. All are under 10 ns at tt and at ss_cold.

| Node | Capacitance, tt (pF) | tau, tt (ns) | tau, ss_cold (ns) |
|---|---|---|---|
| g1, on | 0.42 | 5.4 | 6.2 |
| g2, g3, on | 0.11 | 2.9 | 3.3 |
| pw1 | 0.44 | 6.0 | 7.5 |
| pw2, pw3 | 0.13 | 3.2 | 4.1 |
| dnw1 | 0.20 | 5.7 | 7.6 |
| dnw2, dnw3 | 0.07 | 2.5 | 3.4 |
| stack | 0.13 | 4.8 | 5.8 |

## 4. Island diodes

Each switch is taken as one row of 5 um fingers in a p-well of (5 + 1.5) um by (0.9 um x fingers), with the island 1.5 um larger on each side. The areas and perimeters for crustep_rf are given in the following table.

| Switch | Width | pw2dn area (um2) | pw2dn perimeter (um) | ps2dn area (um2) | ps2dn perimeter (um) |
|---|---|---|---|---|---|
| M1 | 55 x 5 um | 321.75 | 112.0 | 498.75 | 124.0 |
| M2, M3 | 15 x 5 um | 87.75 | 40.0 | 156.75 | 52.0 |

## 5. Drawn cell

The sizes and island figures above are those of the first cut on the schematic. The drawn cell has every switch at 0.6 times that width, the MIMs scaled with them and the step resistors centred again on the extracted cascade, for the reasons given in the note on the reference-state match. The schematic's comments carry the present values, and the island areas and perimeters are the drawn ones that layout/cell_0p75db.tcl prints and spice/crustep_rf.spice carries.

## 6. Phase capacitor

Cph was enlarged to 3.21 by 8.02 um (54 fF), more than the phase advance of code 0001 alone needs, so that it offsets part of the phase advance of the bridged-T bits, and R2 was lengthened to 5.28 um (372.3 ohm at 27 C) to take out the loss that Cph adds (note on centring, section 5). Cph keeps its width, as in cell_1p5db, and grows downwards. The cell measures 23.80 by 120.45 um.

The arms are now drawn in metal 4 (res_generic_m4, 1 by 52.24 um, 2.49 ohm at 27 C) as in cell_1p5db, and Cph was enlarged to 3.21 by 10.03 um (68 fF) (notes on wiring resistance, section 6, and on centring, section 6). The cell measures 23.80 by 154.46 um.
