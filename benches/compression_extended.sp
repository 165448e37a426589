crustep input compression past +18 dBm up to the devices' rating, states 0000 and 1111
* ---------------------------------------------------------------------------
* compression_extended.sp
* Stepped compression sweep up to the 1.8 V rating
* ---------------------------------------------------------------------------
* The stepped carrier of compression.sp, in 2 dB steps from +12 dBm and
* 1 dB steps from +18 dBm. After each step the peak drain-source voltage of
* all thirteen switches is measured, and the state stops at the first step
* where one passes the 1.8 V rating, because ngspice models no breakdown and
* nothing beyond it means anything. Every terminal and island of every
* switch is written to compression_N.txt, which
* scripts/compression_extended_figures.tcl reads. No locked row uses this
* bench.
*
* The probes sit inside the cells. The project's own extraction (make merged)
* keeps the schematic's net names, so they resolve on the extracted cells as
* well as on the schematic.

.include $ROOT/spice/pads.spice
.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/crustep_rf.spice
.include $ROOT/spice/crustep.spice

.include $ROOT/benches/static_word.spice

* ---------------------------------------------------------------------------
* Stepped carrier from 50 ohm
* ---------------------------------------------------------------------------
* EMF for an available power P (dBm) into 50 ohm: 2 sqrt(0.1 10^(P/10)).
.param fc     = 3.1e9
.param hold   = 50n
.param ramp   = 1n
.param steps  = 13
.param rating = 1.8
.csparam fc     = {fc}
.csparam hold   = {hold}
.csparam steps  = {steps}
.csparam rating = {rating}
.func emf(p) {2*sqrt(0.1*pwr(10, p/10))}
.param e1  = {emf(0)}   e2  = {emf(12)}  e3  = {emf(14)}  e4  = {emf(16)}
.param e5  = {emf(18)}  e6  = {emf(19)}  e7  = {emf(20)}  e8  = {emf(21)}
.param e9  = {emf(22)}  e10 = {emf(23)}  e11 = {emf(24)}  e12 = {emf(25)}
.param e13 = {emf(26)}

Venv env 0 pwl(
+ 0               0
+ {ramp}          {e1}   {1*hold}    {e1}
+ {1*hold+ramp}   {e2}   {2*hold}    {e2}
+ {2*hold+ramp}   {e3}   {3*hold}    {e3}
+ {3*hold+ramp}   {e4}   {4*hold}    {e4}
+ {4*hold+ramp}   {e5}   {5*hold}    {e5}
+ {5*hold+ramp}   {e6}   {6*hold}    {e6}
+ {6*hold+ramp}   {e7}   {7*hold}    {e7}
+ {7*hold+ramp}   {e8}   {8*hold}    {e8}
+ {8*hold+ramp}   {e9}   {9*hold}    {e9}
+ {9*hold+ramp}   {e10}  {10*hold}   {e10}
+ {10*hold+ramp}  {e11}  {11*hold}   {e11}
+ {11*hold+ramp}  {e12}  {12*hold}   {e12}
+ {12*hold+ramp}  {e13}  {13*hold}   {e13} )
Bsource source 0 v = v(env)*sin(2*pi*fc*time)
Rsource source pin 50

