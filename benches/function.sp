crustep main function over the serial bus at 3.1 GHz
* ---------------------------------------------------------------------------
* function.sp
* Codes loaded through the converter, step errors
* ---------------------------------------------------------------------------
* Codes 0000 0001 0010 0100 1000 0011 1111 0000 are loaded 110 ns apart.
* Each is measured over the 16 carrier periods that end 108 ns after its LE,
* and scripts/function_figures.tcl refers every step to the first 0000.

.include $ROOT/benches/function_stimulus.spice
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
tran 10p 970n 0 16p
wrdata function.txt v(latch) v(source) v(pout)
.endc
.end
