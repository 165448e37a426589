* ---------------------------------------------------------------------------
* fingers_island_garbled.spice
* Extracted netlist with an unreadable island capacitor
* ---------------------------------------------------------------------------
.subckt cell in out vss pw1 dnw1
X0 in g out pw1 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
C0 dnw1 pw1 2.383e-14
C1 dnw1 vss 3.4e-1x4
.ends cell
