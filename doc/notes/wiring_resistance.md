<!--
---------------------------------------------------------------------------
wiring_resistance.md
Metal resistance in the bypass and shunt branches
---------------------------------------------------------------------------
-->

# Wiring resistance in the branches

## 1. Failure

The leaf schematics carried wire capacitance only, and Magic's extraction gives capacitance only, so the metal inside each bypass and shunt branch was never simulated. Metal common to both states cancels in every step, but metal in series with a switch does not. A run at tt with 1 ohm added in series with every series switch and with every shunt stack (scratch copies of the netlists, the sign-off sparam deck) moved the step errors at 3.1 GHz as follows.

| Code | Without wiring (dB) | With 1 ohm in every branch (dB) |
|---|---|---|
| 1000 | +0.037 | -0.083 |
| 1111 | +0.091 | -0.196 |
| RMS attenuation error over the band | 0.080 | 0.156 |

Code 1111 moved by 0.29 dB, which at ff_hot (then -0.14 dB) would have broken the function row of 0.375 dB.

## 2. Fix

Every cell now has two metal-4 resistors (res_generic_m4, 10 um wide): RWB in series with the series switch (0.4 ohm, for the line taps, the drain and source buses and the via stacks) and RWS between the shunt stack and ground (0.3 ohm). They carry the kit's temperature coefficient of metal, so the hot corners see 20% more. The cascade was centred again with them in place. The values are estimates until the core is drawn. The layout must draw these branches as kit metal resistors with their own markers, so that the extracted netlist and LVS keep them, and the estimates are then replaced by the drawn values.
