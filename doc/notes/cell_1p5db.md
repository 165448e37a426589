<!--
---------------------------------------------------------------------------
cell_1p5db.md
Design notes for the 1.5 dB switched T cell
---------------------------------------------------------------------------
-->

# cell_1p5db design notes

## 1. Design

cell_1p5db is a matched switched T. The 5.0 ohm arms R1a and R1b meet at the T node tee, and the series switch M1 (350 um) bypasses both in the reference state. The shunt arm from tee is R2 (235 ohm) with Cph (57 fF) across it, over the stack M2 (140 um) and M3 (120 um) with Ctop (21 fF) across M2. The arms are sized for a 1.74 dB T because the reference state itself loses 0.26 dB at tt, and R2 is reduced by the 12 ohm of on-stack Ron. The step is centred between ss_cold and ss_hot at 3.1 GHz. The cell figures in this note are from that first cut. In the cascade, R2 was later lowered to 222 ohm, and metal-4 wiring estimates RWB (0.4 ohm) and RWS (0.3 ohm) were added in series with the series switch and the shunt stack, so that code 1111 sits midway over the corners (see the notes on centring and on wiring resistance). The arms were later drawn as metal-1 straps and R2 as one res_high_po_5p73 segment, whose models carry their contacts, and the values given here are those of the cut before that (see the note on contact heads).

The figures below come from the netlist of xschem/cell_1p5db.sch between 50 ohm ports, with the diodes of section 5 added. Steps and losses are at 3.1 GHz, the other rows are the worst over 2.7 to 3.5 GHz in both states.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Step (dB) | 1.514 | 1.521 | 1.478 | 1.505 |
| Step error over the band (dB) | 0.021 | 0.029 | 0.029 | 0.011 |
| Reference-state loss (dB) | 0.261 | 0.281 | 0.335 | 0.266 |
| S11 and S22 (dB) | -25.1 | -24.2 | -23.3 | -26.3 |
| Phase difference (deg) | 0.03 | 0.24 | 0.19 | 0.13 |
| Off-stack split, top share | 0.502 | 0.500 | 0.504 | 0.499 |

## 2. Large signal

The large-signal figures come from a transient with a 3.1 GHz carrier of 2 V peak from a 50 ohm source into a 50 ohm load (+10 dBm, 1.0 V at the port), run for 20 ns. Peaks are taken over the last 2 ns. Vgs and Vbs are measured against the lower of drain and source. A 60 ns run at ff_hot gave the same peaks within 6 mV. The peaks of the off devices are listed in the following table.

| Device, state | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| M2 Vgs, reference (V) | 0.271 | 0.268 | 0.260 | 0.272 |
| M2 Vbs, reference (V) | 0.347 | 0.359 | 0.333 | 0.344 |
| M3 Vgs, reference (V) | 0.259 | 0.251 | 0.253 | 0.262 |
| M3 Vbs, reference (V) | 0.291 | 0.290 | 0.282 | 0.289 |
| M1 Vgs, attenuation (V) | 0.144 | 0.162 | 0.177 | 0.132 |
| M1 Vbs, attenuation (V) | 0.216 | 0.291 | 0.370 | 0.198 |

## 3. Failures met and their fixes

### 3.1 Off stack split 60/40

The stack node carries the junction, p-well and island load of both shunt switches to ground, so the top switch took the larger share. With nothing across M2 the split was 59.7/40.3 at tt (M2 Vgs 0.33 V, Vbs 0.41 V). Ctop (cap_mim_m3_1, 3.1 um square) sets it to 50/50 at every corner. A wider M2 (220 um) would also balance the stack, but adds more reference-state capacitance than Ctop.

### 3.2 Bias time constants over 10 ns at ss_cold

With Rb1 at 15 k, Rdnw1 at 37 k and Rmid at 45 k, the body of M1, its island and the stack node settled with 10.0, 11.4 and 10.6 ns at ss_cold. Rb1 at 14 k, Rdnw1 at 29 k and Rmid at 37 k bring them to 9.2, 9.2 and 8.7 ns. Node capacitances were measured at 10 MHz with 1 A injected into each node, as C = Im(Y)/omega, with tau = C/Re(Y). The time constants are given in the following table.

