<!--
---------------------------------------------------------------------------
README.md
Verilog-A model of the crustep cascade
---------------------------------------------------------------------------
-->

# crustep model

## 1. Model

model/crustep.va describes each cell of the cascade as a small linear network in each of its two states, with the cell's bit as an instance parameter (bit = 1 asserts attenuation). It is compiled by OpenVAF and loaded into ngspice with `pre_osdi`. Two modules cover the four cells: bridged_t (cell_6db, cell_3db) and switched_t (cell_1p5db, cell_0p75db). Each has the ports in, out and vss and the inner nodes t (the tee), a (top of the shunt stack) and b (body of the series switch). model/crustep_model.spice places the four cells in signal order with rf_core's five node bias resistors and takes the bits from benches/code_bits.spice.

The branches of both modules are given in the following table.

| Parameter | Branch | State | Represents |
|---|---|---|---|
| ra (bridged_t), r1 (switched_t) | in to t, t to out | both | Series arms |
| rb (bridged_t only) | in to out | both | Bridge |
| rs (bridged_t), r2 (switched_t) | t to a | both | Shunt resistor |
| cph | t to a | both | Phase capacitor across the shunt resistor |
| ron_se | in to out | bit 0 | On series switch |
| coff_se | in to out | bit 1 | Off series switch |
| cj_se | in to b, out to b | both | Junctions of the series switch to its body |
| rbody_se | b to vss | both | Loss of the body, its bias and its island at RF |
| ron_sh | a to vss | bit 1 | On shunt stack |
| coff_sh | a to vss | bit 0 | Off shunt stack |
| cin, cout | in to vss, out to vss | both | Port capacitance |

Every parameter x has a coefficient x_tc (1/K), and its value at the simulation's temperature T is x (1 + x_tc (T - tnom)) with tnom at 27 C. The junctions and body of the series switch are what set the reference state's loss: without them a fit leaves 0.024 dB of |S21| error in cell_6db, because the junction capacitance reaches ground through a lossy path whose conductance rises with frequency. rbody_se is an effective value (1.6 to 5.6 kohm), not one drawn resistor.

## 2. Parameters

The parameters of each cell come from that cell's own extracted netlist, simulated alone between 50 ohm ports with its island diodes, in both states, from 2 to 4.5 GHz. Each cell is fitted at the corner's temperature and at -40 C, where Ron is least and the RMS error peaks, or at 85 C for a corner already at -40 C. The two fits give each value at 27 C and its first-order coefficient. The cascade is never used in the fit.

model/model.tcl holds the same networks as crustep.va, solves them by nodal analysis and fits them by Levenberg-Marquardt in log parameters to S11, S21 and S22 at every fifth point (11 points). S21 is weighted by its relative error, three times as heavily as the reflections. The fit opens with the resistors taken from the pi equivalents of both states at 2 GHz, and with generic capacitances. A weak pull (1e-3 in log units) toward the opening values settles the parameters that the data hardly sees. The arms of a bridged T can't be told from its bridge and shunt by a two-port, so ra is held near the matched value of 50 ohm with a pull of 1e-2. The second temperature opens at the first one's values with a pull of 1e-2, so that such parameters don't wander between the temperatures and spoil their coefficients. Every value must stay positive from -40 to 85 C, otherwise the bench fails.

rf_core's node bias resistor is simulated alone at both temperatures, because it loads every node of the core and moves the attenuation by about 0.05 dB. The 1.2 and 1.1 fF line stubs of crustep_rf are left out (under 0.001 dB).

## 3. Bench

The command bench model runs `tclsh model/model_bench.tcl` from the project root once for each corner, on the four drawn cells. Its entry in signoff/crustep.toml is:

```
[[bench]]
name    = "model"
command = "tclsh model/model_bench.tcl"
cell    = ["cell_6db", "cell_3db", "cell_1p5db", "cell_0p75db"]
minutes = 10
```

At each corner the bench compiles crustep.va into its run folder, simulates the cells and the bias resistor, fits the cells, and then runs its checks. The model is compared with rf_core as drawn whole, not with the cells it was fitted to: the core is build/merged/rf_core.spice, Magic's flat extraction of rf_core with the fingers merged and the island junction capacitors dropped (`make merged`), simulated by benches/core_sparam.sp with the island diodes of crustep_rf, the same 50 ohm ports at the core's edge and the same bias as the core_sparam row of signoff/rf_core.toml. The bench reads that netlist from the project's build folder, because signoff/crustep.toml lists the four cells and gives their netlists only. It stops before the fit when the file is missing, has no rf_core, lacks the dropped pair of capacitors of any of the 13 islands in its head, or still holds one of them. The cascade of the four extracted cells is simulated by the same bench as well, for diagnosis.

The bench prints the figures in the following table, and writes the fitted parameters as SPICE .model cards to model_parameters.spice in the run folder, which `make sweep` reads.

