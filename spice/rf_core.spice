* ---------------------------------------------------------------------------
* rf_core.spice
* Attenuator cascade with its RF node bias
* ---------------------------------------------------------------------------
* Every p-well (pwN) and deep n-well island (dnwN) is a port, so the
* junction diodes that the kit's models lack can be added one level up. The
* inner nodes n1 to n3 are ports too, for the line loads. Islands are
* numbered in signal order:
*   cell_6db     1 to 4    series stack 1 2, shunt stack 3 4
*   cell_3db     5 to 7    series 5, shunt stack 6 7
*   cell_1p5db   8 to 10   series 8, shunt stack 9 10
*   cell_0p75db  11 to 13  series 11, shunt stack 12 13

.subckt rf_core rfin rfout sh3 sh2 sh1 sh0 se3 se2 se1 se0 vdd vss n1 n2 n3
+ pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 pw5 dnw5 pw6 dnw6 pw7 dnw7
+ pw8 dnw8 pw9 dnw9 pw10 dnw10 pw11 dnw11 pw12 dnw12 pw13 dnw13

* ---------------------------------------------------------------------------
* Cascade, largest step first
* ---------------------------------------------------------------------------
X6db    rfin  n1    se3 sh3 vdd vss pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4  cell_6db
X3db    n1    n2    se2 sh2 vdd vss pw5 dnw5 pw6 dnw6 pw7 dnw7           cell_3db
X1p5db  n2    n3    se1 sh1 vdd vss pw8 dnw8 pw9 dnw9 pw10 dnw10         cell_1p5db
X0p75db n3    rfout se0 sh0 vdd vss pw11 dnw11 pw12 dnw12 pw13 dnw13     cell_0p75db

* ---------------------------------------------------------------------------
* RF node bias
* ---------------------------------------------------------------------------
* 20 kohm holds each node at 0 V, so the ports may be AC-coupled, and costs
* under 0.01 dB across 50 ohm. With about 0.3 pF on a node it settles in 6 ns.
XRbin    rfin  vss vss  sky130_fd_pr__res_xhigh_po_0p35 l=2.74 mult=1 m=1
XRb1     n1    vss vss  sky130_fd_pr__res_xhigh_po_0p35 l=2.74 mult=1 m=1
XRb2     n2    vss vss  sky130_fd_pr__res_xhigh_po_0p35 l=2.74 mult=1 m=1
XRb3     n3    vss vss  sky130_fd_pr__res_xhigh_po_0p35 l=2.74 mult=1 m=1
XRbout   rfout vss vss  sky130_fd_pr__res_xhigh_po_0p35 l=2.74 mult=1 m=1

.ends rf_core
