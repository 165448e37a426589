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

The RF core and the gate driver are drawn in Magic, and every transistor row is signed off on extracted netlists. The datasheet (doc/datasheet.rst) gives the full results, the code table and the plots. The figures below come from `signoff run signoff/crustep.toml` on commit 2691e36, which ended SIGNOFF PASS in 378 s on 8 cores with every planted fault caught and both design goals met. In that run each of the four cells is simulated from its own extraction with the fingers of every switch merged and Magic's island-junction capacitors dropped (see section 6), the island diodes of crustep_rf carry the drawn areas, and the driver is simulated from signoff's extraction of its layout. No cell is simulated from its schematic. The converter runs as RTL. P1dB reached the end of the sweep in every case, so +18 dBm is a lower bound.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| RMS attenuation error (dB) | 0.5 | 0.064 | 0.115 | 0.124 | 0.197 |
| RMS attenuation error, 20 mismatch samples at tt (dB) | 0.5 | 0.024 to 0.096 | | | |
| RMS phase variation (deg) | 7 | 1.25 | 1.23 | 1.40 | 2.10 |
| Insertion loss, 0000, 3.5 GHz (dB) | 7 | 2.10 | 2.14 | 2.59 | 2.22 |
| Worst S11 (dB) | -10 | -12.07 | -11.53 | -11.30 | -12.74 |
| Worst S22 (dB) | -10 | -12.27 | -11.73 | -11.70 | -12.89 |
| Input P1dB, 0000 (dBm) | +10 | >18 | >18 | >18 | >18 |
| Input P1dB, 1111 (dBm) | +10 | >18 | >18 | >18 | >18 |
| Settling error 100 ns after LE (dB) | 0.2 | 0.0002 | 0.0001 | 0.0002 | 0.0002 |
| Static current, driver and core (uA) | 1 | 0.0069 | | | |
| Worst code error over the serial bus (dB) | 0.375 | 0.059 | 0.155 | 0.210 | 0.285 |
| Model against rf_core extracted whole, 3.1 GHz (dB) | 0.2 | 0.0014 | 0.0014 | 0.0035 | 0.0025 |
| Model RMS attenuation error, -40 to 85 C (dB) | 0.5 | 0.191 | 0.123 | 0.123 | 0.280 |

Every row is labelled extracted: signoff's table calls the project's merged extractions "configured" netlists, and no row is met on a schematic. The model rows come from the Verilog-A model (model/crustep.va), fitted at each corner to each extracted cell alone and compared with rf_core extracted whole (model/README.md). The converter's rows have no corner: its self-checking bench made 19,825 checks with no failure, the Icarus reset test left no unknown output, and the OpenROAD flow on sky130_fd_sc_hd routed it with no violation, with a worst setup slack of 0.771 ns and hold slack of 0.115 ns over the slow and fast libraries with a 5% derate (doc/notes/logic.md, doc/notes/flow.md).

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 85 C, high) and ff_hot (1.98 V, 85 C, low). Two design aims beyond the specification are held by [[goal]] bounds in signoff/crustep.toml, so CI keeps them: an RMS phase variation of 3 deg or less (2.10 deg at worst) and an RMS attenuation error of 0.2 dB or less (0.197 dB at worst, ff_hot) at every locked corner. Two more are missed after their recorded attempts and stand in signoff/pending: S11 and S22 of -13 dB (the worst is S11 of -11.30 dB at ss_hot, doc/notes/match.md), and 0.4 dB of RMS attenuation error at the crossings (0.465 dB at worst). The thinnest margins are therefore the match (1.30 dB inside the limit) and the crossing ff, -40 C, 1.98 V, resistors high (0.035 dB inside 0.5 dB).

