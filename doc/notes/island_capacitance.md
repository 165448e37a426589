<!--
---------------------------------------------------------------------------
island_capacitance.md
Island junctions in the extracted netlists
---------------------------------------------------------------------------
-->

# Island junctions in the extracted netlists

## 1. Design

Every switch sits in its own p-well over its own deep n-well island. Both junctions of an island, p-well to deep n-well and deep n-well to substrate, are modelled by the kit's pw2dn and ps2dn diodes in crustep_rf, with the drawn areas and perimeters, because the kit's MOSFET models carry neither. The diodes are the model of record for these junctions. Their capacitance follows the reverse bias (p-well at 0 V, island at vdd) and the process corner, and at zero bias it is 0.38 fF/um2 for pw2dn and 0.077 fF/um2 plus 0.82 fF/um of perimeter for ps2dn.

Magic's sky130A technology extracts the same two junctions as linear capacitance, 120 aF/um2 with no perimeter term. An extracted netlist that kept those capacitors beside the diodes would count each junction twice. scripts/merge_fingers.tcl therefore drops every capacitor between pwN and dnwN and between dnwN and vss when it merges the fingers, and lists the dropped lines as comments at the head of the merged netlist. Every other capacitor is copied unchanged, including those between one island and another island's p-well, between two islands, and between an island and vdd or a signal net. Where a subcircuit has both pwN and dnwN among its ports, the merge stops with an error unless both capacitors of that island are found, so a netlist whose islands are named otherwise can't keep the double count unseen. tests/fingers.test checks the drop with near misses, continuation lines, lower-case names, a missing capacitor and an unreadable value.

## 2. Netlists

`make merged` writes one merged netlist for each drawn cell and one for rf_core extracted whole. The flat extraction of rf_core keeps the schematic's port names, so its islands are the ports pw1 to pw13 and dnw1 to dnw13. The capacitance of each netlist is given in the following table, from build/merged on commit 06cb2fd.

| Netlist | Read by | Dropped | pw-dnw (fF) | dnw-vss (fF) | Kept (fF) | Kept share |
|---|---|---|---|---|---|---|
| cell_6db | signoff/crustep.toml | 8 | 86.0 | 126.6 | 463.6 | 69% |
| cell_3db | signoff/crustep.toml | 6 | 60.4 | 88.9 | 314.9 | 68% |
| cell_1p5db | signoff/crustep.toml | 6 | 41.4 | 66.5 | 214.0 | 66% |
| cell_0p75db | signoff/crustep.toml | 6 | 31.0 | 53.5 | 168.2 | 67% |
| rf_core | signoff/rf_core.toml, model bench | 26 | 218.8 | 335.6 | 1187.5 | 68% |

signoff accepts a project's own extraction only if it holds at least half of Magic's capacitance, and every netlist keeps about two thirds. `signoff run signoff/rf_core.toml` on commit 06cb2fd reported 1188 fF of wiring in rf_core's netlist.

## 3. Results

The sparam bench simulates the whole attenuator between pads and lines, with the four cells from their merged extractions and the driver from its schematic. Its figures before and after the drop are given in the following table. The figures before are from `signoff sim signoff/crustep.toml sparam --corner C --samples 0` on commit f456173, where the merged netlists kept every capacitor, and those after are from the same command on commit 06cb2fd. Both are on the extracted cells.

| Corner | RMS attenuation error (dB) | RMS phase variation (deg) | Insertion loss, 0000, 3.5 GHz (dB) | Worst S11 (dB) | Worst S22 (dB) |
|---|---|---|---|---|---|
| tt, before | 0.089 | 4.14 | 2.24 | -11.23 | -11.45 |
| tt, after | 0.126 | 3.91 | 2.13 | -12.12 | -12.32 |
| ss_cold, before | 0.120 | 3.58 | 2.29 | -10.81 | -11.00 |
| ss_cold, after | 0.117 | 3.45 | 2.17 | -11.61 | -11.79 |
| ss_hot, before | 0.202 | 3.75 | 2.75 | -10.75 | -11.08 |
| ss_hot, after | 0.156 | 3.67 | 2.63 | -11.46 | -11.77 |
| ff_hot, before | 0.197 | 4.80 | 2.34 | -11.83 | -12.00 |
| ff_hot, after | 0.149 | 4.45 | 2.24 | -12.78 | -12.94 |

The core_sparam bench simulates rf_core alone between 50 ohm ports with its island diodes. Its figures are given in the following table. Before, signoff simulated Magic's flat netlist of rf_core with every capacitor and one device a finger (`signoff sim signoff/rf_core.toml core_sparam --corner C` on commit f456173). After, it simulates build/merged/rf_core.spice (the same command on commit 06cb2fd). Both are extracted.

| Corner | RMS attenuation error (dB) | RMS phase variation (deg) | Insertion loss, 0000, 3.5 GHz (dB) | Worst S11 (dB) | Worst S22 (dB) |
|---|---|---|---|---|---|
| tt, before | 0.115 | 4.26 | 2.03 | -11.70 | -11.92 |
| tt, after | 0.144 | 3.98 | 1.94 | -12.74 | -12.95 |
| ss_cold, before | 0.109 | 3.76 | 2.08 | -11.23 | -11.42 |
| ss_cold, after | 0.127 | 3.56 | 1.98 | -12.17 | -12.35 |
| ss_hot, before | 0.176 | 3.96 | 2.53 | -11.11 | -11.45 |
| ss_hot, after | 0.142 | 3.78 | 2.43 | -11.97 | -12.27 |
| ff_hot, before | 0.159 | 4.85 | 2.13 | -12.34 | -12.52 |
| ff_hot, after | 0.126 | 4.43 | 2.05 | -13.46 | -13.61 |

The match gains 0.7 to 1.1 dB and the insertion loss falls by about 0.1 dB at every corner. The RMS attenuation error is no monotonic function of the capacitance: it falls at ss_hot and ff_hot and rises at tt (0.089 to 0.126 dB), because the steps were centred on the netlists that counted the junctions twice. Every figure stays within its limit. The worst match is now an S11 of -11.46 dB at ss_hot.

The cold crossings lose margin. The RMS attenuation error of the sparam bench at the crossing corners is given in the following table, before from `make crossings` on commit 980feaa and after from `signoff sim benches/crossings.toml sparam --samples 0` on commit 06cb2fd, both on the extracted cells.

| Crossing | Before (dB) | After (dB) |
|---|---|---|
| ff_hot_1v62 | 0.338 | 0.285 |
| ff_cold_1v98 | 0.348 | 0.383 |
| ss_hot_rclow | 0.439 | 0.379 |
| ff_cold_rchigh | 0.445 | 0.478 |

ff_cold_rchigh is left 0.022 dB inside the 0.5 dB limit, before the hand estimate of the switched-T arms' wiring, which added 0.021 dB on the netlists that counted the junctions twice. Code 1111 reads +0.705 dB at 3.1 GHz there, most of it from the 6 dB and 3 dB cells (codes 1000 and 0100 at +0.460 and +0.210 dB), so the steps need centring again on the new netlists.

## 4. Attempts

The first extracted netlists kept the double count as a deliberate pessimism, on the view that extra linear capacitance could only make the match, phase and loss figures worse. Removing the island capacitors from the first extraction had moved the worst S11 of the cascade from -7.97 to -8.57 dB at ss_cold. That view does not hold for the attenuation error, which rose at tt once the capacitors were dropped, so the signed-off figures were not bounds. The drop now gives each junction one model, the kit's diode, in every netlist that signoff simulates.
