<!--
---------------------------------------------------------------------------
centring.md
Centring code 1111 between the Ron extremes
---------------------------------------------------------------------------
-->

# Centring of the cascade

## 1. Failure

Each cell was centred on its own, but the first whole sign-off run showed code 1111 at +0.004 dB at ss_cold, -0.070 dB at tt, -0.245 dB at ss_hot and -0.299 dB at ff_hot (step error at 3.1 GHz, function bench). The summed Ron of the four series switches and the shunt stacks moves together, so the cascade sat at the cold edge of its range and used 0.30 of the 0.375 dB that the function row allows.

## 2. Fix

The bridge resistors of the 6 dB and 3 dB cells were raised, with their shunt resistors lowered to keep the match, and the shunt arms of the 1.5 dB and 0.75 dB cells were lowered. Each cell was moved by about half of its own spread between ss_cold and ff_hot. After the wiring estimates were added (see the note on wiring resistance) the S-parameter runs gave code 1111 at +0.164, +0.082, -0.139 and -0.143 dB at ss_cold, tt, ss_hot and ff_hot, and the worst RMS attenuation error fell from 0.219 to 0.125 dB.

## 3. Switched-T arms after the step resistors were redrawn

With the step resistors drawn as PDK devices that carry their heads (doc/notes/poly_heads.md, section 5), the switched-T arms became metal-1 straps, whose resistance rises by about 0.32% a degree. The first drawing, at the arm lengths of the netlist trial, left the steps of codes 0001 and 0010 high at every corner but ss_cold, and the worst crossing at ff_cold_rchigh. The arms were then shortened in scratch copies of the merged netlists, and the sparam deck was run through a scratch configuration at tt and at the two crossings that bound the cascade. The chosen pair was drawn and extracted again, and gave the same figures as its trial. The step errors at 3.1 GHz and the RMS attenuation errors are given in the following table, the first three rows from the first drawing.

| Arms, cell_0p75db / cell_1p5db (um) | Corner | 0001 (dB) | 0010 (dB) | 1111 (dB) | RMS attenuation error (dB) |
|---|---|---|---|---|---|
| 22.32 / 38.95 | tt | +0.050 | +0.067 | +0.175 | 0.145 |
| 22.32 / 38.95 | ss_hot_rclow | +0.041 | +0.059 | -0.459 | 0.401 |
| 22.32 / 38.95 | ff_cold_rchigh | +0.043 | +0.025 | +0.732 | 0.486 |
| 20.24 / 36.20 | tt | +0.012 | +0.008 | +0.076 | 0.089 |
| 20.24 / 36.20 | ss_hot_rclow | +0.008 | +0.004 | -0.554 | 0.439 |
| 20.24 / 36.20 | ff_cold_rchigh | +0.004 | -0.032 | +0.638 | 0.445 |
| 18.96 / 34.92 | tt | -0.011 | -0.019 | +0.025 | 0.064 |
| 18.96 / 34.92 | ss_hot_rclow | -0.012 | -0.021 | -0.603 | 0.460 |
| 18.96 / 34.92 | ff_cold_rchigh | -0.020 | -0.058 | +0.589 | 0.426 |

The 6 dB and 3 dB bits, whose spread over the crossings comes from the switches' Ron, set the rest of code 1111's span, so the arms can only balance the two bounding crossings. The arms were drawn at 20.24 and 36.20 um, which balances them on the extracted netlists. The shortest pair balances them with the arm metal of doc/notes/wiring_resistance.md (section 3) counted, and both pairs stay inside the row.

## 4. Bridge resistors after the landings were redrawn

The merged netlists lost Magic's island-junction capacitors (the kit's diodes model those junctions), and the landings of the bridged-T step resistors were redrawn over their whole head straps with the metal to their nodes drawn as kit metal resistors (note on wiring resistance, section 4). On the first drawing of the new landings (commit 32000b6) the 6 dB and 3 dB steps sat high at tt and at the cold crossings, and ff_cold_rchigh bounded the cascade. The step errors at 3.1 GHz and the RMS attenuation errors of that drawing are given in the following table.

