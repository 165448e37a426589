crustep small-signal S-parameters of the sixteen states
* ---------------------------------------------------------------------------
* sparam.sp
* S-parameters of every state, pad to pad
* ---------------------------------------------------------------------------
* Each state is written as state_N.s2p (Touchstone, RI) in the run folder,
* and scripts/sparam_figures.tcl reduces them to the figures.

.include $ROOT/spice/pads.spice
.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/crustep_rf.spice
.include $ROOT/spice/crustep.spice

.include $ROOT/benches/static_word.spice

* ---------------------------------------------------------------------------
* Ports, pads and lines
* ---------------------------------------------------------------------------
Vport1 pin  0 dc 0 ac 1 portnum 1 z0=50
Xpadin  pin 0 rfpad
Xlinein pin rfin 0 rfline

Xdut rfin rfout q3 q2 q1 q0 qn3 qn2 qn1 qn0 vdd 0 crustep

Xlineout rfout pout 0 rfline
Xpadout  pout 0 rfpad
Vport2 pout 0 dc 0 ac 1 portnum 2 z0=50

.control
set num_threads=1
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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
  sp lin 41 2.7e9 3.5e9
  let Rbase = 50
  set touchstone = state_{$state}.s2p
  wrs2p $touchstone
end
.endc
.end
