<!--
---------------------------------------------------------------------------
README.md
crustep 4-bit digital step attenuator
---------------------------------------------------------------------------
-->

# crustep

crustep is a 4-bit digital step attenuator for the receive channel of an S-band beamformer core chip. It gives 0 to 11.25 dB in 0.75 dB steps from 2.7 to 3.5 GHz, on SKY130 at 1.62 to 1.98 V and -40 to 85 C, and draws no DC current in its RF path. Every switch is a floating-body nfet_01v8 in its own p-well over its own deep n-well island, with gate, body and island fed through res_xhigh_po resistors, so the junctions follow the RF swing and compression moves up. The control word arrives on a serial bus that a 5-bit phase shifter will share later.

## 1. Block diagram

The cascade is four cells, each matched to 50 ohm in both of its states.

```
        pad+line     6 dB           3 dB           1.5 dB         0.75 dB     pad+line
RFIN ──[ P ]──[ bridged-T ]──[ bridged-T ]──[ switched T ]──[ switched T ]──[ P ]── RFOUT
              Rs∥Cph stack    Rs∥Cph stack    R2∥Cph stack    R2∥Cph stack

SCLK SDI LE RST_N ─► crustep_spi (SV) ─► q[3:0], q_n[3:0] ─► driver (8 inverter pairs) ─► sh[3:0], se[3:0]
                                          └─► SDO (falling-edge launch, chains to the phase shifter)
```

## 2. Results

The RF core is drawn in Magic, and every transistor row is signed off on the extracted cells. The datasheet (doc/datasheet.rst) gives the full results, the code table and the plots. The figures below come from `signoff run signoff/crustep.toml` on commit 980feaa (2026-12-21, 507 s on 8 cores), which ended SIGNOFF PASS with every planted fault caught. In that run each of the four cells is simulated from its own extraction with the fingers of every switch merged (see section 6), the line of rf_core carries the loads from rf_core's extraction, and the island diodes carry the drawn areas. The driver and the converter are not drawn, so the driver runs from its schematic and the converter as RTL, and signoff labels the transistor rows as schematic for that reason. The schematic column is the worst corner of the earlier run on commit 4676c15, before the core was drawn and resized. P1dB reached the end of the sweep in every case, so +18 dBm is a lower bound.

| Row | Limit | Schematic, worst corner | Extracted tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| RMS attenuation error (dB) | 0.5 | 0.125 | 0.089 | 0.120 | 0.202 | 0.197 |
| RMS attenuation error, 20 mismatch samples at tt (dB) | 0.5 | 0.176 | 0.072 to 0.120 | | | |
| RMS phase variation (deg) | 7 | 2.06 | 4.14 | 3.58 | 3.75 | 4.80 |
| Insertion loss, 0000, 3.5 GHz (dB) | 7 | 2.32 | 2.24 | 2.29 | 2.75 | 2.34 |
| Worst S11 (dB) | -10 | -10.9 | -11.23 | -10.81 | -10.75 | -11.83 |
| Worst S22 (dB) | -10 | -11.2 | -11.45 | -11.00 | -11.08 | -12.00 |
| Input P1dB, 0000 (dBm) | +10 | >18 | >18 | >18 | >18 | >18 |
| Input P1dB, 1111 (dBm) | +10 | >18 | >18 | >18 | >18 | >18 |
| Settling error 100 ns after LE (dB) | 0.2 | 0.0002 | 0.0002 | 0.0000 | 0.0004 | 0.0001 |
| Static current, driver and core (uA) | 1 | 0.0069 | 0.0069 | | | |
| Worst code error over the serial bus (dB) | 0.375 | 0.162 | 0.069 | 0.205 | 0.199 | 0.216 |
| Model against the extracted core, 3.1 GHz (dB) | 0.2 | | 0.0016 | 0.0016 | 0.0029 | 0.0027 |
| Model RMS attenuation error, -40 to 85 C (dB) | 0.5 | | 0.210 | 0.197 | 0.197 | 0.347 |

