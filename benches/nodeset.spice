* ---------------------------------------------------------------------------
* nodeset.spice
* Operating point guide for the RF nodes
* ---------------------------------------------------------------------------
* res_xhigh_po's voltage coefficient turns its resistance negative at some
* tens of volts, so ngspice can settle on a false operating point with the
* cascade several volts below ground. The RF nodes are started at 0 V, and
* every bench checks them after its operating point. The T and shunt nodes
* of each cell are started at 0 V too: with the drawn cells, the 6 dB shunt
* state at ff_hot otherwise settled with its shunt arm at -2.2 V and the
* whole line at -0.65 V.

.nodeset v(pin)=0 v(rfin)=0 v(xdut.xrf.n1)=0 v(xdut.xrf.n2)=0
+ v(xdut.xrf.n3)=0 v(rfout)=0 v(pout)=0
.nodeset v(xdut.xrf.xcore.x6db.t)=0 v(xdut.xrf.xcore.x6db.a)=0
+ v(xdut.xrf.xcore.x6db.m)=0 v(xdut.xrf.xcore.x6db.s)=0
+ v(xdut.xrf.xcore.x3db.t)=0 v(xdut.xrf.xcore.x3db.a)=0 v(xdut.xrf.xcore.x3db.m)=0
+ v(xdut.xrf.xcore.x1p5db.tee)=0 v(xdut.xrf.xcore.x1p5db.arm)=0
+ v(xdut.xrf.xcore.x1p5db.stack)=0
+ v(xdut.xrf.xcore.x0p75db.tee)=0 v(xdut.xrf.xcore.x0p75db.arm)=0
+ v(xdut.xrf.xcore.x0p75db.stack)=0
