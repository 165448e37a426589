crustep gate line driver into its cells' gate resistors and switches
* ---------------------------------------------------------------------------
* driver_lines.sp
* Gate line edges, skew and leakage of the driver
* ---------------------------------------------------------------------------
* Each line drives its own cell, taken from the cell's merged extraction
* (make merged) with in and out terminated in 50 ohm, so it sees the gate
* resistors, the switches and the cell's wiring. The island diodes are left
* out: they load the bodies and islands, not the lines. q rises at 20 ns
* and falls at 220 ns with the converter's 200 ps edges, and qn does the
* opposite. The driver's own supply current is averaged over the last
* 40 ns of each state, once every gate and body has settled.

.include $ROOT/build/merged/cell_6db.spice
.include $ROOT/build/merged/cell_3db.spice
.include $ROOT/build/merged/cell_1p5db.spice
.include $ROOT/build/merged/cell_0p75db.spice

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vcell vcell 0 {vdd}

Vq3  q3  0 pulse(0 {vdd} 20n 200p 200p 200n 1u)
Vq2  q2  0 pulse(0 {vdd} 20n 200p 200p 200n 1u)
Vq1  q1  0 pulse(0 {vdd} 20n 200p 200p 200n 1u)
Vq0  q0  0 pulse(0 {vdd} 20n 200p 200p 200n 1u)
Vqn3 qn3 0 pulse({vdd} 0 20n 200p 200p 200n 1u)
Vqn2 qn2 0 pulse({vdd} 0 20n 200p 200p 200n 1u)
Vqn1 qn1 0 pulse({vdd} 0 20n 200p 200p 200n 1u)
Vqn0 qn0 0 pulse({vdd} 0 20n 200p 200p 200n 1u)

Xdriver q3 q2 q1 q0 qn3 qn2 qn1 qn0 sh3 sh2 sh1 sh0 se3 se2 se1 se0 vdd 0 driver

* ---------------------------------------------------------------------------
* Cells on their lines
* ---------------------------------------------------------------------------
X6db    in3 out3 se3 sh3 vcell 0 pw31 dnw31 pw32 dnw32 pw33 dnw33 pw34 dnw34 cell_6db
X3db    in2 out2 se2 sh2 vcell 0 pw21 dnw21 pw22 dnw22 pw23 dnw23           cell_3db
X1p5db  in1 out1 se1 sh1 vcell 0 pw11 dnw11 pw12 dnw12 pw13 dnw13           cell_1p5db
X0p75db in0 out0 se0 sh0 vcell 0 pw01 dnw01 pw02 dnw02 pw03 dnw03           cell_0p75db
Rin3  in3  0 50
Rout3 out3 0 50
Rin2  in2  0 50
Rout2 out2 0 50
Rin1  in1  0 50
Rout1 out1 0 50
Rin0  in0  0 50
Rout0 out0 0 50