The model rows come from the Verilog-A model (model/crustep.va), fitted at each corner to each extracted cell alone and compared with the extracted core's cascade (model/README.md). The converter's rows have no corner: its self-checking bench made 19,825 checks with no failure, the Icarus reset test left no unknown output, and the OpenROAD flow on sky130_fd_sc_hd routed it with no violation, with a worst setup slack of 0.771 ns and hold slack of 0.115 ns over the slow and fast libraries with a 5% derate (doc/notes/logic.md, doc/notes/flow.md).

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 85 C, high) and ff_hot (1.98 V, 85 C, low). The thinnest margin is the match (S11 -10.75 dB at ss_hot). `make stress` on commit 980feaa, on the extracted cells, gives a worst off-switch Vgs of 0.271 V and Vbs of 0.327 V at +10 dBm, and the top device of a stack takes 47.9 to 54.1% of the swing at tt and ff_hot. The extracted cells count the island junctions twice, as Magic's well capacitance and as the kit's diodes, so the match, phase and loss figures are pessimistic by about half a decibel (doc/notes/island_capacitance.md).

The drawn core alone, between 50 ohm ports with its island diodes and extracted as a whole, has its own row in signoff/rf_core.toml. `signoff run signoff/rf_core.toml` on commit 980feaa ended SIGNOFF PASS in 44 s: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match of 92 devices and 41 ports, a core RMS attenuation error of 0.109 to 0.176 dB over the four corners (worst at ss_hot), and the planted missing deep n-well caught by LVS.

Every step resistor is drawn as a PDK device whose model carries its contact heads: groups of res_high_po_5p73 segments, and metal-1 straps for the switched-T arms (doc/notes/poly_heads.md). At the four crossing corners of benches/crossings.toml, outside the locked corners, every row holds on the extracted cells, with an RMS attenuation error of 0.445 dB at worst (ff, -40 C, 1.98 V, resistors high, `make crossings` on commit 980feaa, doc/notes/crossings.md). signoff/pending lists the branch metal that no netlist carries, with its estimate, and facts about the tools.

## 3. Layout

rf_core is 153.6 by 139.7 um over all layers (21,456 um2). The cells sit in signal order on one straight RF line, and every switch has its own p-well in its own deep n-well island with its n-well ring and its gate, body and island resistors beside it.

![rf_core](doc/rf_core.png)

doc/rf_core.png is made by scripts/layout_png.py from build/layout/rf_core.gds.

| Cell | Size (um) | Switches (um) |
|---|---|---|
| cell_6db | 48.5 x 76.9 | series 2 x 255, shunt 2 x 165 |
| cell_3db | 43.4 x 71.3 | series 240, shunt 210 and 135 |
| cell_1p5db | 25.7 x 102.2 | series 210, shunt 85 and 75 |
| cell_0p75db | 23.8 x 109.9 | series 165, shunt 45 and 45 |

## 4. Use

The following commands build and check the design from the repository root.

| Command | Action |
|---|---|
| `make` | Netlists the xschem leaves, builds the converter's co-simulation library, draws the layouts, merges the extracted cells and prints the typical S-parameter results |
| `make layout` | Runs the Magic scripts of the four cells and rf_core into build/layout |
| `make merged` | Extracts each drawn cell with `signoff extract` and merges the fingers of its switches into build/merged |
| `make test` | Runs the tcltest suite and `signoff run` on every configuration in signoff/ |
| `make stress` | Prints the peak Vgs, Vbs and stack split of every off switch at +10 dBm, at tt and ff_hot, on the extracted cells |
| `make crossings` | Runs the sparam, idle and settling benches at the crossing corners of benches/crossings.toml, outside CI |
| `make model` | Compiles model/crustep.va with OpenVAF into build/model (the model bench compiles its own copy) |
| `make sweep` | Fits the model at every corner and sweeps it over 2 to 4.5 GHz and -40 to 85 C, outside CI (doc/notes/sweep.md) |
| `make compression` | Carries the compression transient past +18 dBm up to the switches' 1.8 V rating at tt and ff_hot, outside CI (doc/notes/compression.md) |
| `make plots` | Makes the datasheet's plots from fresh runs, after make compression and make sweep |
| `make logic` | Runs the converter's self-checking bench and reset test into build/logic |
| `make flow` | Takes the converter through the OpenROAD flow into build/flow |

The project needs the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. It judges every locked row, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The other tools are xschem, Magic, ngspice with Verilator (for d_cosim), OpenVAF, Icarus Verilog, OpenROAD-flow-scripts under FLOW_HOME with Yosys and OpenROAD, tclsh with tcllib, KLayout (for the layout picture), python3 with scikit-rf 2.2.0 (for the cross-check of the sparam bench) and the SKY130 PDK under PDK_ROOT. The plots also need matplotlib 3.11.2, which CI does not install. .ci/run installs the Debian packages and scikit-rf, and checks that the other tools are present.

## 5. Control

