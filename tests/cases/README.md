# Test cases

## 1. Contents

The files in this folder are small inputs of the tcltest suite. Every one was written for this project, either by hand or by one of the decks here. A deck is run from this folder with `ngspice -b DECK`.

The generated files and their decks are listed below.

| File | Generator | Known answer |
|---|---|---|
| pad_6db.s2p | pad_6db.spice (wrs2p) | S21 = 0.5, S11 = S22 = 0 from 2.7 to 3.5 GHz |
| sine_3g1.txt | sine_3g1.spice (wrdata) | v(in) 0.5 V peak at 3.1 GHz on 0.1 V, v(out) half of it |

The remaining `.s2p` and `wrdata_*.txt` files, and the extracted-netlist excerpts `fingers.spice` and `fingers_garbled.spice` of the finger merge, are written by hand. Each holds either known values in one Touchstone format or a single fault that the readers must reject. A wrdata table has no comment syntax, so the hand-written tables carry no banner.
