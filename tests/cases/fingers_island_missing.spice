* ---------------------------------------------------------------------------
* fingers_island_missing.spice
* Extracted netlist with an island lacking its substrate junction
* ---------------------------------------------------------------------------
.subckt cell in out vss pw1 dnw1 pw2 dnw2
X0 in g out pw1 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
C0 dnw1 pw1 2.383e-14
C1 dnw1 vss 3.39977e-14
C2 dnw2 pw2 2.12626e-14
C3 dnw2 vdd 3.09207e-14
.ends cell
