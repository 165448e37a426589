..
   ---------------------------------------------------------------------------
   design_review.rst
   Review of the architecture, faults and their cover
   ---------------------------------------------------------------------------

=========================
crustep design review
=========================

1. Findings
===========

The architecture was reviewed against the specification before any design work. Each finding below was shown with a worked case and arithmetic, not by simulation. The table gives the fix that the design now carries and the test or run that covers it. "Pending" means that the covering part is not built yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The drawn rf_core held the p-well diodes, which Magic does not extract, so LVS saw unmatched devices and the extracted netlist lost the junctions.
     - High
     - rf_core holds only what is drawn and pins every p-well and island. The pw2dn and ps2dn diodes sit in crustep_rf, which every deck includes.
     - The benches include crustep_rf above rf_core (built). LVS of rf_core and the test of drawn against written diode areas are pending with the layout.
   * - DR2
     - With the deep n-well at VDD the p-well capacitance held each body at AC ground. At +10 dBm the off stack split 67/33 and the top gate reached the threshold at ff_hot.
     - High
     - Every switch has its own island fed through a res_xhigh_po. Stacks are balanced by a cap_mim across the top device or a wider top device. The 6 dB series switch is a stack of two.
     - The stress bench (make stress) prints the peak Vgs, Vbs and split of every off device at +10 dBm. Rows p1db_0000 and p1db_1111 run at every corner.
   * - DR3
     - Shunt-only low-attenuation cells followed the absolute sheet resistance and loaded each other, so code 1111 read +0.40 dB at the low resistor corner and code 0011 gave S11 of -11.7 dB.
     - High
     - The 1.5 dB and 0.75 dB cells are matched switched T cells, and the driver drives eight lines.
     - Rows rms_atten_error, s11 and s22 at every corner. Codes 0011 and 1111 in the function bench.
   * - DR4
     - Ron at ss, 85 C and 1.62 V is about 1.5 times typical, outside the first locked corners, and put code 1111 0.5 to 0.65 dB short.
     - High
     - Corner ss_hot is locked. Each cell's step is centred between the Ron extremes of the locked corners.
     - Every row at ss_hot in CI. make crossings runs the least-Ron crossings at ff, -40 C, 1.98 V outside CI (doc/notes/crossings.md).
   * - DR5
     - The off stack at the T node and the switch across the bridge shifted the bridged-T cells by 4.1 and 2.1 deg at 3.5 GHz.
     - Medium
     - A cap_mim Cph across the shunt resistor of every cell, sized with the p-well and island capacitance included.
     - Row rms_phase_error at every corner.
   * - DR6
     - In state 1111 the off series switch of the 6 dB cell conducts and the gain rises, which a search for a 1 dB fall misses.
     - Medium
     - P1dB is the lowest power at which the gain has moved 1 dB either way, with its sign printed. The sweep ends at +18 dBm, reported as a bound.
     - tcltest cases with compressing and expanding curves in both orders. Rows p1db_0000 and p1db_1111.
   * - DR7
     - SDO changed on the rising SCLK edge that the chained converter samples, so the hold margin was one clock-to-Q less the skew.
     - Medium
     - SDO is launched from a flop on the falling SCLK edge.
     - The logic bench, whose two converters are chained through SDO and whose monitor fails the run if SDO moves while SCLK is high or within half a period before a rising edge. The flow's output delays on sdo (5 ns for setup, -2 ns for hold against rising SCLK), held by rows flow_setup_slack and flow_hold_slack.
   * - DR8
     - A compression sweep of 35 powers in separate runs was about three times the function bench and broke the CI target.
     - Medium
     - One continuous transient a state with eight stepped powers, each held five times the largest bias time constant.
     - Bench run times recorded in the README with the run that made them.
   * - DR9
     - The planted fault swapping sh[0] and sh[1] failed the RMS row by a slim margin.
     - Low
     - The planted fault swaps the shunt lines of the 6 dB and 3 dB cells.
     - The [[fault]] swapped_shunt_lines, which must fail spec:rms_atten_error.

2. Second review
================

A second reading of the architecture and the specification raised the cases below. Each was checked with the shortest simulation that would show it, and the table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - No netlist carried the metal of the bypass and shunt branches, and extraction gives capacitance only. With 1 ohm in every branch, code 1111 moved by 0.29 dB at tt and the RMS error doubled, enough to break the function row at ff_hot.
     - High
     - A metal-4 resistor in every bypass and shunt branch of every cell (0.4 and 0.3 ohm estimates), and the cascade centred again with them. The layout must draw them as kit metal resistors.
     - Rows rms_atten_error and function at every corner (schematic, built). The drawn values are pending with the layout.
   * - R2.2
     - The Ron budget covered one cell, but code 1111 adds the changes of all four series switches and the shunt stacks. The first whole run showed 1111 from +0.004 dB at ss_cold to -0.299 dB at ff_hot.
     - Medium
     - The cascade was centred between the corners, so 1111 now runs from +0.164 to -0.143 dB. Series loss stays near 0.25 dB a cell, because wider switches broke S11 at 3.5 GHz.
     - Row function at every corner, and its codes 1000 and 1111.

