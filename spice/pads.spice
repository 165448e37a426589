* ---------------------------------------------------------------------------
* pads.spice
* Lumped RF pad and access line
* ---------------------------------------------------------------------------
* Planning values until measured ones exist. Losses are series resistors set
* for the stated Q at 3.1 GHz: R = 1/(Q w C) for a capacitor, w L / Q for
* the inductor.

* RF pad, 80 fF to ground, Q = 20
.subckt rfpad pad vss
Cpad    pad   padr  80f
Rpad    padr  vss   32.1
.ends rfpad

* access line, 0.25 nH with 25 fF at each end, Q = 15
.subckt rfline a b vss
Ca      a     ar    25f
Rca     ar    vss   137
Lline   a     lr    0.25n
Rline   lr    b     0.325
Cb      b     br    25f
Rcb     br    vss   137
.ends rfline
