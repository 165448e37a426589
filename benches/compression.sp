crustep input compression at 3.1 GHz, states 0000 and 1111
* ---------------------------------------------------------------------------
* compression.sp
* Stepped-envelope compression transient
* ---------------------------------------------------------------------------
* One continuous transient a state. The source EMF steps through eight
* powers, each held 50 ns (five times the slowest bias time constant) so the
* floating gates, bodies and islands reach their large-signal levels before
* the last 16 periods of the step are measured. The run folder gets
* compression_N.txt for state N, which scripts/compression_figures.tcl reads.
*
* Steps past the 1 dB point take most of the run time, so the transient is
* paused at the end of every step and stopped once the fundamental's gain has
* moved 1 dB. The figure script computes the same fundamental again.

.include $ROOT/spice/pads.spice
.include $ROOT/spice/rf_core.spice
.include $ROOT/spice/crustep_rf.spice
.include $ROOT/spice/crustep.spice

.include $ROOT/benches/static_word.spice

* ---------------------------------------------------------------------------
* Stepped carrier from 50 ohm
* ---------------------------------------------------------------------------
* EMF for an available power P (dBm) into 50 ohm: 2 sqrt(0.1 10^(P/10)).
.param fc    = 3.1e9
.param hold  = 50n
.param ramp  = 1n
.param steps = 8
.csparam fc    = {fc}
.csparam hold  = {hold}
.csparam steps = {steps}
.func emf(p) {2*sqrt(0.1*pwr(10, p/10))}
.param e1 = {emf(0)}   e2 = {emf(6)}   e3 = {emf(9)}   e4 = {emf(11)}
.param e5 = {emf(13)}  e6 = {emf(15)}  e7 = {emf(16.5)} e8 = {emf(18)}

Venv env 0 pwl(
+ 0              0
+ {ramp}         {e1}  {1*hold}       {e1}
+ {1*hold+ramp}  {e2}  {2*hold}       {e2}
+ {2*hold+ramp}  {e3}  {3*hold}       {e3}
+ {3*hold+ramp}  {e4}  {4*hold}       {e4}
+ {4*hold+ramp}  {e5}  {5*hold}       {e5}
+ {5*hold+ramp}  {e6}  {6*hold}       {e6}
+ {6*hold+ramp}  {e7}  {7*hold}       {e7}
+ {7*hold+ramp}  {e8}  {8*hold}       {e8} )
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
save env source pin rfin xdut.xrf.n1 xdut.xrf.n2 xdut.xrf.n3 rfout pout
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
  let small = 0
  let moved = 0
  stop when time > $&hold
  tran 5p $&tstop 0 16p
  while step <= steps
    let t1 = step*hold
    let t0 = t1 - 16/fc
    let oc = v(pout)*cos(2*pi*fc*time)
    let os = v(pout)*sin(2*pi*fc*time)
    let sc = v(source)*cos(2*pi*fc*time)
    let ss = v(source)*sin(2*pi*fc*time)
    meas tran outc integ oc from=$&t0 to=$&t1
    meas tran outs integ os from=$&t0 to=$&t1
    meas tran srcc integ sc from=$&t0 to=$&t1
    meas tran srcs integ ss from=$&t0 to=$&t1
    let gain = 10*log10((outc^2 + outs^2)/(srcc^2 + srcs^2))
    if step = 1
      let small = gain
    end
    let moved = abs(gain - small)
    echo "state $state step $&step: gain $&gain dB"
    if moved >= 1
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
  wrdata $table v(env) v(source) v(pout)
  destroy all
end
.endc
.end
