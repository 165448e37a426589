* ---------------------------------------------------------------------------
* crustep_model.spice
* Cascade of the fitted cell models with the node bias
* ---------------------------------------------------------------------------
* Needs crustep.osdi loaded and a parameter file from model/model_bench.tcl,
* which holds the .model card of each cell and the bias resistor rbias. The
* bits b3 to b0 come from benches/code_bits.spice. The 1.2 and 1.1 fF line
* stubs that crustep_rf adds at the ports are left out, because they move
* the attenuation by under 0.001 dB.

.subckt crustep_model rfin rfout vss

* ---------------------------------------------------------------------------
* Cascade, largest step first
* ---------------------------------------------------------------------------
N6db    rfin  n1    vss  cell_6db_fit     bit={b3}
N3db    n1    n2    vss  cell_3db_fit     bit={b2}
N1p5db  n2    n3    vss  cell_1p5db_fit   bit={b1}
N0p75db n3    rfout vss  cell_0p75db_fit  bit={b0}

* ---------------------------------------------------------------------------
* RF node bias, as in rf_core
* ---------------------------------------------------------------------------
Rbin    rfin  vss  {rbias}  tc1={rbias_tc}
Rb1     n1    vss  {rbias}  tc1={rbias_tc}
Rb2     n2    vss  {rbias}  tc1={rbias_tc}
Rb3     n3    vss  {rbias}  tc1={rbias_tc}
Rbout   rfout vss  {rbias}  tc1={rbias_tc}

.ends crustep_model
