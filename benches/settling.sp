crustep attenuation settling after the load strobe
* ---------------------------------------------------------------------------
* settling.sp
* 0000 to 1111 and back through the converter
* ---------------------------------------------------------------------------
* Code 1111 is loaded at 90 ns and 0000 at 350 ns. The attenuation over the
* 16 carrier periods that end 100 ns after each LE is compared with the one
* ending 250 ns after it by scripts/settling_figures.tcl.

.include $ROOT/benches/settling_stimulus.spice
.include $ROOT/benches/whole_circuit.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save latch source pin rfin xdut.xrf.n1 xdut.xrf.n2 xdut.xrf.n3 rfout pout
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
tran 10p 602n 0 16p
wrdata settling.txt v(latch) v(source) v(pout)
.endc
.end