The drawn core alone, between 50 ohm ports with its island diodes and extracted as a whole, has its own row in signoff/rf_core.toml. `signoff run signoff/rf_core.toml` on commit 2691e36 ended SIGNOFF PASS in 17 s: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match of 96 devices and 41 ports, a core RMS attenuation error of 0.079 to 0.169 dB over the four corners on its merged flat extraction, and the planted missing deep n-well caught by LVS. The driver alone has signoff/driver.toml: `signoff run signoff/driver.toml` on commit 562e4da ended SIGNOFF PASS in 7 s, with zero DRC errors, an LVS match of 32 devices and 18 ports, and a worst 10 to 90% line time of 0.067 to 0.096 ns over the four corners into the cells' gate resistors and switches, against the 10 ns that the settling budget gives each time constant. The driver's static current is printed there and judged by no row: 6.8 nA at tt, 0.04 nA at ss_cold, 14 nA at ss_hot and 2.3 uA at ff_hot.

Every step resistor is drawn as a PDK device whose model carries its contact heads: groups of res_high_po_5p73 segments, and metal-4 straps for the switched-T arms, which join the RF line with no via in series (doc/notes/poly_heads.md, doc/notes/wiring_resistance.md). Every landing of a bridged-T step resistor has whole-strap via stacks, held by tests/landings.test. At the four crossing corners of benches/crossings.toml, outside the locked corners, every row holds on the extracted cells, with an RMS attenuation error of 0.465 dB at worst and an RMS phase variation of 2.93 deg at worst (ff, -40 C, 1.98 V, resistors high, and ss, 85 C, 1.62 V, resistors low, `make crossings` on commit 562e4da, doc/notes/crossings.md). `make stress` on commit 562e4da, on the extracted cells with the strap nets probed, gives a worst off-switch Vgs of 0.255 V and Vbs of 0.294 V at +10 dBm, and the top device of a stack takes 45.6 to 52.2% of the swing at tt and ff_hot. signoff/pending lists the missed aims and the metal that no netlist carries, with its estimates.

## 3. Layout

The cells sit in signal order on one straight RF line, and every switch has its own p-well in its own deep n-well island with its n-well ring and its gate, body and island resistors beside it. The driver's eight inverter pairs sit in the order of rf_core's gate-line pins. The drawn blocks are given in the following table, printed from the GDS by `make layout-table` (scripts/layout_table.py) on commit 562e4da, with the size over all layers.

| Cell | Size (um) | Area (um2) | Transistor widths (um) |
|---|---|---|---|
| cell_6db | 52.1 x 83.9 | 4,376 | M1 255, M2 255, M3 165, M4 165 |
| cell_3db | 42.8 x 72.3 | 3,097 | M1 240, M2 210, M3 135 |
| cell_1p5db | 25.7 x 200.8 | 5,165 | M1 210, M2 85, M3 75 |
| cell_0p75db | 23.8 x 154.5 | 3,676 | M1 165, M2 45, M3 45 |
| rf_core | 153.5 x 208.1 | 31,943 |  |
| driver | 53.9 x 15.6 | 841 | MPa 8 x 2, MNa 8 x 1, MPb 8 x 15, MNb 8 x 4 |

![rf_core](doc/rf_core.png)

doc/rf_core.png is made by scripts/layout_png.py from build/layout/rf_core.gds.

## 4. Use

The following commands build and check the design from the repository root.

| Command | Action |
|---|---|
| `make` | Netlists the xschem leaves, builds the converter's co-simulation library, draws the layouts, merges the extracted cells and prints the typical S-parameter results |
| `make layout` | Runs the Magic scripts of the four cells, rf_core and the driver into build/layout |
| `make merged` | Extracts each drawn cell and rf_core whole with `signoff extract`, merges the fingers of its switches and drops Magic's island-junction capacitors, into build/merged |
| `make layout-table` | Prints the size of every drawn block from its GDS, for the table of section 3 |
| `make test` | Runs the tcltest suite and `signoff run` on every configuration in signoff/ |
| `make stress` | Prints the peak Vgs, Vbs and stack split of every off switch at +10 dBm, at tt and ff_hot, on the extracted cells |
| `make partial-rc` | Extracts the metal resistance of the drawn cells with Magic's extresist, the metal-resistor bodies erased, and prints the resistances between their ends, outside CI (doc/notes/wiring_resistance.md) |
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

