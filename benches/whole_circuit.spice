* ---------------------------------------------------------------------------
* whole_circuit.spice
* Converter, driver and RF path with bus and carrier
* ---------------------------------------------------------------------------
* Shared by the function and settling benches, which include the bus
* waveforms (Vsclk, Vsdi, Vle, Vrst) before this file. The deck's LE net is
* called latch, because ngspice reads "le" in control expressions as an
* operator.

.include $ROOT/spice/pads.spice
.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/crustep_rf.spice
.include $ROOT/spice/crustep.spice
.include $ROOT/spice/crustep_logic.spice
.include $ROOT/benches/nodeset.spice

Vdd vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Serial bus through a 100 ohm driver and 20 fF of pin load
* ---------------------------------------------------------------------------
Rsclk  sclk_drive  sclk   100
Rsdi   sdi_drive   sdi    100
Rle    latch_drive latch  100
Rrst   rst_drive   rst_n  100
Csclk  sclk   0  20f
Csdi   sdi    0  20f
Cle    latch  0  20f
Crst   rst_n  0  20f

Xlogic sclk sdi latch rst_n q3 q2 q1 q0 qn3 qn2 qn1 qn0 sdo vdd 0 crustep_logic
Rsdo   sdo 0 100k

* ---------------------------------------------------------------------------
* Carrier at -10 dBm available from 50 ohm
* ---------------------------------------------------------------------------
Vsource source 0 sin(0 0.2 3.1e9)
Rsource source pin 50

Xpadin   pin 0 rfpad
Xlinein  pin rfin 0 rfline
Xdut     rfin rfout q3 q2 q1 q0 qn3 qn2 qn1 qn0 vdd 0 crustep
Xlineout rfout pout 0 rfline
Xpadout  pout 0 rfpad
Rload    pout 0 50