| Corner | 0100 (dB) | 1000 (dB) | 1111 (dB) | RMS attenuation error (dB) |
|---|---|---|---|---|
| tt | +0.027 | +0.047 | +0.160 | 0.133 |
| ss_cold | +0.054 | +0.118 | +0.048 | 0.123 |
| ss_hot | -0.075 | -0.160 | -0.071 | 0.147 |
| ff_hot | -0.030 | -0.172 | -0.088 | 0.143 |
| ff_cold_1v98 | +0.181 | +0.344 | +0.532 | 0.388 |
| ss_hot_rclow | -0.132 | -0.371 | -0.465 | 0.373 |
| ff_cold_rchigh | +0.217 | +0.466 | +0.715 | 0.484 |

The bridges were shortened in scratch copies of both the merged and the schematic netlists (signoff checks that each extraction matches its schematic), and the sparam deck was run through a scratch configuration that holds the crossing corners too. The trials are given in the following table, with RB as segments times body length and the RMS attenuation error in dB.

| Trial | RB, cell_6db | RB, cell_3db | RA, both cells | tt | ss_hot | ss_hot_rclow | ff_cold_rchigh |
|---|---|---|---|---|---|---|---|
| First drawing | 2 x 0.93 um (62.7 ohm) | 5 x 0.94 um (25.2 ohm) | 3 x 1.32 um | 0.133 | 0.147 | 0.373 | 0.484 |
| 1 | 2 x 0.91 um | 5 x 0.91 um | 3 x 1.32 um | 0.109 | 0.171 | 0.395 | 0.458 |
| 2 | 2 x 0.90 um | 5 x 0.89 um | 3 x 1.32 um | 0.096 | 0.185 | 0.408 | 0.443 |
| 3 | 2 x 0.89 um | 5 x 0.89 um | 3 x 1.28 um | 0.087 | 0.196 | 0.416 | 0.432 |
| Drawn | 2 x 0.89 um (61.6 ohm) | 5 x 0.89 um (24.6 ohm) | 3 x 1.32 um | 0.089 | 0.192 | 0.414 | 0.435 |

Trial 2 ran at all eight corners (ss_cold 0.102, ff_hot 0.175, ff_hot_1v62 0.313 and ff_cold_1v98 0.351 dB). A body 0.01 um shorter lowers the 6 dB step by about 0.010 dB and the 3 dB step by about 0.007 dB at every corner, and shifting the steps of trial 2 by fixed amounts in its Touchstone files shows that the two bounding crossings meet at about 0.425 dB, where ss_hot passes 0.2 dB. The spread between them comes from the series switches' Ron, as section 3 says. The arms moved the 6 dB step by 0.006 dB for 1.3 ohm (trial 3) and changed the match by under 0.01 dB, so they were left at 3 x 1.32 um. The drawn bridges keep every locked corner at 0.2 dB or less and every crossing at 0.435 dB or less, within 0.001 dB of what the shifted steps of trial 2 predicted (`make crossings` on commit ab0f2ff, extracted cells, given in full in the note on the crossing corners).

## 5. Phase capacitors enlarged

On the extracted cells of commit bc42053 every attenuation state was ahead of state 0000 in phase, and the RMS phase variation was 4.46 deg at ff_hot and 5.27 deg at ss_hot_rclow, against an aim of 3 deg. At 3.5 GHz and tt the single bits were ahead by 0.75, 1.04, 1.45 and 3.54 deg (codes 0001, 0010, 0100 and 1000). Because the phase variation is taken against state 0000, the sum of the four phase advances (code 1111, 6.4 deg) weighs most. The phase advance is removed by a larger CPH in each cell, and the small cells were given more than their own phase advance needs, so that they offset part of the phase advance of the bridged-T bits. The CPH of a bridged-T cell lies across RS and moves the 6 dB bit by about 1 deg per 114 fF.

A larger CPH adds loss to the attenuation state, flat over the band, and this was taken out by a shorter bridge in the bridged-T cells and a longer R2 in the switched-T cells. CPH tracks the capacitor corner, which the crossings tie to the resistor corner, so the step spread between ss_hot_rclow and ff_cold_rchigh grows with it. That spread sets the worst crossing.

