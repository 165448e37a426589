..
   ---------------------------------------------------------------------------
   datasheet.rst
   crustep step attenuator datasheet
   ---------------------------------------------------------------------------

==========================================
crustep 4-bit digital step attenuator
==========================================

1. Description
==============

crustep is a 4-bit digital step attenuator for the receive channel of an S-band beamformer core chip. It gives 0 to 11.25 dB in 0.75 dB steps from 2.7 to 3.5 GHz, on SKY130 at 1.62 to 1.98 V and -40 to 85 C, and draws no DC current in its RF path. Its main figure is the RMS attenuation error over all sixteen states, referred to the measured state 0000, untrimmed.

The RF path is a cascade of four cells, each matched to 50 ohm in both of its states. The 6 dB and 3 dB cells are bridged T cells, and the 1.5 dB and 0.75 dB cells are switched T cells. A MIM capacitor across the shunt resistor of every cell compensates the phase of the attenuation state. The step resistors are groups of res_high_po segments, and the arms of the switched T cells are metal-4 resistors in the line's own metal, so the PDK's models carry their contacts and no via lies in series with an arm. Every switch is a floating-body nfet_01v8 in its own p-well over its own deep n-well island. Its gate, body and island are fed through res_xhigh_po resistors, so the junctions follow the RF swing and compression moves up. Every shunt arm is a stack of two switches. Every RF node sits at 0 V through 20 kohm, so the RF pins may be AC-coupled.

The control word arrives on a serial bus. A serial-to-parallel converter (crustep_spi) holds it, and a driver of eight inverter pairs switches the gates between 0 V and VDD. SDO chains the bus on to a 5-bit phase shifter.

2. Pins
=======

The pins of crustep are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - RFIN
     - RF in
     - 50 ohm input of the cascade, at 0 V DC
   * - RFOUT
     - RF out
     - 50 ohm output of the cascade, at 0 V DC
   * - SCLK
     - Input
     - Serial clock. SDI is sampled on its rising edge
   * - SDI
     - Input
     - Serial data, most significant bit first
   * - LE
     - Input
     - Load enable. A rising edge copies the shift register to the attenuator
   * - RST_N
     - Input
     - Asynchronous reset, active low. Selects state 0000
   * - SDO
     - Output
     - Serial data out for the next converter on the bus, launched on the falling edge of SCLK
   * - VDD
     - Supply
     - 1.62 to 1.98 V, for the converter, the driver and the island bias
   * - VSS
     - Ground
     - Ground of the RF path, the driver and the converter

Inside, crustep_spi (rtl/crustep_spi.sv) drives q[3:0] and their complements q_n[3:0] into the analog macro crustep (spice/crustep.spice), whose ports are rfin, rfout, q[3:0], q_n[3:0], vdd and vss.

3. Operating conditions
=======================

The figures of this datasheet hold for the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Band
     - 2.7 to 3.5 GHz
   * - Source and load
     - 50 ohm
   * - SCLK
     - Up to 50 MHz

Every RF figure is taken pad to pad, with a lumped model of each RF pad (80 fF to ground, Q of 20 at 3.1 GHz) and access line (0.25 nH with 25 fF at each end, Q of 15 at 3.1 GHz) outside the core. These are planning values until measured ones exist.

The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ss_hot (ss, 1.62 V, 85 C, high) and ff_hot (ff, 1.98 V, 85 C, low).

4. Control
==========

4.1 Serial interface
--------------------

The converter shifts SDI in on the rising edge of SCLK, most significant bit first, so q[3] is sent first. A rising edge on LE copies the four bits to q and q_n, and the attenuation then settles through the gate, body and island resistors. RST_N low clears the shift register and the outputs together, which selects state 0000. SDO repeats the last stage of the shift register from a flop on the falling edge of SCLK, so a converter chained behind it, which samples on the rising edge, has half a period of hold. The phase shifter's converter will chain behind SDO on the same SCLK and LE.

