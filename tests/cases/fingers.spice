* ---------------------------------------------------------------------------
* fingers.spice
* Extracted netlist with fingers to merge
* ---------------------------------------------------------------------------
.subckt cell in out g pw vss
X0 out g s pw sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 s g out pw sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 out g s pw sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.0 as=0.25
+ ps=2.0 w=3 l=0.15
X3 s g in pw sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=5 l=0.15
X4 s g in pw sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=5 l=0.3
R5 in out sky130_fd_pr__res_generic_m4 w=10 l=6
C0 s vss 1.5e-15
.ends cell
