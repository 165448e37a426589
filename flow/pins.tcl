# ---------------------------------------------------------------------------
# pins.tcl
# Pin placement of the converter
# ---------------------------------------------------------------------------

# Serial bus in on the left, SDO out on the right toward the next converter
set_io_pin_constraint -region left:*  -pin_names {sclk sdi le rst_n}
set_io_pin_constraint -region right:* -pin_names {sdo}

# Parallel word on top toward the line driver, in bit order
set_io_pin_constraint -region top:* -group -order \
    -pin_names {q[3] q_n[3] q[2] q_n[2] q[1] q_n[1] q[0] q_n[0]}