The timing of the bus is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Parameter
     - Value
   * - SCLK frequency
     - 50 MHz at most
   * - SDI sampled on
     - Rising SCLK
   * - Word loaded on
     - Rising LE
   * - SDO launched on
     - Falling SCLK
   * - SDI and RST_N change
     - 0.5 to 5 ns after falling SCLK
   * - LE rises
     - From 2 ns after a rising SCLK edge to 2 ns before the next
   * - SDO at the next converter
     - Valid 5 ns before rising SCLK, held 2 ns after it
   * - Attenuation within 0.2 dB of its final value
     - 100 ns after the rising LE

The bus figures other than the last are the constraints under which the converter is timed by its flow (section 5.4). RST_N is asynchronous. Its recovery is timed, but its removal is not, so it must never be released while LE rises.

4.2 Code table
--------------

A bit at 1 asserts the attenuation of its cell. q drives the shunt line (sh) and q_n the series line (se) of the same cell, as the following table gives. State N has a nominal attenuation of 0.75 N dB over state 0000.

.. list-table::
   :header-rows: 1
   :widths: 12 20 12 18 18

   * - Bit
     - Cell
     - Step
     - Shunt line
     - Series line
   * - q[3]
     - cell_6db
     - 6 dB
     - sh[3]
     - se[3]
   * - q[2]
     - cell_3db
     - 3 dB
     - sh[2]
     - se[2]
   * - q[1]
     - cell_1p5db
     - 1.5 dB
     - sh[1]
     - se[1]
   * - q[0]
     - cell_0p75db
     - 0.75 dB
     - sh[0]
     - se[0]

5. Electrical characteristics
=============================

5.1 Runs
--------

Every figure below names its netlist and one of the runs in the following table. Extracted means that the four RF cells are simulated from their own Magic extraction with the fingers of every switch merged and Magic's island-junction capacitors dropped, with the kit's island diodes at the drawn areas, and that the driver is simulated from signoff's extraction of its layout. The converter runs as RTL through d_cosim. No run simulates a cell from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 44 14 34

   * - Run
     - Command
     - Commit
     - Netlists
   * - R1
     - ``signoff run signoff/crustep.toml``, SIGNOFF PASS
     - 2691e36
     - Extracted cells and driver, converter RTL
   * - R2
     - ``make plots``, which runs ``signoff sim signoff/crustep.toml sparam --corner C --samples 0`` at each corner
     - 2691e36
     - Extracted cells and driver
   * - R3
     - ``make compression``
     - 2691e36
     - Extracted cells and driver
   * - R4
     - ``make sweep``
     - 562e4da
     - Model, fitted to each extracted cell alone
   * - R5
     - ``signoff run signoff/rf_core.toml``, SIGNOFF PASS
     - 2691e36
     - Drawn layout of rf_core, merged flat extraction
   * - R6
     - ``signoff run signoff/driver.toml``, SIGNOFF PASS
     - 562e4da
     - Drawn layout of the driver, extracted, each line into its cell's merged extraction

Commits 562e4da and 2691e36 draw the same cells and driver. The later one changes the driver's bench and the documents.

5.2 Results
-----------

