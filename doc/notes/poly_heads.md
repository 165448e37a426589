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

## 4. Status

Not fixed. It stands in signoff/pending as poly_heads. The fix is a change of the step resistors: either a resistor whose model carries its heads, or metal resistors for the low values, with the heads counted in the design values, and a cell-level extraction with resistance (signoff's parasitics = "rc") to check it.
