<!--
---------------------------------------------------------------------------
extraction_time.md
Run time of the benches on extracted cells
---------------------------------------------------------------------------
-->

# Run time on extracted cells

## 1. Failure

Magic extracts one MOSFET a finger, and signoff simulates its netlist as it is. The thirteen switches of the first drawn cells became 741 devices (cell_6db 272, cell_3db 194, cell_1p5db 122, cell_0p75db 85, each finger 5 um wide). The settling bench at tt, with cell_6db, cell_1p5db and cell_0p75db drawn and cell_3db still from its schematic, took 1018 s (`signoff sim` with a scratch configuration that listed the three layouts), against 91 s on the schematic. The function and compression benches are longer still, so a whole sign-off run with the four corners and the faults would have passed the 30 minutes that CI allows by several times.

## 2. Fix

The configuration signoff/crustep.toml gives signoff the project's own extraction of each drawn cell (`extracted`), and signoff/rf_core.toml does the same for rf_core extracted whole. `make merged` runs `signoff extract` on the cell, which writes Magic's netlist after the LVS match, and scripts/merge_fingers.tcl then writes every group of parallel fingers (same gate, body, model, length and pair of diffusion nets) back as one device with the summed width, areas and perimeters and nf set to the count. The merge drops the capacitors of both island junctions, which the kit's diodes in crustep_rf model (doc/notes/island_capacitance.md), and keeps every other capacitor of Magic's netlist. tests/fingers.test covers the merge.

The merged and unmerged netlists of the first cell_6db gave the same S-parameters within 0.02 dB of insertion loss in the reference state at 3.1 GHz and ss_cold (0.644 against 0.623 dB, the cell alone between 50 ohm ports). The merged device takes its stress and junction terms from nf, as the schematic does.