3. Third review
===============

The third review read the netlists and the sixteen Touchstone files of the first sign-off run, and the plan for drawing the core. R1 to R8 are its findings. R9 to R12 were found while the core was drawn, extracted and run at the crossings, and R13 while the compression was carried to the devices' rating. Each row names the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The reference-state match had no room for layout: -10.9 dB at ss_cold on the schematic, and -7.97 dB once three cells were drawn and extracted, because the cells' capacitive reflections add almost in phase and drawing added RF-node metal, strap metal and well capacitance.
     - High
     - Every switch at 0.6 times its width with the MIMs following, cells redrawn for low RF-node capacitance, bottom plates on the inner nodes, and the steps centred again on the extracted cascade. The extracted worst is -10.75 dB (S11, ss_hot, signoff run on commit 980feaa). The schematic aim of -13 dB is reached only without wire loads (-14.7 dB), so the extracted figure is the one that gates.
     - Rows s11 and s22 on the extracted cells at every corner. doc/notes/match.md.
   * - R2
     - Ideal wire capacitors fail LVS, and the capacitance-only extraction dropped the branch metal that moved code 1111 by 0.29 dB.
     - Medium
     - The wire capacitors left the cells and rf_core. RWB and RWS are the drawn metal-4 straps with the rm4 marker, kept by LVS and the extraction. The line loads of rf_core come from its extraction and sit in crustep_rf (1.2 and 1.1 fF at the ports). The unextracted branch metal is estimated, and the estimate stands in for the resistance extraction that signoff cannot run (tool_rc_extraction in signoff/pending, doc/notes/wiring_resistance.md).
     - LVS of every cell and of rf_core, and every row on the extracted cells.
   * - R3
     - The island diode areas in crustep_rf were planning estimates.
     - Medium
     - Each layout script prints its islands, and crustep_rf carries the printed figures.
     - tests/islands.test, which fails when they differ or a layout log is missing.
   * - R4
     - With the cells drawn and listed, a patch of rf_core.spice or of a cell's schematic is not what signoff simulates, so the shunt-line swap would not be caught.
     - High
     - The swap moved to spice/crustep.spice, between the driver and crustep_rf.
     - [[fault]] swapped_shunt_lines in signoff/crustep.toml, which must fail spec:rms_atten_error.
   * - R5
     - Magic extracts one device a finger. The settling bench at tt took 1018 s with three cells drawn, against 91 s on the schematic.
     - High
     - signoff simulates the project's own extraction of each cell with the fingers of every switch merged (make merged, scripts/merge_fingers.tcl), which keeps every capacitor of Magic's netlist except the island junctions of R15.
     - The bench times on the extracted cells and the whole run's time in the README. tests/fingers.test.
   * - R6
     - A model fitted to the flat core would only check its own fit.
     - High
     - signoff/crustep.toml lists the four drawn cells and keeps rf_core as SPICE above them. signoff/rf_core.toml lists rf_core alone for DRC, LVS and its own row.
     - signoff/rf_core.toml (row core_rms_atten_error and the fault missing_dnw). Rows model_agreement and model_rms_atten_error, whose bench fits the model to each extracted cell alone and compares it with the extracted core.
   * - R7
     - Probes of inner nets of a drawn cell change name after extraction.
     - Medium
     - n1 to n3 are ports of rf_core, labelled in its layout. The merged extraction keeps the schematic's net names inside the cells, so the nodesets and the probes of the stress and extended compression benches resolve on the extracted cells, and make stress runs there.
     - make stress, and every bench on the extracted cells.
   * - R8
     - Extending the compression sweep until the gain moves 1 dB would pass +22 dBm, where an off switch sees more than its 1.8 V rating and ngspice's figure means nothing.
     - Medium
     - make compression carries the stepped carrier past +18 dBm in 1 dB steps at tt and ff_hot, in states 0000 and 1111, and stops where the peak drain-source voltage of any switch, or the gate voltage of an off switch, passes 1.8 V. No state moved 1 dB below that power, so P1dB is given as above 21.0 dBm (0000) and above 24.7 dBm (1111) at tt, and above 21.3 and 25.7 dBm at ff_hot, limited by the rating. The off switches' junctions start to conduct from +14.1 dBm (ff_hot, 0000).
     - make compression on commit 980feaa, extracted cells. doc/notes/compression.md and the datasheet's compression section.
   * - R9
     - Magic extracts both island junctions as linear capacitance, which the plan said it did not, so the extracted cells counted them twice beside the diodes of crustep_rf.
     - Medium
     - First kept as a pessimism. R15 showed that it is not one for the main row, and the merge now drops exactly those capacitors, so the kit's diodes are the junctions' only model.
     - R15. doc/notes/island_capacitance.md.
   * - R10
     - With the drawn cells, the 6 dB shunt state settled on a false operating point at ff_hot (line at -0.65 V) when the states ran in a different order.
     - Medium
     - The T, shunt-arm and stack-middle nodes of every cell are started at 0 V as well.
     - The operating-point check of every bench. doc/notes/operating_point.md.
   * - R11
     - The step resistors were res_generic_po, whose model and extraction carry no head resistance. With heads of the size that Magic's resistance extraction gives, code 1111 read 15.17 dB at tt.
     - High
     - Every step resistor is now drawn as a PDK device whose model carries its contacts: groups of res_high_po_5p73 segments in the bridged-T cells and for the switched-T shunt resistors, and res_generic_m1 straps for the switched-T arms. Attempt 1 put them into the netlists, and attempt 2 drew them, with the arms shortened to balance the crossings.
     - Every row on the extracted cells at every corner (signoff run on commit 980feaa), make crossings. doc/notes/poly_heads.md.
   * - R12
     - At the crossing ff, -40 C, 1.98 V with the resistors high, the RMS attenuation error was 0.572 dB, and code 1111 spanned 1.5 dB over the crossings, because the narrower switches have a wider Ron spread.
     - High
     - A centring can't cover the span, and wider switches give back the match. The redrawn step resistors of R11 spread differently over the corners, and with the switched-T arms balanced between ss_hot_rclow and ff_cold_rchigh the worst crossing reads 0.445 dB.
     - make crossings on commit 980feaa, doc/notes/crossings.md and doc/notes/centring.md.
   * - R13
     - On the extracted cells the top switch of a stack takes up to 54.1% of the swing at +10 dBm (the 0.75 dB shunt stack at ff_hot, and 53.9% in the 6 dB series stack at ff_hot), against the plan's 52%, because the drawn cells add unequal capacitance at the stack's nodes. The schematic gave 49.6% at worst.
     - Low
     - Kept. The 52% target was set so that P1dB holds +12 dBm at ff_hot. On the extracted cells the worst off-switch Vgs at +10 dBm is 0.271 V, the junctions start to conduct at +14.1 dBm at the earliest, and the devices' rating, not compression, ends the sweep above +21.0 dBm.
     - make stress on commit 980feaa (extracted cells), make compression. doc/notes/compression.md.