The results at every corner are given in the following table, with the specification's limit. Every row is held by the sign-off run at every corner unless a single corner is given. Run R2 reproduced the S-parameter rows of run R1 exactly.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 9 9 8 8

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Unit
     - Netlist
     - Run
   * - RMS attenuation error, 16 states, worst over 2.7 to 3.5 GHz
     - 0.5
     - 0.064
     - 0.115
     - 0.124
     - 0.197
     - dB
     - Extracted
     - R1
   * - RMS attenuation error, 20 mismatch samples at tt, worst sample
     - 0.5
     - 0.096
     -
     -
     -
     - dB
     - Extracted
     - R1
   * - RMS phase error, 16 states, worst over the band
     - 7
     - 1.25
     - 1.23
     - 1.40
     - 2.10
     - deg
     - Extracted
     - R1
   * - Insertion loss, state 0000, 3.5 GHz
     - 7
     - 2.10
     - 2.14
     - 2.59
     - 2.22
     - dB
     - Extracted
     - R1
   * - Worst S11, all states, band
     - -10
     - -12.07
     - -11.53
     - -11.30
     - -12.74
     - dB
     - Extracted
     - R1
   * - Worst S22, all states, band
     - -10
     - -12.27
     - -11.73
     - -11.70
     - -12.89
     - dB
     - Extracted
     - R1
   * - Input P1dB, 3.1 GHz, state 0000
     - +10
     - >+18
     - >+18
     - >+18
     - >+18
     - dBm
     - Extracted
     - R1
   * - Input P1dB, 3.1 GHz, state 1111
     - +10
     - >+18
     - >+18
     - >+18
     - >+18
     - dBm
     - Extracted
     - R1
   * - Attenuation error 100 ns after LE, worst transition
     - 0.2
     - 0.0002
     - 0.0001
     - 0.0002
     - 0.0002
     - dB
     - Extracted
     - R1
   * - Worst step error of the codes loaded over the bus, 3.1 GHz
     - 0.375
     - 0.059
     - 0.155
     - 0.210
     - 0.285
     - dB
     - Extracted
     - R1
   * - Static current of the driver and RF path, worst state
     - 1
     - 0.0069
     -
     -
     -
     - uA
     - Extracted
     - R1
   * - Model against rf_core extracted whole, 16 states, 3.1 GHz
     - 0.2
     - 0.0014
     - 0.0014
     - 0.0035
     - 0.0025
     - dB
     - Model
     - R1
   * - RMS attenuation error of the model, band and -40 to 85 C
     - 0.5
     - 0.191
     - 0.123
     - 0.123
     - 0.280
     - dB
     - Model
     - R1

The compression sweep of the sign-off run ends at +18 dBm, where the gain has moved by 0.14 dB at most (ff_hot, 0000), so its P1dB is a lower bound. Section 7 carries the sweep further. The specification's stretch rows (RMS attenuation error of 0.3 dB or less, and input P1dB of +14 dBm or more) are met at every corner. The mismatch samples range from 0.024 to 0.096 dB. The static current is held at tt only, as the specification states it.

Each island junction is counted once, by the kit's pw2dn and ps2dn diodes, because the merge drops the linear capacitors that Magic extracts for the same junctions (design notes on island capacitance). The model's RMS error at ff_hot has its worst at -40 C, which that corner's process and supply reach only outside the locked corners, and it is 0.220 dB inside the limit there.

Two design aims beyond the specification are held in CI by goal bounds of signoff/crustep.toml: an RMS phase variation of 3 deg or less and an RMS attenuation error of 0.2 dB or less at every locked corner. Run R1 met both (2.10 deg and 0.197 dB at worst, both at ff_hot). The aim of -13 dB for S11 and S22 is not met, and the worst is -11.30 dB (design notes on the match, section 5).

Every step resistor is a PDK device whose model carries its contact heads, so the heads are in every figure, and the switched-T arms are metal-4 straps that join the line with no via in series. The via cuts of the bridged-T landings and the head straps are not extracted, and they are estimated in the design notes on wiring resistance. Outside the locked corners, the crossings of benches/crossings.toml (ff and ss at the other supply and temperature ends, and ff at -40 C and 1.98 V with the resistors high, and ss at 85 C and 1.62 V with them low) give at most 0.465 dB of RMS attenuation error and 2.93 deg of RMS phase variation on the extracted cells (``make crossings`` on commit 562e4da, design notes on the crossing corners).

5.3 Gate driver
---------------

The driver is signed off alone in run R6, with each of its eight lines driving its own cell's merged extraction between 50 ohm terminations and inputs with 200 ps edges. Its figures are given in the following table. Only the line edge is a row. The static current is printed and judged by no row, because the specification holds static current at tt only and the driver's subthreshold leakage grows by three decades at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Unit
   * - Worst 10 to 90% time of the eight lines, both edges
     - 10
     - 0.071
     - 0.088
     - 0.096
     - 0.067
     - ns
   * - Input to line at half swing, worst
     -
     - 0.18
     - 0.26
     - 0.23
     - 0.15
     - ns
   * - Skew of each bit's sh and se lines, worst
     -
     - 59
     - 94
     - 65
     - 51
     - ps
   * - Input to the last switch gate within 10% of its new level
     -
     - 10.5
     - 11.8
     - 11.8
     - 9.1
     - ns
   * - Static current of the driver alone
     -
     - 6.8
     - 0.04
     - 14
     - 2313
     - nA

