* ---------------------------------------------------------------------------
* crustep.spice
* Gate driver and RF path
* ---------------------------------------------------------------------------
* q and q_n come from the serial-to-parallel converter. A bit at 1 asserts
* its cell's shunt line (sh) and releases its series line (se).

.subckt crustep rfin rfout q3 q2 q1 q0 qn3 qn2 qn1 qn0 vdd vss
Xdriver q3 q2 q1 q0 qn3 qn2 qn1 qn0 sh3 sh2 sh1 sh0 se3 se2 se1 se0 vdd vss  driver
Xrf     rfin rfout sh3 sh2 sh1 sh0 se3 se2 se1 se0 vdd vss                 crustep_rf
.ends crustep