| Node | Capacitance, tt (pF) | tau, tt (ns) | tau, ss_cold (ns) |
|---|---|---|---|
| g1, on | 0.53 | 6.9 | 7.9 |
| g2, g3, on | 0.21, 0.18 | 5.4, 4.7 | 6.2, 5.3 |
| pw1 | 0.56 | 7.5 | 9.2 |
| pw2, pw3 | 0.23, 0.20 | 5.8, 5.0 | 7.3, 6.3 |
| dnw1 | 0.24 | 7.0 | 9.2 |
| dnw2, dnw3 | 0.11, 0.10 | 4.0, 3.6 | 5.4, 4.8 |
| stack | 0.21 | 7.3 | 8.7 |

## 4. Simulator settings

The kit's pw2dn and ps2dn models carry rs = 9e-10, which ngspice divides by the instance area as a plain factor, so each diode has about 2e-12 ohm in series and the circuit matrix is badly conditioned. With these diodes in the deck the following was seen while the cell was designed. In one cut the default solver (SPARSE) put the body of the on switch M1 at 0.52 V in the operating point, which KLU did not. The AC admittance of a body node was wrong by about 2e-5 S. Transients stopped with a timestep too small when vss was driven from a 0 V source. With the trapezoidal method at 2 ps steps, the body of M1 rose by 0.35 V in 20 ns at +10 dBm, which the gear method and 0.5 ps steps did not show.

Every figure above was therefore run with `.option klu`, and the transients with `method=gear` and vss tied to node 0. The operating point was checked in every S-parameter run (every RF node and body within 1 uV of 0 V). The node capacitances of section 3.2 were taken with a copy of the two diode models without rs, because the body-node admittance cannot be trusted otherwise.

## 5. Island diodes

Each switch is taken as one row of 5 um fingers in a p-well of (5 + 1.5) um by (0.9 um x fingers), with the island 1.5 um larger on each side. The areas and perimeters for crustep_rf are given in the following table.

| Switch | Width | pw2dn area (um2) | pw2dn perimeter (um) | ps2dn area (um2) | ps2dn perimeter (um) |
|---|---|---|---|---|---|
| M1 | 70 x 5 um | 409.5 | 139.0 | 627.0 | 151.0 |
| M2 | 28 x 5 um | 163.8 | 63.4 | 267.9 | 75.4 |
| M3 | 24 x 5 um | 140.4 | 56.2 | 233.7 | 68.2 |

## 6. Drawn cell

The sizes and island figures above are those of the first cut on the schematic. The drawn cell has every switch at 0.6 times that width, the MIMs scaled with them and the step resistors centred again on the extracted cascade, for the reasons given in the note on the reference-state match. The schematic's comments carry the present values, and the island areas and perimeters are the drawn ones that layout/cell_1p5db.tcl prints and spice/crustep_rf.spice carries.

## 7. Phase capacitor

Cph was enlarged to 4.01 by 10.02 um (84 fF), more than the phase advance of code 0010 alone needs, so that it offsets part of the phase advance of the bridged-T bits, and R2 was lengthened to 2.40 um (208.9 ohm at 27 C) to take out the loss that Cph adds (note on centring, section 5). Cph keeps its width, because a wider plate reaches the arm lane of M2, and grows downwards. The cell measures 25.72 by 138.41 um.

The arms are now drawn in metal 4 (res_generic_m4, 1 by 96.10 um, 4.59 ohm at 27 C) and abut the line, so no via lies in series with them, and the T node is a metal-4 bar with a via stack down to R2 and Cph (note on wiring resistance, section 6). Cph was enlarged to 4.01 by 12.53 um (104 fF) to offset the phase advance that the bridged-T cells regained with less CPH (note on centring, section 6). The cell measures 25.72 by 200.82 um.