The trials were made on scratch copies of the merged and schematic netlists of commit bc42053 (signoff refuses an extraction whose sizes differ from the schematic's), with the MIM areas and resistor lengths scaled, and the sparam deck run at all eight corners through benches/crossings.toml. The centred column shifts each bit's attenuation by a constant in the Touchstone files, holding every locked corner at 0.2 dB or less, and gives the least worst crossing that centring alone can reach. The trials are given in the following table, with CPH areas as factors on those of bc42053 in the order cell_6db, cell_3db, cell_1p5db, cell_0p75db, and the worst figure of the locked corners and of the crossings.

| Trial | CPH area | Step resistors | Phase, locked (deg) | Phase, crossings (deg) | RMS error, locked (dB) | RMS error, crossings (dB) | Centred, crossings (dB) | S11, locked (dB) |
|---|---|---|---|---|---|---|---|---|
| bc42053 | 1, 1, 1, 1 | as drawn | 4.46 | 5.27 | 0.192 | 0.435 | 0.425 | -11.42 |
| 1 | 4.5, 2, 2.5, 2.5 | as drawn | 1.52 | 2.87 | 0.315 | 0.719 | | -11.38 |
| 2 | 3, 2.5, 3, 3 | as drawn | 1.65 | 2.80 | 0.257 | 0.656 | 0.493 | -11.36 |
| 3 | 2.5, 1.7, 3.5, 3.5 | as drawn | 1.98 | 2.83 | 0.190 | 0.577 | 0.450 | -11.35 |
| 4 | 3, 2, 3.5, 3.5 | as drawn | 1.60 | 2.74 | 0.230 | 0.634 | 0.480 | -11.35 |
| 5 | 2.2, 1.6, 4, 4 | as drawn | 2.06 | 2.87 | 0.192 | 0.572 | 0.442 | -11.27 |
| 6 | 2.7, 1.7, 3.5, 3.5 | as drawn | 1.87 | 2.72 | 0.194 | 0.591 | 0.458 | -11.35 |
| 7 | as 6 | RB 0.966 and 0.921, R2 1.217 and 1.210 | 1.77 | 2.58 | 0.189 | 0.466 | 0.455 | -11.19 |
| 8 | 3.2, 2, 2.5, 2.5 | RB 0.933 and 0.876, R2 1.13 and 1.13 | 1.73 | 2.62 | 0.190 | 0.476 | 0.465 | -11.40 |
| Drawn | as 8 | as 8 | 1.72 | 2.60 | 0.193 | 0.478 | 0.471 | -11.32 |

The resistor factors scale the body lengths of RB (cell_6db, cell_3db) and R2 (cell_1p5db, cell_0p75db). Trial 7 reached the phase aim with the most room, but the longer R2 behind a 3.5 times Cph made the switched-T states the worst S11 (codes 0001 to 0011 at -11.19 dB, ss_hot), so trial 8 went back to 2.5 times on the small cells and put more on the large ones. Trial 8 was drawn (commit 5ec4ab1): CPH of cell_6db 13.31 um square (358 fF), of cell_3db 9.32 um square (177 fF), Cph of cell_1p5db 4.01 by 10.02 um (84 fF) and of cell_0p75db 3.21 by 8.02 um (54 fF), RB of 2 x 0.83 um (59.9 ohm) and 5 x 0.78 um (23.4 ohm), and R2 of 2.40 um (208.9 ohm) and 5.28 um (372.3 ohm). The drawn cells gave the trial's figures within 0.01 dB of error and 0.02 deg, and S11 0.08 dB worse from the larger plates.

The drawn design meets the phase aim at every corner with 0.4 deg to spare and holds every locked corner at 0.2 dB or less, but its worst crossing rose from 0.435 to 0.478 dB, 0.022 dB inside the specification's 0.5 dB. Trials 3 and 5 show the trade: with less CPH on the bridged-T cells the worst crossing comes down to about 0.44 dB while the worst phase rises to 2.85 deg. The crossing aim of 0.4 dB is out of reach of centring in every trial, as it was before (section 4).

## 6. Switched-T arms in metal 4

The switched-T arms were redrawn in metal 4 so that no via lies in series with them (note on wiring resistance, section 6). Metal 4 spreads more over the corners than metal 1, so the arm width was chosen first, in scratch copies of the merged and schematic netlists of commit 437b66d with each arm at the resistance of the metal-1 strap at 27 C. The drawn cells then served as the base for a second round of trials on the phase capacitors, again in scratch copies of both netlists, with the sparam deck run at all eight corners of benches/crossings.toml. The centred column shifts each bit by a constant in the Touchstone files, holding every locked corner at 0.195 dB or less, as in section 5. The trials are given in the following table, with capacitor areas as factors on those of commit 437b66d in the order cell_6db, cell_3db, cell_1p5db, cell_0p75db, and the worst figure of the locked corners and of the crossings.

| Trial | Arms | Capacitor area | Phase, locked (deg) | Phase, crossings (deg) | RMS error, locked (dB) | RMS error, crossings (dB) | Centred, crossings (dB) | S11, locked (dB) |
|---|---|---|---|---|---|---|---|---|
| 437b66d | metal 1, 1 um | 1, 1, 1, 1 | 1.72 | 2.60 | 0.193 | 0.478 | 0.471 | -11.32 |
| 1 | metal 4, 0.5 um | 1, 1, 1, 1 | 1.75 | 2.64 | 0.242 | 0.517 | | -11.24 |
| 2 | metal 4, 0.7 um | 1, 1, 1, 1 | 1.74 | 2.63 | 0.225 | 0.494 | | -11.28 |
| 3 | metal 4, 1 um | 1, 1, 1, 1 | 1.73 | 2.62 | 0.212 | 0.479 | | -11.31 |
| Drawn, 666f966 | metal 4, 1 um | 1, 1, 1, 1 | 1.72 | 2.60 | 0.209 | 0.480 | 0.494 | -11.37 |
| 4 | as drawn | 0.6875, 0.8, 1, 1 | 2.52 | 3.37 | 0.254 | 0.489 | 0.444 | -11.38 |
| 5 | as drawn | 0.6875, 0.8, 1.6, 1.6 | 2.01 | 2.77 | 0.227 | 0.454 | 0.461 | -11.06 |
| 6 | as drawn | 0.8, 0.9, 1, 1 | 2.19 | 3.05 | 0.237 | 0.471 | 0.461 | -11.37 |
| 7 | as drawn | 0.75, 0.85, 1.25, 1.25 | 2.09 | 2.93 | 0.233 | 0.465 | 0.460 | -11.27 |
| Drawn, 10909f4 | as drawn | as 7, centred | 2.10 | 2.93 | 0.197 | 0.465 | 0.467 | -11.30 |

On commit 666f966 the arms were 97.75 and 54.64 um, of the resistance of the metal-1 straps, and ff_hot read 0.209 dB. Centring alone could then hold ff_hot at 0.195 dB only with the worst crossing at 0.494 dB, because ff_hot (hot, passives low) sits on the same side as ss_hot_rclow while ff_cold_rchigh bounds the other side. Less CPH on the bridged-T cells narrows the span, as in section 5, and trial 4 reached 0.444 dB centred, but its phase variation at ss_hot_rclow was 3.37 deg. More Cph on the switched-T cells brings the phase back and costs S11 at ss_hot (trial 5, -11.06 dB). Trial 7 keeps the phase under 3 deg with S11 0.05 dB worse than on commit 437b66d. It was drawn with the steps it asked for: RB of cell_6db at 2 x 0.88 um (61.3 ohm at 27 C), RB of cell_3db at 5 x 0.82 um (23.9 ohm), the arms at 96.10 and 52.24 um (4.59 and 2.49 ohm), CPH of 11.53 um square (269 fF) and 8.59 um square (150 fF), and Cph of 4.01 by 12.53 um (104 fF) and 3.21 by 10.03 um (68 fF). The drawn cells gave the trial's centred figures within 0.007 dB.

The step errors at 3.1 GHz on the drawn cells of commit 10909f4 show what limits the crossings. Code 1111 reads -0.645 dB at ss_hot_rclow and +0.700 dB at ff_cold_rchigh. At ss_hot, which differs from ss_hot_rclow only in its passives (high), it reads +0.007 dB, and at ff_cold_1v98, which differs from ff_cold_rchigh only in its passives (low), +0.311 dB. The passive corner therefore moves code 1111 by 0.39 to 0.65 dB, and the switch corner with temperature by about 0.96 dB at equal passives. Every bit rises with the passives, the 6 dB bit most (0.25 dB from ss_hot_rclow to ss_hot). The aim of 0.4 dB at every crossing stays out of reach of centring and of the phase capacitors, and needs a bridged-T step that is less sensitive to the absolute value of its resistors or a smaller Ron spread.
