<!--
---------------------------------------------------------------------------
junction_diodes.md
Series resistance of the kit's island diodes
---------------------------------------------------------------------------
-->

# Island diode series resistance

## 1. Failure

The kit's pw2dn and ps2dn diode models carry rs = 9e-10, which ngspice divides by the instance area, so every island diode in crustep_rf had about 2e-12 ohm in series. The circuit matrix was then badly conditioned. Two effects were seen.

| Run | Without the fix | With the fix |
|---|---|---|
| 3 ns of the compression carrier at +18 dBm, stand-in cells, tt | 6100 time points, 160,936 iterations, 105 s | 313 time points, 1,085 iterations, 0.86 s |
| 1 uA into the body of a 6 dB shunt switch, through its 21.9 kohm body resistor | 74.8 mV (136 mV with KLU) | 21.9 mV |

The full compression bench at 50 ns a step did not finish the +18 dBm step in 10 minutes without the fix, and takes about 1.5 minutes for both states with it.

## 2. Fix

Every bench sets rs = 0 on the 26 island diodes after each reset, with `altermod xdut.xrf.xislands.xdpwN:diodeint rs = 0` and the matching ps2dn line. The junction capacitance and the diode current are unchanged. The model name is the instance path, a colon and the model name, as ngspice prints it in the diodes' IKR warnings.
