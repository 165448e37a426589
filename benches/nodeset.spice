* ---------------------------------------------------------------------------
* nodeset.spice
* Operating point guide for the RF nodes
* ---------------------------------------------------------------------------
* res_xhigh_po's voltage coefficient turns its resistance negative at some
* tens of volts, so ngspice can settle on a false operating point with the
* cascade several volts below ground. The RF nodes are started at 0 V, and
* every bench checks them after its operating point.

.nodeset v(pin)=0 v(rfin)=0 v(xdut.xrf.xcore.n1)=0 v(xdut.xrf.xcore.n2)=0
+ v(xdut.xrf.xcore.n3)=0 v(rfout)=0 v(pout)=0
