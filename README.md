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

The figures below come from `signoff run signoff/crustep.toml` on commit 4676c15 (2026-12-20, 286 s on 8 cores). Every figure is from the schematic: the leaf cells are xschem netlists with estimated wire capacitance and wiring resistance, and no layout has been drawn or extracted yet. P1dB reached the end of the sweep in every case, so +18 dBm is a lower bound.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| RMS attenuation error (dB) | 0.5 | 0.077 | 0.125 | 0.101 | 0.125 | schematic |
| RMS attenuation error, 20 mismatch samples at tt (dB) | 0.5 | 0.044 to 0.176 | | | | schematic |
| RMS phase variation (deg) | 7 | 1.37 | 0.85 | 0.90 | 2.06 | schematic |
| Insertion loss, 0000, 3.5 GHz (dB) | 7 | 1.88 | 1.96 | 2.32 | 1.91 | schematic |
| Worst S11 (dB) | -10 | -11.6 | -10.9 | -10.9 | -12.6 | schematic |
| Worst S22 (dB) | -10 | -11.9 | -11.2 | -11.2 | -12.8 | schematic |
| Input P1dB, 0000 (dBm) | +10 | >18 | >18 | >18 | >18 | schematic |
| Input P1dB, 1111 (dBm) | +10 | >18 | >18 | >18 | >18 | schematic |
| Settling error 100 ns after LE (dB) | 0.2 | 0.0002 | 0.0000 | 0.0002 | 0.0002 | schematic |
| Static current, driver and core (uA) | 1 | 0.0069 | | | | schematic |
| Worst code error over the serial bus (dB) | 0.375 | 0.081 | 0.162 | 0.136 | 0.143 | schematic |

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 85 C, high) and ff_hot (1.98 V, 85 C, low). The Verilog-A model, the converter's logic bench and flow, and the drawn core are not built yet. Their rows stand in signoff/pending, so the run ends SIGNOFF OPEN.

## 3. Use

The following commands build and check the design from the repository root.

| Command | Action |
|---|---|
| `make` | Netlists the xschem leaves, builds the converter's co-simulation library and prints the typical S-parameter results |
| `make test` | Runs the tcltest suite and `signoff run` on every configuration in signoff/ |
| `make stress` | Prints the peak Vgs, Vbs and stack split of every off switch at +10 dBm, at tt and ff_hot |

The project needs the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. It judges every locked row, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The other tools are xschem, ngspice with Verilator (for d_cosim), tclsh with tcllib, and the SKY130 PDK under PDK_ROOT. .ci/run installs the Debian packages and checks that the other tools are present.

## 4. Control

The converter shifts SDI in on the rising edge of SCLK, most significant bit first, and a rising edge on LE copies the word to the outputs. RST_N low selects state 0000. SDO is launched on the falling edge of SCLK, so a chained converter sampling on the rising edge has half a period of hold. SCLK runs up to 50 MHz. A bit at 1 asserts attenuation, as the following code table gives.

| Bit | Cell | Step | Shunt line | Series line |
|---|---|---|---|---|
| q[3] | cell_6db | 6 dB | sh[3] | se[3] |
| q[2] | cell_3db | 3 dB | sh[2] | se[2] |
| q[1] | cell_1p5db | 1.5 dB | sh[1] | se[1] |
| q[0] | cell_0p75db | 0.75 dB | sh[0] | se[0] |

## 5. Benches

Each bench is a plain ngspice deck in benches/, and a Tcl script in scripts/ reduces its output where a figure needs more than `meas`. The run times below are from `signoff sim signoff/crustep.toml BENCH --corner tt`, one bench after another on an otherwise idle 8-core machine.

| Bench | Content | Time at tt |
|---|---|---|
| sparam | 16 states, 41 points, Touchstone files, and 20 mismatch samples | 9 s |
| compression | Stepped 3.1 GHz carrier, 8 powers to +18 dBm, 50 ns each, states 0000 and 1111 | 107 s |
| function | Eight codes loaded through the co-simulated converter, 970 ns | 148 s |
| settling | 0000 to 1111 and back through the converter, 602 ns | 91 s |
| idle | Supply current from a transient, 0000 and 1111 | 2 s |

A whole sign-off run takes about 5 minutes on 8 cores, because the tool runs the corners and samples in parallel. The clean-clone run of .ci/run on commit fe34d44, with an empty HOME, took 266 s for the build and `make test` on 8 cores, against the 30-minute aim.

## 6. Repository

The repository is laid out as follows.

| Folder | Content |
|---|---|
| xschem/ | Leaf cells and the xschemrc that points at the PDK |
| spice/ | rf_core, crustep_rf, crustep, pads and the converter's co-simulation wrapper |
| rtl/ | Converter, its d_cosim wrapper and the make fragment that builds the library |
| benches/ | ngspice decks and their shared parts |
| scripts/ | Tcl measurement procedures and figure scripts |
| tests/ | tcltest files, their inputs in tests/cases and planted faults in tests/faults |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table and design notes |
