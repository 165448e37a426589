<!--
---------------------------------------------------------------------------
centring.md
Centring code 1111 between the Ron extremes
---------------------------------------------------------------------------
-->

# Centring of the cascade

## 1. Failure

Each cell was centred on its own, but the first whole sign-off run showed code 1111 at +0.004 dB at ss_cold, -0.070 dB at tt, -0.245 dB at ss_hot and -0.299 dB at ff_hot (step error at 3.1 GHz, function bench). The summed Ron of the four series switches and the shunt stacks moves together, so the cascade sat at the cold edge of its range and used 0.30 of the 0.375 dB that the function row allows.

## 2. Fix

The bridge resistors of the 6 dB and 3 dB cells were raised, with their shunt resistors lowered to keep the match, and the shunt arms of the 1.5 dB and 0.75 dB cells were lowered. Each cell was moved by about half of its own spread between ss_cold and ff_hot. After the wiring estimates were added (see the note on wiring resistance) the S-parameter runs gave code 1111 at +0.164, +0.082, -0.139 and -0.143 dB at ss_cold, tt, ss_hot and ff_hot, and the worst RMS attenuation error fell from 0.219 to 0.125 dB.

## 3. Switched-T arms after the step resistors were redrawn

With the step resistors drawn as PDK devices that carry their heads (doc/notes/poly_heads.md, section 5), the switched-T arms became metal-1 straps, whose resistance rises by about 0.32% a degree. The first drawing, at the arm lengths of the netlist trial, left the steps of codes 0001 and 0010 high at every corner but ss_cold, and the worst crossing at ff_cold_rchigh. The arms were then shortened in scratch copies of the merged netlists, and the sparam deck was run through a scratch configuration at tt and at the two crossings that bound the cascade. The chosen pair was drawn and extracted again, and gave the same figures as its trial. The step errors at 3.1 GHz and the RMS attenuation errors are given in the following table, the first three rows from the first drawing.

| Arms, cell_0p75db / cell_1p5db (um) | Corner | 0001 (dB) | 0010 (dB) | 1111 (dB) | RMS attenuation error (dB) |
|---|---|---|---|---|---|
| 22.32 / 38.95 | tt | +0.050 | +0.067 | +0.175 | 0.145 |
| 22.32 / 38.95 | ss_hot_rclow | +0.041 | +0.059 | -0.459 | 0.401 |
| 22.32 / 38.95 | ff_cold_rchigh | +0.043 | +0.025 | +0.732 | 0.486 |
| 20.24 / 36.20 | tt | +0.012 | +0.008 | +0.076 | 0.089 |
| 20.24 / 36.20 | ss_hot_rclow | +0.008 | +0.004 | -0.554 | 0.439 |
| 20.24 / 36.20 | ff_cold_rchigh | +0.004 | -0.032 | +0.638 | 0.445 |
| 18.96 / 34.92 | tt | -0.011 | -0.019 | +0.025 | 0.064 |
| 18.96 / 34.92 | ss_hot_rclow | -0.012 | -0.021 | -0.603 | 0.460 |
| 18.96 / 34.92 | ff_cold_rchigh | -0.020 | -0.058 | +0.589 | 0.426 |

The 6 dB and 3 dB bits, whose spread over the crossings comes from the switches' Ron, set the rest of code 1111's span, so the arms can only balance the two bounding crossings. The arms were drawn at 20.24 and 36.20 um, which balances them on the extracted netlists. The shortest pair balances them with the arm metal of doc/notes/wiring_resistance.md (section 3) counted, and both pairs stay inside the row.