* T and shunt nodes at 0 V, because res_xhigh_po's voltage coefficient
* otherwise lets the operating point settle with a stack's middle node at
* tens of volts (cell_3db's m at 61 V at ss_hot)
.nodeset v(x6db.t)=0 v(x6db.a)=0 v(x6db.m)=0 v(x6db.s)=0
+ v(x3db.t)=0 v(x3db.a)=0 v(x3db.m)=0
+ v(x1p5db.tee)=0 v(x1p5db.arm)=0 v(x1p5db.stack)=0
+ v(x0p75db.tee)=0 v(x0p75db.arm)=0 v(x0p75db.stack)=0

.control
set num_threads=1
save q3 sh3 sh2 sh1 sh0 se3 se2 se1 se0 vdd#branch
+ x6db.g1 x6db.g2 x6db.g3 x6db.g4 x3db.g1 x3db.g2 x3db.g3
+ x1p5db.g1 x1p5db.g2 x1p5db.g3 x0p75db.g1 x0p75db.g2 x0p75db.g3
+ x6db.t x6db.a x6db.m x6db.s x3db.t x3db.a x3db.m
+ x1p5db.tee x1p5db.arm x1p5db.stack x0p75db.tee x0p75db.arm x0p75db.stack
* Gear integration, because the trapezoidal method rang by some uA from
* step to step in the supply current and left its average at random
option method=gear
op
let offset = abs(v(x6db.t)) + abs(v(x6db.a)) + abs(v(x6db.m)) + abs(v(x6db.s)) + abs(v(x3db.t)) + abs(v(x3db.a)) + abs(v(x3db.m)) + abs(v(x1p5db.tee)) + abs(v(x1p5db.arm)) + abs(v(x1p5db.stack)) + abs(v(x0p75db.tee)) + abs(v(x0p75db.arm)) + abs(v(x0p75db.stack))
if offset > 1e-3
  echo "Error: false operating point, the cells' inner nodes sum to $&offset V off 0 V"
end
destroy all
tran 10p 420n 0 0.5n

meas tran top max v(q3)
let low  = 0.1 * top
let mid  = 0.5 * top
let high = 0.9 * top

* 10 to 90% of every line, both edges
let worst_edge = 0
foreach line sh3 sh2 sh1 sh0 se3 se2 se1 se0
  meas tran up_$line trig v($line) val=$&low rise=1 targ v($line) val=$&high rise=1
  meas tran down_$line trig v($line) val=$&high fall=1 targ v($line) val=$&low fall=1
  if up_$line > worst_edge
    let worst_edge = up_$line
  end
  if down_$line > worst_edge
    let worst_edge = down_$line
  end
end

* Input to line at half swing, and sh against se of each bit
let worst_delay = 0
let worst_skew = 0
foreach bit 3 2 1 0
  meas tran sh_rise_$bit trig v(q3) val=$&mid rise=1 targ v(sh$bit) val=$&mid rise=1
  meas tran se_fall_$bit trig v(q3) val=$&mid rise=1 targ v(se$bit) val=$&mid fall=1
  meas tran sh_fall_$bit trig v(q3) val=$&mid fall=1 targ v(sh$bit) val=$&mid fall=1
  meas tran se_rise_$bit trig v(q3) val=$&mid fall=1 targ v(se$bit) val=$&mid rise=1
  let delays = vector(4)
  let delays[0] = sh_rise_$bit
  let delays[1] = se_fall_$bit
  let delays[2] = sh_fall_$bit
  let delays[3] = se_rise_$bit
  if vecmax(delays) > worst_delay
    let worst_delay = vecmax(delays)
  end
  if abs(sh_rise_$bit - se_fall_$bit) > worst_skew
    let worst_skew = abs(sh_rise_$bit - se_fall_$bit)
  end
  if abs(sh_fall_$bit - se_rise_$bit) > worst_skew
    let worst_skew = abs(sh_fall_$bit - se_rise_$bit)
  end
end

* Input edge to the last switch gate within 10% of its new level. The
* times are reset first, because a failed meas keeps the old value.
let worst_gate = 0
foreach gate x6db.g1 x6db.g2 x6db.g3 x6db.g4 x3db.g1 x3db.g2 x3db.g3 x1p5db.g1 x1p5db.g2 x1p5db.g3 x0p75db.g1 x0p75db.g2 x0p75db.g3
  let gate_up = -1
  let gate_down = -1
  meas tran gate_up when v($gate)=$&high rise=1
  meas tran gate_down when v($gate)=$&low fall=1
  if gate_up < 0 | gate_down < 0
    echo "Error: $gate did not reach both levels"
  end
  foreach time gate_up gate_down
    let latency = $time - 20.1n
    if $time > 220.1n
      let latency = $time - 220.1n
    end
    if latency > worst_gate
      let worst_gate = latency
    end
  end
end

* Driver supply current in each state, with the lines settled
meas tran supply_high avg i(vdd) from=180n to=220n
meas tran supply_low avg i(vdd) from=380n to=420n
let current = -1e9 * supply_high
if -1e9 * supply_low > current
  let current = -1e9 * supply_low
end

let edge_ns = worst_edge * 1e9
let delay_ns = worst_delay * 1e9
let skew_ps = worst_skew * 1e12
let gate_ns = worst_gate * 1e9
echo "line_edge_ns = $&edge_ns"
echo "line_delay_ns = $&delay_ns"
echo "line_skew_ps = $&skew_ps"
echo "gate_90_ns = $&gate_ns"
echo "static_current_na = $&current"
.endc
.end
