crustep core S-parameters of the sixteen states, 50 ohm at the core's edge
* ---------------------------------------------------------------------------
* core_sparam.sp
* S-parameters of rf_core with its island junctions
* ---------------------------------------------------------------------------
* No pads, lines or driver: the gate lines are held at the code's levels and
* the ports sit on rfin and rfout. Each state is written as state_N.s2p in the
* run folder for scripts/sparam_figures.tcl.

.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/crustep_rf.spice

.include $ROOT/benches/code_bits.spice

.nodeset v(rfin)=0 v(n1)=0 v(n2)=0 v(n3)=0 v(rfout)=0

* ---------------------------------------------------------------------------
* Supply and gate lines
* ---------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
Vsh3  sh3 0 {vdd*b3}
Vsh2  sh2 0 {vdd*b2}
Vsh1  sh1 0 {vdd*b1}
Vsh0  sh0 0 {vdd*b0}
Vse3  se3 0 {vdd*(1-b3)}
Vse2  se2 0 {vdd*(1-b2)}
Vse1  se1 0 {vdd*(1-b1)}
Vse0  se0 0 {vdd*(1-b0)}

* ---------------------------------------------------------------------------
* Core, junctions and ports
* ---------------------------------------------------------------------------
Xcore rfin rfout sh3 sh2 sh1 sh0 se3 se2 se1 se0 vdd 0 n1 n2 n3
+ pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 pw5 dnw5 pw6 dnw6 pw7 dnw7
+ pw8 dnw8 pw9 dnw9 pw10 dnw10 pw11 dnw11 pw12 dnw12 pw13 dnw13
+ rf_core
Xislands pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 pw5 dnw5 pw6 dnw6 pw7 dnw7
+ pw8 dnw8 pw9 dnw9 pw10 dnw10 pw11 dnw11 pw12 dnw12 pw13 dnw13 0
+ islands

Vport1 rfin  0 dc 0 ac 1 portnum 1 z0=50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0=50

.control
set num_threads=1
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $state
  reset
  * pico-ohm series resistance of the kit's junction diodes removed
  foreach island 1 2 3 4 5 6 7 8 9 10 11 12 13
    altermod xislands.xdpw{$island}:diodeint rs = 0
    altermod xislands.xddn{$island}:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs = 0
  end
  op
  let offset = abs(v(n1)) + abs(v(n2)) + abs(v(n3))
  if offset > 1e-3
    echo "Error: false operating point, the inner nodes sum to $&offset V off 0 V"
  end
  sp lin 41 2.7e9 3.5e9
  let Rbase = 50
  set touchstone = state_{$state}.s2p
  wrs2p $touchstone
end
.endc
.end