The limit of 10 ns is the share of the settling budget that each time constant takes. The gates themselves settle through their own gate resistors, which the settling row of section 5.2 covers.

5.4 Converter
-------------

The converter is judged by its RTL testbench, an Icarus reset test and the OpenROAD flow on sky130_fd_sc_hd, which no RF corner bears on. Its results from run R1 are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 15 25

   * - Parameter
     - Limit
     - Result
   * - Failed checks of the testbench, two converters chained through SDO
     - 0
     - 0 of 19,825
   * - Unknown outputs after RST_N, Icarus
     - 0
     - 0
   * - Routing and antenna violations
     - 0
     - 0
   * - Worst setup slack, slow and fast libraries, 5% derate (ns)
     - 0 or more
     - 0.771 (slow)
   * - Worst hold slack, slow and fast libraries, 5% derate (ns)
     - 0 or more
     - 0.115 (fast)

The slow library is sky130_fd_sc_hd__ss_n40C_1v60 and the fast one sky130_fd_sc_hd__ff_n40C_1v95, the fastest the PDK provides, so hold at 1.98 V is not covered exactly. The converter occupies a 60 by 60 um die of its own in the flow.

6. Typical performance
======================

The plots below come from run R2 on the extracted cells. Each was made by scripts/datasheet_plots.py from the sixteen Touchstone files of each corner.

.. image:: attenuation.png
   :width: 90%

Attenuation of the sixteen states at tt (doc/attenuation.png, scripts/datasheet_plots.py, run R2, extracted).

.. image:: errors.png
   :width: 90%

RMS attenuation and phase errors over the sixteen states against frequency at every corner (doc/errors.png, scripts/datasheet_plots.py, run R2, extracted).

.. image:: match.png
   :width: 90%

Worst S11 and S22 over the sixteen states at every corner (doc/match.png, scripts/datasheet_plots.py, run R2, extracted).

7. Compression
==============

Run R3 carries the stepped 3.1 GHz carrier past +18 dBm in 1 dB steps, in states 0000 and 1111 at tt and ff_hot, until the peak drain-source voltage of any switch passes its 1.8 V rating. ngspice models no breakdown, so no figure is given beyond that power. The results on the extracted cells are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - tt, 0000
     - tt, 1111
     - ff_hot, 0000
     - ff_hot, 1111
   * - Power at which a switch reaches 1.8 V (dBm)
     - 21.5
     - 25.5
     - 22.0
     - >26.0
   * - Input P1dB (dBm)
     - >21.5
     - >25.5
     - >22.0
     - >26.0
   * - Gain change at the last power below the rating (dB)
     - -0.31
     - +0.25
     - -0.44
     - +0.34
   * - Off-switch junctions start to conduct (dBm)
     - 17.3
     - 20.2
     - 15.4
     - 18.9

No state moves by 1 dB below the rating, so every P1dB is a bound, set by the devices' rating or, in state 1111 at ff_hot, by the end of the sweep at +26 dBm, where no switch has reached 1.8 V. State 0000 compresses, and the top switch of the 6 dB shunt stack reaches 1.8 V first. State 1111 expands, because the off series stack of the 6 dB cell starts to conduct across its bridge, and its top switch reaches 1.8 V first at tt. The junction onset is where the mean level of the p-well of an off switch has moved by 10 mV, which takes a DC current rectified by its junctions. The gates of the on switches carry the supply plus up to 0.2 V of carrier and are not counted in the rating. The definitions, the schematic comparison and the gate voltages are in the design notes on compression.

.. image:: compression.png
   :width: 90%

Gain change from 0 dBm and the peak switch voltage against input power (doc/compression.png, scripts/datasheet_plots.py, run R3, extracted).

8. Model
========

