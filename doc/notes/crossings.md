<!--
---------------------------------------------------------------------------
crossings.md
Runs at the crossing corners
---------------------------------------------------------------------------
-->

# Crossing corners

## 1. Runs

The shortest bench of each block ran at the four crossing corners of benches/crossings.toml, on the extracted cells of commit ab0f2ff, with `make crossings` (sparam and settling at every corner of the file, the locked ones too, and idle, in about three minutes on 8 cores). The idle bench reports tt alone (0.0069 uA). The RF cells are covered by sparam, the driver and converter by settling (a whole-circuit transient through the co-simulated converter) and idle.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_1v62 | ff | 1.62 | 85 | low |
| ff_cold_1v98 | ff | 1.98 | -40 | low |
| ss_hot_rclow | ss | 1.62 | 85 | low |
| ff_cold_rchigh | ff | 1.98 | -40 | high |

## 2. Results

The figures of the crossing corners are given in the following table. The merged netlists of this run no longer carry Magic's island-junction capacitors, and the landings of the bridged-T step resistors and the metal to their nodes are drawn as described in section 4 of the note on wiring resistance.

| Figure | Limit | ff_hot_1v62 | ff_cold_1v98 | ss_hot_rclow | ff_cold_rchigh |
|---|---|---|---|---|---|
| RMS attenuation error (dB) | 0.5 | 0.320 | 0.344 | 0.414 | 0.435 |
| RMS phase variation (deg) | 7 | 4.59 | 4.08 | 5.27 | 2.57 |
| Insertion loss, 0000, 3.5 GHz (dB) | 7 | 2.36 | 1.67 | 2.52 | 1.69 |
| Worst S11 (dB) | -10 | -12.64 | -12.79 | -11.76 | -12.42 |
| Worst S22 (dB) | -10 | -12.76 | -12.89 | -11.89 | -12.62 |
| Settling error 100 ns after LE (dB) | 0.2 | 0.0000 | 0.0001 | 0.0001 | 0.0002 |

The same run gave the following figures at the locked corners.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| RMS attenuation error (dB) | 0.089 | 0.104 | 0.192 | 0.182 |
| RMS phase variation (deg) | 3.93 | 3.48 | 3.69 | 4.47 |
| Insertion loss, 0000, 3.5 GHz (dB) | 2.13 | 2.17 | 2.63 | 2.24 |
| Worst S11 (dB) | -12.07 | -11.57 | -11.42 | -12.73 |
| Worst S22 (dB) | -12.27 | -11.74 | -11.72 | -12.88 |
| Settling error 100 ns after LE (dB) | 0.0001 | 0.0000 | 0.0000 | 0.0001 |

`signoff sim signoff/crustep.toml function --corner tt` on the same commit gave a worst code error over the serial bus of 0.081 dB against the function row's 0.375 dB.

Every row is met at every crossing, and every locked corner stays at 0.2 dB or less of RMS attenuation error. The aim of 0.4 dB at every crossing is missed at ss_hot_rclow and ff_cold_rchigh. The step errors at 3.1 GHz (from the same S-parameter runs) show where the margin goes: every step of the bridged-T bits is too large where Ron is least and too small where it is largest.

| Code | ss_hot_rclow (dB) | ff_cold_1v98 (dB) | ff_cold_rchigh (dB) |
|---|---|---|---|
| 1000 | -0.408 | +0.306 | +0.421 |
| 0100 | -0.159 | +0.153 | +0.182 |
| 0010 | +0.024 | +0.011 | -0.016 |
| 0001 | +0.019 | +0.052 | +0.013 |
| 1111 | -0.533 | +0.461 | +0.637 |

Code 1111 spans 1.17 dB across the crossings against 0.24 dB across the locked corners. The series switches were cut to 0.6 times their width for the match (doc/notes/match.md), so their Ron, and its spread from ss at 85 C to ff at -40 C, grew by the inverse, and the 6 dB and 3 dB bits carry that spread. No centring can bring the span inside the function row's 0.375 dB, and wider switches give back the match that the locked S11 and S22 rows need. The bridges were set so that the two bounding crossings sit close together while ss_hot stays at 0.2 dB or less (note on centring, section 4), and the switched-T arms balance the same two crossings (note on centring, section 3).

## 3. Earlier runs

On the extracted cells of commit 980feaa, with Magic's island-junction capacitors still in the merged netlists and the landings of one via4 cut, the RMS attenuation error read 0.338, 0.348, 0.439 and 0.445 dB at ff_hot_1v62, ff_cold_1v98, ss_hot_rclow and ff_cold_rchigh. With the landings' resistance added to copies of those netlists, ff_cold_rchigh read 0.526 dB (note on wiring resistance, section 4). On the first drawing of the new landings (commit 32000b6), before the bridges were centred again, ff_cold_rchigh read 0.484 dB.

With the step resistors of res_generic_po, before they were drawn as PDK devices that carry their heads (doc/notes/poly_heads.md), the crossing ff_cold_rchigh read 0.572 dB against 0.5 (code 1111 +0.914 dB) on the extracted cells of commit e937fe3, and code 1111 spanned 1.5 dB. The metal arms of the switched-T cells rise with temperature, so their steps move with temperature the opposite way to the bridged-T bits (code 0010 reads -0.136 dB at ss_cold and +0.081 dB at ss_hot, where code 1000 reads +0.081 and -0.199 dB, from the sign-off run on commit 980feaa).

The static current exceeds 1 uA at ff and 85 C (1.11 uA at 1.62 V, `signoff sim benches/crossings.toml idle` on commit 980feaa). The specification holds the static current at typical only, where it is 0.007 uA.
