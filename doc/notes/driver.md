<!--
---------------------------------------------------------------------------
driver.md
Design notes for the gate line driver
---------------------------------------------------------------------------
-->

# driver design notes

## 1. Design

The driver has one pair of inverters for each of the eight gate lines, so every line follows its input (q3 to q0 drive sh3 to sh0, qn3 to qn0 drive se3 to se0). The first inverter (MPa 2 um, MNa 1 um) only drives the second, which keeps the load on the converter output small. The second inverter (MPb 15 um as 3 x 5 um, MNb 4 um) has an Ron under 300 ohm at ss_cold and ss_hot, below a tenth of a 4 k gate resistor, so a line reaches 90% of its swing at once and each gate then settles through its own Rg. Every device has L = 0.15 um, with its body at vss or vdd.

## 2. Results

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

The static current at ff_hot is 3.2 uA, mostly subthreshold leakage of the off pfet_01v8 devices at 85 C and 1.98 V. The specification's static current row applies at tt, where the driver draws 9 nA.

## 3. Failure met and its fix

With MPb at 10 um (2 x 5 um) the line rise was 1.0 ns at ss_cold. The pfet Ron there was about 430 ohm, so the first step of the line stopped near 90% of the swing against the 4 k load and the rest followed the 6 ns gate time constant. MPb at 15 um brings the Ron to 280 ohm and the rise to 132 ps, for 2.4 nA more static current at tt.
