<!--
---------------------------------------------------------------------------
compression.md
Compression past +18 dBm up to the devices' rating
---------------------------------------------------------------------------
-->

# Compression up to the devices' rating

## 1. Method

The locked compression rows sweep to +18 dBm, where the gain of both states has moved by 0.15 dB at most at every corner, so their P1dB is a bound. `make compression` carries the same stepped 3.1 GHz carrier on past +18 dBm with benches/compression_extended.sp, in states 0000 and 1111, at tt and ff_hot. The carrier steps through 0, 12, 14 and 16 dBm and then rises in 1 dB steps from +18 dBm, each step held for 50 ns. A state stops at the first step where the peak drain-source voltage of any of the thirteen switches passes 1.8 V. ngspice models no breakdown, so a figure beyond that power means nothing. scripts/compression_extended_figures.tcl reduces each step over its last 16 carrier periods, as the locked bench does.

The figures are defined as follows.

| Figure | Definition |
|---|---|
| Rating power | Input power at which the peak drain-source voltage of any switch, or the peak gate-to-drain or gate-to-source voltage of any off switch, first passes 1.8 V, interpolated in decibels between the two steps around it |
| P1dB | Lowest input power at which the gain has moved 1 dB from its value at 0 dBm in either direction, given only below the rating power and otherwise given as a bound at the rating power |
| Junction onset | Input power at which the mean level of the p-well or island of an off switch has moved by 10 mV from its value at 0 dBm, interpolated between steps as growing exponentially with power |

The mean level of a p-well or island moves only when a DC current flows through its bias resistor. In an off switch that current is rectified by the junctions, so the onset marks where the drain or source junction starts to conduct into the body, or the body into its island. The peak forward bias of each junction is printed beside it.

The gates of the on switches are excluded from the rating power. Each sits at the supply through its gate resistor and follows the channel at RF, so its gate-to-channel voltage is the supply plus a ripple. At ff_hot the supply itself is 1.98 V, above 1.8 V before any carrier is applied, and at tt it is exactly 1.8 V. This voltage is reported in section 3.

## 2. Results on the extracted cells

The figures below come from `make compression` on commit 2691e36, with the metal-4 switched-T arms and the phase capacitors of the note on centring (section 6). Both corners ran on the four extracted cells with the fingers of every switch merged and the drawn driver, and took 433 s together. The probes of the bench sit inside the cells, and they resolve on the extracted cells because the merged extraction keeps the schematic's net names.

| Figure | tt, 0000 | tt, 1111 | ff_hot, 0000 | ff_hot, 1111 |
|---|---|---|---|---|
| Small-signal gain at 0 dBm, source EMF to load (dB) | -8.014 | -19.318 | -8.137 | -19.097 |
| Rating power (dBm) | 21.47 | 25.46 | 21.96 | above 26.0, the end of the sweep |
| Switch that reaches 1.8 V first | cell_6db/M3 | cell_6db/M1 | cell_6db/M3 | none |
| Gain change at the last step below the rating (dB) | -0.310 at 21 dBm | +0.248 at 25 dBm | -0.438 at 21 dBm | +0.340 at 26 dBm |
| P1dB (dBm) | above 21.5, limited by the rating | above 25.5, limited by the rating | above 22.0, limited by the rating | above 26.0, the end of the sweep |
| Junction onset (dBm) | 17.3 | 20.2 | 15.4 | 18.9 |
| Switch whose p-well moves first | cell_6db/M3 | cell_6db/M1 | cell_6db/M3 | cell_6db/M1 |
| Largest forward bias of an off-switch junction at the onset step (V) | 0.65 at 18 dBm (cell_6db/M3) | 0.66 at 21 dBm (cell_6db/M1) | 0.52 at 16 dBm (cell_6db/M3) | 0.50 at 19 dBm (cell_6db/M1) |

No state reaches a 1 dB move before the rating. State 0000 compresses, and the top switch of the 6 dB cell's shunt stack (M3) limits it. State 1111 expands, as the design review foresaw, because the off series stack of the 6 dB cell starts to conduct across the bridge. Its top switch (M1) limits it at tt, and at ff_hot no switch reaches 1.8 V by +26 dBm, where the sweep ends. The junctions of these two switches start to conduct 4.1 to 6.5 dB below the rating power, from +15.4 dBm at ff_hot in state 0000. The p-well to island junctions never conduct, because the islands sit at the supply. The least reverse bias over both runs was 0.18 V (tt, 1111, +26 dBm).

The earlier run on commit 980feaa, before the island-junction capacitors were dropped and the cells were redrawn, gave rating powers of 20.98 and 24.74 dBm at tt and 21.26 and 25.70 dBm at ff_hot, and junction onsets from +14.1 dBm.

## 3. Gate voltage of the on switches

The peak gate-to-channel voltage of the on switches, which section 1 leaves out of the rating power, is given in the following table (extracted cells, the same runs).

| Corner, state | At 0 dBm (V) | At the last step (V) |
|---|---|---|
| tt, 0000 | 1.811 | 1.898 at 22 dBm |
| tt, 1111 | 1.808 | 1.969 at 26 dBm |
| ff_hot, 0000 | 1.993 | 2.093 at 22 dBm |
| ff_hot, 1111 | 1.990 | 2.194 at 26 dBm |

The carrier adds about 0.09 to 0.10 V in state 0000, and 0.16 to 0.2 V in state 1111, to the supply across the gate oxide of the on switches.

## 4. Schematic at tt

The same bench ran once on the schematic, `signoff sim signoff/crustep.toml compression_extended --corner tt --schematic`, on commit 141082f with the bench not yet committed. State 1111 stopped at +25 dBm with a time step too small at the p-well of cell_6db/M1, so that run was void, and the figures below were taken from its files by the figure script. State 0000 ran to its end. State 1111 ends at +24 dBm, where the worst switch was at 1.54 V.

| Figure | Schematic, 0000 | Schematic, 1111 | Extracted, 0000 | Extracted, 1111 |
|---|---|---|---|---|
| Small-signal gain at 0 dBm (dB) | -7.583 | -19.544 | -8.124 | -19.438 |
| Rating power (dBm) | 21.14 | above 24 | 20.98 | 24.74 |
| Gain change at 21 dBm (dB) | -0.393 | +0.044 | -0.310 | +0.065 |
| Junction onset (dBm) | 17.1 | 20.2 | 16.5 | 18.7 |

On the extracted cells the rating power of state 0000 is 0.2 dB lower, and the junction onsets are 0.6 dB (0000) and 1.5 dB (1111) lower. Their stacks split less evenly. The stress bench at +10 dBm and tt gives the top switch of the 6 dB series stack 53.4% of the swing on the extracted cells (`make stress`, commit 980feaa) against 47.5% on the schematic (`make stress` on commit 8f8b69b, when it ran on the schematic). The schematic run predates the redrawn step resistors, so the two columns differ in those resistors as well as in the layout.