| Figure | Row | Definition |
|---|---|---|
| model_error_db | model_agreement | Largest absolute difference over the sixteen states of the attenuation at 3.1 GHz of the model's cascade and of rf_core extracted whole, both between 50 ohm ports at the core's edge |
| cascade_error_db | none | The same difference against the cascade of the four extracted cells, which is close to the fit's own residual |
| rms_atten_error_db | model_rms_atten_error | RMS attenuation error of the model between pads and lines, as the sparam bench defines it, worst over -40 to 85 C at 6 temperatures 25 C apart |
| fit_error_db | none | Largest |S21| difference in dB of the compiled model of each cell against its extracted cell, both states, both temperatures, 2 to 4.5 GHz |

Any failed ngspice run, error line, false operating point, missing or unreadable file, or fit that leaves a value below zero within the range stops the bench with a non-zero exit. `make sweep` (outside CI) runs the bench at every corner and then the model over 2 to 4.5 GHz and -40 to 85 C in 5 C steps. Its results are in doc/notes/sweep.md.

## 4. Results

The figures below come from `signoff sim signoff/crustep.toml model --corner C` on commit 06cb2fd at each corner, on the extracted cells and on rf_core extracted whole, with the island junction capacitors dropped from both. The run time is that of the same command at tt, on one thread.

| Corner | model_error_db | cascade_error_db | rms_atten_error_db (worst at) | fit_error_db |
|---|---|---|---|---|
| tt | 0.0022 | 0.0013 | 0.2438 (-40 C) | 0.0014 |
| ss_cold | 0.0025 | 0.0009 | 0.1518 (85 C) | 0.0024 |
| ss_hot | 0.0039 | 0.0026 | 0.1520 (85 C) | 0.0027 |
| ff_hot | 0.0030 | 0.0025 | 0.3818 (-40 C) | 0.0023 |

A corner takes 20 s. The model meets the model_agreement limit of 0.2 dB with a margin of 0.196 dB or more and the model_rms_atten_error limit of 0.5 dB at every corner. At ff_hot the process and supply give 0.382 dB at -40 C, 0.118 dB inside the limit.

The flat core and the cells' cascade agree within 0.003 dB at tt. Before the merge dropped the island capacitors, the model bench on commit f456173 compared the model with the cells' cascade alone and read 0.0016 dB at tt, while Magic's own flat extraction of rf_core, with one device a finger and both island junctions counted twice, differed from the model by 0.0124 dB at the same corner (the states of `signoff sim signoff/rf_core.toml core_sparam --corner tt` against the model's on the same commit).

## 5. Validation

Where the model's temperature matches one of the sign-off corners or crossings, the sparam bench on the extracted cells (with the driver from its schematic and pads and lines) gives an independent figure. The following table compares its RMS attenuation error with the model's at the same process, supply and passives. The extracted figures come from `signoff sim signoff/crustep.toml sparam --corner C --samples 0` at the locked corners, from `signoff sim benches/crossings.toml sparam --samples 0` for ff at -40 C (corner ff_cold_1v98), and for tt at -40 and 85 C from `signoff sim CONFIG sparam --corner CORNER --samples 0` with a configuration that adds those two corners to signoff/crustep.toml, all on commit 06cb2fd. The model figures come from the model bench on the same commit.

| Process, supply, passives | Temperature (C) | Extracted (dB) | Model (dB) | Model corner, temperature |
|---|---|---|---|---|
| tt, 1.8 V, typical | 85 | 0.1015 | 0.1013 | tt, extrapolated |
| tt, 1.8 V, typical | -40 | 0.2446 | 0.2438 | tt, fitted |
| ss, 1.62 V, high | -40 | 0.1173 | 0.1169 | ss_cold, fitted |
| ss, 1.62 V, high | 85 | 0.1558 | 0.1520 | ss_hot, fitted |
| ff, 1.98 V, low | 85 | 0.1485 | 0.1454 | ff_hot, fitted |
| ff, 1.98 V, low | -40 | 0.3834 | 0.3818 | ff_hot, fitted |

The model is within 0.004 dB of the extracted attenuator at every point of the table. At tt the second fit is at -40 C, so 85 C lies 58 C outside both fits. On commit 980feaa, with the island junctions counted twice, the model read 0.022 dB high there, because Ron does not follow a straight line in temperature that far, and a first version that fitted tt at 27 and 85 C read 0.036 dB low at -40 C, the worst temperature. The second fit therefore moved to the cold end.

## 6. Files

The model's files are listed in the following table.

| File | Content |
|---|---|
| model/crustep.va | Verilog-A modules bridged_t and switched_t |
| model/crustep_model.spice | Cascade of the fitted cells with the node bias |
| model/model.tcl | Cell networks, fit, temperature coefficients, parameter file and sweep figures |
| model/decks.tcl | ngspice decks of the bench and the sweep, and the run and its checks |
| model/model_bench.tcl | The model bench |
| model/sweep.tcl | The fine sweep of `make sweep` |
| model/model.mk | Rules for build/model/crustep.osdi and `make sweep` |
