<!--
---------------------------------------------------------------------------
crossings.md
Runs at the crossing corners
---------------------------------------------------------------------------
-->

# Crossing corners

## 1. Runs

The shortest bench of each block ran once at the four crossing corners of benches/crossings.toml, on the extracted cells of commit 980feaa, with `make crossings` (sparam and settling at every corner of the file, the locked ones too) and `signoff sim benches/crossings.toml idle --corner CORNER` for each corner. The RF cells are covered by sparam, the driver and converter by settling (a whole-circuit transient through the co-simulated converter) and idle.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_1v62 | ff | 1.62 | 85 | low |
| ff_cold_1v98 | ff | 1.98 | -40 | low |
| ss_hot_rclow | ss | 1.62 | 85 | low |
| ff_cold_rchigh | ff | 1.98 | -40 | high |

## 2. Results

| Figure | Limit | ff_hot_1v62 | ff_cold_1v98 | ss_hot_rclow | ff_cold_rchigh |
|---|---|---|---|---|---|
| RMS attenuation error (dB) | 0.5 | 0.338 | 0.348 | 0.439 | 0.445 |
| RMS phase variation (deg) | 7 | 4.93 | 4.43 | 5.56 | 2.68 |
| Insertion loss, 0000, 3.5 GHz (dB) | 7 | 2.46 | 1.76 | 2.63 | 1.80 |
| Worst S11 (dB) | -10 | -11.77 | -11.76 | -11.02 | -11.47 |
| Worst S22 (dB) | -10 | -11.92 | -11.89 | -11.17 | -11.69 |
| Settling error 100 ns after LE (dB) | 0.2 | 0.0002 | 0.0000 | 0.0000 | 0.0001 |
| Static current (uA) | (tt only) | 1.11 | 0.002 | 0.015 | 0.002 |

Every row is met at every crossing. The step errors at 3.1 GHz (from the same S-parameter runs) show where the margin goes: every step is too large where Ron is least and too small where it is largest.

| Code | ss_hot_rclow (dB) | ff_cold_1v98 (dB) | ff_cold_rchigh (dB) |
|---|---|---|---|
| 1000 | -0.417 | +0.304 | +0.431 |
| 0100 | -0.174 | +0.146 | +0.183 |
| 0010 | +0.004 | -0.008 | -0.032 |
| 0001 | +0.008 | +0.042 | +0.004 |
| 1111 | -0.554 | +0.458 | +0.638 |

Code 1111 spans 1.19 dB across the crossings against 0.24 dB across the locked corners. The series switches were cut to 0.6 times their width for the match (doc/notes/match.md), so their Ron, and its spread from ss at 85 C to ff at -40 C, grew by the inverse, and the 6 dB and 3 dB bits carry that spread. No centring can bring the span inside the function row's 0.375 dB, and wider switches give back the match that the locked S11 and S22 rows need, so the switched-T arms were set to balance the two crossings that bound it (doc/notes/centring.md, section 3).

## 3. Earlier miss

With the step resistors of res_generic_po, before they were drawn as PDK devices that carry their heads (doc/notes/poly_heads.md), the crossing ff_cold_rchigh read 0.572 dB against 0.5 (code 1111 +0.914 dB) on the extracted cells of commit e937fe3, and code 1111 spanned 1.5 dB. With the redrawn resistors the span is 1.19 dB. The metal arms of the switched-T cells rise with temperature, so their steps move with temperature the opposite way to the bridged-T bits (code 0010 reads -0.136 dB at ss_cold and +0.081 dB at ss_hot, where code 1000 reads +0.081 and -0.199 dB, from the sign-off run on commit 980feaa).

The static current exceeds 1 uA at ff and 85 C (1.11 uA at 1.62 V). The specification holds the static current at typical only, where it is 0.007 uA.
