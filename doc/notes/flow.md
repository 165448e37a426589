<!--
---------------------------------------------------------------------------
flow.md
OpenROAD flow of the converter
---------------------------------------------------------------------------
-->

# Converter flow notes

## 1. Design

The converter (rtl/crustep_spi.sv) is taken from RTL to GDS by the stock OpenROAD-flow-scripts flow on sky130_fd_sc_hd (platform sky130hd). flow/run.tcl runs `make -f $FLOW_HOME/Makefile` with flow/config.mk in its run folder on two cores, so every output of the flow stays there. It then times the final design at each corner in its own openroad session (flow/sta.tcl) and prints the figures. The script exits with an error when the flow or a timing session fails, or when a report is missing or can't be read.

The floorplan is the design's own, as the following table gives.

| Item | Value |
|---|---|
| Die | 60 x 60 um |
| Core | 10.12 to 49.68 um in x, 10.88 to 49.52 um in y |
| Pins, left edge | sclk, sdi, le, rst_n |
| Pins, right edge | sdo, toward the next converter |
| Pins, top edge | q[3], q_n[3] to q[0], q_n[0] in that order, toward the line driver |
| Cells | 9 flip-flops, 4 inverters, 7 clock buffers, 11 port and repair buffers, 16 taps |
| Utilization | 30% of the core |

## 2. Corners

The flow repairs both corners at once (CORNERS = slow fast), and the final timing loads one corner a session. Each corner has the library and extraction rules listed below, from the PDK.

| Corner | Library | Extraction rules |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre |

The specification's range is 1.62 to 1.98 V and -40 to 85 C. The slow library at 1.60 V lies below that range, which is pessimistic. At 1.60 V the cold library is the slower one: on the first routed design the worst setup slack was 2.898 ns with ss_n40C_1v60 and 3.113 ns with ss_100C_1v60. The kit has no sky130_fd_sc_hd library above 1.95 V, so the fast corner is ff_n40C_1v95, the fastest there is, and hold at 1.98 V is not covered exactly. Every cell and net delay is derated by 5%, late by 1.05 and early by 0.95, in flow/constraint.sdc.

## 3. Constraints

The bus timing that the constraints assume is given in the following table. Port delays count from the clock at its port.

| Port | Constraint |
|---|---|
| sclk | Clock, 20 ns (50 MHz) |
| le | Clock of the same period, rising with falling SCLK, with 8 ns of uncertainty from SCLK for setup and for hold, so that LE may rise anywhere from 2 ns after a rising SCLK edge to 2 ns before the next |
| sdi, rst_n | 0.5 to 5 ns after falling SCLK |
| q, q_n | 0 to 5 ns output delay against LE |
| sdo | 5 ns output delay for setup and -2 ns for hold against rising SCLK, which holds SDO for 2 ns of SCLK skew between two converters |
| Inputs | Driven by sky130_fd_sc_hd__buf_2 |
| Outputs | 10 fF load |

Every clock has 0.1 ns of uncertainty besides. The one exception is RST_N's removal, which is not timed because RST_N is asynchronous and is never released close to a rising LE edge. Its recovery is timed against both clocks.

## 4. Final checks

flow/sta.tcl reads 6_final.odb with one corner's library, extracts the parasitics with that corner's rules, and times the design with propagated clocks. It stops with an error when check_setup reports an unconstrained endpoint or any other warning, when a driver that has loads was left without parasitics, or when there is no constrained path. The figures are defined below.

| Figure | Definition |
|---|---|
| route_violations | DRC violations left by the detailed router plus nets with antenna violations in 6_final.odb |
| setup_slack_ns | Worst setup or recovery slack over the slow and fast corners |
| hold_slack_ns | Worst hold slack over the slow and fast corners |

The router's count is taken from its metric detailedroute__route__drc_errors and must agree with the violations listed in its report 5_route_drc.rpt. The GDS is not checked by a DRC deck or by LVS in this flow.

## 5. Results

The figures below were printed by `signoff sim signoff/crustep.toml flow --corner tt` on commit ffe61a4, in 107 s on two cores, and equal those of the sign-off run on commit 0812a01.

| Figure | slow | fast | Worst | Limit |
|---|---|---|---|---|
| Setup slack (ns) | 0.771 | 1.666 | 0.771 | 0 or more |
| Hold slack (ns) | 0.628 | 0.115 | 0.115 | 0 or more |
| Router DRC violations | | | 0 | |
| Antenna violations | | | 0 | |
| route_violations | | | 0 | 0 |

The worst setup path is a shift register bit into its output flip-flop with LE 2 ns after the rising SCLK edge. The worst hold path is between two bits of the shift register at the fast corner. SDO meets its setup by 2.907 ns at the slow corner.

`make flow` runs the same script into build/flow.