The converter shifts SDI in on the rising edge of SCLK, most significant bit first, and a rising edge on LE copies the word to the outputs. RST_N low selects state 0000. SDO is launched on the falling edge of SCLK, so a chained converter sampling on the rising edge has half a period of hold. SCLK runs up to 50 MHz. A bit at 1 asserts attenuation, as the following code table gives.

| Bit | Cell | Step | Shunt line | Series line |
|---|---|---|---|---|
| q[3] | cell_6db | 6 dB | sh[3] | se[3] |
| q[2] | cell_3db | 3 dB | sh[2] | se[2] |
| q[1] | cell_1p5db | 1.5 dB | sh[1] | se[1] |
| q[0] | cell_0p75db | 0.75 dB | sh[0] | se[0] |

## 6. Benches

Each bench is a plain ngspice deck in benches/, and a Tcl script in scripts/ reduces its output where a figure needs more than `meas`. The model, logic and flow benches are commands (model/model_bench.tcl, rtl/tb_logic.tcl, flow/run.tcl), and scripts/sparam_crosscheck.py recomputes the sparam bench's RMS errors from the same Touchstone files with scikit-rf and fails the run when they differ from the Tcl figures by more than 0.001. signoff/crustep.toml points signoff at the project's own extraction of each drawn cell, made by `make merged`: `signoff extract` runs the LVS match and writes Magic's netlist, and scripts/merge_fingers.tcl writes the fingers of each switch back as one device with nf set, keeping every capacitor. Magic's netlist has one device a finger, and the settling bench alone took 1018 s at tt on it with three cells drawn (doc/notes/extraction_time.md).

The run times below are from `signoff sim signoff/crustep.toml BENCH --corner tt` on commit 980feaa, one bench after another on the extracted cells. The schematic times are from the same command on commit fe34d44, before the core was drawn.

| Bench | Content | Extracted | Schematic |
|---|---|---|---|
| sparam | 16 states, 41 points, Touchstone files, and 20 mismatch samples | 41 s | 9 s |
| compression | Stepped 3.1 GHz carrier, 8 powers to +18 dBm, 50 ns each, states 0000 and 1111 | 304 s | 107 s |
| function | Eight codes loaded through the co-simulated converter, 970 ns | 300 s | 148 s |
| settling | 0000 to 1111 and back through the converter, 602 ns | 163 s | 91 s |
| idle | Supply current from a transient, 0000 and 1111 | 14 s | 2 s |
| core_sparam | rf_core alone between 50 ohm ports, 16 states (`signoff sim signoff/rf_core.toml core_sparam --corner tt`, flat extraction of the whole core) | 25 s | |
| model | Each cell alone in both states at two temperatures, the fit, the model against the core, and the model's sweep | 23 s | |
| logic | Converter bench and reset test in Icarus, no corner (commit ffe61a4) | 1 s | |
| flow | Converter through the OpenROAD flow and the final timing at two corners, no corner, two cores (commit ffe61a4) | 107 s | |

The whole sign-off run of signoff/crustep.toml took 507 s on 8 cores on commit 980feaa, faults included, and that of signoff/rf_core.toml (DRC, LVS, extraction, its row and its fault) 44 s on the same commit. The clean-clone run of .ci/run on commit 1dde04c, with an empty HOME, took 669 s in all on 8 cores (660 s for the build and `make test`, both sign-off runs included, each ending SIGNOFF PASS), against the 30-minute aim, and left the checkout clean.

## 7. Repository

The repository is laid out as follows.

| Folder | Content |
|---|---|
| xschem/ | Leaf cells and the xschemrc that points at the PDK |
| layout/ | Magic scripts of the cells and rf_core, and the extraction set-up of make merged |
| spice/ | rf_core, crustep_rf, crustep, pads and the converter's co-simulation wrapper |
| rtl/ | Converter, its d_cosim wrapper, the make fragment that builds the library, the converter's testbench and reset test |
| model/ | Verilog-A model, its fit and bench, and its sweep |
| flow/ | OpenROAD flow of the converter, its constraints and final timing |
| benches/ | ngspice decks and their shared parts |
| scripts/ | Tcl measurement procedures, figure scripts, the finger merge, the scikit-rf cross-check and the plot scripts |
| tests/ | tcltest files, their inputs in tests/cases and planted faults in tests/faults |
| signoff/ | Sign-off configurations (crustep, rf_core), the locked limits and the pending list |
| doc/ | Datasheet and its plots, design review table and design notes |
