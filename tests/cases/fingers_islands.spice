* ---------------------------------------------------------------------------
* fingers_islands.spice
* Extracted netlist with island junctions and near misses
* ---------------------------------------------------------------------------
.subckt cell in out vdd vss pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4
+ pw10 dnw10
X0 in g out pw1 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 out g in pw1 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 dnw1 vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=4.44
C0 dnw1 pw1 2.383e-14
C1 pw2 dnw2 2.12626e-14
C2 dnw1 vss 3.39977e-14
C3 vss dnw2 3.09207e-14
c4 dnw3 pw3 1.53066e-14
c5 DNW3 VSS 2.3972e-14
C6 dnw4
+ pw4 1.78394e-14
C7 dnw4 vss
+ 2.69783e-14
C8 dnw10 pw10 9.52369e-15
C9 vss dnw10 17f
C10 pw1 dnw2 1.394e-17
C11 dnw3 dnw4 1.6e-18
C12 pw3 vss 2.1e-16
C13 dnw3 vdd 6.12e-18
c14 dnw4 in 2.6107e-16
C15 dnw1 pw10 5.43e-18
C16 dnw10 pw1 4.1e-18
C17 dnw2 vss_strap 8.4e-17
C18 dnw2
+ vdd 5.5e-18
X3 dnw4 pw4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends cell
