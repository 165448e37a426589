crustep static supply current of driver and RF core
* ---------------------------------------------------------------------------
* idle.sp
* Static current in states 0000 and 1111
* ---------------------------------------------------------------------------
* Taken from a transient, because a failed operating point in ngspice
* silently turns into a transient one. The current is averaged once every
* bias node has settled, and scripts/idle_figures.tcl takes the figure from
* the state lines.

.include $ROOT/spice/pads.spice
.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/crustep_rf.spice
.include $ROOT/spice/crustep.spice

.include $ROOT/benches/static_word.spice

* RF ports terminated, no carrier
Rin   pin 0 50
Xpadin  pin 0 rfpad
Xlinein pin rfin 0 rfline
Xdut rfin rfout q3 q2 q1 q0 qn3 qn2 qn1 qn0 vdd 0 crustep
Xlineout rfout pout 0 rfline
Xpadout  pout 0 rfpad
Rload pout 0 50

.control
set num_threads=1
save vdd#branch
foreach state 0 15
  alterparam code = $state
  reset
  * pico-ohm series resistance of the kit's junction diodes removed
  foreach island 1 2 3 4 5 6 7 8 9 10 11 12 13
    altermod xdut.xrf.xislands.xdpw{$island}:diodeint rs = 0
    altermod xdut.xrf.xislands.xddn{$island}:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs = 0
  end
  op
  let offset = abs(v(pin)) + abs(v(rfin)) + abs(v(xdut.xrf.n1)) + abs(v(xdut.xrf.n2)) + abs(v(xdut.xrf.n3)) + abs(v(rfout)) + abs(v(pout))
  if offset > 1e-3
    echo "Error: false operating point, the RF nodes sum to $&offset V off 0 V"
  end
  tran 1n 300n
  meas tran supply avg i(vdd) from=200n to=300n
  let current = -supply*1e6
  echo "state $state: $&current uA"
  destroy all
end
.endc
.end
