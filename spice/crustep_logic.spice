* ---------------------------------------------------------------------------
* crustep_logic.spice
* Converter co-simulated through d_cosim and Verilator
* ---------------------------------------------------------------------------

* d_cosim card for build/cosim/crustep_spi_cosim.so, written by rtl/cosim.mk.
* ngspice stops with an error when ROOT is unset or the card is not built.
.include $ROOT/build/cosim/crustep_spi_cosim.model

.subckt crustep_logic sclk sdi le rst_n q3 q2 q1 q0 qn3 qn2 qn1 qn0 sdo vdd vss

* Input bridges
ain [%vd(rst_n vss) %vd(le vss) %vd(sdi vss) %vd(sclk vss)]
+   [d_rst_n d_le d_sdi d_sclk] crustep_logic_in
.model crustep_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+   rise_delay=200p fall_delay=200p

* Converter
* Place one instance in a deck. Two instances of the same library share the
* shim's output state, which gives wrong outputs or a crash in ngspice-45.
* The shim hands bit 0 of each d_cosim port list to the most significant bit
* of the Verilog vector, so both lists run from MSB down:
* d_in [0..3] = din[3..0] = {rst_n, le, sdi, sclk}
* d_out[0..8] = dout[8..0] = {sdo, q_n[3:0], q[3:0]}
acosim [d_rst_n d_le d_sdi d_sclk]
+      [d_sdo d_qn3 d_qn2 d_qn1 d_qn0 d_q3 d_q2 d_q1 d_q0] crustep_spi_cosim

* Output bridges
* They drive from ground to the parameter vdd, so the vdd pin carries no
* current.
aout [d_q3 d_q2 d_q1 d_q0 d_qn3 d_qn2 d_qn1 d_qn0 d_sdo]
+    [q3 q2 q1 q0 qn3 qn2 qn1 qn0 sdo] crustep_logic_out
.model crustep_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+   t_rise=200p t_fall=200p

.ends crustep_logic
