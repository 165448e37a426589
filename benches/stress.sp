crustep off-switch stress at +10 dBm, states 0000 and 1111
* ---------------------------------------------------------------------------
* stress.sp
* Peak voltages across every off switch
* ---------------------------------------------------------------------------
* A 3.1 GHz carrier at +10 dBm available from 50 ohm, 40 ns a state so the
* floating gates and bodies settle. scripts/stress_figures.tcl reads
* stress_N.txt and prints the peaks of the last 10 ns. No locked row uses
* this bench; make stress runs it at tt and ff_hot.

.include $ROOT/spice/pads.spice
.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/crustep_rf.spice
.include $ROOT/spice/crustep.spice
.include $ROOT/benches/static_word.spice

* 2 V EMF is +10 dBm available
Vsource source 0 sin(0 2 3.1e9)
Rsource source pin 50
Xpadin   pin 0 rfpad
Xlinein  pin rfin 0 rfline
Xdut     rfin rfout q3 q2 q1 q0 qn3 qn2 qn1 qn0 vdd 0 crustep
Xlineout rfout pout 0 rfline
Xpadout  pout 0 rfpad
Rload    pout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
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
  destroy all
  tran 5p 40n 30n 16p
  set table = stress_{$state}.txt
  wrdata $table v(xdut.xrf.xcore.x6db.in_strap) v(xdut.xrf.xcore.x6db.g1) v(xdut.xrf.xcore.x6db.s) v(xdut.xrf.pw1) v(xdut.xrf.xcore.x6db.g2) v(xdut.xrf.n1) v(xdut.xrf.pw2) v(xdut.xrf.xcore.x6db.a) v(xdut.xrf.xcore.x6db.g3) v(xdut.xrf.xcore.x6db.m) v(xdut.xrf.pw3) v(xdut.xrf.xcore.x6db.g4) v(xdut.xrf.xcore.x6db.vss_strap) v(xdut.xrf.pw4) v(xdut.xrf.xcore.x3db.in_strap) v(xdut.xrf.xcore.x3db.g1) v(xdut.xrf.n2) v(xdut.xrf.pw5) v(xdut.xrf.xcore.x3db.a) v(xdut.xrf.xcore.x3db.g2) v(xdut.xrf.xcore.x3db.m) v(xdut.xrf.pw6) v(xdut.xrf.xcore.x3db.g3) v(xdut.xrf.xcore.x3db.vss_strap) v(xdut.xrf.pw7) v(xdut.xrf.xcore.x1p5db.in_strap) v(xdut.xrf.xcore.x1p5db.g1) v(xdut.xrf.n3) v(xdut.xrf.pw8) v(xdut.xrf.xcore.x1p5db.arm) v(xdut.xrf.xcore.x1p5db.g2) v(xdut.xrf.xcore.x1p5db.stack) v(xdut.xrf.pw9) v(xdut.xrf.xcore.x1p5db.g3) v(xdut.xrf.xcore.x1p5db.vss_strap) v(xdut.xrf.pw10) v(xdut.xrf.xcore.x0p75db.in_strap) v(xdut.xrf.xcore.x0p75db.g1) v(rfout) v(xdut.xrf.pw11) v(xdut.xrf.xcore.x0p75db.arm) v(xdut.xrf.xcore.x0p75db.g2) v(xdut.xrf.xcore.x0p75db.stack) v(xdut.xrf.pw12) v(xdut.xrf.xcore.x0p75db.g3) v(xdut.xrf.xcore.x0p75db.vss_strap) v(xdut.xrf.pw13)
  destroy all
end
.endc
.end
