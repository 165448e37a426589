<!--
---------------------------------------------------------------------------
crossings.md
Runs at the crossing corners
---------------------------------------------------------------------------
-->

# Crossing corners

## 1. Runs

The shortest bench of each block ran at the four crossing corners of benches/crossings.toml, on the extracted cells of commit 10909f4, with `make crossings` (sparam and settling at every corner of the file, the locked ones too, and idle, in about three minutes on 8 cores). The RF cells are covered by sparam, the driver and converter by settling (a whole-circuit transient through the co-simulated converter) and idle.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_1v62 | ff | 1.62 | 85 | low |
| ff_cold_1v98 | ff | 1.98 | -40 | low |
| ss_hot_rclow | ss | 1.62 | 85 | low |
| ff_cold_rchigh | ff | 1.98 | -40 | high |

## 2. Results

The figures of the crossing corners on the extracted cells of commit 10909f4, with the switched-T arms in metal 4, less CPH on the bridged-T cells, more Cph on the switched-T cells and the bridges and arms centred again (note on centring, section 6), are given in the following table (`make crossings`). `make crossings` on commit 562e4da, which draws the same cells, gave the same figures to every digit shown, in 148 s.

| Figure | Limit | ff_hot_1v62 | ff_cold_1v98 | ss_hot_rclow | ff_cold_rchigh |
|---|---|---|---|---|---|
| RMS attenuation error (dB) | 0.5 | 0.340 | 0.282 | 0.430 | 0.465 |
| RMS phase variation (deg) | 7 | 2.27 | 1.56 | 2.93 | 1.99 |
| Insertion loss, 0000, 3.5 GHz (dB) | 7 | 2.34 | 1.66 | 2.49 | 1.67 |
| Worst S11 (dB) | -10 | -12.65 | -12.77 | -11.77 | -11.99 |
| Worst S22 (dB) | -10 | -12.77 | -12.89 | -11.89 | -12.62 |
| Settling error 100 ns after LE (dB) | 0.2 | 0.0001 | 0.0001 | 0.0001 | 0.0002 |

The same run gave the following figures at the locked corners, and the idle bench 0.0069 uA at tt.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| RMS attenuation error (dB) | 0.064 | 0.115 | 0.124 | 0.197 |
| RMS phase variation (deg) | 1.25 | 1.23 | 1.40 | 2.10 |
| Insertion loss, 0000, 3.5 GHz (dB) | 2.10 | 2.14 | 2.59 | 2.22 |
| Worst S11 (dB) | -12.07 | -11.53 | -11.30 | -12.74 |
| Worst S22 (dB) | -12.27 | -11.73 | -11.70 | -12.89 |
| Settling error 100 ns after LE (dB) | 0.0002 | 0.0001 | 0.0002 | 0.0002 |

`signoff sim signoff/crustep.toml function --corner tt` on the same commit gave a worst code error over the serial bus of 0.059 dB against the function row's 0.375 dB.

Every row is met at every crossing, every locked corner stays at 0.2 dB or less of RMS attenuation error, and the RMS phase variation stays under the aim of 3 deg everywhere. The aim of 0.4 dB at every crossing is missed at ss_hot_rclow and ff_cold_rchigh, and ff_cold_rchigh is 0.035 dB inside the specification. The step errors at 3.1 GHz (from the same S-parameter runs) show where the margin goes.

| Code | ss_hot_rclow (dB) | ff_cold_1v98 (dB) | ff_cold_rchigh (dB) |
|---|---|---|---|
| 1000 | -0.379 | +0.337 | +0.499 |
| 0100 | -0.159 | +0.147 | +0.200 |
| 0010 | -0.029 | -0.065 | -0.008 |
| 0001 | -0.017 | +0.002 | +0.010 |
| 1111 | -0.645 | +0.311 | +0.700 |

Code 1111 spans 1.35 dB across the crossings. The Ron spread of the series switches from ss at 85 C to ff at -40 C carries about 0.96 dB of it at equal passives, and the passive corner, high at ff_cold_rchigh and low at ss_hot_rclow, the rest (note on centring, section 6). The series switches were cut to 0.6 times their width for the match (doc/notes/match.md), and wider switches give back the match that the locked S11 and S22 rows need (note on the reference-state match, section 5). The bridges and arms were set so that ff_hot stays at 0.2 dB or less while the two bounding crossings sit as close as centring allows.

## 3. Earlier runs

On the extracted cells of commit 5ec4ab1, with the switched-T arms in metal 1 and the larger phase capacitors, `make crossings` gave an RMS attenuation error of 0.336, 0.277, 0.426 and 0.478 dB and an RMS phase variation of 1.92, 1.11, 2.60 and 2.12 deg at ff_hot_1v62, ff_cold_1v98, ss_hot_rclow and ff_cold_rchigh, and 0.053, 0.121, 0.093 and 0.193 dB with 0.68, 1.01, 0.96 and 1.72 deg at tt, ss_cold, ss_hot and ff_hot. The worst S11 was -11.32 dB (ss_hot), and `signoff sim signoff/crustep.toml function --corner tt` gave a worst code error of 0.056 dB. The via landings of the metal-1 arms were in no netlist (note on wiring resistance, section 6).

On the extracted cells of commit ab0f2ff, before the phase capacitors were enlarged, `make crossings` gave an RMS attenuation error of 0.320, 0.344, 0.414 and 0.435 dB and an RMS phase variation of 4.59, 4.08, 5.27 and 2.57 deg at ff_hot_1v62, ff_cold_1v98, ss_hot_rclow and ff_cold_rchigh, and 0.089, 0.104, 0.192 and 0.182 dB with 3.93, 3.48, 3.69 and 4.47 deg at tt, ss_cold, ss_hot and ff_hot. The worst S11 was -11.42 dB (ss_hot), and code 1111 spanned 1.17 dB across the crossings (-0.533 dB at ss_hot_rclow, +0.637 dB at ff_cold_rchigh).

On the extracted cells of commit 980feaa, with Magic's island-junction capacitors still in the merged netlists and the landings of one via4 cut, the RMS attenuation error read 0.338, 0.348, 0.439 and 0.445 dB at ff_hot_1v62, ff_cold_1v98, ss_hot_rclow and ff_cold_rchigh. With the landings' resistance added to copies of those netlists, ff_cold_rchigh read 0.526 dB (note on wiring resistance, section 4). On the first drawing of the new landings (commit 32000b6), before the bridges were centred again, ff_cold_rchigh read 0.484 dB.

With the step resistors of res_generic_po, before they were drawn as PDK devices that carry their heads (doc/notes/poly_heads.md), the crossing ff_cold_rchigh read 0.572 dB against 0.5 (code 1111 +0.914 dB) on the extracted cells of commit e937fe3, and code 1111 spanned 1.5 dB. The metal arms of the switched-T cells rise with temperature, so their steps move with temperature the opposite way to the bridged-T bits (code 0010 reads -0.136 dB at ss_cold and +0.081 dB at ss_hot, where code 1000 reads +0.081 and -0.199 dB, from the sign-off run on commit 980feaa).

The static current exceeds 1 uA at ff and 85 C (1.11 uA at 1.62 V, `signoff sim benches/crossings.toml idle` on commit 980feaa). The specification holds the static current at typical only, where it is 0.007 uA.
