* ---------------------------------------------------------------------------
* static_word.spice
* Control word as DC levels at the driver
* ---------------------------------------------------------------------------
* The static benches set the converter's outputs directly. Change the state
* with alterparam code = N and reset.

.include $ROOT/benches/nodeset.spice

.param code = 0
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}

Vdd   vdd 0 {vdd}
Vq3   q3  0 {vdd*b3}
Vq2   q2  0 {vdd*b2}
Vq1   q1  0 {vdd*b1}
Vq0   q0  0 {vdd*b0}
Vqn3  qn3 0 {vdd*(1-b3)}
Vqn2  qn2 0 {vdd*(1-b2)}
Vqn1  qn1 0 {vdd*(1-b1)}
Vqn0  qn0 0 {vdd*(1-b0)}
