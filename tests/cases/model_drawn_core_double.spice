* ---------------------------------------------------------------------------
* model_drawn_core_double.spice
* Flat core of two islands that still holds one junction capacitor
* ---------------------------------------------------------------------------
* island junction capacitors dropped, modelled by the kit's diodes:
*   Cw2 dnw1 pw1 2.51744e-14
*   Cw5 dnw1 vss 3.63904e-14
*   Cw51 dnw2 pw2 2.51744e-14
*   Cw55 dnw2 vss 3.64094e-14
.subckt rf_core rfin rfout se sh vdd vss pw1 dnw1 pw2 dnw2
X0 rfin se rfout pw1 sky130_fd_pr__nfet_01v8 ad=44.25 pd=287.7 as=44.25 ps=287.7 w=255 l=0.15 nf=51
X1 rfout sh vss pw2 sky130_fd_pr__nfet_01v8 ad=28.675 pd=186.47 as=28.675 ps=186.47 w=165 l=0.15 nf=33
Cw56 VSS
+ DNW2 3.64094e-14
.ends rf_core