Each bench is a plain ngspice deck in benches/, and a Tcl script in scripts/ reduces its output where a figure needs more than `meas`. The model, logic and flow benches are commands (model/model_bench.tcl, rtl/tb_logic.tcl, flow/run.tcl), and scripts/sparam_crosscheck.py recomputes the sparam bench's RMS errors from the same Touchstone files with scikit-rf and fails the run when they differ from the Tcl figures by more than 0.001. signoff/crustep.toml points signoff at the project's own extraction of each drawn cell, made by `make merged`: `signoff extract` runs the LVS match and writes Magic's netlist, and scripts/merge_fingers.tcl writes the fingers of each switch back as one device with nf set, drops Magic's linear capacitors of both island junctions, which the kit's diodes in crustep_rf model, and keeps every other capacitor (doc/notes/island_capacitance.md). rf_core's flat extraction is merged the same way for signoff/rf_core.toml and the model bench. The driver is simulated from signoff's own extraction of its layout. Magic's netlist has one device a finger, and the settling bench alone took 1018 s at tt on it with three cells drawn (doc/notes/extraction_time.md).

The run times below are from `signoff sim CONFIG BENCH --corner tt` on commit e1a4151, one bench after another on the extracted cells and driver, with the machine otherwise idle. The schematic times are from the same command on commit fe34d44, before the core was drawn.

| Bench | Content | Extracted | Schematic |
|---|---|---|---|
| sparam | 16 states, 41 points, Touchstone files, and 20 mismatch samples | 20 s | 9 s |
| compression | Stepped 3.1 GHz carrier, 8 powers to +18 dBm, 50 ns each, states 0000 and 1111 | 159 s | 107 s |
| function | Eight codes loaded through the co-simulated converter, 970 ns | 229 s | 148 s |
| settling | 0000 to 1111 and back through the converter, 602 ns | 134 s | 91 s |
| idle | Supply current from a transient, 0000 and 1111 | 9 s | 2 s |
| model | Each cell alone in both states at two temperatures, the fit, the model against rf_core extracted whole, and the model's sweep | 19 s | |
| core_sparam | rf_core alone between 50 ohm ports, 16 states (signoff/rf_core.toml, merged flat extraction of the whole core) | 7 s | |
| driver_lines | The driver's eight lines into their cells, 420 ns (signoff/driver.toml) | 5 s | |
| logic | Converter bench and reset test in Icarus, no corner (commit ffe61a4) | 1 s | |
| flow | Converter through the OpenROAD flow and the final timing at two corners, no corner, two cores (commit ffe61a4) | 107 s | |

The whole sign-off run of signoff/crustep.toml took 378 s on 8 cores on commit 2691e36, faults included, that of signoff/rf_core.toml (DRC, LVS, extraction, its row and its fault) 17 s on the same commit, and that of signoff/driver.toml 7 s on commit 562e4da. The clean-clone run of .ci/run on commit 7d67044, with an empty HOME, took 562 s in all on 8 cores (555 s for the build and `make test`, the three sign-off runs included, each ending SIGNOFF PASS, and 271 tcltest cases passed), against the 20-minute aim, and left the checkout clean.

## 7. Repository

The repository is laid out as follows.

| Folder | Content |
|---|---|
| xschem/ | Leaf cells and the xschemrc that points at the PDK |
| layout/ | Magic scripts of the cells, rf_core and the driver, and the extraction set-up of make merged |
| spice/ | rf_core, crustep_rf, crustep, pads and the converter's co-simulation wrapper |
| rtl/ | Converter, its d_cosim wrapper, the make fragment that builds the library, the converter's testbench and reset test |
| model/ | Verilog-A model, its fit and bench, and its sweep |
| flow/ | OpenROAD flow of the converter, its constraints and final timing |
| benches/ | ngspice decks and their shared parts |
| scripts/ | Tcl measurement procedures, figure scripts, the finger merge, the partial resistance extraction, the scikit-rf cross-check, the layout table and the plot scripts |
| tests/ | tcltest files, their inputs in tests/cases and planted faults in tests/faults |
| signoff/ | Sign-off configurations (crustep, rf_core, driver), the locked limits and the pending list |
| doc/ | Datasheet and its plots, design review table and design notes |