4. Fourth review
================

The fourth review read the drawn and extracted core, its sign-off runs and the plan for drawing the driver. R14 to R19 are its findings on the core, and R24 its finding on the driver's own row. R25 to R27 were found while the repairs and the design aims were carried out. Each row names the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Each landing of RA1, RA2 and RB in cell_6db held one via4 cut over 9 via3, 9 via2 and 16 via1 (about 1.4 ohm), and the in port changed from metal 4 to metal 5 through two via4 cuts. None of it was in a netlist. Added to copies of the merged netlists it moved the RMS attenuation error from 0.089 to 0.169 dB at tt and from 0.445 to 0.526 dB at ff, -40 C, 1.98 V, resistors high.
     - High
     - Every landing of a step resistor covers its whole head strap, with at least four via4 cuts where it reaches metal 5, and each port change has six. The metal between the heads and their node is drawn as kit metal resistors (RWI, RWO, RWA) in the schematic and the layout. The cuts are estimated at 0.04 to 0.21 ohm a landing. RB of both bridged-T cells was centred again.
     - tests/landings.test on the cut counts that the layout scripts print. `make crossings` on commit 562e4da, every crossing at or below 0.465 dB. doc/notes/wiring_resistance.md (section 4) and doc/notes/crossings.md.
   * - R15
     - Magic's linear pw-dnw and dnw-vss capacitors (213, 149, 108 and 85 fF a cell) stood beside the kit's diodes. Removing them moved the RMS attenuation error at tt from 0.089 to 0.126 dB, so the double count hid part of the main figure, and understated the match by about 0.9 dB.
     - High
     - scripts/merge_fingers.tcl drops exactly those capacitors from every merged cell and from rf_core's flat extraction, lists them at the head of the netlist, and stops when an island's pair is missing. signoff/rf_core.toml simulates the merged flat netlist, which keeps 68% of Magic's capacitance.
     - tests/fingers.test (dropped capacitors by node pair, near misses kept). Every row re-run on the merged netlists. doc/notes/island_capacitance.md.
   * - R16
     - The model bench compared the model with the cascade of the same four cells that it was fitted to, so model_error_db (0.0016 dB at tt) was close to the fit residual.
     - Medium
     - model_error_db compares the model with rf_core extracted whole (the netlist of R15) at every corner, and cascade_error_db prints the cells' cascade beside it.
     - Row model_agreement. The fault bridge_resistor, still caught. tests/model.test.
   * - R17
     - The pending row on the resistance extraction left out the landings of R14. Magic's DRC was off at the end of some layout scripts, so an undersized via could pass unseen while drawing.
     - Medium
     - The pending row lists every piece of metal in no netlist with its estimate. make partial-rc extracts the drawn cells with Magic's extresist once the metal-resistor bodies are erased, which avoids both triggers of its crash (the device line of a kit metal resistor, and a net with two port labels), and gives the arm landings of the switched-T cells at 0.34 to 0.38 ohm as an upper bound against 0.07 ohm by hand. The switched-T arms were then redrawn in metal 4, the line's own metal, so that no via is in series with them, and make partial-rc gives at most 0.054 ohm of line and 0.035 ohm of turn in series with an arm. Every layout script ends with Magic's DRC on and prints its count.
     - signoff/pending. doc/notes/wiring_resistance.md (sections 5 and 6). tests/partial_rc.test.
   * - R18
     - benches/idle.sp kept only the largest positive current, so a reversed current read 0.0. The stress figures took the bottom shunt device's source as ideal ground and M1's drain as rfin. tests/flow.test case flow-3.5 passed on any error. rtl/cosim.mk wrote the d_cosim library's absolute path, so a converter fault in a copy of the project would run the unpatched library.
     - Low
     - scripts/idle_figures.tcl prints the signed current of largest magnitude. The stress bench probes the strap nets. flow-3.5 matches its message. The model card names the library relative to the run folder, and the settling figures fail when the codes do not load.
     - tests/idle.test, tests/stress.test, tests/flow.test, tests/figures.test (figures-2.3), and the note in rtl/cosim.mk.
   * - R19
     - The README's layout table gave the cell sizes of an earlier drawing.
     - Low
     - The table is printed from the GDS by scripts/layout_table.py (make layout-table), with the run named.
     - Reading at review.
   * - R24
     - A static-current row on the driver alone fails at ff_hot, where it draws microamperes against nanoamperes at tt.
     - Medium
     - The driver is drawn (layout/driver.tcl) and signed off alone in signoff/driver.toml with the row line_edge, the worst 10 to 90% time of its eight lines into their cells, against the 10 ns that the settling budget gives each time constant. Its static current is printed and given in the datasheet, and judged by no row.
     - signoff/driver.toml at every locked corner. `signoff run signoff/driver.toml` on commit 562e4da, 0.067 to 0.096 ns.
   * - R25
     - With the larger phase capacitors the worst crossing (ff, -40 C, 1.98 V, resistors high) rose to 0.478 dB, and the partial resistance extraction showed that the metal-1 arms of the switched-T cells landed on the line through 0.07 to 0.37 ohm that no netlist carried. With the upper bound added, the same crossing read 0.4985 dB on the earlier cells.
     - High
     - The switched-T arms are metal-4 straps that abut the line, the bridged-T CPH was reduced and the switched-T Cph enlarged, and the bridges and arms were centred again. The crossing reads 0.465 dB. The aim of 0.4 dB at the crossings is missed, because code 1111 spans 1.35 dB over them, about 0.96 dB from the switches' Ron.
     - `make crossings` on commit 562e4da. doc/notes/centring.md (sections 5 and 6), doc/notes/wiring_resistance.md (section 6), signoff/pending (aim_crossing_error).
   * - R26
     - The aim of -13 dB for S11 and S22 is missed. State 0000 at 3.5 GHz looks like about 0.5 pF of shunt capacitance with the Ron of four on switches, and even with no series island ss_hot reaches only -13.06 dB.
     - Medium
     - None in this architecture: narrower switches trade Ron for capacitance almost one for one at ss_hot. The attempts and the best figure (-11.30 dB at ss_hot on the present design) are recorded, and the specification's -10 dB holds with 1.30 dB to spare.
     - Rows s11 and s22. doc/notes/match.md (section 5), signoff/pending (aim_match).
   * - R27
     - The driver's own bench, loaded with the redrawn cells, stopped at ss_hot with "timestep too small": its operating point had settled with the middle node of cell_3db's shunt stack at 61 V, the res_xhigh_po trap that the whole-circuit benches already guard against.
     - Medium
     - The driver bench starts the cells' T and stack nodes at 0 V and checks its operating point, as the other benches do.
     - `signoff run signoff/driver.toml` at every locked corner.
