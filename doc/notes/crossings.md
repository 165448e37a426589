<!--
---------------------------------------------------------------------------
crossings.md
Runs at the crossing corners
---------------------------------------------------------------------------
-->

# Crossing corners

## 1. Runs

The shortest bench of each block ran at the four crossing corners of benches/crossings.toml, on the extracted cells of commit 5ec4ab1, with `make crossings` (sparam and settling at every corner of the file, the locked ones too, and idle, in about three minutes on 8 cores). The RF cells are covered by sparam, the driver and converter by settling (a whole-circuit transient through the co-simulated converter) and idle.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_1v62 | ff | 1.62 | 85 | low |
| ff_cold_1v98 | ff | 1.98 | -40 | low |
| ss_hot_rclow | ss | 1.62 | 85 | low |
| ff_cold_rchigh | ff | 1.98 | -40 | high |

## 2. Results

The figures of the crossing corners on the extracted cells of commit 5ec4ab1, with the phase capacitors enlarged and the step resistors centred again (note on centring, section 5), are given in the following table (`make crossings`).

| Figure | Limit | ff_hot_1v62 | ff_cold_1v98 | ss_hot_rclow | ff_cold_rchigh |
|---|---|---|---|---|---|
| RMS attenuation error (dB) | 0.5 | 0.336 | 0.277 | 0.426 | 0.478 |
| RMS phase variation (deg) | 7 | 1.92 | 1.11 | 2.60 | 2.12 |
| Insertion loss, 0000, 3.5 GHz (dB) | 7 | 2.36 | 1.68 | 2.51 | 1.68 |
| Worst S11 (dB) | -10 | -12.56 | -12.69 | -11.69 | -12.23 |
| Worst S22 (dB) | -10 | -12.69 | -12.80 | -11.83 | -12.53 |
| Settling error 100 ns after LE (dB) | 0.2 | 0.0002 | 0.0001 | 0.0002 | 0.0000 |

The same run gave the following figures at the locked corners, and the idle bench 0.0069 uA at tt.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| RMS attenuation error (dB) | 0.053 | 0.121 | 0.093 | 0.193 |
| RMS phase variation (deg) | 0.68 | 1.01 | 0.96 | 1.72 |
| Insertion loss, 0000, 3.5 GHz (dB) | 2.12 | 2.15 | 2.60 | 2.24 |
| Worst S11 (dB) | -11.99 | -11.48 | -11.32 | -12.65 |
| Worst S22 (dB) | -12.19 | -11.65 | -11.62 | -12.80 |
| Settling error 100 ns after LE (dB) | 0.0002 | 0.0000 | 0.0016 | 0.0001 |

`signoff sim signoff/crustep.toml function --corner tt` on the same commit gave a worst code error over the serial bus of 0.056 dB against the function row's 0.375 dB.

Every row is met at every crossing, every locked corner stays at 0.2 dB or less of RMS attenuation error, and the RMS phase variation stays under the aim of 3 deg everywhere. The aim of 0.4 dB at every crossing is missed at ss_hot_rclow and ff_cold_rchigh, and ff_cold_rchigh is 0.022 dB inside the specification. The step errors at 3.1 GHz (from the same S-parameter runs) show where the margin goes: every step of the bridged-T bits is too large where Ron is least and too small where it is largest, and the larger CPH, high with the resistors at ff_cold_rchigh, adds to that.

| Code | ss_hot_rclow (dB) | ff_cold_1v98 (dB) | ff_cold_rchigh (dB) |
|---|---|---|---|
| 1000 | -0.397 | +0.319 | +0.509 |
| 0100 | -0.164 | +0.140 | +0.204 |
| 0010 | -0.009 | -0.035 | -0.025 |
| 0001 | -0.005 | +0.019 | +0.007 |
| 1111 | -0.630 | +0.339 | +0.697 |

Code 1111 spans 1.33 dB across the crossings. The series switches were cut to 0.6 times their width for the match (doc/notes/match.md), so their Ron, and its spread from ss at 85 C to ff at -40 C, grew by the inverse, and the 6 dB and 3 dB bits carry that spread. No centring can bring the span inside the function row's 0.375 dB, and wider switches give back the match that the locked S11 and S22 rows need (note on the reference-state match, section 5). The bridges and arms were set so that ff_hot stays at 0.2 dB or less while the two bounding crossings sit as close as centring allows.

## 3. Earlier runs

On the extracted cells of commit ab0f2ff, before the phase capacitors were enlarged, `make crossings` gave an RMS attenuation error of 0.320, 0.344, 0.414 and 0.435 dB and an RMS phase variation of 4.59, 4.08, 5.27 and 2.57 deg at ff_hot_1v62, ff_cold_1v98, ss_hot_rclow and ff_cold_rchigh, and 0.089, 0.104, 0.192 and 0.182 dB with 3.93, 3.48, 3.69 and 4.47 deg at tt, ss_cold, ss_hot and ff_hot. The worst S11 was -11.42 dB (ss_hot), and code 1111 spanned 1.17 dB across the crossings (-0.533 dB at ss_hot_rclow, +0.637 dB at ff_cold_rchigh).

On the extracted cells of commit 980feaa, with Magic's island-junction capacitors still in the merged netlists and the landings of one via4 cut, the RMS attenuation error read 0.338, 0.348, 0.439 and 0.445 dB at ff_hot_1v62, ff_cold_1v98, ss_hot_rclow and ff_cold_rchigh. With the landings' resistance added to copies of those netlists, ff_cold_rchigh read 0.526 dB (note on wiring resistance, section 4). On the first drawing of the new landings (commit 32000b6), before the bridges were centred again, ff_cold_rchigh read 0.484 dB.

With the step resistors of res_generic_po, before they were drawn as PDK devices that carry their heads (doc/notes/poly_heads.md), the crossing ff_cold_rchigh read 0.572 dB against 0.5 (code 1111 +0.914 dB) on the extracted cells of commit e937fe3, and code 1111 spanned 1.5 dB. The metal arms of the switched-T cells rise with temperature, so their steps move with temperature the opposite way to the bridged-T bits (code 0010 reads -0.136 dB at ss_cold and +0.081 dB at ss_hot, where code 1000 reads +0.081 and -0.199 dB, from the sign-off run on commit 980feaa).

The static current exceeds 1 uA at ff and 85 C (1.11 uA at 1.62 V, `signoff sim benches/crossings.toml idle` on commit 980feaa). The specification holds the static current at typical only, where it is 0.007 uA.
