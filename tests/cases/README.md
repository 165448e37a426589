# Test cases

## 1. Contents

The files in this folder are small inputs of the tcltest suite. Every one was written for this project, either by hand or by one of the decks here. A deck is run from this folder with `ngspice -b DECK`.

The generated files and their decks are listed below.

| File | Generator | Known answer |
|---|---|---|
| pad_6db.s2p | pad_6db.spice (wrs2p) | S21 = 0.5, S11 = S22 = 0 from 2.7 to 3.5 GHz |
| sine_3g1.txt | sine_3g1.spice (wrdata) | v(in) 0.5 V peak at 3.1 GHz on 0.1 V, v(out) half of it |
| model_bridged_t_0.s2p, model_bridged_t_1.s2p | model_bridged_t.spice (wrs2p) | Bridged T of known elements in states 0 and 1 |
| model_switched_t_0.s2p, model_switched_t_1.s2p | model_switched_t.spice (wrs2p) | Switched T of known elements in states 0 and 1 |

Some files are output of the project's own tools, kept as they were printed. They are listed below.

| File | Written by | Content |
|---|---|---|
| logic_bench.txt, logic_reset.txt | rtl/tb_logic.tcl (Icarus) | The converter bench and the reset test, both passing |
| logic_lsb_first.txt | rtl/tb_logic.tcl (Icarus) | The converter bench with the converter shifting LSB first, failing |
| sta_slow.txt, sta_fast.txt | flow/sta.tcl | Figures of the final timing at one corner |
| route_clean.json, route_clean.rpt | the OpenROAD flow of flow/run.tcl | The detailed router's metrics and its empty DRC report |
| route_one.rpt | the OpenROAD flow of flow/run.tcl | The detailed router's DRC report after its first iteration |
| landings_6db.txt | layout/cell_6db.tcl (Magic log excerpt) | The landing and port lines of the bridged-T cell, every count above its minimum |

The remaining `.s2p`, `wrdata_*.txt`, `logic_*`, `route_*`, `sta_*` and `model_parameters_garbled.spice` files, the extracted-netlist excerpts `fingers*.spice` of the finger merge, the idle bench's run logs `idle_*.txt`, the landing lines `landings_garbled.txt` and `landings_single_cut.txt` (edited from the Magic log), and the resistor networks and layout excerpt `partial_rc_*.txt` of the partial resistance extraction are written by hand. Each holds either known values (a Touchstone file in one format, or a report with known figures) or a single fault that the readers must reject. A wrdata table has no comment syntax, so the hand-written tables carry no banner.
