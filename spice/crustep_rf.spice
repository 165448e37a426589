* ---------------------------------------------------------------------------
* crustep_rf.spice
* RF core with its p-well and island junctions
* ---------------------------------------------------------------------------
* The kit's MOSFET models and Magic's extraction both lack the p-well to deep
* n-well junction, and Magic also drops the island to substrate junction. They
* are added here, above rf_core, so that the schematic and the extracted core
* carry the same diodes and LVS compares rf_core without them. The areas are
* the drawn ones once the core is laid out; until then they are planning
* estimates from each switch's finger count.

.subckt crustep_rf rfin rfout sh3 sh2 sh1 sh0 se3 se2 se1 se0 vdd vss
Xcore rfin rfout sh3 sh2 sh1 sh0 se3 se2 se1 se0 vdd vss
+ pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 pw5 dnw5 pw6 dnw6 pw7 dnw7
+ pw8 dnw8 pw9 dnw9 pw10 dnw10 pw11 dnw11 pw12 dnw12 pw13 dnw13
+ rf_core

* ---------------------------------------------------------------------------
* P-well to island (area um2, perimeter um)
* ---------------------------------------------------------------------------
XDpw1   pw1   dnw1   sky130_fd_pr__model__parasitic__diode_pw2dn  area=491.4 perim=89.4
XDpw2   pw2   dnw2   sky130_fd_pr__model__parasitic__diode_pw2dn  area=491.4 perim=89.4
XDpw3   pw3   dnw3   sky130_fd_pr__model__parasitic__diode_pw2dn  area=315.9 perim=71.4
XDpw4   pw4   dnw4   sky130_fd_pr__model__parasitic__diode_pw2dn  area=315.9 perim=71.4
XDpw5   pw5   dnw5   sky130_fd_pr__model__parasitic__diode_pw2dn  area=473.9 perim=87.6
XDpw6   pw6   dnw6   sky130_fd_pr__model__parasitic__diode_pw2dn  area=421.2 perim=82.2
XDpw7   pw7   dnw7   sky130_fd_pr__model__parasitic__diode_pw2dn  area=257.4 perim=65.6
XDpw8   pw8   dnw8   sky130_fd_pr__model__parasitic__diode_pw2dn  area=409.5 perim=139.0
XDpw9   pw9   dnw9   sky130_fd_pr__model__parasitic__diode_pw2dn  area=163.8 perim=63.4
XDpw10  pw10  dnw10  sky130_fd_pr__model__parasitic__diode_pw2dn  area=140.4 perim=56.2
XDpw11  pw11  dnw11  sky130_fd_pr__model__parasitic__diode_pw2dn  area=321.75 perim=112.0
XDpw12  pw12  dnw12  sky130_fd_pr__model__parasitic__diode_pw2dn  area=87.75 perim=40.0
XDpw13  pw13  dnw13  sky130_fd_pr__model__parasitic__diode_pw2dn  area=87.75 perim=40.0

* ---------------------------------------------------------------------------
* Substrate to island (area um2, perimeter um)
* ---------------------------------------------------------------------------
XDdn1   vss   dnw1   sky130_fd_pr__model__parasitic__diode_ps2dn  area=634.5 perim=101.4
XDdn2   vss   dnw2   sky130_fd_pr__model__parasitic__diode_ps2dn  area=634.5 perim=101.4
XDdn3   vss   dnw3   sky130_fd_pr__model__parasitic__diode_ps2dn  area=432.0 perim=83.4
XDdn4   vss   dnw4   sky130_fd_pr__model__parasitic__diode_ps2dn  area=432.0 perim=83.4
XDdn5   vss   dnw5   sky130_fd_pr__model__parasitic__diode_ps2dn  area=614.2 perim=99.6
XDdn6   vss   dnw6   sky130_fd_pr__model__parasitic__diode_ps2dn  area=553.5 perim=94.2
XDdn7   vss   dnw7   sky130_fd_pr__model__parasitic__diode_ps2dn  area=364.8 perim=77.6
XDdn8   vss   dnw8   sky130_fd_pr__model__parasitic__diode_ps2dn  area=627.0 perim=151.0
XDdn9   vss   dnw9   sky130_fd_pr__model__parasitic__diode_ps2dn  area=267.9 perim=75.4
XDdn10  vss   dnw10  sky130_fd_pr__model__parasitic__diode_ps2dn  area=233.7 perim=68.2
XDdn11  vss   dnw11  sky130_fd_pr__model__parasitic__diode_ps2dn  area=498.75 perim=124.0
XDdn12  vss   dnw12  sky130_fd_pr__model__parasitic__diode_ps2dn  area=156.75 perim=52.0
XDdn13  vss   dnw13  sky130_fd_pr__model__parasitic__diode_ps2dn  area=156.75 perim=52.0
.ends crustep_rf
