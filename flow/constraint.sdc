# ---------------------------------------------------------------------------
# constraint.sdc
# Timing constraints of the converter
# ---------------------------------------------------------------------------

current_design crustep_spi

# Clocks
create_clock -name sclk -period 20.0 [get_ports sclk]
create_clock -name le   -period 20.0 -waveform {10.0 15.0} [get_ports le]
set_clock_uncertainty 0.1 [all_clocks]

# LE may rise anywhere from 2 ns after a rising SCLK edge to 2 ns before the
# next one. It is timed as a clock that rises with the falling SCLK edge, and
# 8 ns of uncertainty against SCLK checks both ends of that window.
set_clock_uncertainty -from [get_clocks sclk] -to [get_clocks le] -setup 8.0
set_clock_uncertainty -from [get_clocks sclk] -to [get_clocks le] -hold  8.0

# Derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# Port loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Serial inputs, launched by the bus controller on the falling edge of SCLK
set_input_delay -clock sclk -clock_fall -max 5.0 [get_ports {sdi rst_n}]
set_input_delay -clock sclk -clock_fall -min 0.5 [get_ports {sdi rst_n}]

# Parallel word to the line driver
set_output_delay -clock le -max 5.0 [get_ports {q[*] q_n[*]}]
set_output_delay -clock le -min 0.0 [get_ports {q[*] q_n[*]}]

# SDO, sampled by the next converter on rising SCLK. The minimum delay of
# -2 ns holds SDO for 2 ns after that edge, to cover the SCLK skew between
# two converters with their own clock trees.
set_output_delay -clock sclk -max 5.0  [get_ports sdo]
set_output_delay -clock sclk -min -2.0 [get_ports sdo]

# RST_N is asynchronous and is never released close to a rising LE edge, so
# its removal checks are not timed. Its recovery checks are.
set_false_path -hold -from [get_ports rst_n]
