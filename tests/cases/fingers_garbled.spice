* ---------------------------------------------------------------------------
* fingers_garbled.spice
* Extracted netlist with an unreadable finger
* ---------------------------------------------------------------------------
.subckt cell in out g pw
X0 out g in pw sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 out g in pw sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=five l=0.15
.ends cell