Xpadin  pin 0 rfpad
Xlinein pin rfin 0 rfline
Xdut rfin rfout q3 q2 q1 q0 qn3 qn2 qn1 qn0 vdd 0 crustep
Xlineout rfout pout 0 rfline
Xpadout  pout 0 rfpad
Rload pout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* ---------------------------------------------------------------------------
* Probes, cell by cell
* ---------------------------------------------------------------------------
save env source pout rfin xdut.xrf.n1 xdut.xrf.n2 xdut.xrf.n3 rfout
save xdut.xrf.xcore.x6db.in_strap xdut.xrf.xcore.x6db.s xdut.xrf.xcore.x6db.a
+ xdut.xrf.xcore.x6db.m xdut.xrf.xcore.x6db.vss_strap xdut.xrf.xcore.x6db.g1
+ xdut.xrf.xcore.x6db.g2 xdut.xrf.xcore.x6db.g3 xdut.xrf.xcore.x6db.g4
save xdut.xrf.xcore.x3db.in_strap xdut.xrf.xcore.x3db.a xdut.xrf.xcore.x3db.m
+ xdut.xrf.xcore.x3db.vss_strap xdut.xrf.xcore.x3db.g1 xdut.xrf.xcore.x3db.g2
+ xdut.xrf.xcore.x3db.g3
save xdut.xrf.xcore.x1p5db.in_strap xdut.xrf.xcore.x1p5db.arm xdut.xrf.xcore.x1p5db.stack
+ xdut.xrf.xcore.x1p5db.vss_strap xdut.xrf.xcore.x1p5db.g1 xdut.xrf.xcore.x1p5db.g2
+ xdut.xrf.xcore.x1p5db.g3
save xdut.xrf.xcore.x0p75db.in_strap xdut.xrf.xcore.x0p75db.arm xdut.xrf.xcore.x0p75db.stack
+ xdut.xrf.xcore.x0p75db.vss_strap xdut.xrf.xcore.x0p75db.g1 xdut.xrf.xcore.x0p75db.g2
+ xdut.xrf.xcore.x0p75db.g3
save xdut.xrf.pw1 xdut.xrf.pw2 xdut.xrf.pw3 xdut.xrf.pw4 xdut.xrf.pw5 xdut.xrf.pw6
+ xdut.xrf.pw7 xdut.xrf.pw8 xdut.xrf.pw9 xdut.xrf.pw10 xdut.xrf.pw11 xdut.xrf.pw12
+ xdut.xrf.pw13
save xdut.xrf.dnw1 xdut.xrf.dnw2 xdut.xrf.dnw3 xdut.xrf.dnw4 xdut.xrf.dnw5 xdut.xrf.dnw6
+ xdut.xrf.dnw7 xdut.xrf.dnw8 xdut.xrf.dnw9 xdut.xrf.dnw10 xdut.xrf.dnw11 xdut.xrf.dnw12
+ xdut.xrf.dnw13

