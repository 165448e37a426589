<!--
---------------------------------------------------------------------------
island_capacitance.md
Island junctions in the extracted netlists
---------------------------------------------------------------------------
-->

# Island junctions in the extracted netlists

## 1. Finding

The plan held that Magic extracts neither the p-well to deep n-well junction nor the deep n-well to substrate junction, so crustep_rf adds both as the kit's pw2dn and ps2dn diodes above rf_core. Magic's sky130A technology does extract both, as linear capacitance: 120 aF/um2 of deep n-well to substrate and 120 aF/um2 of p-well over deep n-well, with no perimeter term. In the first cell_6db, the 420 um series switch had 38.4 fF from pw1 to dnw1 and 51.5 fF from dnw1 to vss in signoff's extracted netlist, and the drawn cells carry the same terms at their new sizes (25.2 and 36.4 fF for a 255 um switch).

## 2. Effect and choice

The extracted cells therefore count each island junction twice: once as Magic's linear capacitor and once as the kit's diode, whose zero-bias capacitance is higher (0.38 fF/um2 for pw2dn and 0.077 fF/um2 plus 0.82 fF/um of perimeter for ps2dn) and falls with reverse bias. Removing the island capacitors from the first extraction moved the worst S11 of the cascade from -7.97 to -8.57 dB at ss_cold.

The double count is kept. The diodes are the model of record for the junctions, and the extra linear capacitance makes the match, phase and insertion-loss figures pessimistic, never optimistic. The merged netlists that signoff simulates keep every capacitor of Magic's extraction. Removing the duplicate would be a change of the extraction and needs its own review.