A Verilog-A model (model/crustep.va), compiled by OpenVAF, writes each cell as its branch equations. A bridged-T cell has its two arms, the bridge and the shunt resistor with its phase capacitor, and a switched-T cell its two series arms and the shunt resistor with its capacitor. The series switch is an on resistance or an off capacitance, with its drain and source junction capacitance to a body node that returns to ground through the body resistance. The shunt stack is an on resistance or an off capacitance, and each port carries its own capacitance. Every parameter is fitted at each corner to the extracted cell alone, in both states and at two temperatures, which set its first-order temperature coefficient. The model is compared at 3.1 GHz with rf_core extracted whole, which carries the line between the cells and their coupling, and the cascade of the four cells is printed beside it for diagnosis. It carries the fine sweep from 2 to 4.5 GHz in 20 MHz steps and from -40 to 85 C in 5 C steps.

The worst RMS attenuation error of the sweep over 2.7 to 3.5 GHz (run R4, model) is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Worst RMS attenuation error over the band (dB)
     - 0.191
     - 0.123
     - 0.123
     - 0.280
   * - At temperature (C)
     - -40
     - 85
     - 85
     - -40

The sweep runs at each corner's process and supply. Each corner reaches its worst at an edge of the band and of the temperature range, at 2.7 GHz when cold (tt and ff_hot, where Ron is least) and at 3.5 GHz when hot (ss_cold and ss_hot), and ff_hot is 0.220 dB inside the limit. Each corner is fitted at its own temperature and at -40 C (ss_cold at 85 C), so every worst case is fitted. At tt the 85 C end is extrapolated, and there the model reads 0.019 dB above the extracted cells (design notes on the model sweep).

.. image:: model_sweep.png
   :width: 90%

Worst RMS attenuation error over the band against temperature at each corner's process and supply (doc/model_sweep.png, scripts/datasheet_plots.py from build/sweep/rms_vs_temp.csv, run R4, model).

9. Layout
=========

The RF core (rf_core) and the gate driver are drawn in Magic. Run R5 found no DRC error in Magic's full rules or the PDK's KLayout deck in rf_core, an LVS match in netgen of 96 devices and 41 ports, and its own row, the RMS attenuation error of the core alone between 50 ohm ports (0.079 to 0.169 dB), held at every corner. Run R6 found the same for the driver, with 32 devices and 18 ports. The cells sit in signal order on one straight RF line in metal 4 and metal 5, and every switch has its own p-well in its own deep n-well island with its n-well ring and its gate, body and island resistors beside it. The core measures 153.5 by 208.1 um over all layers (31,943 um2), and its height is set by the metal-4 arms of the switched-T cells. The driver measures 53.9 by 15.6 um, with its eight inverter pairs in the order of rf_core's gate-line pins. The pads and the converter are not drawn, and neither is the routing between the driver and rf_core.

.. image:: rf_core.png
   :width: 90%

Metal layers and deep n-well of rf_core (doc/rf_core.png, made by scripts/layout_png.py from build/layout/rf_core.gds of commit 2691e36 through make plots, drawn layout).

The drawn cells are listed in the following table, with the bounding box of each cell over all layers, the width of its switches and its step resistors. Every step resistor is a PDK device whose model carries its contact heads.

.. list-table::
   :header-rows: 1
   :widths: 18 16 30 36

   * - Cell
     - Size (um)
     - Switches (um)
     - Step resistors
   * - cell_6db
     - 52.1 x 83.9
     - Series 2 x 255, shunt 2 x 165
     - res_high_po_5p73 groups: arms 3 x 1.32 um, bridge 2 x 0.88 um, shunt 3 x 0.74 um
   * - cell_3db
     - 42.8 x 72.3
     - Series 240, shunt 210 and 135
     - res_high_po_5p73 groups: arms 3 x 1.32 um, bridge 5 x 0.82 um, shunt 2 x 2.26 um
   * - cell_1p5db
     - 25.7 x 200.8
     - Series 210, shunt 85 and 75
     - Arms res_generic_m4, 1 x 96.10 um. Shunt res_high_po_5p73, 2.40 um
   * - cell_0p75db
     - 23.8 x 154.5
     - Series 165, shunt 45 and 45
     - Arms res_generic_m4, 1 x 52.24 um. Shunt res_high_po_5p73, 5.28 um