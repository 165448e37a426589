<!--
---------------------------------------------------------------------------
driver.md
Design notes for the gate line driver
---------------------------------------------------------------------------
-->

# driver design notes

## 1. Design

The driver has one pair of inverters for each of the eight gate lines, so every line follows its input (q3 to q0 drive sh3 to sh0, qn3 to qn0 drive se3 to se0). The first inverter (MPa 2 um, MNa 1 um) only drives the second, which keeps the load on the converter output small. The second inverter (MPb 15 um as 3 x 5 um, MNb 4 um) has an Ron under 300 ohm at ss_cold and ss_hot, below a tenth of a 4 k gate resistor, so a line reaches 90% of its swing at once and each gate then settles through its own Rg. Every device has L = 0.15 um, with its body at vss or vdd.

## 2. Layout

The driver is drawn by layout/driver.tcl (`make layout`) and measures 53.90 by 15.60 um (840.8 um2) in build/layout/driver.gds. Every transistor is a kit generator instance of nfet_01v8 or pfet_01v8 with the schematic's sizes.

The eight pairs stand side by side at a pitch of 6.6 um, in the order of rf_core's gate-line pins along its top edge (se3, sh3, sh2, se2, sh1, se1, sh0, se0), so that the lines can run down to rf_core without crossing. The driver is meant to sit above rf_core, with its lines on the bottom edge and its inputs on the top edge towards the converter. rf_core spreads the same pins over 110 um, and the level above joins the two.

The vss rail runs along the bottom edge over a p-tap row, and the vdd rail along the top edge over an n-tap row in the n-well that holds every pfet. In each pair the nfets stand on the vss rail and the pfets hang from the vdd rail, with their tops and bottoms aligned, and the gate contacts, the inverter node and the line bar meet in the gap between them. The gate contacts are drawn in local interconnect only, so the metal-1 strips of every source run straight to their rail and every drain straight into the gap. MPb's generator puts the contact of its middle finger on the far side, so a poly bar under MPb joins that finger to the outer two. Each input and each line changes to metal 2 on a landing of 0.8 um in both metals, because Magic once wrote a via on a narrower landing with no cut.

The ports are placed as the following table gives.

| Port | Layer | Place |
|---|---|---|
| q3 to q0, qn3 to qn0 | metal 2 | Top edge, at the left of each pair |
| sh3 to sh0, se3 to se0 | metal 2 | Bottom edge, at the right of each pair |
| vdd | metal 1 | Top rail |
| vss | metal 1 | Bottom rail |

`signoff run signoff/driver.toml` on commit 41aaec8 ended SIGNOFF PASS in 11 s. Magic's full rules and the kit's KLayout deck found no violation, LVS matched 32 devices and 18 ports against build/xschem/driver.spice, and the extraction carries 131 fF of wiring capacitance.

## 3. Results

The sign-off bench benches/driver_lines.sp loads each line with its own cell, taken from the cell's merged extraction (build/merged, made by `make merged`) with in and out terminated in 50 ohm. Each line thus sees the gate resistors, the switches and the wiring of its cell. The island diodes are left out, because they load the bodies and islands, not the lines. The inputs are voltage sources with 200 ps edges, as the converter's output bridges give them: q rises at 20 ns and falls at 220 ns, and qn does the opposite.

The row line_edge takes the worst 10 to 90% time of the eight lines over both edges, with a limit of 10 ns. That limit is the share that the crustep architecture (section 4) gives each time constant of the settling budget, such as Rg times the gate capacitance. A driver whose Ron came near a ninth of the gate resistor would leave its line short of 90% after the first step, and the line would then follow the gate time constant (section 6 gives an example), so the row catches a weak output stage on the driver alone.

