<!--
---------------------------------------------------------------------------
operating_point.md
False operating point through res_xhigh_po
---------------------------------------------------------------------------
-->

# False operating point

## 1. Failure

The first sign-off S-parameter run at tt gave step errors of +1.79, +2.16 and -0.49 dB for codes 0101, 1011 and 1101, and under 0.1 dB for the other codes. The same deck run by hand gave the right answer. The sign-off tool runs ngspice with `ngbehavior=hsa`, and in that mode the operating point of those states settled with rfout at -6.7 V and the internal nodes of the output bias resistor at -27 V and +21 V. The voltage coefficient of the res_xhigh_po model turns its resistance negative at some tens of volts across it, so a second, false solution exists. The small-signal analysis was then taken about that false point.

## 2. Fix

Every bench includes benches/nodeset.spice, which starts the seven cascade nodes at 0 V, and checks after each operating point that their voltages sum to under 1 mV. A false point prints an ngspice error line, so the run is void instead of giving wrong figures. With the nodeset the sign-off run at tt gave an RMS attenuation error of 0.085 dB, and no code was off by more than 0.08 dB.

## 3. Drawn cells

With the drawn cells, the S-parameter deck cut to states 0, 1, 2, 4, 8 and 15 settled on a false point at ff_hot in states 8 and 15: the 6 dB shunt arm (node a) at -2.15 V, the p-wells of its stack at -1.7 V and the whole line at -0.65 V, although the nodeset held the seven cascade nodes. The full sixteen-state run had missed it only because each state starts from the last one. benches/nodeset.spice now also starts the T node, the shunt-arm nodes and the series-stack middle of every cell at 0 V. They keep their names in the extracted cells, because the extraction carries the schematic's net names. With them, every state settled at 0 V at all four corners.
