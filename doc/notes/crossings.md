<!--
---------------------------------------------------------------------------
crossings.md
Runs at the crossing corners
---------------------------------------------------------------------------
-->

# Crossing corners

## 1. Runs

The shortest bench of each block ran once at the four crossing corners of benches/crossings.toml, on the extracted cells of commit e937fe3, with `make crossings` (sparam and settling at every corner of the file, the locked ones too) and `signoff sim benches/crossings.toml idle --corner CORNER` for each corner. The RF cells are covered by sparam, the driver and converter by settling (a whole-circuit transient through the co-simulated converter) and idle.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_1v62 | ff | 1.62 | 85 | low |
| ff_cold_1v98 | ff | 1.98 | -40 | low |
| ss_hot_rclow | ss | 1.62 | 85 | low |
| ff_cold_rchigh | ff | 1.98 | -40 | high |

## 2. Results

| Figure | Limit | ff_hot_1v62 | ff_cold_1v98 | ss_hot_rclow | ff_cold_rchigh |
|---|---|---|---|---|---|
| RMS attenuation error (dB) | 0.5 | 0.343 | 0.491 | 0.441 | **0.572** |
| RMS phase variation (deg) | 7 | 4.58 | 4.28 | 5.09 | 2.38 |
| Insertion loss, 0000, 3.5 GHz (dB) | 7 | 2.49 | 1.81 | 2.68 | 1.80 |
| Worst S11 (dB) | -10 | -11.72 | -11.54 | -10.99 | -11.51 |
| Worst S22 (dB) | -10 | -11.39 | -11.47 | -10.71 | -11.48 |
| Settling error 100 ns after LE (dB) | 0.2 | 0.0003 | 0.0001 | 0.0001 | 0.0002 |
| Static current (uA) | (tt only) | 1.11 | 0.002 | 0.015 | 0.002 |

Every block works at every crossing. One row is missed: the RMS attenuation error at ff, -40 C, 1.98 V with the resistors high, 0.572 dB against 0.5. The step errors at 3.1 GHz (from the same S-parameter runs) show why: every step is too large where Ron is least and too small where it is largest.

| Code | ss_hot_rclow (dB) | ff_cold_1v98 (dB) | ff_cold_rchigh (dB) |
|---|---|---|---|
| 1000 | -0.371 | +0.311 | +0.434 |
| 0100 | -0.173 | +0.136 | +0.181 |
| 0010 | -0.067 | +0.175 | +0.145 |
| 0001 | -0.029 | +0.135 | +0.108 |
| 1111 | -0.584 | +0.750 | +0.914 |

Code 1111 spans 1.5 dB across the crossings against 0.44 dB across the locked corners. The series switches were cut to 0.6 times their width for the match (doc/notes/match.md), so their Ron, and its spread from ss at 85 C to ff at -40 C, grew by the inverse. No centring can bring a 1.5 dB span inside the function row's 0.375 dB, and wider switches give back the match that the locked S11 and S22 rows need. The miss is listed in signoff/pending as crossing_ff_cold with its figure. Mending it needs a change that makes the steps independent of Ron, which is an architecture change. The first attempt at the step resistors' contact heads (doc/notes/poly_heads.md, section 4), with res_high_po segments and metal arms substituted in the netlists at the same typical values, gave 0.467 dB at this crossing, so the resistor redesign that the heads need may also close this miss. Until it is drawn the miss stands.

The static current exceeds 1 uA at ff and 85 C (1.11 uA at 1.62 V, and 2.29 uA at ff_hot, 1.98 V). The specification holds the static current at typical only, where it is 0.007 uA.