The figures at each corner are given in the following table. The extracted driver is the one that signoff simulates in `signoff run signoff/driver.toml` on commit 41aaec8. The schematic column comes from `signoff sim signoff/driver.toml driver_lines --corner CORNER --schematic` on the same commit, with the same cells as loads.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Line 10 to 90%, worst (ns), the row | 0.071 | 0.088 | 0.097 | 0.066 |
| Line 10 to 90%, worst, schematic (ns) | 0.064 | 0.077 | 0.085 | 0.061 |
| Input to line at half swing, worst (ns) | 0.182 | 0.260 | 0.230 | 0.149 |
| sh against se of one bit at half swing, worst (ps) | 58 | 92 | 64 | 50 |
| Input to the last switch gate within 10% of its new level (ns) | 10.5 | 11.8 | 11.8 | 9.1 |
| Static current of the driver (nA) | 6.82 | 0.042 | 14.1 | 2313 |
| Static current of the driver, schematic (nA) | 6.81 | 0.029 | 14.3 | 2289 |

The static current is the driver's own supply current averaged over the last 40 ns of each state, and both states give the same value to three digits. At ff_hot it is 2.3 uA, mostly subthreshold leakage of the off pfet_01v8 devices at 85 C and 1.98 V. No row judges it, because the specification holds static current at typical only, and a driver row at every corner could not pass. The earlier schematic figure of 3.2 uA at ff_hot (section 5) came from another deck with lumped loads, and the present bench gives 2.29 uA on the same schematic.

## 4. Whole circuit with the drawn driver

signoff/crustep.toml lists the driver's layout, so every transistor row of the whole circuit simulates the driver from signoff's own extraction, with one device a finger, and no row is labelled as schematic any more. The runs below were made on commit 41aaec8 with `signoff sim signoff/crustep.toml BENCH --corner tt`, one after another. Idle, settling and function ran with `--samples 0`, and sparam ran with its 20 mismatch samples.

| Bench | Figure at tt | Time |
|---|---|---|
| sparam | RMS attenuation error 0.1264 dB, 0.102 to 0.170 dB over 20 samples | 33 s |
| idle | 0.00687 uA | 9 s |
| settling | Settling error 100 ns after LE 0.0000 dB | 175 s |
| function | Worst code error 0.1434 dB | 265 s |

The sparam figures agree to 0.0005 dB with those of the schematic driver, run the same way with the configuration of commit c0d3f9e (S11 -12.1196 against -12.1191 dB), since the driver only sets DC levels there. The idle current was 0.00686 uA with the schematic driver on that commit.

## 5. First cut on the schematic

The figures below come from the netlist of xschem/driver.sch with every line loaded by 4 kohm into 1.5 pF plus 50 fF of wire estimate. The inputs switched with 200 ps edges, low until 150 ns, high until 300 ns and low again until 450 ns. Static current is the supply current of the driver averaged over the last 20 ns of each state.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Input to line delay, rising line (ps) | 150 | 196 | 198 | 123 |
| Input to line delay, falling line (ps) | 203 | 279 | 259 | 166 |
| Line rise, 10% to 90% (ps) | 92 | 132 | 133 | 82 |
| Line fall, 90% to 10% (ps) | 109 | 129 | 156 | 100 |
| Input to gate at 90% (ns) | 14.8 | 15.1 | 15.1 | 14.7 |
| Static current, q all low (nA) | 8.95 | 0.03 | 15.0 | 3199 |
| Static current, q all high (nA) | 8.95 | 0.03 | 15.0 | 3199 |

A second run at tt replaced the loads of bits 1 and 0 with cell_1p5db and cell_0p75db between 50 ohm ports, with their island diodes taken without rs as described in the cell_1p5db notes. Those lines rose in 79 ps and fell in 92 ps, and the gate of M1 in cell_1p5db reached 90% of its swing 15.0 ns after qn1 rose. With the kit's diode models unchanged, the same 450 ns run had reached only 160 ns after 35 minutes and was stopped.

## 6. Failures met and their fixes

With MPb at 10 um (2 x 5 um) the line rise was 1.0 ns at ss_cold. The pfet Ron there was about 430 ohm, so the first step of the line stopped near 90% of the swing against the 4 k load and the rest followed the 6 ns gate time constant. MPb at 15 um brings the Ron to 280 ohm and the rise to 132 ps, for 2.4 nA more static current at tt.

The first run of driver_lines used ngspice's default trapezoidal integration. The driver's supply current then rang by up to 0.1 mA from one time step to the next in the settled states, and its 40 ns average came out at random (3.0 nA at ss_cold in one state and 0.02 nA in the other). The bench now runs with method=gear, which gives the same current in both states at every corner.
