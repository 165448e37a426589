* ---------------------------------------------------------------------------
* static_word.spice
* Control word as DC levels at the driver
* ---------------------------------------------------------------------------
* The static benches set the converter's outputs directly. Change the state
* with alterparam code = N and reset.

.include $ROOT/benches/nodeset.spice

.include $ROOT/benches/code_bits.spice

Vdd   vdd 0 {vdd}
Vq3   q3  0 {vdd*b3}
Vq2   q2  0 {vdd*b2}
Vq1   q1  0 {vdd*b1}
Vq0   q0  0 {vdd*b0}
Vqn3  qn3 0 {vdd*(1-b3)}
Vqn2  qn2 0 {vdd*(1-b2)}
Vqn1  qn1 0 {vdd*(1-b1)}
Vqn0  qn0 0 {vdd*(1-b0)}