let tstop = steps*hold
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
  let step = 1
  stop when time > $&hold
  tran 5p $&tstop 0 16p
  while step <= steps
    let t1 = step*hold
    let t0 = t1 - 16/fc

    * ngspice carries on through the loop after a failed transient
    let reached = time[length(time) - 1]
    if reached < t1
      echo "Error: the transient ended at $&reached s, short of step $&step"
      break
    end

    * Drain-source voltage of every switch, in island order
    let vds1  = abs(v(xdut.xrf.xcore.x6db.in_strap) - v(xdut.xrf.xcore.x6db.s))
    let vds2  = abs(v(xdut.xrf.xcore.x6db.s) - v(xdut.xrf.n1))
    let vds3  = abs(v(xdut.xrf.xcore.x6db.a) - v(xdut.xrf.xcore.x6db.m))
    let vds4  = abs(v(xdut.xrf.xcore.x6db.m) - v(xdut.xrf.xcore.x6db.vss_strap))
    let vds5  = abs(v(xdut.xrf.xcore.x3db.in_strap) - v(xdut.xrf.n2))
    let vds6  = abs(v(xdut.xrf.xcore.x3db.a) - v(xdut.xrf.xcore.x3db.m))
    let vds7  = abs(v(xdut.xrf.xcore.x3db.m) - v(xdut.xrf.xcore.x3db.vss_strap))
    let vds8  = abs(v(xdut.xrf.xcore.x1p5db.in_strap) - v(xdut.xrf.n3))
    let vds9  = abs(v(xdut.xrf.xcore.x1p5db.arm) - v(xdut.xrf.xcore.x1p5db.stack))
    let vds10 = abs(v(xdut.xrf.xcore.x1p5db.stack) - v(xdut.xrf.xcore.x1p5db.vss_strap))
    let vds11 = abs(v(xdut.xrf.xcore.x0p75db.in_strap) - v(rfout))
    let vds12 = abs(v(xdut.xrf.xcore.x0p75db.arm) - v(xdut.xrf.xcore.x0p75db.stack))
    let vds13 = abs(v(xdut.xrf.xcore.x0p75db.stack) - v(xdut.xrf.xcore.x0p75db.vss_strap))
    let worst = 0
    foreach device 1 2 3 4 5 6 7 8 9 10 11 12 13
      meas tran peak max vds{$device} from=$&t0 to=$&t1
      if peak > worst
        let worst = peak
      end
    end
    echo "state $state step $&step: peak drain-source $&worst V"
    if worst > rating
      break
    end

    let step = step + 1
    if step <= steps
      delete all
      let next = step*hold
      stop when time > $&next
      resume
    end
  end
  set table = compression_{$state}.txt
  wrdata $table v(env) v(source) v(pout) v(rfin) v(xdut.xrf.n1) v(xdut.xrf.n2) v(xdut.xrf.n3) v(rfout)
  + v(xdut.xrf.xcore.x6db.in_strap) v(xdut.xrf.xcore.x6db.s) v(xdut.xrf.xcore.x6db.a)
  + v(xdut.xrf.xcore.x6db.m) v(xdut.xrf.xcore.x6db.vss_strap) v(xdut.xrf.xcore.x6db.g1)
  + v(xdut.xrf.xcore.x6db.g2) v(xdut.xrf.xcore.x6db.g3) v(xdut.xrf.xcore.x6db.g4)
  + v(xdut.xrf.xcore.x3db.in_strap) v(xdut.xrf.xcore.x3db.a) v(xdut.xrf.xcore.x3db.m)
  + v(xdut.xrf.xcore.x3db.vss_strap) v(xdut.xrf.xcore.x3db.g1) v(xdut.xrf.xcore.x3db.g2)
  + v(xdut.xrf.xcore.x3db.g3)
  + v(xdut.xrf.xcore.x1p5db.in_strap) v(xdut.xrf.xcore.x1p5db.arm) v(xdut.xrf.xcore.x1p5db.stack)
  + v(xdut.xrf.xcore.x1p5db.vss_strap) v(xdut.xrf.xcore.x1p5db.g1) v(xdut.xrf.xcore.x1p5db.g2)
  + v(xdut.xrf.xcore.x1p5db.g3)
  + v(xdut.xrf.xcore.x0p75db.in_strap) v(xdut.xrf.xcore.x0p75db.arm) v(xdut.xrf.xcore.x0p75db.stack)
  + v(xdut.xrf.xcore.x0p75db.vss_strap) v(xdut.xrf.xcore.x0p75db.g1) v(xdut.xrf.xcore.x0p75db.g2)
  + v(xdut.xrf.xcore.x0p75db.g3)
  + v(xdut.xrf.pw1) v(xdut.xrf.pw2) v(xdut.xrf.pw3) v(xdut.xrf.pw4) v(xdut.xrf.pw5)
  + v(xdut.xrf.pw6) v(xdut.xrf.pw7) v(xdut.xrf.pw8) v(xdut.xrf.pw9) v(xdut.xrf.pw10)
  + v(xdut.xrf.pw11) v(xdut.xrf.pw12) v(xdut.xrf.pw13)
  + v(xdut.xrf.dnw1) v(xdut.xrf.dnw2) v(xdut.xrf.dnw3) v(xdut.xrf.dnw4) v(xdut.xrf.dnw5)
  + v(xdut.xrf.dnw6) v(xdut.xrf.dnw7) v(xdut.xrf.dnw8) v(xdut.xrf.dnw9) v(xdut.xrf.dnw10)
  + v(xdut.xrf.dnw11) v(xdut.xrf.dnw12) v(xdut.xrf.dnw13)
  destroy all
end
.endc
.end
