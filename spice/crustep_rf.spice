* ---------------------------------------------------------------------------
* crustep_rf.spice
* RF core with its p-well and island junctions
* ---------------------------------------------------------------------------
* The kit's MOSFET models lack the p-well to deep n-well junction and the
* island to substrate junction. They are added here as the kit's diodes,
* above rf_core, so that the schematic and the extracted core carry the same
* junctions and LVS compares rf_core without them. The areas and perimeters
* are the drawn ones, which the layout scripts print. Magic also extracts both
* junctions as linear capacitance, and scripts/merge_fingers.tcl drops those
* capacitors from the extracted netlists, so each junction is counted once,
* by these diodes.

.subckt crustep_rf rfin rfout sh3 sh2 sh1 sh0 se3 se2 se1 se0 vdd vss
Xcore rfin rfout sh3 sh2 sh1 sh0 se3 se2 se1 se0 vdd vss n1 n2 n3
+ pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 pw5 dnw5 pw6 dnw6 pw7 dnw7
+ pw8 dnw8 pw9 dnw9 pw10 dnw10 pw11 dnw11 pw12 dnw12 pw13 dnw13
+ rf_core
Xislands pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 pw5 dnw5 pw6 dnw6 pw7 dnw7
+ pw8 dnw8 pw9 dnw9 pw10 dnw10 pw11 dnw11 pw12 dnw12 pw13 dnw13 vss
+ islands

* ---------------------------------------------------------------------------
* Line between cells
* ---------------------------------------------------------------------------
* What rf_core's extraction adds over its cells' own: the line stubs and bias
* resistors at the two ports. The inner nodes gain under 0.3 fF, so they carry
* none. LVS of rf_core does not see these capacitors.
Cwin    rfin  vss  1.2f
Cwout   rfout vss  1.1f
.ends crustep_rf

.subckt islands
+ pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 pw5 dnw5 pw6 dnw6 pw7 dnw7
+ pw8 dnw8 pw9 dnw9 pw10 dnw10 pw11 dnw11 pw12 dnw12 pw13 dnw13 vss

* ---------------------------------------------------------------------------
* P-well to island (area um2, perimeter um)
* ---------------------------------------------------------------------------
XDpw1   pw1   dnw1   sky130_fd_pr__model__parasitic__diode_pw2dn  area=196.00 perim=59.60
XDpw2   pw2   dnw2   sky130_fd_pr__model__parasitic__diode_pw2dn  area=196.00 perim=59.60
XDpw3   pw3   dnw3   sky130_fd_pr__model__parasitic__diode_pw2dn  area=135.73 perim=47.30
XDpw4   pw4   dnw4   sky130_fd_pr__model__parasitic__diode_pw2dn  area=135.73 perim=47.30
XDpw5   pw5   dnw5   sky130_fd_pr__model__parasitic__diode_pw2dn  area=182.27 perim=54.02
XDpw6   pw6   dnw6   sky130_fd_pr__model__parasitic__diode_pw2dn  area=162.32 perim=51.14
XDpw7   pw7   dnw7   sky130_fd_pr__model__parasitic__diode_pw2dn  area=115.79 perim=44.42
XDpw8   pw8   dnw8   sky130_fd_pr__model__parasitic__diode_pw2dn  area=162.32 perim=51.14
XDpw9   pw9   dnw9   sky130_fd_pr__model__parasitic__diode_pw2dn  area=75.46 perim=35.00
XDpw10  pw10  dnw10  sky130_fd_pr__model__parasitic__diode_pw2dn  area=68.07 perim=33.08
XDpw11  pw11  dnw11  sky130_fd_pr__model__parasitic__diode_pw2dn  area=135.73 perim=47.30
XDpw12  pw12  dnw12  sky130_fd_pr__model__parasitic__diode_pw2dn  area=45.89 perim=27.32
XDpw13  pw13  dnw13  sky130_fd_pr__model__parasitic__diode_pw2dn  area=45.89 perim=27.32

* ---------------------------------------------------------------------------
* Substrate to island (area um2, perimeter um)
* ---------------------------------------------------------------------------
XDdn1   vss   dnw1   sky130_fd_pr__model__parasitic__diode_ps2dn  area=294.40 perim=71.60
XDdn2   vss   dnw2   sky130_fd_pr__model__parasitic__diode_ps2dn  area=294.40 perim=71.60
XDdn3   vss   dnw3   sky130_fd_pr__model__parasitic__diode_ps2dn  area=215.68 perim=59.30
XDdn4   vss   dnw4   sky130_fd_pr__model__parasitic__diode_ps2dn  area=215.68 perim=59.30
XDdn5   vss   dnw5   sky130_fd_pr__model__parasitic__diode_ps2dn  area=272.30 perim=66.02
XDdn6   vss   dnw6   sky130_fd_pr__model__parasitic__diode_ps2dn  area=248.03 perim=63.14
XDdn7   vss   dnw7   sky130_fd_pr__model__parasitic__diode_ps2dn  area=191.42 perim=56.42
XDdn8   vss   dnw8   sky130_fd_pr__model__parasitic__diode_ps2dn  area=248.03 perim=63.14
XDdn9   vss   dnw9   sky130_fd_pr__model__parasitic__diode_ps2dn  area=136.96 perim=47.00
XDdn10  vss   dnw10  sky130_fd_pr__model__parasitic__diode_ps2dn  area=126.69 perim=45.08
XDdn11  vss   dnw11  sky130_fd_pr__model__parasitic__diode_ps2dn  area=215.68 perim=59.30
XDdn12  vss   dnw12  sky130_fd_pr__model__parasitic__diode_ps2dn  area=95.87 perim=39.32
XDdn13  vss   dnw13  sky130_fd_pr__model__parasitic__diode_ps2dn  area=95.87 perim=39.32
.ends islands
